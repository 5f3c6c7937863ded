# Own extraction of rs4_trig

Magic extracts nothing of the kit's esd PCell, and `signoff extract` refuses a schematic that holds diodevss_2kv. `make extracted-own` therefore writes the schematic without its diode instances and a signoff configuration for that schematic under build/extract_own/rs4_trig/, runs `signoff extract` on it (Magic matches the clamp devices, the string, Ro and the 25 trigger PMOS uniquely), and adds one diodevss_2kv instance for every esd device of the stick file, with the nets that its PAD, VSS and VDD straps reach (duneclamp.ownextract, tests/test_ownextract.py). The netlist keeps all of Magic's wiring capacitance. The cell's [[cell]] entry names it as `extracted`. A diode whose PAD strap is missing makes the join stop, so a cut diode cannot vanish from the netlist. The metal resistance of the straps, tracks and risers is added from the stick generator's network ("Metal network of rs4_trig" below). The NWell-to-substrate junction of the trigger PMOS, which neither the MOS model nor Magic gives, is still missing.

In the signoff run of the CI on a clean clone at commit cedbe4f, drc, pex, lef and original pass for rs4_trig, and leak_ua, v_rev, v_t1, v_hold and i_latch_ua hold on the own netlist (v_rev 0.833, 0.871 and 0.819 V at tt, slow and fast, higher than the schematic's 0.689 to 0.770 V). For a cell with its own netlist, signoff checks the port labels on the netlist of the kit's KLayout LVS deck, which keeps only nets that reach a device. iovss and bias reach no device in rs4_trig, so their labels are reported as on no shape, and the two iovdd rows show as one net because the diodes' guard rings join them. lvs stays in signoff/pending with a 'tool:' reason, and Magic's unique match of `make extracted-own` stands in for it.

## Metal network of rs4_trig

`signoff extract` puts no resistance in the wires to an npn13G2, and at 1.33 A every 0.1 ohm between the rails and the array adds 0.13 V. The stick generator therefore writes the series resistance of the cell's own wiring (`make gds` writes build/metal/CELL.sp, doc/stick.md gives the rules), and `make extracted-own` joins it into the own extracted netlist (`duneclamp.ownextract join --metal`):

- Every device line of Magic's netlist whose nets are all nets of the stick file is given one drawn device of the same model and nets, in file order. Devices of such a group are alike in model, size and nets, so the order only says which one sits where in the network. A group whose counts differ stops the join.
- Each terminal that a strap reaches is renamed to the network's node for that terminal (NET.DEVICE.TERMINAL), and the diodes are added on their network nodes. The substrate of the npn13G2 and the bulk of the PMOS stay on the plain net, as no strap reaches them.
- Rails keep the port's name. A net with no rail (base, col and the string's inner nodes) keeps its name at the first terminal of a device that stays outside the network, or else at its first terminal, so Magic's capacitors and the other devices meet the network there.
- Metal that no rail or named node reaches is left out, and a device terminal that reaches neither stops the join.
- Every node that no device or capacitor names and that has three links or fewer is folded into its neighbours exactly (series, star to delta), which leaves 1969 resistors. `signoff run` reads them as wiring resistors (pex in the CI run at commit d83633d: 1974 resistors of wiring, the network's 1969 and the five of Magic's that hold open nets at 1e15 ohm) and accepts the netlist as an extraction of the cell.

The network uses the kit's high interconnect values at every corner (Metal2 0.103 ohm per square, 20 ohm per Via2 cut), the worst case for the v_tlp and v_peak rows. A plate is a wire along its length, so the spread across the plate from a riser to its via blocks is left out.

The first netlist with the network was 8 times slower per TLP step than the plain one under ngspice's default sparse solver (97.7 s against 12.4 s for one 65 V step of tlp_high at tt). With `.options klu` the same step took 13.8 s on the network and 6.0 s on the plain netlist, with equal results to four digits, so every clamp bench now names KLU. These were single ngspice runs of a one-step copy of benches/tlp_high.sp, on the 8-pitch cell and the uncommitted first network between commits 354178c and 532059c.

## Attempts

The path resistance below is `python -m duneclamp.metal` on the cell's network with 1 A shared equally among the 225 or 228 collectors (to the vdd rail) or emitters (to vss), and among the 16 diodes' PAD (vdd) or VSS terminals. The TLP figures are `python -m duneclamp.benchrun` on the own netlist with that network. Only the last layout is committed (532059c, whose benches and netlist made its figures, at a 0.1 ns largest step). The others were stick files drawn and measured in the work tree between commits 354178c and 532059c, and the 8-pitch TLP figures were run there too.

| Layout | Collectors | Emitters | Diode PAD | Diode VSS | Result |
|---|---|---|---|---|---|
| 8 pitches, 15 by 15 at 23.97 um, 2 um risers (as drawn for issue 12) | 0.200 | 0.207 | 0.520 | 0.396 | One 65 V step of tlp_high at tt reads 2.280 V at 1.254 A against 1.797 V at 1.264 A without the metal. tlp_neg reads v_rev 1.343, 1.479 and 1.218 V at tt, slow and fast (limit 1.0 V). |
| 9 pitches, 15 by 15 at 30 um, risers as wide as the gaps, 16 um emitter straps | 0.075 | 0.026 | 0.520 | 0.396 | Not simulated. About 0.13 V at 1.33 A, too much for slow. |
| 9 pitches as above with a vdd plate under the rails | 0.060 | 0.023 | 0.520 | 0.396 | Not simulated. The rows far from the rails still dominate, and the diodes' straps, 3 um wide and up to 117 um long, read 0.9 ohm together. |
| 12 pitches: 12 rows by 19 columns at 32 um (228 devices), vdd plate, emitter straps 14 um landing below the plate, the 16 diodes in one row at the top of the band with short straps, the trigger under them | 0.0397 | 0.0181 | 0.070 | 0.076 | Drawn and DRC clean. tt: v_tlp 1.878 V, v_peak 1.883 V (high list), 1.806 V (low list), v_rev 0.918 V. fast: v_tlp 1.748 V, v_peak 1.925 V, v_rev 0.884 V. slow: v_rev 0.956 V, v_peak 1.710 V (low list), and tlp_high stops with "timestep too small" on the first array device at 0.48 ns of its first step. |

A 9 by 25 array at 30 um with the plate reads 0.033 and 0.010 ohm but needs 13 to 14 pitches with the diodes in one row. The 12-pitch cell is 960 by 180 um (172800 um2), against 640 by 180 um before. The array grew from 225 to 228 devices (Rs4TrigParams.N), because 225 has no factor that fits 12 rows.

The CI on a clean clone at commit 86f091f (`bash .ci/run` on six cores) ran the 12-pitch cell through signoff. drc, pex, lef, original, rebuilt and spec pass, with all eight rows of rs4_trig at every corner on the netlist with its metal (v_tlp 1.878, 1.957 and 1.748 V, v_peak of the high list 1.883, 1.963 and 1.924 V, v_rev 0.917, 0.956 and 0.880 V at tt, slow and fast), and the [[fault]] rs4_trig_reverse_diode_cut is caught by spec rs4_trig_v_rev. The fault cuts the diodes from vdd in the stick file and in both schematic writers alike, with each PAD on an open net, because signoff refused a netlist whose diodes differed from the schematic's as no extraction of the cell. lvs of rs4_trig stays open with its 'tool:' reason.

The same 12-pitch cell without the network (`duneclamp.ownextract join` without `--metal`, tlp_high through `python -m duneclamp.benchrun` at commit d83633d) reads v_tlp 1.802, 1.882 and 1.671 V and v_peak of the high list 1.805, 1.886 and 1.928 V at tt, slow and fast. The metal adds 76 mV at tt and slow and 77 mV at fast at 1.33 A, that is 57 to 58 mOhm, against 0.058 ohm from the sum of the network's collector and emitter path resistances (0.0397 and 0.0181 ohm). At fast the high list's peak reads 3.6 mV lower with the metal than without it.

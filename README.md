# dune-clamp

dune-clamp is a small library of ESD cells for IHP SG13G2, drawn at the 80 um by 180 um pitch of the kit's sg13g2_io ring. It protects the 1.2 V core rail and the differential reference-clock input of a radar chip. The circuits follow the resistor-shunted (RS) and modified resistor-shunted (MR) diode strings of "ESD-Protection Design With Extra Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process" (sections III and IV). Each diode is the base-emitter junction of an npn13G2, so the parasitic transistor that the paper fights is drawn and simulated as a real device with the kit's VBIC model.

Every cell is built from two sources that are written apart: a Hdl21 schematic (cells/NAME.py, written out as cells/NAME.spice) and a stick file (cells/NAME.stick, turned into GDS with klayout.db and the kit's SG13_dev PCells). LVS compares the two, and `signoff` judges the cells after extraction.

## Cells

| cell | circuit | ports | state |
|---|---|---|---|
| rs4 | four npn13G2 B-E junctions in series from vdd to vss, every collector on one node, shunt of four rhigh (w 0.5 um, l 101.47 um each) from that node to vdd | vdd vss iovdd iovss bias | drawn, signed off |
| mr4 | the same string with collectors chained: Q1's fed from bias through 600 kOhm, Q2's and Q3's from Q1's through another 600 kOhm, Q4's on its emitter (two rhigh of w 0.5 um, l 101.47 um a resistor) | vdd vss iovdd iovss bias | drawn, signed off |
| rs4_trig | rail-entry clamp: the rs4 string into the base of 228 npn13G2 of Nx=10 (collector vdd, emitter vss), Ro of 10 kOhm rppd from base to vss, 25 sg13_hv_pmos of 10 um by 10 um from vdd into the base as the pulse trigger, and 16 diodevss_2kv from vss to vdd with their guard ring on iovdd; 12 pitches (960 um) | vdd vss iovdd iovss bias | drawn, in sign-off on its own extracted netlist; open rows in signoff/pending |
| mr4_trig, conv4, leg_p, leg_n, rbank, fillers | see signoff/pending | | not built yet |

Every cell carries the ring's rails (iovdd, iovss, vdd, vss on Metal3 to TopMetal2 as in sg13g2_IOPadIn) and the bias track (y 135 to 139 on Metal3 and Metal4). Devices sit between y 7.62 and 134 with straps on Metal1 and Metal2, and nothing below Metal3 comes within 2.5 um of a side edge except the guard strip. That strip (Metal1 over an ntap1 in NWell at y 6 to 7, on iovdd, tied to the iovdd rail inside every cell) continues the lower guard band of the kit's pad cells. Most of those cells tie that band to iovdd only through their neighbours (doc/design_review.rst, "Guard band of the ring"). The strings are leakage references and trigger strings. An npn13G2 emitter is 0.07 um by 0.9 um, so a string alone carries milliamperes, not an ESD pulse.

The rs4_trig schematic is written for any design point of `Rs4TrigParams` (duneclamp/cellparams.py) by either writer, with one `--param KEY=VALUE` a setting (`string.KEY` for the string's own, `trigger=none` for no trigger capacitor). For example, `cells/rs4_trig.py --param N=90 --param Ro=2e4 --param trigger=none -o build/point.spice`. An unknown key, a garbled value or a size that the kit's PCells would not draw stops the writer with the reason and writes nothing. The header line lists the settings. Only the default point is committed, as cells/rs4_trig.spice.

The rs4 shunt was sized for the leak_ua row (max 1 uA at 125 C and vdd = 1.32 V at every corner), and the mr4 resistors from a sweep of 2 kOhm to 10 MOhm. The leakage of each cell at each corner is printed by the `leak` bench of the signoff run, and both sizing studies are in doc/design_review.rst.

## Setting up and building

Two commands do all the set-up on a fresh machine:

```
make cells   # template, Hdl21 netlists, GDS and views of every cell
make test    # make cells, make lib, pytest, make ring, the committed files against the rebuilt ones, signoff run
```

`make ring` places every cell beside the kit's pad cells and fillers, beside itself and mirrored, in four rows, and runs the kit's DRC deck (run_drc.py, all tables but density) on them. It fails on any violation, because a cell that is clean alone can still break a rule at a joint.

Both make their own Python environments: .venv (klayout, psutil, matplotlib, pytest from PyPI) and .venv-hdl21 (ihp-hdl21 7.0.0 from PyPI, which pins its own hdl21 and pydantic). If .venv-hdl21 cannot be made, `make cells` says so and the fallback writer `python -m duneclamp.spice` writes the same netlists. The test that compares the two writers fails when Hdl21 cannot be imported.

Single steps:

```
python -m duneclamp.template -o cells/template.json     # rails and bands from the kit's LEF
python -m duneclamp.stick cells/rs4.stick -o build/gds/rs4.gds
python -m duneclamp.views cells/rs4.stick --gds build/gds/rs4.gds -o build
make lib                                                # signoff extract, then build/lib/dune_clamp_CORNER.lib (CORES=N caps the ngspice runs)
make commit-views                                       # copy build/lef, build/verilog, build/layout and build/lib over lef/, verilog/, layout/ and lib/
```

`duneclamp.views` writes three views of each cell. The LEF is CLASS BLOCK with SYMMETRY X Y, pins on the template's rails, and OBS over the whole cell on every metal and via layer outside the pins, as the kit's pad cells block theirs. The Verilog is a wire-level module. layout/NAME.txt lists the merged area, polygon count and text count of every layer of the flattened cell, so that a change of the layout shows in review even though GDS is never committed.

The stick format is described in doc/stick.md.

## Liberty views

lib/dune_clamp_tt.lib, dune_clamp_slow.lib and dune_clamp_fast.lib hold every cell of the library at the three corners, with its area and the capacitance of each pin. Every pin, the rails too, is a plain inout pin, because OpenSTA and Yosys drop a capacitance given in a pg_pin. The capacitance is the charge that the pin takes over a 0 to vdd swing in ngspice on the netlist of `signoff extract`, with vdd and bias at the corner's vdd (the ring ties bias to vdd), iovdd at 3.3 V and vss and iovss at 0 V. The method, its limits and the figures of rs4 and mr4 are in doc/liberty.md. Its AC cross-check at 10 MHz holds mr4 vdd at tt within 5 % (265.7 fF against 265.8 fF). The same check on rs4 vdd misses (343.4 fF against 289.5 fF at tt) and stands as a listed miss in tests/test_liberty.py.

## Tools

The build needs Python 3.11, GNU make, patch, git, ngspice, Magic, Netgen and KLayout, and the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2). The Makefile sets PDK=ihp-sg13g2.

The Makefile takes `python3.11` from PATH where it is installed and otherwise `python3`, and stops before making a venv when the one it found is not 3.11 (`make python` prints the choice). A machine whose python3 is another version needs python3.11 installed beside it, or PYTHON3 set on the make command line to that interpreter.

The project also needs `signoff`, the sign-off command installed on the build machine. `signoff run signoff/dune_clamp.toml` runs DRC, LVS, extraction, the LEF, Liberty and originality checks, the benches of the specification at every corner, the rebuilt views and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Sign-off configuration

| file | holds |
|---|---|
| signoff/dune_clamp.toml | the cells, the committed views and the planted faults |
| signoff/dune_clamp.limits.toml | kind, kit, the three corners with their Liberty files in lib/, the benches and the specification rows |
| signoff/pending | every open item: signoff rows that fail, and the cells and parts of the plan not built yet |

| corner | process | vdd | temp | hbt | res |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 25 | typ | typ |
| slow | ss | 1.08 | 125 | wcs | wcs |
| fast | ff | 1.32 | -40 | bcs | bcs |

| row | cells | limit |
|---|---|---|
| rs4_leak_ua, mr4_leak_ua, rs4_trig_leak_ua | rs4, mr4, rs4_trig | max 1 uA, judged at 25, 75 and 125 C and vdd = 1.32 V at every corner |
| rs4_v_1ma, mr4_v_1ma | rs4, mr4 | stretch (printed, gates nothing) |
| rs4_trig_v_tlp | rs4_trig | max 2.0 V, vdd at 1.33 A on tlp_high, every corner |
| rs4_trig_v_peak_low, rs4_trig_v_peak_high | rs4_trig | max 2.0 V, highest vdd over the steps of tlp_low and of tlp_high up to 1.33 A |
| rs4_trig_v_rev | rs4_trig | max 1.0 V, emitter-base reverse voltage at -1.33 A on tlp_neg |
| rs4_trig_v_t1 | rs4_trig | min 1.5 V, forced-current peak before snapback |
| rs4_trig_v_hold | rs4_trig | min 1.5 V at 125 C, lowest vdd after that peak |
| rs4_trig_i_latch_ua | rs4_trig | max 1 uA, supply current 20 us after a ramp to 1.32 V |

Magic drops the kit's esd PCell, so rs4_trig is signed off on its own extracted netlist, build/extracted_own/rs4_trig.spice (`make extracted-own`): `python -m duneclamp.ownextract prepare` writes the schematic without its diodes and a signoff configuration for it under build/extract_own/, `signoff extract` matches the layout against it with Magic, and `python -m duneclamp.ownextract join` adds the 16 diodes with the nets of their straps in the stick file and puts every strapped device terminal behind the cell's own metal network. `signoff extract` gives no resistance in the wires to an npn13G2, so the stick generator writes that network (build/metal/CELL.sp, from the drawn boxes and the kit's Magic extraction values, doc/stick.md), and the clamp's v_tlp, v_peak and v_rev are judged with it. The rows that stay open are in signoff/pending, so the run ends in SIGNOFF OPEN.

## Avalanche share

The kit's npn13G2 is a VBIC card with weak avalanche (avc1 and avc2), and the analytic model of the strings has no avalanche term. `make avalanche` runs `python -m duneclamp.avalanche rs4 -o build/avalanche/rs4.csv`, which solves the DC operating point of rs4 alone in benches/avalanche.sp (the circuit of the leak bench, bias tied to vdd, iovdd at 3.3 V, iovss and vss at 0 V) twice. The first run takes the kit's cornerHBT.lib. The second takes a copy of the same section whose model files have avc1 and avc2 set to 0 on every npn card they hold. The copy is written to a temporary folder, read by that run and removed with it. The share is 1 - I0 / I, with I the kit's leakage from vdd and I0 the leakage without avalanche.

The point is hbt_bcs with res_bcs (the pairing of the fast corner in signoff/dune_clamp.limits.toml), 125 C and vdd = 1.32 V. `--hbt`, `--res`, `--temp` and `--vdd` choose another. Both runs solve to a reltol of 1e-6, because at this point the two currents lie closer together than the default tolerance of 1e-3.

| column | holds |
|---|---|
| cell, hbt, res | cell and the kit's corner sections |
| temp_c, vdd_v | temperature and supply |
| leak_kit_ua | I, with the kit's model |
| leak_no_avalanche_ua | I0, with avc1 and avc2 zeroed |
| avalanche_share | 1 - I0 / I |
| zeroed, zeroed_cards, model_file | parameters set to 0, the number of npn cards changed and the model files they sit in |

The run stops without writing the CSV when the kit, its .spiceinit, a corner section or a model file is missing, when an npn card lacks either avalanche parameter, when ngspice prints an error or any line the reader does not know, and when I is not positive or I0 is not below I.

## Transistor figures of the string device

`make npn-op` writes build/npn_op.csv, the figures of one npn13G2 of Nx=1 that the analytic model of the strings takes at each stage's own current. `python -m duneclamp.npnop` runs benches/npn_op.sp at hbt_typ, hbt_bcs and hbt_wcs into build/npn_op/hbt_CORNER/, one run after the other. At 25, 75 and 125 C the deck sweeps one device from 0 to 1 V in 2 mV steps at VBC = 0 V (base and collector on one node through separate 0 V sources, so IC and IB are read apart), and another at VBE = 0 V with its B-C junction forward. The substrate sits on the collector node in both, so no collector-substrate leakage enters IC. `python3 benches/npn_op.py` takes the figures at 91 collector currents from 1 pA to 1 mA, ten a decade, by interpolation in log current.

| column | holds |
|---|---|
| temp_c, corner | temperature and the kit's HBT section |
| ic_a | collector current |
| vbe_v | VBE at that current in the forward sweep |
| beta | IC / IB in the forward sweep |
| is_a | IC / (exp(VBE / VT) - 1), with VT = kT/q at temp_c |
| alpha_f | IC / IE in the forward sweep |
| alpha_r | IE / IC in the reverse sweep, where the current out of the collector is ic_a |

The script stops without writing the CSV when a run folder lacks a file or a temperature, when a line does not parse, and when a sweep does not cover 1 pA to 1 mA with a rising collector current. `make npn-op` took 2.2 s at commit 128d3d7.

## Leakage sweep

`python -m duneclamp.sweep CELL --r FROM:TO` solves the DC operating point of rs4, mr4 or rs4_trig at `--points` values (default 9) of the string's shunt or bias resistor R, spaced in equal ratios from FROM to TO (ohm, with k or M, at most 10 MOhm). R is Rs4Params.R for rs4, each of the two bias resistors (Mr4Params.R) for mr4 and `string.R` for rs4_trig. Every point is run at each temperature of `--temp` (default 125 C) and each corner of `--corner` (default typ):

| corner | HBT section | resistor section |
|---|---|---|
| typ | hbt_typ | res_typ |
| slow | hbt_wcs | res_wcs |
| fast | hbt_bcs | res_bcs |
| HBT/RES, such as bcs/typ | hbt_HBT | res_RES |

MOS devices and diodes stay at tt. The hookup is that of the leak benches: vdd and bias on one source at `--vdd` (default 1.32 V), iovdd at 3.3 V, vss and iovss at 0 V, so the current of mr4 includes its bias chain. The netlist of each R comes from the fallback writer (duneclamp.spice, run in the sweep's own process) with R drawn in one segment, since four segments of 2 kOhm would be shorter than the rhigh minimum length. With `--extracted` it is the extracted netlist (build/extracted/CELL.spice, or build/extracted_own/rs4_trig.spice) with the l of the swept rhigh devices, found between the nets at the ends of the chain, scaled by R over the drawn R. Each run has its own folder build/sweep/CELL/POINT/ with one ngspice thread, and `--jobs` runs go at once (default one a core).

build/sweep/CELL.csv holds one row per point (cell, corner, hbt, res, temp_c, vdd_v, r_ohm, i_a, state) and build/sweep/CELL.png the current against R on log axes, one curve per corner and temperature. A point above 1 mA is "clamp on", because rs4_trig has a second, conducting DC state. It is left off the plot, named in the legend, and left out of the minimum finder (duneclamp/finder.py), whose result for each curve is printed beside the minimum of the paper (section V, Fig. 14) for rs4 and mr4. A run that does not converge within its iteration limits, or prints no current, is "failed", and the command exits non-zero after writing what it has.

From 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow, each of rs4 and mr4 took 6 to 7 s with `--jobs 3` at commit 37fe45b, and every curve has its least current at 10 MOhm, at 1.32 V as at 1.8 V. rs4_trig at 1.8 V and 125 C from 2 kOhm to 40 kOhm lands in the conducting state (3.23 A) at the lowest three points at fast and the lowest two at bcs/typ.

`make sweep-benchmark` (`python -m duneclamp.sweepbench`) times a sweep with one run at a time against bare `ngspice -b` runs of the decks that it wrote, one after the other, and prints the time per point of each and their ratio. doc/benchmarks.md gives the figures.

## Analytic leakage model

`python -m duneclamp.model CELL --beta-from build/npn_op.csv` evaluates the leakage of rs4 from equations (1) to (14) or of mr4 from (21) to (40) of "ESD-Protection Design With Extra Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process" (sections III.A and IV.A) at the resistances of `--r` and `--points`, spaced as the sweep spaces them (default 2 kOhm to 10 MOhm in 9 points). Each stage takes beta, IS, alpha_F and alpha_R from the table of `make npn-op` at its own current, and the stage currents are solved again until none changes by more than 1e-9 of itself, in at most `--passes` (default 200) passes. `--temp` takes temperatures of the table (default 125 C), `--corner` the corners of the sweep, of which the model reads the HBT section, and `--vdd` defaults to 1.2 V with bias on the same supply. `--printed` takes equations (10) to (14) of rs4 as printed. The equations as implemented, the corrections of review finding 14 and the model against ngspice are in doc/model.md.

The command prints a table and writes build/model/CELL.csv and build/model/CELL.png (CELL_printed with `--printed`), the model beside ngspice operating points of the same cell at the same points. Those are read from build/sweep/CELL.csv when it holds a leak row for every point, and otherwise run in the command's own process through duneclamp.sweep into build/model/CELL/, with `--jobs` runs at once. The table names the source. A point whose stage current settles outside the table's 1 pA to 1 mA, or that does not settle, is refused with its reason, and the command then exits non-zero after writing what it has. A missing, empty or garbled table stops the command before any run.

## Rail-clamp benches

rs4_trig is judged on six benches of its own: tlp_low.sp, tlp_high.sp and tlp_neg.sp (a 50 ohm TLP line with fixed amplitude lists), trigger_clamp.sp (forced current from 1 uA to 1.33 A through the snapback), powerup.sp (a 1 us and a 100 ns ramp, then 20 us of hold) and leak_clamp.sp (the DC current from vdd). Each deck's post script prints the figures through `duneclamp.tlp`, which uses the standard library only. `python -m duneclamp.benchrun NETLIST` runs them outside signoff at the corners of the limits file. doc/benches.md gives the lists, windows, figure definitions and the figures of an rs4_trig written directly in SPICE for the tests (tests/cases/benches/rs4_trig_hand.spice).

## Design study of rs4_trig

`make esd-study` settles rs4_trig on the schematic. `python -m duneclamp.esdstudy` writes each of 27 design points (N of 180, 225 and 270 clamp devices, Ro of 5, 10 and 20 kOhm, no trigger or a 10 um by 10 um sg13_hv_pmos with m of 25 or 36, 16 diodevss_2kv) with the fallback writer into build/esd_study/POINT/rs4_trig.spice. It runs the rail-clamp benches on every point at every corner, 540 ngspice runs with one run a core, and judges the figures against the specification. The rule that picks a point, the figures of every point, the chosen point beside the kit's sg13g2_IOPadVdd and the run that made them are in doc/esd_study.md, which the study writes. A run that fails shows as failed there, and the study then exits with a non-zero status. build/esd_study/figures.csv holds every figure of every point, and build/esd_study/chosen.json the chosen point's settings and figures with the temperature and vdd of each, its leakage at 25 and 75 C from six more leak_clamp runs, and the run's command and commit. A study that stops or chooses no point leaves no chosen.json. `make esd-study` runs `make kit-bench` first when build/kit/kit_figures.csv is missing or older than its sources. The study chose 225 devices; the drawn cell holds 228, 12 rows of 19, to keep every device close to the core rails (doc/design_review.rst, "Metal network of rs4_trig").

## Kit rail clamp

`make kit-bench` runs the kit's sg13g2_IOPadVdd on our own benches and writes build/kit/kit_figures.csv, one row for each figure and corner: leakage from vdd after a ramp and a 1 ms hold (tt, 25, 75 and 125 C, 1.2 V and 1.32 V), v_tlp, v_peak and vdd at -1.33 A on a 50 ohm TLP bench, and the supply current after power-up, at every corner of signoff/dune_clamp.limits.toml. The kit cell is wrapped by `python -m duneclamp.kitclamp` with our port list. The wrapper leaves out one instance of the kit netlist (the gate antenna diode XDGATE) and ties the substrate net of the kit's resistors (sub!), which ngspice would leave floating, to iovss. The method, the figures and the run that made them are in doc/kit_clamp.md. The run takes about 7 minutes with two ngspice runs at once (`JOBS=N` changes that).

## Datasheet

`make datasheet` writes doc/datasheet.md with `python -m duneclamp.datasheet`. It reads signoff's build/signoff/dune_clamp/report.json and spec/values.csv from a run that holds the lvs and spec checks (`signoff run signoff/dune_clamp.toml --only lvs,spec` is enough), the first line of rs4_trig's own extracted netlist, build/kit/kit_figures.csv, the kit's sg13g2_io LEF, build/avalanche/rs4.csv, lib/dune_clamp_tt.lib and the LEF sizes, and names the command and commit of each. Every figure of rs4, mr4 and rs4_trig is signoff's. A spec row that signoff gives as an error or a fail shows signoff's word, and rs4_trig's v_tlp and v_peak say whether they include the cell's metal, as the first line of the netlist that signoff simulated tells. make remakes a stale kit or avalanche result first, and runs `signoff run` only when there is no report. The generator stops, naming the file, when a source is missing, garbled or lacks a figure, when a kit or avalanche result is older than the code that writes it, when an input that signoff hashed has changed since its run, when the run has no spec check, and when another check of the run neither passed nor is open. The datasheet is generated and never edited.

## Repository

```
duneclamp/   template.py kitbands.py stick.py spice.py cellparams.py kit.py files.py ring.py avalanche.py pincap.py tlp.py benchrun.py npnop.py finder.py sweep.py model.py kitclamp.py kitbench.py esdstudy.py datasheet.py views/ (LEF, Verilog, layout summary, liberty.py)
cells/       NAME.py NAME.stick NAME.spice template.json
benches/     leak.sp trigger.sp tlp_low.sp tlp_high.sp tlp_neg.sp trigger_clamp.sp powerup.sp leak_clamp.sp npn_op.sp (with their post scripts NAME.py) kit.sp kit_tlp.sp kit_powerup.sp review/ (study decks of the design review)
signoff/     dune_clamp.toml dune_clamp.limits.toml pending
lef/ verilog/ layout/ lib/ doc/
tests/       cases/ (inputs we write) faults/ (patches of the planted faults)
```

GDS, extraction output and waveforms are never committed. cells/template.json, cells/NAME.spice, lef/, verilog/, layout/ and lib/ are generated, name their generator on the first line, and are compared with a fresh build by `make test`. lib/ is compared by signoff's rebuilt check, which allows 1 % between two ngspice runs.

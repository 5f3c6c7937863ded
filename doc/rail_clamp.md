# Rail clamps under ESD

The rail-entry cell's circuit was settled on the schematic by `make esd-study` (doc/esd_study.md, written by the study). rs4_trig feeds the rs4 string into the base of an array of npn13G2 of Nx=10 (collector vdd, emitter vss). Ro (rppd) holds the base to vss. The pulse trigger is a sg13_hv_pmos in accumulation, with its gate on vdd and its source, drain and NWell on the base, and 16 diodevss_2kv carry a negative zap from vss to vdd with their guard ring on iovdd. The study ran 27 points (N of 180, 225 and 270, Ro of 5, 10 and 20 kOhm, no trigger or 10 um by 10 um with m of 25 or 36) at the three corners of signoff/dune_clamp.limits.toml. Four points lie inside every row, and the chosen one is N = 225, Ro = 10 kOhm and m = 25 (2500 um2, about 9.8 pF at 1.32 V). Its least margin is on v_hold at the fast corner (1.526 V at 125 C against 1.5 V). The drawn cell holds 228 devices (doc/extraction.md).

The trigger's gate sees at most the clamp voltage, 2.0 V by the v_peak and v_tlp rows, on the kit's thick-oxide (3.3 V) PMOS. On a negative zap its gate is below its body by the diode's drop, under 1 V. Its NWell-to-substrate junction (vss to base) is not in the MOS model, so the schematic leaves it out, and the cell's own extracted netlist must add it.

## Chosen point of the design study

The figures of this section come from the run named in doc/esd_study.md (commit 059f2a8), on the schematic.

- Trigger (F18). The chosen point reads v_peak 1.807, 1.888 and 1.922 V and v_t1 3.155, 2.598 and 3.225 V at tt, slow and fast.
- Array (F19). The study adds 59 mOhm (78.5 mV at 1.33 A) to v_tlp. The chosen point reads 1.962 V with it at slow, and 180 devices read 2.0004 V there, so 180 devices miss. `make kit-bench` reads the kit clamp at 7.816, 8.762 and 6.933 V (tt, slow, fast).
- Ro (F20). The study's points without a trigger miss v_peak at fast at every N and Ro (2.194 to 2.847 V). With the trigger, Ro of 5 kOhm still misses v_peak at fast, and Ro of 20 kOhm misses v_hold at fast (1.496 V at 225 devices, 1.489 V at 270), so Ro of 10 kOhm is the one value inside both.
- Reverse diodes (F22). One diode on the test netlist read v_rev of 2.29 to 2.77 V (doc/benches.md). With 16 the chosen point reads 0.689, 0.770 and 0.611 V.
- Solver (F23). At the default reltol of 1e-3 the study lost tlp_high at slow on 21 of 27 points (timestep too small on xq1). At 1e-4 two runs still fail, both tlp_high at fast on 180 devices with Ro of 20 kOhm, and doc/esd_study.md lists them as failed, not judged.
- Run time (F24). On the schematic (one instance of m = N) a whole tlp_low list takes 7 to 9 s.

## Conducting state in the sweep

A triggered clamp has a second, conducting DC state (F6). `python -m duneclamp.sweep rs4_trig --r 2k:40k --vdd 1.8 --temp 125 --corner fast,bcs/typ` lands in it at 2, 2.9 and 4.2 kOhm at fast and at 2 and 2.9 kOhm at bcs/typ, 3.23 A each. Those points print as "clamp on" and stay out of the finder, and a recorded point of that run is the case of tests/test_sweep.py::test_clamp_on. The operating point found there is 3.23 A, not the review's 85.8 mA, and at default tolerances 4 kOhm read as leakage and 20 kOhm as on, so which state a point lands in follows the solver's path.

## Second review of the plan

A second review of the plan raised five cases. We ran the shortest ngspice deck that shows each one on a schematic rs4_trig, and all five hold for the plan. Case 5 is a question of layout and needs no simulation.

### Study netlist

The netlist is `benches/review/rs4_trig_study.inc`:

- the rs4 string of `cells/rs4.spice` with Q4's emitter on the clamp base instead of vss
- a shunt of either an ideal 10 kOhm (as in the first review) or the drawn four rhigh of l 101.47 um (about 1.2 MOhm at typ)
- the clamp array as one npn13G2 of Nx=10 with m=45 (collector vdd, emitter vss, bn vss), and Ro of 10, 30 or 100 kOhm from base to vss
- for the rail at 1.33 A (F19), an ideal 3 Ohm between vdd and the clamp collectors, with the string still on vdd

The forced-current decks sweep 1 uA to 1.33 A in 201 log-spaced points. The current is 1 uA x 1.33e6^frac for a linear DC sweep of frac from 0 to 1, so every point starts from the one before it through the snapback. Every sweep reached 1.33 A. The drawn-shunt runs print singular-matrix warnings at some points, which ngspice's gmin stepping clears, and the largest step between two points of any curve is 43 mV.

Note that the kit model keeps its self-heating on. The thermal time constant of an Nx=10 device in the model card is about 5.5 ns (1430 K/W, 3.8 pJ/K), so within an HBM pulse (about 150 ns) the model's heating settles close to its DC value. At 1.33 A each device carries 29.6 mA, at the model's 30 mA limit for Nx=10, and VCE above 2.0 V is outside its stated range, so the high-current figures are model figures only.

### What the runs show

- Case 1, the rail at 1.33 A (F19), from snapback_typ.sp and snapback_bcs.sp. No row of the plan looks at 1.33 A. The clamp alone stands at 2.24 V (typ, 25 C) and 2.05 V (bcs, 125 C) at 1.33 A, and no run reads less than 2.02 V there, so it is above the 2.0 V BVDSS minimum before any metal is added. With 3 Ohm in the collector the rail reads 4.43 V and 4.27 V. That is lower than the 5.7 V estimate, because the string, still on the rail, drives the clamp into saturation (VCE 0.31 V to 0.45 V). The review asked for a gated row for the vdd-to-vss voltage with 1.33 A forced, max 2.0 V, at every corner and at -40, 25 and 125 C, on the extracted netlist with its collector and strap metal.
- Case 2, vdd below vss (F22), from negative_rail.sp. With vdd at -1.7 V the clamp's emitter-base junction is reversed by 0.90 V to 0.97 V at 25 C and 1.03 V to 1.13 V at 125 C, and the string junctions by up to 1.57 V. The substrate path carries 35 mA to 41 mA. With 1.33 A pulled out of vdd, the rail falls to -5.02 V (25 C) and -5.64 V (125 C), the clamp's emitter-base junction is reversed by 4.07 V and 4.78 V, and the substrate path carries only 169 mA and 204 mA. The rest flows through the clamp in inverse mode, with its emitter-base junction reversed far past BVEBO, where silicon breaks down and the model does not. With the kit's diodevss_2kv from vss to vdd the rail stays at -0.86 V and -0.73 V. The review asked for a diode from vss to vdd of at least the kit's diodevss_2kv (SG13_dev esd PCell, 35 um2, 58.08 um junction perimeter) and a reverse bench at -1.33 A that gates the clamp's emitter-base reverse voltage at max 1.0 V (BVEBO min).
- Case 3, v_hold past 10 mA (F37), from snapback_typ.sp and snapback_bcs.sp. Without metal the lowest voltage after the peak lies between 12.7 mA and 228 mA in every run, always past the 10 mA end of the plan's sweep. A sweep that ends at 10 mA reads v_hold up to 0.27 V high at 25 C and up to 0.17 V high at bcs and 125 C. At bcs and 125 C with Ro = 100 kOhm the lowest voltage is 1.486 V, below the 1.5 V limit.
- Case 4, the v_t1 ceiling (F18), from snapback_typ.sp and snapback_bcs.sp. The plan's 2.7 V ceiling is the typical BVDSS. v_t1 at typ and 25 C is 2.25 V to 2.82 V with the 10 kOhm shunt and 2.98 V to 3.20 V with the drawn shunt, every one above 2.0 V. At -40 C (bcs, the fast corner) v_t1 rises to 2.27 V to 3.25 V, so 25 C is not the worst case. At bcs and 125 C it falls to 1.54 V, near the 1.5 V floor. The review asked for v_t1 between 1.5 V and 2.0 V (the BVDSS minimum) at every corner and at -40, 25 and 125 C.
- Case 5, a floating bias (F38), found by reading the plan, no run. Only mr4, mr4_trig and rbank connect a device to bias, and no library cell joins bias to vdd. The kit's cells have no bias pin, so every run of our cells between kit cells has a track of its own. From the core the track lies behind the vdd and vss rails (Metal3 to TopMetal1, y 140 to 178), and the LEF puts OBS over every other metal, so the plan gives no way to tie it from the core. An mr4_trig between kit pads therefore has a floating bias. The planned segment holds rs4_trig, which does not use bias, so it cannot show the fault. The review asked for a space2 variant that joins bias to vdd inside the cell, at least one on every run of bias track that holds mr4 or mr4_trig.

We note two consequences for rs4_trig. No combination of shunt and Ro in these runs meets v_t1 at or below 2.0 V at every corner, so the string, its shunt or Ro must change before the v_t1 row can pass. And the Ro that brings v_t1 down (100 kOhm) also brings v_hold below 1.5 V at bcs and 125 C.

### Forced-current sweep

Figures of `v(vdd)` from `snapback_typ.sp` (typ, 25 C) and `snapback_bcs.sp` (bcs, 125 C). v_t1 is the peak before snapback, and the lowest voltage is taken after that peak. The last column is the rail at 1.33 A with 3 Ohm of collector metal. Currents are in mA.

| Corner | Shunt | Ro | v_t1 (at) | V at 10 mA | V at 100 mA | V at 1.33 A | Lowest (at) | Rail at 1.33 A, 3 Ohm |
|---|---|---|---|---|---|---|---|---|
| typ 25 C | 10 kOhm | 10 kOhm | 2.823 (0.13) | 2.064 | 1.798 | 2.241 | 1.796 (121) | 4.429 |
| typ 25 C | 10 kOhm | 30 kOhm | 2.415 (0.13) | 1.844 | 1.740 | 2.239 | 1.733 (64.2) | 4.427 |
| typ 25 C | 10 kOhm | 100 kOhm | 2.248 (0.10) | 1.709 | 1.716 | 2.238 | 1.685 (29.5) | 4.426 |
| typ 25 C | drawn | 10 kOhm | 3.203 (0.23) | 2.064 | 1.798 | 2.241 | 1.796 (121) | 4.432 |
| typ 25 C | drawn | 30 kOhm | 3.102 (0.074) | 1.844 | 1.740 | 2.239 | 1.733 (64.2) | 4.429 |
| typ 25 C | drawn | 100 kOhm | 2.981 (0.022) | 1.709 | 1.716 | 2.238 | 1.685 (29.5) | 4.429 |
| bcs 125 C | 10 kOhm | 10 kOhm | 2.114 (0.24) | 1.751 | 1.609 | 2.057 | 1.609 (85.1) | 4.275 |
| bcs 125 C | 10 kOhm | 30 kOhm | 1.746 (0.43) | 1.587 | 1.564 | 2.055 | 1.544 (42.0) | 4.274 |
| bcs 125 C | 10 kOhm | 100 kOhm | 1.538 (0.66) | 1.487 | 1.545 | 2.054 | 1.486 (12.7) | 4.274 |
| bcs 125 C | drawn | 10 kOhm | 2.520 (0.20) | 1.775 | 1.610 | 2.058 | 1.610 (91.3) | 4.276 |
| bcs 125 C | drawn | 30 kOhm | 2.329 (0.079) | 1.600 | 1.565 | 2.056 | 1.546 (42.0) | 4.276 |
| bcs 125 C | drawn | 100 kOhm | 2.114 (0.032) | 1.495 | 1.546 | 2.055 | 1.491 (15.7) | 4.275 |

v_t1 at -40 C comes from the same decks. The typ row is not a corner of the plan and shows the temperature alone.

| Corner | Shunt | Ro 10 kOhm | Ro 30 kOhm | Ro 100 kOhm |
|---|---|---|---|---|
| typ -40 C | 10 kOhm | 3.027 | 2.557 | 2.380 |
| typ -40 C | drawn | 3.356 | 3.289 | 3.219 |
| bcs -40 C | 10 kOhm | 2.918 | 2.451 | 2.274 |
| bcs -40 C | drawn | 3.253 | 3.186 | 3.116 |

At -40 C the lowest voltage after the peak lies between 52 mA and 228 mA, and the voltage at 1.33 A is 2.19 V to 2.20 V (typ) and 2.02 V to 2.03 V (bcs).

### Vdd below vss

Figures from `negative_rail.sp` (typ) with the 10 kOhm shunt. The reverse voltage of the clamp's emitter-base junction is the emitter minus the base. The substrate current is the sum into every bn and rhigh body, and the emitter current flows from vss into the clamp's emitters.

| Temp | Ro | Clamp E-B reverse at -0.7 / -1.0 / -1.7 V | String E-B reverse, largest, at -1.7 V | Rail current at -1.7 V | Substrate at -1.7 V | Clamp emitter at -1.7 V |
|---|---|---|---|---|---|---|
| 25 C | 10 kOhm | 0.024 / 0.244 / 0.899 V | 1.570 V | 101 mA | 35.3 mA | 65.9 mA |
| 25 C | 30 kOhm | 0.043 / 0.276 / 0.933 V | 1.570 V | 59.8 mA | 35.3 mA | 24.4 mA |
| 25 C | 100 kOhm | 0.071 / 0.313 / 0.970 V | 1.570 V | 42.1 mA | 35.3 mA | 6.76 mA |
| 125 C | 10 kOhm | 0.127 / 0.378 / 1.033 V | 1.518 V | 72.1 mA | 41.3 mA | 30.6 mA |
| 125 C | 30 kOhm | 0.164 / 0.421 / 1.077 V | 1.518 V | 51.5 mA | 41.3 mA | 10.1 mA |
| 125 C | 100 kOhm | 0.210 / 0.469 / 1.126 V | 1.518 V | 44.0 mA | 41.4 mA | 2.67 mA |

With the drawn shunt the clamp's reverse voltage moves by under 1 mV, the rail and substrate currents by under 0.5 % and the clamp emitter current by under 2.5 %. The largest string reverse voltage at -1.7 V is then 1.09 V (25 C) and 1.37 V (125 C).

The same deck pulls up to 1.33 A out of vdd (10 kOhm shunt, Ro = 10 kOhm), without and with the kit's diodevss_2kv from vss to vdd.

| Temp | diodevss_2kv | Current out of vdd | vdd | Clamp E-B reverse | Substrate | Clamp emitter |
|---|---|---|---|---|---|---|
| 25 C | no | 0.1 A / 1.33 A | -1.688 / -5.021 V | 0.888 / 4.071 V | 34.9 / 169 mA | 65.1 / 1160 mA |
| 125 C | no | 0.1 A / 1.33 A | -2.082 / -5.644 V | 1.399 / 4.779 V | 54.2 / 204 mA | 45.7 / 1125 mA |
| 25 C | yes | 0.1 A / 1.33 A | -0.748 / -0.856 V | 0.048 / 0.123 V | 4.3 / 7.5 mA | 2.1 / 7.1 mA |
| 125 C | yes | 0.1 A / 1.33 A | -0.596 / -0.731 V | 0.058 / 0.150 V | 5.6 / 9.7 mA | 0.9 / 2.9 mA |

### Commands

Each deck runs in its own folder under build/review-runs with the kit's `.spiceinit` beside it, which is never committed. Every figure above comes from these commands, started in the project root:

```sh
repo=$PWD
init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

# F19, F37 and F18
mkdir -p $repo/build/review-runs/snapback && cd $repo/build/review-runs/snapback
cp $repo/benches/review/rs4_trig_study.inc $repo/benches/review/snapback_*.sp $init .
ngspice -b snapback_typ.sp > typ.log
ngspice -b snapback_bcs.sp > bcs.log
$repo/.venv/bin/python $repo/benches/review/readout.py snapback typ-*.txt bcs-*.txt

# F22
mkdir -p $repo/build/review-runs/negative && cd $repo/build/review-runs/negative
cp $repo/benches/review/rs4_trig_study.inc $repo/benches/review/negative_rail.sp $init .
ngspice -b negative_rail.sp > negative.log
$repo/.venv/bin/python $repo/benches/review/readout.py rail rail-*.txt
$repo/.venv/bin/python $repo/benches/review/readout.py zap zap-*.txt
```

Each deck takes a few seconds on one thread.

## Review of the change

The second review proposes five items for the time when rs4_trig, mr4_trig and the spacers are built. Item 1 gates the vdd-to-vss voltage at 1.33 A at 2.0 V on a netlist extracted with `parasitics = "rc"`. Item 2 adds a vss-to-vdd diode of at least the kit's diodevss_2kv and a reverse bench at -1.33 A. Item 3 sweeps the trigger to 1.33 A and takes v_hold after the peak. Item 4 narrows v_t1 to 1.5 V to 2.0 V at every corner at -40, 25 and 125 C. Item 5 adds a spacer that ties bias to vdd. For each item we looked for a case in which it fails, cannot be met, contradicts another row or passes a bad cell. Four new decks run a schematic rs4_trig in ngspice with the kit's VBIC model, one thread each. A pex run of signoff on a copy of the project shows what `"rc"` gives an npn13G2, and KLayout reads of the kit's PCells and of the sg13g2_io GDS give device outlines and the metal in the bias band. Each figure below names the deck or read that made it, and the commands are at the end.

### What the runs show

- Item 4 cannot be met by rs4_trig (F18). In `change_window.sp` no shunt (1 kOhm to 10 MOhm) and no Ro (1 kOhm to 1 MOhm) brings v_t1 to 2.0 V at wcs and -40 C. The lowest there is 2.375 V, and 2.363 V with a three-stage string. The 20 pairs that meet leak_ua (shunt of 1 MOhm and up) read 3.18 V to 3.76 V at wcs and -40 C and 1.71 V to 2.94 V at bcs and 125 C, so v_t1 moves by 0.82 V to 1.47 V over corners and temperatures against a window of 0.5 V. The 12 of them that also keep v_hold at 1.5 V (Ro up to 30 kOhm) read at least 3.40 V.
- Item 1 cannot be met by the array that the plan allows (F19). With no strap metal, `change_array_size.sp` reads 2.241 V (tt, 25 C), 2.405 V (slow, 125 C) and 2.033 V (fast, -40 C) at 1.33 A with 45 devices. The slow corner needs 135 devices to reach 1.986 V and 180 to leave 77 mV (58 mOhm) for the straps. By the PCell outline of 23.35 um by 7.11 um, a device band of 75 um by 127 um holds at most 51 devices, so two pitches hold 102 before any strap is drawn. At 45 devices the row also reads the model outside its range, at 29.6 mA a device (3 mA an emitter) and VCE of 2.03 V to 2.42 V.
- The `"rc"` netlist of item 1 has no resistance in any wire to an npn13G2 (F39). A pex run of signoff on a copy of rs4 with `parasitics = "rc"` gave 40 resistors on the rails and the rhigh terminals and none between an npn13G2 and its port, with the note "Magic extracts no resistance in the wires to an npn13G2". Every clamp strap ends on an npn13G2, so the row reads the bare array, and a clamp with 3 Ohm of collector metal (4.43 V in case 1 above) passes as if it had none. The diode of item 2 is a second obstacle, because the signoff manual (section "Drawn layouts") asks for the project's own netlist where an IHP ESD device is drawn and warns that Magic's resistance extraction can fail on diodes and on cells without MOS.
- The reverse figure of item 2 rests on the diode's guard ring, not on the junction whose perimeter is gated (F22). With the pad and guard pins of diodevss_2kv both on vdd, `change_reverse_diode.sp` puts 1.2 mA (25 C) and 1.6 mA (125 C) of the 1.33 A through the pad junction. Nearly all the rest flows through the guard ring's substrate diode, whose model series resistance is 4.759 Ohm over an area factor of 225, or 21 mOhm. The clamp's emitter-base reverse voltage is 0.123 V and 0.150 V whether the pad pin is connected or cut, so a cell whose gated junction is open passes. With the guard ring on a node of its own the rail falls to -3.80 V and the reverse voltage reaches 2.87 V (25 C) and 2.96 V (125 C). By this run about 16 diodevss_2kv (929 um of perimeter and 7,740 um2, 81 % of one pitch's device band) hold the reverse voltage at 0.74 V at 125 C, where 8 give 1.20 V.
- Item 5 can pass a floating bias (F38). rbank also connects a device to bias, and the rule names only mr4 and mr4_trig. The kit's Filler200, Filler1000, IOPadIn, IOPadVdd and IOPadVss have no Metal3 or Metal4 between y 134.2 and 139.8 um, so every kit cell cuts the track. If runs are found by net name, or the segment lists bias under `joined` (ports in labelled pieces that the level above joins), an mr4_trig whose only tie spacer lies beyond a kit cell reads bias on vdd in lvs. The change's one segment, with mr4_trig beside its spacer, passes either way and cannot show the cut.

Three questions needed no finding of their own. The 1.5 V floor of v_t1 lies 0.18 V above the 1.32 V supply, but leak_ua binds first, since every pair that meets it reads at least 1.71 V at bcs and 125 C. The 2.0 V ceilings of items 1 and 4 equal the BVDSS minimum, so they leave nothing for the rail between the clamp and the core, nor for a rail that overshoots v_t1 on a fast HBM edge, which no DC sweep shows. Self-heating does not spoil the 1.33 A DC figure in this model. It moves the rail by 8 mV to 25 mV at 45 devices, and a device 1 K warmer than the other 44 carries 1.1 % above the mean at 1.33 A. The model's range is what limits the figure (F19). The -1.33 A bench converges, since every reverse sweep reached -1.33 A and one operating point at -1.33 A, without the sweep, settled at -0.856 V.

### Trigger window

`change_window.sp` replaces the drawn shunt by an ideal resistor and walks shunt and Ro over the hbt corners typ, wcs and bcs with a four-stage and a three-stage string. At -40, 25 and 125 C it forces 1 uA to 1.33 A as in the study decks, and at 25, 75 and 125 C it sweeps the rail from 0 V to 1.32 V for leak_ua. The table gives the four-stage figures with the shunt of 1 MOhm, and two pairs with a 1 kOhm shunt that bring v_t1 lowest. The lowest point after the peak is taken at bcs, where it is lowest of the three corners, and leak_ua is its largest, at bcs and 125 C.

| Shunt | Ro | v_t1, wcs -40 C | v_t1, bcs 125 C | Lowest after the peak, bcs 125 C | leak_ua, bcs 125 C |
|---|---|---|---|---|---|
| 1 MOhm | 1 kOhm | 3.763 V | 2.939 V | 1.823 V | 0.557 uA |
| 1 MOhm | 3 kOhm | 3.572 V | 2.730 V | 1.705 V | 0.555 uA |
| 1 MOhm | 10 kOhm | 3.468 V | 2.520 V | 1.610 V | 0.552 uA |
| 1 MOhm | 30 kOhm | 3.399 V | 2.330 V | 1.546 V | 0.541 uA |
| 1 MOhm | 100 kOhm | 3.328 V | 2.118 V | 1.491 V | 0.511 uA |
| 1 MOhm | 300 kOhm | 3.254 V | 1.903 V | 1.448 V | 0.451 uA |
| 1 MOhm | 1 MOhm | 2.895 V | 1.479 V | 1.397 V | 1.19 uA |
| 1 kOhm | 100 kOhm | 2.457 V | 1.519 V | 1.486 V | 7.12 uA |
| 1 kOhm | 1 MOhm | 2.375 V | no snapback | no snapback | 506 uA |

Shunts of 3 and 10 MOhm read within 0.04 V of the 1 MOhm rows except at Ro = 1 MOhm, and their leak_ua is 0.12 uA to 0.28 uA. With Ro of 300 kOhm and a shunt of 30 kOhm or less, or Ro of 1 MOhm and a shunt of 300 kOhm or less, the clamp turns on at 125 C without a peak, so v_t1 and v_hold are not defined there. Two three-stage sweeps stopped, one at its first point (typ, 25 C, 30 kOhm, 1 kOhm) and one at 14 mA (wcs, 125 C, 100 kOhm, 30 kOhm). Every four-stage sweep reached 1.33 A.

### Array size at 1.33 A

`change_array_size.sp` holds the shunt at 1 MOhm and Ro at 10 kOhm, leaves out all strap metal and reads the rail at 1.33 A for 45 to 180 devices, each corner at its own temperature. The rise is the model's temperature rise of a clamp device at the slow corner, with self-heating on.

| Devices | Current a device | tt, 25 C | slow, 125 C | fast, -40 C | Rise, slow |
|---|---|---|---|---|---|
| 45 | 29.6 mA | 2.241 V | 2.405 V | 2.033 V | 101.6 K |
| 60 | 22.2 mA | 2.118 V | 2.261 V | 1.930 V | 71.6 K |
| 90 | 14.8 mA | 1.984 V | 2.102 V | 1.819 V | 44.4 K |
| 135 | 9.9 mA | 1.887 V | 1.986 V | 1.739 V | 28.0 K |
| 180 | 7.4 mA | 1.836 V | 1.923 V | 1.697 V | 20.3 K |

With self-heating off the 45-device figures rise by 8 mV to 25 mV. At 45 devices every corner and temperature reads 2.03 V to 2.42 V, and the rise is 86 K to 102 K. A Metal2 strap 80 um wide and 70 um long is 77 mOhm at the 88 mOhm per square of the kit's Magic extraction rules, more on its own than the 58 mOhm that 180 devices leave at the slow corner.

### Current sharing

`change_sharing.sp` (typ) splits the array into one device, 1 K warmer than the rest, and the other 44, with and without self-heating. At 1.33 A:

| Self-heating | Temp | Rail | Warm device | Warm device over the mean | Rise |
|---|---|---|---|---|---|
| on | 25 C | 2.241 V | 29.89 mA | 1.011 | 95.7 K |
| on | 125 C | 2.226 V | 29.87 mA | 1.011 | 95.0 K |
| off | 25 C | 2.263 V | 29.72 mA | 1.006 | 0 |
| off | 125 C | 2.240 V | 29.72 mA | 1.006 | 0 |

With 0.5 Ohm of emitter metal a device the warm device carries 0.9 % above the mean with self-heating on.

### Vdd pulled below vss

`change_reverse_diode.sp` (typ, shunt 1 MOhm, Ro 10 kOhm) pulls 1 uA to 1.33 A out of vdd with one diodevss_2kv whose pad pin reaches vdd through a sense source. The guard ring is on vdd, or on a node of its own (ring apart), or the pad pin is cut. The emitter-base reverse voltage is the clamp's emitter minus its base. Figures at 1.33 A:

| Hookup | Temp | vdd | Clamp E-B reverse | Pad junction | Clamp emitter | Substrate |
|---|---|---|---|---|---|---|
| both pins on vdd | 25 C | -0.856 V | 0.123 V | 1.2 mA | 7.1 mA | 7.5 mA |
| both pins on vdd | 125 C | -0.731 V | 0.150 V | 1.6 mA | 2.9 mA | 9.6 mA |
| pad pin cut | 25 C | -0.856 V | 0.123 V | 0 | 7.1 mA | 7.5 mA |
| pad pin cut | 125 C | -0.731 V | 0.150 V | 0 | 2.9 mA | 9.6 mA |
| ring apart | 25 C | -3.800 V | 2.870 V | 471 mA | 746 mA | 113 mA |
| ring apart | 125 C | -3.811 V | 2.957 V | 481 mA | 726 mA | 123 mA |
| ring apart, 2 diodes | 125 C | -3.194 V | 2.372 V | 753 mA | 481 mA | 96.0 mA |
| ring apart, 4 diodes | 125 C | -2.575 V | 1.826 V | 1088 mA | 171 mA | 71.3 mA |
| ring apart, 8 diodes | 125 C | -1.873 V | 1.199 V | 1246 mA | 36.9 mA | 47.0 mA |
| ring apart, 16 diodes | 125 C | -1.394 V | 0.743 V | 1278 mA | 20.5 mA | 31.0 mA |

The pad junction's series resistance in the model is 200 Ohm over an area factor of 35, or 5.7 Ohm.

### Reads of signoff and the kit

The pex figures of F39 come from signoff 1.6c on a copy of the project with `parasitics = "rc"` added to rs4 (594.2 fF and 40 resistors of wiring). The outlines of F19 and F22 are KLayout's bounding boxes of the SG13_dev PCells npn13G2 (Nx=10) and esd (diodevss_2kv). The bias band of F38 was read from the kit's sg13g2_io GDS, where the filler and pad cells named there carry no Metal3 or Metal4 between y 134.2 and 139.8 um.

### Commands of this review

Each deck runs in its own folder with the kit's `.spiceinit` beside it. The last line of each file that a deck writes is the point at 1.33 A. The decks take under 4 s each on one thread, and `change_window.sp` takes 74 s.

```sh
repo=$PWD
init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
py=$repo/.venv/bin/python
readout=$repo/benches/review/readout.py

# F18
mkdir -p $repo/build/review-runs/window && cd $repo/build/review-runs/window
cp $repo/benches/review/change_window.sp $init .
ngspice -b change_window.sp > window.log
$py $readout snapback sweep-s?-wcs-t-40-*.txt | sort -t'|' -k3 -g | head -3
$py $readout snapback sweep-s4-wcs-t-40-rs1meg-*.txt sweep-s4-bcs-t125-rs1meg-*.txt
$py $readout snapback sweep-s4-*-rs1k-ro100k.txt sweep-s4-*-rs1k-ro1meg.txt
grep '^leak_ua s4' window.log |
  awk '{k = $5 " " $6; if ($7 > m[k]) m[k] = $7} END {for (k in m) print k, m[k]}'

# F19
mkdir -p $repo/build/review-runs/array_size && cd $repo/build/review-runs/array_size
cp $repo/benches/review/change_array_size.sp $init .
ngspice -b change_array_size.sp > array_size.log
for f in size-*.txt; do echo $f $(tail -1 $f); done

# current sharing
mkdir -p $repo/build/review-runs/sharing && cd $repo/build/review-runs/sharing
cp $repo/benches/review/change_sharing.sp $init .
ngspice -b change_sharing.sp > sharing.log
for f in share-*.txt; do echo $f $(tail -1 $f); done

# F22
mkdir -p $repo/build/review-runs/reverse_diode && cd $repo/build/review-runs/reverse_diode
cp $repo/benches/review/change_reverse_diode.sp $init .
ngspice -b change_reverse_diode.sp > reverse_diode.log
for f in diode-*.txt; do echo $f $(tail -1 $f); done
grep 'v(vdd) =\|reverse =' reverse_diode.log

# F39, on a copy of the project with build/gds/rs4.gds in it
proj=$(mktemp -d)
rsync -a --exclude .venv --exclude .venv-hdl21 --exclude build/signoff \
  --exclude .git $repo/ $proj/
cd $proj
sed -i 's/^joined = \["iovdd", "iovss"\].*/&\nparasitics = "rc"/' signoff/dune_clamp.toml
signoff run signoff/dune_clamp.toml --only pex -v
grep -v '^C' build/signoff/dune_clamp/netlists/rs4.spice

# F19, F22 and F38, outlines and the bias band
cd $repo
PYTHONPATH=. .venv/bin/python - <<'EOF'
import os
import klayout.db as db
from duneclamp import kit

kit.pcell_library()
layout = db.Layout()
for name, params in (("npn13G2", {"Nx": 10}), ("esd", {"model": "diodevss_2kv"})):
    print(name, layout.create_cell(name, "SG13_dev", params).dbbox())

io = db.Layout()
io.read(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"))
band = db.Region(db.Box(0, 134200, 1000000, 139800))
for name in ("sg13g2_Filler200", "sg13g2_Filler1000", "sg13g2_IOPadIn",
             "sg13g2_IOPadVdd", "sg13g2_IOPadVss"):
    for metal, number in (("Metal3", 30), ("Metal4", 50)):
        shapes = db.Region(io.cell(name).begin_shapes_rec(io.layer(number, 0))) & band
        print(name, metal, shapes.count())
EOF

```

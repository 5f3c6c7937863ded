# Rail-clamp benches

The rail-entry cell rs4_trig is judged on six benches. Three are transmission-line-pulse (TLP) benches, one is a forced-current DC sweep through the snapback, one is a supply ramp and one is a DC operating point for the leakage. Each is a plain ngspice deck in benches/ that instantiates `xdut vdd 0 iovdd 0 vdd rs4_trig` and writes its waveforms with wrdata into its run folder. A post script (benches/NAME.py) then reads that folder and prints the figures as "name = number" lines. The post scripts only call `duneclamp.tlp`, which holds all the reading and figure code and imports nothing outside the standard library, because signoff runs the scripts with a plain python3.

The decks hold no model, temperature or cell lines. signoff puts its own in front (the kit's corner libraries, `.temp`, `.param vdd=...` and the cell netlist), and so does `python -m duneclamp.benchrun` for our own runs. The title line of every deck starts with `*`, so a header written in front of the deck leaves it valid as well.

## Solver settings

Every bench uses the settings below, to be proved again on the extracted netlist at every corner. tlp_high adds `trtol=1` to them, because at the slow corner the extracted cell stopped its 50 V step with "Timestep too small" on the rising edge under the default of 7.

| setting | value |
|---|---|
| options | `klu method=gear reltol=1e-4 itl1=200 itl2=200 itl4=20` |
| TLP step | `tran 0.1n 120n 0 0.5n` (0.5 ns largest step) |
| power-up step | `tran 10n ... 0 10n` |
| DC sweep | 201 points of frac from 0 to 1 |
| threads | `set num_threads=1` |

A failed ngspice step fails the run twice over. signoff (and benchrun) refuse a log with an ngspice error such as "Timestep too small", and the reader refuses a step whose table does not run from 0 to 120 ns or a sweep that stops before 1.33 A.

## TLP benches

A 50 ohm line (Vtlp and Rtlp) drives vdd against vss. The pulse rises from 0 V in 10 ns, stays flat to 100 ns and falls in 10 ns, and each step runs to 120 ns. iovdd is left open, and its 1 GOhm to ground only gives the DC point a path. A `.control` loop walks a fixed list of source amplitudes with `alterparam` and `reset`, and each step writes `NAME_AMPLITUDE.txt` with time, v(vdd), the line current into vdd (itlp) and the probes v(xdut.base), v(xdut.n1), v(xdut.n2), v(xdut.n3) and v(xdut.col). The deck writes the list to `NAME_list.txt` before the first step, so that a missing step is seen.

| bench | amplitudes (V, open-circuit source) | steps |
|---|---|---|
| tlp_low | 1.40 to 3.00 in 50 mV steps | 33 |
| tlp_high | 1 2 3 5 10 20 30 40 50 60 65 70 75 80 90 | 15 |
| tlp_neg | -0.5 -1 -2 -3 -5 -10 -20 -30 -40 -50 -60 -65 -70 -75 -80 -90 | 16 |

The quasi-static values of a step are the time-weighted means of the piecewise-linear waveform from 70 ns to 90 ns. A step is off while its quasi-static current stays under 10 mA (in size, for tlp_neg). On the hand netlist the highest step that stayed off was 1.95 V at tt, 1.90 V at slow and 2.05 V at fast, so the low list runs 0.95 V (19 steps) past the worst of them. tlp_high ends at about 1.56 A on the hand netlist, and still past 1.5 A with 10 V across the cell. tlp_neg starts at -0.5 V because the reverse diode already draws more than 10 mA at -1 V at the slow corner.

| figure | bench | definition |
|---|---|---|
| v_peak | tlp_low, tlp_high | highest v(vdd) at any time of any step, over the steps up to and including the first whose quasi-static current reaches 1.33 A (every step when none does), steps that stay off included |
| v_tlp | tlp_high | quasi-static v(vdd) at 1.33 A, interpolated linearly in current between the last step below 1.33 A and the first at or above it |
| v_rev | tlp_neg | largest emitter-base reverse voltage of any npn13G2 of the cell at -1.33 A, each device's quasi-static value interpolated as for v_tlp |
| v_rev_xq1 to v_rev_xqc | tlp_neg | the same for each device, printed only |
| steps | all three | number of steps read |
| amp_off | all three | amplitude of the largest step that stayed off |

The reverse voltages are v(e) - v(b): n1 - vdd (xq1), n2 - n1 (xq2), n3 - n2 (xq3), base - n3 (xq4) and vss - base (xqc). The run fails when no step reaches 1.33 A (or -1.33 A), when the first step already does, and when no step stays off.

## Forced-current sweep

trigger_clamp.sp forces `Bzap 0 vdd I = 1u * pow(1.33e6, v(frac))` and sweeps frac from 0 to 1 in 201 points, so the current runs from 1 uA to 1.33 A in log steps and each point starts from the one before it through the snapback. iovdd is open as on the TLP benches. benches/trigger.sp stays as it is for the strings' v_1ma.

| figure | definition |
|---|---|
| v_t1 | running peak of v(vdd) at the first point that falls more than 10 mV below it |
| i_t1_ma | forced current at that peak |
| v_hold | lowest v(vdd) after that peak |
| i_hold_ma | forced current at that lowest point |

The run fails when the sweep does not start at 1 uA or stops before 1.33 A, when v(vdd) never falls 10 mV below its running peak, and when the lowest point after the peak is the sweep's last.

## Power-up

powerup.sp ramps vdd from 0 V to {vdd} through 1 ohm, in 1 us and, as a second run, in 100 ns, and holds it for 20 us. iovdd sits at 3.3 V. The i_latch_ua row is judged at 1.32 V, so it must carry `at = {vdd = 1.32}` as the leakage rows do.

| figure | definition |
|---|---|
| i_latch_1us_ua, i_latch_100ns_ua | supply current 20 us after the end of each ramp |
| i_latch_ua | the larger of the two |

## Leakage

leak_clamp.sp holds vdd at {vdd} through Vsupply and iovdd at 3.3 V, with bias tied to vdd, and solves the DC operating point. It writes v(vdd) and the current drawn from Vsupply with wrdata, as a table of one row whose scale ngspice names vdd. The post script prints leak_ua and the vdd it was read at. The leak_ua row is judged at 1.32 V and 125 C at every corner. The run fails when the table holds more or fewer than one row.

| figure | definition |
|---|---|
| leak_ua | current drawn from vdd, in uA |
| vdd | v(vdd) at the operating point |

## Running the benches

`python -m duneclamp.benchrun NETLIST` runs the benches at the corners of signoff/dune_clamp.limits.toml, with at most three ngspice at once (`--jobs`), and prints each run's ngspice time and figures. `--benches`, `--corners`, `--temp` and `--vdd` narrow or change the runs. Each run has its own folder under build/benches/CORNER_tTEMP_vVDD/BENCH, holding the deck, the kit's .spiceinit with `num_threads=1`, the log and the tables.

## Figures of the test netlist

tests/cases/benches/rs4_trig_hand.spice is an rs4_trig written directly in SPICE with the netlist contract's nets: the rs4 string with Q4's emitter on base, xqc npn13G2 Nx=10 m=180, Ro of 10 kOhm (rppd w 1 um, l 38.65 um at res_typ), an ideal 10 pF from vdd to base and one diodevss_2kv. It has no metal resistance. The figures below come from commit b7c677b with

```
taskset -c 2-7 python -m duneclamp.benchrun tests/cases/benches/rs4_trig_hand.spice --jobs 1 --benches tlp_low,tlp_high,tlp_neg,trigger_clamp
taskset -c 2-7 python -m duneclamp.benchrun tests/cases/benches/rs4_trig_hand.spice --jobs 1 --benches trigger_clamp --temp 125
taskset -c 2-7 python -m duneclamp.benchrun tests/cases/benches/rs4_trig_hand.spice --jobs 1 --benches powerup --vdd 1.32
```

| figure | limit | tt, 25 C | slow, 125 C | fast, -40 C |
|---|---|---|---|---|
| tlp_low v_peak | max 2.0 V | 1.6985 V | 1.6990 V | 1.7300 V |
| tlp_low amp_off | | 1.95 V | 1.90 V | 2.05 V |
| tlp_high v_peak | max 2.0 V | 1.8396 V | 1.9279 V | 1.7350 V |
| tlp_high v_tlp | max 2.0 V | 1.8358 V | 1.9230 V | 1.6991 V |
| tlp_high amp_off | | 1 V | 1 V | 2 V |
| tlp_neg v_rev | max 1.0 V | 2.5037 V (xqc) | 2.7704 V (xqc) | 2.2910 V (xqc) |
| tlp_neg v_rev_xq1 | | 1.4080 V | 1.4769 V | 1.3534 V |
| tlp_neg amp_off | | -1 V | -0.5 V | -1 V |
| v_t1 | min 1.5 V | 3.1616 V at 0.21 mA | 2.6092 V at 0.14 mA | 3.2302 V at 0.37 mA |
| v_hold at the corner's temperature | | 1.7200 V at 213 mA | 1.7126 V at 64 mA | 1.6511 V at 496 mA |
| v_hold at 125 C | min 1.5 V | 1.6180 V at 98 mA | 1.7126 V at 64 mA | 1.5364 V at 150 mA |
| v_t1 at 125 C | | 2.5323 V | 2.6092 V | 2.4662 V |
| i_latch_1us_ua at 1.32 V | | 0.0359 | 0.3919 | 0.0212 |
| i_latch_100ns_ua at 1.32 V | | 0.0358 | 0.3916 | 0.0214 |
| i_latch_ua at 1.32 V | max 1 uA | 0.0359 | 0.3919 | 0.0214 |

v_rev misses its limit on every corner, because one diodevss_2kv (about 5.7 ohm in the kit's model) lets vdd fall to about -3.3 V at -1.33 A and pulls the clamp's base below vss.

The clamp on the test netlist has no sharp turn-on. The trigger capacitor turns it on at the edge and the base then discharges slowly through Ro, so at low steps the current still falls and vdd still rises through the window (at 1.50 V and tt, 3.9 mA to 2.1 mA and 1.31 V to 1.39 V). The mean current grows smoothly with the amplitude, from 1.7 mA at 1.40 V (tt), and amp_off marks where it passes 10 mA.

Run times of ngspice, one run at a time on cores 2 to 7:

| bench | tt | slow | fast |
|---|---|---|---|
| tlp_low | 7.4 s | 8.7 s | 7.0 s |
| tlp_high | 4.2 s | 3.9 s | 3.4 s |
| tlp_neg | 3.7 s | 4.3 s | 3.5 s |
| trigger_clamp | 0.5 s | 0.6 s | 0.5 s |
| powerup | 1.0 s | 1.0 s | 1.1 s |

The test netlist's array is one instance with m=180, so these times say little about the extracted netlist, which the design review timed at about 6 s a TLP step. Each bench's `minutes` is to be set from a timed run on the extracted netlist with a margin of two.

## Cross-check of v_tlp

signoff does not re-simulate the interpolation, so tests/test_tlp.py checks it twice. A hand calculation from two written steps (1.0 A at 1.80 V and 1.5 A at 2.00 V give 1.932 V, where a swapped sense gives 1.868 V) must match within 1e-12 V. A real ngspice run on the hand netlist at tt compares steps of 50 V and 70 V, which put 1.33 A at about nine tenths of the way, with steps 0.25 V apart around 1.33 A, within 3 mV. A swapped sense reads 38 mV off there. With the bench's own list (65 V and 70 V) against 0.25 V steps from 67 V to 70 V, v_tlp agreed within 0.1 mV at every corner (1.8358 V against 1.8358 V at tt, 1.9230 V against 1.9230 V at slow, 1.6991 V against 1.6990 V at fast).

## Design points of rs4_trig

Either writer (cells/rs4_trig.py under Hdl21, or the fallback `python -m duneclamp.spice`) writes the rs4_trig schematic for any design point of `Rs4TrigParams` (duneclamp/cellparams.py), with one `--param KEY=VALUE` a setting. `string.KEY` sets the string's own parameters, and `trigger=none` leaves out the trigger capacitor. For example:

```
cells/rs4_trig.py --param N=90 --param Ro=2e4 --param trigger=none -o build/point.spice
```

The header line lists the settings. An unknown key, a garbled value or a size that the kit's PCells would not draw stops the writer with the reason, and nothing is written. Only the default point is committed, as cells/rs4_trig.spice.

## Design study

`make esd-study` settles rs4_trig on the schematic with `python -m duneclamp.esdstudy`. The study writes each of 27 design points with the fallback writer into build/esd_study/POINT/rs4_trig.spice:

| parameter | values |
|---|---|
| N, clamp devices | 180, 225, 270 |
| Ro | 5, 10 and 20 kOhm |
| trigger | none, or a 10 um by 10 um sg13_hv_pmos with m of 25 or 36 |
| reverse diodes | 16 diodevss_2kv |

It runs the rail-clamp benches on every point at every corner, 540 ngspice runs with one run a core, and judges the figures against the specification. The study writes doc/esd_study.md, which holds the rule that picks a point, the figures of every point, the chosen point beside the kit's sg13g2_IOPadVdd and the run that made them. A run that fails shows as failed there, and the study then exits with a non-zero status.

| file | holds |
|---|---|
| build/esd_study/figures.csv | every figure of every point |
| build/esd_study/chosen.json | the chosen point's settings and figures with the temperature and vdd of each, its leakage at 25 and 75 C from six more leak_clamp runs, and the run's command and commit |

A study that stops or chooses no point leaves no chosen.json. `make esd-study` runs `make kit-bench` first when build/kit/kit_figures.csv is missing or older than its sources.

The study chose 225 devices. The drawn cell holds 228, 12 rows of 19, to keep every device close to the core rails (doc/extraction.md, "Metal network of rs4_trig").

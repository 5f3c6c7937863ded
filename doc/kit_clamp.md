# Kit rail clamp on our benches

The kit's sg13g2_IOPadVdd is an RC-triggered NMOS clamp. 172 sg13_hv_nmos (l 0.6 um, w 4.4 um) in sg13g2_Clamp_N43N43D4R conduct from vdd to iovss when their common gate is driven high by sg13g2_RCClampInverter. The inverter's input is an RC node, a chain of 26 rppd resistors from vdd into 14 MOS capacitors to iovss, so a fast edge on vdd turns the clamp on and a slow ramp does not. We run it on benches of our own, beside rs4_trig, to give the datasheet the kit's figures from the same method.

## Wrapper

`python -m duneclamp.kitclamp -o FILE` reads the kit netlist ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi) and writes a subcircuit with our port list around the kit cell. `make kit-bench` writes it into every run folder, and nothing of the kit is committed.

| port of kit_vdd_clamp | kit port | note |
|---|---|---|
| vdd | vdd | clamp drain, top of the RC chain, inverter supply |
| vss | vss | connects to nothing in the kit cell |
| iovdd | iovdd | reaches only guard-ring subcircuits that are empty in the SPICE netlist |
| iovss | iovss | clamp source and body, inverter ground |
| bias | | unconnected |

Note that the kit cell returns its current through iovss, not vss. Every bench holds iovss and vss at 0 V.

The wrapper differs from the kit netlist in two places:

- The gate antenna diode XDGATE (a dantenna from iovss to the clamp gate) is left out, because it stalls ngspice on a TLP pulse. The wrapper holds a copy of the one subcircuit that contains it, sg13g2_Clamp_N43N43D4R, without that instance line and its continuation lines, and then includes the kit netlist unchanged. ngspice keeps the first definition of a subcircuit and prints "redefinition of .subckt sg13g2_clamp_n43n43d4r, ignored" for the kit's own. The run reader requires that line exactly once. cornerDIO is not loaded, so a run that fell back to the kit's clamp would stop on the unknown dantenna.
- The kit names the substrate of its rppd resistors sub!, which is a global net in the kit's own tools. ngspice keeps sub! local to each subcircuit and leaves it floating. The wrapper declares `.global sub!` and ties it to iovss, the substrate of the cell.

The generator stops with the reason, and writes nothing, when the kit netlist is missing, when sg13g2_IOPadVdd or sg13g2_Clamp_N43N43D4R is not in it, when sg13g2_IOPadVdd no longer uses that clamp, when the clamp has no XDGATE or more than one, when another subcircuit under sg13g2_IOPadVdd also holds an XDGATE, when no device under the cell has a sub! terminal, and when the cell has a port outside our list. `--floating-substrate` leaves sub! as ngspice reads it, for comparison only.

## Benches

| bench | method | figures |
|---|---|---|
| benches/kit.sp | vdd ramped from 0 V in 10 us and held 1 ms, gear, fixed 1 us step | leak_na, current from vdd at the end |
| benches/kit_tlp.sp | 50 ohm source, 10 ns edges, 100 ns wide at half height, gear, fixed 0.2 ns step over 120 ns, means over 70 to 90 ns | v_tlp, v_peak, v_neg |
| benches/kit_powerup.sp | vdd ramped to 1.32 V in 1 us and in 100 ns through 1 ohm, held 20 us, gear, fixed 5 ns step | i_latch_ua (current at the end), i_ramp_ma (highest current) |

- The RC clamp has a second, conducting DC solution (34 uA) that a cold operating point can land on. The leakage is therefore read after a ramp, not at the DC operating point as for our cells.
- The TLP amplitude is the open-circuit voltage of the source. The positive list is 1.4 V to 2.0 V in 0.1 V steps, then 3, 5, 10, 20, 30, 40, 50, 60, 65, 70, 72, 74, 76 and 80 V. The negative list is -5, -10, -20, -40, -60, -65, -70, -72, -74, -76 and -80 V. iovdd is left open.
- v_tlp is vdd at 1.33 A, interpolated between the two steps around it. v_peak is the highest vdd over every step whose current is at most 1.33 A. v_neg is vdd at -1.33 A, interpolated in the same way.
- Work is bounded by counts. itl4 is 20 and every analysis may take at most 1.25 times its nominal number of time points plus 50. A run fails when ngspice exits with an error, prints a line that the reader does not know, runs at another temperature, finishes fewer steps than its list, or when no step reaches 1.33 A.
- `make kit-bench` runs `python -m duneclamp.kitbench -o build/kit`, one ngspice thread a run, each in its own folder under build/kit/runs/, with `--jobs` runs at once (two by default, `JOBS=N` on the make line). It writes build/kit/kit_figures.csv, one row for each figure and corner. It reads the corners from signoff/dune_clamp.limits.toml and loads the sections mos_PROCESS of cornerMOShv.lib and res_RES of cornerRES.lib. The cell holds no HBT, MIM capacitor or low-voltage MOS, so no other corner library is loaded.

## Figures

Made by `taskset -c 2-7 make kit-bench` at commit d15351a. The leakage with a floating sub! was made by `python -m duneclamp.kitbench -o build/kit-floating --corner tt --only leak --floating-substrate` at the same commit.

Leakage from vdd at tt, in nA:

| temp | vdd 1.2 V | vdd 1.32 V | vdd 1.2 V, sub! floating | vdd 1.32 V, sub! floating |
|---|---|---|---|---|
| 25 C | 0.0153 | 0.0157 | 0.441 | 0.484 |
| 75 C | 0.643 | 0.655 | 1.069 | 1.124 |
| 125 C | 13.02 | 13.28 | 13.45 | 13.75 |

TLP and power-up:

| corner | v_tlp | v_peak | v_neg | i_latch_ua, 1 us ramp | i_latch_ua, 100 ns ramp | i_ramp_ma, 1 us ramp | i_ramp_ma, 100 ns ramp |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C) | 7.816 V | 7.865 V | -6.844 V | 1.57e-5 | 1.57e-5 | 0.0099 | 33.5 |
| slow (ss, res wcs, 125 C) | 8.762 V | 8.774 V | -7.282 V | 0.00563 | 0.00563 | 0.053 | 23.0 |
| fast (ff, res bcs, -40 C) | 6.933 V | 6.896 V | -6.441 V | 4.3e-7 | 4.4e-7 | 0.0065 | 47.6 |

- The floating sub! adds about 0.43 nA at every temperature, which is gmin current from that node to ground. A separate run of the leakage deck at 25 C and 1.2 V with sub! floating and gmin lowered from 1e-12 to 1e-14, outside make kit-bench and not kept, read 0.020 nA instead of 0.441 nA. The floating figures match the 0.44, 1.07 and 13.5 nA of the design review, so the review's kit leakage at 25 and 75 C is mostly this artefact. We quote the tied figures.
- v_tlp at tt agrees with the 7.82 V of the architecture. v_peak comes from the highest step below 1.33 A, so it moves with the list. Our 74 V step carries 1.324 A and peaks at 7.865 V, and our 72 V step (1.286 A) peaks at 7.76 V, close to the 7.77 V recorded in the architecture.
- In SPICE the kit's NMOS has no snapback, so every TLP figure here is a model figure, not the kit's silicon rating. The same holds for v_neg, which is carried by the drain junctions of the clamp NMOS alone.
- Power-up does not latch at any corner. After 20 us the supply current is back at the leakage of the corner (5.6 nA at slow, 125 C, 1.32 V).

## Run time

`make kit-bench` at commit d15351a made 18 ngspice runs in 6 min 38 s, two at once on cores 2 to 7 (an earlier run of the same code took 7 min 15 s). Each positive TLP list took 107 to 117 s, each negative list 54 to 62 s, each power-up run 28 to 36 s and each leakage run 8 to 10 s.

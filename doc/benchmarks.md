# Benchmarks

## Leakage sweep against bare ngspice

`python -m duneclamp.sweep` runs one ngspice operating point for every resistance, temperature and corner. Its cost above the simulator is the netlist of each resistance, the deck and folder of each point, reading the result, the CSV, the plot and the finder. `make sweep-benchmark` measures it in one run of `python -m duneclamp.sweepbench rs4 --temp 75,125 --corner typ,slow`. The benchmark runs the sweep of rs4 over 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow (52 points), with one ngspice run at a time. It then runs `ngspice -b` on a copy of each deck that the sweep wrote, one after the other. The ratio is the sweep's wall time per point over the mean time of a bare run. The target is 1.1 or less.

We ran it three times at commit 341e20c, each pinned to one core with `taskset -c 6` while other jobs used the other cores.

| run | sweep, s per point | bare ngspice, s per point | ratio |
|---|---|---|---|
| 1 | 0.233 | 0.204 | 1.143 |
| 2 | 0.233 | 0.198 | 1.174 |
| 3 | 0.230 | 0.217 | 1.062 |

At commit be46ff4 the bare runs go through the same runner as the sweep's points (pincap.run_ngspice, which also writes the deck and the kit's .spiceinit into the run folder). We ran it three times more there, pinned to the same core with the rest of the machine idle.

| run | sweep, s per point | bare ngspice, s per point | ratio |
|---|---|---|---|
| 4 | 0.489 | 0.363 | 1.345 |
| 5 | 0.389 | 0.425 | 0.914 |
| 6 | 0.485 | 0.405 | 1.200 |

The target is met in two runs of six. Run to run, the bare time alone moved by 17 % on an idle core, which is as large as the overhead being measured, so these runs do not settle whether the sweep meets 1.1. What is left above the simulator is about 1.6 s for the whole sweep, mostly the start of Python with klayout and matplotlib and the plot, so the ratio falls as a sweep grows. Before the sweep wrote its netlists in its own process it started the Hdl21 writer once for every resistance, and a run of 13 points (125 C, typ) read 1.895 s per point against 0.212 s, a ratio of 8.9.

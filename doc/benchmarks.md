# Benchmarks

## Leakage sweep against bare ngspice

`python -m duneclamp.sweep` runs one ngspice operating point for every resistance, temperature and corner. Its cost above the simulator is the netlist of each resistance, the deck and folder of each point, reading the result, the CSV, the plot and the finder. `make sweep-benchmark` measures it in one run of `python -m duneclamp.sweepbench rs4 --temp 75,125 --corner typ,slow`. The benchmark runs the sweep of rs4 over 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow (52 points), with one ngspice run at a time. It then runs `ngspice -b` on a copy of each deck that the sweep wrote, one after the other. The ratio is the sweep's wall time per point over the mean time of a bare run. The target is 1.1 or less.

We ran it three times at commit 341e20c, each pinned to one core with `taskset -c 6` while other jobs used the other cores.

| run | sweep, s per point | bare ngspice, s per point | ratio |
|---|---|---|---|
| 1 | 0.233 | 0.204 | 1.143 |
| 2 | 0.233 | 0.198 | 1.174 |
| 3 | 0.230 | 0.217 | 1.062 |

The target is met in one run of three. What is left above the simulator is about 1.6 s for the whole sweep, mostly the start of Python with klayout and matplotlib and the plot, so the ratio falls as a sweep grows. Before the sweep wrote its netlists in its own process it started the Hdl21 writer once for every resistance, and a run of 13 points (125 C, typ) read 1.895 s per point against 0.212 s, a ratio of 8.9.

# Leakage sweep

`python -m duneclamp.sweep CELL --r FROM:TO` solves the DC operating point of rs4, mr4 or rs4_trig over a range of the string's shunt or bias resistor R. We use it to see where a string's leakage has its minimum and how the minimum moves with temperature and corner.

## Points

The sweep takes `--points` values of R (default 9), spaced in equal ratios from FROM to TO. Values are in ohm, with k or M, up to 10 MOhm.

| cell | R |
|---|---|
| rs4 | Rs4Params.R, the shunt |
| mr4 | each of the two bias resistors (Mr4Params.R) |
| rs4_trig | `string.R` |

Every point is run at each temperature of `--temp` (default 125 C) and each corner of `--corner` (default typ). A temperature outside -40 C to 125 C, the range that the kit's npn13G2 card states, is refused before any run, and a list that starts below 0 is written `--temp=-40,125`. MOS devices and diodes stay at tt.

| corner | HBT section | resistor section |
|---|---|---|
| typ | hbt_typ | res_typ |
| slow | hbt_wcs | res_wcs |
| fast | hbt_bcs | res_bcs |
| HBT/RES, such as bcs/typ | hbt_HBT | res_RES |

The hookup is that of the leak benches: vdd and bias on one source at `--vdd` (default 1.32 V), iovdd at 3.3 V, vss and iovss at 0 V. The current of mr4 therefore includes its bias chain.

## Python

The sweep and the model need matplotlib, which the project's .venv holds. After `make cells`, activate it with `. .venv/bin/activate`. A Python without matplotlib stops either command with one line that names this fix, before any run and before any file is written.

## Netlists and runs

The netlist of each R comes from the fallback writer (duneclamp.spice, run in the sweep's own process) with R drawn in one segment, since four segments of 2 kOhm would be shorter than the rhigh minimum length.

With `--extracted` the sweep takes the extracted netlist instead (build/extracted/CELL.spice, or build/extracted_own/rs4_trig.spice). The swept rhigh devices are found between the nets at the ends of the chain, and their l is scaled by R over the drawn R.

Each run has its own folder build/sweep/CELL/POINT/ with one ngspice thread, and `--jobs` runs go at once (default one a core).

## Output

build/sweep/CELL.csv holds one row per point, in the order of `--corner` and `--temp` and with R rising:

| column | holds |
|---|---|
| cell, corner, hbt, res | cell, corner name and the kit's sections |
| temp_c, vdd_v | temperature and supply |
| r_ohm | R |
| i_a | current drawn from the supply of vdd and bias |
| state | leak, clamp on or failed |

build/sweep/CELL.png plots the current against R on log axes, one curve per corner and temperature, in nA, or in uA once the largest point reaches 1 uA, with the 1 uA limit of the leak_ua rows as a dashed line.

A point above 1 mA is "clamp on", because rs4_trig has a second, conducting DC state. Such a point is left off the plot, named in the legend and left out of the minimum finder (duneclamp/finder.py). The finder's result for each curve is printed in a table, and the minimum of the paper (section V, Fig. 14) for rs4 and mr4 once below it.

A run that does not converge within its iteration limits, or prints no current, is "failed". The command then exits non-zero after writing what it has.

## Runs

From 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow, each of rs4 and mr4 took 6 to 7 s with `--jobs 3` at commit 37fe45b. Every curve has its least current at 10 MOhm, at 1.32 V as at 1.8 V.

rs4_trig at 1.8 V and 125 C from 2 kOhm to 40 kOhm lands in the conducting state (3.23 A) at the lowest two points at fast and at bcs/typ. Without `noopiter` (below) it also landed there at 4.2 kOhm at fast. Both are DC solutions, and which one a point reaches follows the solver's path.

## Solver settings

The deck asks for adaptive gmin and source stepping (`gminsteps=1 srcsteps=1`, each step held to itl2 iterations), reltol 1e-6 and abstol 1e-15, and `noopiter`, which skips ngspice's first Newton attempt from the junction start voltages. That attempt put NaN on every node of rs4 at R = 48.77 kOhm, the slow corner and 75 C, and no stepping recovered, so the model's default range failed there. With `noopiter` every point of rs4, mr4 (2 kOhm to 10 MOhm) and rs4_trig (2 kOhm to 40 kOhm), 9 points at -40, 25, 75 and 125 C and typ, slow and fast, 324 runs, solves, and the 323 that solved before move by at most 4.5e-5 of their current. The runs were made with the sweep of commit 176feec, its options patched in the process, beside the same sweep unpatched. tests/test_sweep.py::test_nan_start_point runs the failing point.

`make sweep-benchmark` (`python -m duneclamp.sweepbench`) times a sweep with one run at a time against bare `ngspice -b` runs of the decks that it wrote, one after the other, and prints the time per point of each and their ratio. The figures are in doc/benchmarks.md.

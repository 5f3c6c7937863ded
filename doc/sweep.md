# Leakage sweep

`python -m duneclamp.sweep CELL --r FROM:TO` solves the DC operating point of rs4, mr4 or rs4_trig over a range of the string's shunt or bias resistor R. We use it to see where a string's leakage has its minimum and how the minimum moves with temperature and corner.

## Points

The sweep takes `--points` values of R (default 9), spaced in equal ratios from FROM to TO. Values are in ohm, with k or M, up to 10 MOhm.

| cell | R |
|---|---|
| rs4 | Rs4Params.R, the shunt |
| mr4 | each of the two bias resistors (Mr4Params.R) |
| rs4_trig | `string.R` |

Every point is run at each temperature of `--temp` (default 125 C) and each corner of `--corner` (default typ). MOS devices and diodes stay at tt.

| corner | HBT section | resistor section |
|---|---|---|
| typ | hbt_typ | res_typ |
| slow | hbt_wcs | res_wcs |
| fast | hbt_bcs | res_bcs |
| HBT/RES, such as bcs/typ | hbt_HBT | res_RES |

The hookup is that of the leak benches: vdd and bias on one source at `--vdd` (default 1.32 V), iovdd at 3.3 V, vss and iovss at 0 V. The current of mr4 therefore includes its bias chain.

## Netlists and runs

The netlist of each R comes from the fallback writer (duneclamp.spice, run in the sweep's own process) with R drawn in one segment, since four segments of 2 kOhm would be shorter than the rhigh minimum length.

With `--extracted` the sweep takes the extracted netlist instead (build/extracted/CELL.spice, or build/extracted_own/rs4_trig.spice). The swept rhigh devices are found between the nets at the ends of the chain, and their l is scaled by R over the drawn R.

Each run has its own folder build/sweep/CELL/POINT/ with one ngspice thread, and `--jobs` runs go at once (default one a core).

## Output

build/sweep/CELL.csv holds one row per point:

| column | holds |
|---|---|
| cell, corner, hbt, res | cell, corner name and the kit's sections |
| temp_c, vdd_v | temperature and supply |
| r_ohm | R |
| i_a | current drawn from the supply of vdd and bias |
| state | leak, clamp on or failed |

build/sweep/CELL.png plots the current against R on log axes, one curve per corner and temperature.

A point above 1 mA is "clamp on", because rs4_trig has a second, conducting DC state. Such a point is left off the plot, named in the legend and left out of the minimum finder (duneclamp/finder.py). The finder's result for each curve is printed beside the minimum of the paper (section V, Fig. 14) for rs4 and mr4.

A run that does not converge within its iteration limits, or prints no current, is "failed". The command then exits non-zero after writing what it has.

## Runs

From 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow, each of rs4 and mr4 took 6 to 7 s with `--jobs 3` at commit 37fe45b. Every curve has its least current at 10 MOhm, at 1.32 V as at 1.8 V.

rs4_trig at 1.8 V and 125 C from 2 kOhm to 40 kOhm lands in the conducting state (3.23 A) at the lowest three points at fast and the lowest two at bcs/typ.

`make sweep-benchmark` (`python -m duneclamp.sweepbench`) times a sweep with one run at a time against bare `ngspice -b` runs of the decks that it wrote, one after the other, and prints the time per point of each and their ratio. The figures are in doc/benchmarks.md.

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

Every cell carries the ring's rails (iovdd, iovss, vdd, vss on Metal3 to TopMetal2 as in sg13g2_IOPadIn) and the bias track (y 135 to 139 on Metal3 and Metal4). Devices sit between y 7.62 and 134 with straps on Metal1 and Metal2. Nothing below Metal3 comes within 2.5 um of a side edge except the guard strip at y 6 to 7, which is tied to iovdd inside every cell and continues the lower guard band of the kit's pad cells (doc/stick.md). Most of those cells tie that band to iovdd only through their neighbours (doc/guard_band.md).

The strings are leakage references and trigger strings. An npn13G2 emitter is 0.07 um by 0.9 um, so a string alone carries milliamperes, not an ESD pulse. The rs4 shunt was sized for the leak_ua row (max 1 uA at 125 C and vdd = 1.32 V at every corner), and the mr4 resistors from a sweep of 2 kOhm to 10 MOhm. Both sizing studies are in doc/strings.md. rs4_trig's design point comes from `make esd-study`, which chose 225 clamp devices. The drawn cell holds 228, 12 rows of 19.

## Views

`duneclamp.views` writes three views of each cell, and `make lib` the Liberty views:

- LEF: CLASS BLOCK with SYMMETRY X Y, pins on the template's rails, and OBS over the whole cell on every metal and via layer outside the pins, as the kit's pad cells block theirs.
- Verilog: a wire-level module.
- layout/NAME.txt: for every layer of the flattened cell, the merged area, the polygon and text counts, the bounding box of its polygons and labels, and the SHA-256 of its merged polygons and labels written out in database units, a sorted line each, so that any move of a shape or label shows in review although GDS is never committed.
- reports/rs4_trig.metal.txt: the path resistance of rs4_trig's clamp array, diodes, trigger and Ro to their rails (`python -m duneclamp.metal`, made by `make reports`, which `make test` runs), so that a change of the cell's metal shows too.
- lib/dune_clamp_tt.lib, dune_clamp_slow.lib and dune_clamp_fast.lib: area and pin capacitance of rs4 and mr4 at the three corners (doc/liberty.md).

## Setting up and building

Two commands do all the set-up on a fresh machine:

```
make cells   # template, Hdl21 netlists, GDS and views of every cell, rs4_trig's own extraction, build/npn_op.csv
make test    # make cells, make reports, make lib, pytest, make ring, make avalanche, the committed files against the rebuilt ones, signoff run
```

After `make cells`, activate the project's environment with `. .venv/bin/activate` before any of the Python commands below. The plain python on PATH has no matplotlib, which the sweep and the model need, and a Python without it stops them with one line that says so before any run.

make builds two environments from PyPI: .venv (klayout, psutil, matplotlib, pytest) and .venv-hdl21 (ihp-hdl21 7.0.0, which pins its own hdl21 and pydantic). If .venv-hdl21 cannot be made, `make cells` says so and the fallback writer `python -m duneclamp.spice` writes the same netlists, but the test that compares the two writers fails.

The single steps of `make cells` are `python -m duneclamp.template` (rails and bands from the kit's LEF into cells/template.json), `python -m duneclamp.stick` and `python -m duneclamp.views`.

## Commands

The manual of each command is in the document of its subject (see Documents).

| command | does |
|---|---|
| `make ring` | every cell in rows beside the kit's pad cells, fillers and sg13g2_Corner, itself and its mirror, under the kit's DRC deck (run_drc.py, all tables but density); each row with a rail-entry cell is a top cell and run of its own, and any violation fails, because a cell clean alone can break a rule at a joint (doc/guard_band.md) |
| `make lib` | `signoff extract`, then build/lib/dune_clamp_CORNER.lib, with at most `CORES=N` ngspice runs at once |
| `make reports` | build/reports/rs4_trig.metal.txt, the path resistances of rs4_trig's metal |
| `make commit-views` | copies the rebuilt views in build/ over lef/, verilog/, layout/, reports/ and lib/ |
| `make datasheet` | doc/datasheet.md from signoff's report and the runs below |
| `make esd-study` | rs4_trig's 27 design points on the rail-clamp benches, written up in doc/esd_study.md |
| `make kit-bench` | the kit's sg13g2_IOPadVdd on our benches, about 7 minutes with two ngspice runs at once (`JOBS=N`) |
| `make avalanche` | the share of rs4's leakage due to avalanche |
| `make npn-op` | build/npn_op.csv, npn13G2 figures for the model |
| `python -m duneclamp.sweep CELL --r FROM:TO` | leakage against the string's resistor in ngspice |
| `python -m duneclamp.model CELL --beta-from build/npn_op.csv` | the paper's leakage equations beside ngspice |
| `python -m duneclamp.benchrun NETLIST` | the rail-clamp benches outside signoff |

## Tools

The build needs Python 3.11, GNU make, patch, git, ngspice, Magic, Netgen and KLayout, and the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2). The Makefile sets PDK=ihp-sg13g2.

The Makefile takes `python3.11` from PATH, otherwise `python3`, and stops before making a venv when that is not 3.11 (`make python` prints the choice). PYTHON3 on the make command line names another interpreter.

The project also needs `signoff`, the sign-off command installed on the build machine. `signoff run signoff/dune_clamp.toml` judges the library (doc/signoff.md). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Documents

| document | holds |
|---|---|
| doc/stick.md | the stick format and the cells' metal network |
| doc/signoff.md | sign-off checks, corners, specification rows and rs4_trig's own extracted netlist |
| doc/benches.md | the rail-clamp benches, rs4_trig's design points and the design study |
| doc/esd_study.md | results of the design study and rs4_trig's chosen point (generated) |
| doc/kit_clamp.md | the kit's sg13g2_IOPadVdd on our benches |
| doc/liberty.md | Liberty views and pin capacitance |
| doc/avalanche.md | the avalanche share of the strings |
| doc/npn_op.md | the npn13G2 figures for the analytic model |
| doc/sweep.md | the leakage sweep and its runs |
| doc/model.md | the analytic leakage model and its corrections to the paper |
| doc/benchmarks.md | the sweep's time against bare ngspice |
| doc/datasheet_generator.md | sources and checks of `make datasheet` |
| doc/datasheet.md | the datasheet (generated) |
| doc/design_review.rst | the design review, one row a finding |
| doc/strings.md | the sizing studies of the rs4 shunt and the mr4 resistors |
| doc/rail_clamp.md | the clamp runs of benches/review/ |
| doc/guard_band.md | the guard band of the ring and the rows of `make ring` |
| doc/extraction.md | rs4_trig's own extraction, its metal network and the layouts tried |
| doc/ngspice_warnings.md | warnings that ngspice prints on our runs and their cause |

## Repository

```
duneclamp/   template.py kitbands.py lef.py stick.py metal.py spice.py cellparams.py kit.py files.py ring.py ownextract.py
             ngspice.py corners.py record.py
             avalanche.py pincap.py tlp.py benchrun.py npnop.py finder.py sweep.py sweepbench.py model.py
             kitclamp.py kitbench.py esdstudy.py datasheet.py views/ (LEF, Verilog, layout summary, liberty.py)
cells/       NAME.py NAME.stick NAME.spice template.json
benches/     tlp_low.sp tlp_high.sp tlp_neg.sp trigger_clamp.sp powerup.sp leak_clamp.sp npn_op.sp (with their post scripts NAME.py)
             leak.sp trigger.sp avalanche.sp kit.sp kit_tlp.sp kit_powerup.sp review/ (study decks of the design review)
signoff/     dune_clamp.toml dune_clamp.limits.toml pending
lef/ verilog/ layout/ reports/ lib/ doc/
tests/       test_NAME.py cases/ (inputs we write) faults/ (patches of the planted faults)
.ci/run      the CI script
```

GDS, extraction output and waveforms are never committed. cells/template.json, cells/NAME.spice, lef/, verilog/, layout/, reports/ and lib/ are generated, name their generator on the first line, and are compared with a fresh build by `make test` (lib/ by signoff's rebuilt check, within 1 % between two ngspice runs).

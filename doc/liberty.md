# Liberty views

`make lib` extracts every cell with `signoff extract` and runs `python -m duneclamp.views.liberty`, which writes build/lib/dune_clamp_CORNER.lib for each [[corner]] of signoff/dune_clamp.limits.toml. Each file holds every cell of `[library] cells` in signoff/dune_clamp.toml with its area and the capacitance of each of its pins. The corners are read from the limits file, so a new corner or a new cell needs no change to the writer. `make commit-views` copies the files into lib/ (dune_clamp_tt.lib, dune_clamp_slow.lib and dune_clamp_fast.lib), which each corner names as its `lib`, and signoff's rebuilt check compares lib/ with a fresh build within 1 %.

`make lib` leaves rs4_trig out (`--leave-out rs4_trig`), because a 1 ns edge on vdd fires its pulse trigger, so the charge over the swing is no pin capacitance there. The committed files hold rs4 and mr4.

The area is the SIZE of the cell's LEF in build/lef (80 um by 180 um, 14400 um2 for rs4). The pin capacitance is measured by our own ngspice runs on build/extracted/CELL.spice, the flat netlist that signoff simulates.

## Form of the files

The header follows the kit's sg13g2_io Liberty (units, voltage_map, nom_process, nom_temperature, nom_voltage and one operating_conditions group), with the corner's vdd and temperature. Every port is a plain `pin` with `direction : inout` and a `capacitance`, in the schematic's port order, and the cell is `dont_touch` and `dont_use`.

The kit declares its rails as pg_pin groups. We do not, because a capacitance written into a pg_pin is dropped without a warning: OpenSTA's `report_lib_cell` then lists vdd as a power pin with no capacitance, and Yosys's blackbox of the cell holds bias alone. Signoff's liberty check accepts that form as well, so only the tools' own reading tells the two apart. The voltage_map entries stay, so that the rails' levels are still stated in the file.

| pin | level while another pin swings |
|---|---|
| vdd | the corner's vdd |
| vss | 0 V |
| iovdd | 3.3 V |
| iovss | 0 V |
| bias | the corner's vdd, because the ring ties bias to vdd |

## Measurement

`duneclamp.pincap` writes one deck for each cell, corner and pin in build/pincap/CORNER/CELL/PIN, and `duneclamp.ngspice` runs it there with `ngspice -b`, beside a copy of the kit's .spiceinit with `num_threads=1` and with PDK=ihp-sg13g2 set in its environment. A run in which any analysis reports a temperature other than the corner's fails. The runs go side by side, one for each core unless `CORES` is given to make. The deck loads the kit's corner libraries by the corner's process, hbt, res and cap (cornerMOSlv, cornerMOShv, cornerHBT, cornerRES, cornerCAP and cornerDIO) and includes the extracted netlist. The work of a run is bounded by a fixed step and by iteration counts, never by a time-out.

The pin's source ramps from 0 V to vdd in 1 ns, starting at 1 ns, while every other pin is held at its level from the table above. ngspice integrates the source's current into a 1 F capacitor, so the charge is summed with the same steps and order as the cell's own charges. Summing the sampled currents instead gave 0.3 % more for rs4 vdd at a 0.1 ns step and 0.7 % more at 0.2 ns, since ngspice restarts with a first-order step at each corner of the edge. The standing current before the edge and at the end of the window is taken out from the middle of the edge on, and C = Q / vdd.

| setting | value |
|---|---|
| edge | linear, 0 V to vdd in 1 ns |
| window | 1 us from the start of the edge |
| step | 0.1 ns (TMAX), method gear |
| iterations | itl1 = 200, itl2 = 100, itl4 = 20 |

A result is refused, and `make lib` fails, when:

- ngspice exits with an error or prints an error line, or writes no output;
- a line of its output is not the expected header or a row of finite numbers;
- the pin misses 0 V at the start or vdd at the end of the window by more than 0.1 % of vdd;
- the pin current has not settled, that is, the mean over the last 1 % of the window differs from the mean over the 1 % before the last fifth by more than 1 % of the charge once multiplied by the window;
- the charge is zero or negative;
- the extracted netlist is missing, holds no `.subckt CELL` line or no `.ends`, or its ports differ from the schematic's ports or their order.

## Window and slow nodes

The window must cover the collector node of a string, which is charged through the rhigh shunt (about 1.3 MOhm for the four segments of rs4) and settles within 0.5 us at every corner. The inner nodes of the forward string settle much later, because their junctions carry only nanoamperes. At 25 C they reach their DC levels after about 10 ms (n3 of rs4 is at 0.34 V after 1 us and at 0.54 V at DC). At 125 C the string turns on within about 50 us, and the current from vdd grows from 6 nA to 180 nA meanwhile. That slow part is leakage rather than capacitance, and the leak bench judges it. The window leaves it out, and the settle check refuses a window long enough to show it.

| window | rs4 vdd, tt | slow | fast |
|---|---|---|---|
| 0.5 us | 343.3 fF | 344.9 fF | 341.7 fF |
| 1 us (chosen) | 343.4 fF | 343.3 fF | 341.7 fF |
| 2 us | 343.4 fF | refused (2.5 % drift) | 341.7 fF |

The three windows were run with the deck of `make lib` at commit a9b3d29, with only WINDOW changed.

## rs4

Pin capacitance of rs4 from `make lib CORES=4` at commit a9b3d29, as committed in lib/.

| pin | tt | slow | fast |
|---|---|---|---|
| vdd | 343.4 fF | 343.3 fF | 341.7 fF |
| vss | 545.3 fF | 537.8 fF | 544.6 fF |
| iovdd | 136.4 fF | 135.9 fF | 136.6 fF |
| iovss | 152.7 fF | 152.7 fF | 152.7 fF |
| bias | 28.65 fF | 28.65 fF | 28.65 fF |

Most of it is wiring. The vdd to vss wiring alone is 252 fF, and bias sees only its wiring to iovss, vdd and vss.

## mr4

Pin capacitance of mr4 from `make commit-views` on main after mr4 and the Liberty writer were merged, as committed in lib/.

| pin | tt | slow | fast |
|---|---|---|---|
| vdd | 265.7 fF | 266.1 fF | 265.3 fF |
| vss | 543.0 fF | 543.5 fF | 542.3 fF |
| iovdd | 136.5 fF | 137.4 fF | 136.4 fF |
| iovss | 153.6 fF | 153.6 fF | 153.6 fF |
| bias | 82.4 fF | 81.7 fF | 78.8 fF |

mr4's vdd drives only the base of Q1, so no resistor hangs on it. Its bias pin carries the first bias resistor and the collector of Q1 behind it.

## Cross-check

tests/test_liberty.py compares one figure of lib/dune_clamp_tt.lib with an AC run on the same extracted netlist, C = Im(Y) / (2 pi f) at 10 MHz, with the pin driven by 1 V AC over its level and every other pin at its level. The bound is 5 %. For mr4 vdd at tt the Liberty states 265.7 fF and the AC run gives 265.8 fF (265.8, 266.2 and 265.4 fF at tt, slow and fast, from `duneclamp.pincap.measure_ac` on the same netlist, outside the tests), and the test passes.

The same comparison on rs4 vdd misses. The Liberty states 343.4 fF and the AC run gives 289.5 fF (-15.7 %), so that test stands as a listed miss (xfail, strict). The AC figure of rs4 depends on the frequency, because its collector node follows vdd through the 1.3 MOhm shunt only below a few MHz, while the 1 us window of the swing lets it settle.

| rs4 vdd, AC | 100 kHz | 1 MHz | 10 MHz | 100 MHz |
|---|---|---|---|---|
| tt | 334.4 fF | 326.3 fF | 289.5 fF | 279.8 fF |
| slow | 313.3 fF | 298.8 fF | 289.6 fF | 280.5 fF |
| fast | 336.7 fF | 332.4 fF | 290.4 fF | 279.6 fF |

Design review
=============

dune-clamp is a small library of ESD cells for IHP SG13G2, drawn at the pitch
of the kit's sg13g2_io ring, for the 1.2 V core rail and the reference-clock
input of a radar chip. Every diode in a string is the base-emitter junction of
an npn13G2, so the parasitic transistors described in "ESD-Protection Design
With Extra Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS
Process" (sections III and IV) are simulated as real devices with the kit's
VBIC model. The strings (rs4, mr4, conv4) are leakage references and trigger
strings. The rail-entry cells rs4_trig and mr4_trig feed a string into the
base of a clamp array of at least 45 npn13G2 of Nx=10, which must carry the
1.33 A peak of a 2 kV HBM zap.

The first cell is rs4. It contains four npn13G2 base-emitter junctions in
series from vdd to vss, with every collector on net ``col`` and a shunt of four
rhigh resistors (w 0.5 um, l 101.47 um each, about 1.2 MOhm) from ``col`` to
vdd. The shunt length was chosen from ngspice operating points of the rs4
schematic at hbt_bcs and res_bcs, 125 C and vdd = 1.32 V, where the leakage
is highest (``benches/review/rs4_shunt_length.sp``, run with
``ngspice -b rs4_shunt_length.sp``). There four segments of 25 um gave
2.05 uA, of 50 um 1.17 uA, of 100 um 0.661 uA and of the drawn 101.47 um
0.653 uA. The kit's model reads the drawn shunt as 1.32 MOhm at typ and 25 C,
about 10 % above the 1.2 MOhm that the generator sizes it for, because the
model card applies the width offset a second time.

The second cell is mr4, the modified string of section IV.A (Fig. 9). Q1's
collector (``c1``) is fed from the bias port through Ra, the shared collector
of Q2 and Q3 (``c2``) from ``c1`` through Rb, and Q4's collector sits on its
emitter. It is the first cell with a device on the bias track. Ra and Rb are
600 kOhm each, two rhigh segments of w 0.5 um and l 101.47 um, so mr4 draws
the same four segments as the rs4 shunt. R was chosen from ngspice operating
points of the mr4 schematic at 1.32 V and 125 C with bias on vdd
(``benches/review/mr4_bias_r.sp``, one rhigh segment a resistor, R the
nominal value from the sheet figure of cellparams; the bcs and wcs runs change
both .lib lines):

.. list-table:: mr4 leakage in nA at 1.32 V and 125 C
   :header-rows: 1

   * - R (kOhm)
     - typ
     - bcs
     - wcs
   * - 2.0
     - 100.5
     - 153.6
     - 60.3
   * - 13.3
     - 99.9
     - 152.1
     - 60.1
   * - 88.1
     - 96.0
     - 143.6
     - 58.9
   * - 227
     - 89.6
     - 130.8
     - 56.7
   * - 585
     - 77.0
     - 108.8
     - 51.5
   * - 939
     - 68.2
     - 94.9
     - 47.1
   * - 2418
     - 48.0
     - 65.0
     - 35.1
   * - 10000
     - 20.9
     - 27.1
     - 16.5

Leakage falls with R at every corner, as case 12 below says, and every point
meets leak_ua (1 uA) by a factor of six or more. From 2 kOhm to 585 kOhm it
falls by 23 % at typ and 29 % at bcs. Each further doubling takes about 12 %
more and needs four more segments of the same length. The drawn cell reads
76.6 nA at tt and 108 nA at the fast corner (hbt and res bcs) at 125 C and
1.32 V in the signoff run of the mr4 change.

What the library builds so far
------------------------------

rs4 and mr4 are drawn. The tables below name these of their checks where they
apply:

- the signoff run in CI on rs4 and mr4 (drc, lvs, pex, lef, original)
- the [[fault]] entry "collector strap of stage 2 cut", which must fail lvs
- the [[fault]] entry "anode and cathode swapped in the subcircuit line",
  which must fail lvs through the port-order item
- the [[fault]] entry "mr4 bias resistor on vdd" (``mr4_bias_on_vdd``), which
  must fail lvs, because the leak bench ties bias to vdd and cannot see it
- the leak bench (``benches/leak.sp``), with rs4_leak_ua and mr4_leak_ua max
  1 uA judged at 25, 75 and 125 C and vdd = 1.32 V at every corner
- the trigger bench (``benches/trigger.sp``), with rs4_v_1ma and mr4_v_1ma as
  stretch rows
- ``minutes = 3`` on every bench
- the guard strip and its riser in every cell, and the row extraction of
  tests/test_ring_row.py
- ``make ring``, the kit's DRC deck on rows of rs4, mr4 and the kit's pad
  cells
- layout/NAME.txt, the layout summary compared by a [[rebuilt]] entry
- lib/dune_clamp_CORNER.lib with area and pin capacitance, named by each
  corner and compared by signoff's liberty and rebuilt checks, and the
  pin-capacitance cross-check in tests/test_liberty.py
- ``make avalanche``, the avalanche share of rs4 at one point
- ``python -m duneclamp.model``, the analytic leakage of rs4 and mr4 against
  R beside ngspice (doc/model.md)
- the rs4_trig schematic (cells/rs4_trig.py) at the point of ``make
  esd-study``, held by signoff to its eight rows at every corner (each row's
  schematic item) until the cell is drawn; the layout's own items stand in
  signoff/pending
- the clamp benches (tlp_low, tlp_high, tlp_neg, trigger_clamp, powerup,
  leak_clamp) with their readers in duneclamp.tlp, ``make kit-bench`` for the
  kit's sg13g2_IOPadVdd, and ``make datasheet``
- the stick statements for a rail clamp (pitches, array, rowtrack, nwell,
  the pmosHV, ntap1 and esd terminals) and duneclamp.ownextract, which adds
  the esd devices of a stick file to the netlist of ``signoff extract``

Any other check in the tables is not built yet, and its row names the cell or
part that brings it.

Findings of the first review
----------------------------

The findings are those of "Design review of the first plan". Severities are
carried over from it.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - 1
     - mr4 needs 3.97 V for 1 mA at typ (3.95 V at bcs, 4.00 V at wcs, still
       3.63 V at Nx=10), because three of its four stages carry base current
       only. rs4 needs 3.04 V at wcs. No mr4 size meets both a 3.0 V v_1ma and
       leak_ua.
     - high
     - v_1ma became a stretch figure for the strings. The rail clamps are
       judged by v_t1 and v_hold instead.
     - Trigger bench, v_1ma stretch rows for rs4 and mr4 (built). mr4 reads
       3.98 V at tt, 3.76 V at slow and 4.10 V at fast in the signoff run of
       the mr4 change. The conv4 row comes with that cell.
   * - 2
     - rs4_trig reaches 1 mA only through the clamp's own avalanche and then
       snaps back (2.91 V peak near 100 uA, 2.66 V at 1 mA). mr4_trig peaks at
       3.8 V. A voltage sweep stops at the peak with "timestep too small",
       and signoff voids such a run.
     - high
     - The trigger bench forces current. v_t1 is the peak and v_hold is a
       row of its own. Ro sets v_t1 (100 kOhm gives 2.30 V). The datasheet
       states that the clamp runs outside the model's VCE range.
     - Comes with rs4_trig: forced-current trigger bench at every corner and
       an Ro sweep in the datasheet. mr4_trig brings its own rows.
   * - 3
     - A reversed string never nears 1 mA at 4 x BVEBO in simulation, because
       the VBIC model has no emitter-base breakdown (about 10 pA at 3 V). A
       forced-current run on a reversed cell has no DC solution, which is an
       error and catches nothing.
     - high
     - No check relies on reverse breakdown. Swapped ports are caught by
       signoff's port-order item, because the LEF takes its pin order from
       the stick file and not from the schematic.
     - [[fault]] "anode and cathode swapped in the subcircuit line", which
       must fail lvs through the port-order item (built with rs4).
   * - 4
     - A v_1ma ceiling of 3.0 V lies above the core NMOS BVDSS (2.0 V min,
       2.7 V typ), so passing it says little about protecting the core.
     - medium
     - v_t1 between 1.5 V and 2.7 V, with its reason stated against BVDSS.
       Case 4 of the second review (below) shows that 2.7 V is still too
       high.
     - Comes with rs4_trig and mr4_trig: v_t1 rows.
   * - 5
     - At hbt_bcs and 125 C the model's avalanche eats nearly all of the
       80 mV BVCEO headroom. An open-base npn13G2 draws 0.68 uA at 1.32 V,
       570 times its current without avalanche, and conv4 draws 102 uA
       against 84 uA. Equations (1) to (14) have no avalanche term.
     - medium
     - Headroom is stated at bcs and 125 C, the datasheet prints the
       avalanche share, and the analytic model is compared only where
       avalanche adds under 5 %.
     - The leak bench judges rs4 and mr4 at 125 C and 1.32 V at every corner
       (built). ``make avalanche`` (duneclamp.avalanche, tests in
       tests/test_avalanche.py, built) runs rs4 at hbt_bcs, res_bcs, 125 C
       and 1.32 V with the kit's model and with a copy whose avc1 and avc2
       are 0 on every npn card, and writes build/avalanche/rs4.csv for the
       datasheet. It read 0.65332 uA and 0.65303 uA, an avalanche share of
       0.04 %, because no collector-base junction of rs4 is reversed by more
       than 0.32 V there. The same tool on one open-base npn13G2 read
       0.687 uA and 1.3 nA, which reproduces the finding's device. In runs
       of the same tool the share of rs4 is 1.2 % at hbt_bcs and 75 C and
       23 % at hbt_bcs and 25 C, so the analytic model is compared with
       ngspice at 75 and 125 C only. A test that expected avalanche to
       dominate rs4 at this point stays in as a listed miss.
   * - 6
     - A triggered clamp has a second, conducting DC state. At 1.8 V, bcs and
       125 C, rs4_trig (R = 10 kOhm) draws 85.8 mA and stays on down to about
       1.7 V. An op sweep can land on it.
     - medium
     - v_hold row, min 1.5 V at 125 C. Sweep points above 1 mA are reported
       as "clamp on".
     - rs4_trig's v_hold row (spec rs4_trig_v_hold, built). ``python -m
       duneclamp.sweep rs4_trig --r 2k:40k --vdd 1.8 --temp 125 --corner
       fast,bcs/typ`` lands in the conducting state at 2, 2.9 and 4.2 kOhm
       at fast and at 2 and 2.9 kOhm at bcs/typ, 3.23 A each, and those
       points print as "clamp on" and stay out of the finder; a recorded
       point of that run is the test case in tests/test_sweep.py (built).
       The operating point found there is 3.23 A, not 85.8 mA, and at
       default tolerances 4 kOhm read as leakage and 20 kOhm as on, so
       which state a point lands in follows the solver's path.
   * - 7
     - Leakage read after a supply ramp has not settled. 10 us after a 10 us
       ramp at 25 C, rs4 reads 1.6 times and mr4 2.0 times the DC value, and
       mr4 needs about 1 ms. The kit's RC clamp transient with a 100 ns step
       did not finish in 150 s.
     - medium
     - Our cells are read at the DC operating point. Only the kit RC clamp
       bench ramps, with a fixed 1 us step and a 1 ms hold. Every bench has
       ``minutes = 3``.
     - The leak bench reads rs4 and mr4 at the DC operating point with
       ``minutes = 3`` (built). ``make kit-bench`` (built) reads the kit's
       sg13g2_IOPadVdd after a 10 us ramp and a 1 ms hold with a fixed 1 us
       step, about 10 s a run, outside signoff (doc/kit_clamp.md). It is not
       a signoff bench yet, because no signoff row judges the kit cell.
   * - 8
     - A leg with its pad and core pins on one metal net fails LVS ("the ports
       pad and core are shorted"). An ideal resistor between them is refused,
       and the kit has no metal resistor.
     - high
     - One pad pin with two LEF ports.
     - Comes with leg_p and leg_n: lvs in their signoff run.
   * - 9
     - At 1 GHz the pad capacitance is mostly the diode model's series
       resistance. A kit-sized leg reads 61 fF at 1 GHz and 107 fF at 1 MHz
       (sg13g2_IOPadIn 68.6 fF and 122.5 fF), so a 5 % cross-check at 1 GHz
       fails by a factor of 1.78.
     - medium
     - c_pad_ff and c_match_ff are taken at 10 MHz and by charge over swing,
       which agree within 0.1 %. 1 GHz is a stretch figure with that caveat.
       The kit anchor is 122 fF.
     - Liberty writer (built): tests/test_liberty.py compares mr4 vdd at tt
       from lib/dune_clamp_tt.lib (265.7 fF, charge over a 0 to vdd swing in
       a 1 us window) with an AC run at 10 MHz on the same extracted netlist
       (265.8 fF), within 5 %. The same comparison on rs4 vdd reads
       343.4 fF against 289.5 fF, because rs4's collector node follows vdd
       through its 1.3 MOhm shunt only below a few MHz. It stays in as a
       listed miss and in signoff/pending (doc/liberty.md). The pad
       capacitance rows come with leg_p and leg_n (cap bench).
   * - 10
     - A 2 um side keep-out breaks NW.b1 next to any sg13g2_io cell. The kit's
       NWell reaches 0.62 um past its boundary and leaves 1.38 um where
       1.80 um is needed. A segment without kit cells never shows it.
     - medium
     - Keep-out of 2.5 um below Metal3. The segment is flanked by kit
       sg13g2_Filler1000 cells.
     - Comes with the segment: DRC of the merged segment. The drc of rs4
       sees the cell alone and cannot show it.
   * - 11
     - A 1 um spacer fails DRC, because its TopMetal1 and TopMetal2 rails are
       narrower than 1.64 um and 2.0 um.
     - medium
     - The narrowest spacer is 2 um.
     - Comes with space2: signoff drc.
   * - 12
     - The R sweep has no optimum. Leakage of rs4 and mr4 falls with R from
       500 Ohm to 1 MOhm at every corner and temperature, so every 2k to 40k
       curve ends at its edge. At 25 C mr4 is flat to 1e-5 and solver noise
       makes a false minimum. rs4 reaches 1 uA near 0.5 MOhm at bcs, 125 C
       and 1.32 V, so a shunt capped at 40 kOhm would call a reachable row
       out of reach.
     - medium
     - The finder reports "at edge" and "flat" (least point under 1 % better
       than its neighbours), sweeps may reach 10 MOhm, and R is chosen from
       the sweep.
     - rs4's shunt of about 1.2 MOhm was chosen from runs at bcs, 125 C and
       1.32 V, and the leak bench gates it (built). mr4's 600 kOhm was chosen
       from a sweep of 2 kOhm to 10 MOhm at typ, bcs and wcs, which falls
       with R at every point (``benches/review/mr4_bias_r.sp``, built). The
       finder tests (tests/test_finder.py: flat with noise, edge at either
       end, unequal sweeps in both orders, each side of the 1 % margin) are
       built with duneclamp.finder. ``python -m duneclamp.sweep`` of rs4
       and mr4 from 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and
       slow, 1.32 V, gives "at edge" at 10 MOhm on all eight curves (rs4 at
       typ and 125 C falls from 26.3 uA to 131 nA, mr4 is nearly flat to
       about 100 kOhm), and so does the same sweep at 1.8 V.
   * - 13
     - The first plan's clamp (m=8, Nx=10) is valid to 240 mA, 18 % of the
       1.33 A peak of 2 kV HBM, and ngspice finds no solution at 1.33 A.
     - high
     - 2 kV HBM target and a clamp of at least 45 npn13G2 of Nx=10, on two
       pitches if one does not hold it. The strings are references, not
       clamps.
     - Comes with rs4_trig: the datasheet's sizing line from the generator's
       parameters, and signoff drc and lvs of the array. Case 1 below adds a
       gated row at 1.33 A.
   * - 14
     - Equations (10) to (14) as printed feed each stage's base with the
       previous collector current where the emitter current flows. With stage
       betas of 1.47, 67.9 and 479 the printed form gives 4.14 uA against
       7.07 uA from ngspice (1.71 times), outside a window of 1.5, and such a
       window would hide a factor-of-2 error.
     - medium
     - Corrected recursion IE(n) = (1 + beta(n)) IE(n-1), with beta taken at
       each stage's own current, and a tolerance of 1.2.
     - ``python -m duneclamp.model`` with the three corrections and their
       counterparts in (21) to (40) (built, doc/model.md), and
       tests/test_model.py (built). At rs4, 10 kOhm, 125 C, 1.2 V, typ the
       corrected model reads 6.84 uA against 7.36 uA from ngspice (0.929,
       within 1.2), where avalanche adds 2.5 %. The review's 7.07 uA was read
       with an ideal 10 kOhm in place of the rhigh segment. The printed
       recursion reads 6.81 uA (0.925), inside 1.2 as well, because the
       table's betas at the stage currents are 96.8, 335 and 460 and (6)
       holds the last stage to the supply. The issue's case that the printed
       form lies outside 1.2 stays in tests/test_model.py as a listed miss
       (xfail). The test keeps the review's
       arithmetic as a check of the recursion (1.705 at betas of 1.47, 67.9
       and 479 with IE1 held). mr4 at 2.4 MOhm, 125 C reads 23.4 nA against
       24.8 nA (0.944, tolerance 1.2). The table's 1 pA floor refuses rs4
       below about 4 kOhm at 125 C and mr4 below about 1.2 MOhm at 125 C and
       at every R at 75 C.
   * - 15
     - The CI budget was derived from DRC time (32 s a cell on two cores),
       which is not the bottleneck, and left out benches that can stall.
       signoff lets a bench run 30 minutes by default.
     - medium
     - ``minutes = 3`` on every bench, fixed steps and count-bounded runs.
       ``make test`` is timed on two cores after every change to the library.
     - Partly built: ``minutes = 3`` on the leak and trigger benches. The
       two-core time of ``make test`` is taken with ``taskset -c 0,1``.
   * - 16
     - conv4 is held to leak_ua but leaks 37.5 uA typ at 1.32 V and 125 C,
       and it has no shunt, so three design attempts can never apply to it.
     - low
     - conv4 is binding at 25 C only and stretch at 75 and 125 C.
     - Comes with conv4: its leak rows.
   * - 17
     - A direction row (forward current at +2 V at least 100 times the
       current at -2 V) would fail every correct cell, because a negative vdd
       forward-biases the collector-substrate junctions through R and through
       the clamp's collector.
     - medium
     - No direction row. Reverse conduction is reported as the path for a
       negative zap.
     - Comes with benches/reverse.sp (reported only). Case 2 below shows that
       this path alone does not carry a negative zap.

The cut collector strap of stage 2 belongs to none of the findings. It shows
that lvs on rs4 sees a missing connection inside the string.

Cases of the second review
--------------------------

A second review of the plan raised five cases. We ran the shortest ngspice
deck that shows each one on a schematic rs4_trig, and all five hold for the
plan. Case 5 is a question of layout and needs no simulation.

Study netlist
~~~~~~~~~~~~~

The netlist is ``benches/review/rs4_trig_study.inc``:

- the rs4 string of ``cells/rs4.spice`` with Q4's emitter on the clamp base
  instead of vss
- a shunt of either an ideal 10 kOhm (as in the first review) or the drawn
  four rhigh of l 101.47 um (about 1.2 MOhm at typ)
- the clamp array as one npn13G2 of Nx=10 with m=45 (collector vdd, emitter
  vss, bn vss), and Ro of 10, 30 or 100 kOhm from base to vss
- for case 1, an ideal 3 Ohm between vdd and the clamp collectors, with the
  string still on vdd

The forced-current decks sweep 1 uA to 1.33 A in 201 log-spaced points. The
current is 1 uA x 1.33e6^frac for a linear DC sweep of frac from 0 to 1, so
every point starts from the one before it through the snapback. Every sweep
reached 1.33 A. The drawn-shunt runs print singular-matrix warnings at some
points, which ngspice's gmin stepping clears, and the largest step between
two points of any curve is 43 mV.

Note that the kit model keeps its self-heating on. The thermal time constant
of an Nx=10 device in the model card is about 5.5 ns (1430 K/W, 3.8 pJ/K), so
within an HBM pulse (about 150 ns) the model's heating settles close to its DC
value. At 1.33 A each
device carries 29.6 mA, at the model's 30 mA limit for Nx=10, and VCE above
2.0 V is outside its stated range, so the high-current figures are model
figures only.

Cases and rules
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 24 36 36

   * - Case
     - Status and run
     - What the run shows
     - Rule for the part that brings it
   * - 1
     - Holds for the plan. snapback_typ.sp, snapback_bcs.sp.
     - No row of the plan looks at 1.33 A. The clamp alone stands at 2.24 V
       (typ, 25 C) and 2.05 V (bcs, 125 C) at 1.33 A, and no run reads less
       than 2.02 V there, so it is above the 2.0 V BVDSS minimum before any
       metal is added. With 3 Ohm in the collector the rail reads 4.43 V and
       4.27 V. That is lower than the 5.7 V estimate, because the string,
       still on the rail, drives the clamp into saturation (VCE 0.31 V to
       0.45 V).
     - rs4_trig and mr4_trig: a gated row for the vdd-to-vss voltage with
       1.33 A forced, max 2.0 V, at every corner and at -40, 25 and 125 C, on
       the extracted netlist with ``parasitics = "rc"`` so that the collector
       and strap metal is in it.
   * - 2
     - Holds for the plan. negative_rail.sp.
     - With vdd at -1.7 V the clamp's emitter-base junction is reversed by
       0.90 V to 0.97 V at 25 C and 1.03 V to 1.13 V at 125 C, and the string
       junctions by up to 1.57 V. The substrate path carries 35 mA to 41 mA.
       With 1.33 A pulled out of vdd, the rail falls to -5.02 V (25 C) and
       -5.64 V (125 C), the clamp's emitter-base junction is reversed by
       4.07 V and 4.78 V, and the substrate path carries only 169 mA and
       204 mA. The rest flows through the clamp in inverse mode, with its
       emitter-base junction reversed far past BVEBO, where silicon breaks
       down and the model does not. With the kit's diodevss_2kv from vss to
       vdd the rail stays at -0.86 V and -0.73 V.
     - rs4_trig and mr4_trig: a diode from vss to vdd of at least the kit's
       diodevss_2kv (SG13_dev esd PCell, 35 um2, 58.08 um junction
       perimeter). The drawn perimeter is gated, and the reverse bench forces
       -1.33 A and gates the clamp's emitter-base reverse voltage at max
       1.0 V (BVEBO min).
   * - 3
     - Holds for the plan. snapback_typ.sp, snapback_bcs.sp.
     - Without metal the lowest voltage after the peak lies between 12.7 mA
       and 228 mA in every run, always past the 10 mA end of the plan's
       sweep. A sweep that ends at 10 mA reads v_hold up to 0.27 V high at
       25 C and up to 0.17 V high at bcs and 125 C. At bcs and 125 C with
       Ro = 100 kOhm the lowest voltage is 1.486 V, below the 1.5 V limit.
     - rs4_trig and mr4_trig: the trigger bench sweeps 1 uA to 1.33 A with a
       fixed point count. v_hold is the lowest voltage after the peak, min
       1.5 V at 125 C at every corner, and the run fails when that lowest
       point is the sweep's last.
   * - 4
     - Holds for the plan. snapback_typ.sp, snapback_bcs.sp.
     - The plan's 2.7 V ceiling is the typical BVDSS. v_t1 at typ and 25 C is
       2.25 V to 2.82 V with the 10 kOhm shunt and 2.98 V to 3.20 V with the
       drawn shunt, every one above 2.0 V. At -40 C (bcs, the fast corner)
       v_t1 rises to 2.27 V to 3.25 V, so 25 C is not the worst case. At bcs
       and 125 C it falls to 1.54 V, near the 1.5 V floor.
     - rs4_trig and mr4_trig: v_t1 between 1.5 V and 2.0 V (the BVDSS
       minimum), at every corner and at -40, 25 and 125 C.
   * - 5
     - Holds for the plan. Found by reading the plan, no run.
     - Only mr4, mr4_trig and rbank connect a device to bias, and no library
       cell joins bias to vdd. The kit's cells have no bias pin, so every run
       of our cells between kit cells has a track of its own. From the core
       the track lies behind the vdd and vss rails (Metal3 to TopMetal1,
       y 140 to 178), and the LEF puts OBS over every other metal, so the plan
       gives no way to tie it from the core. An mr4_trig between kit pads
       therefore has a floating bias. The planned segment holds rs4_trig,
       which does not use bias, so it cannot show the fault.
     - Spacer cells: a space2 variant that joins bias to vdd inside the cell.
       Segment: every run of bias track that holds mr4 or mr4_trig must hold
       at least one such cell, and ``make segment`` stops otherwise. The
       segment proves it with an mr4_trig run, where lvs finds bias on vdd.

We note two consequences for rs4_trig. No combination of shunt and Ro in these
runs meets v_t1 at or below 2.0 V at every corner, so the string, its shunt or
Ro must change before the v_t1 row can pass. And the Ro that brings v_t1 down
(100 kOhm) also brings v_hold below 1.5 V at bcs and 125 C.

Forced-current sweep
~~~~~~~~~~~~~~~~~~~~

Figures of ``v(vdd)`` from ``snapback_typ.sp`` (typ, 25 C) and
``snapback_bcs.sp`` (bcs, 125 C). v_t1 is the peak before snapback, and the
lowest voltage is taken after that peak. The last column is the rail at
1.33 A with 3 Ohm of collector metal. Currents are in mA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shunt
     - Ro
     - v_t1 (at)
     - V at 10 mA
     - V at 100 mA
     - V at 1.33 A
     - Lowest (at)
     - Rail at 1.33 A, 3 Ohm
   * - typ 25 C
     - 10 kOhm
     - 10 kOhm
     - 2.823 (0.13)
     - 2.064
     - 1.798
     - 2.241
     - 1.796 (121)
     - 4.429
   * - typ 25 C
     - 10 kOhm
     - 30 kOhm
     - 2.415 (0.13)
     - 1.844
     - 1.740
     - 2.239
     - 1.733 (64.2)
     - 4.427
   * - typ 25 C
     - 10 kOhm
     - 100 kOhm
     - 2.248 (0.10)
     - 1.709
     - 1.716
     - 2.238
     - 1.685 (29.5)
     - 4.426
   * - typ 25 C
     - drawn
     - 10 kOhm
     - 3.203 (0.23)
     - 2.064
     - 1.798
     - 2.241
     - 1.796 (121)
     - 4.432
   * - typ 25 C
     - drawn
     - 30 kOhm
     - 3.102 (0.074)
     - 1.844
     - 1.740
     - 2.239
     - 1.733 (64.2)
     - 4.429
   * - typ 25 C
     - drawn
     - 100 kOhm
     - 2.981 (0.022)
     - 1.709
     - 1.716
     - 2.238
     - 1.685 (29.5)
     - 4.429
   * - bcs 125 C
     - 10 kOhm
     - 10 kOhm
     - 2.114 (0.24)
     - 1.751
     - 1.609
     - 2.057
     - 1.609 (85.1)
     - 4.275
   * - bcs 125 C
     - 10 kOhm
     - 30 kOhm
     - 1.746 (0.43)
     - 1.587
     - 1.564
     - 2.055
     - 1.544 (42.0)
     - 4.274
   * - bcs 125 C
     - 10 kOhm
     - 100 kOhm
     - 1.538 (0.66)
     - 1.487
     - 1.545
     - 2.054
     - 1.486 (12.7)
     - 4.274
   * - bcs 125 C
     - drawn
     - 10 kOhm
     - 2.520 (0.20)
     - 1.775
     - 1.610
     - 2.058
     - 1.610 (91.3)
     - 4.276
   * - bcs 125 C
     - drawn
     - 30 kOhm
     - 2.329 (0.079)
     - 1.600
     - 1.565
     - 2.056
     - 1.546 (42.0)
     - 4.276
   * - bcs 125 C
     - drawn
     - 100 kOhm
     - 2.114 (0.032)
     - 1.495
     - 1.546
     - 2.055
     - 1.491 (15.7)
     - 4.275

v_t1 at -40 C comes from the same decks. The typ row is not a corner of the
plan and shows the temperature alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shunt
     - Ro 10 kOhm
     - Ro 30 kOhm
     - Ro 100 kOhm
   * - typ -40 C
     - 10 kOhm
     - 3.027
     - 2.557
     - 2.380
   * - typ -40 C
     - drawn
     - 3.356
     - 3.289
     - 3.219
   * - bcs -40 C
     - 10 kOhm
     - 2.918
     - 2.451
     - 2.274
   * - bcs -40 C
     - drawn
     - 3.253
     - 3.186
     - 3.116

At -40 C the lowest voltage after the peak lies between 52 mA and 228 mA, and
the voltage at 1.33 A is 2.19 V to 2.20 V (typ) and 2.02 V to 2.03 V (bcs).

Vdd below vss
~~~~~~~~~~~~~

Figures from ``negative_rail.sp`` (typ) with the 10 kOhm shunt. The reverse
voltage of the clamp's emitter-base junction is the emitter minus the base.
The substrate current is the sum into every bn and rhigh body, and the
emitter current flows from vss into the clamp's emitters.

.. list-table::
   :header-rows: 1

   * - Temp
     - Ro
     - Clamp E-B reverse at -0.7 / -1.0 / -1.7 V
     - String E-B reverse, largest, at -1.7 V
     - Rail current at -1.7 V
     - Substrate at -1.7 V
     - Clamp emitter at -1.7 V
   * - 25 C
     - 10 kOhm
     - 0.024 / 0.244 / 0.899 V
     - 1.570 V
     - 101 mA
     - 35.3 mA
     - 65.9 mA
   * - 25 C
     - 30 kOhm
     - 0.043 / 0.276 / 0.933 V
     - 1.570 V
     - 59.8 mA
     - 35.3 mA
     - 24.4 mA
   * - 25 C
     - 100 kOhm
     - 0.071 / 0.313 / 0.970 V
     - 1.570 V
     - 42.1 mA
     - 35.3 mA
     - 6.76 mA
   * - 125 C
     - 10 kOhm
     - 0.127 / 0.378 / 1.033 V
     - 1.518 V
     - 72.1 mA
     - 41.3 mA
     - 30.6 mA
   * - 125 C
     - 30 kOhm
     - 0.164 / 0.421 / 1.077 V
     - 1.518 V
     - 51.5 mA
     - 41.3 mA
     - 10.1 mA
   * - 125 C
     - 100 kOhm
     - 0.210 / 0.469 / 1.126 V
     - 1.518 V
     - 44.0 mA
     - 41.4 mA
     - 2.67 mA

With the drawn shunt the clamp's reverse voltage moves by under 1 mV, the
rail and substrate currents by under 0.5 % and the clamp emitter current by
under 2.5 %. The largest string reverse voltage at -1.7 V is then 1.09 V
(25 C) and 1.37 V (125 C).

The same deck pulls up to 1.33 A out of vdd (10 kOhm shunt, Ro = 10 kOhm),
without and with the kit's diodevss_2kv from vss to vdd.

.. list-table::
   :header-rows: 1

   * - Temp
     - diodevss_2kv
     - Current out of vdd
     - vdd
     - Clamp E-B reverse
     - Substrate
     - Clamp emitter
   * - 25 C
     - no
     - 0.1 A / 1.33 A
     - -1.688 / -5.021 V
     - 0.888 / 4.071 V
     - 34.9 / 169 mA
     - 65.1 / 1160 mA
   * - 125 C
     - no
     - 0.1 A / 1.33 A
     - -2.082 / -5.644 V
     - 1.399 / 4.779 V
     - 54.2 / 204 mA
     - 45.7 / 1125 mA
   * - 25 C
     - yes
     - 0.1 A / 1.33 A
     - -0.748 / -0.856 V
     - 0.048 / 0.123 V
     - 4.3 / 7.5 mA
     - 2.1 / 7.1 mA
   * - 125 C
     - yes
     - 0.1 A / 1.33 A
     - -0.596 / -0.731 V
     - 0.058 / 0.150 V
     - 5.6 / 9.7 mA
     - 0.9 / 2.9 mA

Commands
~~~~~~~~

Each deck runs in its own folder under build/review-runs with the kit's ``.spiceinit``
beside it, which is never committed. Every figure above comes from these
commands, started in the project root:

.. code-block:: sh

   repo=$PWD
   init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
   export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

   # cases 1, 3 and 4
   mkdir -p $repo/build/review-runs/snapback && cd $repo/build/review-runs/snapback
   cp $repo/benches/review/rs4_trig_study.inc $repo/benches/review/snapback_*.sp $init .
   ngspice -b snapback_typ.sp > typ.log
   ngspice -b snapback_bcs.sp > bcs.log
   $repo/.venv/bin/python $repo/benches/review/readout.py snapback typ-*.txt bcs-*.txt

   # case 2
   mkdir -p $repo/build/review-runs/negative && cd $repo/build/review-runs/negative
   cp $repo/benches/review/rs4_trig_study.inc $repo/benches/review/negative_rail.sp $init .
   ngspice -b negative_rail.sp > negative.log
   $repo/.venv/bin/python $repo/benches/review/readout.py rail rail-*.txt
   $repo/.venv/bin/python $repo/benches/review/readout.py zap zap-*.txt

Each deck takes a few seconds on one thread.

Review of the second-review change
----------------------------------

The second review proposes five items for the time when rs4_trig, mr4_trig
and the spacers are built. Item 1 gates the vdd-to-vss voltage at 1.33 A at
2.0 V on a netlist extracted with ``parasitics = "rc"``. Item 2 adds a
vss-to-vdd diode of at least the kit's diodevss_2kv and a reverse bench at
-1.33 A. Item 3 sweeps the trigger to 1.33 A and takes v_hold after the peak.
Item 4 narrows v_t1 to 1.5 V to 2.0 V at every corner at -40, 25 and 125 C.
Item 5 adds a spacer that ties bias to vdd. For each item we looked for a case
in which it fails, cannot be met, contradicts another row or passes a bad
cell. Four new decks run a schematic rs4_trig in ngspice with the kit's VBIC
model, one thread each. A pex run of signoff on a copy of the project shows
what ``"rc"`` gives an npn13G2, and KLayout reads of the kit's PCells and of
the sg13g2_io GDS give device outlines and the metal in the bias band. Each
figure below names the deck or read that made it, and the commands are at the
end.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix in the change
     - Test or run that covers it
   * - 1
     - Item 4 cannot be met by rs4_trig. In ``change_window.sp`` no shunt
       (1 kOhm to 10 MOhm) and no Ro (1 kOhm to 1 MOhm) brings v_t1 to
       2.0 V at wcs and -40 C. The lowest there is 2.375 V, and 2.363 V with
       a three-stage string. The 20 pairs that meet leak_ua (shunt of 1 MOhm
       and up) read 3.18 V to 3.76 V at wcs and -40 C and 1.71 V to 2.94 V at
       bcs and 125 C, so v_t1 moves by 0.82 V to 1.47 V over corners and
       temperatures against a window of 0.5 V. The 12 of them that also keep
       v_hold at 1.5 V (Ro up to 30 kOhm) read at least 3.40 V.
     - high
     - Gate item 4 only on a trigger that can meet it. The change must name a
       trigger whose threshold moves by less than 0.5 V over the three
       corners from -40 to 125 C while leak_ua holds, which a string of
       base-emitter junctions does not do. Until then the v_t1 rows of
       rs4_trig and mr4_trig are written with their limits and stand on the
       pending list with this run as the reason.
     - ``change_window.sp`` rerun on each proposed trigger, which must show
       one design inside every bound (v_t1 at the nine corner and
       temperature points, v_hold at 125 C, leak_ua at 25, 75 and 125 C)
       before the row gates. Then the v_t1 row of the trigger bench at every
       corner at -40, 25 and 125 C.
   * - 2
     - Item 1 cannot be met by the array that the plan allows. With no strap
       metal, ``change_array_size.sp`` reads 2.241 V (tt, 25 C), 2.405 V
       (slow, 125 C) and 2.033 V (fast, -40 C) at 1.33 A with 45 devices.
       The slow corner needs 135 devices to reach 1.986 V and 180 to leave
       77 mV (58 mOhm) for the straps. By the PCell outline of 23.35 um by
       7.11 um, a device band of 75 um by 127 um holds at most 51 devices, so
       two pitches hold 102 before any strap is drawn. At 45 devices the row
       also reads the model outside its range, at 29.6 mA a device (3 mA an
       emitter) and VCE of 2.03 V to 2.42 V.
     - high
     - Size the array from this row. The change must state the device
       count, the number of pitches and the strap resistance that meet
       2.0 V at the slow corner, which by these runs and the outline means
       more than 135 devices on more than two pitches. The plan's one or two
       pitches must change with it, which is for the lead to decide. The
       datasheet prints the current a device and VCE at 1.33 A beside the
       model's range.
     - ``change_array_size.sp`` for the count, the 1.33 A row at every corner
       on the netlist of finding 3, and signoff drc of the cell at that size.
   * - 3
     - The ``"rc"`` netlist of item 1 has no resistance in any wire to an
       npn13G2. A pex run of signoff on a copy of rs4 with
       ``parasitics = "rc"`` gave 40 resistors on the rails and the rhigh
       terminals and none between an npn13G2 and its port, with the note
       "Magic extracts no resistance in the wires to an npn13G2". Every clamp
       strap ends on an npn13G2, so the row reads the bare array, and a clamp
       with 3 Ohm of collector metal (4.43 V in case 1 of the second review)
       passes as if it had none. The diode of item 2 is a second obstacle,
       because the signoff manual (section "Drawn layouts") asks for the
       project's own netlist where an IHP ESD device is drawn and warns that
       Magic's resistance extraction can fail on diodes and on cells without
       MOS.
     - high
     - Read the 1.33 A row on the project's own extracted netlist
       (``extracted = "path"``). The generator writes the collector and
       emitter strap of every clamp device into it as resistors, from the
       stick file's Metal1 and Metal2 boxes at the kit's sheet resistance.
       The row names that netlist instead of ``parasitics = "rc"``.
     - A [[fault]] that narrows the clamp's collector strap, which must fail
       the 1.33 A row, and a unit test that compares the generator's strap
       resistance with a count of squares on a test stick file.
   * - 4
     - The reverse figure of item 2 rests on the diode's guard ring, not on
       the junction whose perimeter is gated. With the pad and guard pins of
       diodevss_2kv both on vdd, ``change_reverse_diode.sp`` puts 1.2 mA
       (25 C) and 1.6 mA (125 C) of the 1.33 A through the pad junction.
       Nearly all the rest flows through the guard ring's substrate diode,
       whose model series resistance is 4.759 Ohm over an area factor of 225,
       or 21 mOhm. The clamp's emitter-base reverse voltage is 0.123 V and
       0.150 V whether the pad pin is connected or cut, so a cell whose gated
       junction is open passes. With the guard ring on a node of its own the
       rail falls to -3.80 V and the reverse voltage reaches 2.87 V (25 C)
       and 2.96 V (125 C).
     - high
     - Draw the guard ring on iovdd, as the kit's pad cells do with the
       guard of sg13g2_DCNDiode, and run the reverse bench with iovdd open, so that the figure rests on the
       pad junctions. Count the gated perimeter from the extracted diodes
       whose pad pin is on vdd. By this run about 16 diodevss_2kv (929 um of
       perimeter and 7,740 um2, 81 % of one pitch's device band) hold the
       reverse voltage at 0.74 V at 125 C, where 8 give 1.20 V.
     - The reverse row at every corner at 25 and 125 C on the extracted
       netlist, and a [[fault]] that cuts the diode's pad pin, which must
       fail it.
   * - 5
     - Item 5 can pass a floating bias. rbank also connects a device to bias,
       and the rule names only mr4 and mr4_trig. The kit's Filler200,
       Filler1000, IOPadIn, IOPadVdd and IOPadVss have no Metal3 or Metal4
       between y 134.2 and 139.8 um, so every kit cell cuts the track. If
       runs are found by net name, or the segment lists bias under
       ``joined`` (ports in labelled pieces that the level above joins), an
       mr4_trig whose only tie spacer lies beyond a kit cell reads bias on
       vdd in lvs. The change's one segment, with mr4_trig beside its spacer,
       passes either way and cannot show the cut.
     - medium
     - The rule covers every cell that connects a device to bias (mr4,
       mr4_trig and rbank). make segment finds runs from the placed Metal3
       and Metal4 bias boxes that touch across cell edges. The segment never
       lists bias under ``joined``, and its schematic gives each run a bias
       net of its own, tied to vdd in its spacer.
     - Two planted segment faults, a kit sg13g2_Filler1000 between mr4_trig
       and its only spacer, and an rbank run with no spacer. Each must stop
       make segment and fail the segment's lvs.

Three questions needed no finding of their own. The 1.5 V floor of v_t1 lies
0.18 V above the 1.32 V supply, but leak_ua binds first, since every pair that
meets it reads at least 1.71 V at bcs and 125 C. The 2.0 V ceilings of items 1
and 4 equal the BVDSS minimum, so they leave nothing for the rail between the
clamp and the core, nor for a rail that overshoots v_t1 on a fast HBM edge,
which no DC sweep shows. Self-heating does not spoil the 1.33 A DC figure in
this model. It moves the rail by 8 mV to 25 mV at 45 devices, and a device 1 K
warmer than the other 44 carries 1.1 % above the mean at 1.33 A. The model's
range is what limits the figure (finding 2). The -1.33 A bench converges,
since every reverse sweep reached -1.33 A and one operating point at -1.33 A,
without the sweep, settled at -0.856 V.

Trigger window
~~~~~~~~~~~~~~

``change_window.sp`` replaces the drawn shunt by an ideal resistor and walks
shunt and Ro over the hbt corners typ, wcs and bcs with a four-stage and a
three-stage string. At -40, 25 and 125 C it forces 1 uA to 1.33 A as in the
study decks, and at 25, 75 and 125 C it sweeps the rail from 0 V to 1.32 V
for leak_ua. The table gives the four-stage figures with the shunt of
1 MOhm, and two pairs with a 1 kOhm shunt that bring v_t1 lowest. The lowest
point after the peak is taken at bcs, where it is lowest of the three
corners, and leak_ua is its largest, at bcs and 125 C.

.. list-table::
   :header-rows: 1

   * - Shunt
     - Ro
     - v_t1, wcs -40 C
     - v_t1, bcs 125 C
     - Lowest after the peak, bcs 125 C
     - leak_ua, bcs 125 C
   * - 1 MOhm
     - 1 kOhm
     - 3.763 V
     - 2.939 V
     - 1.823 V
     - 0.557 uA
   * - 1 MOhm
     - 3 kOhm
     - 3.572 V
     - 2.730 V
     - 1.705 V
     - 0.555 uA
   * - 1 MOhm
     - 10 kOhm
     - 3.468 V
     - 2.520 V
     - 1.610 V
     - 0.552 uA
   * - 1 MOhm
     - 30 kOhm
     - 3.399 V
     - 2.330 V
     - 1.546 V
     - 0.541 uA
   * - 1 MOhm
     - 100 kOhm
     - 3.328 V
     - 2.118 V
     - 1.491 V
     - 0.511 uA
   * - 1 MOhm
     - 300 kOhm
     - 3.254 V
     - 1.903 V
     - 1.448 V
     - 0.451 uA
   * - 1 MOhm
     - 1 MOhm
     - 2.895 V
     - 1.479 V
     - 1.397 V
     - 1.19 uA
   * - 1 kOhm
     - 100 kOhm
     - 2.457 V
     - 1.519 V
     - 1.486 V
     - 7.12 uA
   * - 1 kOhm
     - 1 MOhm
     - 2.375 V
     - no snapback
     - no snapback
     - 506 uA

Shunts of 3 and 10 MOhm read within 0.04 V of the 1 MOhm rows except at
Ro = 1 MOhm, and their leak_ua is 0.12 uA to 0.28 uA. With Ro of 300 kOhm
and a shunt of 30 kOhm or less, or Ro of 1 MOhm and a shunt of 300 kOhm or
less, the clamp turns on at 125 C without a peak, so v_t1 and v_hold are not
defined there. Two three-stage sweeps
stopped, one at its first point (typ, 25 C, 30 kOhm, 1 kOhm) and one at
14 mA (wcs, 125 C, 100 kOhm, 30 kOhm). Every four-stage sweep reached
1.33 A.

Array size at 1.33 A
~~~~~~~~~~~~~~~~~~~~

``change_array_size.sp`` holds the shunt at 1 MOhm and Ro at 10 kOhm, leaves
out all strap metal and reads the rail at 1.33 A for 45 to 180 devices, each
corner at its own temperature. The rise is the model's temperature rise of a
clamp device at the slow corner, with self-heating on.

.. list-table::
   :header-rows: 1

   * - Devices
     - Current a device
     - tt, 25 C
     - slow, 125 C
     - fast, -40 C
     - Rise, slow
   * - 45
     - 29.6 mA
     - 2.241 V
     - 2.405 V
     - 2.033 V
     - 101.6 K
   * - 60
     - 22.2 mA
     - 2.118 V
     - 2.261 V
     - 1.930 V
     - 71.6 K
   * - 90
     - 14.8 mA
     - 1.984 V
     - 2.102 V
     - 1.819 V
     - 44.4 K
   * - 135
     - 9.9 mA
     - 1.887 V
     - 1.986 V
     - 1.739 V
     - 28.0 K
   * - 180
     - 7.4 mA
     - 1.836 V
     - 1.923 V
     - 1.697 V
     - 20.3 K

With self-heating off the 45-device figures rise by 8 mV to 25 mV. At 45
devices every corner and temperature reads 2.03 V to 2.42 V, and the rise is
86 K to 102 K. A Metal2 strap 80 um wide and 70 um long is 77 mOhm at the
88 mOhm per square of the kit's Magic extraction rules, more on its own than
the 58 mOhm that 180 devices leave at the slow corner.

Current sharing
~~~~~~~~~~~~~~~

``change_sharing.sp`` (typ) splits the array into one device, 1 K warmer than
the rest, and the other 44, with and without self-heating. At 1.33 A:

.. list-table::
   :header-rows: 1

   * - Self-heating
     - Temp
     - Rail
     - Warm device
     - Warm device over the mean
     - Rise
   * - on
     - 25 C
     - 2.241 V
     - 29.89 mA
     - 1.011
     - 95.7 K
   * - on
     - 125 C
     - 2.226 V
     - 29.87 mA
     - 1.011
     - 95.0 K
   * - off
     - 25 C
     - 2.263 V
     - 29.72 mA
     - 1.006
     - 0
   * - off
     - 125 C
     - 2.240 V
     - 29.72 mA
     - 1.006
     - 0

With 0.5 Ohm of emitter metal a device the warm device carries 0.9 % above
the mean with self-heating on.

Vdd pulled below vss
~~~~~~~~~~~~~~~~~~~~

``change_reverse_diode.sp`` (typ, shunt 1 MOhm, Ro 10 kOhm) pulls 1 uA to
1.33 A out of vdd with one diodevss_2kv whose pad pin reaches vdd through a
sense source. The guard ring is on vdd, or on a node of its own (ring apart),
or the pad pin is cut. The emitter-base reverse voltage is the clamp's
emitter minus its base. Figures at 1.33 A:

.. list-table::
   :header-rows: 1

   * - Hookup
     - Temp
     - vdd
     - Clamp E-B reverse
     - Pad junction
     - Clamp emitter
     - Substrate
   * - both pins on vdd
     - 25 C
     - -0.856 V
     - 0.123 V
     - 1.2 mA
     - 7.1 mA
     - 7.5 mA
   * - both pins on vdd
     - 125 C
     - -0.731 V
     - 0.150 V
     - 1.6 mA
     - 2.9 mA
     - 9.6 mA
   * - pad pin cut
     - 25 C
     - -0.856 V
     - 0.123 V
     - 0
     - 7.1 mA
     - 7.5 mA
   * - pad pin cut
     - 125 C
     - -0.731 V
     - 0.150 V
     - 0
     - 2.9 mA
     - 9.6 mA
   * - ring apart
     - 25 C
     - -3.800 V
     - 2.870 V
     - 471 mA
     - 746 mA
     - 113 mA
   * - ring apart
     - 125 C
     - -3.811 V
     - 2.957 V
     - 481 mA
     - 726 mA
     - 123 mA
   * - ring apart, 2 diodes
     - 125 C
     - -3.194 V
     - 2.372 V
     - 753 mA
     - 481 mA
     - 96.0 mA
   * - ring apart, 4 diodes
     - 125 C
     - -2.575 V
     - 1.826 V
     - 1088 mA
     - 171 mA
     - 71.3 mA
   * - ring apart, 8 diodes
     - 125 C
     - -1.873 V
     - 1.199 V
     - 1246 mA
     - 36.9 mA
     - 47.0 mA
   * - ring apart, 16 diodes
     - 125 C
     - -1.394 V
     - 0.743 V
     - 1278 mA
     - 20.5 mA
     - 31.0 mA

The pad junction's series resistance in the model is 200 Ohm over an area
factor of 35, or 5.7 Ohm.

Reads of signoff and the kit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pex figures of finding 3 come from signoff 1.6c on a copy of the project
with ``parasitics = "rc"`` added to rs4 (594.2 fF and 40 resistors of
wiring). The outlines of findings 2 and 4 are KLayout's bounding boxes of the
SG13_dev PCells npn13G2 (Nx=10) and esd (diodevss_2kv). The bias band of
finding 5 was read from the kit's sg13g2_io GDS, where the filler and pad
cells named there carry no Metal3 or Metal4 between y 134.2 and 139.8 um.

Commands of this review
~~~~~~~~~~~~~~~~~~~~~~~

Each deck runs in its own folder with the kit's ``.spiceinit`` beside it.
The last line of each file that a deck writes is the point at 1.33 A. The
decks take under 4 s each on one thread, and ``change_window.sp`` takes 74 s.

.. code-block:: sh

   repo=$PWD
   init=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit
   export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
   py=$repo/.venv/bin/python
   readout=$repo/benches/review/readout.py

   # finding 1
   mkdir -p $repo/build/review-runs/window && cd $repo/build/review-runs/window
   cp $repo/benches/review/change_window.sp $init .
   ngspice -b change_window.sp > window.log
   $py $readout snapback sweep-s?-wcs-t-40-*.txt | sort -t'|' -k3 -g | head -3
   $py $readout snapback sweep-s4-wcs-t-40-rs1meg-*.txt sweep-s4-bcs-t125-rs1meg-*.txt
   $py $readout snapback sweep-s4-*-rs1k-ro100k.txt sweep-s4-*-rs1k-ro1meg.txt
   grep '^leak_ua s4' window.log |
     awk '{k = $5 " " $6; if ($7 > m[k]) m[k] = $7} END {for (k in m) print k, m[k]}'

   # finding 2
   mkdir -p $repo/build/review-runs/array_size && cd $repo/build/review-runs/array_size
   cp $repo/benches/review/change_array_size.sp $init .
   ngspice -b change_array_size.sp > array_size.log
   for f in size-*.txt; do echo $f $(tail -1 $f); done

   # current sharing
   mkdir -p $repo/build/review-runs/sharing && cd $repo/build/review-runs/sharing
   cp $repo/benches/review/change_sharing.sp $init .
   ngspice -b change_sharing.sp > sharing.log
   for f in share-*.txt; do echo $f $(tail -1 $f); done

   # finding 4
   mkdir -p $repo/build/review-runs/reverse_diode && cd $repo/build/review-runs/reverse_diode
   cp $repo/benches/review/change_reverse_diode.sp $init .
   ngspice -b change_reverse_diode.sp > reverse_diode.log
   for f in diode-*.txt; do echo $f $(tail -1 $f); done
   grep 'v(vdd) =\|reverse =' reverse_diode.log

   # finding 3, on a copy of the project with build/gds/rs4.gds in it
   proj=$(mktemp -d)
   rsync -a --exclude .venv --exclude .venv-hdl21 --exclude build/signoff \
     --exclude .git $repo/ $proj/
   cd $proj
   sed -i 's/^joined = \["iovdd", "iovss"\].*/&\nparasitics = "rc"/' signoff/dune_clamp.toml
   signoff run signoff/dune_clamp.toml --only pex -v
   grep -v '^C' build/signoff/dune_clamp/netlists/rs4.spice

   # findings 2, 4 and 5, outlines and the bias band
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

Guard band of the ring
----------------------

The kit's pad cells carry a lower guard band of n+ Activ and Metal1 in NWell
that runs to both side edges, so that in a ring of kit cells it joins into one
unbroken band. The kit's netlist puts it on iovdd as the guard of
sg13g2_DCNDiode, but only sg13g2_IOPadIOVdd ties it to metal above. Every
other pad cell and every filler reaches iovdd on that band through its
neighbours. A cell of ours with nothing below Metal3 near its side edges cuts
the band, and the kit cells between two of our cells then hold a floating
guard around their pad diodes.

Every cell of the library therefore carries a guard strip on iovdd along its
bottom edge and ties it to the iovdd rail inside the cell. The strip is read
from the kit at build time. ``duneclamp.template`` measures the lowest band of
sg13g2_IOPadIn in the kit's GDS (``duneclamp.kitbands``) and writes the strip
into cells/template.json:

.. list-table::
   :header-rows: 1

   * - Shape
     - Kit band (sg13g2_IOPadIn, both edges)
     - Guard strip of our cells
   * - Activ (n+, no pSD)
     - y 6 to 61
     - x 0.62 to 79.38, y 6 to 7, with Cont at the kit's rules
   * - Metal1
     - y 6 to 61
     - x 0 to 80, y 6 to 7
   * - NWell
     - y 5.38 to 61.62, 0.62 um past each edge
     - x 0 to 80, y 5.38 to 7.62

The strip keeps the band's own 0.62 um NWell enclosure but no NWell past our
side edges, so the GDS stays 80 by 180 um. Beside a kit cell the strip's
Metal1 meets the band's Metal1 at the joint and the two NWells overlap on one
net, so NW.b1 does not apply there. The device band now starts at the strip's
NWell top, y 7.62. The 2.5 um side keep-out below Metal3 holds for every other
shape. rs4 ties the strip with a Metal2 riser at x 73 to 74 onto the iovdd
rail at y 66 to 91.5, and the stick generator stops on a cell whose strip has
no riser.

The other bands need no strip. ``python -m duneclamp.kitbands`` (the kit's
sg13g2_io GDS, cells sg13g2_IOPadIn, IOPadVdd, IOPadVss, IOPadIOVdd,
IOPadIOVss and Filler1000) reads an upper p+ band at y 65 to 140.17 (pSD
64.82 to 140.35) and strips at y 148.35, 156.85 and 166.85. One extraction of
each kit pad cell with ``klayout.db.LayoutToNetlist``, run once and not kept
in the repository, found the upper band on iovss and the three strips on
iovdd, vss and vdd, each tied inside every pad cell. The same extraction found
Via1 on the lower band only in sg13g2_IOPadIOVdd. Every pad cell closes both
wide bands with a wall at its own side edges (0.15 um to 0.34 um of Activ),
so a cut band opens no ring.

rs4 puts almost nothing into the substrate. ``benches/review/rs4_substrate.sp``
(schematic, typ, 25 C, each npn13G2 substrate on its own source) reads the
table below. With the string conducting, Q1 saturates and its substrate pnp
sends holes into the substrate, which rs4's own ptap1 ring on vss collects.
Electrons enter the substrate only with vdd below vss.

.. list-table::
   :header-rows: 1

   * - Condition
     - Supply current
     - Substrate current of Q1
   * - vdd 1.2 V
     - 9.07 nA
     - 1.19 pA out of the device
   * - 1 mA forced into vdd (vdd 2.91 V)
     - 1 mA
     - 0.208 mA out (20.8 %)
   * - 10 mA forced into vdd (vdd 3.91 V)
     - 10 mA
     - 1.62 mA out (16.2 %)
   * - vdd -1.0 V
     - 0.388 uA
     - 96.9 nA into the device (electrons), the same in Q4

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - G1
     - Latch-up guard lost across our slots. In a row sg13g2_IOPadIn, rs4,
       sg13g2_IOPadVss with rs4 as first drawn, the lower band of both pad
       cells reaches no rail, so the guard around their sg13g2_DCNDiode
       floats and stops collecting the electrons that the diode injects when
       the pad falls below iovss. Those electrons then reach other n regions,
       such as the iovdd NWell of sg13g2_DCPDiode or the collectors of our
       cells. A kit-only row without sg13g2_IOPadIOVdd shows the same, and
       one with it finds the band on iovdd.
     - high
     - The guard strip on iovdd in every cell, tied inside the cell.
     - tests/test_ring_row.py extracts rows of kit pad cells and rs4, plain
       and mirrored, with a filler between, and finds every pad's band on
       iovdd; its kit-only rows with and without sg13g2_IOPadIOVdd are the
       controls. The stick tests refuse a strip without its riser.
   * - G2
     - The core-side strips (y 148.35 on iovdd, 156.85 on vss, 166.85 on vdd)
       and the upper p+ band stay cut across our cells, where a kit-only ring
       has them unbroken. rs4 has no diffusion between y 139 and 180, and a
       kit filler between two of our cells keeps none of those strips tied.
     - low
     - None yet. Each pad cell ties these strips itself and closes its wide
       bands with its own walls, and rs4 injects no carriers while vdd is
       above vss (table above). The gap is a weakness against a kit-only
       ring that no check of ours measures.
     - None built. A row extraction of these strips, like the one of G1, is
       what would show it.

Review of the guard strip
~~~~~~~~~~~~~~~~~~~~~~~~~

The strip changes the plan's template, so one reviewer with only the
requirements, the kit facts above and the change worked cases through it. The
change as first written drew the strip with the kit's ntap1 PCell. The
reviewer assembled rows of our cells with the kit's pad cells and fillers,
plain and mirrored, ran the kit's DRC deck on them (``run_drc.py --mp=2
--no_density``) and the kit's LVS deck with ``--net_only`` on one row, and
extracted the band's net with ``klayout.db.LayoutToNetlist``.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 29 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - The ntap1 PCell also draws nBuLay (x 0.38 to 79.62, y 5.76 to 7.24).
       The kit deck derives its own nBuLay inside wide NWell and finds NBL.b
       (1.5 um) at the joint with sg13g2_IOPadIn, IOPadVss, IOPadIOVss,
       the corner, every filler and another of our cells, and NBL.e beside
       sg13g2_Filler200. rs4 alone is clean, so the cell's own signoff
       cannot see it. With that nBuLay deleted every row was clean.
     - high
     - The strip is drawn from plain Activ, Cont, Metal1 and NWell, as the
       kit draws its band, with the Cont rules read from the kit's tech file.
     - ``make ring`` runs the kit's deck on four rows (rs4 beside
       sg13g2_IOPadIn, IOPadVdd, IOPadVss, IOPadIOVss, IOPadIOVdd,
       Filler200, Filler1000 and Filler10000, beside itself, plain and
       mirrored) and fails on any violation. tests/test_ring.py plants an
       ntap1 over the strip in a copy and expects NBL.b from the deck's
       nbulay table, and finds none without it. The stick tests check that
       no nBuLay lies under the device band.
   * - R2
     - The PCell's device label turns the whole merged band of a row into
       one ntap1 device in the kit's KLayout LVS, whose NWell becomes a net
       of its own that no schematic holds.
     - medium
     - The same plain drawing, which carries no label.
     - layout/rs4.txt (a [[rebuilt]] item) shows no text on NWell. The
       kit's LVS of a row is not run by the library.
   * - R3
     - The device band still started at y 7 while the strip's NWell reaches
       7.62. A vss track touching the strip from above built without error
       and merged with it, because the short check took touching boxes as
       apart, and a ptap1 at y 7 built and failed the kit's NW.c and pSD.c.
     - medium
     - The device band starts at the strip's NWell top (7.62), every device
       outline must lie inside it, and boxes of two nets that touch are a
       short. Spaces to NWell on another net (NW.b1) are left to the kit's
       DRC of each cell.
     - Stick cases guard_touch and device_low, and a track 10 nm from
       another net that builds where a touching one stops.
   * - R4
     - The core-side strips stay cut across our cells.
     - low
     - Recorded as G2 above.
     - None built.

Cases that held in the reviewer's runs: the tie joins the kit band on both
sides in every row tried, our cells abutting each other and mirrored, and
with Filler200 and Filler10000 between; with the nBuLay deleted the kit's DRC
was clean at every joint tried, which covers the NWell width, the 0.62 um
enclosure at the side edges, the ptap1 ring 0.38 um above the strip's NWell
and the Metal1 and Activ spaces to the kit's shapes. The reviewer reasoned,
without a run, that the strip adds no pnpn path, since the merged NWell holds
only n+ near our cells, and that the NWell-to-substrate junction between iovdd
and vss is the one every kit cell already has.

``make ring`` on four rows took 5 min 30 s with ``--cores 2`` (the kit's deck
in 2 parts) and found no violation.

Rail clamps under ESD
---------------------

The rail-entry cell's circuit was settled on the schematic by ``make
esd-study`` (doc/esd_study.md, written by the study). rs4_trig feeds the rs4
string into the base of an array of npn13G2 of Nx=10 (collector vdd, emitter
vss). Ro (rppd) holds the base to vss. The pulse trigger is a sg13_hv_pmos in
accumulation, with its gate on vdd and its source, drain and NWell on the
base, and 16 diodevss_2kv carry a negative zap from vss to vdd with their
guard ring on iovdd. The study ran 27 points (N of 180, 225 and 270, Ro of 5,
10 and 20 kOhm, no trigger or 10 um by 10 um with m of 25 or 36) at the three
corners of signoff/dune_clamp.limits.toml. Four points lie inside every row,
and the chosen one is N = 225, Ro = 10 kOhm and m = 25 (2500 um2, about
9.8 pF at 1.32 V). Its least margin is on v_hold at the fast corner (1.526 V
at 125 C against 1.5 V). The figures below come from the run named in
doc/esd_study.md (commit 059f2a8).

The trigger's gate sees at most the clamp voltage, 2.0 V by the v_peak and
v_tlp rows, on the kit's thick-oxide (3.3 V) PMOS. On a negative zap its gate
is below its body by the diode's drop, under 1 V. Its NWell-to-substrate
junction (vss to base) is not in the MOS model, so the schematic leaves it
out, and the cell's own extracted netlist must add it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 18
     - DC v_t1 cannot meet 2.0 V at -40 C with leak_ua met, because the five
       junctions move about 1.6 V over -40 to 125 C.
     - high
     - The trigger is judged on the TLP pulse (v_peak, max 2.0 V at every
       corner). DC v_t1 keeps its 1.5 V floor.
     - benches/tlp_low.sp and tlp_high.sp (v_peak) and trigger_clamp.sp
       (v_t1), with readers in duneclamp.tlp and tests/test_tlp.py (built).
       The chosen point reads v_peak 1.807, 1.888 and 1.922 V and v_t1
       3.155, 2.598 and 3.225 V at tt, slow and fast. The rows come with the
       rs4_trig layout.
   * - 19
     - The kit clamp reads 7.82 V and 45 devices 2.42 V at 1.33 A (wcs,
       125 C) before metal, and 0.5 ohm of metal adds 0.66 V.
     - high
     - The array is sized by v_tlp with the cell's metal.
     - The study adds 59 mOhm (78.5 mV at 1.33 A) to v_tlp. The chosen point
       reads 1.962 V with it at slow, and 180 devices read 2.0004 V there, so
       180 devices miss. ``make kit-bench`` reads the kit clamp at 7.816,
       8.762 and 6.933 V (tt, slow, fast). The cell's own metal comes with
       the network of the stick generator.
   * - 20
     - No Ro alone meets both v_peak at the fast corner and v_hold at bcs and
       125 C.
     - high
     - A pulse trigger into the base whose turn-on does not rest on Ro, with
       Ro set for v_hold.
     - The study's points without a trigger miss v_peak at fast at every N
       and Ro (2.194 to 2.847 V). With the trigger, Ro of 5 kOhm still
       misses v_peak at fast, and Ro of 20 kOhm misses v_hold at fast
       (1.496 V at 225 devices, 1.489 V at 270), so Ro of 10 kOhm is the
       one value inside both.
   * - 21
     - An amplitude list that starts where 10 mA flows hides a rail held at
       2.068 V with the clamp off.
     - high
     - tlp_low starts at 1.40 V and runs in 50 mV steps to 3.00 V, past the
       highest step that stays off (2.05 V at fast on the test netlist).
       v_peak is taken over every step up to 1.33 A.
     - tlp_low and the v_peak tests of tests/test_tlp.py, where the highest
       voltage is on a step that stays off.
   * - 22
     - dantenna cannot carry -1.33 A, and with diodevss_2kv the guard diode
       carries the current.
     - high
     - diodevss_2kv from vss to vdd with the guard on iovdd, negative TLP
       with iovdd open, and a [[fault]] with the diode cut from vdd that must
       fail v_rev. Magic does not extract IHP ESD devices, so rs4_trig is
       signed off on its own extracted netlist.
     - tlp_neg (built). One diode on the test netlist read v_rev of 2.29 to
       2.77 V (doc/benches.md). With 16 the chosen point reads 0.689, 0.770
       and 0.611 V. The fault and the extracted netlist come with the
       rs4_trig layout (signoff/pending).
   * - 23
     - A 22 V step stops with "timestep too small" under the trapezoidal
       method. gear finishes.
     - medium
     - One set of solver settings for every clamp bench (gear, reltol
       1e-4, itl1 200, itl2 200, itl4 20, fixed maximum step), and a failed
       step fails the run.
     - At the default reltol of 1e-3 the study lost tlp_high at slow on 21
       of 27 points (timestep too small on xq1). At 1e-4 two runs still fail,
       both tlp_high at fast on 180 devices with Ro of 20 kOhm, and
       doc/esd_study.md lists them as failed, not judged. The settings must
       be proved again on the extracted netlist.
   * - 24
     - One TLP step takes about 6 s on an extracted 180-device array, so a
       list of 40 steps runs past ``minutes = 3``.
     - medium
     - TLP split into low, high and negative benches, each with ``minutes``
       from a timed run on the extracted netlist with a margin of two.
     - The split is built. On the schematic (one instance of m = N) a whole
       tlp_low list takes 7 to 9 s. The minutes come with the extracted
       netlist of the layout.

Own extracted netlist of rs4_trig
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts nothing of the kit's esd PCell, and ``signoff extract``
refuses a schematic that holds diodevss_2kv. ``make extracted-own`` therefore
writes the schematic without its diode instances and a signoff configuration
for that schematic under build/extract_own/rs4_trig/, runs ``signoff
extract`` on it (Magic matches the 225 clamp devices, the string, Ro and the
25 trigger PMOS uniquely), and adds one diodevss_2kv instance for every esd
device of the stick file, with the nets that its PAD, VSS and VDD straps
reach (duneclamp.ownextract, tests/test_ownextract.py). The netlist keeps all
of Magic's wiring capacitance. The cell's [[cell]] entry names it as
``extracted``. A diode whose PAD strap is missing makes the join stop, so a
cut diode cannot vanish from the netlist. The metal resistance of the straps,
tracks and risers is added from the stick generator's network (next
section). The NWell-to-substrate junction of the trigger PMOS, which neither
the MOS model nor Magic gives, is still missing.

In the signoff run of the CI on a clean clone at commit cedbe4f, drc, pex,
lef and original pass for
rs4_trig, and leak_ua, v_rev, v_t1, v_hold and i_latch_ua hold on the own
netlist (v_rev 0.833, 0.871 and 0.819 V at tt, slow and fast, higher than
the schematic's 0.689 to 0.770 V). For a cell with its own netlist, signoff
checks the port labels on the netlist of the kit's KLayout LVS deck, which
keeps only nets that reach a device. iovss and bias reach no device in
rs4_trig, so their labels are reported as on no shape, and the two iovdd
rows show as one net because the diodes' guard rings join them. lvs stays in
signoff/pending with a 'tool:' reason, and Magic's unique match of ``make
extracted-own`` stands in for it.

Metal network of rs4_trig
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff extract`` puts no resistance in the wires to an npn13G2, and at
1.33 A every 0.1 ohm between the rails and the array adds 0.13 V. The stick
generator therefore writes the series resistance of the cell's own wiring
(``make gds`` writes build/metal/CELL.sp, doc/stick.md gives the rules), and
``make extracted-own`` joins it into the own extracted netlist
(``duneclamp.ownextract join --metal``):

- Every device line of Magic's netlist whose nets are all nets of the stick
  file is given one drawn device of the same model and nets, in file order.
  Devices of such a group are alike in model, size and nets, so the order
  only says which one sits where in the network. A group whose counts
  differ stops the join.
- Each terminal that a strap reaches is renamed to the network's node for
  that terminal (NET.DEVICE.TERMINAL), and the diodes are added on their
  network nodes. The substrate of the npn13G2 and the bulk of the PMOS stay
  on the plain net, as no strap reaches them.
- Rails keep the port's name. A net with no rail (base, col and the string's
  inner nodes) keeps its name at the first terminal of a device that stays
  outside the network, or else at its first terminal, so Magic's capacitors
  and the other devices meet the network there.
- Metal that no rail or named node reaches is left out, and a device
  terminal that reaches neither stops the join.
- Every node that no device or capacitor names and that has three links or
  fewer is folded into its neighbours exactly (series, star to delta), which
  leaves 1969 resistors. ``signoff run`` reads them as wiring resistors
  (pex in the CI run at commit d83633d: 1974 resistors of wiring, the
  network's 1969 and the five of Magic's that hold open nets at 1e15 ohm)
  and accepts the netlist as an
  extraction of the cell.

The network uses the kit's high interconnect values at every corner
(Metal2 0.103 ohm per square, 20 ohm per Via2 cut), the worst case for the
v_tlp and v_peak rows. A plate is a wire along its length, so the spread
across the plate from a riser to its via blocks is left out.

The first netlist with the network was 8 times slower per TLP step than the
plain one under ngspice's default sparse solver (97.7 s against 12.4 s for
one 65 V step of tlp_high at tt). With ``.options klu`` the same step took
13.8 s on the network and 6.0 s on the plain netlist, with equal results to
four digits, so every clamp bench now names KLU. These were single ngspice
runs of a one-step copy of benches/tlp_high.sp, on the 8-pitch cell and the
uncommitted first network between commits 354178c and 532059c.

Attempts
^^^^^^^^

The path resistance below is ``python -m duneclamp.metal`` on the cell's
network with 1 A shared equally among the 225 or 228 collectors (to the vdd
rail) or emitters (to vss), and among the 16 diodes' PAD (vdd) or VSS
terminals. The TLP figures are ``python -m duneclamp.benchrun`` on the own
netlist with that network. Only the last layout is committed (532059c, whose
benches and netlist made its figures, at a 0.1 ns largest step). The others
were stick files drawn and measured in the work tree between commits 354178c
and 532059c, and the 8-pitch TLP figures were run there too.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 30

   * - Layout
     - Collectors
     - Emitters
     - Diode PAD
     - Diode VSS
     - Result
   * - 8 pitches, 15 by 15 at 23.97 um, 2 um risers (as drawn for issue 12)
     - 0.200
     - 0.207
     - 0.520
     - 0.396
     - One 65 V step of tlp_high at tt reads 2.280 V at 1.254 A against
       1.797 V at 1.264 A without the metal. tlp_neg reads v_rev 1.343,
       1.479 and 1.218 V at tt, slow and fast (limit 1.0 V).
   * - 9 pitches, 15 by 15 at 30 um, risers as wide as the gaps, 16 um
       emitter straps
     - 0.075
     - 0.026
     - 0.520
     - 0.396
     - Not simulated. About 0.13 V at 1.33 A, too much for slow.
   * - 9 pitches as above with a vdd plate under the rails
     - 0.060
     - 0.023
     - 0.520
     - 0.396
     - Not simulated. The rows far from the rails still dominate, and the
       diodes' straps, 3 um wide and up to 117 um long, read 0.9 ohm
       together.
   * - 12 pitches: 12 rows by 19 columns at 32 um (228 devices), vdd plate,
       emitter straps 14 um landing below the plate, the 16 diodes in one
       row at the top of the band with short straps, the trigger under them
     - 0.0397
     - 0.0181
     - 0.070
     - 0.076
     - Drawn and DRC clean. tt: v_tlp 1.878 V, v_peak 1.883 V (high list),
       1.806 V (low list), v_rev 0.918 V. fast: v_tlp 1.748 V, v_peak
       1.925 V, v_rev 0.884 V. slow: v_rev 0.956 V, v_peak 1.710 V (low
       list), and tlp_high stops with "timestep too small" on the first
       array device at 0.48 ns of its first step.

A 9 by 25 array at 30 um with the plate reads 0.033 and 0.010 ohm but
needs 13 to 14 pitches with the diodes in one row. The 12-pitch cell is 960 by 180 um
(172800 um2), against 640 by 180 um before. The array grew from 225 to 228
devices (Rs4TrigParams.N), because 225 has no factor that fits 12 rows.

The kit's deck also holds a recommended rule, npn13G2.bR, of at most 4000
npn13G2 emitters in a chip. rs4_trig holds 228 devices of Nx=10, 2280
emitters, so a chip stays within the recommendation with one rs4_trig and
not with two. ``make ring`` found it: a row with three rs4_trig gave one
npn13G2.bR marker, so the ring's rows now hold rs4_trig once, unflipped,
and its mirrored joint is not checked there. The rule is open in
signoff/pending (review:E1) for the architecture, which plans rs4_trig and
mr4_trig on the same rail.

The CI on a clean clone at commit 86f091f (``bash .ci/run`` on six cores)
ran the 12-pitch cell through signoff. drc, pex, lef, original, rebuilt and
spec pass, with all eight rows of rs4_trig at every corner on the netlist
with its metal (v_tlp 1.878, 1.957 and 1.748 V, v_peak of the high list
1.883, 1.963 and 1.924 V, v_rev 0.917, 0.956 and 0.880 V at tt, slow and
fast), and the [[fault]] rs4_trig_reverse_diode_cut is caught by spec
rs4_trig_v_rev. The fault cuts the diodes from vdd in the stick file and in
both schematic writers alike, with each PAD on an open net, because signoff
refused a netlist whose diodes differed from the schematic's as no
extraction of the cell. lvs of rs4_trig stays open with its 'tool:' reason.

The same 12-pitch cell without the network (``duneclamp.ownextract join``
without ``--metal``, tlp_high through ``python -m duneclamp.benchrun`` at
commit d83633d) reads v_tlp 1.802, 1.882 and 1.671 V and v_peak of the high
list 1.805, 1.886 and 1.928 V at tt, slow and fast. The metal adds 76 mV at
tt and slow and 77 mV at fast at 1.33 A, that is 57 to 58 mOhm, against
0.058 ohm from the sum of the network's collector and emitter path
resistances (0.0397 and 0.0181 ohm). At fast the high list's peak reads
3.6 mV lower with the metal than without it.

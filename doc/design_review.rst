Design review
=============

dune-clamp is a small library of ESD cells for IHP SG13G2, drawn at the pitch
of the kit's sg13g2_io ring, for the 1.2 V core rail and the reference-clock
input of a radar chip. The strings (rs4, mr4, conv4) are leakage references
and trigger strings. The rail-entry cells rs4_trig and mr4_trig feed a string
into the base of a clamp array of npn13G2 of Nx=10, which must carry the
1.33 A peak of a 2 kV HBM zap. The input legs, the shunt bank, the fillers
and the segment complete the plan.

Every finding of the reviews of the plan and of the built cells stands once in
the table below. F1 to F34 keep the numbers of "Design review of the first
plan" and of the reviews that follow it there ("Review of the rail clamps
under ESD", "Review of the second release" and "Review of the timed base
driver"), named first plan, rail clamps, second release and timed base driver
in the From column. F35 and F36 are the two smaller points of the second
release. F37 to F47 are our own findings, from the second review of the plan
(its cases 1 to 5), our review of the change it proposed (change review 1 to
5), the guard band (G1, G2), the review of the guard strip (R1 to R4), the
kit's emitter rule, the third review's look at the leakage runs and a report
on the datasheet. A finding that several reviews raised is one row, and the
From column gives the number it had in each.

A row is open while a cell that its fix applies to lacks the test or run, and
its pending key then names the row of signoff/pending that holds it. "none"
marks a closed row. tests/test_design_review.py reads this table and fails
when an ID is repeated, when a pending key is missing from signoff/pending or
a review row of signoff/pending is missing here, or when a named test, spec
row, [[fault]], make target, file or document section does not exist.

Findings
--------

.. list-table:: Findings
   :header-rows: 1
   :widths: 4 10 28 6 22 22 8

   * - ID
     - From
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
     - Pending key
   * - F1
     - first plan 1
     - mr4 needs 3.97 V for 1 mA at typ (rs4 3.04 V at wcs), because three of
       its stages carry base current only, so no mr4 meets a 3.0 V v_1ma and
       leak_ua together.
     - high
     - v_1ma is a stretch figure of the strings. The rail clamps are judged by
       v_t1 and v_hold.
     - spec ``rs4_v_1ma`` and spec ``mr4_v_1ma``, stretch rows of the trigger
       bench. doc/strings.md, "Voltage at 1 mA".
     - none
   * - F2
     - first plan 2
     - rs4_trig reaches 1 mA only through the clamp's own avalanche and snaps
       back (2.91 V peak, 2.66 V at 1 mA), and a voltage sweep stops at the
       peak with "timestep too small".
     - high
     - A forced-current trigger bench, with v_t1 the peak and v_hold a row of
       its own. Ro is chosen by the design study.
     - spec ``rs4_trig_v_t1`` and spec ``rs4_trig_v_hold`` of the trigger_clamp
       bench, ``tests/test_tlp.py::test_v_t1_is_the_peak_before_snapback``, and
       the Ro points of doc/esd_study.md, "Results".
     - plan:mr4_trig
   * - F3
     - first plan 3
     - The VBIC model has no emitter-base breakdown, so a reversed string draws
       about 10 pA at 3 V and a forced-current run on it has no DC solution.
     - high
     - No check relies on reverse breakdown. Swapped ports are caught by
       signoff's port-order item, because the LEF takes its pin order from the
       stick file.
     - [[fault]] ``rs4_ports_swapped``, which must fail lvs:rs4/port_order.
     - none
   * - F4
     - first plan 4
     - A v_1ma ceiling of 3.0 V lies above the core NMOS BVDSS (2.0 V min, 2.7
       V typ), so passing it says little about protecting the core.
     - medium
     - v_t1 between 1.5 V and 2.7 V, since replaced by the limits of F18.
     - spec ``rs4_trig_v_t1``, spec ``rs4_trig_v_peak_low`` and spec
       ``rs4_trig_v_peak_high``.
     - review:F18
   * - F5
     - first plan 5
     - At hbt_bcs and 125 C the model's avalanche eats nearly all of the 80 mV
       BVCEO headroom. One open-base npn13G2 draws 0.68 uA at 1.32 V, 570 times
       its current without avalanche.
     - medium
     - Headroom is stated at bcs and 125 C, the datasheet prints the avalanche
       share, and the analytic model is compared only where avalanche adds
       under 5 %.
     - ``make avalanche`` (0.04 % for rs4),
       ``tests/test_avalanche.py::test_rs4_share`` and
       ``tests/test_avalanche.py::test_open_base``. doc/strings.md, "Avalanche
       share of rs4".
     - none
   * - F6
     - first plan 6
     - A triggered clamp has a second, conducting DC state (rs4_trig draws 85.8
       mA at 1.8 V, bcs, 125 C), and an operating-point sweep can land on it.
     - medium
     - v_hold row, min 1.5 V at 125 C. Sweep points above 1 mA are reported as
       "clamp on".
     - spec ``rs4_trig_v_hold`` and ``tests/test_sweep.py::test_clamp_on``.
       doc/rail_clamp.md, "Conducting state in the sweep".
     - none
   * - F7
     - first plan 7
     - Leakage read 10 us after a 10 us ramp is 1.6 times (rs4) and 2.0 times
       (mr4) the DC value, and the kit's RC clamp transient with a 100 ns step
       did not finish in 150 s.
     - medium
     - Our cells' leakage is read at the DC operating point. Only the kit's RC
       clamp is ramped, with a fixed 1 us step and a 1 ms hold, outside
       signoff, since no signoff row judges the kit cell.
     - spec ``rs4_leak_ua``, spec ``mr4_leak_ua`` and spec ``rs4_trig_leak_ua``
       at the DC operating point, and ``make kit-bench`` (doc/kit_clamp.md,
       "Benches").
     - none
   * - F8
     - first plan 8
     - A leg with its pad and core pins on one metal net fails LVS ("the ports
       pad and core are shorted"), and the kit has no metal resistor to part
       them.
     - high
     - One pad pin with two LEF ports.
     - lvs of leg_p and leg_n in their signoff run, which comes with the cells.
     - plan:leg_p, plan:leg_n
   * - F9
     - first plan 9
     - At 1 GHz the pad capacitance is mostly the diode model's series
       resistance (a kit-sized leg reads 61 fF, against 107 fF at 1 MHz), so a
       5 % cross-check at 1 GHz fails by a factor of 1.78.
     - medium
     - Pin capacitance is taken at 10 MHz and by charge over swing. 1 GHz is a
       stretch figure.
     - ``tests/test_liberty.py::test_cross_check_ac`` holds mr4 vdd within 5 %,
       and ``tests/test_liberty.py::test_cross_check_ac_rs4`` stays a listed
       miss (doc/liberty.md, "Cross-check"). The pad rows come with the legs'
       cap bench.
     - review:F9, plan:cap
   * - F10
     - first plan 10
     - A 2 um side keep-out breaks NW.b1 beside any sg13g2_io cell, whose NWell
       reaches 0.62 um past its edge, and a cell checked alone never shows it.
     - medium
     - Keep-out of 2.5 um below Metal3, and the segment is flanked by kit
       sg13g2_Filler1000 cells.
     - ``make ring`` runs the kit's DRC deck on rows of our cells between the
       kit's pad cells and fillers (doc/guard_band.md, "Rows of make ring").
     - none
   * - F11
     - first plan 11
     - A 1 um spacer fails DRC, because its TopMetal1 and TopMetal2 rails are
       narrower than 1.64 um and 2.0 um.
     - medium
     - The narrowest spacer is 2 um.
     - signoff drc of space2, which comes with the fillers.
     - plan:fillers
   * - F12
     - first plan 12
     - Leakage of rs4 and mr4 falls with R from 500 Ohm to 1 MOhm at every
       corner, so a 2k to 40k sweep ends at its edge, and solver noise makes a
       false minimum of the flat mr4 curve.
     - medium
     - The finder reports "at edge" and "flat", sweeps reach 10 MOhm, and R is
       chosen from the sweep.
     - ``tests/test_finder.py::test_solver_noise_is_flat``,
       ``tests/test_finder.py::test_least_at_either_end_is_at_edge`` and
       ``tests/test_finder.py::test_unequal_sweeps_in_any_order_agree``.
       doc/strings.md, "Leakage against R".
     - none
   * - F13
     - first plan 13
     - The first plan's clamp (m=8, Nx=10) is valid to 240 mA, 18 % of the 1.33
       A peak of a 2 kV HBM zap, and ngspice finds no solution at 1.33 A.
     - high
     - 2 kV HBM target, with a clamp array of at least 45 npn13G2 of Nx=10,
       sized by F19.
     - spec ``rs4_trig_v_tlp`` and the sizing line of doc/datasheet.md, "HBM
       rating". lvs of rs4_trig is held open with a 'tool:' reason.
     - dune_clamp:lvs:rs4_trig, plan:mr4_trig
   * - F14
     - first plan 14
     - Equations (10) to (14) as printed feed each stage's base with the
       previous collector current, which gave 4.14 uA against 7.07 uA at the
       review's betas, and a window of 1.5 would hide a factor of 2.
     - medium
     - Corrected recursion IE(n) = (1 + beta(n)) IE(n-1), with beta at each
       stage's own current, and a tolerance of 1.2.
     - ``tests/test_model.py::test_rs4_against_ngspice``,
       ``tests/test_model.py::test_mr4_against_ngspice`` and
       ``tests/test_model.py::test_review_recursion``. The printed form's case
       stays a listed miss,
       ``tests/test_model.py::test_printed_form_misses_ngspice`` (doc/model.md,
       "Test point").
     - none
   * - F15
     - first plan 15
     - The CI budget was taken from DRC time (32 s a cell on two cores), which
       is not the bottleneck, and left out benches that can stall for signoff's
       default of 30 minutes.
     - medium
     - Every bench has minutes from a timed run, with fixed steps and
       count-bounded runs, and each issue's closing note gives the CI time on
       two cores.
     - The bench minutes of ``signoff/dune_clamp.limits.toml``, timed at commit
       91aa265.
     - none
   * - F16
     - first plan 16
     - conv4 is held to leak_ua but leaks 37.5 uA at typ, 1.32 V and 125 C, and
       it has no shunt to size.
     - low
     - conv4 is binding at 25 C only and stretch at 75 and 125 C.
     - conv4's leak rows, which come with the cell.
     - plan:conv4
   * - F17
     - first plan 17
     - A direction row (forward current at +2 V at least 100 times that at -2
       V) fails every correct cell, because a negative vdd forward-biases the
       collector-substrate junctions.
     - medium
     - No direction row. Reverse conduction is reported by the reverse bench,
       and F22 shows that this path alone does not carry a negative zap.
     - benches/reverse.sp, reported only, which is not built.
     - plan:reverse
   * - F18
     - rail clamps 18, second review case 4, change review 1
     - The plan's 2.7 V ceiling of v_t1 is the typical BVDSS, and no DC string
       trigger meets 2.0 V at wcs and -40 C with leak_ua met (best 2.375 V),
       because five junctions move about 1.6 V over temperature.
     - high
     - The trigger is judged on the TLP pulse (v_peak max 2.0 V at every
       corner), and DC v_t1 keeps its 1.5 V floor.
     - spec ``rs4_trig_v_peak_low``, spec ``rs4_trig_v_peak_high`` and spec
       ``rs4_trig_v_t1``. doc/rail_clamp.md, "Trigger window".
     - review:F18
   * - F19
     - rail clamps 19, second review case 1, change review 2
     - No row looked at 1.33 A, where 45 devices read 2.42 V at wcs and 125 C
       before metal (the kit's clamp 7.82 V), and 0.5 ohm of metal adds 0.66 V.
     - high
     - The array is sized by v_tlp (max 2.0 V at 1.33 A) on the cell's own
       netlist with its metal, which gave 228 devices on 12 pitches.
     - spec ``rs4_trig_v_tlp`` on the own extracted netlist with its metal
       (doc/extraction.md, "Metal network of rs4_trig"). doc/rail_clamp.md,
       "Array size at 1.33 A".
     - review:F19
   * - F20
     - rail clamps 20
     - No Ro meets both rows, since at 180 devices v_peak at fast needs about
       45 kOhm or more and v_hold at bcs and 125 C needs 20 kOhm or less.
     - high
     - A pulse trigger into the clamp base whose turn-on does not rest on Ro,
       with Ro set for v_hold.
     - ``make esd-study`` (doc/rail_clamp.md, "Chosen point of the design
       study"), spec ``rs4_trig_v_peak_high`` and spec ``rs4_trig_v_hold``.
     - plan:mr4_trig
   * - F21
     - rail clamps 21
     - An amplitude list that starts at the first step drawing 10 mA hides a
       rail held at 2.068 V with the clamp off (180 devices, Ro 30k, fast).
     - high
     - tlp_low starts at 1.40 V and runs in 50 mV steps to 3.00 V, and v_peak
       is taken over every step.
     - spec ``rs4_trig_v_peak_low``, ``tests/test_tlp.py::test_low_list`` and
       ``tests/test_tlp.py::test_v_peak_first_or_last``.
     - none
   * - F22
     - rail clamps 22, second review case 2, change review 4
     - Without a diode, 1.33 A out of vdd takes the rail to -5.02 V. dantenna
       cannot carry it, and a diodevss_2kv with its guard on vdd carries it in
       the guard ring, so a cut pad junction leaves the figure unchanged.
     - high
     - 16 diodevss_2kv from vss to vdd with the guard on iovdd, negative TLP
       with iovdd open, and v_rev max 1.0 V.
     - spec ``rs4_trig_v_rev`` and [[fault]] ``rs4_trig_reverse_diode_cut``.
       doc/rail_clamp.md, "Vdd pulled below vss".
     - review:F22
   * - F23
     - rail clamps 23
     - The 22 V step stops with "timestep too small" at 180 devices (slow, Ro
       50k to 100k) under the trapezoidal method, where gear finishes.
     - medium
     - One set of solver settings for every clamp bench (gear, reltol 1e-4,
       KLU), and a failed step fails the run.
     - ``tests/test_tlp.py::test_decks_share_solver_settings`` and
       ``tests/test_tlp.py::test_step_cut_short``, and rs4_trig's rows at every
       corner on its own netlist (doc/extraction.md, "Attempts").
     - none
   * - F24
     - rail clamps 24
     - One TLP step takes about 6 s on an extracted 180-device array, so a list
       of 40 steps runs past minutes = 3.
     - medium
     - TLP split into low, high and negative benches, each with minutes from a
       timed run with a margin of two.
     - The tlp_low, tlp_high and tlp_neg benches of
       ``signoff/dune_clamp.limits.toml``, timed by
       ``python -m duneclamp.benchrun`` at commit 91aa265.
     - none
   * - F25
     - second release 25
     - The TLP benches take the ring rails as ideal. At about 0.059 ohm a pitch
       a rail, a zap entering at rs4_trig's edges read 2.18 V and 2.80 V at
       slow in a 19-column model.
     - high
     - Timed base driver, ring rails in the metal network, v_tlp and v_peak
       from both cell edges, and a segment row v_tap.
     - Rows from both edges and segment v_tap, not built.
     - review:F25
   * - F26
     - second release 26
     - The 10 MHz cross-check of a clamp's pin capacitance cannot pass, because
       Ro and the trigger put a pole near 160 kHz (rs4_trig vdd 12.6 pF by
       charge, 5.78 pF at 10 MHz).
     - medium
     - Cross-check against the 10 kHz C(V) averaged over 0 to vdd, with the
       window at the end of the ramp and the DC current taken out.
     - Liberty cross-check of the rail-entry cells, not built. rs4_trig has no
       Liberty.
     - review:F26
   * - F27
     - second release 27
     - A leg figure at 1.33 A shows only the diode models' series resistance
       (two dpantenna and two dantenna of the kit's size read 1497 V).
     - medium
     - No leg figure at ESD currents, perimeter parity with the kit, and the
       segment judges the rails from the legs' taps.
     - Datasheet statement and segment v_tap, which come with the legs and the
       segment.
     - review:F27
   * - F28
     - second release 28
     - make ring puts every row in one top cell and npn13G2.bR counts emitters
       over it, so a row with mr4_trig beside the rs4_trig row gives 4632
       emitters and a marker.
     - medium
     - Each row that holds a rail-entry cell gets its own top cell and DRC run.
     - make ring, with ``tests/test_ring.py::test_rail_entry_rows_run_alone``,
       ``tests/test_ring.py::test_row_with_two_rail_entry_cells_is_refused``
       and ``tests/test_ring.py::test_every_top_cell_stays_under_the_limit``.
       Rows of mr4_trig come with that cell (plan:mr4_trig).
     - none
   * - F29
     - second release 29
     - The CI order put the second configuration "from conv4 on", so mr4_trig's
       rows and fault ran in neither configuration.
     - medium
     - The second configuration starts at mr4_trig.
     - make test running both configurations, not built.
     - review:F29
   * - F30
     - second release 30
     - v_rev is the mean over 70 to 90 ns. At fast it reads 0.880 V while the
       top string device's reverse voltage peaks at 1.046 V at the end of the
       edge, above the 1.0 V limit.
     - high
     - v_rev is the largest value at any time of the negative steps up to -1.33
       A, as v_peak is for the positive ones.
     - The tlp_neg row and a test against a hand case, not built. The reader
       still takes the window mean.
     - review:F30
   * - F31
     - second release 31
     - In a 2 kV HBM zap the clamp lets go below about 10 mA and the rail rests
       at 2.7 to 2.9 V for over 1 us, and the highest vdd while 10 mA flows is
       2.091 V at fast.
     - medium
     - HBM bench at plus and minus 2 kV, reported beside the kit's clamp, and
       the datasheet states the tail.
     - hbm bench with stretch rows, not built.
     - review:F31
   * - F32
     - timed base driver 32
     - The probe decks set option temp before reset, which discards it, so
       every corner ran at 27 C and the driver's off current read 2.9 nA where
       283 nA is right (tt, 125 C).
     - high
     - Every study and bench run checks ngspice's TEMP line against the
       temperature asked for, with a planted case.
     - ``tests/test_ngspice.py::test_temperature_just_off`` plants runs just
       off the asked temperature in duneclamp.ngspice, the one runner of the
       sweep, the benches, the study and the kit bench.
     - none
   * - F33
     - timed base driver 33
     - With the rs4 string and the diodes the driven cell draws 1.418 uA at
       fast, 125 C and 1.32 V, over the 1 uA limit, because the driver's off
       current flows into Ro.
     - high
     - The study trades the driver's oxide and size, the string's shunt and the
       array size at every corner, and names the point or the row that no point
       meets.
     - Study grid and leak_ua row of the driven cell, not built.
     - review:F33
   * - F34
     - timed base driver 34
     - At slow the driven clamp's 1.285 V leaves about 0.7 V, some 4.5 pitches
       of ring rail at 0.157 V a pitch, so a cell of 6 or 7 pitches with its
       array at one end would fail at its far edge.
     - medium
     - Each cell edge and each leg's tap within about 4 pitches of the array,
       v_tlp from both edges, and segment v_tap.
     - Rows from both edges and segment v_tap, not built.
     - review:F34
   * - F35
     - second release, first smaller point
     - The trigger's gates sit on vdd, so a fault that floats them leaves an
       operating point that ngspice finds only through its transient fallback.
     - low
     - The driver-cut fault cuts the base side instead.
     - The driver-cut [[fault]], which comes with the timed base driver.
     - review:F35
   * - F36
     - second release, second smaller point
     - The library-level c_match_ff reads zero by construction, because leg_n
       is leg_p mirrored, so it catches a one-sided edit only.
     - low
     - The segment's c_match_ff row is the measure of the match.
     - Segment row c_match_ff and its planted fault, which come with the
       segment.
     - plan:segment, plan:segment_fault
   * - F37
     - second review case 3
     - The lowest voltage after the peak lies between 12.7 mA and 228 mA, past
       the 10 mA end of the plan's sweep, so a sweep to 10 mA reads v_hold up
       to 0.27 V high.
     - high
     - The trigger bench sweeps 1 uA to 1.33 A in 201 points, and the run fails
       when the lowest point after the peak is the last.
     - spec ``rs4_trig_v_hold`` and
       ``tests/test_tlp.py::test_lowest_point_last``. doc/rail_clamp.md,
       "Forced-current sweep".
     - review:F37
   * - F38
     - second review case 5, change review 5
     - Every kit cell cuts the bias track, so an mr4, mr4_trig or rbank between
       kit pads has a floating bias, and a segment with mr4_trig beside its
       spacer cannot show it.
     - medium
     - A spacer that ties bias to vdd on every run of bias track that holds
       mr4, mr4_trig or rbank, with runs found from touching bias boxes.
     - Planted segment faults (a kit filler between mr4_trig and its spacer, an
       rbank run with no spacer), which come with the spacers and the segment.
     - review:F38
   * - F39
     - change review 3
     - signoff pex with parasitics = "rc" puts no resistance in any wire to an
       npn13G2, so a 1.33 A row on that netlist reads the bare array.
     - high
     - The 1.33 A row is read on the project's own extracted netlist, with the
       stick generator's metal network joined into it.
     - ``make extracted-own``,
       ``tests/test_metal.py::test_strap_resistance_by_hand`` and
       ``tests/test_ownextract_metal.py::test_devices_behind_the_metal_network``.
       The [[fault]] that narrows a collector strap is not built.
     - review:F39
   * - F40
     - guard band G1
     - Our cells cut the lower guard band of the kit's pad cells, so in a row
       sg13g2_IOPadIn, rs4, sg13g2_IOPadVss the guard around their
       sg13g2_DCNDiode floats.
     - high
     - A guard strip on iovdd in every cell, tied inside the cell.
     - ``tests/test_ring_row.py::test_pad_band_reaches_rails`` and
       ``tests/test_stick.py::test_untied_guard_stops``. doc/guard_band.md,
       "Guard band of the ring".
     - none
   * - F41
     - guard band G2, guard strip review R4
     - The core-side strips and the upper p+ band of the kit's pad cells stay
       cut across our cells, where a kit-only ring has them unbroken.
     - low
     - None yet. Each pad cell ties these strips itself, and rs4 injects no
       carriers while vdd is above vss.
     - No check measures the gap (doc/guard_band.md, "Strips that stay cut").
     - review:F41
   * - F42
     - guard strip review R1
     - The first strip's ntap1 PCell also draws nBuLay, and the kit's deck
       finds NBL.b at the joints with the kit's pad cells and fillers, which
       the cell's own DRC cannot see.
     - high
     - The strip is drawn from plain Activ, Cont, Metal1 and NWell, as the kit
       draws its band.
     - ``make ring``, ``tests/test_ring.py::test_nbulay_at_the_joint`` and
       ``tests/test_stick.py::test_guard_strip_is_drawn``. doc/guard_band.md,
       "Review of the guard strip".
     - none
   * - F43
     - guard strip review R2
     - The PCell's device label turns the merged band of a row into one ntap1
       device in the kit's LVS, whose NWell becomes a net that no schematic
       holds.
     - medium
     - The same plain drawing, which carries no label.
     - ``layout/rs4.txt``, compared by signoff's rebuilt check, holds no text
       on NWell. The kit's LVS of a row is not run.
     - none
   * - F44
     - guard strip review R3
     - The device band started at y 7, below the strip's NWell top at 7.62, so
       a vss track touching the strip merged with it and a ptap1 at y 7 failed
       NW.c and pSD.c.
     - medium
     - The device band starts at 7.62, every device outline must lie inside it,
       and touching boxes of two nets are a short.
     - ``tests/test_stick.py::test_bad_stick_stops_with_file_and_line`` (cases
       guard_touch and device_low) and
       ``tests/test_stick.py::test_touching_nets_are_a_short``.
     - none
   * - F45
     - kit rule, found by make ring
     - The kit's recommended rule npn13G2.bR allows 4000 npn13G2 emitters in a
       chip. rs4_trig holds 2280, so one fits and two do not, while the plan
       puts rs4_trig and mr4_trig on the same rail.
     - medium
     - None yet for the architecture. make ring gives each row with a
       rail-entry cell its own top cell and refuses a top cell over the limit.
     - doc/guard_band.md, "Rows of make ring".
     - review:F45
   * - F46
     - third review 3, found by the sweep
     - ngspice's first Newton attempt from the junction start voltages put NaN
       on every node of rs4 at R = 48.77 kOhm, slow and 75 C, and no stepping
       recovered, so the model's default range failed at one point.
     - medium
     - The sweep asks for noopiter and starts the operating point at gmin
       stepping, which reaches the dc ramp's current there and moves every
       other point by at most 4.5e-5.
     - ``tests/test_sweep.py::test_nan_start_point`` and
       ``tests/test_commands.py::test_model_as_typed``. doc/sweep.md, "Solver
       settings".
     - none
   * - F47
     - datasheet report
     - The datasheet gave rs4_trig's pulse rows as met and rated it 2 kV HBM,
       from a netlist with the ring rails ideal.
     - high
     - The rows name that condition, and the rating is withdrawn.
     - ``tests/test_datasheet.py::test_no_hbm_rating_while_the_cell_edges_miss``
     - none

Studies
-------

The runs behind the findings are kept with their figures and commands in
pages by subject.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Page
     - Holds
   * - doc/strings.md
     - The rs4 shunt length, the mr4 bias resistors, leakage against R, v_1ma
       and the avalanche share of rs4.
   * - doc/rail_clamp.md
     - The rail-entry cell, the chosen point of the design study, the
       conducting state in the sweep, and the second review of the plan and
       our review of its change with their decks in benches/review/.
   * - doc/extraction.md
     - The own extracted netlist of rs4_trig, its metal network and the
       layouts tried.
   * - doc/guard_band.md
     - The guard strip, the strips that stay cut, the review of the guard
       strip and the rows of make ring.

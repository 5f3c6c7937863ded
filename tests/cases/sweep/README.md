# Recorded sweep runs

Each folder holds the deck, the ngspice output (ngspice.log of the run folder,
kept here as ngspice.out) and the printed current of one run.

clamp_on is the point at R = 2 kOhm and the fast corner of

    python -m duneclamp.sweep rs4_trig --r 2k:40k --temp 125 --corner fast,bcs/typ --vdd 1.8 --jobs 3

from build/sweep/rs4_trig/bcs_bcs_t125_r2000. ngspice drew 3.23 A from vdd.

no_convergence is the point at R = 8.944 kOhm and the fast corner of the same
sweep, run again by hand with `gminsteps=10 srcsteps=10` on the deck's
.options line in place of the sweep's adaptive stepping. Gmin stepping, source
stepping and the transient op all failed, and leak.txt stayed empty.

mr4_extracted.spice is build/extracted/mr4.spice from
`signoff extract signoff/dune_clamp.toml` with its wiring capacitors left out.

In both decks the kit's path is written as $PDK_ROOT and the included netlist
by its file name alone, in place of the absolute paths of the run folder, so
the decks record what ran without naming this machine's folders. The tests
read ngspice.out and leak.txt only.

# ngspice warnings

The leakage runs (`python -m duneclamp.sweep`, `python -m duneclamp.model`, `python -m duneclamp.npnop`) use the kit's npn13G2 as its card stands, with self-heating on. ngspice 45 then prints one message that looks like a failure but changes no figure. This note gives its source, the runs behind that statement and what we keep.

## The NaN message of npn13G2

A run that solves an operating point with an npn13G2 prints this once. Every sweep run that we made at 75 and 125 C printed it, most at 25 C did, and none at -40 C did.

```
The temperature limiting function received NaN.
Please check your power dissipation and improve your heat sink Rth!
    This message will be shown only once.
```

The message comes from ngspice's temperature step limiter (DEVlimitlog in the device support code). The VBIC load calls it on every Newton iteration for each instance whose thermal resistance is above zero, to damp the step of the instance's thermal node. When the new or the old temperature rise is NaN it prints the message, sets that step to 0 and goes on. A static flag holds it to one message for each ngspice process, so later NaNs in the same process pass silently and the count of messages says nothing about the count of events.

npn13G2 is the kit's VBIC card (level 9) in the HBT library. Its subcircuit sets `selft=1`, and the card's `rth = 1*selft*3.26E+03*(4/Nx)**0.9`, which is 11.35 kK/W at Nx = 1. `selft=0` on an instance sets rth to 0, which removes the thermal node.

### Device and analysis

| run | what it shows |
|---|---|
| `nan_device.sp` at 125 C | one npn13G2 with every terminal at 0 V prints the message, so no bias and no other device is needed |
| `nan_device.sp` with `heat=0` | no message |
| `nan_device.sp` at 25 C, 20 C and -40 C | message at 25 C, none at 20 C and -40 C |
| `nan_device.sp` as committed | `itl1=1` with gmin and source stepping off still prints it, ahead of ngspice's fallback transient op, so the limiter met the NaN in the load that reads the first linear solution, which was made from the junction start voltages of the op (VBE at its critical voltage) |
| `nan_other_devices.sp` | rhigh, rppd, sg13_hv_pmos and diodevss_2kv of rs4_trig without its npn13G2 give no message at 125 C |
| `nan_leak.sp` with `heat=0` | rs4 and mr4 with every npn13G2 at `selft=0` and rhigh unchanged give no message |
| `nan_leak_ramp.sp` | a transient from 0 V with `uic` solves no operating point and gives no message |

The message therefore comes from npn13G2's self-heating in the first Newton steps of an operating point: the `op` of the sweep, the model and the leak benches, and the first point of each `dc` sweep of benches/npn_op.sp. A transient that starts from an operating point prints it in that operating point. It also depends on rth in no simple way. In the device deck at 125 C with the npn13G2 subcircuit copied and its rth set by hand, it was absent at 10 and 150 K/W and present at 20, 50, 100, 200, 300 and 3000 K/W. KLU in place of Sparse prints it as well. We did not trace which term of the first solve turns non-finite.

In the sweep the message stands beside dynamic gmin stepping. The stepping is not caused by it. `nan_leak.sp` with `heat=0` still leaves the first Newton attempt and finishes by gmin stepping, and so do the sweep's own decks of rs4 (typ and bcs) and mr4 (typ) with self-heating off. Sweep runs at -40 C print neither.

## Effect on the figures

The figures below are the current from the 1.32 V supply at 125 C, rs4 at R = 10 kOhm and mr4 at R = 20 kOhm, with the strings drawn as the sweep writes them. Three runs are set beside each other:

- op with the card as it stands (`nan_leak.sp`), the sweep's own path, which prints the message;
- the same point reached by a supply ramp from 0 V over 1 us, held for 10 ms with Gear integration (`nan_leak_ramp.sp`), which prints no message;
- op with `selft=0` on every npn13G2 (`heat=0`).

| cell | corner | op, card as is | ramp, card as is | op, self-heating off | off against as is |
|---|---|---|---|---|---|
| rs4 | typ | 13.97 uA | 13.97 uA | 13.96 uA | -0.074 % |
| rs4 | bcs | 23.56 uA | 23.56 uA | 23.54 uA | -0.099 % |
| mr4 | typ | 99.56 nA | 99.56 nA | 99.56 nA | -0.0017 % |
| mr4 | bcs | 151.3 nA | 151.3 nA | 151.3 nA | -0.0026 % |

The op and the ramp agree to within 2 parts per million at every point (rs4 within 0.1 ppm), so the path through the NaN lands on the same solution. The difference with self-heating off is real self-heating and not the NaN. In rs4, Q4 takes nearly all of the power (its collector sits at 1.19 V) and its thermal node settles 0.189 K (typ) and 0.310 K (bcs) above ambient, which both the op and the ramp give to 4 digits. mr4's Q4 rises by under 1.1 mK.

The sweep's own runs give the same figures to 4 digits: rs4 13.97 and 23.56 uA, mr4 99.56 and 151.3 nA. The sweep's decks of those points with a copy of the HBT card whose subcircuits default to `selft=0` give 13.96 and 23.54 uA and 99.56 and 151.3 nA, as `heat=0` does. Note that a copy of cornerHBT.lib with its relative `.include` still loaded the kit's sg13g2_hbt_mod.lib, even with the edited copy beside it. The kit's .spiceinit puts the kit's model folder on ngspice's sourcepath, and the include resolved there. The copy took effect only after its `.include` lines named the edited file by absolute path.

benches/npn_op.sp runs six `dc` sweeps in one process, so the message appears once and later NaNs are not reset. Running each temperature in a process of its own gives forward and reverse tables at 25, 75 and 125 C that equal those of the single process in every printed digit (501 rows each, 7 digits).

## Decision

The message changes no figure beyond the solver's tolerance, so the decks keep the kit's card as it stands. Turning self-heating off would remove the message but move rs4 by up to 0.1 %, away from the kit's model. duneclamp/avalanche.py already accepts the three lines of the message as known lines of a leakage run.

One point did not survive the first Newton attempt. In the model's default range, rs4 at R = 48.77 kOhm, the slow corner and 75 C came out of it with NaN on every node, and neither gmin nor source stepping nor the transient op recovered, so the run failed. The sweep therefore asks for `noopiter`, which starts the operating point at gmin stepping. That point then solves to the current that a dc ramp of the supply from 0 V reaches (tests/test_sweep.py::test_nan_start_point), and every other point of the sweep moves by at most 4.5e-5 of its current (doc/sweep.md, "Solver settings"). The message is still printed, since gmin stepping starts from the same junction voltages.

## Runs

The sweep and npn-op runs were made at commit 5331761 and the deck runs at commit 75b8934, with ngspice 45 and the kit on this machine. The check of each log's TEMP line against the temperature of its deck was added to the block below afterwards, and the block was run again at commit d404617: every log ran at its temperature, and the message counts and leak figures were those of the table above.

```
.venv/bin/python -m duneclamp.sweep rs4 --r 10k:20k --points 2 --temp 125 --corner typ,fast --jobs 2 -o build/nanprobe
.venv/bin/python -m duneclamp.sweep mr4 --r 20k:40k --points 2 --temp 125 --corner typ,fast --jobs 2 -o build/nanprobe
.venv/bin/python -m duneclamp.sweep rs4 --r 2k:40k --points 2 --temp=-40,25,75 --corner typ,slow --jobs 3 -o build/nanprobe/temps
.venv/bin/python -m duneclamp.sweep mr4 --r 2k:40k --points 2 --temp=-40,25,75 --corner typ,slow --jobs 3 -o build/nanprobe/temps
.venv/bin/python -m duneclamp.npnop --corners typ -o build/nanprobe/npnop
```

benches/leak.sp prints the message as well, run with the typ HBT and resistor sections, cells/rs4.spice, cells/mr4.spice, `.param vdd=1.32` and `.temp 125` put after its title line. The per-temperature npn-op runs are the deck of the last command with `set temperatures = ( T )`, each run with `ngspice -b` in a folder of its own beside the kit's .spiceinit. The decks of benches/review run from a clean folder and write only their logs:

```
repo=$PWD; run=$(mktemp -d); cd $run
cp $repo/benches/review/nan_*.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
export PDK=ihp-sg13g2
for temp in 125 25 20 -40; do for heat in 1 0; do
  sed "s/^\.temp 125/.temp $temp/; s/^\.param heat=1/.param heat=$heat/" nan_device.sp > run.sp
  ngspice -b run.sp > device-t$temp-heat$heat.log 2>&1
done; done
for deck in nan_leak nan_leak_ramp; do for corner in typ bcs; do for heat in 1 0; do
  sed "s/hbt_typ/hbt_$corner/; s/res_typ/res_$corner/; s/^\.param heat=1/.param heat=$heat/" $deck.sp > run.sp
  ngspice -b run.sp > $deck-$corner-heat$heat.log 2>&1
done; done; done
ngspice -b nan_other_devices.sp > other-devices.log 2>&1
for log in *.log; do
  want=$(echo $log | sed -n 's/^device-t\(-*[0-9]*\)-.*/\1/p'); want=${want:-125}
  grep "Doing analysis at TEMP" $log | grep -qv "TEMP = $want.000000" && echo "$log: not at $want C"
  grep -q "Doing analysis at TEMP = $want.000000" $log || echo "$log: no TEMP line at $want C"
done
grep -c "received NaN" *.log
grep "_leak = " nan_leak*.log
```

With `heat=1` the device deck's op is meant to fail after its one iteration, and its log lists the thermal node `xq.t` as nan. With `heat=0` the same op succeeds.

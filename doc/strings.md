# Strings rs4 and mr4

rs4 and mr4 are the library's leakage references and trigger strings. Each holds four npn13G2 base-emitter junctions in series from vdd to vss, so the parasitic transistors described in "ESD-Protection Design With Extra Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process" (sections III and IV) are simulated as real devices with the kit's VBIC model. The two cells differ in where the collectors go and in the resistors that feed them. Their leakage is judged by signoff's leak bench (rs4_leak_ua and mr4_leak_ua, max 1 uA at 25, 75 and 125 C and vdd = 1.32 V at every corner).

## Shunt of rs4

rs4 has every collector on net `col` and a shunt of four rhigh resistors (w 0.5 um, l 101.47 um each, about 1.2 MOhm) from `col` to vdd. The shunt length was chosen from ngspice operating points of the rs4 schematic at hbt_bcs and res_bcs, 125 C and vdd = 1.32 V, where the leakage is highest (`benches/review/rs4_shunt_length.sp`, run with `ngspice -b rs4_shunt_length.sp`).

| Segment length | Leakage |
|---|---|
| 4 by 25 um | 2.05 uA |
| 4 by 50 um | 1.17 uA |
| 4 by 100 um | 0.661 uA |
| 4 by 101.47 um (drawn) | 0.653 uA |

The kit's model reads the drawn shunt as 1.32 MOhm at typ and 25 C, about 10 % above the 1.2 MOhm that the generator sizes it for, because the model card applies the width offset a second time.

## Bias resistors of mr4

mr4 is the modified string of section IV.A (Fig. 9). Q1's collector (`c1`) is fed from the bias port through Ra, the shared collector of Q2 and Q3 (`c2`) from `c1` through Rb, and Q4's collector sits on its emitter. It is the first cell with a device on the bias track. Ra and Rb are 600 kOhm each, two rhigh segments of w 0.5 um and l 101.47 um, so mr4 draws the same four segments as the rs4 shunt.

R was chosen from ngspice operating points of the mr4 schematic at 1.32 V and 125 C with bias on vdd (`benches/review/mr4_bias_r.sp`, one rhigh segment a resistor, R the nominal value from the sheet figure of cellparams). The bcs and wcs runs change both .lib lines. Leakage in nA:

| R (kOhm) | typ | bcs | wcs |
|---|---|---|---|
| 2.0 | 100.5 | 153.6 | 60.3 |
| 13.3 | 99.9 | 152.1 | 60.1 |
| 88.1 | 96.0 | 143.6 | 58.9 |
| 227 | 89.6 | 130.8 | 56.7 |
| 585 | 77.0 | 108.8 | 51.5 |
| 939 | 68.2 | 94.9 | 47.1 |
| 2418 | 48.0 | 65.0 | 35.1 |
| 10000 | 20.9 | 27.1 | 16.5 |

Leakage falls with R at every corner (design review F12), and every point meets leak_ua (1 uA) by a factor of six or more. From 2 kOhm to 585 kOhm it falls by 23 % at typ and 29 % at bcs. Each further doubling takes about 12 % more and needs four more segments of the same length. The drawn cell reads 76.6 nA at tt and 108 nA at the fast corner (hbt and res bcs) at 125 C and 1.32 V in the signoff run of the mr4 change.

## Leakage against R

The R sweep of both strings has no optimum inside the range of the plan. `python -m duneclamp.sweep` of rs4 and mr4 from 2 kOhm to 10 MOhm in 13 points at 75 and 125 C, typ and slow, 1.32 V, gives "at edge" at 10 MOhm on all eight curves, and so does the same sweep at 1.8 V. rs4 at typ and 125 C falls from 26.3 uA to 131 nA, and mr4 is nearly flat to about 100 kOhm. The finder's rules for "at edge" and "flat" are held by tests/test_finder.py.

## Voltage at 1 mA

v_1ma is a stretch row of the trigger bench (rs4_v_1ma and mr4_v_1ma), printed and not judged. mr4 reads 3.98 V at tt, 3.76 V at slow and 4.10 V at fast in the signoff run of the mr4 change, because three of its four stages carry base current only.

## Avalanche share of rs4

`make avalanche` runs rs4 at hbt_bcs, res_bcs, 125 C and 1.32 V with the kit's model and with a copy whose avc1 and avc2 are 0 on every npn card, and writes build/avalanche/rs4.csv for the datasheet. It read 0.65332 uA and 0.65303 uA, an avalanche share of 0.04 %, because no collector-base junction of rs4 is reversed by more than 0.32 V there. The same tool on one open-base npn13G2 read 0.687 uA and 1.3 nA, which reproduces the device of design review F5. In runs of the same tool the share of rs4 is 1.2 % at hbt_bcs and 75 C and 23 % at hbt_bcs and 25 C, so the analytic model (doc/model.md) is compared with ngspice at 75 and 125 C only. A test that expected avalanche to dominate rs4 at this point stays in tests/test_avalanche.py as a listed miss.

# Analytic leakage model of the strings

`python -m duneclamp.model CELL` evaluates the leakage of rs4 and mr4 against their resistor R from the equations of "ESD-Protection Design With Extra Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process", equations (1) to (14) of section III.A for the RS string and (21) to (40) of section IV.A for the MR string. Each stage takes beta, IS, alpha_F and alpha_R of one npn13G2 of Nx=1 from build/npn_op.csv (`make npn-op`) at its own current, and the command sets the result beside ngspice operating points of the same cell. We use it to see which part of the strings' leakage the paper's equations explain, and the design review holds it to ngspice at one point of each cell (F14).

## Running the model

`python -m duneclamp.model CELL --beta-from build/npn_op.csv` evaluates the cell at the resistances of `--r` and `--points`, spaced as the sweep spaces them (default 2 kOhm to 10 MOhm in 9 points).

| option | default | effect |
|---|---|---|
| `--beta-from` | build/npn_op.csv | the table of `make npn-op` |
| `--temp` | 125 C | temperatures inside -40 C to 125 C, each of which must be in the table |
| `--corner` | typ | corners of the sweep, of which the model reads the HBT section |
| `--vdd` | 1.32 V | supply, with bias on the same supply, as the sweep's default so that a default sweep's CSV serves the model |
| `--passes` | 200 | most passes before a point is refused |
| `--printed` | | rs4 with equations (10) to (14) as printed |
| `--jobs` | one a core | ngspice runs at once |

The command prints a table and writes build/model/CELL.csv and build/model/CELL.png (CELL_printed with `--printed`), the model beside ngspice operating points of the same cell at the same points. The ngspice points are read from build/sweep/CELL.csv when it holds a leak row for every point. Otherwise the command runs them in its own process through duneclamp.sweep into build/model/CELL/, with `--jobs` runs at once, and prints why (no CSV, or the first point that the CSV lacks). The table names the source.

A point whose stage current settles outside the table's 1 fA to 1 mA, or that does not settle, is refused with its reason, and the command then exits non-zero after writing what it has. A missing, empty or garbled table stops the command before any run.

## Circuits

| cell | string | resistors | leakage |
|---|---|---|---|
| rs4 | four B-E junctions from vdd to vss, every collector on col | R from vdd to col | current from vdd |
| mr4 | the same junctions, Q4's collector on its emitter | Ra = R from bias to Q1's collector, Rb = R from there to the shared collector of Q2 and Q3 | current from vdd and bias together, which sit on one supply |

In rs4, Q1 is saturated and Q2 to Q4 are forward active, as section III.A designs them. In mr4, Q1, Q2 and Q4 are saturated and Q3 is forward active (section IV.A). The supply defaults to 1.32 V (`--vdd`), the vdd of the leak_ua rows of the limits file and the sweep's own default. R is the nominal value that duneclamp.sweep writes into the netlist, drawn in one segment. The kit's rhigh model does not read it exactly, and the model takes R as given.

## Transistor table

build/npn_op.csv holds beta, IS, alpha_F and alpha_R of one npn13G2 of Nx=1 at collector currents from 1 fA to 1 mA, ten a decade, at 25, 75 and 125 C and at hbt_typ, hbt_bcs and hbt_wcs. benches/npn_op.sp drives the junction from a soft-plus of a swept voltage, 25 mV ln(1 + exp(v)), so that its 1081 steps are even in log current from 21 nV, where the junction is linear, up to 1 V. This is needed at 125 C, where 1 fA flows at a VBE of 80 uV. The deck keeps gmin at 1e-18 S and abstol at 1e-17 A. With abstol at 1e-18 A or below, the sweep stopped near 0.27 V at hbt_typ and 0.30 V at hbt_bcs (hbt_wcs was not tried), where the card's self-heating node failed to converge.

We checked that the 1 fA rows are resolved and not solver noise. At 125 C and hbt_typ the 1 fA row reads VBE = 80.29 uV, and IS(T) (exp(VBE/(NF(T) VT)) - 1) from the card's is, nf, xis, ea and tnf gives 1.0002 fA. At 25 C the row reads VBE = 123.9 mV, which gives 1.0016 fA once the Early term of the card (qje/ver with its pe and me, 2.4 %) is divided out. Below 1 pA the table's beta changes smoothly from row to row, and at 125 C it stays between 24.03 and 24.05 from 0.1 fA to 1 fA, as a junction in its linear region must. tests/test_npn_op.py repeats the check at 125 C.

The stages take figures only from rows that bracket their current, so a point whose settled stage current lies outside 1 fA to 1 mA is refused. `--temp` must lie inside -40 C to 125 C, the range that the kit's npn13G2 card states, and the table must hold the temperature.

## Equations as implemented

VT is kT/q at the temperature of the table's rows. Every stage n has its own beta(n), IS(n), alpha_F(n) and alpha_R(n), and beta_R = alpha_R / (1 - alpha_R). (2) and (3) are the Ebers-Moll currents of each stage:

```
(2)  IE = (IS/alpha_F) (exp(VBE/VT) - 1) - IS (exp(VBC/VT) - 1)
(3)  IC = IS (exp(VBE/VT) - 1) - (IS/alpha_R) (exp(VBC/VT) - 1)
```

The RS string (rs4):

```
(4)      VBC1 = R I1
(5)      VBE(n) = VT ln(IE(n)/IS + 1),  n = 2 to 4
(9)      IE1 and IC1 from (2) and (3) at VBE1 and VBC1
(10-12)  IC(n) = beta(n) IE(n-1),  IE(n) = (1 + beta(n)) IE(n-1),  n = 2 to 4
(13)     I1 = IC1 + IC2 + IC3 + IC4
(6)      VDD = VBE1 + VBE2 + VBE3 + VBE4
(1, 14)  I = I1 + IB1 = IE1 + IC2 + IC3 + IC4 = IE4
```

I2 of (1) is the base current of Q1, as (14) shows. The MR string (mr4):

```
(29)      VBC1 = R I1, and VBE1, IC1 from (2) and (3) at IE1
(32)      VBC2 = R (I1 + I2) - VBE1
(34, 35)  exp(VBE2/VT) - 1 = beta(2) (IE1/IS - (exp(VBC2/VT) - 1)/beta_R), so that IB2 = IE1, then IE2 and IC2 from (2) and (3)
(36)      IC3 = beta(3) IE2,  IE3 = (1 + beta(3)) IE2,  VBE3 from (28)
(37, 38)  VBC4 = VBE4, and IE3 = IE4 - IC4 = IS (1/alpha_F + 1/alpha_R - 2) (exp(VBE4/VT) - 1)
(25, 26)  I1 = IC1 + I2,  I2 = IC2 + IC3
          VDD = VBE1 + VBE2 + VBE3 + VBE4
(21, 39)  I = I1 + IB1 = IE1 + IC2 + IC3 = IE3
```

With the figures held, the sum of the VBE is solved for log IE1 by Brent's method, and inside it the resistor currents (I1, and I2 of mr4) are solved as the branches' own roots. Each stage then takes its figures again at IS (exp(VBE/VT) - 1), the collector current that the table's device has at the same VBE with VBC = 0. For a forward stage this is its own current. For a saturated one it is the current of its B-E junction alone, since its collector current falls to zero and below. The passes repeat until no stage current changes by more than 1e-9 of itself, 8 to 22 passes on the runs below. A point that has not settled after `--passes` (200) is refused.

## Corrections

The three corrections of design review F14, and their counterparts in section IV.A:

| equation | as printed | as implemented | why |
|---|---|---|---|
| (5), (28) | VBE = VT [ln(IE + 1) - ln(IS)] | VBE = VT ln(IE/IS + 1) | The printed form adds a current to a dimensionless 1 and puts every stage near VT ln(1 A / IS), about 1 V. |
| (9) | IE1 = [(1 - IS)/alpha_F - IS (exp(R I1/VT) - 1)] / (1 - 1/alpha_F) | IE1 and IC1 from (2) and (3) at Q1's own VBE1 and VBC1 = R I1, with VBE1 closed by (6) | (9) solves (7), which puts (5) into (2). As printed it gives about -1/(1 - alpha_F) amperes. With (5) corrected, (7) solves to IE1 = beta_F IS (exp(R I1/VT) - 1), which does not depend on VDD, because (5) holds at VBC = 0 and Q1 is saturated. |
| (10) to (14) | IC3 = beta2 beta3 IE1, IC4 = beta2 beta3 beta4 IE1, I = (1 + beta2 + beta2 beta3 + beta2 beta3 beta4) IE1 | IE(n) = (1 + beta(n)) IE(n-1), I = IE4 | Each base is fed by the emitter current of the stage above. The printed form feeds it the collector current and drops the base current that flows on down the string. |
| (30), (31), (34), (35), (37), (38) | (2) and (3) with exp(VBE/VT) from (28) as printed | (2) and (3) at each stage's own VBE, Q2's base fed by IE1 and Q4's by IE3 | These are the counterparts of (7) to (9). Each puts (28) into (2) for a saturated stage and so becomes an identity in its own emitter current. |
| (32) | R (I1 + I2) - VT ln((IE1 + 1)/IS) in its second form | R (I1 + I2) - VBE1 | The first form of (32), with VBE1 from (2) at Q1's own VBC1, because (28) holds at VBC = 0. |

(36) feeds Q3's base from IE2 and (39) counts the currents by KCL, so the slip of (10) to (14) does not occur in the MR string. `--printed` therefore applies to rs4 only, where it takes (10) to (14) as printed. (5) and (9) as printed give no current, so they stay corrected in that form too.

## Against ngspice

Made at commit 75b7a07 by

```
python -m duneclamp.model rs4 --r 2k:10M --points 13 --temp 25,75,125 --corner typ --vdd 1.2 --jobs 2
python -m duneclamp.model rs4 --r 2k:10M --points 13 --temp 25,75,125 --corner typ --vdd 1.2 --jobs 2 --printed
python -m duneclamp.model mr4 --r 2k:10M --points 13 --temp 25,75,125 --corner typ --vdd 1.2 --jobs 2
```

at 1.2 V, hbt_typ and res_typ, with ngspice run by the command itself (no build/sweep CSV held these points) and the output in a scratch folder (`-o`). The three runs took 8.5 s, 8.7 s and 25.6 s, with other ngspice and KLayout runs of the same session on the machine beside them. Currents are in nA, and the ratio of model to ngspice is given in parentheses. The 75 C and 125 C figures that the earlier table, which stopped at 1 pA, also reached are unchanged.

rs4:

| R | 25 C model | 25 C ngspice | 75 C model | 75 C ngspice | 125 C model | 125 C printed | 125 C ngspice | beta2, beta3, beta4 at 125 C |
|---|---|---|---|---|---|---|---|---|
| 2 kOhm | 0.759 (0.075) | 10.17 | 267.8 (0.755) | 354.7 | 9605 (0.908) | 9554 | 10580 | 106, 346, 464 |
| 4.067 kOhm | 0.759 (0.075) | 10.16 | 267.8 (0.758) | 353.3 | 8740 (0.926) | 8699 | 9443 | 104, 343, 463 |
| 8.27 kOhm | 0.759 (0.075) | 10.16 | 267.6 (0.763) | 350.5 | 7301 (0.930) | 7273 | 7847 | 99, 337, 461 |
| 16.82 kOhm | 0.759 (0.075) | 10.15 | 267.2 (0.774) | 345 | 5514 (0.922) | 5496 | 5980 | 91, 328, 458 |
| 34.2 kOhm | 0.759 (0.075) | 10.13 | 266.3 (0.796) | 334.6 | 3829 (0.912) | 3819 | 4198 | 82, 315, 453 |
| 69.55 kOhm | 0.759 (0.075) | 10.09 | 264 (0.836) | 315.9 | 2501 (0.904) | 2494 | 2766 | 73, 299, 447 |
| 141.4 kOhm | 0.759 (0.076) | 10.02 | 257.3 (0.901) | 285.6 | 1561 (0.898) | 1557 | 1739 | 64, 281, 440 |
| 287.6 kOhm | 0.759 (0.077) | 9.871 | 235.1 (0.972) | 241.9 | 939.8 (0.891) | 937.7 | 1055 | 57, 260, 432 |
| 584.8 kOhm | 0.759 (0.079) | 9.588 | 183.2 (0.982) | 186.6 | 550.5 (0.884) | 549.3 | 622.4 | 50, 237, 423 |
| 1.189 MOhm | 0.759 (0.084) | 9.078 | 123.2 (0.962) | 128.1 | 315.5 (0.879) | 314.8 | 359.1 | 44, 212, 413 |
| 2.418 MOhm | 0.759 (0.092) | 8.241 | 76.92 (0.958) | 80.3 | 178.1 (0.874) | 177.7 | 203.9 | 39, 187, 402 |
| 4.918 MOhm | 0.7589 (0.108) | 7.043 | 46.11 (0.960) | 48.04 | 101 (0.868) | 100.8 | 116.4 | 36, 164, 389 |
| 10 MOhm | 0.7589 (0.136) | 5.594 | 26.9 (0.961) | 27.99 | 61.49 (0.854) | 61.25 | 72 | 33, 144, 377 |

mr4:

| R | 25 C model | 25 C ngspice | 75 C model | 75 C ngspice | 125 C model | 125 C ngspice |
|---|---|---|---|---|---|---|
| 2 kOhm | 0.01257 (0.239) | 0.05264 | 1.07 (0.846) | 1.265 | 32.86 (0.844) | 38.95 |
| 4.067 kOhm | 0.01257 (0.239) | 0.05264 | 1.07 (0.846) | 1.265 | 32.85 (0.844) | 38.93 |
| 8.27 kOhm | 0.01257 (0.239) | 0.05263 | 1.07 (0.846) | 1.265 | 32.84 (0.845) | 38.88 |
| 16.82 kOhm | 0.01257 (0.239) | 0.05264 | 1.07 (0.846) | 1.265 | 32.8 (0.846) | 38.78 |
| 34.2 kOhm | 0.01257 (0.239) | 0.05264 | 1.07 (0.846) | 1.264 | 32.73 (0.849) | 38.58 |
| 69.55 kOhm | 0.01257 (0.239) | 0.05263 | 1.07 (0.846) | 1.264 | 32.59 (0.854) | 38.17 |
| 141.4 kOhm | 0.01257 (0.239) | 0.05263 | 1.07 (0.847) | 1.263 | 32.29 (0.864) | 37.39 |
| 287.6 kOhm | 0.01257 (0.239) | 0.05263 | 1.07 (0.848) | 1.262 | 31.68 (0.881) | 35.95 |
| 584.8 kOhm | 0.01257 (0.239) | 0.05262 | 1.07 (0.850) | 1.259 | 30.38 (0.908) | 33.47 |
| 1.189 MOhm | 0.01257 (0.239) | 0.0526 | 1.069 (0.854) | 1.253 | 27.78 (0.935) | 29.71 |
| 2.418 MOhm | 0.01257 (0.239) | 0.05256 | 1.069 (0.861) | 1.241 | 23.38 (0.944) | 24.78 |
| 4.918 MOhm | 0.01257 (0.239) | 0.05249 | 1.067 (0.877) | 1.217 | 17.81 (0.925) | 19.26 |
| 10 MOhm | 0.01257 (0.240) | 0.05235 | 1.064 (0.907) | 1.173 | 12.33 (0.895) | 13.77 |

At 75 C and 125 C the corrected model reads 0.75 to 0.98 of ngspice and follows its slope over R. It reads low throughout. We have not separated the causes, and the likely ones are the figures taken at VBC = 0 for stages near saturation and R at its nominal value. The printed recursion of (10) to (14) moves rs4 by 0.2 % to 0.6 % at 125 C, because the betas of the table are 31 or more at every stage there and (6) holds IE4 to the supply whichever way the base currents are counted.

At 25 C the model reads only 0.07 to 0.14 of ngspice for rs4 and 0.24 for mr4, and its current hardly moves with R. Its stages there carry 7 fA to 0.8 nA, where the table's beta runs from 2 to 316, and the avalanche share of rs4 at 25 C is 23 % (doc/strings.md). We have not found which part of ngspice's current the equations leave out at 25 C, so the model is not used there.

## Test point

tests/test_model.py makes its own table at hbt_typ and compares the model with one ngspice operating point through duneclamp.sweep's `run_point`, and with the avalanche share of the kit's model at that point from duneclamp.avalanche. It also runs the model over the default range (2 kOhm to 10 MOhm, nine points, 1.32 V) at 25, 75 and 125 C and holds every stage inside the table. The whole file took about 22 s with other runs on the machine beside it, most of it in mr4's default range.

| cell | point | corrected | printed | ngspice | avalanche share | tolerance |
|---|---|---|---|---|---|---|
| rs4 | 10 kOhm, 125 C, 1.2 V, typ | 6.84 uA (0.929) | 6.81 uA (0.925) | 7.36 uA | 2.5 % | 1.2 |
| mr4 | 2.4 MOhm, 125 C, 1.2 V, typ | 23.4 nA (0.944) | | 24.8 nA | 0.001 % | 1.2 |

The review found 4.14 uA against 7.07 uA for the printed form at rs4's point, with stage betas of 1.47, 67.9 and 479, an IE1 held fixed and an ideal 10 kOhm resistor. The test keeps that arithmetic as a check of the recursion (1.705 between the two forms at those betas). With the table's betas at the stage currents (97, 335 and 460) and the string closed by (6), the printed form lands inside 1.2 as well, 0.4 % below the corrected one, so at this point the tolerance of 1.2 cannot tell the two forms apart. mr4 is held to the same 1.2, because it shares rs4's sources of error (figures at VBC = 0 for stages near saturation, one IS for both junctions of a saturated stage, R at its nominal value), and from 1.2 to 10 MOhm at 125 C it reads 0.895 to 0.944 of ngspice.

# Transistor figures of the string device

The analytic model of the strings takes the figures of one npn13G2 of Nx=1 at each stage's own current. `make npn-op` writes them to build/npn_op.csv.

## Runs

`python -m duneclamp.npnop` runs benches/npn_op.sp at hbt_typ, hbt_bcs and hbt_wcs into build/npn_op/hbt_CORNER/, one run after the other. At 25, 75 and 125 C the deck sweeps two devices, each driven from 25 mV ln(1 + exp(v)) with v swept from -14 to 40 in 1081 steps, so that the junction voltage runs from 21 nV to 1 V in steps even in log current:

- one at VBC = 0 V, with base and collector on one node through separate 0 V sources, so that IC and IB are read apart;
- another at VBE = 0 V, with its B-C junction forward.

The substrate sits on the collector node in both, so no collector-substrate leakage enters IC. `python3 benches/npn_op.py` then takes the figures at 121 collector currents from 1 fA to 1 mA, ten a decade, by interpolation in log current. doc/model.md, "Transistor table", gives the solver settings and the check of the 1 fA rows against the card.

## Table

| column | holds |
|---|---|
| temp_c, corner | temperature and the kit's HBT section |
| ic_a | collector current |
| vbe_v | VBE at that current in the forward sweep |
| beta | IC / IB in the forward sweep |
| is_a | IC / (exp(VBE / VT) - 1), with VT = kT/q at temp_c |
| alpha_f | IC / IE in the forward sweep |
| alpha_r | IE / IC in the reverse sweep, where the current out of the collector is ic_a |

The script stops without writing the CSV when a run folder lacks a file or a temperature, when a line does not parse, and when a sweep does not cover 1 fA to 1 mA with a rising collector current.

`make npn-op` took 2.2 s at commit 128d3d7 with the 1 pA table and about 2.3 s at commit 75b7a07 with the 1 fA table, with other runs of the session on the machine beside it.

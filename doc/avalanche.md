# Avalanche share of the strings

The kit's npn13G2 is a VBIC card with weak avalanche (avc1 and avc2), and the analytic model of the strings has no avalanche term. We measure how much of a string's leakage the avalanche term carries by solving the same operating point twice, once with the kit's card and once with its avalanche switched off.

## Method

`make avalanche` runs `python -m duneclamp.avalanche rs4 -o build/avalanche/rs4.csv`. It solves the DC operating point of rs4 alone in benches/avalanche.sp, which holds the circuit of the leak bench: bias tied to vdd, iovdd at 3.3 V, iovss and vss at 0 V.

- The first run takes the kit's cornerHBT.lib.
- The second takes a copy of the same section whose model files have avc1 and avc2 set to 0 on every npn card they hold. The copy is written to a temporary folder, read by that run and removed with it.

The share is 1 - I0 / I, with I the kit's leakage from vdd and I0 the leakage without avalanche.

The default point is hbt_bcs with res_bcs (the pairing of the fast corner in signoff/dune_clamp.limits.toml), 125 C and vdd = 1.32 V. `--hbt`, `--res`, `--temp` and `--vdd` choose another. Both runs solve to a reltol of 1e-6, because at this point the two currents lie closer together than the default tolerance of 1e-3.

## Output

| column | holds |
|---|---|
| cell, hbt, res | cell and the kit's corner sections |
| temp_c, vdd_v | temperature and supply |
| leak_kit_ua | I, with the kit's model |
| leak_no_avalanche_ua | I0, with avc1 and avc2 zeroed |
| avalanche_share | 1 - I0 / I |
| zeroed, zeroed_cards, model_file | parameters set to 0, the number of npn cards changed and the model files they sit in |

## Errors

The run stops without writing the CSV when:

- the kit, its .spiceinit, a corner section or a model file is missing;
- an npn card lacks either avalanche parameter;
- ngspice prints an error or any line the reader does not know;
- I is not positive, or I0 is not below I.

# Sign-off configuration

The library is judged by `signoff`, the sign-off command installed on the build machine. `signoff run signoff/dune_clamp.toml` runs DRC, LVS, extraction, the LEF, Liberty and originality checks, the benches of the specification at every corner, the rebuilt views and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Files

| file | holds |
|---|---|
| signoff/dune_clamp.toml | the cells, the committed views and the planted faults |
| signoff/dune_clamp.limits.toml | kind, kit, the three corners with their Liberty files in lib/, the benches and the specification rows |
| signoff/pending | every open item: signoff rows that fail, and the cells and parts of the plan not built yet |

## Corners

| corner | process | vdd | temp | hbt | res |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 25 | typ | typ |
| slow | ss | 1.08 | 125 | wcs | wcs |
| fast | ff | 1.32 | -40 | bcs | bcs |

## Specification rows

| row | cells | limit |
|---|---|---|
| rs4_leak_ua, mr4_leak_ua, rs4_trig_leak_ua | rs4, mr4, rs4_trig | max 1 uA, judged at 25, 75 and 125 C and vdd = 1.32 V at every corner |
| rs4_v_1ma, mr4_v_1ma | rs4, mr4 | stretch (printed, gates nothing) |
| rs4_trig_v_tlp | rs4_trig | max 2.0 V, vdd at 1.33 A on tlp_high, every corner |
| rs4_trig_v_peak_low, rs4_trig_v_peak_high | rs4_trig | max 2.0 V, highest vdd over the steps of tlp_low and of tlp_high up to 1.33 A |
| rs4_trig_v_rev | rs4_trig | max 1.0 V, emitter-base reverse voltage at -1.33 A on tlp_neg |
| rs4_trig_v_t1 | rs4_trig | min 1.5 V, forced-current peak before snapback |
| rs4_trig_v_hold | rs4_trig | min 1.5 V at 125 C, lowest vdd after that peak |
| rs4_trig_i_latch_ua | rs4_trig | max 1 uA, supply current 20 us after a ramp to 1.32 V |

The leak bench of the signoff run prints the leakage of each cell at each corner. The benches behind the other rs4_trig rows are described in doc/benches.md.

## Own extracted netlist of rs4_trig

Magic drops the kit's esd PCell, so rs4_trig is signed off on its own extracted netlist, build/extracted_own/rs4_trig.spice, which `make extracted-own` builds in three steps:

1. `python -m duneclamp.ownextract prepare` writes the schematic without its diodes and a signoff configuration for it under build/extract_own/.
2. `signoff extract` matches the layout against it with Magic.
3. `python -m duneclamp.ownextract join` adds the 16 diodes with the nets of their straps in the stick file, and puts every strapped device terminal behind the cell's own metal network.

`signoff extract` gives no resistance in the wires to an npn13G2. The stick generator therefore writes that network (build/metal/CELL.sp, from the drawn boxes and the kit's Magic extraction values, doc/stick.md), and the clamp's v_tlp, v_peak and v_rev are judged with it. The rows that stay open are in signoff/pending, so the run ends in SIGNOFF OPEN.

# Datasheet generator

The datasheet (doc/datasheet.md) is generated and never edited. `make datasheet` writes it with `python -m duneclamp.datasheet`, and every figure of rs4, mr4 and rs4_trig in it is signoff's.

## Sources

| source | read for |
|---|---|
| build/signoff/dune_clamp/report.json and spec/values.csv | signoff's checks and spec rows, from a run that holds the lvs and spec checks (`signoff run signoff/dune_clamp.toml --only lvs,spec` is enough) |
| first line of build/extracted_own/rs4_trig.spice | whether rs4_trig's figures include the cell's metal |
| build/kit/kit_figures.csv | the kit's sg13g2_IOPadVdd on our benches (`make kit-bench`) |
| the kit's sg13g2_io LEF | the kit cell's size |
| build/avalanche/rs4.csv | the avalanche share (`make avalanche`) |
| lib/dune_clamp_tt.lib | pin capacitance |
| lef/CELL.lef | each cell's width in pitches, against signoff's area |

The datasheet names the command and commit of each source. A spec row that signoff gives as an error or a fail shows signoff's word. rs4_trig's v_tlp and v_peak say whether they include the cell's metal, as the first line of the netlist that signoff simulated tells. Its pulse rows also say that the ring rails are ideal nodes in that netlist, and v_rev that it is the mean over 70 to 90 ns. The figures of the drawn cell with the zap at a cell edge and over the whole negative pulse are the design review's (F25, F30), and they are written into the generator. While v_tlp misses its limit from a cell edge, the array carries no HBM rating.

## Make

make remakes a stale kit or avalanche result first. It runs `signoff run` only when there is no report, because signoff empties its folder and takes minutes. A stale signoff report is refused, not rerun.

## Errors

The generator stops, naming the file, when:

- a source is missing, garbled or lacks a figure;
- a kit or avalanche result is older than the code that writes it;
- an input that signoff hashed has changed since its run;
- the run has no spec check;
- another check of the run neither passed nor is open.

# Stick files

A stick file describes the layout of one cell as devices, horizontal tracks and vertical straps. `python -m duneclamp.stick cells/rs4.stick -o build/gds/rs4.gds` turns it into GDS with klayout.db and the kit's SG13_dev PCells. The stick file never reads the schematic, so LVS compares two descriptions that were written apart.

The generator draws the template's box on prBoundary (189/4), so the GDS spans the whole cell as the kit's pad cells do. It draws the template's rails and the bias track from cells/template.json, places the PCells, draws the tracks, straps and risers, and labels every port on Metal3 in the top cell. Rails of one net on different layers are stacked with via blocks, and vdd and vss get Metal4 tabs that reach their Metal3 rows. The iovdd and iovss rails stay split in two and three rows as in the kit's ring, so each row carries its own label.

Every cell also carries the guard strip of the template, a Metal1 bar over contacted n+ Activ in NWell along the bottom edge (y 6 to 7, NWell y 5.38 to 7.62), on iovdd. It is drawn from plain layers as the kit draws its own band, because the ntap1 PCell adds nBuLay, which fails NBL.b against the kit's cells in a ring. It continues the lower guard band of the kit's pad cells through our cell, so the strip is the one shape below Metal3 that reaches the side edges. The strip acts as a Metal1 track of iovdd at y 6.5, and each stick file must tie it to the iovdd rail with a riser from it (`riser iovdd Metal2 x=73.5 w=1 from=6.5` in rs4). A riser or strap may start on the strip below the device band, but nowhere else outside the band.

Via sizes, spaces and enclosures, and the minimum track widths, are read from the kit's sg13g2_tech.json (techParams V1_*, Vn_*, TV1_*, TV2_*, M1_a, Mn_a) at build time. A via array is laid out at the plain space (Vn.b) and opened to the array space (Vn.b1) when it would have more rows and more columns than the kit's count (three). Both metals of a via cover the same box, so the larger of their two enclosures is used.

## Statements

One statement a line. A `#` starts a comment. Lengths are in um, and a PCell parameter is passed to the PCell as written (`w=0.5u`).

| statement | meaning |
|---|---|
| `cell NAME` | top cell name |
| `template PATH` | the template JSON, relative to the project root or to the stick file |
| `ports P1 P2 ...` | ports in the order the LEF and Verilog give them |
| `net N1 N2 ...` | inner nets |
| `device NAME PCELL x=X y=Y [PARAM=VALUE ...]` | a SG13_dev PCell placed with its origin at (X, Y) |
| `track NET LAYER y=Y w=W x=X0:X1` | a horizontal wire on Metal1 or Metal2 |
| `strap DEVICE.TERMINAL NET LAYER [dx=DX] [w=W] [to=Y\|rail]` | a vertical wire from a terminal to the net's track (at y=Y where the net has several) or up to its Metal3 rail |
| `riser NET LAYER x=X w=W from=Y` | a vertical wire from the net's track at y=Y up to its Metal3 rail |
| `ring NET x=X0:X1 y=Y0:Y1 w=W` | four ptap1 bars tied to NET; the bottom and top bars act as tracks of NET |
| `mirror x` | mirror the whole cell about its vertical centre line (leg_n from leg_p) |

The Metal3 rail of bias is the bias track (y 135 to 139), so `strap RA1.MINUS bias Metal2 to=rail` in mr4 takes its Via2 block inside the track.

Terminals are C, B and E of npn13G2, PLUS and MINUS of rhigh and rppd (PLUS is the lower end of an unrotated resistor), and TIE of ptap1. A strap takes a via where its layer differs from the terminal's or the track's, and a strap or riser that reaches a rail gets a Via2 block inside the rail.

## Example

One npn13G2 with its collector shunted to the base rail by a 20 um rhigh (tests/cases/stick/good.stick):

```
cell one
template cells/template.json
ports vdd vss iovdd iovss bias
net col

ring vss x=4:76 y=8:133 w=1
device Q1 npn13G2 x=12 y=100 Nx=1
device R1 rhigh x=55 y=14 w=0.5u l=20u

track col Metal1 y=120 w=0.5 x=11.5:55.5
track vdd Metal2 y=91 w=0.4 x=5.5:11.55

strap Q1.C col Metal1
strap R1.MINUS col Metal1
strap Q1.B vdd Metal1 dx=-0.6
strap Q1.E vss Metal2 dx=0.45 to=8.5
strap R1.PLUS vss Metal1 to=8.5
riser vdd Metal2 x=6 w=1 from=91
riser vss Metal2 x=45 w=1 from=132.5
riser iovdd Metal2 x=73.5 w=1 from=6.5
```

## Errors

The generator stops with `FILE:LINE: reason` and writes no GDS for:

- a file that is not UTF-8 text (the line of the first bad byte)
- a garbled line or an unknown statement
- an unknown PCell (not in SG13_dev) or layer
- a PCell parameter that the PCell does not have, a whole-number parameter that is not one, or a value outside the PCell's own range (npn13G2 takes Nx from 1 to 10)
- an unknown net (neither a port nor declared with `net`)
- a strap to a terminal that the device lacks, or one that leaves the terminal at its dx
- a device whose outline leaves the device band (x 2.5 to 77.5, y 7.62 to 134), or a track, strap or riser that leaves it other than on the guard strip and over its NWell
- a track or strap on a layer other than Metal1 and Metal2
- two nets drawn over or against each other on one metal, the guard strip included (touching metal merges into one shape)
- a cell with no riser from the guard strip (reported at line 0, like a missing `cell` statement)

Crossings on different metals are allowed, and a crossing on one metal between wires of the same net joins them.

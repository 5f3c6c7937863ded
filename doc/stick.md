# Stick files

A stick file describes the layout of one cell as devices, horizontal tracks and vertical straps. `python -m duneclamp.stick cells/rs4.stick -o build/gds/rs4.gds` turns it into GDS with klayout.db and the kit's SG13_dev PCells. The stick file never reads the schematic, so LVS compares two descriptions that were written apart.

The generator draws the template's box on prBoundary (189/4), so the GDS spans the whole cell as the kit's pad cells do. It draws the template's rails and the bias track from cells/template.json, places the PCells, draws the tracks, straps and risers, and labels every port on Metal3 in the top cell. Rails of one net on different layers are stacked with via blocks, and vdd and vss get Metal4 tabs that reach their Metal3 rows. The iovdd and iovss rails stay split in two and three rows as in the kit's ring, so each row carries its own label.

Every cell also carries the guard strip of the template, a Metal1 bar over contacted n+ Activ in NWell along the bottom edge (y 6 to 7, NWell y 5.38 to 7.62), on iovdd. It is drawn from plain layers as the kit draws its own band, because the ntap1 PCell adds nBuLay, which fails NBL.b against the kit's cells in a ring. It continues the lower guard band of the kit's pad cells through our cell, so the strip is the one shape below Metal3 that reaches the side edges. The strip acts as a Metal1 track of iovdd at y 6.5, and each stick file must tie it to the iovdd rail with a riser from it (`riser iovdd Metal2 x=73.5 w=1 from=6.5` in rs4). A riser or strap may start on the strip below the device band, but nowhere else outside the band.

A cell can take several pitches of the template (`pitches 4` for a rail clamp). The rails on every layer, the bias track, the guard strip with its NWell, the prBoundary and the port labels then run across the whole width, and the rail plugs and Metal4 tabs repeat in every pitch. The side keep-out applies at the two outer edges only, so devices and wires may cross the joints between pitches. duneclamp.views writes a LEF SIZE of the whole width, with every pin across it.

Via sizes, spaces and enclosures, and the minimum track widths, are read from the kit's sg13g2_tech.json (techParams V1_*, Vn_*, TV1_*, TV2_*, M1_a, Mn_a) at build time. A via array is laid out at the plain space (Vn.b) and opened to the array space (Vn.b1) when it would have more rows and more columns than the kit's count (three). Both metals of a via cover the same box, so the larger of their two enclosures is used.

## Statements

One statement a line. A `#` starts a comment. Lengths are in um, and a PCell parameter is passed to the PCell as written (`w=0.5u`).

| statement | meaning |
|---|---|
| `cell NAME` | top cell name |
| `template PATH` | the template JSON, relative to the project root or to the stick file |
| `pitches N` | the cell is N template widths wide (default 1) |
| `ports P1 P2 ...` | ports in the order the LEF and Verilog give them |
| `net N1 N2 ...` | inner nets |
| `device NAME PCELL x=X y=Y [PARAM=VALUE ...]` | a SG13_dev PCell placed with its origin at (X, Y) |
| `array NAME PCELL x=X y=Y rows=R columns=C dx=DX dy=DY [PARAM=VALUE ...]` | R by C devices named NAME_ROW_COLUMN (from 1), at (X + (COLUMN - 1) DX, Y + (ROW - 1) DY) |
| `track NET LAYER y=Y w=W x=X0:X1` | a horizontal wire on Metal1 or Metal2 |
| `rowtrack ARRAY NET LAYER dy=DY w=W` | one track of NET for each row of the array, at the row's y + DY, across the outlines of the row |
| `strap DEVICE.TERMINAL NET LAYER [dx=DX] [w=W] [to=Y\|rail] [top=T]` | a vertical wire from a terminal to the net's track (at y=Y where the net has several) or up to its Metal3 rail |
| `riser NET LAYER x=X w=W from=Y [to=Y2] [top=T]` | a vertical wire from the net's track at y=Y up to its Metal3 rail, or to its track at y=Y2 |
| `plate NET LAYER x=X0:X1 y=Y0:Y1` | a wide Metal1 or Metal2 box outside the device band, with via blocks to every Metal3 rail of NET that it covers |
| `nwell x=X0:X1 y=Y0:Y1` | a drawn NWell box, to join the well of a device to its tap |
| `ring NET x=X0:X1 y=Y0:Y1 w=W` | four ptap1 bars tied to NET; the bottom and top bars act as tracks of NET |
| `mirror x` | mirror the whole cell about its vertical centre line (leg_n from leg_p) |

The Metal3 rail of bias is the bias track (y 135 to 139), so `strap RA1.MINUS bias Metal2 to=rail` in mr4 takes its Via2 block inside the track.

Terminals are read from the pin shapes that each PCell draws:

| PCell | terminals |
|---|---|
| npn13G2 | C (upper Metal1), B (lower Metal1), E (Metal2) |
| rhigh, rppd | PLUS (lower Metal1 of an unrotated resistor), MINUS (upper Metal1) |
| ptap1, ntap1 | TIE (Metal1) |
| pmosHV | S (left Metal1), D (right Metal1), G (a contacted poly head above the gate) |
| esd of model diodevss_2kv | PAD (left Metal2), VSS (right Metal2), VDD (Metal1 of the NWell guard ring), as the PCell labels them |

The pmosHV PCell draws no gate contact, so the generator extends the gate poly past the top of the Activ and puts a row of contacts on it, at Cnt.e from the Activ, under a Metal1 head 0.4 um tall. The head is the G terminal, and it stays inside the PCell's outline. The PCell draws the pins of its first finger alone, so pmosHV takes ng=1, and its NWell, which has no contact of its own, is tied with an ntap1 device. The tap's Activ must keep 0.27 um (TGO.b) from the pmosHV's ThickGateOx, which the PCell draws over its whole NWell, so the two wells cannot touch. An `nwell` box over both joins them, and it must reach about 1.5 um past the tap, so that the nBuLay of the ntap1 lies inside the one that the kit's deck derives under a wide NWell (NBL.b). tests/cases/stick/trig_parts.stick shows the arrangement, which passes the kit's DRC. An esd of another model has no terminals.

A strap takes a via where its layer differs from the terminal's or the track's, and a strap or riser that reaches a rail gets a Via2 block inside the rail, from 0.5 um above the rail's bottom to 0.5 um below its top. With `top=T` the block and the wire stop at T instead, so that a vss strap can land on the lower part of the vss rail and leave the Metal2 above it to a vdd plate. A riser also takes a via at every track of its own net on the other metal that it crosses, so one riser joins the row tracks of an array. A strap narrower than its layer's minimum width is refused.

A plate is a wide wire for the rail clamp, which has to carry amperes from the device band to the core rails. It must stay clear of the cell's sides by the template's keep-out, it acts as a track of its net at its centre y, so risers and straps end on it with `to=`, and it takes a via block under each rail plug (x 10, 30, 50 and 70 of every pitch) in each Metal3 rail of its net that it covers. A plate that covers no such rail is refused. Note that Slt.c.M2 allows no Metal2 wider than 30 um without a slit, so a Metal2 plate is at most 30 um across in its narrow direction.

## Metal network

With `--metal PATH` the generator also writes the series resistance of the cell's own wiring as a SPICE resistor network (`make gds` writes build/metal/CELL.sp for every cell). Every strap, track, row track, riser, ring bar, plate and the guard strip is a wire, and every via block a stack. A wire's resistance between two neighbouring points is its length over its width in squares, times the sheet resistance of its metal. A stack's is the resistance of one cut over the number of cuts, summed over its via levels. The points of a wire are the terminals, joints and via blocks on it. Wires of one net on one metal that overlap are one piece of metal. Collinear ones of the same width become one wire, and others join at their overlap, at the edge where a narrow wire ends inside a wide one. Sheet and cut values come from the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech), section by section: `typ` reads the `()` section, `high` the `(hrhc)` one and `low` the `(lrlc)` one. The build uses `high` (Metal1 0.135, Metal2 to Metal5 0.103 ohm per square, 20 ohm per cut of Via1 to Via4), the highest resistance, for every corner. A rail is taken as one ideal node with the port's name, a terminal node is named NET.DEVICE.TERMINAL, and comment lines `*@ terminal DEVICE TERMINAL NODE` list them.

`python -m duneclamp.metal build/metal/rs4_trig.sp collectors=vdd:Q_*_*.C` gives the path resistance of a set of terminals to a rail: the mean and the largest terminal voltage when 1 A is shared equally among them. A plate is a wire along its length, so the resistance across a plate, from where a riser enters it to the via blocks, is left out.

## Arrays

An array is a set of ordinary devices. Each member is placed, checked against the device band and strapped like a device of its own, and no two device outlines may overlap (they may touch). A `*` in a strap's device name stands for the row and column, so `strap Q_*.C vdd Metal1` straps every member and `strap Q_3_*.C vdd Metal1` the third row. A strap without `to=` from a member goes to the row track of its own row where the net has one.

A block of 45 npn13G2 of Nx=10 fills one pitch (tests/cases/stick/array_block.stick):

```
ring vss x=3:77 y=8:133 w=1
array Q npn13G2 x=7.7 y=13 rows=15 columns=3 dx=23.97 dy=8 Nx=10

rowtrack Q vdd Metal1 dy=2.2 w=0.5
rowtrack Q base Metal1 dy=-2.2 w=0.5

strap Q_*.C vdd Metal1 w=2
strap Q_*.B base Metal1 w=2
strap Q_*.E vss Metal2 w=2 to=rail

riser vdd Metal2 x=5.5 w=1 from=15.2
riser vdd Metal2 x=52 w=2 from=15.2
riser base Metal2 x=28 w=2 from=10.8 to=122.8
riser vss Metal2 x=28 w=1 from=132.5
riser iovdd Metal2 x=75 w=0.6 from=6.5
```

The emitter straps run up the columns on Metal2 to the vss rail, over the emitters of the rows above. The risers sit in the gaps between columns, where the PCells draw no Metal2. Note that two via blocks of different straps must not overlap in a rail, because their cuts do not line up (a vss riser on an emitter column gave V2.a and V2.b).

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
- a pitch count, row count or column count that is not a whole number of at least 1, a second `pitches`, or an array dx or dy that is not positive
- a device name given twice, an array member's included
- two device outlines that overlap
- a pmosHV with ng other than 1
- an unknown net (neither a port nor declared with `net`)
- a strap to a terminal that the device lacks, or one that leaves the terminal at its dx
- a strap whose `*` matches no device, or a row track of an unknown array
- a riser whose `to=` track is missing or not above its start
- a device whose outline leaves the device band (x 2.5 to 77.5 in one pitch, y 7.62 to 134), or a track, strap or riser that leaves it other than on the guard strip and over its NWell
- a track or strap on a layer other than Metal1 and Metal2
- two nets drawn over or against each other on one metal, the guard strip included (touching metal merges into one shape)
- a cell with no riser from the guard strip (reported at line 0, like a missing `cell` statement)

Crossings on different metals are allowed, and a crossing on one metal between wires of the same net joins them.

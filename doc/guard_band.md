# Guard band of the ring

The kit's pad cells carry a lower guard band of n+ Activ and Metal1 in NWell that runs to both side edges, so that in a ring of kit cells it joins into one unbroken band. The kit's netlist puts it on iovdd as the guard of sg13g2_DCNDiode, but only sg13g2_IOPadIOVdd ties it to metal above. Every other pad cell and every filler reaches iovdd on that band through its neighbours. A cell of ours with nothing below Metal3 near its side edges cuts the band, and the kit cells between two of our cells then hold a floating guard around their pad diodes.

Every cell of the library therefore carries a guard strip on iovdd along its bottom edge and ties it to the iovdd rail inside the cell. The strip is read from the kit at build time. `duneclamp.template` measures the lowest band of sg13g2_IOPadIn in the kit's GDS (`duneclamp.kitbands`) and writes the strip into cells/template.json:

| Shape | Kit band (sg13g2_IOPadIn, both edges) | Guard strip of our cells |
|---|---|---|
| Activ (n+, no pSD) | y 6 to 61 | x 0.62 to 79.38, y 6 to 7, with Cont at the kit's rules |
| Metal1 | y 6 to 61 | x 0 to 80, y 6 to 7 |
| NWell | y 5.38 to 61.62, 0.62 um past each edge | x 0 to 80, y 5.38 to 7.62 |

The strip keeps the band's own 0.62 um NWell enclosure but no NWell past our side edges, so the GDS stays 80 by 180 um. Beside a kit cell the strip's Metal1 meets the band's Metal1 at the joint and the two NWells overlap on one net, so NW.b1 does not apply there. The device band now starts at the strip's NWell top, y 7.62. The 2.5 um side keep-out below Metal3 holds for every other shape. rs4 ties the strip with a Metal2 riser at x 73 to 74 onto the iovdd rail at y 66 to 91.5, and the stick generator stops on a cell whose strip has no riser.

The other bands need no strip. `python -m duneclamp.kitbands` (the kit's sg13g2_io GDS, cells sg13g2_IOPadIn, IOPadVdd, IOPadVss, IOPadIOVdd, IOPadIOVss and Filler1000) reads an upper p+ band at y 65 to 140.17 (pSD 64.82 to 140.35) and strips at y 148.35, 156.85 and 166.85. One extraction of each kit pad cell with `klayout.db.LayoutToNetlist`, run once and not kept in the repository, found the upper band on iovss and the three strips on iovdd, vss and vdd, each tied inside every pad cell. The same extraction found Via1 on the lower band only in sg13g2_IOPadIOVdd. Every pad cell closes both wide bands with a wall at its own side edges (0.15 um to 0.34 um of Activ), so a cut band opens no ring.

rs4 puts almost nothing into the substrate. `benches/review/rs4_substrate.sp` (schematic, typ, 25 C, each npn13G2 substrate on its own source) reads the table below. With the string conducting, Q1 saturates and its substrate pnp sends holes into the substrate, which rs4's own ptap1 ring on vss collects. Electrons enter the substrate only with vdd below vss.
| Condition | Supply current | Substrate current of Q1 |
|---|---|---|
| vdd 1.2 V | 9.07 nA | 1.19 pA out of the device |
| 1 mA forced into vdd (vdd 2.91 V) | 1 mA | 0.208 mA out (20.8 %) |
| 10 mA forced into vdd (vdd 3.91 V) | 10 mA | 1.62 mA out (16.2 %) |
| vdd -1.0 V | 0.388 uA | 96.9 nA into the device (electrons), the same in Q4 |

## Strips that stay cut

The core-side strips (y 148.35 on iovdd, 156.85 on vss, 166.85 on vdd) and the upper p+ band stay cut across our cells, where a kit-only ring has them unbroken (F41). rs4 has no diffusion between y 139 and 180, and a kit filler between two of our cells keeps none of those strips tied. Each pad cell ties these strips itself and closes its wide bands with its own walls, and rs4 injects no carriers while vdd is above vss (table above). The gap is a weakness against a kit-only ring that no check of ours measures. A row extraction of these strips, like the one of tests/test_ring_row.py for the lower band, is what would show it.

## Review of the guard strip

The strip changes the plan's template, so one reviewer with only the requirements, the kit facts above and the change worked cases through it. The change as first written drew the strip with the kit's ntap1 PCell. The reviewer assembled rows of our cells with the kit's pad cells and fillers, plain and mirrored, ran the kit's DRC deck on them (`run_drc.py --mp=2 --no_density`) and the kit's LVS deck with `--net_only` on one row, and extracted the band's net with `klayout.db.LayoutToNetlist`. The findings are F42 to F44 of the design review, and its R4 is F41.

- nBuLay at the joints (F42, R1 of that review). The ntap1 PCell also draws nBuLay (x 0.38 to 79.62, y 5.76 to 7.24). The kit deck derives its own nBuLay inside wide NWell and finds NBL.b (1.5 um) at the joint with sg13g2_IOPadIn, IOPadVss, IOPadIOVss, the corner, every filler and another of our cells, and NBL.e beside sg13g2_Filler200. rs4 alone is clean, so the cell's own signoff cannot see it. With that nBuLay deleted every row was clean.
- One ntap1 device over a row (F43, R2). The PCell's device label turns the whole merged band of a row into one ntap1 device in the kit's KLayout LVS, whose NWell becomes a net of its own that no schematic holds.
- The device band below the strip's NWell (F44, R3). The device band still started at y 7 while the strip's NWell reaches 7.62. A vss track touching the strip from above built without error and merged with it, because the short check took touching boxes as apart, and a ptap1 at y 7 built and failed the kit's NW.c and pSD.c.

Cases that held in the reviewer's runs: the tie joins the kit band on both sides in every row tried, our cells abutting each other and mirrored, and with Filler200 and Filler10000 between; with the nBuLay deleted the kit's DRC was clean at every joint tried, which covers the NWell width, the 0.62 um enclosure at the side edges, the ptap1 ring 0.38 um above the strip's NWell and the Metal1 and Activ spaces to the kit's shapes. The reviewer reasoned, without a run, that the strip adds no pnpn path, since the merged NWell holds only n+ near our cells, and that the NWell-to-substrate junction between iovdd and vss is the one every kit cell already has.

## Rows of make ring

`make ring` runs the kit's DRC deck on rows of our cells beside the kit's pad cells and fillers, beside each other and mirrored (the rows are listed in duneclamp/ring.py), and fails on any violation. The first four rows, of rs4 beside sg13g2_IOPadIn, IOPadVdd, IOPadVss, IOPadIOVss, IOPadIOVdd, Filler200, Filler1000 and Filler10000, beside itself, plain and mirrored, took 5 min 30 s with `--cores 2` (the kit's deck in 2 parts) and found no violation.

The kit's deck also holds a recommended rule, npn13G2.bR, of at most 4000 npn13G2 emitters in a chip. rs4_trig holds 228 devices of Nx=10, 2280 emitters, so a chip stays within the recommendation with one rs4_trig and not with two. `make ring` found it: a row with three rs4_trig gave one npn13G2.bR marker, so the ring's rows now hold rs4_trig once, unflipped, and its mirrored joint is not checked there. The rule stays open for the architecture, which plans rs4_trig and mr4_trig on the same rail (design review F45).

The rows of `make ring` are now split by that rule. Each row that holds a rail-entry cell (rs4_trig, and mr4_trig once it is drawn) is placed in a top cell of its own and checked in a DRC run of its own, and the other rows share one top cell and run. A row with two rail-entry cells is refused before any run, and so is a top cell whose npn13G2 emitters, counted on the layers that the rule counts, exceed the deck's limit of 4000. The runs go in parallel, one core each, the largest first. A run that fails, times out or leaves no readable report fails the target, as a marker does.

| row | cells | top cell |
|---|---|---|
| 1 to 5 | rs4 and mr4 beside the kit's pad cells and fillers, themselves and their mirrors | ring_rows |
| 6 | sg13g2_Corner, rs4_trig, sg13g2_IOPadVss, rs4 | ring_row6 |
| 7 | sg13g2_IOPadIOVss, mirrored rs4_trig, sg13g2_Corner turned and mirrored | ring_row7 |
| 8 | sg13g2_IOPadIn, mr4, sg13g2_IOPadIOVdd | ring_rows |

The corners stand as OpenROAD's corner placer sets them in the ORFS ihp-sg13g2 platform's pad steps on a 1 mm die. The south side has sg13g2_Corner at R0 and MY with its pads at R0, so a row meets the corner's right side. The east and west columns meet its top side, which is not the mirror image of its right side because the contact arrays differ, so row 7 takes the corner turned (x and y swapped, `/` in duneclamp/ring.py), as a column sees it. Rows 6 and 7 therefore meet both sides of the corner, with the two edges of rs4_trig. A trial with a row of corners on both sides of rs4_trig, plain and turned, in two more runs was clean as well, and was merged into rows 6 and 7 for time (15 min 30 s for five runs, `taskset -c 0,1 make ring` at commit a90c003, with a full `make test` of the main checkout running on the machine at the same time).

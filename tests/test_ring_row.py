import json
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import kit, ring, stick

ROOT = Path(__file__).resolve().parents[1]
OUR_CELLS = {"rs4": "cells/rs4.stick", "mr4": "cells/mr4.stick"}
FLIPPED = ring.FLIPPED
BAND_Y = (6.0, 7.0)
EDGE = 0.01  # um, width of the strip that finds the band at a side edge


# ROW SOURCES

@lru_cache(maxsize=None)
def kit_layout():
    return ring.kit_layout()


# The built layout stays in this cache because its cells die with it
@lru_cache(maxsize=None)
def our_layout(name):
    return stick.build(OUR_CELLS[name])


@lru_cache(maxsize=None)
def layer_numbers():
    return {name: key for key, name in kit.layer_names().items()}


def layer(name, purpose="drawing"):
    label = f"{name}.{purpose}"
    if label not in layer_numbers():
        raise LookupError(f"kit layer {label} not in the layer properties")
    return layer_numbers()[label]


def source_cell(name):
    layout = our_layout(name) if name in OUR_CELLS else kit_layout()
    cell = layout.cell(name)
    if cell is None:
        raise LookupError(f"{name}: no such cell in the kit GDS {ring.KIT_GDS}")
    return cell


def rails():
    template = json.loads((ROOT / "cells/template.json").read_text())
    return [(rail["net"], rail["box"]) for rail in template["rails"] if rail["layer"] == "Metal3"]


# ROW BUILD AND EXTRACTION

def placements(row):
    sources = {ring.name_of(entry): source_cell(ring.name_of(entry)) for entry in row}
    return ring.assemble([row], sources)


@lru_cache(maxsize=None)
def extract(row):
    layout, placed = placements(row)
    length = sum(width for _, _, width in placed[0])
    top = layout.top_cell()
    top.flatten(True)

    # Connectivity
    # The stack runs up to TopMetal2 because sg13g2_IOPadIOVdd ties its band
    # to the pad, and the pad meets the iovdd rails only on TopMetal2.
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    wiring = ["Cont"] + [name for pair in zip(kit.METALS, kit.VIAS + [None]) for name in pair if name]
    shapes = {name: netlist.make_layer(layout.layer(*layer(name)), name)
              for name in ["Activ", "pSD", "GatPoly", "NWell"] + wiring}
    ntap = (shapes["Activ"] - shapes["pSD"] - shapes["GatPoly"]) & shapes["NWell"]
    netlist.register(ntap, "ntap")
    stack = [shapes["NWell"], ntap] + [shapes[name] for name in wiring]
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(lower)
        netlist.connect(lower, upper)
    netlist.connect(stack[-1])
    netlist.extract_netlist()

    rail_boxes = [(net, db.DBox(0, box[1], length, box[3]).to_itype(layout.dbu)) for net, box in rails()]
    return netlist, ntap, shapes["Metal3"], rail_boxes, layout.dbu


# Seeds come from the cell's own n+ at its side edges, so a neighbour whose
# band overhangs the joint cannot stand in for a cell that has none
def band_rails(row, position):
    """Rail nets that the lower band of the cell at this place in the row reaches."""
    name, trans, width = placements(row)[1][0][position]
    cell = source_cell(name)
    layout = cell.layout()
    dbu = layout.dbu

    # Own n+ at each side edge
    own = db.Region(cell.begin_shapes_rec(layout.layer(*layer("Activ"))))
    for other in ("pSD", "GatPoly"):
        own -= db.Region(cell.begin_shapes_rec(layout.layer(*layer(other))))
    own &= db.Region(cell.begin_shapes_rec(layout.layer(*layer("NWell"))))
    edges = [db.DBox(0, BAND_Y[0], EDGE, BAND_Y[1]), db.DBox(width - EDGE, BAND_Y[0], width, BAND_Y[1])]
    pieces = [(own & db.Region(edge.to_itype(dbu))).bbox().to_dtype(dbu) for edge in edges]
    if any(piece.empty() for piece in pieces):
        raise LookupError(f"{row[position]}: no n+ band at a side edge between y {BAND_Y[0]} and {BAND_Y[1]}")

    # Band nets onto the Metal3 rails
    netlist, ntap, metal3, rail_boxes, row_dbu = extract(tuple(row))
    reached = set()
    for piece in pieces:
        net = netlist.probe_net(ntap, (trans * piece.center()).to_itype(row_dbu))
        if net is None:
            raise LookupError(f"{row[position]}: band piece at {piece} carries no net")
        metal = netlist.shapes_of_net(net, metal3, True)
        reached |= {name for name, box in rail_boxes if not (metal & db.Region(box)).is_empty()}
    return reached


# RING ROWS

IN, VSS, VDD, IOVDD = "sg13g2_IOPadIn", "sg13g2_IOPadVss", "sg13g2_IOPadVdd", "sg13g2_IOPadIOVdd"
FILLER = "sg13g2_Filler1000"


@pytest.mark.parametrize("row, expected", [
    pytest.param([IN, "rs4", VSS], {"iovdd"}, id="in-rs4-vss"),
    pytest.param([VSS, "rs4", FILLER, IN], {"iovdd"}, id="vss-rs4-filler-in"),
    pytest.param([IN, FLIPPED + "rs4", FLIPPED + VSS], {"iovdd"}, id="in-rs4-vss-flipped"),
    pytest.param([VDD, "mr4", "rs4", FLIPPED + "mr4", IN], {"iovdd"}, id="vdd-mr4-rs4-mr4-in"),
    pytest.param([IN, "mr4", IOVDD], {"iovdd"}, id="in-mr4-iovdd"),
    pytest.param([IN, VSS, VDD], set(), id="kit-only-untied"),
    pytest.param([IN, IOVDD, VSS], {"iovdd"}, id="kit-only-iovdd"),
])
def test_pad_band_reaches_rails(row, expected):
    for position, entry in enumerate(row):
        if entry.removeprefix(FLIPPED).startswith("sg13g2_IOPad"):
            assert band_rails(row, position) == expected, f"{entry} at place {position} of {row}"


# HELPER FAILURES

def test_unknown_kit_cell_raises():
    with pytest.raises(LookupError, match="sg13g2_IOPadNone"):
        band_rails([IN, "sg13g2_IOPadNone", VSS], 0)


def test_missing_band_raises():
    with pytest.raises(LookupError, match="no n\\+ band"):
        band_rails([IN, "sg13g2_Filler200", VSS], 1)

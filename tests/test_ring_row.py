import json
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import kit, stick

ROOT = Path(__file__).resolve().parents[1]
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
OUR_CELLS = {"rs4": "cells/rs4.stick"}
FLIPPED = "flipped "
BAND_Y = (6.0, 7.0)
EDGE = 10  # dbu, width of the strip that finds the band at a side edge


# ROW SOURCES

@lru_cache(maxsize=None)
def kit_layout():
    layout = db.Layout()
    layout.read(str(kit.kit_root() / KIT_GDS))
    return layout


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
        raise LookupError(f"{name}: no such cell in the kit GDS {KIT_GDS}")
    return cell


def width_of(cell):
    boundary = cell.layout().layer(*layer("prBoundary", "boundary"))
    return db.Region(cell.begin_shapes_rec(boundary)).bbox().width()


def rails():
    template = json.loads((ROOT / "cells/template.json").read_text())
    return [(rail["net"], rail["box"]) for rail in template["rails"] if rail["layer"] == "Metal3"]


# ROW BUILD AND EXTRACTION

def placements(row):
    places, offset = [], 0
    for entry in row:
        cell = source_cell(entry.removeprefix(FLIPPED))
        width = width_of(cell)
        trans = db.Trans(db.Trans.M90, offset + width, 0) if entry.startswith(FLIPPED) else db.Trans(offset, 0)
        places.append((cell, trans, width))
        offset += width
    return places, offset


@lru_cache(maxsize=None)
def extract(row):
    places, length = placements(row)
    layout = db.Layout()
    layout.dbu = kit_layout().dbu
    top = layout.create_cell("row")
    copies = {}
    for cell, trans, _ in places:
        if cell.name not in copies:
            copies[cell.name] = layout.create_cell(cell.name)
            copies[cell.name].copy_tree(cell)
        top.insert(db.CellInstArray(copies[cell.name].cell_index(), trans))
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

    rail_boxes = [(net, db.Box(0, round(box[1] / layout.dbu), length, round(box[3] / layout.dbu)))
                  for net, box in rails()]
    return netlist, ntap, shapes["Metal3"], rail_boxes


# Seeds come from the cell's own n+ at its side edges, so a neighbour whose
# band overhangs the joint cannot stand in for a cell that has none
def band_rails(row, position):
    """Rail nets that the lower band of the cell at this place in the row reaches."""
    places, _ = placements(row)
    cell, trans, width = places[position]
    layout = cell.layout()
    dbu = layout.dbu

    # Own n+ at each side edge
    own = db.Region(cell.begin_shapes_rec(layout.layer(*layer("Activ"))))
    for name in ("pSD", "GatPoly"):
        own -= db.Region(cell.begin_shapes_rec(layout.layer(*layer(name))))
    own &= db.Region(cell.begin_shapes_rec(layout.layer(*layer("NWell"))))
    bottom, top = (round(y / dbu) for y in BAND_Y)
    edges = [db.Box(0, bottom, EDGE, top), db.Box(width - EDGE, bottom, width, top)]
    pieces = [(own & db.Region(edge)).bbox() for edge in edges]
    if any(piece.empty() for piece in pieces):
        raise LookupError(f"{row[position]}: no n+ band at a side edge between y {BAND_Y[0]} and {BAND_Y[1]}")

    # Band nets onto the Metal3 rails
    netlist, ntap, metal3, rail_boxes = extract(tuple(row))
    reached = set()
    for piece in pieces:
        net = netlist.probe_net(ntap, trans * piece.center())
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

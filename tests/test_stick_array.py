import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import kit, ring, stick, views

CASES = Path("tests/cases/stick")
TEMPLATE = json.loads(Path("cells/template.json").read_text())
DRC_CORES = 2


def builder(name):
    parsed = stick.parse(CASES / f"{name}.stick")
    built = stick.Builder(parsed, stick.load_template(parsed))
    built.build()
    return built


def region(layout, name, cell=None):
    index = layout.find_layer(*kit.layer_number(name))
    cell = cell or layout.top_cell()
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def dbox(box, layout):
    return db.Region(db.DBox(*box).to_itype(layout.dbu))


def net_finder(layout):
    """Net of a point on a metal, with Metal1 to Metal3 and their vias connected, on a flat copy."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("flat")
    top.copy_tree(layout.top_cell())
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    layers = {}
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        layers[name] = l2n.make_layer(flat.layer(*kit.layer_number(f"{name}.drawing")), name)
        l2n.connect(layers[name])
    for lower, via, upper in (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3")):
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.extract_netlist()

    def find(layer, point):
        net = l2n.probe_net(layers[layer], db.DPoint(*point))
        assert net is not None, f"no {layer} at {point}"
        return net.cluster_id

    return find


def terminal_nets(built, find):
    """Net of every strapped terminal's pin, by (device, terminal)."""
    nets = {}
    for name, (_, terminals) in built.terminals.items():
        for terminal, (metal, box) in terminals.items():
            nets[(name, terminal)] = find(metal, (box.center().x, box.center().y))
    return nets


# TWO PITCHES

@pytest.fixture(scope="module")
def two():
    return builder("two_pitches")


def test_two_pitches_span_the_whole_width(two):
    layout = two.layout
    assert layout.top_cell().dbbox() == db.DBox(0, 0, 160, 180)
    boundary = region(layout, "prBoundary.boundary")
    assert (boundary ^ dbox((0, 0, 160, 180), layout)).is_empty()

    for rail in TEMPLATE["rails"]:
        x0, y0, x1, y1 = rail["box"]
        assert (dbox((x0, y0, x1 + 80, y1), layout) - region(layout, f"{rail['layer']}.drawing")).is_empty(), rail
    for layer in TEMPLATE["bias"]["layers"]:
        x0, y0, x1, y1 = TEMPLATE["bias"]["box"]
        assert (dbox((x0, y0, x1 + 80, y1), layout) - region(layout, f"{layer}.drawing")).is_empty()
    guard = TEMPLATE["guard"]
    for name, key in (("Metal1.drawing", "metal1"), ("NWell.drawing", "nwell"), ("Activ.drawing", "activ")):
        x0, y0, x1, y1 = guard[key]
        assert (dbox((x0, y0, x1 + 80, y1), layout) - region(layout, name)).is_empty(), name

    pins = [shape.dbox for shape in layout.top_cell().shapes(layout.find_layer(*kit.layer_number("Metal3.pin"))).each()]
    assert pins and all((box.left, box.right) == (0, 160) for box in pins)


# A label at the centre of a wide cell can sit on a joint between pitches, so
# every label stays at the first pitch's centre; 79.9 would be off it.
def test_two_pitches_label_at_the_first_pitch(two):
    layout = two.layout
    labels = [shape.text for shape in layout.top_cell().shapes(layout.find_layer(*kit.layer_number("Metal3.text"))).each()
              if shape.is_text()]
    assert labels and all(abs(label.x * layout.dbu - 40.0) < 1e-9 for label in labels)
    assert sorted({label.string for label in labels}) == ["bias", "iovdd", "iovss", "vdd", "vss"]


def test_two_pitches_repeat_plugs_and_tabs(two):
    layout = two.layout
    assert two.plugs == [10, 30, 50, 70, 90, 110, 130, 150]
    via3 = region(layout, "Via3.drawing")
    metal4 = region(layout, "Metal4.drawing")
    for x in two.plugs:
        assert not (via3 & dbox((x - 2, 66, x + 2, 91.5), layout)).is_empty(), f"no iovdd plug at x {x}"
        assert not (metal4 & dbox((x + 2.5, 156.5, x + 5.5, 159.5), layout)).is_empty(), f"no vdd tab at x {x}"


# The keep-out holds at the outer edges only: the col track crosses the
# joint of the two pitches at x 80.
def test_two_pitches_keep_out_at_the_outer_edges(two):
    layout = two.layout
    below = db.Region()
    for name in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
                 "Metal2.drawing", "pSD.drawing", "nSD.drawing"):
        below += region(layout, name)
    above_guard = TEMPLATE["guard"]["nwell"][3]
    for edge in ((0, above_guard, 2.5, 180), (157.5, above_guard, 160, 180)):
        assert (below & dbox(edge, layout)).is_empty(), edge
    assert not (region(layout, "Metal1.drawing") & dbox((77.5, 119, 82.5, 121), layout)).is_empty()


@pytest.mark.parametrize("right, refused", [("157.5", False), ("157.505", True)])
def test_two_pitches_right_edge(right, refused, tmp_path):
    text = (CASES / "two_pitches.stick").read_text().replace("net col", "net col spare")
    path = tmp_path / "edge.stick"
    path.write_text(text + f"track spare Metal2 y=60 w=0.5 x=154.5:{right}\n")
    if refused:
        with pytest.raises(stick.StickError, match=r"edge.stick:\d+: track at x 154.5:157.505 .* outside"):
            stick.build(path)
    else:
        stick.build(path)


def test_two_pitches_mirror_about_the_whole_width(tmp_path):
    path = tmp_path / "mirrored.stick"
    path.write_text((CASES / "two_pitches.stick").read_text() + "mirror x\n")
    layout = stick.build(path)
    assert layout.top_cell().dbbox() == db.DBox(0, 0, 160, 180)
    metal2 = region(layout, "Metal2.drawing")
    assert not (metal2 & dbox((6.2, 10, 6.8, 60), layout)).is_empty()
    assert (metal2 & dbox((153.2, 10, 153.8, 60), layout)).is_empty()


def test_two_pitches_lef(tmp_path):
    gds = tmp_path / "two.gds"
    stick.build(CASES / "two_pitches.stick").write(str(gds))
    written = views.build_views(CASES / "two_pitches.stick", gds, tmp_path)
    lef = (tmp_path / "lef" / "two.lef").read_text()
    assert "  SIZE 160.000 BY 180.000 ;" in lef
    pins = lef.split("  OBS")[0]
    rects = re.findall(r"RECT (\S+) \S+ (\S+) \S+ ;", pins)
    assert rects and all(rect == ("0.000", "160.000") for rect in rects)
    summary = (tmp_path / "layout" / "two.txt").read_text()
    assert re.search(r"^prBoundary.boundary +189/4 +28800\.000000 ", summary, re.M)
    assert len(written) == 3


def test_two_pitches_pass_the_kit_drc_in_a_ring_row(tmp_path):
    layout = stick.build(CASES / "two_pitches.stick")
    kit_cells = ring.kit_layout()
    sources = {"two": layout.cell("two"), "sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn"),
               "sg13g2_Filler1000": kit_cells.cell("sg13g2_Filler1000")}
    rows, _ = ring.assemble([("sg13g2_IOPadIn", "two", "sg13g2_Filler1000", "~two")], sources)
    gds = tmp_path / "two_row.gds"
    rows.write(str(gds))
    assert ring.run_drc(gds, tmp_path / "drc", DRC_CORES) == {}


# ARRAYS

@pytest.fixture(scope="module")
def block():
    return builder("array_block")


def test_array_block_devices(block):
    names = sorted(device.name for device in block.stick.devices)
    assert len(names) == 45
    assert names == sorted(f"Q_{row}_{column}" for row in range(1, 16) for column in range(1, 4))
    corner = next(device for device in block.stick.devices if device.name == "Q_15_3")
    assert (corner.x, corner.y) == pytest.approx((7.7 + 2 * 23.97, 13 + 14 * 8))
    pcells = {}
    for instance in block.top.each_inst():
        name = instance.cell.pcell_declaration().name()
        pcells[name] = pcells.get(name, 0) + 1
    assert pcells == {"npn13G2": 45, "ptap1": 4}
    assert {(round(outline.width(), 3), round(outline.height(), 3)) for outline, _ in block.outlines} == {(23.35, 7.11)}


def test_array_block_nets(block):
    find = net_finder(block.layout)
    nets = terminal_nets(block, find)
    vdd, vss = find("Metal3", (40, 169)), find("Metal3", (40, 149))
    collectors = {nets[(name, "C")] for name, _ in nets}
    emitters = {nets[(name, "E")] for name, _ in nets}
    bases = {nets[(name, "B")] for name, _ in nets}
    assert collectors == {vdd}
    assert emitters == {vss}
    assert len(bases) == 1 and bases.isdisjoint({vdd, vss})
    assert sum(1 for key in nets if key[1] in "CBE") == 135


def test_array_row_tracks(block):
    tracks = [track for net in ("vdd", "base") for track, _ in block.tracks[net] if track.array == "Q"]
    assert len(tracks) == 30
    first = next(track for track in tracks if track.net == "base" and track.row == 1)
    assert (first.y, first.x0, first.x1) == pytest.approx((10.8, 4.35, 7.7 + 2 * 23.97 + 20))


def test_wildcard_strap_matches_one_row(tmp_path):
    text = (CASES / "array_block.stick").read_text().replace("strap Q_*.C vdd Metal1 w=2",
                                                              "strap Q_3_*.C vdd Metal1 w=2")
    path = tmp_path / "row3.stick"
    path.write_text(text)
    parsed = stick.parse(path)
    built = stick.Builder(parsed, stick.load_template(parsed))
    built.build()
    find = net_finder(built.layout)
    vdd = find("Metal3", (40, 169))
    joined = sorted(name for name, (_, terminals) in built.terminals.items()
                    if find("Metal1", (terminals["C"][1].center().x, terminals["C"][1].center().y)) == vdd)
    assert joined == ["Q_3_1", "Q_3_2", "Q_3_3"]


# Touching outlines are allowed and 5 nm of overlap is not, and the error
# falls on the later line whichever device comes first.
@pytest.mark.parametrize("dx, refused", [("23.35", False), ("23.345", True)])
def test_array_outlines_just_touching(dx, refused, tmp_path):
    path = tmp_path / "touch.stick"
    text = (CASES / "good.stick").read_text() + f"array A npn13G2 x=10 y=40 rows=1 columns=2 dx={dx} dy=8 Nx=10\n"
    path.write_text(text)
    line = len(text.splitlines())
    if refused:
        with pytest.raises(stick.StickError, match=rf"touch.stick:{line}: device A_1_2 at .* overlaps device A_1_1"):
            stick.build(path)
    else:
        stick.build(path)


@pytest.mark.parametrize("first, second", [("Q1", "Q9"), ("Q9", "Q1")])
def test_overlap_reported_on_the_later_line(first, second, tmp_path):
    devices = {"Q1": "device Q1 npn13G2 x=12 y=100 Nx=1", "Q9": "device Q9 npn13G2 x=13 y=101 Nx=1"}
    text = (CASES / "good.stick").read_text().replace("device Q1 npn13G2 x=12 y=100 Nx=1",
                                                      f"{devices[first]}\n{devices[second]}")
    path = tmp_path / "overlap.stick"
    path.write_text(text)
    line = text.splitlines().index(devices[second]) + 1
    with pytest.raises(stick.StickError, match=rf"overlap.stick:{line}: device {second} .* overlaps device {first}"):
        stick.build(path)


# The kit's DRC on the block and on the rail-entry parts, each alone in its
# own row, in one run
def test_array_block_and_trig_parts_pass_the_kit_drc(tmp_path):
    block = stick.build(CASES / "array_block.stick")
    parts = stick.build(CASES / "trig_parts.stick")
    rows, _ = ring.assemble([("block",), ("trig_parts",)],
                            {"block": block.cell("block"), "trig_parts": parts.cell("trig_parts")})
    gds = tmp_path / "alone.gds"
    rows.write(str(gds))
    assert ring.run_drc(gds, tmp_path / "drc", DRC_CORES) == {}


# TERMINALS OF THE RAIL-ENTRY PCELLS

@pytest.fixture(scope="module")
def parts():
    return builder("trig_parts")


def pcell_shapes(pcell, params, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    kit.pcell_library()
    cell = layout.create_cell(pcell, "SG13_dev", params)
    shapes = {}
    for name in layers:
        index = layout.find_layer(*kit.layer_number(name))
        merged = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        shapes[name] = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in merged.each()),
                              key=lambda box: (box.left, box.bottom))
    texts = {}
    index = layout.find_layer(*kit.layer_number("TEXT.drawing"))
    if index is not None:
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                texts[shape.shape().text_string] = (shape.trans() * shape.shape().text).position().to_dtype(layout.dbu)
    return shapes, texts


def test_pmos_hv_terminals(parts):
    shapes, _ = pcell_shapes("pmosHV", {"w": "10u", "l": "10u", "ng": 1},
                             ["Metal1.pin", "GatPoly.pin", "Activ.drawing"])
    origin = db.DVector(40, 90)
    device, terminals = parts.terminals["P1"]
    source, drain = shapes["Metal1.pin"]
    assert source == db.DBox(0.07, 0, 0.23, 10) and drain == db.DBox(10.45, 0, 10.61, 10)
    assert terminals["S"] == ("Metal1", source.moved(origin))
    assert terminals["D"] == ("Metal1", drain.moved(origin))

    # the gate of a 10 um wide device is one poly pin 10 um long and 10 um
    # wide, past the Activ by the endcap at each end
    (gate,) = shapes["GatPoly.pin"]
    (activ,) = shapes["Activ.drawing"]
    assert gate == db.DBox(0.34, -0.18, 10.34, 10.18) and activ.top == 10
    layer, head = terminals["G"]
    head = head.moved(-origin)
    assert layer == "Metal1"
    assert gate.left < head.left and head.right < gate.right
    assert head.left - source.right >= 0.18 and drain.left - head.right >= 0.18
    assert head.bottom > activ.top and head.height() >= 0.19 + 2 * 0.05

    layout = parts.layout
    cuts = region(layout, "Cont.drawing", layout.top_cell()) & dbox((40, 90 + activ.top, 51, 101), layout)
    poly = region(layout, "GatPoly.drawing")
    assert cuts.count() > 20
    assert (cuts - poly).is_empty()
    for cut in cuts.each():
        box = cut.bbox().to_dtype(layout.dbu)
        assert box.bottom - (90 + activ.top) >= 0.14 - 1e-9
        assert box.inside(terminals["G"][1])


def test_ntap1_terminal(parts):
    shapes, _ = pcell_shapes("ntap1", {"w": "1u", "l": "1u"}, ["Metal1.pin", "NWell.pin"])
    (tie,) = shapes["Metal1.pin"]
    (well,) = shapes["NWell.pin"]
    assert tie.inside(well)
    assert parts.terminals["T1"][1]["TIE"] == ("Metal1", tie.moved(db.DVector(51.57, 90)))


# diodevss_2kv names its pins in text on the PCell: PAD and VSS on the two
# Metal2 pins, VDD on the Metal1 of the guard ring
def test_esd_diodevss_2kv_terminals(parts):
    shapes, texts = pcell_shapes("esd", {"model": "diodevss_2kv"}, ["Metal1.pin", "Metal2.pin"])
    origin = db.DVector(10, 20)
    _, terminals = parts.terminals["D1"]
    assert sorted(terminals) == ["PAD", "VDD", "VSS"]
    for name in ("PAD", "VSS", "VDD"):
        layer, box = terminals[name]
        assert box.moved(-origin) in shapes[f"{layer}.pin"], name
        assert box.moved(-origin).contains(texts[name]), name
    assert shapes["Metal2.pin"][0] == db.DBox(-2.08, 7.745, 1.52, 29.305)
    assert shapes["Metal2.pin"][1] == db.DBox(7.38, 3.725, 10.98, 33.325)
    assert shapes["Metal1.pin"] == [db.DBox(0, 35.7, 9.72, 37.05)]


def test_trig_parts_nets(parts):
    find = net_finder(parts.layout)
    nets = terminal_nets(parts, find)
    vdd, vss, iovdd = find("Metal3", (40, 169)), find("Metal3", (40, 149)), find("Metal3", (40, 80))
    assert nets[("D1", "PAD")] == vdd and nets[("P1", "G")] == vdd
    assert nets[("D1", "VSS")] == vss
    assert nets[("D1", "VDD")] == iovdd
    base = {nets[("P1", "S")], nets[("P1", "D")], nets[("T1", "TIE")]}
    assert len(base) == 1 and base.isdisjoint({vdd, vss, iovdd})

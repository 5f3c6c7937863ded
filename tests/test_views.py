import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import kit, views as views_module

ROOT = Path(__file__).resolve().parents[1]
RS4 = "cells/rs4.stick"
GOOD = "tests/cases/stick/good.stick"
GARBLED = "tests/cases/stick/garbled.stick"
PORTS = ["vdd", "vss", "iovdd", "iovss", "bias"]
USES = {"vdd": "POWER", "vss": "GROUND", "iovdd": "POWER", "iovss": "GROUND", "bias": "SIGNAL"}


def run(module, *arguments):
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def make_gds(stick, gds):
    result = run("duneclamp.stick", stick, "-o", gds)
    assert result.returncode == 0, result.stderr
    return gds


def make_views(stick, gds, output):
    result = run("duneclamp.views", stick, "--gds", gds, "-o", output)
    assert result.returncode == 0, result.stderr
    return output


# LEF READER

def read_lef(path):
    """The one macro of a LEF written by duneclamp.views, refusing any line it does not know."""
    macro = {"name": None, "class": None, "size": None, "symmetry": None, "pins": {}, "obs": {}}
    pin = layer = None
    in_obs = in_port = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}: {line.strip()!r}"
        if not words or words[0].startswith("#"):
            continue
        if words[-1] == ";":
            words = words[:-1]
        keyword, values = words[0], words[1:]

        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "ORIGIN", "FOREIGN", "DIRECTION"):
            continue
        if keyword == "MACRO":
            assert macro["name"] is None and len(values) == 1, where
            macro["name"] = values[0]
        elif keyword == "CLASS":
            macro["class"] = " ".join(values)
        elif keyword == "SYMMETRY":
            macro["symmetry"] = " ".join(values)
        elif keyword == "SIZE":
            assert len(values) == 3 and values[1] == "BY", where
            macro["size"] = (values[0], values[2])
        elif keyword == "PIN":
            assert pin is None and len(values) == 1 and values[0] not in macro["pins"], where
            pin = values[0]
            macro["pins"][pin] = {"use": None, "rects": {}}
        elif keyword == "USE":
            assert pin is not None, where
            macro["pins"][pin]["use"] = values[0]
        elif keyword == "PORT":
            assert pin is not None and not in_port, where
            in_port, layer = True, None
        elif keyword == "OBS":
            assert pin is None, where
            in_obs, layer = True, None
        elif keyword == "LAYER":
            assert (in_port and values[0] in kit.METALS) or (in_obs and values[0] in kit.METALS + kit.VIAS), where
            layer = values[0]
        elif keyword == "RECT":
            assert layer is not None and len(values) == 4, where
            assert all(re.fullmatch(r"-?\d+\.\d{3}", value) for value in values), where
            owner = macro["pins"][pin]["rects"] if in_port else macro["obs"]
            owner.setdefault(layer, []).append(tuple(values))
        elif keyword == "END" and not values:
            assert in_port or in_obs, where
            in_port = in_obs = False
        elif keyword == "END" and values == [pin]:
            assert not in_port, where
            pin = None
        elif keyword == "END" and values in ([macro["name"]], ["LIBRARY"]):
            assert pin is None and not in_port and not in_obs, where
        else:
            pytest.fail(f"unknown LEF line {where}")
    return macro


def box(rect, dbu):
    return db.Box(*(round(float(value) / dbu) for value in rect))


def region(rects, dbu):
    result = db.Region()
    for rect in rects:
        result.insert(box(rect, dbu))
    return result


def pin_region(macro, layer, dbu):
    return region([rect for pin in macro["pins"].values() for rect in pin["rects"].get(layer, [])], dbu)


def read_metal(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None, f"{gds} has no cell {cell}"
    layers = kit.layer_map()
    metal = {}
    for name in kit.METALS:
        index = layout.find_layer(*layers[name]["drawing"])
        metal[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return metal, layout.dbu


# GDS AND VIEWS

@pytest.fixture(scope="module")
def rs4_gds(tmp_path_factory):
    return make_gds(RS4, tmp_path_factory.mktemp("rs4") / "rs4.gds")


@pytest.fixture(scope="module")
def good_gds(tmp_path_factory):
    return make_gds(GOOD, tmp_path_factory.mktemp("good") / "one.gds")


@pytest.fixture(scope="module")
def rs4_views(rs4_gds):
    return make_views(RS4, rs4_gds, rs4_gds.parent / "views")


@pytest.fixture(scope="module")
def good_views(good_gds):
    return make_views(GOOD, good_gds, good_gds.parent / "views")


# RS4 ABSTRACT

def test_rs4_macro(rs4_views):
    macro = read_lef(rs4_views / "lef" / "rs4.lef")
    assert macro["name"] == "rs4"
    assert macro["class"] == "BLOCK"
    assert macro["size"] == ("80.000", "180.000")
    assert macro["symmetry"] == "X Y"
    assert list(macro["pins"]) == PORTS
    assert {name: pin["use"] for name, pin in macro["pins"].items()} == USES


# The bias track on Metal3 is (0, 135, 80, 139) in cells/template.json.
def test_rs4_bias_pin_is_the_template_box(rs4_views):
    template = json.loads((ROOT / "cells" / "template.json").read_text())
    assert template["bias"]["box"] == [0.0, 135.0, 80.0, 139.0]
    macro = read_lef(rs4_views / "lef" / "rs4.lef")
    assert macro["pins"]["bias"]["rects"]["Metal3"] == [("0.000", "135.000", "80.000", "139.000")]


@pytest.mark.parametrize("stick, cell", [("rs4", "rs4"), ("good", "one")])
def test_pins_and_obs_cover_the_metal(stick, cell, request):
    gds = request.getfixturevalue(f"{stick}_gds")
    views = request.getfixturevalue(f"{stick}_views")
    macro = read_lef(views / "lef" / f"{cell}.lef")
    metal, dbu = read_metal(gds, cell)
    assert all(not metal[layer].is_empty() for layer in kit.METALS)

    for name, pin in macro["pins"].items():
        for layer, rects in pin["rects"].items():
            for rect in rects:
                undrawn = db.Region(box(rect, dbu)) - metal[layer]
                assert undrawn.is_empty(), f"{name} pin {layer} {rect} not on drawn metal: {undrawn}"

    for layer in kit.METALS:
        pins = pin_region(macro, layer, dbu)
        obs = region(macro["obs"].get(layer, []), dbu)
        bare = metal[layer] - (pins + obs)
        assert bare.is_empty(), f"{layer} metal outside every PIN and OBS: {bare}"
        assert (obs & pins).area() == 0, f"{layer} OBS overlaps a PIN: {obs & pins}"


# The cell is blocked on every layer: OBS and PIN together tile the cell on
# each metal without overlap, and OBS alone covers it on each via layer.
def test_rs4_obs_covers_the_cell(rs4_views):
    macro = read_lef(rs4_views / "lef" / "rs4.lef")
    dbu = 0.001
    cell = db.Region(db.Box(0, 0, 80000, 180000))
    for layer in kit.METALS:
        pins = pin_region(macro, layer, dbu)
        obs = region(macro["obs"].get(layer, []), dbu)
        assert ((pins + obs).merged() ^ cell).is_empty(), layer
        assert (obs & pins).area() == 0, layer
    for layer in kit.VIAS:
        assert (region(macro["obs"][layer], dbu) ^ cell).is_empty(), layer


def test_header_names_the_gds_read(rs4_gds, tmp_path):
    gds = tmp_path / "elsewhere" / "copy.gds"
    gds.parent.mkdir()
    gds.write_bytes(rs4_gds.read_bytes())
    views = make_views(RS4, gds, tmp_path / "views")
    assert (views / "lef" / "rs4.lef").read_text().splitlines()[0] == (
        f"# rs4 abstract, generated by duneclamp.views from {RS4} and {gds}; do not edit")
    assert (views / "layout" / "rs4.txt").read_text().splitlines()[0] == (
        f"# rs4 layout summary, generated by duneclamp.views from {gds}; do not edit")


# LAYOUT SUMMARY

def summary(path):
    rows = {}
    for line in Path(path).read_text().splitlines()[2:]:
        name, gds, area, polygons, texts, bbox, digest = line.split()
        assert re.fullmatch(r"[0-9a-f]{64}", digest), line
        rows[name] = (gds, Decimal(area), int(polygons), int(texts), tuple(Decimal(v) for v in bbox.split(",")), digest)
    return rows


# Metal3 holds only the template's rails and the bias track in rs4, so its
# merged area and piece count follow from cells/template.json.
def test_summary_against_the_template(rs4_views):
    template = json.loads((ROOT / "cells" / "template.json").read_text())
    boxes = [entry["box"] for entry in template["rails"] if entry["layer"] == "Metal3"] + [template["bias"]["box"]]
    area = sum(Decimal(str(x1 - x0)) * Decimal(str(y1 - y0)) for x0, y0, x1, y1 in boxes)
    rows = summary(rs4_views / "layout" / "rs4.txt")
    assert rows["Metal3.drawing"][:3] == ("30/0", area, len(boxes))
    assert rows["Metal3.text"][3] == len(boxes)
    assert rows["prBoundary.boundary"][:5] == ("189/4", Decimal("14400.000000"), 1, 0,
                                               (Decimal(0), Decimal(0), Decimal(80), Decimal(180)))


def added_gds(source, target, layer, box):
    """Copy of the rs4 GDS with one more box in its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    layout.cell("rs4").shapes(layout.layer(*layer)).insert(box)
    layout.write(str(target))
    return target


def moved_gds(source, target, layer, box, dx):
    """Copy of the rs4 GDS with one top-cell box moved sideways."""
    layout = db.Layout()
    layout.read(str(source))
    shapes = layout.cell("rs4").shapes(layout.find_layer(*layer))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == box]
    assert len(found) == 1
    shapes.erase(found[0])
    shapes.insert(box.moved(dx, 0))
    layout.write(str(target))
    return target


# Q1's collector strap of rs4 ends in the col track, so one dbu sideways keeps
# Metal1's merged area, count and bounding box, and only the hash shows it.
@pytest.mark.parametrize("dx", [1, -1])
def test_summary_shows_a_strap_moved_one_dbu(rs4_gds, rs4_views, dx, tmp_path):
    strap = db.Box(11850, 101010, 12150, 120250)
    gds = moved_gds(rs4_gds, tmp_path / "moved.gds", kit.layer_map()["Metal1"]["drawing"], strap, dx)
    views = make_views(RS4, gds, tmp_path / "views")
    before, after = summary(rs4_views / "layout" / "rs4.txt"), summary(views / "layout" / "rs4.txt")
    assert list(after) == list(before)
    assert [name for name in before if after[name] != before[name]] == ["Metal1.drawing"]
    assert after["Metal1.drawing"][:5] == before["Metal1.drawing"][:5]
    assert after["Metal1.drawing"][5] != before["Metal1.drawing"][5]


def test_same_gds_gives_the_same_summary(rs4_gds, rs4_views, tmp_path):
    again = make_views(RS4, rs4_gds, tmp_path / "views")
    assert (again / "layout" / "rs4.txt").read_bytes() == (rs4_views / "layout" / "rs4.txt").read_bytes()


# SUMMARY OF A DRAWN LAYOUT

METAL1_CANONICAL = (
    "P -1500,-500 -1500,1000 0,1000 0,-500\n"
    "P 12000,0 12000,1000 14000,1000 14000,0\n"
    "P 2000,0 2000,3000 3000,3000 3000,1000 4000,1000 4000,0\n"
    "P 6000,0 6000,4000 10000,4000 10000,0 / 7000,1000 9000,1000 9000,3000 7000,3000\n")
TEXT_CANONICAL = "T -300,50 vss\nT 100,200 vdd\n"


def drawn_layout():
    """A box below the origin, an L drawn anticlockwise from a collinear point, a ring and two overlapping boxes on
    Metal1, two labels, and an empty Metal2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one")
    metal1 = top.shapes(layout.layer(8, 0))
    metal1.insert(db.Box(-1500, -500, 0, 1000))
    corners = [(3000, 0), (4000, 0), (4000, 1000), (3000, 1000), (3000, 3000), (2000, 3000), (2000, 0)]
    metal1.insert(db.SimplePolygon([db.Point(x, y) for x, y in corners], True))
    ring = db.Polygon(db.Box(6000, 0, 10000, 4000))
    ring.insert_hole(db.Box(7000, 1000, 9000, 3000))
    metal1.insert(ring)
    metal1.insert(db.Box(12000, 0, 13000, 1000))
    metal1.insert(db.Box(12500, 0, 14000, 1000))
    labels = top.shapes(layout.layer(8, 25))
    labels.insert(db.Text("vdd", db.Trans(100, 200)))
    labels.insert(db.Text("vss", db.Trans(-300, 50)))
    layout.layer(10, 0)
    return layout, top


def drawn_summary(layout, top):
    return views_module.summary_text("one", "one.gds", layout, top).splitlines()


# The digests are written out so that a change of the canonical text or of the
# hash shows on any machine.
def test_summary_of_a_drawn_layout():
    layout, top = drawn_layout()
    region = db.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
    assert views_module.canonical_text(region, []) == METAL1_CANONICAL
    assert hashlib.sha256(METAL1_CANONICAL.encode()).hexdigest() == (
        "91a96642a3f5569843079e9904775d0e5519c69755864ca24b0140dae9d1d928")
    assert hashlib.sha256(TEXT_CANONICAL.encode()).hexdigest() == (
        "3a8cd4d220a51175b9dc0626675913e88d6b3239b41ec24b9e421825bf891143")
    lines = drawn_summary(layout, top)
    assert lines[0] == "# one layout summary, generated by duneclamp.views from one.gds; do not edit"
    assert [line.split() for line in lines[2:]] == [
        ["Metal1.drawing", "8/0", "20.250000", "4", "0", "-1.500,-0.500,14.000,4.000",
         "91a96642a3f5569843079e9904775d0e5519c69755864ca24b0140dae9d1d928"],
        ["Metal1.text", "8/25", "0.000000", "0", "2", "-0.300,0.050,0.100,0.200",
         "3a8cd4d220a51175b9dc0626675913e88d6b3239b41ec24b9e421825bf891143"],
    ]


def test_canonical_text_ignores_start_and_turn():
    corners = [(2000, 0), (2000, 3000), (3000, 3000), (3000, 1000), (4000, 1000), (4000, 0)]
    texts = set()
    for start in range(len(corners)):
        for turn in (corners, corners[::-1]):
            points = [db.Point(x, y) for x, y in turn[start:] + turn[:start]]
            texts.add(views_module.canonical_text(db.Region(db.Polygon(points)), []))
    assert texts == {"P 2000,0 2000,3000 3000,3000 3000,1000 4000,1000 4000,0\n"}


def test_empty_layer_has_no_row():
    layout, top = drawn_layout()
    without = db.Layout()
    without.dbu = layout.dbu
    copy = without.create_cell("one")
    for key in ((8, 0), (8, 25)):
        copy.shapes(without.layer(*key)).insert(top.shapes(layout.find_layer(*key)))
    assert layout.find_layer(10, 0) is not None and without.find_layer(10, 0) is None
    assert drawn_summary(layout, top) == drawn_summary(without, copy)


def test_empty_cell_is_refused():
    layout = db.Layout()
    top = layout.create_cell("one")
    layout.layer(8, 0)
    with pytest.raises(views_module.ViewError, match="one.gds: cell one is empty"):
        views_module.summary_text("one", "one.gds", layout, top)


@pytest.mark.parametrize("dx, dy", [(1, 0), (0, -1)])
def test_label_moved_one_dbu(dx, dy):
    layout, top = drawn_layout()
    before = drawn_summary(layout, top)
    labels = top.shapes(layout.find_layer(8, 25))
    vdd = next(shape for shape in labels.each() if shape.text_string == "vdd")
    vdd.text = db.Text("vdd", db.Trans(100 + dx, 200 + dy))
    after = drawn_summary(layout, top)
    assert after[:3] == before[:3]
    assert after[3].split()[:5] == before[3].split()[:5]
    assert after[3].split()[6] != before[3].split()[6]


def test_database_unit_of_no_power_of_ten():
    layout, top = drawn_layout()
    layout.dbu = 0.0025
    with pytest.raises(views_module.ViewError, match="one.gds: database unit 0.0025 um is no power of ten"):
        drawn_summary(layout, top)


def test_summary_refuses_a_foreign_layer(rs4_gds, tmp_path):
    gds = added_gds(rs4_gds, tmp_path / "foreign.gds", (999, 0), db.Box(10000, 10000, 11000, 11000))
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output,
                   f"{gds}: layer 999/0 is not a kit layer")


# REPEATABILITY

def body(path):
    return Path(path).read_text().splitlines()[1:]


VIEWS = ["lef/rs4.lef", "verilog/rs4.v", "layout/rs4.txt"]


def test_committed_views_are_fresh(rs4_views):
    for name in VIEWS:
        assert body(rs4_views / name) == body(ROOT / name), name


def test_two_builds_identical(rs4_views, tmp_path):
    gds = make_gds(RS4, tmp_path / "rs4.gds")
    again = make_views(RS4, gds, tmp_path / "views")
    for name in VIEWS:
        assert body(again / name) == body(rs4_views / name), name


# PORT ORDER

def test_reordered_ports(rs4_views, tmp_path):
    order = ["bias", "iovss", "vdd", "iovdd", "vss"]
    text = (ROOT / RS4).read_text()
    assert text.count("ports vdd vss iovdd iovss bias\n") == 1
    stick = tmp_path / "rs4.stick"
    stick.write_text(text.replace("ports vdd vss iovdd iovss bias\n", f"ports {' '.join(order)}\n"))
    views = make_views(stick, make_gds(stick, tmp_path / "rs4.gds"), tmp_path / "views")

    macro = read_lef(views / "lef" / "rs4.lef")
    plain = read_lef(rs4_views / "lef" / "rs4.lef")
    assert list(macro["pins"]) == order
    assert macro["pins"] == plain["pins"]
    assert macro["obs"] == plain["obs"]

    verilog = (views / "verilog" / "rs4.v").read_text()
    header = re.search(r"^module (\w+) \(([^)]*)\);$", verilog, re.MULTILINE)
    assert header and header.group(1) == "rs4"
    assert [port.strip() for port in header.group(2).split(",")] == order
    assert re.findall(r"^  inout wire (\w+);$", verilog, re.MULTILINE) == order


# REFUSED INPUTS

def assert_refused(result, output, *fragments):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert message.startswith("error: "), message
    for fragment in fragments:
        assert fragment in message, message
    assert not output.exists() or not [path for path in output.rglob("*") if path.is_file()]


def edited_gds(source, target, layer, purpose, keep):
    """Copy of the rs4 GDS without the top-cell shapes on one layer that `keep` refuses."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("rs4")
    index = layout.find_layer(*kit.layer_map()[layer][purpose])
    doomed = [shape for shape in top.shapes(index).each() if not keep(shape)]
    assert len(doomed) == 1
    for shape in doomed:
        top.shapes(index).erase(shape)
    layout.write(str(target))
    return target


def test_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output, f"{gds}: no such GDS")


@pytest.mark.parametrize("content, message", [
    (b"", "not a GDS stream"),
    (b"garbled, not a stream\n", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x02\x58\xff\xff\x00\x01", "unreadable GDS"),
])
def test_garbled_gds(content, message, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output, f"{gds}: {message}")


def test_truncated_gds(rs4_gds, tmp_path):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(rs4_gds.read_bytes()[:5000])
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output, f"{gds}: unreadable GDS")


def test_gds_without_the_cell(good_gds, tmp_path):
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", good_gds, "-o", output), output,
                   f"{good_gds}: no cell rs4")


def test_gds_without_a_port_label(rs4_gds, tmp_path):
    gds = edited_gds(rs4_gds, tmp_path / "no_bias_label.gds", "Metal3", "label",
                     lambda shape: not (shape.is_text() and shape.text_string == "bias"))
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output,
                   f"{gds}: ports without a label in rs4: bias")


def test_gds_without_a_pin_shape(rs4_gds, tmp_path):
    track = db.Box(0, 135000, 80000, 139000)
    gds = edited_gds(rs4_gds, tmp_path / "no_bias_metal3.gds", "Metal3", "drawing",
                     lambda shape: not (shape.is_box() and shape.box == track))
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output,
                   f"{gds}: bias pin on Metal3", "is not drawn")


def test_garbled_stick(good_gds, tmp_path):
    lines = (ROOT / GARBLED).read_text().splitlines()
    line = next(number for number, text in enumerate(lines, 1) if text.startswith("device R1"))
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", GARBLED, "--gds", good_gds, "-o", output), output,
                   f"{GARBLED}:{line}: expected KEY=VALUE")


def test_metal_outside_the_cell(rs4_gds, tmp_path):
    gds = added_gds(rs4_gds, tmp_path / "wide.gds", kit.layer_map()["Metal2"]["drawing"],
                    db.Box(79000, 50000, 80500, 51000))
    output = tmp_path / "views"
    assert_refused(run("duneclamp.views", RS4, "--gds", gds, "-o", output), output,
                   f"{gds}: Metal2 reaches outside the cell")


def test_failed_write_leaves_no_temporary(tmp_path):
    target = tmp_path / "rs4.lef"
    target.mkdir()
    with pytest.raises(views_module.ViewError, match=f"{target}: cannot write"):
        views_module._write(target, "MACRO rs4\n")
    assert [path.name for path in tmp_path.iterdir()] == ["rs4.lef"]
    assert list(target.iterdir()) == []


# RS4_TRIG METAL REPORT

REPORT = ROOT / "reports" / "rs4_trig.metal.txt"


# The committed report's first line holds its command, which is run again here on
# a network drawn afresh from the stick file.
def test_metal_report_repeats_its_command(tmp_path):
    header, *rows = REPORT.read_text().splitlines()
    found = re.fullmatch(r"# rs4_trig path resistances, generated by (python -m duneclamp\.metal .*); do not edit",
                         header)
    assert found, header
    words = shlex.split(found.group(1))
    assert words[:4] == ["python", "-m", "duneclamp.metal", "build/metal/rs4_trig.sp"]
    network = tmp_path / "rs4_trig.sp"
    result = run("duneclamp.stick", "cells/rs4_trig.stick", "-o", tmp_path / "rs4_trig.gds", "--metal", network)
    assert result.returncode == 0, result.stderr
    result = run("duneclamp.metal", network, *words[4:])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == rows
    assert len(rows) == len(words) - 4

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import cellparams, kit, stick
from duneclamp.kit import ViaRule

CASES = Path("tests/cases/stick")


def run(name, tmp_path):
    output = tmp_path / f"{name}.gds"
    result = subprocess.run(
        [sys.executable, "-m", "duneclamp.stick", str(CASES / f"{name}.stick"), "-o", str(output)],
        capture_output=True, text=True,
    )
    return result, output


def line_of(name, text):
    lines = (CASES / f"{name}.stick").read_bytes().decode("latin-1").splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.startswith(text))


@pytest.mark.parametrize("name, starts, reason", [
    ("garbled", "device R1", "expected KEY=VALUE"),
    ("unknown_pcell", "device R1", "unknown PCell 'rsuper'"),
    ("unknown_layer", "track col", "unknown layer 'Metal9'"),
    ("track_metal3", "track vdd", "Metal1 or Metal2 only"),
    ("unknown_net", "strap R1.MINUS", "unknown net 'coll'"),
    ("no_terminal", "strap Q1.PLUS", "has no terminal PLUS"),
    ("track_outside", "track spare", "outside the template"),
    ("track_above", "track spare", "outside the template"),
    ("short", "strap Q1.E", "short between"),
    ("not_utf8", "track col", "not UTF-8 text (byte 0xe9)"),
    ("npn_nx_0", "device Q1", "npn13G2 Nx=0 is outside the PCell's range 1 to 10"),
    ("npn_nx_11", "device Q1", "npn13G2 Nx=11 is outside the PCell's range 1 to 10"),
    ("npn_nx_fraction", "device Q1", "npn13G2 Nx=1.5 is not a whole number"),
    ("npn_unknown_param", "device Q1", "npn13G2 has no parameter 'Nz'"),
    ("guard_riser_keepout", "riser iovdd", "outside the template"),
    ("guard_short", "track spare", "Metal1 short between iovdd and spare"),
    ("guard_touch", "track vss", "Metal1 short between iovdd and vss"),
    ("device_low", "device T1", "device T1 at x 19.97:21.03 y 6.97:8.03 is outside the template's device band"),
    ("pitches_0", "pitches", "pitches '0' is not a whole number of at least 1"),
    ("pitches_fraction", "pitches", "pitches '1.5' is not a whole number of at least 1"),
    ("pitches_twice", "pitches 3", "pitches given twice"),
    ("pitch_device_right", "device R2", "device R2 at x 157.2:158.1 y 13.39:34.61 is outside the template's "
                                        "device band (x 2.5:157.5 y 7.62:134)"),
    ("pitch_track_right", "track spare", "track at x 100:157.6 y 59.75:60.25 is outside the template's device band "
                                         "(x 2.5:157.5"),
    ("pitch_track_one", "track spare", "track at x 20:100 y 59.75:60.25 is outside the template's device band "
                                       "(x 2.5:77.5"),
    ("array_rows_0", "array Q", "rows '0' is not a whole number of at least 1"),
    ("array_columns_fraction", "array Q", "columns '2.5' is not a whole number of at least 1"),
    ("array_no_dy", "array Q", "missing dy="),
    ("array_dx_negative", "array Q", "array dx and dy must be positive"),
    ("array_overlap", "array Q", "device Q_1_2 at x 27.65:51 y 9.67:16.78 overlaps device Q_1_1 at x 4.35:27.7"),
    ("array_row_overlap", "array Q", "device Q_2_1 at x 4.35:27.7 y 16.77:23.88 overlaps device Q_1_1"),
    ("array_outside", "array Q", "device Q_1_4 at x 76.26:99.61 y 9.67:16.78 is outside the template's device band"),
    ("array_nx_11", "array Q", "npn13G2 Nx=11 is outside the PCell's range 1 to 10"),
    ("array_name_taken", "array Q", "device Q_2_2 defined twice"),
    ("array_strap_no_match", "strap P_*.B", "no device matches 'P_*'"),
    ("array_strap_no_terminal", "strap Q_*.PLUS", "npn13G2 Q_1_1 has no terminal PLUS (has B, C, E)"),
    ("rowtrack_unknown_array", "rowtrack P", "unknown array 'P'"),
    ("rowtrack_metal3", "rowtrack Q base", "layer Metal3: tracks and straps are on Metal1 or Metal2 only"),
    ("rowtrack_narrow", "rowtrack Q base", "track width 0.15 under the Metal1 minimum"),
    ("rowtrack_outside", "rowtrack Q base", "row 1 track at x 4.35:75.64 y 5.75:6.25 is outside the template's "
                                            "device band"),
    ("rowtrack_short", "rowtrack Q base", "Metal1 short between vdd and base"),
    ("riser_to_below", "riser base", "riser ends at y 10.8, not above y 122.8"),
    ("riser_to_no_track", "riser base", "net 'base' has no track at y 123"),
    ("pmos_no_body", "strap P1.B", "pmosHV P1 has no terminal B (has D, G, S)"),
    ("pmos_two_fingers", "device P1", "pmosHV takes ng=1 only"),
    ("esd_other_model", "strap D1.PAD", "esd D1 has no terminal PAD (has none)"),
    ("nwell_outside", "nwell", "nwell at x 39.38:78 y 89.38:100.62 is outside the template's device band"),
    ("nwell_no_y", "nwell", "missing y="),
    ("esd_overlap", "device T1", "device T1 at x 11.76:13.24 y 39.76:41.24 overlaps device D1 at x 7.92:20.98"),
])
def test_bad_stick_stops_with_file_and_line(name, starts, reason, tmp_path):
    result, output = run(name, tmp_path)
    assert result.returncode != 0
    where = f"{CASES / name}.stick:{line_of(name, starts)}:"
    assert where in result.stderr, result.stderr
    assert reason in result.stderr, result.stderr
    assert not output.exists()
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name", ["good", "edge_ok", "npn_nx_10", "two_pitches", "array_block", "trig_parts"])
def test_good_stick_writes_gds(name, tmp_path):
    result, output = run(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0


def test_untied_guard_stops(tmp_path):
    result, output = run("guard_untied", tmp_path)
    assert result.returncode != 0
    assert f"{CASES / 'guard_untied'}.stick:0: no riser ties the guard strip to its rail" in result.stderr
    assert not output.exists()


def test_guard_strip_is_drawn():
    layout = stick.build(CASES / "good.stick")
    top = layout.top_cell()
    template = json.loads(Path("cells/template.json").read_text())
    for layer, key in (("Metal1.drawing", "metal1"), ("NWell.drawing", "nwell"), ("Activ.drawing", "activ")):
        index = layout.find_layer(*kit.layer_number(layer))
        strip = db.Region(db.DBox(*template["guard"][key]).to_itype(layout.dbu))
        assert (strip - db.Region(top.begin_shapes_rec(index))).is_empty(), layer
    nbl = layout.find_layer(*kit.layer_number("nBuLay.drawing"))
    below = db.Region(db.DBox(0, 0, 80, template["device_band"][0]).to_itype(layout.dbu))
    assert nbl is None or (db.Region(top.begin_shapes_rec(nbl)) & below).is_empty()


def test_missing_stick_fails(tmp_path):
    result, output = run("no_such_file", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_missing_template_fails(tmp_path):
    text = (CASES / "good.stick").read_text().replace("cells/template.json", "cells/no_template.json")
    path = tmp_path / "lost.stick"
    path.write_text(text)
    with pytest.raises(stick.StickError, match=r"lost.stick:3: template cells/no_template.json"):
        stick.build(path)


@pytest.mark.parametrize("cell", ["rs4", "mr4"])
def test_string_layout_holds_its_devices_and_labels(cell):
    import klayout.db as db

    layout = stick.build(f"cells/{cell}.stick")
    top = layout.top_cell()
    assert top.name == cell
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.pcell_declaration().name() if instance.cell.is_pcell_variant() else instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"npn13G2": 4, "rhigh": 4, "ptap1": 4}

    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append(shape.text_string)
    assert sorted(set(labels)) == sorted(["vdd", "vss", "iovdd", "iovss", "bias"])
    assert top.bbox().inside(db.Box(0, 0, 80000, 180000))


def test_mr4_bias_strap_lands_on_the_bias_track():
    import klayout.db as db

    layout = stick.build("cells/mr4.stick")
    top = layout.top_cell()
    via2 = layout.layer(*kit.layer_number("Via2.drawing"))
    track = db.Region(db.Box(0, 135000, 80000, 139000))
    cuts = db.Region(top.begin_shapes_rec(via2)) & track
    assert not cuts.is_empty()
    assert cuts.bbox().left > 54000 and cuts.bbox().right < 56000


def test_mirror_flips_about_the_centre_line(tmp_path):
    text = (CASES / "good.stick").read_text() + "mirror x\n"
    path = tmp_path / "mirrored.stick"
    path.write_text(text)
    plain_layout = stick.build(CASES / "good.stick")
    mirrored_layout = stick.build(path)
    plain, mirrored = plain_layout.top_cell(), mirrored_layout.top_cell()
    assert plain.bbox() == mirrored.bbox()
    device = [i for i in plain.each_inst() if i.cell.name.startswith("npn13G2")][0]
    flipped = [i for i in mirrored.each_inst() if i.cell.name.startswith("npn13G2")][0]
    assert flipped.trans.disp.x == 80000 - device.trans.disp.x


def test_gds_spans_the_template(tmp_path):
    result, output = run("good", tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(output))
    top = layout.cell("one")
    assert top.dbbox() == db.DBox(0, 0, 80, 180)
    boundary = layout.find_layer(*kit.layer_number("prBoundary.boundary"))
    assert [shape.dbox for shape in top.shapes(boundary).each()] == [db.DBox(0, 0, 80, 180)]


def test_mirrored_gds_keeps_its_boundary(tmp_path):
    path = tmp_path / "mirrored.stick"
    path.write_text((CASES / "good.stick").read_text() + "mirror x\n")
    layout = stick.build(path)
    assert layout.top_cell().dbbox() == db.DBox(0, 0, 80, 180)


def test_unwritable_output_leaves_nothing(tmp_path):
    output = tmp_path / "one.gds"
    output.mkdir()
    result = subprocess.run([sys.executable, "-m", "duneclamp.stick", str(CASES / "good.stick"), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{output}: cannot write" in result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["one.gds"]
    assert list(output.iterdir()) == []


# PCELL RANGES

def test_cellparams_range_is_the_pcells():
    declaration = kit.pcell_library().layout().pcell_declaration("npn13G2")
    nx = next(spec for spec in declaration.get_parameters() if spec.name == "Nx")
    assert (nx.min_value, nx.max_value) == cellparams.NPN13G2_NX


# VIA ARRAYS

RULE = ViaRule(size=0.19, space=0.22, array_space=0.29, array_count=3, side=0.01, end=0.05)


def grid(cuts):
    xs = sorted({round(cut.left, 6) for cut in cuts})
    ys = sorted({round(cut.bottom, 6) for cut in cuts})
    return len(xs), len(ys), xs, ys


# Three cuts at space 0.22 need 3 * 0.19 + 2 * 0.22 = 1.01 um and four need
# 1.42 um, where four by four must open to 0.29 and so holds three by three.
@pytest.mark.parametrize("width, height, columns, rows, space", [
    (1.01, 2.0, 3, 5, 0.22),
    (2.0, 1.01, 5, 3, 0.22),
    (1.42, 1.42, 3, 3, 0.29),
    (1.41, 1.42, 3, 4, 0.22),
    (1.42, 1.41, 4, 3, 0.22),
])
def test_array_space(width, height, columns, rows, space):
    found = grid(stick.via_cuts(0, 0, width, height, RULE))
    assert found[:2] == (columns, rows)
    for positions in found[2:]:
        if len(positions) > 1:
            assert positions[1] - positions[0] == pytest.approx(RULE.size + space)


def test_box_just_under_one_cut():
    assert stick.via_cuts(0, 0, 0.185, 1.0, RULE) == []
    assert len(stick.via_cuts(0, 0, 0.19, 1.0, RULE)) > 0


def test_kit_via_rules():
    rules = kit.via_rules()
    assert rules["Via1"] == RULE
    assert rules["Via2"] == ViaRule(0.19, 0.22, 0.29, 3, 0.005, 0.05)
    assert rules["TopVia1"] == ViaRule(0.42, 0.42, 0.42, None, 0.42, 0.42)
    assert rules["TopVia2"] == ViaRule(0.9, 1.06, 1.06, None, 0.5, 0.5)


@pytest.mark.parametrize("edit, fragment", [
    (lambda params: params.pop("V1_b1_nr"), "techParams has no V1_b1_nr"),
    (lambda params: params.update(TV2_c="0.5um"), "techParams TV2_c is '0.5um', not a positive number"),
    (lambda params: params.update(Vn_a=0), "techParams Vn_a is 0, not a positive number"),
])
def test_bad_via_rule(edit, fragment, tmp_path):
    import json

    tech = json.loads(kit.tech_file().read_text())
    edit(tech["techParams"])
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(tech))
    with pytest.raises(kit.KitError, match=fragment):
        kit.via_rules(path)


@pytest.mark.parametrize("text, fragment", [(None, "no such kit tech file"), ("{not json", "is not JSON")])
def test_missing_or_garbled_tech_file(text, fragment, tmp_path):
    path = tmp_path / "tech.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(kit.KitError, match=fragment):
        kit.via_rules(path)


# SHORTS

# Metal of two nets that only touch merges into one shape, so touching is a
# short too, and a gap of 10 nm is left to DRC.
def test_touching_nets_are_a_short(tmp_path):
    text = (CASES / "good.stick").read_text().replace("net col", "net col spare")
    path = tmp_path / "touch.stick"
    path.write_text(text + "track spare Metal2 y=91.41 w=0.4 x=7:11.55\n")
    stick.build(path)
    path.write_text(text + "track spare Metal2 y=91.4 w=0.4 x=7:11.55\n")
    with pytest.raises(stick.StickError, match="Metal2 short between vdd and spare"):
        stick.build(path)


# OTHER KIT RULES

def test_kit_contact_rule_and_widths():
    assert kit.contact_rule() == ViaRule(0.16, 0.18, 0.2, 4, 0.07, 0.07)
    widths = kit.metal_widths()
    assert (widths["Metal1"], widths["Metal2"], widths["TopMetal2"]) == (0.16, 0.2, 2.0)


# M1_c is 0 in the kit, which an enclosure may be and a size may not.
@pytest.mark.parametrize("key, value, fragment", [
    ("M1_c", -0.01, "techParams M1_c is Decimal('-0.01'), not a number of at least 0"),
    ("Cnt_a", 0, "techParams Cnt_a is 0, not a positive number"),
])
def test_bad_contact_rule(key, value, fragment, tmp_path):
    import json

    tech = json.loads(kit.tech_file().read_text())
    tech["techParams"][key] = value
    path = tmp_path / "tech.json"
    path.write_text(json.dumps(tech))
    with pytest.raises(kit.KitError, match=fragment.replace("(", r"\(").replace(")", r"\)")):
        kit.contact_rule(path)


def test_unknown_kit_layer():
    with pytest.raises(kit.KitError, match="kit layer Metal9.drawing not in the layer properties"):
        kit.layer_number("Metal9.drawing")


# Metal1 is at least 0.16 um wide (M1.a).
@pytest.mark.parametrize("width, refused", [("0.16", False), ("0.15", True)])
def test_track_width_at_the_kit_minimum(width, refused, tmp_path):
    text = (CASES / "good.stick").read_text().replace("net col", "net col spare")
    path = tmp_path / "narrow.stick"
    path.write_text(text + f"track spare Metal1 y=60 w={width} x=20:30\n")
    if refused:
        with pytest.raises(stick.StickError, match="track width 0.15 under the Metal1 minimum"):
            stick.build(path)
    else:
        stick.build(path)

import json
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from duneclamp.template import (
    BIAS_Y,
    DEVICE_BAND,
    guard_strip,
    lower_band,
    Rect,
    SpaceRule,
    TemplateError,
    build_template,
    check_bands,
    collect_rails,
    generate,
    kit_tech,
    read_macro,
    read_spacing,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "template"
KEYS = ["generator", "kit", "width", "height", "rails", "pad", "p2c", "bias", "keepout", "device_band", "guard"]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit LEF cannot be read"
    return Path(root)


def kit_lef() -> Path:
    return pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"


def run_cli(*arguments, pdk="ihp-sg13g2", root=True):
    environment = dict(os.environ)
    environment.pop("PDK", None)
    if pdk is not None:
        environment["PDK"] = pdk
    if not root:
        environment.pop("PDK_ROOT", None)
    return subprocess.run([sys.executable, "-m", "duneclamp.template", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def rail(template, net, layer):
    return [entry["box"] for entry in template["rails"] if entry["net"] == net and entry["layer"] == layer]


# CUT-DOWN LEF

def test_good_case():
    template = build_template(CASES / "good.lef")
    assert list(template) == KEYS
    assert template["width"] == 80.0 and template["height"] == 180.0
    assert rail(template, "iovss", "Metal3") == [[0.0, 7.0, 80.0, 32.5], [0.0, 126.0, 80.0, 134.0]]
    assert rail(template, "vss", "Metal4") == [[0.0, 162.2, 80.0, 178.0]]
    assert template["pad"] == {"net": "pad", "layers": ["Metal2", "Metal3"], "box": [5.0, 0.0, 75.0, 3.0]}
    assert template["p2c"]["boxes"]["Metal3"] == [39.725, 179.71, 40.225, 180.0]
    assert template["bias"]["box"] == [0.0, 135.0, 80.0, 139.0]


def test_rails_sorted_by_layer_then_y():
    order = [(entry["layer"], entry["box"][1]) for entry in build_template(CASES / "good.lef")["rails"]]
    assert order == [("Metal3", 7.0), ("Metal3", 66.0), ("Metal3", 126.0), ("Metal3", 140.0),
                     ("Metal3", 160.0), ("Metal4", 7.0), ("Metal4", 66.0), ("Metal4", 126.0),
                     ("Metal4", 140.0), ("Metal4", 162.2)]


# The iovss rail below the track is 8 um tall (Mn.e, 0.24 um) and the vss and vdd
# rails above it are over 10 um tall (Mn.f, 0.6 um).
@pytest.mark.parametrize("case", ["iovss_134p76", "iovss_m4_134p76", "vss_139p60", "vdd_m4_139p60"])
def test_bias_spacing_at_limit(case):
    build_template(CASES / f"{case}.lef")


@pytest.mark.parametrize("case, line, fragment", [
    ("no_macro", None, "no MACRO sg13g2_IOPadIn"),
    ("macro_twice", 119, "defined again (first at line 28)"),
    ("rail_rect_three_numbers", 56, "RECT needs 4 numbers, got 3"),
    ("rail_rect_not_number", 56, "non-number '8O.000'"),
    ("rail_rect_no_semicolon", 56, "RECT needs 4 numbers, got 8"),
    ("rect_x_reversed", 52, "x0 80.000 is not below x1 0.000"),
    ("rect_y_reversed", 52, "y0 32.500 is not below y1 7.000"),
    ("no_size", 28, "has no SIZE"),
    ("size_garbled", 32, "SIZE width BY height"),
    ("origin_shifted", 30, "ORIGIN 0.000 -2.000 is not handled"),
    ("no_vdd", 28, "has no rail pin vdd"),
    ("rail_use_signal", 99, "USE SIGNAL"),
    ("rail_short", 104, "not the full width"),
    ("rail_polygon", 104, "POLYGON"),
    ("rail_unknown_layer", 104, "unknown layer Metal9"),
    ("iovss_134p80", 56, "is 0.200 um from the bias track"),
    ("iovss_135", 56, "is 0.000 um from the bias track"),
    ("iovss_m4_134p80_first", 60, "Metal4 needs 0.24 um"),
    ("iovss_m4_134p80_last", 64, "Metal4 needs 0.24 um"),
    ("iovss_134p77", 56, "is 0.230 um from the bias track y 135 to 139, Metal3 needs 0.24 um (M3.e"),
    ("iovss_134p79", 56, "is 0.210 um from the bias track y 135 to 139, Metal3 needs 0.24 um (M3.e"),
    ("iovss_m4_134p77", 64, "is 0.230 um from the bias track y 135 to 139, Metal4 needs 0.24 um (M4.e"),
    ("vss_139p20", 104, "is 0.200 um from the bias track"),
    ("vss_139p21", 104, "is 0.210 um from the bias track y 135 to 139, Metal3 needs 0.6 um (M3.f"),
    ("vss_139p59", 104, "is 0.590 um from the bias track y 135 to 139, Metal3 needs 0.6 um (M3.f"),
    ("vdd_m4_139p59", 96, "is 0.590 um from the bias track y 135 to 139, Metal4 needs 0.6 um (M4.f"),
    ("vdd_crosses_bias", 96, "overlaps the bias track"),
    ("no_io_rail_metal4", None, "no iovdd or iovss rail on Metal4"),
    ("pad_boxes_differ", 84, "pad box on Metal3 differs"),
    ("p2c_short", 67, "does not reach the top edge"),
    ("no_p2c", 28, "has no pin p2c"),
])
def test_bad_case(case, line, fragment):
    path = CASES / f"{case}.lef"
    with pytest.raises(TemplateError) as caught:
        build_template(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert fragment in message


def test_missing_lef():
    path = CASES / "absent.lef"
    with pytest.raises(TemplateError, match="no such LEF file"):
        build_template(path)


# BANDS

@pytest.fixture(scope="module")
def rules():
    return read_spacing(kit_tech(pdk_root()))


def good_rails(case="good"):
    path = CASES / f"{case}.lef"
    return collect_rails(read_macro(path, "sg13g2_IOPadIn"), path)


def test_device_band_at_bias_bottom(rules):
    check_bands(good_rails(), Path("x"), Decimal(80), Decimal(180), rules,
                device_band=(DEVICE_BAND[0], BIAS_Y[0]))


def test_device_band_past_bias_bottom(rules):
    with pytest.raises(TemplateError, match="device band"):
        check_bands(good_rails(), Path("x"), Decimal(80), Decimal(180), rules,
                    device_band=(DEVICE_BAND[0], BIAS_Y[0] + Decimal("0.01")))


def test_bias_at_cell_top(rules):
    check_bands(good_rails(), Path("x"), Decimal(80), BIAS_Y[1], rules)


def test_bias_past_cell_top(rules):
    with pytest.raises(TemplateError, match="inside the cell height"):
        check_bands(good_rails(), Path("x"), Decimal(80), BIAS_Y[1] - Decimal("0.01"), rules)


# WIDE-METAL SPACE

def bands(rules, below, bias_y):
    """An iovss rail at `below` and a 1 um vss line 20 um over the track, on both bias layers."""
    bias_y = tuple(Decimal(value) for value in bias_y)
    top = bias_y[1]
    rails = []
    for layer in ("Metal3", "Metal4"):
        rails.append(("iovss", Rect(layer, tuple(Decimal(value) for value in below), 1)))
        rails.append(("vss", Rect(layer, (Decimal(0), top + 20, Decimal(80), top + 21), 2)))
    check_bands(rails, Path("x"), Decimal(80), Decimal(180), rules, bias_y=bias_y)


# Each pair sits just inside and just past one width or run limit. The gap is
# 0.22 um against Mn.e and 0.5 um against Mn.f.
@pytest.mark.parametrize("below, bias_y, refused", [
    (("0", "134", "1", "134.78"), ("135", "139"), None),
    (("0", "134", "1.01", "134.78"), ("135", "139"), "Metal3 needs 0.24 um (M3.e"),
    (("0", "134.39", "80", "134.78"), ("135", "135.3"), None),
    (("0", "134.385", "80", "134.78"), ("135", "135.3"), "Metal3 needs 0.24 um (M3.e"),
    (("0", "134.48", "80", "134.78"), ("135", "135.39"), None),
    (("0", "134.48", "80", "134.78"), ("135", "135.395"), "Metal3 needs 0.24 um (M3.e"),
    (("0", "124.5", "80", "134.5"), ("135", "139"), None),
    (("0", "124.49", "80", "134.5"), ("135", "139"), "Metal3 needs 0.6 um (M3.f"),
    (("0", "116.5", "10", "134.5"), ("135", "139"), None),
    (("0", "116.5", "10.01", "134.5"), ("135", "139"), "Metal3 needs 0.6 um (M3.f"),
    (("0", "126", "80", "134.5"), ("135", "145"), None),
    (("0", "126", "80", "134.5"), ("135", "145.01"), "Metal3 needs 0.6 um (M3.f"),
], ids=["e_run_1", "e_run_1p01", "e_rail_0p39", "e_rail_0p395", "e_track_0p39", "e_track_0p395",
        "f_rail_10", "f_rail_10p01", "f_run_10", "f_run_10p01", "f_track_10", "f_track_10p01"])
def test_wide_metal_space(rules, below, bias_y, refused):
    if refused is None:
        bands(rules, below, bias_y)
    else:
        with pytest.raises(TemplateError) as caught:
            bands(rules, below, bias_y)
        assert refused in str(caught.value)
        assert str(caught.value).startswith("x:1: iovss Metal3 rail")


# KIT SPACE RULES

def test_kit_space_rules(rules):
    assert rules == [
        SpaceRule("b", Decimal("0.21")),
        SpaceRule("e", Decimal("0.24"), Decimal("0.39"), Decimal("1.0")),
        SpaceRule("f", Decimal("0.6"), Decimal("10.0"), Decimal("10.0")),
    ]


def test_space_rules_come_from_the_file():
    rails = good_rails("iovss_134p76")
    check_bands(rails, Path("x"), Decimal(80), Decimal(180), read_spacing(kit_tech(pdk_root())))
    with pytest.raises(TemplateError, match=r"Metal3 needs 0.3 um \(M3.e"):
        check_bands(rails, Path("x"), Decimal(80), Decimal(180), read_spacing(CASES / "tech_mn_e_0p30.json"))


@pytest.mark.parametrize("case, fragment", [
    ("tech_absent", "no such kit tech file"),
    ("tech_garbled", "kit tech file is not JSON"),
    ("tech_no_params", "kit tech file has no techParams"),
    ("tech_no_mn_f_cr", "techParams has no Mn_f_cr"),
    ("tech_mn_e_text", "techParams Mn_e is '0.24um', not a positive number"),
    ("tech_mn_b_zero", "techParams Mn_b is 0, not a positive number"),
])
def test_bad_tech_file(case, fragment):
    path = CASES / f"{case}.json"
    with pytest.raises(TemplateError) as caught:
        read_spacing(path)
    assert str(caught.value).startswith(f"{path}: ")
    assert fragment in str(caught.value)


def test_no_pdk_root_for_rules(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TemplateError, match="no PDK root for the metal space rules"):
        build_template(CASES / "good.lef")


def test_pdk_root_without_tech_file(tmp_path):
    with pytest.raises(TemplateError, match="no such kit tech file"):
        build_template(CASES / "good.lef", pdk_root=tmp_path)


# KIT LEF

def test_kit_lef_figures():
    template = build_template(kit_lef())
    assert template["width"] == 80.0 and template["height"] == 180.0
    assert rail(template, "vdd", "Metal3") == [[0.0, 160.0, 80.0, 178.0]]
    assert template["pad"]["box"] == [5.0, 0.0, 75.0, 3.0]
    assert template["pad"]["layers"] == ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert all(entry["box"][0] == 0.0 and entry["box"][2] == 80.0 for entry in template["rails"])


def test_cli_twice_identical(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    for output in (first, second):
        result = run_cli("-o", str(output))
        assert result.returncode == 0, result.stderr
    assert first.read_bytes() == second.read_bytes()
    template = json.loads(first.read_text())
    assert list(template) == KEYS
    assert template["generator"] == ("duneclamp.template from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/"
                                     "sg13g2_io.lef MACRO sg13g2_IOPadIn and the kit GDS's sg13g2_IOPadIn; "
                                     "generated, do not edit")


def test_committed_template_is_fresh(tmp_path):
    output = tmp_path / "template.json"
    result = run_cli("-o", str(output))
    assert result.returncode == 0, result.stderr
    assert (ROOT / "cells" / "template.json").read_bytes() == output.read_bytes()


# CLI ERRORS

def assert_refused(result, folder, *fragments):
    assert result.returncode == 1
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    for fragment in fragments:
        assert fragment in message
    assert list(folder.iterdir()) == []


def test_cli_missing_lef(tmp_path):
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    absent = tmp_path / "absent.lef"
    assert_refused(run_cli("--lef", str(absent), "-o", str(output)), output.parent,
                   str(absent), "no such LEF file")


def test_cli_nokit_root(tmp_path):
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    assert_refused(run_cli("--pdk-root", "/some/nokit", "-o", str(output)), output.parent,
                   "/some/nokit", "ihp-sg13g2")


def test_cli_nokit_pdk(tmp_path):
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    assert_refused(run_cli("-o", str(output), pdk="nokit"), output.parent, "kit nokit")


def test_cli_nokit_lef(tmp_path):
    lef = tmp_path / "nokit" / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"
    lef.parent.mkdir(parents=True)
    shutil.copy(CASES / "good.lef", lef)
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    assert_refused(run_cli("--lef", str(lef), "-o", str(output)), output.parent, "kit nokit")


def test_cli_garbled_keeps_old_file(tmp_path):
    output = tmp_path / "template.json"
    assert run_cli("--lef", str(CASES / "good.lef"), "-o", str(output)).returncode == 0
    before = output.read_bytes()
    bad = CASES / "rail_rect_three_numbers.lef"
    result = run_cli("--lef", str(bad), "-o", str(output))
    assert result.returncode == 1
    assert f"{bad}:56:" in result.stderr
    assert output.read_bytes() == before
    assert list(tmp_path.iterdir()) == [output]


def test_cli_no_pdk_root_for_rules(tmp_path):
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    assert_refused(run_cli("--lef", str(CASES / "good.lef"), "-o", str(output), root=False), output.parent,
                   "no PDK root for the metal space rules")


def test_cli_kit_without_tech_file(tmp_path):
    root = tmp_path / "root"
    (root / "ihp-sg13g2").mkdir(parents=True)
    output = tmp_path / "out" / "template.json"
    output.parent.mkdir()
    assert_refused(run_cli("--lef", str(CASES / "good.lef"), "--pdk-root", str(root), "-o", str(output)),
                   output.parent, str(root / "ihp-sg13g2/libs.tech"), "no such kit tech file")


def test_generate_refuses_nokit(tmp_path):
    with pytest.raises(TemplateError, match="kit nokit"):
        generate(tmp_path / "template.json", CASES / "good.lef", kit="nokit")
    assert list(tmp_path.iterdir()) == []


# GUARD STRIP

def band_sides(left, right):
    return {"layers": {layer: {"left": [{"y": span} for span in left[layer]],
                               "right": [{"y": span} for span in right[layer]]}
                       for layer in ("Activ", "NWell")}}


KIT_SIDE = {"Activ": [(65.0, 140.17), (6.0, 61.0)], "NWell": [(5.38, 61.62), (147.73, 149.27)]}


# Devices start above the strip's NWell.
def test_kit_guard():
    template = build_template(kit_lef())
    assert template["device_band"] == [7.62, 134.0]
    assert template["guard"] == {
        "net": "iovdd",
        "kit_band": {"Activ": [6.0, 61.0], "NWell": [5.38, 61.62]},
        "metal1": [0.0, 6.0, 80.0, 7.0],
        "activ": [0.62, 6.0, 79.38, 7.0],
        "nwell": [0.0, 5.38, 80.0, 7.62],
    }


# The lowest span is picked whatever order the reader gives the spans in.
def test_lowest_band_in_either_order():
    flipped = {layer: list(reversed(spans)) for layer, spans in KIT_SIDE.items()}
    for left, right in ((KIT_SIDE, flipped), (flipped, KIT_SIDE)):
        spans = lower_band(band_sides(left, right), "x")
        assert spans == {"Activ": (Decimal("6.0"), Decimal("61.0")), "NWell": (Decimal("5.38"), Decimal("61.62"))}


@pytest.mark.parametrize("left_activ, right_activ", [((6.0, 61.0), (6.1, 61.0)), ((6.1, 61.0), (6.0, 61.0))])
def test_sides_that_differ(left_activ, right_activ):
    left = dict(KIT_SIDE, Activ=[left_activ])
    right = dict(KIT_SIDE, Activ=[right_activ])
    with pytest.raises(TemplateError, match="lowest Activ band is y"):
        lower_band(band_sides(left, right), "x")


def test_band_on_one_side_only():
    with pytest.raises(TemplateError, match="no NWell band at both side edges"):
        lower_band(band_sides(KIT_SIDE, dict(KIT_SIDE, NWell=[])), "x")


def test_nwell_that_does_not_enclose():
    side = dict(KIT_SIDE, NWell=[(6.0, 61.62)])
    with pytest.raises(TemplateError, match="does not enclose"):
        lower_band(band_sides(side, side), "x")


# The strip is 1 um tall, so a kit band starting at y 6 ends it exactly at the
# device band's bottom, y 7.
@pytest.mark.parametrize("bottom, refused", [("6.0", False), ("6.01", True)])
def test_strip_against_the_device_band(bottom, refused):
    spans = {"Activ": (Decimal(bottom), Decimal("61")), "NWell": (Decimal("5.38"), Decimal("61.62"))}
    if refused:
        with pytest.raises(TemplateError, match="runs into the device band from y 7"):
            guard_strip(spans, Decimal(80), "x")
    else:
        assert guard_strip(spans, Decimal(80), "x")["metal1"] == [0.0, 6.0, 80.0, 7.0]


@pytest.mark.parametrize("copied, fragment", [
    (["libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"], "sg13g2.lyp: no kit layer properties"),
    (["libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", "libs.tech/klayout/tech/sg13g2.lyp"],
     "sg13g2_io.gds: no such GDS file"),
])
def test_kit_without_gds(copied, fragment, tmp_path):
    root = tmp_path / "root"
    for name in copied:
        target = root / "ihp-sg13g2" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / "ihp-sg13g2" / name, target)
    with pytest.raises(TemplateError, match=fragment):
        build_template(CASES / "good.lef", pdk_root=root)

import shutil
from pathlib import Path

import pytest

from duneclamp import kit
from duneclamp.corners import (MODELS, NAMED_CORNERS, PARTS, Corner, CornerError, model_lines, read_config,
                               read_corners, read_limits)

LIMITS = "signoff/dune_clamp.limits.toml"
CASES = Path("tests/cases/liberty")
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


# TABLE

def test_limits_corners():
    found = [(corner.name, corner.process, corner.vdd, corner.temp, corner.hbt, corner.res, corner.cap)
             for corner in read_limits(LIMITS)]
    assert found == [("tt", "tt", 1.2, 25.0, "typ", "typ", "typ"),
                     ("slow", "ss", 1.08, 125.0, "wcs", "wcs", "typ"),
                     ("fast", "ff", 1.32, -40.0, "bcs", "bcs", "typ")]


def test_named_corners_pair_as_the_limits_do():
    limits = {corner.name: (corner.hbt, corner.res) for corner in read_limits(LIMITS)}
    assert NAMED_CORNERS == {"typ": limits["tt"], "slow": limits["slow"], "fast": limits["fast"]}


def test_sweep_corner_leaves_mos_at_tt():
    corner = Corner("bcs/wcs", "bcs", "wcs")
    models = kit.kit_root() / MODELS
    assert corner.models(1.32, 125.0) == [f".lib {models}/cornerMOSlv.lib mos_tt",
                                          f".lib {models}/cornerMOShv.lib mos_tt",
                                          f".lib {models}/cornerHBT.lib hbt_bcs",
                                          f".lib {models}/cornerRES.lib res_wcs",
                                          f".lib {models}/cornerCAP.lib cap_typ",
                                          f".lib {models}/cornerDIO.lib dio_tt"]


@pytest.mark.parametrize("process, diode", [("ss", "dio_ss"), ("ff", "dio_ff"), ("sf", "dio_tt"), ("fs", "dio_tt")])
def test_diode_section(process, diode):
    assert model_lines(Corner("x", process=process))[-1].endswith(f"cornerDIO.lib {diode}")


def test_some_parts():
    lines = model_lines(Corner("slow", "wcs", "wcs", process="ss"), ("RES", "MOShv"))
    assert [line.split()[-1] for line in lines] == ["res_wcs", "mos_ss"]


def test_unknown_section():
    with pytest.raises(kit.KitError, match="cornerHBT.lib: no section hbt_nominal for corner odd"):
        model_lines(Corner("odd", hbt="nominal"))


def test_library_missing(tmp_path):
    copy = tmp_path / kit.KIT / MODELS
    copy.mkdir(parents=True)
    for part in PARTS[:-1]:
        shutil.copy(kit.kit_root() / MODELS / f"corner{part}.lib", copy)
    with pytest.raises(kit.KitError, match="cornerDIO.lib: kit model library missing"):
        model_lines(Corner("tt"), pdk_root=tmp_path)
    assert len(model_lines(Corner("tt"), PARTS[:-1], pdk_root=tmp_path)) == len(PARTS) - 1


# CONFIGURATION

def test_wrong_kit():
    with pytest.raises(CornerError, match="kit is 'nokit'"):
        read_config(CASES / "nokit.toml")


def test_no_config(tmp_path):
    with pytest.raises(CornerError, match="no such file"):
        read_config(tmp_path / "absent.toml")


def test_garbled_config(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\n")
    with pytest.raises(CornerError, match="limits.toml: unreadable"):
        read_limits(path)


def test_corner_without_vdd():
    with pytest.raises(CornerError, match="corner tt: needs process, vdd and temp"):
        read_corners({"corner": [{"name": "tt", "process": "tt", "temp": 25}]})


def test_corner_with_unknown_section():
    with pytest.raises(CornerError, match="hbt 'nominal' is none of"):
        read_corners({"corner": [TT | {"hbt": "nominal"}]})


def test_corner_with_unknown_process():
    with pytest.raises(CornerError, match="process 'xx' is none of"):
        read_corners({"corner": [TT | {"process": "xx"}]})


def test_corner_given_twice():
    with pytest.raises(CornerError, match="corner tt is given twice"):
        read_corners({"corner": [TT, TT | {"vdd": 1.32}]})


def test_vdd_at_zero():
    assert read_corners({"corner": [TT | {"vdd": 1e-3}]})[0].vdd == 1e-3
    with pytest.raises(CornerError, match="vdd must be above 0"):
        read_corners({"corner": [TT | {"vdd": 0}]})


def test_no_corner():
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\] is given"):
        read_corners({"kit": kit.KIT})


def test_limits_file_named_in_a_corner_error(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CornerError, match="limits.toml: corner tt: needs process, vdd and temp"):
        read_limits(path)

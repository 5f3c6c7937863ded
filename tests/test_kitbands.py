import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from duneclamp.kitbands import BOUNDARY, KitBandsError, bands, kit_layers

ROOT = Path(__file__).resolve().parents[1]
LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "NWell": (31, 0), "pSD": (14, 0), "prBoundary": (189, 4)}


def kit_gds() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit GDS cannot be read"
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"


def write_cell(path, boxes, width=10.0, height=40.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("band_test")
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, height))
    activ = layout.layer(1, 0)
    for box in boxes:
        cell.shapes(activ).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def ring(bottom, top, width=10.0, wall=1.0):
    return [(0, bottom, width, bottom + wall), (0, top - wall, width, top),
            (0, bottom, wall, top), (width - wall, bottom, width, top)]


def bars(bottom, top, width=10.0, wall=1.0):
    return [(0, bottom, width, bottom + wall), (0, top - wall, width, top)]


# *.gds is ignored by git, so the text file is written here rather than kept in tests/cases
def garbled(folder):
    path = folder / "garbled.gds"
    path.write_text("sg13g2_IOPadIn\nThis is a text file with a .gds name, not a GDS stream.\n")
    return path


def activ(path):
    return bands(path, "band_test", LAYERS, layers=["Activ"])["layers"]["Activ"]


# SYNTHETIC CELLS

def test_closed_ring(tmp_path):
    result = activ(write_cell(tmp_path / "ring.gds", ring(2, 12)))
    for side, wall in (("left", (0.0, 1.0)), ("right", (9.0, 10.0))):
        assert [span["y"] for span in result[side]] == [(2.0, 12.0)]
        assert result[side][0]["closed"]
        assert result[side][0]["wall"] == wall
        assert result[side][0]["width"] == 1.0


def test_open_band_has_no_wall(tmp_path):
    result = activ(write_cell(tmp_path / "bars.gds", bars(2, 12)))
    for side in ("left", "right"):
        assert [span["y"] for span in result[side]] == [(2.0, 3.0), (11.0, 12.0)]
        assert not any(span["closed"] for span in result[side])
        assert all(span["wall"] is None for span in result[side])


def test_wall_one_dbu_short(tmp_path):
    boxes = bars(2, 12) + [(0, 3, 1, 10.999), (9, 2, 10, 12)]
    result = activ(write_cell(tmp_path / "short.gds", boxes))
    assert [span["y"] for span in result["left"]] == [(2.0, 10.999), (11.0, 12.0)]
    assert [span["y"] for span in result["right"]] == [(2.0, 12.0)]
    assert not any(span["closed"] for side in ("left", "right") for span in result[side])


@pytest.mark.parametrize("ring_first", [True, False])
@pytest.mark.parametrize("ring_low", [True, False])
def test_two_bands_in_both_orders(tmp_path, ring_first, ring_low):
    closed, open_ = (ring(2, 12), bars(20, 30)) if ring_low else (ring(20, 30), bars(2, 12))
    boxes = closed + open_ if ring_first else open_ + closed
    result = activ(write_cell(tmp_path / "two.gds", boxes))
    expected = [(2.0, 12.0), (20.0, 21.0), (29.0, 30.0)] if ring_low else [(2.0, 3.0), (11.0, 12.0), (20.0, 30.0)]
    states = [True, False, False] if ring_low else [False, False, True]
    for side in ("left", "right"):
        assert [span["y"] for span in result[side]] == expected
        assert [span["closed"] for span in result[side]] == states


def test_band_on_one_side_only(tmp_path):
    path = write_cell(tmp_path / "stub.gds", bars(2, 12) + [(0, 20, 4, 21)])
    with pytest.raises(KitBandsError, match=r"y 20 to 21 reaches the left side edge only"):
        activ(path)


def test_layer_missing_from_map(tmp_path):
    path = write_cell(tmp_path / "ring.gds", ring(2, 12))
    layers = {name: key for name, key in LAYERS.items() if name != "pSD"}
    with pytest.raises(KitBandsError, match="layer pSD missing from the layer map"):
        bands(path, "band_test", layers)


def test_map_with_purposes(tmp_path):
    path = write_cell(tmp_path / "ring.gds", ring(2, 12))
    layers = {name: {"drawing": key} for name, key in LAYERS.items() if name != BOUNDARY}
    layers[BOUNDARY] = {"boundary": LAYERS[BOUNDARY]}
    assert bands(path, "band_test", layers)["layers"]["Activ"]["left"][0]["closed"]


def test_no_band_at_all(tmp_path):
    path = write_cell(tmp_path / "inner.gds", [(2, 2, 8, 8)])
    with pytest.raises(KitBandsError, match="at either side edge"):
        bands(path, "band_test", LAYERS)


# KIT CELL

def test_kit_pad_in():
    result = bands(kit_gds(), "sg13g2_IOPadIn", kit_layers())
    assert result["x"] == (0.0, 80.0)
    layers = result["layers"]
    for side in ("left", "right"):
        assert [span["y"] for span in layers["Activ"][side]] == [
            (6.0, 61.0), (65.0, 140.17), (148.35, 148.65), (156.85, 157.15), (166.85, 167.15)]
        assert [span["y"] for span in layers["NWell"][side]] == [(5.38, 61.62), (147.73, 149.27), (166.23, 167.77)]
        assert [span["y"] for span in layers["pSD"][side]] == [(64.82, 140.35), (156.67, 157.33)]
        assert [span["closed"] for span in layers["Activ"][side]] == [True, True, False, False, False]
        assert all(span["overhang"] == 0.62 for span in layers["NWell"][side])
    assert layers["Activ"]["left"][0]["wall"] == (0.0, 0.34)
    assert layers["NWell"]["left"][0]["wall"] == (-0.62, 0.96)
    assert layers["nSD"] == {"left": [], "right": []}


# FAILURES

def test_missing_gds(tmp_path):
    with pytest.raises(KitBandsError, match="no such GDS file"):
        bands(tmp_path / "absent.gds", "sg13g2_IOPadIn", LAYERS)


def test_garbled_gds(tmp_path):
    with pytest.raises(KitBandsError, match="not a GDS stream"):
        bands(garbled(tmp_path), "sg13g2_IOPadIn", LAYERS)


def test_truncated_gds(tmp_path):
    whole = write_cell(tmp_path / "ring.gds", ring(2, 12)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(KitBandsError, match="unreadable GDS"):
        bands(path, "band_test", LAYERS)


def test_missing_cell(tmp_path):
    path = write_cell(tmp_path / "ring.gds", ring(2, 12))
    with pytest.raises(KitBandsError, match="no cell sg13g2_IOPadIn"):
        bands(path, "sg13g2_IOPadIn", LAYERS)


# COMMAND LINE

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "duneclamp.kitbands", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_table():
    result = run_cli("--cell", "sg13g2_IOPadIn")
    assert result.returncode == 0, result.stderr
    assert "NWell   left       5.380   61.620  closed   -0.620 to 0.960   1.580      0.620" in result.stdout


@pytest.mark.parametrize("arguments, reason", [
    (["--gds", "GARBLED"], "not a GDS stream"),
    (["--cell", "sg13g2_NoSuchPad"], "no cell sg13g2_NoSuchPad"),
])
def test_cli_error(tmp_path, arguments, reason):
    arguments = [str(garbled(tmp_path)) if argument == "GARBLED" else argument for argument in arguments]
    result = run_cli(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and reason in result.stderr

import csv
import os
import shutil
import tempfile
from pathlib import Path

import pytest

from duneclamp import avalanche, kit, ngspice

CASES = Path("tests/cases/avalanche")


def kit_models():
    return kit.kit_root() / avalanche.MODELS


# MODEL CARDS

def test_zero_cards():
    source = CASES / "cards.lib"
    text, zeroed = avalanche.zero_avalanche(source.read_text(), source)
    assert zeroed == [("npnA_vbic", ("AVC1", "AVC2")), ("npnB_vbic", ("avc1", "Avc2"))]

    changed = [(old, new) for old, new in zip(source.read_text().splitlines(), text.splitlines()) if old != new]
    assert changed == [
        ("+ AVC1 = 2.40   AVC2='10.81*1.0'", "+ AVC1 = 0   AVC2=0"),
        (".MODEL npnB_vbic NPN level=9 avc1=1.5", ".MODEL npnB_vbic NPN level=9 avc1=0"),
        ("+ Avc2 = {12.5}", "+ Avc2 = 0"),
    ]
    assert len(text.splitlines()) == len(source.read_text().splitlines())


@pytest.mark.parametrize("name, fragment", [
    ("card_without_avalanche", "npn card npnB_vbic has no avc1 or avc2"),
    ("card_renamed", "npn card npnA_vbic has no avc1,"),
    ("card_garbled", "model card line not understood: \\+ avc1 ="),
    ("no_npn", "no npn model card"),
])
def test_bad_card(name, fragment):
    source = CASES / f"{name}.lib"
    with pytest.raises(avalanche.AvalancheError, match=fragment):
        avalanche.zero_avalanche(source.read_text(), source)


def test_kit_copy(tmp_path):
    corner = kit_models() / avalanche.HBT_CORNERS
    copy, zeroed = avalanche.corner_copy(corner, "hbt_bcs", tmp_path)

    assert copy == tmp_path / "cornerHBT.lib"
    assert f".include {tmp_path / 'sg13g2_hbt_mod.lib'}" in copy.read_text().splitlines()
    assert [entry.card for entry in zeroed] == ["npn13G2_NX_vbic", "npn13G2_NX_vbic", "npn13G2l_NX_vbic",
                                                 "npn13G2l_NX_vbic", "npn13G2v_NX_vbic", "npn13G2v_NX_vbic"]
    assert {entry.parameters for entry in zeroed} == {("avc1", "avc2")}

    kit_lines = (kit_models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1").splitlines()
    copy_lines = (tmp_path / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1").splitlines()
    changed = {new for old, new in zip(kit_lines, copy_lines) if old != new}
    assert len(kit_lines) == len(copy_lines)
    assert sum(old != new for old, new in zip(kit_lines, copy_lines)) == 12
    assert changed == {"+ avc1 = 0", "+ avc2 = 0"}


def test_missing_model_file():
    with pytest.raises(avalanche.AvalancheError, match="no_such_hbt_mod.lib: kit model file missing"):
        avalanche.section_lines(CASES / "corner_missing_model.lib", "hbt_bcs")


def test_missing_section():
    with pytest.raises(avalanche.AvalancheError, match="no section hbt_nokit"):
        avalanche.section_lines(kit_models() / avalanche.HBT_CORNERS, "hbt_nokit")


# NGSPICE OUTPUT

def test_good_output():
    assert avalanche.read_figure((CASES / "good.out").read_text(), 125) == 0.65331712905


@pytest.mark.parametrize("old, new, fragment", [
    ("leak_ua = 6.5331712905e-01", "leak_ua = 6.5331712905e-0l", "not a number"),
    ("leak_ua = 6.5331712905e-01", "leak_ua = nan", "leak_ua = nan"),
    ("leak_ua = 6.5331712905e-01\n", "", "leak_ua 0 times"),
    ("leak_ua = 6.5331712905e-01", "leak_ua = 6.5331712905e-01\nleak_ua = 6.6e-01", "leak_ua 2 times"),
    ("leak_ua = 6.5331712905e-01", "leak_ua 6.5331712905e-01", "not understood: leak_ua 6.53"),
    ("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed", "not understood: Warning"),
    ("Note: Dynamic gmin stepping completed\n", "", "did not complete it"),
    ("No. of Data Rows : 1", "Error: no such vector vdd#branch", "not understood: Error"),
    ("TEMP = 125.000000", "TEMP = 27.000000", "at TEMP 27.000000, not 125"),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", "", "at TEMP none"),
])
def test_bad_output(old, new, fragment):
    text = (CASES / "good.out").read_text()
    assert old in text
    with pytest.raises(avalanche.AvalancheError, match=fragment):
        avalanche.read_figure(text.replace(old, new), 125)


# SHARE

@pytest.mark.parametrize("leak_kit, leak_no_avalanche, share", [
    (1.0, 0.25, 0.75),
    (0.6533171, 0.6533170, 1.5306e-7),
    (1e-9, 0.5e-9, 0.5),
])
def test_share(leak_kit, leak_no_avalanche, share):
    assert avalanche.avalanche_share(leak_kit, leak_no_avalanche) == pytest.approx(share, rel=1e-4)


@pytest.mark.parametrize("leak_kit, leak_no_avalanche, fragment", [
    (0.25, 1.0, "above the kit's"),
    (0.6533171, 0.6533172, "above the kit's"),
    (0.6533171, 0.6533171, "zeroed copy was not read"),
    (0.0, 0.0, "kit leakage 0.0 uA is not positive"),
    (-1e-9, -2e-9, "kit leakage -1e-09 uA is not positive"),
    (1.0, 0.0, "without avalanche 0.0 uA is not positive"),
    (1.0, -1e-9, "without avalanche -1e-09 uA is not positive"),
    (float("nan"), 0.5, "kit leakage nan"),
])
def test_bad_share(leak_kit, leak_no_avalanche, fragment):
    with pytest.raises(avalanche.AvalancheError, match=fragment):
        avalanche.avalanche_share(leak_kit, leak_no_avalanche)


# RUNS

@pytest.fixture(scope="module")
def rs4_csv(tmp_path_factory):
    path = tmp_path_factory.mktemp("avalanche") / "rs4.csv"
    assert avalanche.main(["rs4", "-o", str(path)]) == 0
    return path


def read_csv(path):
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by python -m duneclamp.avalanche"
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 1
    return rows[0]


def test_rs4_share(rs4_csv):
    row = read_csv(rs4_csv)
    assert list(row) == avalanche.COLUMNS
    assert (row["cell"], row["hbt"], row["res"], row["temp_c"], row["vdd_v"]) == ("rs4", "hbt_bcs", "res_bcs", "125", "1.32")
    assert (row["zeroed"], row["zeroed_cards"], row["model_file"]) == ("avc1 avc2", "6", "sg13g2_hbt_mod.lib")

    leak_kit = float(row["leak_kit_ua"])
    leak_no_avalanche = float(row["leak_no_avalanche_ua"])
    assert float(row["avalanche_share"]) == pytest.approx(1 - leak_no_avalanche / leak_kit, rel=1e-5)

    # the leak_ua row bounds rs4 at 1 uA here, and the zeroed run must differ
    assert 0 < leak_no_avalanche < leak_kit < 1


@pytest.mark.xfail(strict=True, reason="At hbt_bcs, res_bcs, 125 C and 1.32 V the zeroed rs4 draws 0.65303 uA "
                   "against the kit's 0.65332 uA, a share of 0.04 %. No collector-base junction of rs4 is reversed "
                   "by more than 0.32 V there (xq4), where the review's open-base npn13G2 has 0.82 V.")
def test_rs4_avalanche_dominates(rs4_csv):
    assert float(read_csv(rs4_csv)["avalanche_share"]) > 0.5


def test_decks_name_the_copy():
    result = avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32)
    kit_corner = kit_models() / avalanche.HBT_CORNERS
    kit_deck, zeroed_deck = result.decks["kit"], result.decks["no_avalanche"]

    assert f".lib {kit_corner} hbt_bcs" in kit_deck.splitlines()
    assert f".lib {result.model_copy} hbt_bcs" in zeroed_deck.splitlines()
    assert str(kit_corner) not in zeroed_deck
    assert kit_deck.replace(str(kit_corner), str(result.model_copy)) == zeroed_deck
    assert result.model_copy.parent.parent.parent == Path(tempfile.gettempdir()).resolve()
    assert not result.model_copy.is_relative_to(kit.kit_root().parent)
    assert not result.model_copy.exists()
    assert result.leak_no_avalanche < result.leak_kit


def test_open_base():
    result = avalanche.measure("open_base", "hbt_bcs", "res_bcs", 125, 1.32,
                               netlist=CASES / "open_base.spice", bench=CASES / "open_base.sp")

    # the review's figure, and the avalanche share it implies
    assert result.leak_kit == pytest.approx(0.68, rel=0.02)
    assert result.share > 0.99


# SET-UP FAULTS

def test_ports_swapped():
    with pytest.raises(avalanche.AvalancheError, match="has ports vss vdd iovdd iovss bias"):
        avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32, netlist=CASES / "ports_swapped.spice")


def test_no_kit(tmp_path, capsys):
    assert avalanche.main(["rs4", "-o", str(tmp_path / "rs4.csv"), "--pdk-root", str(tmp_path / "nokit")]) == 1
    assert "no ihp-sg13g2 kit here" in capsys.readouterr().err
    assert not (tmp_path / "rs4.csv").exists()


def test_no_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(avalanche.AvalancheError, match="ngspice not found"):
        avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32)


@pytest.fixture
def copied_kit(tmp_path):
    models = tmp_path / "pdk" / kit.KIT / avalanche.MODELS
    models.mkdir(parents=True)
    for name in ("cornerHBT.lib", "sg13g2_hbt_mod.lib", "cornerRES.lib", "resistors_mod.lib"):
        shutil.copy(kit_models() / name, models / name)
    shutil.copy(kit.kit_root() / ngspice.SPICEINIT, models.parent / ".spiceinit")
    return tmp_path / "pdk"


def test_kit_model_file_missing(copied_kit):
    (copied_kit / kit.KIT / avalanche.MODELS / "sg13g2_hbt_mod.lib").unlink()
    with pytest.raises(avalanche.AvalancheError, match="sg13g2_hbt_mod.lib: kit model file missing"):
        avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32, pdk_root=copied_kit)


def test_spiceinit_missing(copied_kit):
    (copied_kit / kit.KIT / ngspice.SPICEINIT).unlink()
    with pytest.raises(avalanche.AvalancheError, match="kit .spiceinit missing"):
        avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32, pdk_root=copied_kit)


def test_temporary_folder_under_kit(copied_kit, monkeypatch):
    inside = copied_kit / "scratch"
    inside.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(inside))
    with pytest.raises(avalanche.AvalancheError, match="temporary folder lies under PDK_ROOT"):
        avalanche.measure("rs4", "hbt_bcs", "res_bcs", 125, 1.32, pdk_root=copied_kit)
    assert os.listdir(inside) == []

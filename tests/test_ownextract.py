from pathlib import Path

import pytest

from duneclamp import ownextract

CASES = Path(__file__).resolve().parent / "cases" / "ownextract"


def added(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xd_")]


def test_diodes_join_the_magic_netlist():
    devices = ownextract.esd_devices(CASES / "two_diodes.stick")
    assert devices == [("D_1", "diodevss_2kv", ("iovdd", "vdd", "vss")),
                       ("D_2", "diodevss_2kv", ("iovdd", "vdd", "vss"))]
    text = ownextract.own_netlist((CASES / "pair.spice").read_text(), "pair", devices, "pair.spice")
    assert added(text) == [["Xd_1", "iovdd", "vdd", "vss", "diodevss_2kv"],
                           ["Xd_2", "iovdd", "vdd", "vss", "diodevss_2kv"]]
    lines = text.splitlines()
    assert lines.index("Xd_2 iovdd vdd vss diodevss_2kv") == lines.index(".ends pair") - 1
    assert "Cw0 vdd vss 2.6609e-13" in lines


@pytest.mark.parametrize("case, message", [
    ("no_guard.stick", "D_2 has no strap from VDD"),
    ("other_model.stick", "model 'diodevdd_4kv'"),
    ("two_nets.stick", "D_1.PAD strapped to vdd and vss"),
])
def test_bad_stick_files(case, message):
    with pytest.raises(ownextract.ExtractError, match=message):
        ownextract.esd_devices(CASES / case)


def test_net_missing_from_the_netlist():
    devices = ownextract.esd_devices(CASES / "odd_net.stick")
    with pytest.raises(ownextract.ExtractError, match="net guard of D_2 is not in the extracted netlist"):
        ownextract.own_netlist((CASES / "pair.spice").read_text(), "pair", devices, "pair.spice")


def test_netlist_without_ends():
    devices = ownextract.esd_devices(CASES / "two_diodes.stick")
    with pytest.raises(ownextract.ExtractError, match="has no .ends"):
        ownextract.own_netlist((CASES / "no_ends.spice").read_text(), "pair", devices, "no_ends.spice")


def test_missing_netlist_fails(tmp_path):
    status = ownextract.main(["join", str(CASES / "two_diodes.stick"), "--magic", str(tmp_path / "none.spice"),
                              "-o", str(tmp_path / "own.spice")])
    assert status == 1
    assert not (tmp_path / "own.spice").exists()


def test_wrong_cell_fails():
    devices = ownextract.esd_devices(CASES / "two_diodes.stick")
    with pytest.raises(ownextract.ExtractError, match="0 .subckt other lines"):
        ownextract.own_netlist((CASES / "pair.spice").read_text(), "other", devices, "pair.spice")


def test_schematic_without_esd(tmp_path):
    text = (Path(__file__).resolve().parents[1] / "cells" / "rs4_trig.spice").read_text()
    stripped = ownextract.without_esd(text, "rs4_trig.spice")
    assert "diodevss_2kv" not in stripped and "\nxdr" not in stripped
    assert stripped.count("npn13G2") == text.count("npn13G2") and stripped.count("sg13_hv_pmos") == 1
    assert stripped.rstrip().endswith(".ENDS")


def test_schematic_without_any_esd_fails():
    text = (Path(__file__).resolve().parents[1] / "cells" / "rs4.spice").read_text()
    with pytest.raises(ownextract.ExtractError, match="no esd instance to leave out"):
        ownextract.without_esd(text, "rs4.spice")

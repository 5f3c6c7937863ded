import math
import re
import subprocess
from pathlib import Path

import pytest

from duneclamp import pincap
from duneclamp.corners import Corner, read_config, read_corners
from duneclamp.views import liberty

CASES = Path("tests/cases/liberty")
CONFIG = "signoff/dune_clamp.toml"
PORTS = ["vdd", "vss", "iovdd", "iovss", "bias"]
REVERSED = ["bias", "iovss", "iovdd", "vss", "vdd"]


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in read_corners(read_config(CONFIG))}


def synthetic(vdd, farads=100e-15, reached=None, drift=0.0, points=2001):
    """A swing of a plain capacitor with a standing current that rises over the window's last 30 %."""
    end = pincap.START + pincap.WINDOW
    time = [end * index / (points - 1) for index in range(points)]
    volts = [vdd * min(1.0, max(0.0, (moment - pincap.START) / pincap.EDGE)) for moment in time]
    if reached is not None:
        volts = [value * reached / vdd for value in volts]
    charge = farads * vdd
    slope = drift * charge / (pincap.TAIL * pincap.WINDOW ** 2)
    knee = end - 0.3 * pincap.WINDOW
    amperes = [slope * max(0.0, moment - knee) for moment in time]
    standing = slope * (0.3 - 0.005) * pincap.WINDOW
    total = charge + standing * (end - pincap.START - pincap.EDGE / 2)
    integrated = [total * moment / end for moment in time]
    return pincap.Swing(time, volts, amperes, integrated)


# SWING

def test_swing_reaching_vdd(corners):
    vdd = corners["tt"].vdd
    swing = synthetic(vdd, reached=vdd * (1 - 0.99 * pincap.SWING_LIMIT))
    assert pincap.capacitance(swing, vdd) * 1e15 == pytest.approx(100, rel=1e-6)


def test_swing_just_short_of_vdd(corners):
    vdd = corners["tt"].vdd
    swing = synthetic(vdd, reached=vdd * (1 - 1.01 * pincap.SWING_LIMIT))
    with pytest.raises(pincap.PinCapError, match="does not reach vdd"):
        pincap.capacitance(swing, vdd)


def test_run_cut_short(corners):
    vdd = corners["tt"].vdd
    swing = synthetic(vdd)
    cut = len(swing.time) * 9 // 10
    short = pincap.Swing(swing.time[:cut], swing.volts[:cut], swing.amperes[:cut], swing.charge[:cut])
    with pytest.raises(pincap.PinCapError, match="not the window"):
        pincap.capacitance(short, vdd)


# SETTLING

def test_drift_inside_limit(corners):
    vdd = corners["tt"].vdd
    assert pincap.capacitance(synthetic(vdd, drift=0.99 * pincap.SETTLE_LIMIT), vdd) * 1e15 == pytest.approx(100, rel=1e-3)


def test_drift_just_past_limit(corners):
    vdd = corners["tt"].vdd
    with pytest.raises(pincap.PinCapError, match="has not settled"):
        pincap.capacitance(synthetic(vdd, drift=1.01 * pincap.SETTLE_LIMIT), vdd)


def test_tail_under_limit_in_ngspice(corners, tmp_path):
    farads = pincap.measure(CASES / "tail_under.spice", "tail", PORTS, corners["tt"], "vdd", tmp_path)
    assert farads * 1e15 == pytest.approx(100, rel=0.01)


def test_tail_past_limit_in_ngspice(corners, tmp_path):
    with pytest.raises(pincap.PinCapError, match=r"has not settled: .* 1\.03\d% of the charge"):
        pincap.measure(CASES / "tail_over.spice", "tail", PORTS, corners["tt"], "vdd", tmp_path)


# PINS IN EITHER ORDER

@pytest.mark.parametrize("name, ports", [("pair_forward", PORTS), ("pair_reversed", REVERSED)])
def test_unequal_pins_in_either_order(corners, tmp_path, name, ports):
    netlist = pincap.check_netlist(CASES / f"{name}.spice", "pair", ports)
    tasks = [(netlist, "pair", tuple(ports), corner, pin, tmp_path / corner.name / pin)
             for corner in corners.values() for pin in ("vdd", "bias")]
    found = {(task[3].name, task[4]): farads for task, farads in pincap.measure_all(tasks, 4).items()}
    for corner in corners:
        assert found[corner, "vdd"] * 1e15 == pytest.approx(10, rel=1e-3)
        assert found[corner, "bias"] * 1e15 == pytest.approx(30, rel=1e-3)


def test_rails():
    corner = Corner("x", process="tt", vdd=1.1, temp=25)
    assert pincap.rails(corner, REVERSED) == {"bias": 1.1, "iovss": 0.0, "iovdd": 3.3, "vss": 0.0, "vdd": 1.1}
    with pytest.raises(pincap.PinCapError, match="no rail is known for pad"):
        pincap.rails(corner, ["vdd", "pad"])


# NETLISTS

def test_missing_netlist(tmp_path):
    with pytest.raises(pincap.PinCapError, match="no netlist of rs4"):
        pincap.check_netlist(tmp_path / "rs4.spice", "rs4", PORTS)


def test_netlist_without_subckt():
    with pytest.raises(pincap.PinCapError, match=r"no \.subckt pair line"):
        pincap.check_netlist(CASES / "pair_garbled.spice", "pair", PORTS)


def test_netlist_without_ends():
    with pytest.raises(pincap.PinCapError, match=r"has no \.ends"):
        pincap.check_netlist(CASES / "pair_no_ends.spice", "pair", PORTS)


def test_netlist_ports_differ():
    with pytest.raises(pincap.PinCapError, match="differ from the schematic's"):
        pincap.check_netlist(CASES / "pair_reversed.spice", "pair", PORTS)


def test_schematic_ports_with_continuation():
    assert pincap.subckt_ports("cells/rs4.spice", "rs4") == PORTS


def test_ngspice_error(corners, tmp_path):
    with pytest.raises(pincap.PinCapError, match="ngspice failed: .*unknown subckt"):
        pincap.measure(CASES / "pair_unknown_device.spice", "pair", PORTS, corners["tt"], "vdd", tmp_path)


def test_unparsed_line():
    text = "time v(n_vdd) i(vvdd) v(n_charge)\n0 0 0 0\n1e-9 0 nan 0\n"
    with pytest.raises(pincap.PinCapError, match="swing.txt:3: unparsed line"):
        pincap.parse_table(text, ["time", "v(n_vdd)", "i(vvdd)", "v(n_charge)"], "swing.txt")


def test_wrong_header():
    with pytest.raises(pincap.PinCapError, match="expected time v"):
        pincap.parse_table("time i(vvdd)\n0 0\n", ["time", "v(n_vdd)", "i(vvdd)"], "swing.txt")


# LIBERTY WRITER

def read_group(text, kind, name):
    """Body of the first group KIND (NAME) in Liberty text."""
    found = re.search(rf"\b{kind}\s*\(\s*{name}\s*\)\s*{{", text)
    assert found, f"no {kind} ({name})"
    depth, index = 1, found.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[found.end():index - 1]


def attribute(text, key):
    values = re.findall(rf"^\s*{key}\s*:\s*([^;]+);", text, re.M)
    assert len(values) == 1, f"{key}: {values}"
    return values[0].strip()


def test_writer_output(corners):
    corner = corners["slow"]
    cells = [liberty.CellFigures("rs4", 14400.0, (("vdd", 343.4e-15), ("bias", 28.65e-15))),
             liberty.CellFigures("mr4", 14400.0, (("bias", 31.2e-15), ("vdd", 210.0e-15)))]
    text = liberty.library_text(corner, cells, "a test")
    assert text.splitlines()[0].startswith("/* dune_clamp_slow, generated by duneclamp.views.liberty")
    whole = read_group(text, "library", "dune_clamp_slow")
    assert float(attribute(whole.split("cell (")[0], "nom_voltage")) == corner.vdd
    assert float(attribute(whole.split("cell (")[0], "nom_temperature")) == corner.temp
    assert f"voltage_map (vdd, {corner.vdd:g});" in whole
    assert "voltage_map (iovdd, 3.3);" in whole
    rs4, mr4 = read_group(whole, "cell", "rs4"), read_group(whole, "cell", "mr4")
    assert float(attribute(rs4.split("pin (")[0], "area")) == 14400
    assert float(attribute(read_group(rs4, "pin", "vdd"), "capacitance")) == pytest.approx(0.3434)
    assert float(attribute(read_group(rs4, "pin", "bias"), "capacitance")) == pytest.approx(0.02865)
    assert float(attribute(read_group(mr4, "pin", "vdd"), "capacitance")) == pytest.approx(0.21)
    assert float(attribute(read_group(mr4, "pin", "bias"), "capacitance")) == pytest.approx(0.0312)
    assert attribute(read_group(mr4, "pin", "vdd"), "direction") == "inout"
    assert not re.search(r"\bpg_pin\s*\(", whole)


def test_every_cell_of_the_configuration(corners, tmp_path):
    """Two cells, written with their ports in opposite orders, each with its own figures in every corner's file."""
    cells = {"pair": "pair_forward", "pairb": "pair_reversed"}
    for folder in ("schematic", "extracted", "lef"):
        (tmp_path / folder).mkdir()
    for cell, case in cells.items():
        text = (CASES / f"{case}.spice").read_text().replace(" pair", f" {cell}")
        (tmp_path / "schematic" / f"{cell}.spice").write_text(text)
        (tmp_path / "extracted" / f"{cell}.spice").write_text(text)
        (tmp_path / "lef" / f"{cell}.lef").write_text(f"MACRO {cell}\n  SIZE 10.000 BY {20 if cell == 'pair' else 30}.000 ;\nEND {cell}\n")
    config = tmp_path / "config.toml"
    config.write_text(f'include = "signoff/dune_clamp.limits.toml"\n[library]\ncells = ["pairb", "pair"]\n'
                      f'schematic = "{tmp_path}/schematic/{{cell}}.spice"\n')

    written = liberty.build(config, tmp_path / "lib", tmp_path / "lef", tmp_path / "extracted", tmp_path / "runs", 4)
    assert [path.name for path in written] == [f"dune_clamp_{name}.lib" for name in corners]
    expected = {"vdd": 0.01, "vss": 0.001, "iovdd": 0.002, "iovss": 0.003, "bias": 0.03}
    for path in written:
        text = path.read_text()
        assert re.findall(r"cell \((\w+)\)", text) == ["pairb", "pair"]
        for cell, area in (("pair", 200), ("pairb", 300)):
            group = read_group(text, "cell", cell)
            assert float(attribute(group.split("pin (")[0], "area")) == area
            assert re.findall(r"pin \((\w+)\)", group) == pincap.subckt_ports(tmp_path / "schematic" / f"{cell}.spice", cell)
            for pin, picofarads in expected.items():
                assert float(attribute(read_group(group, "pin", pin), "capacitance")) == pytest.approx(picofarads, rel=1e-3)


def test_lef_area():
    assert math.prod(liberty.lef_size("lef/rs4.lef", "rs4")) == 14400


def test_lef_missing(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such LEF file"):
        liberty.lef_size(tmp_path / "rs4.lef", "rs4")


def test_lef_garbled_size(tmp_path):
    lef = tmp_path / "rs4.lef"
    lef.write_text(Path("lef/rs4.lef").read_text().replace("SIZE 80.000 BY 180.000", "SIZE 80.000 180.000"))
    with pytest.raises(liberty.LibertyError, match="SIZE must read 'SIZE width BY height'"):
        liberty.lef_size(lef, "rs4")


# CROSS-CHECK
# The committed Liberty's figure against Im(Y) / (2 pi f) at 10 MHz on the
# same extracted netlist, with the pin at its rail.

def cross_check(cell, pin, corner, corners, tmp_path):
    subprocess.run(["signoff", "extract", CONFIG, cell], check=True, capture_output=True)
    netlist = Path(f"build/extracted/{cell}.spice")
    ports = pincap.subckt_ports(f"cells/{cell}.spice", cell)
    pincap.check_netlist(netlist, cell, ports)

    text = Path(f"lib/dune_clamp_{corner}.lib").read_text()
    stated = float(attribute(read_group(read_group(text, "cell", cell), "pin", pin), "capacitance")) * 1e3
    measured = pincap.measure_ac(netlist, cell, ports, corners[corner], pin, tmp_path) * 1e15
    assert measured == pytest.approx(stated, rel=0.05), f"{stated:.1f} fF in Liberty, {measured:.1f} fF at 10 MHz"


def test_cross_check_ac(corners, tmp_path):
    cross_check("mr4", "vdd", "tt", corners, tmp_path)


# Only the comparison may miss: a failed extraction or run raises something
# other than AssertionError, which xfail does not take.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "rs4 vdd at tt: 343.4 fF as charge over swing in lib/dune_clamp_tt.lib, 289.5 fF from Im(Y) at 10 MHz "
    "(-15.7 %); at 10 MHz the collector node behind the 1.3 MOhm shunt follows vdd only in part"))
def test_cross_check_ac_rs4(corners, tmp_path):
    cross_check("rs4", "vdd", "tt", corners, tmp_path)


def test_cells_without_layout_have_no_liberty(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('kit = "ihp-sg13g2"\n[library]\ncells = ["drawn", "planned"]\n\n[[cell]]\nname = "planned"\nlayout = ""\n')
    assert liberty.drawn_cells(read_config(config)) == ["drawn"]
    config.write_text('kit = "ihp-sg13g2"\n[library]\ncells = ["planned", "drawn"]\n\n[[cell]]\nname = "planned"\nlayout = ""\n')
    assert liberty.drawn_cells(read_config(config)) == ["drawn"]
    config.write_text('kit = "ihp-sg13g2"\n[library]\ncells = ["planned"]\n\n[[cell]]\nname = "planned"\nlayout = ""\n')
    with pytest.raises(liberty.LibertyError, match="no cell of the library has a layout"):
        liberty.drawn_cells(read_config(config))


def test_cell_left_out_of_liberty(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('kit = "ihp-sg13g2"\n[library]\ncells = ["one", "two"]\n')
    assert liberty.drawn_cells(read_config(config), ["two"]) == ["one"]
    assert liberty.drawn_cells(read_config(config), ["one"]) == ["two"]
    with pytest.raises(liberty.LibertyError, match="cannot leave out three"):
        liberty.drawn_cells(read_config(config), ["three"])

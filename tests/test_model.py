"""The analytic leakage model of rs4 and mr4 against ngspice operating points of the same cells."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import avalanche, model, npnop, sweep

TYP = sweep.Corner("typ", "typ", "typ")
SCRIPT = Path("benches/npn_op.py")


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """build/npn_op.csv at hbt_typ, made afresh so that the test does not lean on an earlier build."""
    folder = tmp_path_factory.mktemp("npn_op")
    npnop.run("typ", folder / "runs" / "hbt_typ")
    path = folder / "npn_op.csv"
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder / "runs"), "--corners", "typ", "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def curve(table, temp):
    return model.read_table(table)[temp, "hbt_typ"]


def spice_and_share(cell, ohms, temp, vdd, folder):
    """ngspice's leakage through duneclamp.sweep, and the avalanche share of the kit's model at the same point."""
    netlist = folder / "netlist.spice"
    sweep.write_schematic(cell, ohms, netlist)
    outcome = sweep.run_point(cell, netlist.resolve(), sweep.Point(TYP, temp, ohms), vdd, folder / "op")
    assert outcome.state == sweep.LEAK, outcome.message

    bench = folder / "avalanche.sp"
    bench.write_text(Path("benches/avalanche.sp").read_text().replace("vdd rs4\n", f"vdd {cell}\n"))
    share = avalanche.measure(cell, "hbt_typ", "res_typ", temp, vdd, netlist=netlist, bench=bench).share
    return outcome.amps, share


def within(ratio, factor):
    return 1 / factor <= ratio <= factor


# AGAINST NGSPICE
# The model has no avalanche term, so it is compared only where avalanche
# adds under 5 % to the kit's leakage. At 125 C that share is measured at the
# point itself. rs4's share is 1.2 % at hbt_bcs and 75 C and 23 % at 25 C.

def test_rs4_against_ngspice(table, tmp_path):
    typical = curve(table, 125.0)
    corrected = model.leakage("rs4", typical, 1e4, 1.2)
    printed = model.leakage("rs4", typical, 1e4, 1.2, printed=True)
    spice, share = spice_and_share("rs4", 1e4, 125.0, 1.2, tmp_path)
    assert share < 0.05

    # Recorded: 6.84 uA corrected, 6.81 uA printed, 7.36 uA from ngspice, 2.5 % avalanche share.
    assert within(corrected.total / spice, 1.2), (corrected.total, spice)

    # With the table's betas at the stage currents (97, 335 and 460 for Q2
    # to Q4) and the string closed by (6), the printed form reads 0.4 % below
    # the corrected one.
    assert 0.99 < printed.total / corrected.total < 1


@pytest.mark.xfail(strict=True, reason="the review found the printed form at 4.14 uA against 7.07 uA (1.71 times); "
                                       "here it reads 6.81 uA against 7.36 uA from ngspice (0.925), inside 1.2, "
                                       "because the table's stage betas (97, 335, 460) and (6) leave the printed "
                                       "recursion 0.4 % below the corrected one")
def test_printed_form_misses_ngspice(table, tmp_path):
    printed = model.leakage("rs4", curve(table, 125.0), 1e4, 1.2, printed=True)
    spice, share = spice_and_share("rs4", 1e4, 125.0, 1.2, tmp_path)
    assert share < 0.05
    assert not within(printed.total / spice, 1.2), (printed.total, spice)


def test_review_recursion():
    # The review's stage betas with IE1 held, which is how it came to 1.71
    stages = [model.Figures(beta, 1e-13, 0.99, 0.5) for beta in (1.0, 1.47, 67.9, 479)]
    first = 4.14e-6 / (1 + 1.47 + 1.47 * 67.9 + 1.47 * 67.9 * 479)
    corrected = model.rs_chain(first, stages, printed=False)
    printed = model.rs_chain(first, stages, printed=True)

    # (1 + beta2 + beta2 beta3 + beta2 beta3 beta4) IE1 against (1 + beta2)(1 + beta3)(1 + beta4) IE1
    assert first + sum(printed[1][1:]) == pytest.approx(4.14e-6)
    assert first + sum(corrected[1][1:]) == pytest.approx(corrected[0][3])
    assert corrected[0][3] == pytest.approx(7.06e-6, rel=1e-3)
    assert corrected[0][3] / 4.14e-6 == pytest.approx(1.705, rel=1e-3)


def test_mr4_against_ngspice(table, tmp_path):
    # The point was chosen when the table stopped at 1 pA, which Q1 passes
    # above about 1.2 MOhm at 125 C and 1.2 V.
    found = model.leakage("mr4", curve(table, 125.0), 2.4e6, 1.2)
    spice, share = spice_and_share("mr4", 2.4e6, 125.0, 1.2, tmp_path)
    assert share < 0.05

    # Recorded: 23.4 nA against 24.8 nA (0.944), avalanche share 1e-5. The
    # tolerance is rs4's 1.2, because both strings share its sources of error.
    # The figures are taken at VBC = 0 for stages near saturation, Ebers-Moll
    # has one IS for both junctions of the saturated stages, and R is nominal
    # where the kit's rhigh reads it otherwise. From 1.2 to 10 MOhm at 125 C
    # mr4 reads 0.895 to 0.944 of ngspice.
    assert within(found.total / spice, 1.2), (found.total, spice)


# TABLE

def empty(path):
    path.write_text("")


def garbled(path):
    lines = path.read_text().splitlines()
    fields = lines[5].split(",")
    fields[2] = "1.99x-12"
    lines[5] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def falling(path):
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, fragment", [
    (Path.unlink, "npn_op.csv: no such file; make npn-op writes it"),
    (empty, "npn_op.csv: empty, with no column line and no rows"),
    (garbled, "npn_op.csv:6: ic_a '1.99x-12' is no number"),
    (falling, "npn_op.csv:5: ic_a 1.25893e-15 A does not rise from the row before at 25 C, hbt_typ"),
])
def test_table_refused(table, tmp_path, change, fragment):
    path = tmp_path / "npn_op.csv"
    path.write_text(table.read_text())
    change(path)
    with pytest.raises(model.ModelError, match=fragment.replace("(", r"\(")):
        model.read_table(path)


def test_command_refuses_table(tmp_path):
    result = subprocess.run([sys.executable, "-m", "duneclamp.model", "rs4", "--beta-from",
                             str(tmp_path / "npn_op.csv"), "-o", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "npn_op.csv: no such file; make npn-op writes it" in result.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("temp, vdd, fragment", [
    (25.0, 0.8, "the current of Q1, 7.6.e-16 A, lies outside the table's 1e-15 A to 0.001 A at 25 C"),
    (125.0, 2.5, "the current of Q1, 0.039. A, lies outside the table's 1e-15 A to 0.001 A at 125 C"),
])
def test_outside_table(table, temp, vdd, fragment):
    with pytest.raises(model.ModelError, match=fragment):
        model.leakage("rs4", curve(table, temp), 1e4, vdd)


def test_inside_floor(table):
    # Q1 at 1.17 fA, just above the floor
    found = model.leakage("rs4", curve(table, 25.0), 1e4, 0.9)
    assert 1e-15 < found.lookup[0] < 1.3e-15


@pytest.mark.parametrize("cell", model.CELLS)
@pytest.mark.parametrize("temp", [25.0, 75.0, 125.0])
def test_default_range_in_table(table, cell, temp):
    # hbt_typ only, since the fixture's table holds no other section
    for ohms in sweep.log_points(*sweep.parse_range("2k:10M"), 9):
        found = model.leakage(cell, curve(table, temp), ohms, model.VDD)
        assert all(curve(table, temp).holds(current) for current in found.lookup)


def test_missing_temperature(table):
    with pytest.raises(model.ModelError, match="no rows at 100 C for hbt_typ; it holds 25, 75, 125 C"):
        model.pick_curve(model.read_table(table), 100.0, "typ", str(table))


@pytest.mark.parametrize("temp, status, fragment", [
    ("-40", 1, "no rows at -40 C for hbt_typ; it holds 25, 75, 125 C"),
    ("-40.1", 2, "-40.1 C lies outside -40 C to 125 C, the range of the kit's npn13G2 card"),
    ("125.1", 2, "125.1 C lies outside -40 C to 125 C"),
    ("12x", 2, "'12x' is no temperature in C"),
])
def test_command_temperatures(table, tmp_path, temp, status, fragment):
    result = subprocess.run([sys.executable, "-m", "duneclamp.model", "rs4", "--beta-from", str(table),
                             "--temp", temp, "-o", str(tmp_path / "output")], capture_output=True, text=True)
    assert result.returncode == status
    assert fragment in result.stderr
    assert not (tmp_path / "output").exists()


# SWEEP FIGURES

def test_default_vdd():
    assert model.VDD == sweep.VDD == 1.32


def test_sweep_figures(tmp_path):
    points = [sweep.Point(TYP, 125.0, ohms) for ohms in (2000.0, 40000.0)]
    outcomes = [sweep.Outcome(point, sweep.LEAK, 1e-6) for point in points]
    path = tmp_path / "rs4.csv"
    path.write_text(sweep.csv_text("rs4", 1.32, outcomes))
    found, reason = model.sweep_figures(path, "rs4", points, 1.32)
    assert found == {point: 1e-6 for point in points} and reason == ""

    found, reason = model.sweep_figures(path, "rs4", points, 1.2)
    assert found is None
    assert reason == f"{path} holds no leak row of rs4 at 1.2 V, typ, 125 C and 2 kOhm"
    assert model.sweep_figures(tmp_path / "none.csv", "rs4", points, 1.32) == (None, f"there is no {tmp_path / 'none.csv'}")

    path.write_text(path.read_text().replace("1.32,40000", "1.32,4x"))
    assert model.sweep_figures(path, "rs4", points, 1.32) == (None, f"{path}:3 is no sweep row")


# SETTLING

def test_passes(table):
    typical = curve(table, 125.0)
    settled = model.leakage("rs4", typical, 1e4, 1.2)
    assert 2 < settled.passes < 20
    with pytest.raises(model.ModelError, match="did not settle in 2 passes"):
        model.leakage("rs4", typical, 1e4, 1.2, passes=2)


def test_printed_is_rs4_only(table):
    with pytest.raises(model.ModelError, match="mr4 has no printed form"):
        model.leakage("mr4", curve(table, 125.0), 2.4e6, 1.2, printed=True)


def test_model_settles_kcl(table):
    found = model.leakage("rs4", curve(table, 125.0), 1e5, 1.2)
    assert sum(found.vbe) == pytest.approx(1.2, abs=1e-9)
    assert found.total == pytest.approx(found.emitter[3], rel=1e-9)
    assert found.resistor[0] == pytest.approx(sum(found.collector), rel=1e-9)
    assert all(math.isfinite(value) for value in found.emitter + found.collector)

import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import kit, sweep

CASES = Path("tests/cases/sweep")
TYP = sweep.Corner("typ", "typ", "typ")


def sweep_command(*arguments):
    return subprocess.run([sys.executable, "-m", "duneclamp.sweep", *arguments], capture_output=True, text=True)


def recorded(name, folder):
    """A recorded run laid out as the sweep leaves its run folder."""
    for source in (CASES / name).iterdir():
        target = "ngspice.log" if source.name == "ngspice.out" else source.name
        shutil.copy(source, folder / target)
    return folder


# RANGES

def test_range():
    assert sweep.parse_range("2k:40k") == (2000, 40000)
    assert sweep.parse_range("500:1.5M") == (500, 1.5e6)
    assert sweep.parse_range("2k:10M") == (2000, 10e6)


@pytest.mark.parametrize("text, fragment", [
    ("40k:2k", "FROM must lie below TO"),
    ("2k:20M", "above the limit of 10 MOhm"),
    ("2k-40k", "is not FROM:TO"),
    ("2x:40k", "'2x' is no resistance"),
    ("0:40k", "FROM must be above 0 ohm"),
])
def test_bad_range(text, fragment):
    with pytest.raises(sweep.SweepError, match=fragment):
        sweep.parse_range(text)


def test_log_points():
    points = sweep.log_points(2000, 10e6, 13)
    assert len(points) == 13
    assert points[0] == 2000 and points[-1] == 10e6
    ratios = [later / earlier for earlier, later in zip(points, points[1:])]
    assert all(ratio == pytest.approx(5000 ** (1 / 12), rel=1e-3) for ratio in ratios)
    assert len(sweep.log_points(2000, 40000, 9)) == 9


def test_corners():
    corners = sweep.parse_corners("typ,slow,bcs/typ")
    assert [(corner.hbt, corner.res) for corner in corners] == [("typ", "typ"), ("wcs", "wcs"), ("bcs", "typ")]


# COMMAND

@pytest.mark.parametrize("arguments, fragment", [
    (["nocell", "--r", "2k:40k"], "invalid choice: 'nocell'"),
    (["rs4", "--r", "2k:40k", "--corner", "typ,nokit"], "unknown corner 'nokit'"),
    (["rs4", "--r", "2k..40k"], "is not FROM:TO"),
])
def test_command_refuses(arguments, fragment):
    result = sweep_command(*arguments)
    assert result.returncode != 0
    assert fragment in result.stderr


# RUN STATES

def test_clamp_on(tmp_path):
    state, amps, _ = sweep.read_point(recorded("clamp_on", tmp_path), 125)
    assert state == sweep.CLAMP_ON
    assert amps == pytest.approx(3.2330578)


def test_failed_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    state, amps, message = sweep.read_point(recorded("no_convergence", run), 125)
    assert (state, amps) == (sweep.FAILED, None)
    assert "Transient op failed, timestep too small" in message

    point = sweep.Point(TYP, 125, 2000)
    outcomes = [sweep.Outcome(point, state, amps, message),
                sweep.Outcome(sweep.Point(TYP, 125, 4000), sweep.LEAK, 2e-5)]
    assert sweep.finish("rs4_trig", 1.8, outcomes, tmp_path, "rs4_trig") != 0
    rows = list(csv.DictReader((tmp_path / "rs4_trig.csv").open()))
    assert [row["state"] for row in rows] == ["failed", "leak"]
    assert (tmp_path / "rs4_trig.png").stat().st_size > 0


def test_csv_order():
    outcomes = [sweep.Outcome(sweep.Point(corner, temp, ohms), sweep.LEAK, ohms * 1e-12)
                for corner in (TYP, sweep.Corner("bcs/typ", "bcs", "typ")) for temp in (75, 125)
                for ohms in (2000, 8944, 40000)]
    text = sweep.csv_text("rs4", 1.32, outcomes)
    assert sweep.csv_text("rs4", 1.32, outcomes[::-1]) == text
    lines = text.splitlines()
    assert lines[0] == ",".join(sweep.COLUMNS)
    assert lines[1] == "rs4,bcs/typ,hbt_bcs,res_typ,75,1.32,2000,2e-09,leak"
    assert len(lines) == 13


# EXTRACTED NETLISTS

def test_extracted_scaled():
    source = CASES / "mr4_extracted.spice"
    text = sweep.scaled_extracted(source.read_text(), "mr4", 2000, source)
    lengths = [word for line in text.splitlines() if " rhigh " in line for word in line.split() if word.startswith("l=")]
    assert lengths == ["l=3.38233e-07"] * 4


def test_extracted_chain_cut():
    source = CASES / "mr4_extracted.spice"
    text = source.read_text().replace("X0 c2 net_65_13_57", "X0 c9 net_65_13_57")
    with pytest.raises(sweep.SweepError, match="the rhigh chain from c1 stops at c9, short of c2"):
        sweep.scaled_extracted(text, "mr4", 2000, source)


# REAL SWEEP

def hand_op(folder, netlist, temp, vdd):
    """Current from vdd of rs4 at typ in one ngspice op, written apart from the sweep."""
    models = kit.kit_root() / "libs.tech/ngspice/models"
    (folder / "hand.sp").write_text("\n".join([
        "* rs4 by hand",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".include {netlist}",
        f".temp {temp}",
        f"v1 vdd 0 {vdd}",
        "v2 iovdd 0 3.3",
        "x1 vdd 0 iovdd 0 vdd rs4",
        ".control", "set num_threads=1", "option numdgt=7", "op", "print -i(v1)", ".endc", ".end", ""]))
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent))
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    printed = [line for line in result.stdout.splitlines() if line.startswith("-i(v1) = ")]
    assert result.returncode == 0 and len(printed) == 1, result.stdout + result.stderr
    return float(printed[0].split("=")[1])


def test_real_sweep(tmp_path):
    result = sweep_command("rs4", "--r", "2k:40k", "--points", "3", "--temp", "125", "--corner", "typ",
                           "--jobs", "2", "-o", str(tmp_path))
    assert result.returncode == 0, result.stderr
    rows = list(csv.DictReader((tmp_path / "rs4.csv").open()))
    assert [row["state"] for row in rows] == ["leak"] * 3
    assert [float(row["r_ohm"]) for row in rows] == [2000, 8944, 40000]

    netlist = (tmp_path / "rs4/netlists/r8944.spice").resolve()
    amps = hand_op(tmp_path, netlist, 125, 1.32)
    assert math.isclose(float(rows[1]["i_a"]), amps, rel_tol=1e-3)

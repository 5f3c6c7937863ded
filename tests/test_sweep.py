import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import kit, sweep

CASES = Path("tests/cases/sweep")
TYP = sweep.Corner("typ", "typ", "typ")
SLOW = sweep.Corner("slow", "wcs", "wcs")
CARD = (-40.0, 125.0)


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


# TEMPERATURES

def test_card_temperatures():
    assert sweep.card_temperatures() == CARD


def test_temperatures_at_the_ends():
    assert sweep.parse_temps("-40,125", CARD) == [-40.0, 125.0]
    assert sweep.parse_temps("125,-40", CARD) == [125.0, -40.0]


@pytest.mark.parametrize("text, fragment", [
    ("-40.1", "-40.1 C lies outside -40 C to 125 C, the range of the kit's npn13G2 card"),
    ("125.1", "125.1 C lies outside -40 C to 125 C"),
    ("25,900", "900 C lies outside -40 C to 125 C"),
    ("1x5", "'1x5' is no temperature in C"),
    ("nan", "nan C is no temperature"),
    ("", "'' is no temperature in C"),
    ("75,75", "75 C is given twice"),
])
def test_bad_temperatures(text, fragment):
    with pytest.raises(sweep.SweepError, match=re.escape(fragment)):
        sweep.parse_temps(text, CARD)


CARD_TEXT = """* SPICE-Parameter HBT-Transistor (nom.)
* Valid range for model
* Temp: -40\xb0C - +125\xb0C
.subckt npn13G2 c b e bn
.ends npn13G2
"""


@pytest.mark.parametrize("text, found", [
    (CARD_TEXT, (-40.0, 125.0)),
    (CARD_TEXT.replace("-40\xb0C - +125\xb0C", "-55C - +150C"), (-55.0, 150.0)),
])
def test_card_text(tmp_path, text, found):
    path = tmp_path / "sg13g2_hbt_mod.lib"
    path.write_text(text, encoding="latin-1")
    assert sweep.card_temperatures(path) == found


@pytest.mark.parametrize("text, fragment", [
    (CARD_TEXT.replace("* Temp: -40\xb0C - +125\xb0C\n", ""), "states no temperature range"),
    (CARD_TEXT.replace("+125", "+1x5"), "states no temperature range"),
    (".ends other\n* Temp: -40C - +125C\n.ends npn13G2\n" + CARD_TEXT.split("\n", 3)[3], "states no temperature range"),
    (CARD_TEXT.replace("-40\xb0C - +125\xb0C", "+125C - -40C"), "range 125 C to -40 C is empty"),
    (CARD_TEXT.replace("npn13G2 c", "npn13G2x c"), "0 .subckt npn13G2 lines"),
])
def test_card_refused(tmp_path, text, fragment):
    path = tmp_path / "sg13g2_hbt_mod.lib"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(sweep.SweepError, match=re.escape(fragment)):
        sweep.card_temperatures(path)


def test_card_missing(tmp_path):
    with pytest.raises(sweep.SweepError, match="sg13g2_hbt_mod.lib: unreadable"):
        sweep.card_temperatures(tmp_path / "sg13g2_hbt_mod.lib")


# COMMAND

@pytest.mark.parametrize("arguments, fragment", [
    (["nocell", "--r", "2k:40k"], "invalid choice: 'nocell'"),
    (["rs4", "--r", "2k:40k", "--corner", "typ,nokit"], "unknown corner 'nokit'"),
    (["rs4", "--r", "2k..40k"], "is not FROM:TO"),
    (["rs4", "--r", "2k:40k", "--temp", "900"], "900 C lies outside -40 C to 125 C"),
    (["rs4", "--r", "2k:40k", "--temp", "-41"], "-41 C lies outside -40 C to 125 C"),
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


def order_of(text):
    return [tuple(line.split(",")[index] for index in (1, 4, 6)) for line in text.splitlines()[1:]]


def test_csv_order():
    # slow before typ, as --corner slow,typ gives them, and R upward whatever order the runs finished in
    outcomes = [sweep.Outcome(sweep.Point(corner, temp, ohms), sweep.LEAK, ohms * 1e-12)
                for corner in (SLOW, TYP) for temp in (75, 125) for ohms in (40000, 2000)]
    text = sweep.csv_text("rs4", 1.32, outcomes)
    lines = text.splitlines()
    assert lines[0] == ",".join(sweep.COLUMNS)
    assert lines[1] == "rs4,slow,hbt_wcs,res_wcs,75,1.32,2000,2e-09,leak"
    assert order_of(text) == [(corner, temp, ohms) for corner in ("slow", "typ") for temp in ("75", "125")
                              for ohms in ("2000", "40000")]

    swapped = [outcome for corner in (TYP, SLOW) for outcome in outcomes if outcome.point.corner == corner]
    assert [corner for corner, _, _ in order_of(sweep.csv_text("rs4", 1.32, swapped))] == ["typ"] * 4 + ["slow"] * 4


# TABLE AND PLOT

def test_paper_once():
    outcomes = [sweep.Outcome(sweep.Point(corner, temp, ohms), sweep.LEAK, 1e-9 * ohms / 1000)
                for corner in (TYP, SLOW) for temp in (75, 125) for ohms in (2000, 8944, 40000)]
    text = sweep.table("rs4", 1.32, outcomes)
    assert text.count(sweep.PAPER["rs4"]) == 1
    assert text.splitlines()[-1] == f"paper's least leakage (section V, Fig. 14): {sweep.PAPER['rs4']}"
    assert sweep.PAPER["rs4"] not in sweep.table("rs4_trig", 1.32, outcomes)


@pytest.mark.parametrize("amps, unit", [
    ([0.999e-6, 1e-9], "nA"),
    ([1e-9, 0.999e-6], "nA"),
    ([1e-6, 1e-9], "uA"),
    ([1e-9, 1e-6], "uA"),
    ([], "nA"),
])
def test_current_unit(amps, unit):
    assert sweep.current_unit(amps)[1] == unit


def test_plot_limit(tmp_path, monkeypatch):
    saved = {}
    pyplot = sweep.plotting("test")
    monkeypatch.setattr(pyplot, "close", lambda figure: saved.setdefault("figure", figure))
    outcomes = [sweep.Outcome(sweep.Point(TYP, 125, ohms), sweep.LEAK, amps)
                for ohms, amps in ((2000, 3e-6), (40000, 5e-7))]
    sweep.plot("rs4", 1.32, outcomes, tmp_path / "rs4.png")
    [axes] = saved["figure"].axes
    assert axes.get_ylabel() == "current from vdd (uA)"
    lines = {line.get_label(): line for line in axes.get_lines()}
    assert list(lines["typ, 125 C"].get_ydata()) == pytest.approx([3, 0.5])
    assert list(lines["1 uA leakage limit"].get_ydata()) == [1, 1]
    assert (tmp_path / "rs4.png").stat().st_size > 0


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

def hand_op(folder, netlist, temp, vdd, section="typ", analysis="op"):
    """Current from vdd of rs4 in one ngspice run written apart from the sweep, by op or at the end of a dc ramp."""
    models = kit.kit_root() / "libs.tech/ngspice/models"
    analysis, printed = {"op": ("op", "print -i(v1)"),
                         "ramp": (f"dc v1 0 {vdd} 0.01", "let ramp = i(v1)\nprint -ramp[length(ramp) - 1]")}[analysis]
    (folder / "hand.sp").write_text("\n".join([
        "* rs4 by hand",
        f".lib {models / 'cornerHBT.lib'} hbt_{section}",
        f".lib {models / 'cornerRES.lib'} res_{section}",
        f".include {netlist}",
        f".temp {temp}",
        f"v1 vdd 0 {vdd}",
        "v2 iovdd 0 3.3",
        "x1 vdd 0 iovdd 0 vdd rs4",
        ".control", "set num_threads=1", "option numdgt=7", analysis, printed, ".endc", ".end", ""]))
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.kit_root().parent))
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    printed = [line for line in result.stdout.splitlines() if line.startswith(("-i(v1) = ", "-ramp[length(ramp) - 1] = "))]
    assert result.returncode == 0 and len(printed) == 1, result.stdout + result.stderr
    temps = re.findall(r"Doing analysis at TEMP = (\S+)", result.stdout)
    assert temps and all(float(found) == temp for found in temps), temps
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


# With ngspice's first Newton attempt this point put NaN on every node and
# failed; the dc ramp reaches it from 0 V by another path.
def test_nan_start_point(tmp_path):
    netlist = tmp_path / "r48770.spice"
    sweep.write_schematic("rs4", 48770, netlist)
    corner = sweep.parse_corners("slow")[0]
    outcome = sweep.run_point("rs4", netlist.resolve(), sweep.Point(corner, 75.0, 48770), 1.32, tmp_path / "op")
    assert outcome.state == sweep.LEAK, outcome.message

    amps = hand_op(tmp_path, netlist.resolve(), 75, 1.32, section="wcs", analysis="ramp")
    assert math.isclose(outcome.amps, amps, rel_tol=1e-3)


# PLOT STYLES

def test_curve_styles_distinct():
    keys = [(corner, temp) for corner in ("typ", "slow", "fast", "bcs/typ", "wcs/bcs") for temp in (-40.0, 25.0, 75.0, 125.0)]
    styles = sweep.curve_styles(keys)
    assert len({tuple(sorted(style.items())) for style in styles.values()}) == len(keys)
    assert styles["typ", 25.0]["color"] == styles["fast", 25.0]["color"]
    assert styles["typ", 25.0]["linestyle"] != styles["fast", 25.0]["linestyle"]
    assert styles["slow", -40.0]["color"] != styles["slow", 125.0]["color"]

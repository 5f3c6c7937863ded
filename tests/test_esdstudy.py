import json
from decimal import Decimal

import pytest

from duneclamp import esdstudy
from duneclamp.corners import Corner
from duneclamp.esdstudy import Failed, Point

CORNERS = [Corner("tt", process="tt", vdd=1.2, temp=25.0),
           Corner("slow", "wcs", "wcs", process="ss", vdd=1.08, temp=125.0),
           Corner("fast", "bcs", "bcs", process="ff", vdd=1.32, temp=-40.0)]

# Figures inside every limit, as the post scripts print them
GOOD = {"leak_ua": "0.5", "v_t1": "2.6", "v_hold": "1.65", "v_peak_low": "1.80", "v_peak_high": "1.85",
        "v_tlp": "1.85", "v_rev": "0.80", "i_latch_ua": "0.04"}

KIT = {
    **{("leak_na", "tt", temp, vdd): Decimal("13") for temp in ("25", "75", "125") for vdd in ("1.2", "1.32")},
    **{(figure, corner.name, f"{corner.temp:g}", ""): Decimal(value)
       for corner in CORNERS for figure, value in (("v_tlp", "7.8"), ("v_peak", "7.9"), ("v_neg", "-6.8"))},
    **{(figure, corner.name, f"{corner.temp:g}", "1.32"): Decimal("1e-5")
       for corner in CORNERS for figure in ("i_latch_ua_1us", "i_latch_ua_100ns")},
}
RECORD = {"command": "make esd-study", "commit": "abc1234", "date": "2026-12-20", "cores": "8", "wall time": "1 s"}


def printed(run, figures):
    """The text a run's post script prints, from figures of the form GOOD."""
    texts = {
        "tlp_low": f"v_peak = {figures['v_peak_low']}\nsteps = 33\namp_off = 2.0000",
        "tlp_high": f"v_peak = {figures['v_peak_high']}\nv_tlp = {figures['v_tlp']}\nsteps = 15\namp_off = 2.0000",
        "tlp_neg": f"v_rev = {figures['v_rev']}\nsteps = 16\namp_off = -1.0000",
        "trigger_clamp": f"v_t1 = {figures['v_t1']}\ni_t1_ma = 0.2\nv_hold = {figures['v_hold']}\ni_hold_ma = 100",
        "powerup": f"i_latch_1us_ua = {figures['i_latch_ua']}\ni_latch_100ns_ua = 0.01\ni_latch_ua = {figures['i_latch_ua']}",
        "leak_clamp": f"leak_ua = {figures['leak_ua']}\nvdd = 1.3200",
    }
    return texts[run.bench]


def outcome(point=Point(180, 1e4, 25), changes=None, corner="slow", bench=None, temp=None, replace=None):
    """A point's outcome from printed figures, with changes made to the runs of one corner.

    bench and temp narrow the changes to one run; replace puts a text or Failed in place of that run's output.
    """
    outputs = {}
    for run in esdstudy.runs_of(CORNERS):
        figures = dict(GOOD)
        chosen = run.corner == corner and (bench is None or run.bench == bench) and (temp is None or run.temp == temp)
        if chosen:
            figures |= changes or {}
        outputs[run] = replace if chosen and replace is not None else printed(run, figures)
    return esdstudy.collect(point, CORNERS, outputs)


# FIGURES

def test_good_point_passes():
    result = outcome()
    assert result.complete and result.passes
    assert result.values["tt", "v_tlp_metal"] == Decimal("1.85") + Decimal("0.07847")


@pytest.mark.parametrize("low, high", [("1.95", "1.85"), ("1.85", "1.95")])
def test_v_peak_is_the_larger_of_low_and_high(low, high):
    result = outcome(changes={"v_peak_low": low, "v_peak_high": high})
    assert result.values["slow", "v_peak"] == Decimal("1.95")


def test_v_t1_at_the_corner_and_v_hold_at_125_c():
    result = outcome(changes={"v_t1": "3.1", "v_hold": "1.40"}, corner="fast", bench="trigger_clamp", temp=-40.0)
    assert result.values["fast", "v_t1"] == Decimal("3.1")
    assert result.values["fast", "v_hold"] == Decimal("1.65")
    assert result.passes


# LIMITS

@pytest.mark.parametrize("changes, inside", [
    ({"v_tlp": "1.92153"}, True),            # 2.00000 V with 1.33 A x 0.059 ohm
    ({"v_tlp": "1.92253"}, False),           # 2.00100 V
    ({"v_peak_high": "2.000"}, True),
    ({"v_peak_high": "2.001"}, False),
    ({"v_peak_low": "2.001"}, False),
    ({"v_t1": "1.500"}, True),
    ({"v_t1": "1.499"}, False),
    ({"v_hold": "1.500"}, True),
    ({"v_hold": "1.499"}, False),
    ({"leak_ua": "1.0"}, True),
    ({"leak_ua": "1.001"}, False),
    ({"v_rev": "1.000"}, True),
    ({"v_rev": "1.001"}, False),
    ({"i_latch_ua": "1.0"}, True),
    ({"i_latch_ua": "1.001"}, False),
])
def test_just_at_and_past_each_limit(changes, inside):
    result = outcome(changes=changes)
    assert result.complete
    assert result.passes is inside
    assert esdstudy.choose([result]) is (result if inside else None)


def test_every_limit_is_tested():
    assert {limit.figure for limit in esdstudy.LIMITS} == {
        "leak_ua", "v_t1", "v_hold", "v_peak", "v_tlp_metal", "v_rev", "i_latch_ua"}


def test_limits_are_the_specification():
    limits = {limit.figure: (limit.sense, limit.value) for limit in esdstudy.LIMITS}
    assert limits == {"leak_ua": ("max", 1), "v_t1": ("min", Decimal("1.5")), "v_hold": ("min", Decimal("1.5")),
                      "v_peak": ("max", 2), "v_tlp_metal": ("max", 2), "v_rev": ("max", 1), "i_latch_ua": ("max", 1)}


def test_v_hold_judged_at_125_c_only():
    result = outcome(changes={"v_hold": "1.40"}, corner="tt", bench="trigger_clamp", temp=25.0)
    assert result.passes
    result = outcome(changes={"v_hold": "1.40"}, corner="tt", bench="trigger_clamp", temp=125.0)
    assert not result.passes


def test_margin_is_a_share_of_the_limit():
    result = outcome(changes={"leak_ua": "0.9"}, corner="tt")
    assert result.margins()["tt", "leak_ua"] == Decimal("0.1")
    assert result.worst == min(result.margins().values())


# CHOICE

def test_smallest_n_first():
    small = outcome(Point(180, 1e4, 25), {"v_tlp": "1.90"})
    large = outcome(Point(225, 1e4, 25), {"v_tlp": "1.70"})
    assert esdstudy.choose([small, large]).point == small.point
    assert esdstudy.choose([large, small]).point == small.point


@pytest.mark.parametrize("order", [0, 1])
def test_larger_worst_margin_in_either_order(order):
    tight = outcome(Point(180, 5e3, 0), {"v_tlp": "1.90"})
    loose = outcome(Point(180, 2e4, 36), {"v_tlp": "1.80"})
    pair = [tight, loose] if order == 0 else [loose, tight]
    assert esdstudy.choose(pair).point == loose.point


@pytest.mark.parametrize("order", [0, 1])
def test_smaller_trigger_on_equal_margin(order):
    small = outcome(Point(180, 1e4, 25))
    large = outcome(Point(180, 1e4, 36))
    pair = [small, large] if order == 0 else [large, small]
    assert esdstudy.choose(pair).point == small.point


@pytest.mark.parametrize("order", [0, 1])
def test_failed_run_never_chosen(order):
    good = outcome(Point(225, 1e4, 25))
    failed = outcome(Point(180, 1e4, 25), corner="slow", bench="tlp_high",
                     replace=Failed("tlp_high at slow: ngspice failed: Timestep too small"))
    pair = [good, failed] if order == 0 else [failed, good]
    assert not failed.complete and failed.worst is None and not failed.passes
    assert esdstudy.choose(pair).point == good.point

    text = esdstudy.report(pair, esdstudy.choose(pair), CORNERS, KIT, RECORD)
    row = next(line for line in text.splitlines() if line.startswith("| n180_ro10k_pmos25 |"))
    assert "failed" in row and "Timestep too small" in row
    assert "| 1.8500 / failed / 1.8500 |" in row
    assert "1 of 2 points have a failed run, so they are neither judged nor chosen" in text


def test_failed_run_alone():
    failed = outcome(corner="tt", bench="leak_clamp", replace=Failed("leak_clamp at tt: ngspice failed"))
    assert esdstudy.choose([failed]) is None
    assert esdstudy.best_miss([failed]) is failed
    text = esdstudy.report([failed], None, CORNERS, KIT, RECORD)
    assert "No point of the grid is inside every limit at every corner, so none is chosen." in text
    assert ("- leak_ua at tt: no figure, because leak_clamp at tt, 125 C, 1.32 V: "
            "leak_clamp at tt: ngspice failed") in text
    assert "- leak_clamp at tt, 125 C, 1.32 V: 1 of 1 points" in text


@pytest.mark.parametrize("order", [0, 1])
def test_best_miss_lacks_fewest_figures(order):
    one = outcome(Point(225, 1e4, 25), {"v_rev": "1.5"}, corner="fast", bench="tlp_neg")
    one.failures["slow", "v_peak"] = "tlp_low at slow: failed"
    del one.values["slow", "v_peak"]
    two = outcome(Point(180, 1e4, 25), corner="slow", bench="tlp_high", replace=Failed("Timestep too small"))
    pair = [one, two] if order == 0 else [two, one]
    assert len(one.lacking()) == 1 and len(two.lacking()) == 2
    assert esdstudy.best_miss(pair) is one
    text = esdstudy.report(pair, None, CORNERS, KIT, RECORD)
    assert "- v_rev at fast: 1.5000 V against max 1.0 V, by 0.5000 V" in text
    assert "- v_peak at slow: no figure, because tlp_low at slow: failed" in text


def test_every_run_failed():
    outputs = {run: Failed("no kit") for run in esdstudy.runs_of(CORNERS)}
    result = esdstudy.collect(Point(180, 1e4, 25), CORNERS, outputs)
    assert not result.values and esdstudy.best_miss([result]) is None
    text = esdstudy.report([result], None, CORNERS, KIT, RECORD)
    assert "every run of every point failed" in text


@pytest.mark.parametrize("text, reason", [
    ("v_peak = 1.85\nv_tlp = 1.8x5\nsteps = 15", "is not a number"),
    ("v_peak = 1.85\nv_tlp = nan\nsteps = 15", "is not a finite number"),
    ("v_peak = 1.85\nsteps = 15", "no v_tlp among its figures"),
    ("v_peak = 1.85\nv_tlp 1.85", "unparsed line"),
    ("v_peak = 1.85\nv_tlp = 1.85\nv_tlp = 1.86", "printed twice"),
    ("", "no v_peak among its figures"),
])
def test_garbled_or_missing_figure_fails(text, reason):
    result = outcome(corner="fast", bench="tlp_high", replace=text)
    assert not result.complete and not result.passes
    assert reason in result.failures["fast", "v_tlp_metal"] or reason in result.failures["fast", "v_peak"]
    assert esdstudy.choose([result]) is None


def test_missing_run_fails():
    outputs = {run: printed(run, GOOD) for run in esdstudy.runs_of(CORNERS) if run.bench != "tlp_neg"}
    result = esdstudy.collect(Point(180, 1e4, 25), CORNERS, outputs)
    assert set(result.failures) == {(corner.name, "v_rev") for corner in CORNERS}
    assert "no result" in result.failures["tt", "v_rev"]


def test_leak_read_at_another_vdd_fails():
    result = outcome(corner="tt", bench="leak_clamp", replace="leak_ua = 0.5\nvdd = 1.2000")
    assert "read at vdd 1.2000, not 1.32 V" in result.failures["tt", "leak_ua"]


# REPORT

def test_none_passes_names_the_misses():
    near = outcome(Point(180, 1e4, 25), {"v_tlp": "1.93153"})
    far = outcome(Point(225, 1e4, 25), {"v_tlp": "1.97153", "v_rev": "1.2"})
    for pair in ([near, far], [far, near]):
        assert esdstudy.choose(pair) is None
        assert esdstudy.best_miss(pair).point == near.point
        text = esdstudy.report(pair, None, CORNERS, KIT, RECORD)
        assert "No point of the grid is inside every limit at every corner, so none is chosen." in text
        assert "The best point is n180_ro10k_pmos25" in text
        assert "- v_tlp_metal at slow: 2.0100 V against max 2.0 V, by 0.0100 V" in text


def test_report_marks_misses_and_names_the_choice():
    good = outcome(Point(225, 2e4, 0))
    missing = outcome(Point(180, 1e4, 25), {"v_rev": "1.2"}, corner="fast")
    text = esdstudy.report([missing, good], esdstudy.choose([missing, good]), CORNERS, KIT, RECORD)
    lines = text.splitlines()
    assert lines[0] == "<!-- generated by python -m duneclamp.esdstudy (make esd-study); do not edit -->"
    row = next(line for line in lines if line.startswith("| n180_ro10k_pmos25 |"))
    assert "| 0.8000 / 0.8000 / **1.2000** |" in row and "misses 1" in row
    assert "The chosen point is n225_ro20k_none" in text
    assert "Points inside every limit at every corner: 1 of 2. Points with a failed run: 0." in text
    assert "| kit tt | kit slow | kit fast |" in text
    assert "| commit | abc1234 |" in text


def test_kit_figure_missing_fails():
    broken = {key: value for key, value in KIT.items() if key[:2] != ("v_neg", "slow")}
    with pytest.raises(esdstudy.StudyError, match="no v_neg at slow"):
        esdstudy.kit_column(broken, CORNERS[1])


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("figure,corner\n", "header"),
    ("# generated\nfigure,corner,temp_c,vdd_v,value,unit\nv_tlp,tt,25,,7.8x,V\n", "is not a number"),
    ("figure,corner,temp_c,vdd_v,value,unit\nv_tlp,tt,25,7.8,V\n", "has 5 fields"),
])
def test_kit_csv_refused(tmp_path, text, reason):
    path = tmp_path / "kit_figures.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(esdstudy.StudyError, match=reason):
        esdstudy.read_kit(path)


def test_kit_csv_read(tmp_path):
    path = tmp_path / "kit_figures.csv"
    path.write_text("# generated by python -m duneclamp.kitbench\nfigure,corner,temp_c,vdd_v,value,unit\n"
                    "v_tlp,tt,25,,7.816,V\nleak_na,tt,125,1.32,13.28,nA\n")
    assert esdstudy.read_kit(path) == {("v_tlp", "tt", "25", ""): Decimal("7.816"),
                                       ("leak_na", "tt", "125", "1.32"): Decimal("13.28")}


# GRID

def test_grid():
    assert len(esdstudy.GRID) == 27
    assert len({point.name for point in esdstudy.GRID}) == 27
    assert {point.K for point in esdstudy.GRID} == {16}
    params = Point(270, 2e4, 36).params()
    assert (params.N, params.Ro, params.trigger, params.trigger_m, params.K) == (270, 2e4, "sg13_hv_pmos", 36, 16)
    assert Point(180, 5e3, 0).params().trigger == "none"


def test_runs_of_a_point():
    runs = esdstudy.runs_of(CORNERS)
    assert len(runs) == 20
    assert esdstudy.Run("trigger_clamp", "slow", 125.0, 1.08) in runs
    assert esdstudy.Run("trigger_clamp", "tt", 125.0, 1.2) in runs
    assert esdstudy.Run("powerup", "fast", -40.0, 1.32) in runs
    assert esdstudy.Run("leak_clamp", "fast", 125.0, 1.32) in runs


def test_netlist_names_its_settings():
    text = esdstudy.netlist_text(Point(225, 5e3, 0))
    first = text.splitlines()[0]
    assert first.startswith("* rs4_trig schematic, generated by duneclamp.spice (fallback writer) with N=225 Ro=5000")
    assert "trigger=none" in first and "K=16" in first
    assert "xct" not in text and "m='225'" in text


# CHOSEN POINT

def sheet_outputs(changes=None, replace=None):
    outputs = {}
    for run in esdstudy.sheet_runs(CORNERS):
        text = f"leak_ua = {(changes or {}).get(run.temp, '0.1')}\nvdd = 1.3200"
        outputs[run] = replace if replace is not None and run.temp == 75.0 else text
    return outputs


def test_chosen_json_holds_every_figure_and_leakage_at_three_temperatures():
    data = json.loads(esdstudy.chosen_json(outcome(), CORNERS, sheet_outputs({25.0: "0.02", 75.0: "0.2"}), RECORD))
    assert data["point"] == "n180_ro10k_pmos25" and data["commit"] == "abc1234"
    leak = {(entry["corner"], entry["temp_c"]): entry["value"] for entry in data["figures"]
            if entry["figure"] == "leak_ua"}
    assert leak == {(corner.name, temp): value for corner in CORNERS
                    for temp, value in ((25.0, "0.02"), (75.0, "0.2"), (125.0, "0.5"))}
    hold = [entry for entry in data["figures"] if entry["figure"] == "v_hold" and entry["corner"] == "fast"]
    assert [(entry["temp_c"], entry["vdd_v"], entry["value"]) for entry in hold] == [(125.0, 1.32, "1.65")]
    kinds = {entry["figure"] for entry in data["figures"]}
    assert kinds == {"leak_ua", "v_t1", "v_hold", "v_peak", "v_tlp", "v_tlp_metal", "v_rev", "i_latch_ua"}


@pytest.mark.parametrize("replace", [Failed("ngspice failed"), "leak_ua = 0.1 nA\nvdd = 1.3200", None])
def test_chosen_json_refuses_a_failed_or_missing_leak_run(replace):
    outputs = sheet_outputs(replace=replace)
    if replace is None:
        outputs = {run: text for run, text in outputs.items() if run.temp != 75.0}
    with pytest.raises(esdstudy.StudyError, match="leak_clamp at .*, 75 C"):
        esdstudy.chosen_json(outcome(), CORNERS, outputs, RECORD)


# RUN RECORD

def test_run_record_names_a_changed_file_whole(tmp_path):
    import subprocess
    run = lambda *words: subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True, text=True)
    run("init", "-q")
    run("config", "user.email", "ci@example.invalid")
    run("config", "user.name", "ci")
    for name in ("signoff/pending", "doc/esd_study.md"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text("first\n")
    run("add", ".")
    run("commit", "-qm", "first")
    commit = run("rev-parse", "--short", "HEAD").stdout.strip()
    record = esdstudy.run_record(60.0, 8, tmp_path / "doc/esd_study.md", root=tmp_path)
    assert (record["command"], record["commit"]) == ("make esd-study", f"{commit} (clean)")
    assert record["date"] == run("log", "-1", "--format=%cd", "--date=short").stdout.strip()

    # The report itself is left out, and signoff/pending is the first line of
    # git status, whose leading space must not cost the path its first letter.
    (tmp_path / "doc/esd_study.md").write_text("second\n")
    (tmp_path / "signoff" / "pending").write_text("second\n")
    record = esdstudy.run_record(60.0, 8, tmp_path / "doc/esd_study.md", root=tmp_path)
    assert record["commit"] == f"{commit} with uncommitted changes in signoff/pending"


def test_run_record_outside_a_repository(tmp_path):
    with pytest.raises(esdstudy.StudyError, match="git rev-parse"):
        esdstudy.run_record(60.0, 8, tmp_path / "esd_study.md", root=tmp_path)

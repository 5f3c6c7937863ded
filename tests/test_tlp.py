import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import benchrun, tlp
from duneclamp.corners import read_limits

CASES = Path("tests/cases/tlp")
HAND = Path("tests/cases/benches/rs4_trig_hand.spice")
BENCHES = ["tlp_low", "tlp_high", "tlp_neg", "trigger_clamp", "powerup"]
NO_REVERSE = {device: 0.0 for device in tlp.JUNCTIONS}


def step(amplitude, amperes, volts=1.5, peak=None, reverse=None):
    return tlp.Step(amplitude, volts, amperes, volts if peak is None else peak, {**NO_REVERSE, **(reverse or {})})


def columns(current):
    """A step sampled every ns with a flat pulse, and the current given as {time: amperes} on top."""
    time = [index * 1e-9 for index in range(121)]
    table = {name: [1.5] * len(time) for name in tlp.STEP_COLUMNS}
    table["time"] = time
    table["itlp"] = [9.9e-3] * len(time)
    for moment, amperes in current.items():
        index = next(index for index, earlier in enumerate(time) if earlier > moment)
        time.insert(index, moment)
        for name in tlp.STEP_COLUMNS[1:]:
            table[name].insert(index, amperes if name == "itlp" else 1.5)
    return table


# TLP FOLDERS

def test_high_folder():
    figures = tlp.read_run(CASES / "high", "tlp_high")
    assert figures == pytest.approx({"v_peak": 1.85, "v_tlp": 1.82, "steps": 3, "amp_off": 1.0})


def test_neg_folder_against_hand_calculation():
    # -0.2 A and -1.4 A around -1.33 A: share 1.13 / 1.2, xqc from 0.7 V to 2.5 V
    figures = tlp.read_run(CASES / "neg", "tlp_neg")
    assert figures["v_rev"] == pytest.approx(0.7 + 1.8 * 1.13 / 1.2, abs=1e-9)
    assert figures["v_rev_xq1"] == pytest.approx(0.5 + 0.9 * 1.13 / 1.2, abs=1e-9)
    assert figures["steps"] == 3 and figures["amp_off"] == -1


def test_missing_step_file():
    with pytest.raises(tlp.BenchError, match="tlp_high_3.txt: no such file"):
        tlp.read_run(CASES / "missing_step", "tlp_high")


def test_missing_list(tmp_path):
    with pytest.raises(tlp.BenchError, match="tlp_low_list.txt: no such file"):
        tlp.read_run(tmp_path, "tlp_low")


def test_list_out_of_order(tmp_path):
    (tmp_path / "tlp_high_list.txt").write_text("1 3 2\n")
    with pytest.raises(tlp.BenchError, match="must rise"):
        tlp.read_run(tmp_path, "tlp_high")


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "empty"),
    ("garbled.txt", r":4: unparsed line"),
    ("nan.txt", r":5: unparsed line"),
])
def test_broken_table(name, reason):
    with pytest.raises(tlp.BenchError, match=reason):
        tlp.read_table(CASES / "broken" / name, tlp.STEP_COLUMNS)


def test_missing_table():
    with pytest.raises(tlp.BenchError, match="no such file"):
        tlp.read_table(CASES / "broken" / "absent.txt", tlp.STEP_COLUMNS)


def test_step_cut_short():
    path = CASES / "broken" / "cut_short.txt"
    with pytest.raises(tlp.BenchError, match="not 0 to 1.2e-07 s"):
        tlp.step_from_columns(1.0, tlp.read_table(path, tlp.STEP_COLUMNS), path)


def test_wrong_header():
    with pytest.raises(tlp.BenchError, match="header"):
        tlp.read_table(CASES / "high" / "tlp_high_1.txt", tlp.RAMP_COLUMNS)


# QUASI-STATIC WINDOW

def test_window_excludes_samples_just_outside():
    table = columns({69.99e-9: 1.0, 90.01e-9: 1.0})
    found = tlp.step_from_columns(1.5, table, "case")
    assert found.amperes == pytest.approx(9.9e-3, rel=1e-12)
    assert tlp.highest_off([found], 1) == 1.5


@pytest.mark.parametrize("moment", [70.01e-9, 89.99e-9])
def test_window_includes_samples_just_inside(moment):
    # A 1 A sample 10 ps inside the edge adds a triangle 1 ns wide, out to the
    # neighbouring samples, to the 20 ns mean.
    table = columns({moment: 1.0})
    found = tlp.step_from_columns(1.5, table, "case")
    assert found.amperes == pytest.approx(9.9e-3 + 0.5 * 1e-9 * (1.0 - 9.9e-3) / 20e-9, rel=1e-9)
    with pytest.raises(tlp.BenchError, match="no step stays off"):
        tlp.highest_off([found], 1)


# OFF THRESHOLD

def test_step_at_9_9_ma_is_off():
    steps = [step(1.40, 1e-3), step(1.45, 9.9e-3), step(1.50, 0.2)]
    assert tlp.tlp_figures(steps, "tlp_low")["amp_off"] == 1.45


def test_step_at_10_1_ma_is_on():
    steps = [step(1.40, 1e-3), step(1.45, 10.1e-3), step(1.50, 0.2)]
    assert tlp.tlp_figures(steps, "tlp_low")["amp_off"] == 1.40


def test_negative_off_threshold():
    steps = [step(-0.5, -9.9e-3), step(-1, -10.1e-3), step(-70, -1.4), step(-80, -1.6)]
    assert tlp.tlp_figures(steps, "tlp_neg")["amp_off"] == -0.5


# 1.33 A

def test_target_reached_by_exactly_the_last_step():
    steps = [step(1, 0.0), step(60, 1.2, volts=1.80), step(70, 1.33, volts=1.85)]
    assert tlp.tlp_figures(steps, "tlp_high")["v_tlp"] == pytest.approx(1.85, abs=1e-12)


def test_target_not_reached():
    steps = [step(1, 0.0), step(60, 1.2, volts=1.80), step(70, 1.3299, volts=1.85)]
    with pytest.raises(tlp.BenchError, match="no step reaches 1.33 A"):
        tlp.tlp_figures(steps, "tlp_high")


def test_negative_target_not_reached():
    steps = [step(-1, -5e-3), step(-70, -1.3299)]
    with pytest.raises(tlp.BenchError, match="no step reaches -1.33 A"):
        tlp.tlp_figures(steps, "tlp_neg")


def test_no_step_below_target():
    with pytest.raises(tlp.BenchError, match="no step lies below"):
        tlp.tlp_figures([step(80, 1.5)], "tlp_high")


def test_v_tlp_hand_calculation():
    # 0.33 A of the 0.5 A between the steps: 1.80 V + 0.66 * 0.20 V. A swapped
    # sense gives 1.868 V, a doubled share 2.064 V.
    steps = [step(1, 0.0), step(50, 1.0, volts=1.80), step(75, 1.5, volts=2.00)]
    assert tlp.tlp_figures(steps, "tlp_high")["v_tlp"] == pytest.approx(1.932, abs=1e-12)


# PEAKS

@pytest.mark.parametrize("peaks", [[2.1, 1.8, 1.9], [1.8, 1.9, 2.1]])
def test_v_peak_first_or_last(peaks):
    steps = [step(amplitude, 1e-3 * index, peak=peak) for index, (amplitude, peak) in enumerate(zip([1.4, 1.45, 1.5], peaks))]
    assert tlp.tlp_figures(steps, "tlp_low")["v_peak"] == 2.1


def test_v_peak_stops_at_the_first_step_reaching_target():
    steps = [step(1, 0.0, peak=1.0), step(60, 1.2, peak=1.9), step(70, 1.33, peak=1.95), step(80, 1.6, peak=2.5)]
    assert tlp.tlp_figures(steps, "tlp_high")["v_peak"] == 1.95


@pytest.mark.parametrize("first, second", [("xq1", "xqc"), ("xqc", "xq1")])
def test_v_rev_over_two_devices(first, second):
    # At -1.33 A (share 0.6) the first device reads 1.06 V, the second 0.90 V.
    steps = [step(-1, -5e-3),
             step(-50, -1.0, reverse={first: 1.00, second: 0.60}),
             step(-80, -1.55, reverse={first: 1.10, second: 1.10})]
    figures = tlp.tlp_figures(steps, "tlp_neg")
    assert figures["v_rev"] == pytest.approx(1.06, abs=1e-12)
    assert figures[f"v_rev_{second}"] == pytest.approx(0.90, abs=1e-12)


# FORCED-CURRENT SWEEP

def fracs(count):
    return [index / (count - 1) for index in range(count)]


def test_trigger_folder():
    figures = tlp.read_run(CASES / "trigger", "trigger_clamp")
    assert figures["v_t1"] == 2.9 and figures["v_hold"] == 1.7
    assert figures["i_t1_ma"] == pytest.approx(1e-3 * 1.33e6 ** 0.375, rel=1e-9)


@pytest.mark.parametrize("volts", [[1.0, 2.0, 3.0, 1.5, 1.6, 1.7, 1.9], [1.0, 2.0, 3.0, 1.9, 1.6, 1.5, 1.7]])
def test_v_hold_first_or_later(volts):
    figures = tlp.trigger_figures(fracs(len(volts)), volts)
    assert figures["v_t1"] == 3.0 and figures["v_hold"] == 1.5


def test_v_t1_is_the_peak_before_snapback():
    volts = [1.0, 2.5, 2.4, 2.0, 1.6, 3.1, 2.2, 2.3]
    assert tlp.trigger_figures(fracs(len(volts)), volts) == pytest.approx(
        {"v_t1": 2.5, "i_t1_ma": 1e-3 * 1.33e6 ** (1 / 7), "v_hold": 1.6, "i_hold_ma": 1e-3 * 1.33e6 ** (4 / 7)})


def test_drop_just_under_snapback_is_no_snapback():
    volts = [1.0, 2.0, 2.5, 2.491, 2.6, 1.7, 1.8]
    assert tlp.trigger_figures(fracs(len(volts)), volts)["v_t1"] == 2.6


def test_drop_just_past_snapback():
    volts = [1.0, 2.0, 2.5, 2.489, 2.6, 1.7, 1.8]
    assert tlp.trigger_figures(fracs(len(volts)), volts)["v_t1"] == 2.5


def test_lowest_point_last():
    volts = [1.0, 2.0, 3.0, 1.9, 1.7, 1.6, 1.5]
    with pytest.raises(tlp.BenchError, match="lowest point after the peak is the sweep's last"):
        tlp.trigger_figures(fracs(len(volts)), volts)


def test_sweep_stops_early():
    volts = [1.0, 2.0, 3.0, 1.5, 1.6, 1.7]
    points = [fraction * 0.995 for fraction in fracs(len(volts))]
    with pytest.raises(tlp.BenchError, match="before 1.33 A"):
        tlp.trigger_figures(points, volts)


def test_no_snapback():
    volts = [1.0, 1.5, 2.0, 2.5]
    with pytest.raises(tlp.BenchError, match="no snapback"):
        tlp.trigger_figures(fracs(len(volts)), volts)


# POWER-UP

def test_powerup_folder():
    assert tlp.read_run(CASES / "powerup", "powerup") == pytest.approx(
        {"i_latch_1us_ua": 0.25, "i_latch_100ns_ua": 0.30, "i_latch_ua": 0.30})


@pytest.mark.parametrize("slow, fast", [(3e-7, 2e-7), (2e-7, 3e-7)])
def test_i_latch_larger_of_two(slow, fast):
    assert tlp.powerup_figures({"1us": slow, "100ns": fast})["i_latch_ua"] == pytest.approx(0.3)


def test_powerup_stops_early():
    with pytest.raises(tlp.BenchError, match="before 2.1e-05 s"):
        tlp.latch_current([0, 1e-6, 20.9e-6], [0, 1e-5, 1e-7], 1e-6)


# LEAKAGE

def test_leak_folder():
    assert tlp.read_run(CASES / "leak", "leak_clamp") == pytest.approx({"leak_ua": 0.40148057, "vdd": 1.32})


def test_leak_two_points():
    with pytest.raises(tlp.BenchError, match="2 operating points, expected one"):
        tlp.read_run(CASES / "leak_two", "leak_clamp")


def test_leak_missing(tmp_path):
    with pytest.raises(tlp.BenchError, match="leak_clamp.txt: no such file"):
        tlp.read_run(tmp_path, "leak_clamp")


def test_leak_garbled(tmp_path):
    (tmp_path / "leak_clamp.txt").write_text(" vdd v(vdd) isupply\n 1.32 1.32 nan\n")
    with pytest.raises(tlp.BenchError, match=":2: unparsed line"):
        tlp.read_run(tmp_path, "leak_clamp")


# POST SCRIPTS

def post(bench, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    # signoff runs the post scripts with a plain python3, so they run here
    # without site-packages, where only the standard library can be imported.
    return subprocess.run([sys.executable, "-I", "-S", f"benches/{bench}.py"], env=environment, capture_output=True, text=True)


def test_post_script_prints_figures():
    result = post("tlp_high", CASES / "high")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["v_peak = 1.8500", "v_tlp = 1.8200", "steps = 3", "amp_off = 1.0000"]


def test_leak_post_script():
    result = post("leak_clamp", CASES / "leak")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["leak_ua = 0.401481", "vdd = 1.3200"]


@pytest.mark.parametrize("folder", [None, CASES / "missing_step"])
def test_post_script_fails(folder):
    result = post("tlp_high", folder)
    assert result.returncode == 1 and result.stdout == "" and "error:" in result.stderr


# DECKS

def test_decks_share_solver_settings():
    options = {}
    for bench in BENCHES:
        text = Path(f"benches/{bench}.sp").read_text()
        lines = text.splitlines()
        # The title is a comment as well, so a header written in front of it leaves a valid deck.
        assert lines[0].startswith("* ") and len(lines[0]) > 10, bench
        assert not re.search(r"^\s*\.(lib|include|temp)\b", text, re.I | re.M), bench
        assert "xdut vdd 0 iovdd 0 vdd rs4_trig" in lines, bench
        options[bench] = re.findall(r"^\.options .*$", text, re.M)
        steps = re.findall(r"^\s*tran (\S+) (\S+) 0 (\S+)\s*$", text, re.M)
        if bench.startswith("tlp_"):
            assert steps and {(first, largest) for first, _, largest in steps} == {("0.1n", "0.5n")}, bench
        for found in steps:
            assert found[2], bench
        assert "tran" in text or "dc Vfrac 0 1 0.005" in text, bench
    shared = ".options klu method=gear reltol=1e-4 itl1=200 itl2=200 itl4=20"
    # tlp_high alone tightens trtol, for the slow corner of the extracted cell.
    assert options == {bench: [shared + (" trtol=1" if bench == "tlp_high" else "")] for bench in BENCHES}


def test_low_list():
    text = Path("benches/tlp_low.sp").read_text()
    amplitudes = [float(word) for word in re.search(r"set amplitudes = \( (.*) \)", text).group(1).split()]
    assert amplitudes[0] < 1.5
    assert all(abs(later - earlier - 0.05) < 1e-9 for earlier, later in zip(amplitudes, amplitudes[1:]))


# NGSPICE

def test_v_tlp_against_finer_steps(tmp_path):
    # The coarse pair (50 V and 70 V) puts 1.33 A at about 0.9 of the way, so a
    # swapped sense would read some 40 mV off; the fine list brackets 1.33 A
    # with 0.25 V of amplitude.
    corner = next(corner for corner in read_limits(benchrun.LIMITS) if corner.name == "tt")
    deck = Path("benches/tlp_high.sp").read_text()
    found = {}
    for name, amplitudes in {"coarse": "1 50 70", "fine": "1 68 68.25 68.5 68.75"}.items():
        path = tmp_path / f"{name}.sp"
        path.write_text(re.sub(r"set amplitudes = \( .* \)", f"set amplitudes = ( {amplitudes} )", deck))
        result = benchrun.run_one("tlp_high", HAND, corner, corner.temp, corner.vdd, tmp_path / name, deck=path)
        found[name] = dict(line.split(" = ") for line in result.figures.splitlines())
        steps = tlp.read_steps(tmp_path / name, "tlp_high")
        assert tlp.first_reaching(steps, 1) >= 2, f"{name} does not bracket 1.33 A between its own steps"
    coarse, fine = float(found["coarse"]["v_tlp"]), float(found["fine"]["v_tlp"])
    assert 1.0 < fine < 3.0
    assert abs(coarse - fine) < 3e-3, f"coarse {coarse} V, fine {fine} V"

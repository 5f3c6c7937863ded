import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import metal, stick

CASES = Path("tests/cases/stick")
TEMPLATE = json.loads(Path("cells/template.json").read_text())


def build(name, tmp_path, capsys, *options):
    """Exit status and error text of the generator on a stick case, its network written beside the GDS."""
    status = stick.main([str(CASES / f"{name}.stick"), "-o", str(tmp_path / f"{name}.gds"),
                         "--metal", str(tmp_path / f"{name}.sp"), *options])
    return status, capsys.readouterr().err


def line_of(path, text):
    lines = Path(path).read_text().splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.startswith(text))


# ONE STRAP BY HAND
# Q1 at x=20 y=100 with Nx=4 draws its emitter pin on Metal2 at x 19.255:26.295
# y 99.215:100.77, so the strap starts at the pin centre.
PIN_CENTRE = (22.775, 99.9925)
# The vss Metal3 rail runs from y 140 to 158 and the landing from 140.5 to 157.5.
LANDING_CENTRE = 149.0
SQUARES = (LANDING_CENTRE - PIN_CENTRE[1]) / 2
# The Via2 array sits in the 2 by 17 landing less 0.05 at each end across the
# strap and 0.005 at each side along it, a box of 1.9 by 16.99. At the 0.41
# pitch it holds 5 columns and 41 rows, more than 3 each, so the 0.48 pitch of
# the array space takes over with floor(2.19 / 0.48) = 4 columns and
# floor(17.28 / 0.48) = 36 rows.
VIA2_CUTS = 4 * 36
HIGH_OHMS = SQUARES * 0.103 + 20 / VIA2_CUTS
TYP_OHMS = SQUARES * 0.088 + 9 / VIA2_CUTS


def test_hand_figures_of_the_strap():
    drawn = stick.builder(CASES / "metal_one_strap.stick")
    layer, pin = drawn.terminals["Q1"][1]["E"]
    assert (layer, round(pin.center().x, 4), round(pin.center().y, 4)) == ("Metal2", *PIN_CENTRE)
    rail = next(rail["box"] for rail in TEMPLATE["rails"] if rail["net"] == "vss" and rail["layer"] == "Metal3")
    assert ((rail[1] + 0.5) + (rail[3] - 0.5)) / 2 == LANDING_CENTRE
    line = line_of(CASES / "metal_one_strap.stick", "strap Q1.E")
    assert [stack.cuts for _, _, stack in drawn.network.stacks if stack.line == line] == [{"Via2": VIA2_CUTS}]


@pytest.mark.parametrize("variant, ohms", [("high", HIGH_OHMS), ("typ", TYP_OHMS)])
def test_strap_resistance_by_hand(variant, ohms, tmp_path, capsys):
    status, error = build("metal_one_strap", tmp_path, capsys, "--variant", variant)
    assert status == 0, error
    network = metal.read(tmp_path / "metal_one_strap.sp")
    node = network.terminals[("Q1", "E")]
    mean, worst = metal.path_resistance(network, "vss", [node])
    assert mean == pytest.approx(ohms, rel=1e-3)
    assert worst == mean
    along = sum(piece for _, a, _, piece in network.resistors if a.split(".")[0] == "vss")
    assert along == pytest.approx(ohms, rel=1e-3)


def test_default_variant_is_high(tmp_path, capsys):
    status, error = build("metal_one_strap", tmp_path, capsys)
    assert status == 0, error
    network = metal.read(tmp_path / "metal_one_strap.sp")
    mean, _ = metal.path_resistance(network, "vss", [network.terminals[("Q1", "E")]])
    assert mean == pytest.approx(HIGH_OHMS, rel=1e-3)


# WIDTH RULE OF A STRAP
def test_strap_under_the_metal2_width_stops(tmp_path, capsys):
    status, error = build("metal_strap_narrow", tmp_path, capsys)
    assert status == 1
    where = f"{CASES / 'metal_strap_narrow.stick'}:{line_of(CASES / 'metal_strap_narrow.stick', 'strap Q1.E')}:"
    assert f"{where} strap width 0.19 under the Metal2 minimum of 0.2" in error
    assert not list(tmp_path.iterdir())


def test_strap_at_the_metal2_width_builds(tmp_path, capsys):
    status, error = build("metal_strap_least", tmp_path, capsys)
    assert status == 0, error
    line = line_of(CASES / "metal_strap_least.stick", "strap Q1.E")
    text = (tmp_path / "metal_strap_least.sp").read_text()
    assert re.search(rf"\$ strap Q1\.E Metal2 49\.007/0\.2 um line {line}$", text, re.MULTILINE), text


# KIT VALUES
def rules_copy(tmp_path, change):
    """The kit's extraction rules with the metal2 line of the high section changed, None to delete it."""
    lines = metal.extract_tech().read_text().splitlines()
    section = []
    for found, line in enumerate(lines):
        if line.split()[:1] == ["variants"]:
            section = line.split()[1].split(",")
        if "(hrhc)" in section and re.match(r"\s*resist\s+\(allm2\)/metal2\s", line):
            break
    if change is None:
        del lines[found]
    else:
        lines[found] = change
    path = tmp_path / "ihp-sg13g2-extract.tech"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kit_values_as_read():
    high = metal.sheet_values("high")
    assert (high["Metal1"], high["Metal2"], high["Via2"]) == (0.135, 0.103, 20.0)
    typ = metal.sheet_values("typ")
    assert (typ["Metal1"], typ["Metal2"], typ["Via2"]) == (0.11, 0.088, 9.0)
    low = metal.sheet_values("low")
    assert (low["Metal2"], low["Via2"]) == (0.073, 5.0)


def test_missing_metal2_value_stops(tmp_path):
    path = rules_copy(tmp_path, None)
    with pytest.raises(metal.MetalError, match=r"variant high \(\(hrhc\)\) has no value for Metal2"):
        metal.sheet_values("high", path)
    assert metal.sheet_values("typ", path)["Metal2"] == 0.088


def test_garbled_metal2_value_stops(tmp_path):
    path = rules_copy(tmp_path, " resist (allm2)/metal2           8x8")
    with pytest.raises(metal.MetalError, match=r"cannot read the value in 'resist \(allm2\)/metal2 +8x8'"):
        metal.sheet_values("high", path)


def test_unknown_variant_stops():
    with pytest.raises(metal.MetalError, match="unknown variant 'fast' "):
        metal.sheet_values("fast")


def test_missing_rules_file_stops(tmp_path):
    with pytest.raises(metal.MetalError, match="cannot read the extraction rules"):
        metal.sheet_values("high", tmp_path / "none.tech")


def test_network_not_written_without_values(tmp_path):
    drawn = stick.builder(CASES / "metal_one_strap.stick")
    with pytest.raises(metal.MetalError, match="Metal2"):
        metal.write(drawn.network, tmp_path / "one.sp", "high", kit_rules=rules_copy(tmp_path, None))
    assert not (tmp_path / "one.sp").exists()


# RS4 COLUMN TRACK
def test_rs4_col_track_against_its_drawing(tmp_path):
    drawn = stick.builder("cells/rs4.stick")
    metal.write(drawn.network, tmp_path / "rs4.sp", "high")
    line = line_of("cells/rs4.stick", "track col")
    drawn_text = Path("cells/rs4.stick").read_text().splitlines()[line - 1]
    x0, x1 = map(float, re.search(r"x=(\S+):(\S+)", drawn_text).groups())

    pieces = []
    for text in (tmp_path / "rs4.sp").read_text().splitlines():
        found = re.fullmatch(rf"R\S+ \S+ \S+ (\S+) \$ track Metal1 (\S+)/(\S+) um line {line}", text)
        if found:
            pieces.append(tuple(map(float, found.groups())))
    joints = sorted(pin.center().x for name, (_, terminals) in drawn.terminals.items()
                    for terminal, (_, pin) in terminals.items()
                    if any(strap.net == "col" and strap.device == name and strap.terminal == terminal
                           for strap in drawn.stick.straps))
    span = joints[-1] - joints[0]
    assert len(joints) == 5 and len(pieces) == 4
    assert {width for _, _, width in pieces} == {0.5}
    assert sum(length for _, length, _ in pieces) == pytest.approx(span, abs=0.005)
    assert sum(ohms for ohms, _, _ in pieces) == pytest.approx(span / 0.5 * 0.135, rel=1e-3)
    assert 0.8 * (x1 - x0) < span <= x1 - x0


# PATH RESISTANCE OF HAND NETWORKS
def network_of(*resistors):
    return metal.Read({}, [(f"R{index}", a, b, ohms) for index, (a, b, ohms) in enumerate(resistors, 1)])


def test_two_branches_in_parallel():
    network = network_of(("a", "vdd", 1.0), ("a", "m", 1.5), ("m", "vdd", 1.5))
    assert metal.path_resistance(network, "vdd", ["a"]) == pytest.approx((0.75, 0.75), rel=1e-9)


def test_two_terminals_share_a_path():
    # Each terminal carries 0.5 A, so m sits at 2 V, a at 2.5 V and b at 3.5 V.
    network = network_of(("a", "m", 1.0), ("b", "m", 3.0), ("m", "vdd", 2.0))
    forward = metal.path_resistance(network, "vdd", ["a", "b"])
    backward = metal.path_resistance(network, "vdd", ["b", "a"])
    assert forward == pytest.approx((3.0, 3.5), rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_command_on_a_hand_network():
    # With 0.5 A from each collector Q1.C sits at 0.75 V and Q2.C 1 V higher.
    result = subprocess.run([sys.executable, "-m", "duneclamp.metal", "tests/cases/metal/two_paths.sp",
                             "first=vdd:Q1.C", "both=vdd:Q*.C"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "first vdd Q1.C terminals=1 mean_ohms=0.75 worst_ohms=0.75",
        "both vdd Q*.C terminals=2 mean_ohms=1.25 worst_ohms=1.75",
    ]


def test_command_without_a_match_stops():
    result = subprocess.run([sys.executable, "-m", "duneclamp.metal", "tests/cases/metal/two_paths.sp",
                             "none=vdd:Q9.C"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "error: no terminal matches Q9.C" in result.stderr


CHAIN = [(f"n{index}", f"n{index + 1}", 1.0 + index) for index in range(6)] + [("n6", "vdd", 0.5)]


def test_chain_settles():
    mean, worst = metal.path_resistance(network_of(*CHAIN), "vdd", ["n0"])
    assert mean == worst == pytest.approx(21.5, rel=1e-9)


@pytest.mark.parametrize("resistors, rail, nodes, message", [
    ([("a", "vdd", 1.0), ("c", "d", 1.0)], "vdd", ["a", "c"], "c has no path to the rail vdd"),
    ([("a", "vdd", 1.0)], "vdd", ["a", "e"], "no resistor reaches e"),
    ([("a", "b", 1.0)], "vdd", ["a"], "no resistor reaches the rail vdd"),
    ([("a", "vdd", 0.0)], "vdd", ["a"], "R1 has 0 ohm"),
    ([("a", "vdd", 1.0), ("a", "vdd", -2.0)], "vdd", ["a"], "R2 has -2 ohm"),
    ([("a", "vdd", 1.0)], "vdd", [], "no terminal to measure"),
    ([("a", "vdd", 1.0)], "vdd", ["a", "vdd"], "the rail vdd is one of the terminals"),
])
def test_path_resistance_stops(resistors, rail, nodes, message):
    with pytest.raises(metal.MetalError, match=re.escape(message)):
        metal.path_resistance(network_of(*resistors), rail, nodes)


def test_too_few_iterations_stop():
    with pytest.raises(metal.MetalError, match="did not settle in 1 iterations"):
        metal.path_resistance(network_of(*CHAIN), "vdd", ["n0"], limit=1)


def test_no_iterations_stop():
    with pytest.raises(metal.MetalError, match="limit of 0 allows no solve"):
        metal.path_resistance(network_of(*CHAIN), "vdd", ["n0"], limit=0)


# REDUCTION OF HAND NETWORKS
def test_node_of_four_links_stays():
    star = [(f"R{index}", "c", name, 1.0 + index) for index, name in enumerate(("a", "b", "d", "e"))]
    reduced = metal.reduce(star, {"a", "b", "d", "e"})
    assert {(frozenset((a, b)), ohms) for _, a, b, ohms in reduced} == \
        {(frozenset((a, b)), ohms) for _, a, b, ohms in star}


def test_star_of_three_becomes_its_delta():
    # A star of 1, 2 and 3 ohm folds into 11/3, 11/2 and 11 ohm between its ends.
    star = [("R1", "c", "a", 1.0), ("R2", "c", "b", 2.0), ("R3", "c", "d", 3.0)]
    reduced = {(a, b): ohms for _, a, b, ohms in metal.reduce(star, {"a", "b", "d"})}
    assert reduced == pytest.approx({("a", "b"): 11 / 3, ("a", "d"): 11 / 2, ("b", "d"): 11.0}, rel=1e-12)


def test_reduce_refuses_a_zero_resistor():
    with pytest.raises(metal.MetalError, match="a resistor of 0 ohm between a and b"):
        metal.reduce([("R1", "a", "b", 0.0), ("R2", "b", "vdd", 1.0)], {"a", "vdd"})


# STICK INPUTS OF PLATES AND LANDINGS
@pytest.mark.parametrize("name, starts, reason", [
    ("metal_plate_keepout", "plate vdd", "plate at x 1:72 y 161:177 is not clear of the cell's sides by 2.5"),
    ("metal_plate_no_rail", "plate vdd", "plate meets no vdd Metal3 rail"),
    ("metal_plate_metal3", "plate vdd", "layer Metal3: tracks and straps are on Metal1 or Metal2 only"),
    ("metal_top_without_rail", "strap Q1.E", "top= goes with a landing on a rail"),
    ("metal_top_above", "strap Q1.E", "top 157.6 is not inside the rail at y 140:158 less 0.5 at each edge"),
])
def test_bad_plate_or_landing_stops(name, starts, reason, tmp_path, capsys):
    status, error = build(name, tmp_path, capsys)
    assert status == 1
    path = CASES / f"{name}.stick"
    assert f"error: {path}:{line_of(path, starts)}: {reason}" in error, error
    assert not list(tmp_path.iterdir())


def test_riser_ends_on_a_plate(tmp_path, capsys):
    status, error = build("metal_plate_good", tmp_path, capsys)
    assert status == 0, error
    path = CASES / "metal_plate_good.stick"
    text = (tmp_path / "metal_plate_good.sp").read_text()
    plugs = re.findall(rf"\$ via stack (\d+) Via2 line {line_of(path, 'plate vdd')}$", text, re.MULTILINE)
    assert plugs == ["264"] * 4
    track_joint = re.search(rf"^R\S+ (\S+) (\S+) \S+ \$ via stack \d+ Via1 line {line_of(path, 'riser vdd')}$",
                            text, re.MULTILINE)
    network = metal.read(tmp_path / "metal_plate_good.sp")
    mean, _ = metal.path_resistance(network, "vdd", [track_joint.group(1)])
    # The riser runs 41 um at 2 um wide from the track to the plate's lower edge.
    # The plug under it holds 8 by 33 Via2 cuts in its 4 by 16 block, and the three other plugs share the current.
    riser = 41 / 2 * 0.103
    assert riser < mean < riser + 20 / 264

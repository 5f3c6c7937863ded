import subprocess
import sys
from pathlib import Path

import pytest

from duneclamp import stick

CASES = Path("tests/cases/stick")


def run(name, tmp_path):
    output = tmp_path / f"{name}.gds"
    result = subprocess.run(
        [sys.executable, "-m", "duneclamp.stick", str(CASES / f"{name}.stick"), "-o", str(output)],
        capture_output=True, text=True,
    )
    return result, output


def line_of(name, text):
    lines = (CASES / f"{name}.stick").read_text().splitlines()
    return next(number for number, line in enumerate(lines, 1) if line.startswith(text))


@pytest.mark.parametrize("name, starts, reason", [
    ("garbled", "device R1", "expected KEY=VALUE"),
    ("unknown_pcell", "device R1", "unknown PCell 'rsuper'"),
    ("unknown_layer", "track col", "unknown layer 'Metal9'"),
    ("track_metal3", "track vdd", "Metal1 or Metal2 only"),
    ("unknown_net", "strap R1.MINUS", "unknown net 'coll'"),
    ("no_terminal", "strap Q1.PLUS", "has no terminal PLUS"),
    ("track_outside", "track spare", "outside the template"),
    ("track_above", "track spare", "outside the template"),
    ("short", "strap Q1.E", "short between"),
])
def test_bad_stick_stops_with_file_and_line(name, starts, reason, tmp_path):
    result, output = run(name, tmp_path)
    assert result.returncode != 0
    where = f"{CASES / name}.stick:{line_of(name, starts)}:"
    assert where in result.stderr, result.stderr
    assert reason in result.stderr, result.stderr
    assert not output.exists()
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name", ["good", "edge_ok"])
def test_good_stick_writes_gds(name, tmp_path):
    result, output = run(name, tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 0


def test_missing_stick_fails(tmp_path):
    result, output = run("no_such_file", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_missing_template_fails(tmp_path):
    text = (CASES / "good.stick").read_text().replace("cells/template.json", "cells/no_template.json")
    path = tmp_path / "lost.stick"
    path.write_text(text)
    with pytest.raises(stick.StickError, match=r"lost.stick:3: template cells/no_template.json"):
        stick.build(path)


def test_rs4_layout_holds_its_devices_and_labels():
    import klayout.db as db

    layout = stick.build("cells/rs4.stick")
    top = layout.top_cell()
    assert top.name == "rs4"
    counts = {}
    for instance in top.each_inst():
        name = instance.cell.pcell_declaration().name() if instance.cell.is_pcell_variant() else instance.cell.name
        counts[name] = counts.get(name, 0) + 1
    assert counts == {"npn13G2": 4, "rhigh": 4, "ptap1": 4}

    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append(shape.text_string)
    assert sorted(set(labels)) == sorted(["vdd", "vss", "iovdd", "iovss", "bias"])
    assert top.bbox().inside(db.Box(0, 0, 80000, 180000))


def test_mirror_flips_about_the_centre_line(tmp_path):
    text = (CASES / "good.stick").read_text() + "mirror x\n"
    path = tmp_path / "mirrored.stick"
    path.write_text(text)
    plain_layout = stick.build(CASES / "good.stick")
    mirrored_layout = stick.build(path)
    plain, mirrored = plain_layout.top_cell(), mirrored_layout.top_cell()
    assert plain.bbox() == mirrored.bbox()
    device = [i for i in plain.each_inst() if i.cell.name.startswith("npn13G2")][0]
    flipped = [i for i in mirrored.each_inst() if i.cell.name.startswith("npn13G2")][0]
    assert flipped.trans.disp.x == 80000 - device.trans.disp.x

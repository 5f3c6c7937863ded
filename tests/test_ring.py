from pathlib import Path

import klayout.db as db
import pytest

from duneclamp import kit, ring, stick

CASES = Path("tests/cases/ring")


# REPORT READER

def test_clean_report():
    assert ring.violations(CASES / "clean.lyrdb") == {}


@pytest.mark.parametrize("name", ["nbl_first", "nwell_first"])
def test_counts_in_either_order(name):
    assert ring.violations(CASES / f"{name}.lyrdb") == {"NBL.b": 2, "NW.b1": 1}


@pytest.mark.parametrize("name, fragment", [
    ("absent", "no DRC report"),
    ("garbled", "unreadable DRC report"),
    ("no_items", "not a DRC report"),
    ("item_without_rule", "an item without a rule"),
])
def test_bad_report(name, fragment):
    with pytest.raises(ring.RingError, match=fragment):
        ring.violations(CASES / f"{name}.lyrdb")


# ROWS

@pytest.fixture(scope="module")
def rs4():
    return stick.build("cells/rs4.stick")


@pytest.fixture(scope="module")
def kit_cells():
    return ring.kit_layout()


def test_row_placement(rs4, kit_cells):
    sources = {"rs4": rs4.cell("rs4"), "sg13g2_Filler1000": kit_cells.cell("sg13g2_Filler1000")}
    layout, placements = ring.assemble([("sg13g2_Filler1000", "~rs4", "rs4"), ("rs4",)], sources)
    assert [[(name, width) for name, _, width in row] for row in placements] == [
        [("sg13g2_Filler1000", 5.0), ("rs4", 80.0), ("rs4", 80.0)], [("rs4", 80.0)]]

    # the mirrored rs4 keeps its boundary on x 5 to 85, and its iovdd riser
    # (x 73 to 74) lands at x 11 to 12
    name, flipped, _ = placements[0][1]
    assert flipped * db.DBox(0, 0, 80, 180) == db.DBox(5, 0, 85, 180)
    assert flipped * db.DBox(73, 6, 74, 91) == db.DBox(11, 6, 12, 91)
    assert placements[1][0][1] * db.DPoint(0, 0) == db.DPoint(0, -ring.ROW_PITCH)
    assert layout.top_cell().dbbox().width() == pytest.approx(165, abs=1)


def test_unknown_cell(rs4):
    with pytest.raises(ring.RingError, match="row 1: no cell sg13g2_IOPadNone"):
        ring.assemble([("rs4", "sg13g2_IOPadNone")], {"rs4": rs4.cell("rs4")})


def test_cell_without_boundary():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*kit.layer_map()["Metal1"]["drawing"])).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(ring.RingError, match="bare: no prBoundary"):
        ring.assemble([("bare",)], {"bare": cell})


def test_sources_refuse_a_missing_gds(tmp_path):
    with pytest.raises(ring.RingError, match="no such GDS"):
        ring.sources_for([("rs4",)], {"rs4": tmp_path / "rs4.gds"})


# KIT DRC ON A JOINT

# An ntap1 PCell over the guard strip brings nBuLay, which the kit's nbulay
# table refuses next to the NWell of sg13g2_IOPadIn (NBL.b), so the run must
# find it there and nothing in the strip as drawn.
@pytest.mark.parametrize("planted, expected", [(False, {}), (True, {"NBL.b": 2})])
def test_nbulay_at_the_joint(planted, expected, kit_cells, tmp_path):
    layout = stick.build("cells/rs4.stick")
    cell = layout.cell("rs4")
    if planted:
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": "78.76u", "l": "1u"})
        cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(620, 6000)))
    sources = {"rs4": cell, "sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn"),
               "sg13g2_Filler1000": kit_cells.cell("sg13g2_Filler1000")}
    rows, _ = ring.assemble([("sg13g2_IOPadIn", "rs4", "sg13g2_Filler1000")], sources)
    gds = tmp_path / "joint.gds"
    rows.write(str(gds))
    assert ring.run_drc(gds, tmp_path / "drc", 1, ("nbulay",)) == expected


def test_drc_of_a_missing_gds(tmp_path):
    with pytest.raises(ring.RingError, match="DRC reports"):
        ring.run_drc(tmp_path / "absent.gds", tmp_path / "drc", 1, ("nbulay",))


# COMMAND

def run_ring(*arguments, cwd):
    import subprocess
    import sys

    root = Path(__file__).resolve().parents[1]
    environment = dict(__import__("os").environ, PYTHONPATH=str(root))
    return subprocess.run([sys.executable, "-m", "duneclamp.ring", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_command_without_a_row(tmp_path):
    result = run_ring("nocell", "-o", str(tmp_path / "ring"), cwd=tmp_path)
    assert result.returncode == 1
    assert "error: no row holds any of nocell" in result.stderr


def test_command_without_the_gds(tmp_path):
    result = run_ring("rs4", "-o", str(tmp_path / "ring"), cwd=tmp_path)
    assert result.returncode == 1
    assert "build/gds/rs4.gds: no such GDS file" in result.stderr


def test_rows_with_other_cells_are_left_out():
    assert ring.ours(("~sg13g2_IOPadIn", "rs4", "~mr4", "sg13g2_Filler200")) == ["rs4", "mr4"]
    only_rs4 = [row for row in ring.ROWS if set(ring.ours(row)) <= {"rs4"}]
    assert only_rs4 and all("mr4" not in ring.ours(row) for row in only_rs4)
    assert any("mr4" in ring.ours(row) for row in ring.ROWS)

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


def test_turned_corner_meets_the_row_with_its_top_side(kit_cells):
    sources = {"sg13g2_Corner": kit_cells.cell("sg13g2_Corner"), "sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn")}
    _, placements = ring.assemble([("/sg13g2_Corner", "sg13g2_IOPadIn", "~/sg13g2_Corner")], sources)
    left, pad, right = placements[0]
    assert [width for _, _, width in placements[0]] == [180.0, 80.0, 180.0]

    # an iovdd pin of the corner's top side (LEF: x 66 to 91.5, y 178 to 180)
    # faces the pad at each end
    pin = db.DBox(66, 178, 91.5, 180)
    assert left[1] * pin == db.DBox(178, 66, 180, 91.5)
    assert right[1] * pin == db.DBox(260, 66, 262, 91.5)
    assert left[1] * db.DBox(0, 0, 180, 180) == db.DBox(0, 0, 180, 180)
    assert right[1] * db.DBox(0, 0, 180, 180) == db.DBox(260, 0, 440, 180)


def test_corner_in_a_row_as_the_south_side_places_it(kit_cells):
    sources = {"sg13g2_Corner": kit_cells.cell("sg13g2_Corner"), "sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn")}
    _, placements = ring.assemble([("sg13g2_Corner", "sg13g2_IOPadIn", "~sg13g2_Corner")], sources)
    left, _, right = placements[0]
    pin = db.DBox(178, 66, 180, 91.5)   # iovdd pin of the corner's right side
    assert left[1] * pin == pin
    assert right[1] * pin == db.DBox(260, 66, 262, 91.5)


def test_turned_cell_must_be_square(kit_cells):
    with pytest.raises(ring.RingError, match="sg13g2_IOPadIn: turned in a row but not square"):
        ring.assemble([("/sg13g2_IOPadIn",)], {"sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn")})


def test_names_of_entries():
    assert [ring.name_of(entry) for entry in ("rs4", "~rs4", "/sg13g2_Corner", "~/sg13g2_Corner")] == [
        "rs4", "rs4", "sg13g2_Corner", "sg13g2_Corner"]
    assert ring.ours(("~/sg13g2_Corner", "~rs4_trig", "/sg13g2_Corner")) == ["rs4_trig"]


# RUNS

def test_rail_entry_rows_run_alone():
    rows = [(1, ("sg13g2_IOPadIn", "rs4")), (2, ("rs4_trig", "sg13g2_IOPadVss")), (3, ("mr4",)),
            (4, ("~mr4_trig", "rs4"))]
    assert ring.runs_of(rows) == [
        ("ring_rows", [(1, ("sg13g2_IOPadIn", "rs4")), (3, ("mr4",))]),
        ("ring_row2", [(2, ("rs4_trig", "sg13g2_IOPadVss"))]),
        ("ring_row4", [(4, ("~mr4_trig", "rs4"))]),
    ]


def test_rows_without_a_rail_entry_cell_share_one_run():
    assert ring.runs_of([(1, ("rs4",)), (2, ("mr4",))]) == [("ring_rows", [(1, ("rs4",)), (2, ("mr4",))])]
    assert ring.runs_of([(5, ("rs4_trig",))]) == [("ring_row5", [(5, ("rs4_trig",))])]


# The list decides, not the name: a cell that only sounds like one shares
def test_rail_entry_cells_come_from_the_list():
    assert ring.runs_of([(1, ("rs4_trigger",)), (2, ("trig",))]) == [
        ("ring_rows", [(1, ("rs4_trigger",)), (2, ("trig",))])]


@pytest.mark.parametrize("row", [("rs4_trig", "rs4", "~rs4_trig"), ("rs4_trig", "mr4_trig")])
def test_row_with_two_rail_entry_cells_is_refused(row):
    with pytest.raises(ring.RingError, match="row 3 holds 2 rail-entry cells"):
        ring.runs_of([(1, ("rs4",)), (3, row)])


def test_shipped_rows_and_their_runs():
    runs = ring.runs_of(list(enumerate(ring.ROWS, 1)))
    assert [top for top, _ in runs] == ["ring_rows", "ring_row6", "ring_row7"]
    assert ("sg13g2_IOPadIn", "mr4", "sg13g2_IOPadIOVdd") in ring.ROWS
    assert ("sg13g2_Corner", "rs4_trig", "sg13g2_IOPadVss", "rs4") in ring.ROWS
    assert ("sg13g2_IOPadIOVss", "~rs4_trig", "~/sg13g2_Corner") in ring.ROWS
    assert any("~rs4_trig" in row and all(name_is_kit(entry) for entry in row if entry != "~rs4_trig")
               for row in ring.ROWS)


def name_is_kit(entry):
    return ring.name_of(entry).startswith("sg13g2_")


# EMITTERS

def emitter_cell(count, stack=ring.EMITTER_LAYERS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("emitters")
    for name in stack:
        shapes = cell.shapes(layout.layer(*kit.layer_number(name)))
        for index in range(count):
            shapes.insert(db.Box(index * 1000, 0, index * 1000 + 500, 900))
    return layout, cell


def test_emitter_count_at_the_limit():
    layout, cell = emitter_cell(4000)
    assert ring.check_emitters(cell, 4000) == 4000


def test_emitter_count_past_the_limit():
    layout, cell = emitter_cell(4001)
    with pytest.raises(ring.RingError, match="emitters: 4001 npn13G2 emitters, more than the 4000"):
        ring.check_emitters(cell, 4000)


def test_emitter_needs_every_layer():
    layout, cell = emitter_cell(3, ring.EMITTER_LAYERS[:2])
    assert ring.emitters(cell) == 0


def test_emitter_limit_of_the_kit():
    assert ring.emitter_limit() == 4000


@pytest.mark.parametrize("text, fragment", [
    (None, "no such DRC rule file"),
    ("{drc_rules", "unreadable DRC rule file"),
    ('{"drc_rules": {"npn13G2L_cR": 800}}', "no positive whole npn13G2_bR"),
    ('{"drc_rules": [4000]}', "no positive whole npn13G2_bR"),
    ('{"drc_rules": {"npn13G2_bR": "4000"}}', "no positive whole npn13G2_bR"),
    ('{"drc_rules": {"npn13G2_bR": 0}}', "no positive whole npn13G2_bR"),
])
def test_bad_emitter_limit(text, fragment, tmp_path):
    path = tmp_path / "rules.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ring.RingError, match=fragment):
        ring.emitter_limit(path)


def pcell_emitters(layout, top):
    """Nx of each npn13G2 PCell variant times its instances under top."""
    total = 0
    for cell in layout.each_cell():
        if cell.is_pcell_variant() and cell.pcell_name() == "npn13G2":
            parameters = cell.pcell_parameters_by_name()
            assert (parameters["Ny"], parameters["m"]) == (1, "1")
            instances = db.RecursiveInstanceIterator(layout, top)
            instances.targets = [cell.cell_index()]
            total += parameters["Nx"] * sum(1 for _ in instances)
    return total


@pytest.fixture(scope="module")
def ours_built(rs4):
    return {"rs4": rs4, "mr4": stick.build("cells/mr4.stick"), "rs4_trig": stick.build("cells/rs4_trig.stick")}


@pytest.mark.parametrize("name, expected", [("rs4", 4), ("mr4", 4), ("rs4_trig", 2284)])
def test_emitters_match_the_pcells(name, expected, ours_built):
    layout = ours_built[name]
    assert ring.emitters(layout.cell(name)) == pcell_emitters(layout, layout.cell(name)) == expected


def test_every_top_cell_stays_under_the_limit(ours_built, kit_cells):
    sources = {name: layout.cell(name) for name, layout in ours_built.items()}
    names = {ring.name_of(entry) for row in ring.ROWS for entry in row}
    sources.update({name: kit_cells.cell(name) for name in names if name.startswith("sg13g2_")})
    counts = {}
    for top, rows in ring.runs_of(list(enumerate(ring.ROWS, 1))):
        layout, _ = ring.assemble([row for _, row in rows], sources, top)
        counts[top] = ring.check_emitters(layout.cell(top), ring.emitter_limit())
    assert counts == {"ring_rows": 4 * 16, "ring_row6": 2288, "ring_row7": 2284}


# Two rs4_trig in one top cell trip the rule, which is why they run apart
def test_two_rs4_trig_in_one_top_cell_are_refused(ours_built):
    sources = {"rs4_trig": ours_built["rs4_trig"].cell("rs4_trig")}
    layout, _ = ring.assemble([("rs4_trig",), ("~rs4_trig",)], sources, "two")
    with pytest.raises(ring.RingError, match="two: 4568 npn13G2 emitters"):
        ring.check_emitters(layout.cell("two"), ring.emitter_limit())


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


def test_drc_that_times_out(kit_cells, tmp_path):
    layout, _ = ring.assemble([("sg13g2_IOPadIn",)], {"sg13g2_IOPadIn": kit_cells.cell("sg13g2_IOPadIn")})
    gds = tmp_path / "row.gds"
    layout.write(str(gds))
    with pytest.raises(ring.RingError, match="timed out after 1 s"):
        ring.run_drc(gds, tmp_path / "drc", 1, timeout=1)


def test_every_run_reports_on_its_own(tmp_path):
    results = ring.run_all([("first", tmp_path / "a.gds"), ("second", tmp_path / "b.gds")], tmp_path, 2)
    assert set(results) == {"first", "second"}
    for top, (result, seconds) in results.items():
        assert isinstance(result, ring.RingError) and f"{tmp_path / top}: 0 DRC reports" in str(result)
        assert seconds >= 0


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


@pytest.fixture
def stand_ins(rs4, tmp_path, monkeypatch):
    """build/gds of rs4 and of an rs4 named rs4_trig, in tmp_path as the working folder."""
    (tmp_path / "build/gds").mkdir(parents=True)
    rs4.write(str(tmp_path / "build/gds/rs4.gds"))
    stand_in = db.Layout()
    stand_in.read(str(tmp_path / "build/gds/rs4.gds"))
    stand_in.cell("rs4").name = "rs4_trig"
    stand_in.write(str(tmp_path / "build/gds/rs4_trig.gds"))
    monkeypatch.chdir(tmp_path)


@pytest.mark.parametrize("rows, order", [
    ((("rs4", "rs4"), ("rs4_trig",)), ["ring_rows", "ring_row2"]),
    ((("rs4",), ("rs4_trig", "rs4_trig")), None),
    ((("rs4",), ("rs4_trig", "sg13g2_Filler200")), ["ring_row2", "ring_rows"]),
])
def test_runs_start_with_the_most_shapes(rows, order, stand_ins, monkeypatch, capsys):
    started = []

    def fake_drc(gds, folder, cores, top, timeout):
        started.append(top)
        return {}

    monkeypatch.setattr(ring, "ROWS", rows)
    monkeypatch.setattr(ring, "run_drc", fake_drc)
    code = ring.main(["rs4", "rs4_trig", "-o", "ring", "--cores", "1"])
    if order is None:
        assert code == 1 and "row 2 holds 2 rail-entry cells" in capsys.readouterr().err
        assert started == []
    else:
        assert code == 0 and started == order


# A row of rs4 stands in for the rail-entry cell so that no real DRC runs
@pytest.mark.parametrize("outcomes, code", [
    (({}, {}), 0),
    (({}, {"NW.b1": 1}), 1),
    (({"NW.b1": 1}, {}), 1),
    (({}, ring.RingError("crashed")), 1),
])
def test_command_fails_on_any_run(outcomes, code, stand_ins, tmp_path, monkeypatch, capsys):
    outcome = dict(zip(["ring_rows", "ring_row2"], outcomes))

    def fake_drc(gds, folder, cores, top, timeout):
        assert Path(gds).name == f"{top}.gds" and Path(folder).name == top
        if isinstance(outcome[top], Exception):
            raise outcome[top]
        return outcome[top]

    monkeypatch.setattr(ring, "ROWS", (("sg13g2_Filler200", "rs4"), ("rs4_trig", "sg13g2_Filler200")))
    monkeypatch.setattr(ring, "run_drc", fake_drc)
    assert ring.main(["rs4", "rs4_trig", "-o", "ring", "--cores", "2"]) == code
    printed = capsys.readouterr()
    assert "run ring_rows: rows 1, 4 npn13G2 emitters" in printed.out
    assert "run ring_row2: rows 2, 4 npn13G2 emitters" in printed.out
    assert ("error: crashed" in printed.err) == isinstance(outcomes[1], Exception)
    assert (tmp_path / "ring/ring_row2.gds").is_file()

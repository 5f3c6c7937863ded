"""Rows of the kit's pad cells and ours, and the kit's DRC deck on them."""

import argparse
import concurrent.futures
import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db

from duneclamp import files, kit

KIT_GDS = kit.IO_GDS
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
EMITTER_RULE = "npn13G2_bR"
EMITTER_LAYERS = ("EmWind.drawing", "Activ.mask", "nSD.block")
TOP = "ring_rows"
FLIPPED = "~"
TURNED = "/"
ROW_PITCH = 300.0   # um, far past the reach of any rule
DRC_TIMEOUT = 3600  # s, a run takes 4 to 7 min on one core

# Cells that carry a rail clamp array. The deck's npn13G2.bR counts the
# emitters of the whole top cell, and rs4_trig alone holds 2284 of the 4000
# it allows, so each row that holds one of these gets a top cell and a DRC
# run of its own.
RAIL_ENTRY = ("rs4_trig", "mr4_trig")

# Our cells beside pad cells and fillers of the kit, beside each other, and
# mirrored, so that every joint meets both edges of each neighbour.
#
# OpenROAD's place_corners puts sg13g2_Corner at R0 and MY at the ends of the
# south side, where the pads are at R0, and the north side (pads at MX) is
# that picture mirrored. The east and west columns meet the corner's top
# side instead, which is not the mirror image of its right side because the
# contact arrays differ, so their rows take the corner turned (TURNED, x and
# y swapped), as a column looks from its own pads.
ROWS = (
    ("sg13g2_IOPadIn", "rs4", "sg13g2_IOPadVdd", "~rs4", "sg13g2_Filler1000", "sg13g2_IOPadVss"),
    ("rs4", "rs4", "~rs4", "sg13g2_Filler200", "rs4"),
    ("~sg13g2_IOPadVss", "rs4", "sg13g2_IOPadIOVss", "~rs4", "sg13g2_IOPadIOVdd"),
    ("sg13g2_Filler200", "~rs4", "sg13g2_Filler10000", "rs4", "~sg13g2_IOPadIn"),
    ("sg13g2_IOPadVss", "mr4", "rs4", "~mr4", "mr4", "sg13g2_Filler200", "~mr4", "~sg13g2_IOPadVdd"),
    ("sg13g2_Corner", "rs4_trig", "sg13g2_IOPadVss", "rs4"),
    ("sg13g2_IOPadIOVss", "~rs4_trig", "~/sg13g2_Corner"),
    ("sg13g2_IOPadIn", "mr4", "sg13g2_IOPadIOVdd"),
)


class RingError(Exception):
    pass


def name_of(entry):
    return entry.removeprefix(FLIPPED).removeprefix(TURNED)


def ours(row):
    """Our cells in a row, by name; the kit's names start with sg13g2_."""
    return [name_of(entry) for entry in row if not name_of(entry).startswith("sg13g2_")]


# CELLS

def read_gds(path):
    try:
        return files.read_gds(path)
    except files.ReadError as error:
        raise RingError(str(error)) from None


def kit_layout():
    return read_gds(kit.kit_root() / KIT_GDS)


def boundary_of(cell):
    layer = cell.layout().find_layer(*kit.layer_number("prBoundary.boundary"))
    box = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    if box.is_empty():
        raise RingError(f"{cell.name}: no prBoundary, so its width is unknown")
    return box.bbox().to_dtype(cell.layout().dbu)


def placement(entry, cell, x, y):
    """Transformation and width of a row entry whose left edge lands at x."""
    box = boundary_of(cell)
    flipped = entry.startswith(FLIPPED)
    if not entry.removeprefix(FLIPPED).startswith(TURNED):
        width = box.width()
        return (db.DCplxTrans(1, 180, True, x + width, y) if flipped else db.DCplxTrans(x, y)), width

    # Turned: x and y swap, so the cell's top side faces right
    if abs(box.width() - box.height()) > 1e-6:
        raise RingError(f"{cell.name}: turned in a row but not square ({box.width():g} by {box.height():g} um)")
    width = box.height()
    return (db.DCplxTrans(1, 90, False, x + width, y) if flipped else db.DCplxTrans(1, 90, True, x, y)), width


def assemble(rows, sources, top_name=TOP):
    """One layout holding every row, and each row's cells as (name, transformation, width)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    copies = {}
    placements = []
    for index, row in enumerate(rows):
        x = 0.0
        y = -index * ROW_PITCH
        placed = []
        for entry in row:
            name = name_of(entry)
            cell = sources.get(name)
            if cell is None:
                raise RingError(f"row {index + 1}: no cell {name}")
            if name not in copies:
                copies[name] = layout.create_cell(name)
                copies[name].copy_tree(cell)
            trans, width = placement(entry, cell, x, y)
            top.insert(db.DCellInstArray(copies[name].cell_index(), trans))
            placed.append((name, trans, width))
            x += width
        placements.append(placed)
    return layout, placements


def sources_for(rows, ours):
    """The kit's cells from its GDS and ours from `ours` (name to GDS path)."""
    names = {name_of(entry) for row in rows for entry in row}
    kit_cells = kit_layout()
    layouts = [kit_cells]
    sources = {}
    for name in sorted(names):
        if name in ours:
            layout = read_gds(ours[name])
            layouts.append(layout)
            cell = layout.cell(name)
            if cell is None:
                raise RingError(f"{ours[name]}: no cell {name}")
        else:
            cell = kit_cells.cell(name)
            if cell is None:
                raise RingError(f"{name}: neither ours nor a cell of the kit's {KIT_GDS}")
        sources[name] = cell
    return sources, layouts


# RUNS

def runs_of(numbered_rows):
    """(top cell, numbered rows) of each DRC run: one for the rows without a rail-entry cell, one for each other row."""
    shared = []
    alone = []
    for number, row in numbered_rows:
        entries = [name for name in ours(row) if name in RAIL_ENTRY]
        if len(entries) > 1:
            raise RingError(f"row {number} holds {len(entries)} rail-entry cells ({' '.join(entries)}); "
                            f"a row may hold one, because their emitters add up in npn13G2.bR")
        if entries:
            alone.append((f"ring_row{number}", [(number, row)]))
        else:
            shared.append((number, row))
    return ([(TOP, shared)] if shared else []) + alone


# EMITTERS

def emitter_limit(path=None):
    """The deck's npn13G2.bR limit, the most npn13G2 emitters it allows in a chip."""
    path = kit.kit_root() / DRC_RULES if path is None else Path(path)
    try:
        rules = json.loads(path.read_text())
    except FileNotFoundError:
        raise RingError(f"{path}: no such DRC rule file") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RingError(f"{path}: unreadable DRC rule file ({error})") from None
    table = rules.get("drc_rules") if isinstance(rules, dict) else None
    value = table.get(EMITTER_RULE) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise RingError(f"{path}: no positive whole {EMITTER_RULE} in drc_rules (found {value!r})")
    return value


# The deck counts the stack of EMITTER_LAYERS inside its npn marker only.
# The marker is left out here. In our cells the count equals the Nx of the
# npn13G2 PCells.
def emitters(cell):
    """npn13G2 emitters under a cell, as merged polygons of the emitter layers."""
    layout = cell.layout()
    region = None
    for name in EMITTER_LAYERS:
        index = layout.find_layer(*kit.layer_number(name))
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region = shapes if region is None else region & shapes
    return region.merged().count()


def check_emitters(cell, limit):
    count = emitters(cell)
    if count > limit:
        raise RingError(f"{cell.name}: {count} npn13G2 emitters, more than the {limit} of npn13G2.bR")
    return count


# DRC

def violations(report):
    """Count of items of each rule in a KLayout report database."""
    try:
        root = files.read_xml(report, "DRC report")
    except files.ReadError as error:
        raise RingError(str(error)) from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise RingError(f"{report}: not a DRC report (no categories or items)")
    counts = {}
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise RingError(f"{report}: an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run_drc(gds, folder, cores, tables=(), top=TOP, timeout=DRC_TIMEOUT):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = kit.kit_root() / DRC_SCRIPT
    command = [sys.executable, str(script), f"--path={Path(gds).resolve()}", f"--topcell={top}",
               f"--run_dir={folder.resolve()}", f"--mp={cores}", "--no_density"] + [f"--table={table}" for table in tables]

    # run_drc.py starts KLayout in processes of its own, so a run that times
    # out is stopped as a whole process group
    with open(folder / "drc.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RingError(f"{folder}: the kit's DRC timed out after {timeout} s (see {folder / 'drc.log'})") from None

    # run_drc.py exits 1 when it finds violations, so only an exit without
    # any in its report is a failed run
    suffix = "_".join(tables) if tables else "full"
    reports = sorted(folder.glob(f"*_{suffix}.lyrdb"))
    if len(reports) != 1:
        raise RingError(f"{folder}: {len(reports)} DRC reports *_{suffix}.lyrdb after exit code "
                        f"{returncode}, expected one (see {folder / 'drc.log'})")
    counts = violations(reports[0])
    if returncode != 0 and not counts:
        raise RingError(f"the kit's DRC stopped with exit code {returncode} and no violation, "
                        f"see {folder / 'drc.log'}")
    return counts


def shape_count(cell):
    layout = cell.layout()
    return sum(sum(1 for _ in cell.begin_shapes_rec(layer)) for layer in layout.layer_indexes())


def run_all(jobs, output, cores, timeout=DRC_TIMEOUT):
    """DRC of every (top cell, GDS) in jobs, up to `cores` KLayout processes at once; top cell to counts or error.

    Jobs start in the order given.
    """
    parallel = max(1, min(cores, len(jobs)))
    each = max(1, cores // parallel)

    def one(top, gds):
        start = time.monotonic()
        try:
            result = run_drc(gds, output / top, each, top=top, timeout=timeout)
        except RingError as error:
            result = error
        return result, time.monotonic() - start

    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {top: pool.submit(one, top, gds) for top, gds in jobs}
        return {top: future.result() for top, future in futures.items()}


# COMMAND

def minutes(seconds):
    return f"{int(seconds // 60)} min {seconds % 60:.0f} s"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.ring", description=__doc__)
    parser.add_argument("cells", nargs="+", help="our cells, each read from build/gds/NAME.gds")
    parser.add_argument("-o", "--output", default="build/ring", help="folder for the rows' GDS and the DRC runs")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)),
                        help="KLayout processes at once, spread over the runs")
    parser.add_argument("--timeout", type=int, default=DRC_TIMEOUT, help="seconds a DRC run may take")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")

    output = Path(args.output)
    numbered = [(number, row) for number, row in enumerate(ROWS, 1)
                if set(ours(row)) & set(args.cells) and set(ours(row)) <= set(args.cells)]
    try:
        if not numbered:
            raise RingError(f"no row holds any of {' '.join(args.cells)}")
        runs = runs_of(numbered)
        limit = emitter_limit()
        # The source cells die with their layouts, so those are kept
        sources, layouts = sources_for([row for _, row in numbered],
                                       {name: Path("build/gds") / f"{name}.gds" for name in args.cells})
        jobs = []
        counted = {}
        for top, rows in runs:
            layout, _ = assemble([row for _, row in rows], sources, top)
            counted[top] = check_emitters(layout.cell(top), limit)
            gds = output / f"{top}.gds"
            with files.replacing(gds) as temporary:
                layout.write(temporary)
            jobs.append((shape_count(layout.cell(top)), top, gds))

        # A run's time grows with its shapes, so the largest start first and
        # two cores do not end on a long one
        jobs.sort(key=lambda job: -job[0])
        results = run_all([(top, gds) for _, top, gds in jobs], output, args.cores, args.timeout)
    except (RingError, kit.KitError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = 0
    total = 0
    for top, rows in runs:
        result, seconds = results[top]
        print(f"run {top}: rows {' '.join(str(number) for number, _ in rows)}, "
              f"{counted[top]} npn13G2 emitters, {minutes(seconds)}")
        for number, row in rows:
            print(f"  row {number}: " + " ".join(row))
        if isinstance(result, RingError):
            print(f"error: {result}", file=sys.stderr)
            failed += 1
            continue
        for rule, count in sorted(result.items()):
            print(f"  {rule}: {count}")
        total += sum(result.values())
    print(f"{total} DRC violations in {len(numbered)} rows over {len(runs)} runs"
          + (f", {failed} runs failed" if failed else ""))
    return 1 if total or failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Rows of the kit's pad cells and ours, and the kit's DRC deck on them."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from duneclamp import files, kit

KIT_GDS = kit.IO_GDS
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
TOP = "ring_rows"
FLIPPED = "~"
ROW_PITCH = 300.0   # um, far past the reach of any rule

# Our cells beside pad cells and fillers of the kit, beside each other, and
# mirrored, so that every joint meets both edges of each neighbour.
ROWS = (
    ("sg13g2_IOPadIn", "rs4", "sg13g2_IOPadVdd", "~rs4", "sg13g2_Filler1000", "sg13g2_IOPadVss"),
    ("rs4", "rs4", "~rs4", "sg13g2_Filler200", "rs4"),
    ("~sg13g2_IOPadVss", "rs4", "sg13g2_IOPadIOVss", "~rs4", "sg13g2_IOPadIOVdd"),
    ("sg13g2_Filler200", "~rs4", "sg13g2_Filler10000", "rs4", "~sg13g2_IOPadIn"),
    ("sg13g2_IOPadVss", "mr4", "rs4", "~mr4", "mr4", "sg13g2_Filler200", "~mr4", "~sg13g2_IOPadVdd"),
    ("sg13g2_IOPadVdd", "rs4_trig", "sg13g2_IOPadVss", "rs4"),
)

# One rs4_trig holds 2280 npn13G2 emitters, and the deck's npn13G2.bR
# recommends at most 4000 in a chip, so the rows hold it once and unflipped.


class RingError(Exception):
    pass


def ours(row):
    """Our cells in a row, by name; the kit's names start with sg13g2_."""
    return [entry.removeprefix(FLIPPED) for entry in row if not entry.removeprefix(FLIPPED).startswith("sg13g2_")]


# CELLS

def read_gds(path):
    try:
        return files.read_gds(path)
    except files.ReadError as error:
        raise RingError(str(error)) from None


def kit_layout():
    return read_gds(kit.kit_root() / KIT_GDS)


def width_of(cell):
    layer = cell.layout().find_layer(*kit.layer_number("prBoundary.boundary"))
    box = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    if box.is_empty():
        raise RingError(f"{cell.name}: no prBoundary, so its width is unknown")
    return box.bbox().width() * cell.layout().dbu


def assemble(rows, sources):
    """One layout holding every row, and each row's cells as (name, transformation, width)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    copies = {}
    placements = []
    for index, row in enumerate(rows):
        x = 0.0
        y = -index * ROW_PITCH
        placed = []
        for entry in row:
            name = entry.removeprefix(FLIPPED)
            cell = sources.get(name)
            if cell is None:
                raise RingError(f"row {index + 1}: no cell {name}")
            if name not in copies:
                copies[name] = layout.create_cell(name)
                copies[name].copy_tree(cell)
            width = width_of(cell)
            if entry.startswith(FLIPPED):
                trans = db.DCplxTrans(1, 180, True, x + width, y)
            else:
                trans = db.DCplxTrans(x, y)
            top.insert(db.DCellInstArray(copies[name].cell_index(), trans))
            placed.append((name, trans, width))
            x += width
        placements.append(placed)
    return layout, placements


def sources_for(rows, ours):
    """The kit's cells from its GDS and ours from `ours` (name to GDS path)."""
    names = {entry.removeprefix(FLIPPED) for row in rows for entry in row}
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


def run_drc(gds, folder, cores, tables=()):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    script = kit.kit_root() / DRC_SCRIPT
    command = [sys.executable, str(script), f"--path={Path(gds).resolve()}", f"--topcell={TOP}",
               f"--run_dir={folder.resolve()}", f"--mp={cores}", "--no_density"] + [f"--table={table}" for table in tables]
    with open(folder / "drc.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    # run_drc.py exits 1 when it finds violations, so only an exit without
    # any in its report is a failed run
    suffix = "_".join(tables) if tables else "full"
    reports = sorted(folder.glob(f"*_{suffix}.lyrdb"))
    if len(reports) != 1:
        raise RingError(f"{folder}: {len(reports)} DRC reports *_{suffix}.lyrdb after exit code "
                        f"{result.returncode}, expected one (see {folder / 'drc.log'})")
    counts = violations(reports[0])
    if result.returncode != 0 and not counts:
        raise RingError(f"the kit's DRC stopped with exit code {result.returncode} and no violation, "
                        f"see {folder / 'drc.log'}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.ring", description=__doc__)
    parser.add_argument("cells", nargs="+", help="our cells, each read from build/gds/NAME.gds")
    parser.add_argument("-o", "--output", default="build/ring", help="folder for the rows' GDS and the DRC run")
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)), help="DRC parts run at once")
    args = parser.parse_args(argv)

    output = Path(args.output)
    rows = [row for row in ROWS if set(ours(row)) & set(args.cells) and set(ours(row)) <= set(args.cells)]
    try:
        if not rows:
            raise RingError(f"no row holds any of {' '.join(args.cells)}")
        sources, _ = sources_for(rows, {name: Path("build/gds") / f"{name}.gds" for name in args.cells})
        layout, _ = assemble(rows, sources)
        gds = output / f"{TOP}.gds"
        with files.replacing(gds) as temporary:
            layout.write(temporary)
        counts = run_drc(gds, output / "drc", args.cores)
    except (RingError, kit.KitError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print("row: " + " ".join(row))
    for rule, count in sorted(counts.items()):
        print(f"{rule}: {count}")
    total = sum(counts.values())
    print(f"{total} DRC violations in {len(rows)} rows")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())

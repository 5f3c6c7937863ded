import argparse
import sys
from pathlib import Path

import klayout.db as db

from duneclamp import files, kit


# KIT FIGURES

KIT_GDS = kit.IO_GDS
BAND_LAYERS = ("Activ", "Metal1", "NWell", "pSD")
EXTRA_LAYERS = ("nSD",)
BOUNDARY = "prBoundary"
CELLS = ("sg13g2_IOPadIn", "sg13g2_IOPadVdd", "sg13g2_IOPadVss",
         "sg13g2_IOPadIOVdd", "sg13g2_IOPadIOVss", "sg13g2_Filler1000")
SIDES = ("left", "right")


class KitBandsError(Exception):
    pass


# LAYER NUMBERS

def kit_layers(pdk_root=None):
    """Band layers and prBoundary of the kit, as name to (layer, datatype)."""
    # sg13g2.map holds only the metals and vias, so every number comes from
    # the kit's layer properties
    try:
        known = {name: key for key, name in kit.layer_names(pdk_root).items()}
        properties = kit.kit_root(pdk_root) / kit.LAYER_PROPERTIES
    except kit.KitError as error:
        raise KitBandsError(str(error)) from None
    wanted = {name: f"{name}.drawing" for name in BAND_LAYERS + EXTRA_LAYERS}
    wanted[BOUNDARY] = f"{BOUNDARY}.boundary"
    layers = {name: known[label] for name, label in wanted.items() if label in known}

    for name in BAND_LAYERS + (BOUNDARY,):
        if name not in layers:
            raise KitBandsError(f"{properties}: no layer for {name}")
    return layers


def kit_gds(pdk_root=None):
    try:
        return kit.kit_root(pdk_root) / KIT_GDS
    except kit.KitError as error:
        raise KitBandsError(str(error)) from None


def layer_key(layer_map, name, purpose, source):
    entry = layer_map.get(name)
    if isinstance(entry, dict):
        entry = entry.get(purpose) or entry.get("drawing")
    if entry is None:
        raise KitBandsError(f"{source}: layer {name} missing from the layer map")
    return tuple(entry)


# GDS READER

def read_gds(path):
    try:
        return files.read_gds(path)
    except files.ReadError as error:
        raise KitBandsError(str(error)) from None


# BAND MEASURE

def cell_bands(layout, cell_name, layer_map, source="layout", layers=None):
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitBandsError(f"{source}: no cell {cell_name}")

    boundary_key = layer_key(layer_map, BOUNDARY, "boundary", source)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*boundary_key))).bbox()
    if boundary.empty():
        raise KitBandsError(f"{source}: {cell_name} has no {BOUNDARY} shape, so its side edges are unknown")

    names = list(layers or BAND_LAYERS)
    if layers is None:
        names += [name for name in EXTRA_LAYERS if name in layer_map]
    keys = {name: layer_key(layer_map, name, "drawing", source) for name in names}

    micron = layout.dbu
    result = {
        "cell": cell_name,
        "source": str(source),
        "x": (um(boundary.left, micron), um(boundary.right, micron)),
        "layers": {},
    }
    for name in names:
        index = layout.find_layer(*keys[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        result["layers"][name] = layer_bands(region, boundary, micron, f"{source}: {cell_name} {name}")

    if not any(entry[side] for entry in result["layers"].values() for side in SIDES):
        raise KitBandsError(f"{source}: {cell_name} has no shape on {', '.join(names)} at either side edge")
    return result


def layer_bands(region, boundary, micron, where):
    if region.is_empty():
        return {side: [] for side in SIDES}
    reach = region.bbox() + boundary
    strips = {
        "left": db.Box(boundary.left, reach.bottom, boundary.left + 1, reach.top),
        "right": db.Box(boundary.right - 1, reach.bottom, boundary.right, reach.top),
    }

    # a band has to cross the cell
    for polygon in region.each():
        touched = [side for side in SIDES if not (db.Region(polygon) & db.Region(strips[side])).is_empty()]
        if len(touched) == 1:
            box = polygon.bbox()
            raise KitBandsError(f"{where}: band at y {box.bottom * micron:g} to {box.top * micron:g} "
                                f"reaches the {touched[0]} side edge only")

    bands = {}
    for side in SIDES:
        spans = sorted((polygon.bbox() for polygon in (region & db.Region(strips[side])).merged().each()),
                       key=lambda box: box.bottom)
        bands[side] = [span_of(region, span, side, boundary, reach, micron) for span in spans]
    return bands


def span_of(region, span, side, boundary, reach, micron):
    bottom, top = span.bottom, span.top
    piece = next(region.overlapping(db.Region(span)).each())
    if side == "left":
        edge = boundary.left
        inward = db.Box(edge, bottom, boundary.right, top)
        outward = db.Box(reach.left, bottom, edge, top)
    else:
        edge = boundary.right
        inward = db.Box(boundary.left, bottom, edge, top)
        outward = db.Box(edge, bottom, reach.right, top)

    # widest full-height strip on either side of the edge
    gap_in = db.Region(inward) - db.Region(piece)
    gap_out = db.Region(outward) - db.Region(piece)
    past = region & db.Region(outward)
    if side == "left":
        depth_in = inward.width() if gap_in.is_empty() else gap_in.bbox().left - edge
        depth_out = outward.width() if gap_out.is_empty() else edge - gap_out.bbox().right
        overhang = 0 if past.is_empty() else edge - past.bbox().left
    else:
        depth_in = inward.width() if gap_in.is_empty() else edge - gap_in.bbox().right
        depth_out = outward.width() if gap_out.is_empty() else gap_out.bbox().left - edge
        overhang = 0 if past.is_empty() else past.bbox().right - edge

    # a hole of the piece inside the span is fenced off from this edge by the strip
    holes = [db.Polygon(list(piece.each_point_hole(number))).bbox() for number in range(piece.holes())]
    closed = any(hole.bottom >= bottom and hole.top <= top for hole in holes)

    result = {"y": (um(bottom, micron), um(top, micron)), "closed": closed,
              "wall": None, "width": None, "overhang": um(overhang, micron)}
    if closed:
        low, high = (edge - depth_out, edge + depth_in) if side == "left" else (edge - depth_in, edge + depth_out)
        result["wall"] = (um(low, micron), um(high, micron))
        result["width"] = um(high - low, micron)
    return result


def um(value, micron):
    return round(value * micron, 6)


def bands(gds_path, cell_name, layer_map, layers=None):
    """Spans of each band layer at both side edges of a cell, and the wall that closes each span."""
    return cell_bands(read_gds(gds_path), cell_name, layer_map, source=gds_path, layers=layers)


# TABLE

def table(result):
    lines = [f"{result['cell']}  x {result['x'][0]:g} to {result['x'][1]:g}",
             f"  {'layer':8}{'side':7}{'y from':>9}{'y to':>9}  {'band':7}{'wall x':>17}{'width':>8}{'past edge':>11}"]
    for name, entry in result["layers"].items():
        if not entry["left"] and not entry["right"]:
            lines.append(f"  {name:8}{'both':7}{'none':>9}")
            continue
        for side in SIDES:
            for span in entry[side]:
                low, high = span["y"]
                if span["closed"]:
                    wall = f"{span['wall'][0]:.3f} to {span['wall'][1]:.3f}"
                    width = f"{span['width']:.3f}"
                else:
                    wall = width = ""
                state = "closed" if span["closed"] else "open"
                lines.append(f"  {name:8}{side:7}{low:9.3f}{high:9.3f}  {state:7}{wall:>17}{width:>8}"
                             f"{span['overhang']:11.3f}")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duneclamp.kitbands",
                                     description="Print the guard bands of kit pad cells at their side edges.")
    parser.add_argument("--gds", type=Path, help=f"GDS to read (default $PDK_ROOT/{kit.KIT}/{KIT_GDS})")
    parser.add_argument("--cell", action="extend", nargs="+", metavar="NAME",
                        help=f"cells to measure (default {' '.join(CELLS)})")
    parser.add_argument("--pdk-root", type=Path, help="PDK root (default from PDK_ROOT)")
    options = parser.parse_args(argv)

    try:
        layer_map = kit_layers(options.pdk_root)
        path = options.gds or kit_gds(options.pdk_root)
        layout = read_gds(path)
        results = [cell_bands(layout, name, layer_map, source=path) for name in options.cell or CELLS]
    except KitBandsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n\n".join(table(result) for result in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())

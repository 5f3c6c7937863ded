"""IHP SG13G2 kit access: paths, layer map and the SG13_dev PCell library."""

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


class KitError(Exception):
    pass


def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(os.path.expandvars(str(root)))
    if path.name != KIT:
        path = path / KIT
    if path.name != KIT or not path.is_dir():
        raise KitError(f"{path}: no {KIT} kit here; only {KIT} is supported")
    return path


def layer_map(pdk_root=None):
    """Kit layer names to (layer, datatype) for drawing, pin and label purposes."""
    path = kit_root(pdk_root) / "libs.tech/klayout/tech/sg13g2.map"
    if not path.is_file():
        raise KitError(f"{path}: kit layer map missing")
    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, purposes, layer, datatype = fields
        try:
            key = (int(layer), int(datatype))
        except ValueError:
            continue
        purposes = purposes.split(",")
        if name == "NAME":
            base = purposes[0].split("/")[0]
            layers.setdefault(base, {})["label"] = key
        elif "NET" in purposes or "VIA" in purposes:
            layers.setdefault(name, {})["drawing"] = key
        elif purposes == ["PIN", "LEFPIN"]:
            layers.setdefault(name, {})["pin"] = key
    for name in METALS + VIAS:
        if "drawing" not in layers.get(name, {}):
            raise KitError(f"{path}: no drawing layer for {name}")
    return layers


_LIBRARY = None


def pcell_library(pdk_root=None):
    """The kit's SG13_dev PCell library, loaded into the standalone klayout module."""
    global _LIBRARY
    if _LIBRARY is not None:
        return _LIBRARY
    import klayout.db as db

    python = kit_root(pdk_root) / "libs.tech/klayout/python"
    for folder in (python, python / "pycell4klayout-api/source/python"):
        if not folder.is_dir():
            raise KitError(f"{folder}: kit PCell sources missing")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # the PCell library prints progress on stdout while it registers
    saved = sys.stdout
    sys.stdout = sys.stderr
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout = saved

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("SG13_dev PCell library did not register")
    _LIBRARY = library
    return library

import json
import os
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from duneclamp import files

KIT = "ihp-sg13g2"
TECH_JSON = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


# Enclosure keys of the tech file's techParams: every side, then two opposite
# sides, for the metal below and the metal above each via
VIA_KEYS = {
    "Via1": ("V1", ("V1_c", "V1_c1"), ("Mn_c", "Mn_c1")),
    "Via2": ("Vn", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "Via3": ("Vn", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "Via4": ("Vn", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
    "TopVia1": ("TV1", ("TV1_c", None), ("TV1_d", None)),
    "TopVia2": ("TV2", ("TV2_c", None), ("TV2_d", None)),
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class ViaRule:
    size: float
    space: float
    array_space: float   # once an array has more rows and columns than array_count
    array_count: int | None
    side: float          # enclosure by both metals on every side
    end: float           # enclosure by both metals on two opposite sides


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

    # The PCell library prints progress on stdout while it registers. It also
    # writes each preprocessed module to gettempdir()/NAME_pre.py and deletes
    # it, so two builds sharing /tmp delete each other's files; each load gets
    # a temporary folder of its own.
    saved = sys.stdout, tempfile.tempdir
    sys.stdout = sys.stderr
    try:
        with tempfile.TemporaryDirectory(prefix="duneclamp-pcells-") as folder:
            tempfile.tempdir = folder
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.stdout, tempfile.tempdir = saved

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("SG13_dev PCell library did not register")
    _LIBRARY = library
    return library


# TECH FILE

def tech_file(pdk_root=None):
    return kit_root(pdk_root) / TECH_JSON


def tech_params(path, purpose="the kit's rules"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such kit tech file, {purpose} cannot be read") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read kit tech file ({error})") from None
    try:
        tech = json.loads(text, parse_float=Decimal)
    except ValueError as error:
        raise KitError(f"{path}: kit tech file is not JSON ({error})") from None
    params = tech.get("techParams") if isinstance(tech, dict) else None
    if not isinstance(params, dict):
        raise KitError(f"{path}: kit tech file has no techParams")
    return params


def tech_value(params, key, path, zero=False):
    if key not in params:
        raise KitError(f"{path}: techParams has no {key}")
    number = params[key]
    if isinstance(number, bool) or not isinstance(number, (int, Decimal)) or not (number >= 0 if zero else number > 0):
        raise KitError(f"{path}: techParams {key} is {number!r}, not a {'number of at least 0' if zero else 'positive number'}")
    return Decimal(number)


def via_rules(path=None):
    """Size, space and enclosure of every via, from the kit's tech file."""
    path = tech_file() if path is None else Path(path)
    params = tech_params(path, "the via rules")

    def value(key):
        return None if key is None else float(tech_value(params, key, path))

    rules = {}
    for via, (prefix, below, above) in VIA_KEYS.items():
        space = value(f"{prefix}_b")
        if f"{prefix}_b1" in params:
            array_space = value(f"{prefix}_b1")
            array_count = int(tech_value(params, f"{prefix}_b1_nr", path))
        else:
            array_space, array_count = space, None
        side = max(value(below[0]), value(above[0]))
        end = max(value(key) for key in (below[1], above[1]) if key is not None) if below[1] else side
        rules[via] = ViaRule(value(f"{prefix}_a"), space, array_space, array_count, side, max(side, end))
    return rules


def contact_rule(path=None):
    """Cont from Activ to Metal1, as a via rule: the Activ and Metal1 enclosures."""
    path = tech_file() if path is None else Path(path)
    params = tech_params(path, "the contact rules")

    def value(key, zero=False):
        return float(tech_value(params, key, path, zero))

    side = max(value("Cnt_c"), value("M1_c", zero=True))
    end = max(value("Cnt_c"), value("M1_c1"))
    return ViaRule(value("Cnt_a"), value("Cnt_b"), value("Cnt_b1"), int(value("Cnt_b1_nr")), side, end)


def gate_contact_rule(path=None):
    """Cont on GatPoly: its space to Activ (Cnt.e) and the poly enclosure (Cnt.d)."""
    path = tech_file() if path is None else Path(path)
    params = tech_params(path, "the gate contact rules")
    return {"cont_to_activ": float(tech_value(params, "Cnt_e", path)),
            "poly_enclosure": float(tech_value(params, "Cnt_d", path))}


def metal_widths(path=None):
    """Minimum width of every metal, from the kit's tech file."""
    path = tech_file() if path is None else Path(path)
    params = tech_params(path, "the metal width rules")
    keys = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a", "Metal4": "Mn_a", "Metal5": "Mn_a",
            "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
    return {metal: float(tech_value(params, key, path)) for metal, key in keys.items()}


# LAYER NAMES

def layer_names(pdk_root=None):
    """(layer, datatype) to the kit's name and purpose, from its layer properties."""
    path = kit_root(pdk_root) / LAYER_PROPERTIES
    try:
        root = files.read_xml(path, "kit layer properties")
    except files.ReadError as error:
        raise KitError(str(error)) from None
    names = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        names.setdefault((int(layer), int(datatype)), name)
    if not names:
        raise KitError(f"{path}: no layers in the kit layer properties")
    return names


def layer_number(name, pdk_root=None):
    for key, known in layer_names(pdk_root).items():
        if known == name:
            return key
    raise KitError(f"kit layer {name} not in the layer properties")

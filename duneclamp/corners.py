"""Process corners of the project and the kit's model libraries that each one loads."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from duneclamp import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("typ", "bcs", "wcs")

# Corners of the sweep and the model, which name the HBT and resistor
# sections only: {name: (hbt, res)}. slow and fast pair the sections as the
# limits file's slow and fast corners do.
NAMED_CORNERS = {"typ": ("typ", "typ"), "slow": ("wcs", "wcs"), "fast": ("bcs", "bcs")}

MODELS = "libs.tech/ngspice/models"
PARTS = ("MOSlv", "MOShv", "HBT", "RES", "CAP", "DIO")


class CornerError(Exception):
    pass


# The HBT and resistor sections come first, because the sweep names its
# corners by them alone and leaves the MOS devices at tt.
@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str = "typ"
    res: str = "typ"
    process: str = "tt"
    vdd: float | None = None
    temp: float | None = None
    cap: str = "typ"

    # The sweep hands over its point's vdd and temp, on which no section depends.
    def models(self, vdd=None, temp=None):
        return model_lines(self)


# MODEL LIBRARIES

def sections(corner):
    """{library part: section} of a corner."""
    # The kit's diode corners follow the process at tt, ss and ff only; the
    # crossed corners take dio_tt, as signoff's own runs do.
    return {
        "MOSlv": f"mos_{corner.process}",
        "MOShv": f"mos_{corner.process}",
        "HBT": f"hbt_{corner.hbt}",
        "RES": f"res_{corner.res}",
        "CAP": f"cap_{corner.cap}",
        "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}",
    }


def model_lines(corner, parts=PARTS, pdk_root=None):
    """The .lib lines of the kit's corner libraries for a corner, refusing a library or section the kit lacks."""
    folder = kit.kit_root(pdk_root) / MODELS
    wanted = sections(corner)
    lines = []
    for part in parts:
        path = folder / f"corner{part}.lib"
        try:
            text = path.read_text(encoding="latin-1")
        except OSError:
            raise kit.KitError(f"{path}: kit model library missing") from None
        if not re.search(rf"^\s*\.lib\s+{re.escape(wanted[part])}\s*$", text, re.I | re.M):
            raise kit.KitError(f"{path}: no section {wanted[part]} for corner {corner.name}")
        lines.append(f".lib {path} {wanted[part]}")
    return lines


# CONFIGURATION

def _read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: unreadable ({error})") from None


def read_config(path, root="."):
    """The signoff configuration with its included files merged, as signoff adds them up."""
    whole = _read_toml(path)
    included = whole.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = _read_toml(Path(root) / name)
        for key, value in part.items():
            if isinstance(value, list) and isinstance(whole.get(key), list):
                whole[key] = whole[key] + value
            elif key in whole:
                raise CornerError(f"{name}: {key} is given twice")
            else:
                whole[key] = value
    if whole.get("kit") != kit.KIT:
        raise CornerError(f"{path}: kit is {whole.get('kit')!r}; only {kit.KIT} is supported")
    return whole


def read_corners(config):
    """The [[corner]] entries of a configuration, each with its process, vdd and temperature."""
    corners = []
    for entry in config.get("corner", []):
        name = entry.get("name")
        try:
            corner = Corner(name, entry.get("hbt", "typ"), entry.get("res", "typ"), entry["process"],
                            float(entry["vdd"]), float(entry["temp"]), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"corner {name}: needs process, vdd and temp ({error})") from None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise CornerError(f"corner {name!r}: no usable name")
        if name in {known.name for known in corners}:
            raise CornerError(f"corner {name} is given twice")
        if corner.process not in PROCESSES:
            raise CornerError(f"corner {name}: process {corner.process!r} is none of {' '.join(PROCESSES)}")
        for part in ("hbt", "res", "cap"):
            if getattr(corner, part) not in PASSIVE:
                raise CornerError(f"corner {name}: {part} {getattr(corner, part)!r} is none of {' '.join(PASSIVE)}")
        if corner.vdd <= 0:
            raise CornerError(f"corner {name}: vdd must be above 0")
        corners.append(corner)
    if not corners:
        raise CornerError("no [[corner]] is given")
    return corners


def read_limits(path, root="."):
    """The corners of a limits file such as signoff/dune_clamp.limits.toml."""
    config = read_config(path, root)
    try:
        return read_corners(config)
    except CornerError as error:
        raise CornerError(f"{path}: {error}") from None

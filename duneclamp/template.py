import argparse
import functools
import json
import os
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from duneclamp import files, kit, kitbands, lef
from duneclamp.kit import KIT
from duneclamp.lef import Macro, Rect


# KIT AND PROJECT FIGURES

KIT_LEF = f"{KIT}/libs.ref/sg13g2_io/lef/sg13g2_io.lef"   # under PDK_ROOT
KIT_TECH = f"{KIT}/{kit.TECH_JSON}"                        # under PDK_ROOT
MACRO = "sg13g2_IOPadIn"

LAYER_STACK = tuple(kit.METALS)
RAIL_NETS = ("iovdd", "iovss", "vdd", "vss")
IO_NETS = ("iovdd", "iovss")        # rails below the bias track
CORE_NETS = ("vdd", "vss")          # rails above it
RAIL_USES = ("POWER", "GROUND")
PAD_PIN = "pad"
P2C_PIN = "p2c"

BIAS_NET = "bias"
BIAS_LAYERS = ("Metal3", "Metal4")
BIAS_Y = (Decimal("135"), Decimal("139"))

# Mn space rules of the kit's techParams: space, then the width and the
# parallel run that a pair of lines must both exceed for the rule to apply
SPACING_KEYS = {
    "b": ("Mn_b", None, None),
    "e": ("Mn_e", "Mn_e_w", "Mn_e_cr"),
    "f": ("Mn_f", "Mn_f_w", "Mn_f_cr"),
}

KEEPOUT_SIDE = Decimal("2.5")
KEEPOUT_BELOW = "Metal3"
DEVICE_BAND = (Decimal("7"), Decimal("134"))

# The kit's lower guard band (n+ in NWell) is the guard of sg13g2_DCNDiode on
# iovdd in the kit's netlist, and most pad cells reach iovdd only through the
# band of their neighbours, so every cell of ours carries a strip of it.
GUARD_NET = "iovdd"
GUARD_LAYERS = ("Activ", "NWell")
GUARD_HEIGHT = Decimal("1")
GUARD_CELL = "sg13g2_IOPadIn"


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class SpaceRule:
    letter: str
    space: Decimal
    wider_than: Decimal | None = None
    run_over: Decimal | None = None


# LEF

def read_macro(path: Path, name: str) -> Macro:
    try:
        return lef.read_macro(path, name)
    except lef.LefError as error:
        raise TemplateError(str(error)) from None


# KIT SELECTION

def check_kit(kit: str | None) -> None:
    if kit is not None and kit != KIT:
        raise TemplateError(f"kit {kit} (from PDK) refused, the template is drawn for {KIT} only")


def kit_lef(pdk_root: Path | None) -> Path:
    if pdk_root is None:
        raise TemplateError("no PDK root, set PDK_ROOT or give --pdk-root or --lef")
    if not (Path(pdk_root) / KIT).is_dir():
        raise TemplateError(f"{pdk_root}: PDK root holds no {KIT} kit directory, "
                            f"and no other kit is accepted")
    return Path(pdk_root) / KIT_LEF


def check_lef_kit(lef: Path) -> None:
    parts = Path(lef).absolute().parts
    if "libs.ref" in parts[1:]:
        kit = parts[parts.index("libs.ref") - 1]
        if kit != KIT:
            raise TemplateError(f"{lef}: LEF of kit {kit} refused, the template is drawn for {KIT} only")


def lef_label(lef: Path, pdk_root: Path | None) -> str:
    if pdk_root is not None:
        try:
            inside = Path(lef).resolve().relative_to(Path(pdk_root).resolve())
        except ValueError:
            pass
        else:
            return "$PDK_ROOT/" + inside.as_posix()
    return str(lef)


# KIT SPACE RULES

# The LEF alone does not name the kit, so the rules come from PDK_ROOT when no
# root is given.
def kit_tech(pdk_root: Path | None) -> Path:
    if pdk_root is None and os.environ.get("PDK_ROOT"):
        pdk_root = Path(os.environ["PDK_ROOT"])
    if pdk_root is None:
        raise TemplateError("no PDK root for the metal space rules, set PDK_ROOT or give --pdk-root")
    return Path(pdk_root) / KIT_TECH


def read_spacing(path: Path) -> list[SpaceRule]:
    path = Path(path)
    try:
        params = kit.tech_params(path, "the metal space rules")
        return [SpaceRule(letter, *(None if key is None else kit.tech_value(params, key, path) for key in keys))
                for letter, keys in SPACING_KEYS.items()]
    except kit.KitError as error:
        raise TemplateError(str(error)) from None


# KIT GUARD BAND

def kit_gds(pdk_root: Path | None) -> Path:
    if pdk_root is None and os.environ.get("PDK_ROOT"):
        pdk_root = Path(os.environ["PDK_ROOT"])
    if pdk_root is None:
        raise TemplateError("no PDK root for the kit's guard band, set PDK_ROOT or give --pdk-root")
    return Path(pdk_root) / KIT / kit.IO_GDS


@functools.lru_cache(maxsize=4)
def read_kit_bands(gds: Path, cell: str, pdk_root: Path | None) -> dict:
    try:
        return kitbands.bands(gds, cell, kitbands.kit_layers(pdk_root), layers=GUARD_LAYERS)
    except kitbands.KitBandsError as error:
        raise TemplateError(str(error)) from None


def lower_band(bands: dict, where: str) -> dict[str, tuple[Decimal, Decimal]]:
    """The lowest Activ and NWell spans at the side edges, equal on both sides."""
    spans = {}
    for layer in GUARD_LAYERS:
        sides = bands["layers"][layer]
        if not sides["left"] or not sides["right"]:
            raise TemplateError(f"{where}: no {layer} band at both side edges")
        lowest = {side: tuple(Decimal(str(value)) for value in min(sides[side], key=lambda span: span["y"])["y"])
                  for side in ("left", "right")}
        if lowest["left"] != lowest["right"]:
            raise TemplateError(f"{where}: lowest {layer} band is y {lowest['left'][0]} to {lowest['left'][1]} "
                                f"on the left and y {lowest['right'][0]} to {lowest['right'][1]} on the right")
        spans[layer] = lowest["left"]
    activ, nwell = spans["Activ"], spans["NWell"]
    if not nwell[0] < activ[0] < activ[1] < nwell[1]:
        raise TemplateError(f"{where}: NWell y {nwell[0]} to {nwell[1]} does not enclose "
                            f"the Activ band y {activ[0]} to {activ[1]}")
    return spans


# The strip takes the kit band's bottom edge and its NWell enclosure, but no
# NWell past our side edges, so that the GDS keeps the template's size.
def guard_strip(spans: dict, width: Decimal, where: str, device_band=DEVICE_BAND) -> dict:
    activ, nwell = spans["Activ"], spans["NWell"]
    bottom = activ[0]
    top = bottom + GUARD_HEIGHT
    enclosure = bottom - nwell[0]
    if top > device_band[0]:
        raise TemplateError(f"{where}: guard strip y {bottom} to {top} runs into the device band "
                            f"from y {device_band[0]}")
    if 2 * enclosure >= width:
        raise TemplateError(f"{where}: NWell enclosure {enclosure} um leaves no Activ in a {width} um cell")
    return {
        "net": GUARD_NET,
        "kit_band": {layer: box(span) for layer, span in spans.items()},
        "metal1": box((Decimal(0), bottom, width, top)),
        "activ": box((enclosure, bottom, width - enclosure, top)),
        "nwell": box((Decimal(0), bottom - enclosure, width, top + enclosure)),
    }


# TEMPLATE

def layer_index(rect: Rect, path: Path, owner: str) -> int:
    if rect.layer not in LAYER_STACK:
        raise TemplateError(f"{path}:{rect.line}: {owner} on unknown layer {rect.layer}")
    return LAYER_STACK.index(rect.layer)


def collect_rails(macro: Macro, path: Path) -> list[tuple[str, Rect]]:
    width = macro.size[0]
    rails = []
    for net in RAIL_NETS:
        pin = macro.pins.get(net)
        if pin is None:
            raise TemplateError(f"{path}:{macro.line}: MACRO {macro.name} has no rail pin {net}")
        if pin.use not in RAIL_USES:
            raise TemplateError(f"{path}:{pin.line}: rail pin {net} has USE {pin.use or 'unset'}, "
                                f"not POWER or GROUND")
        if not pin.rects:
            raise TemplateError(f"{path}:{pin.line}: rail pin {net} has no RECT")
        for rect in pin.rects:
            layer_index(rect, path, f"rail {net}")
            x0, _, x1, _ = rect.box
            if x0 != 0 or x1 != width:
                raise TemplateError(f"{path}:{rect.line}: {net} {rect.layer} rail spans x {x0} to {x1}, "
                                    f"not the full width 0 to {width}")
            rails.append((net, rect))
    rails.sort(key=lambda rail: (LAYER_STACK.index(rail[1].layer), rail[1].box[1],
                                 rail[1].box[3], rail[1].box[0], rail[0]))
    return rails


def pin_rects(macro: Macro, path: Path, name: str) -> dict[str, Rect]:
    pin = macro.pins.get(name)
    if pin is None:
        raise TemplateError(f"{path}:{macro.line}: MACRO {macro.name} has no pin {name}")
    if not pin.rects:
        raise TemplateError(f"{path}:{pin.line}: pin {name} has no RECT")
    by_layer = {}
    for rect in sorted(pin.rects, key=lambda rect: layer_index(rect, path, f"pin {name}")):
        if rect.layer in by_layer:
            raise TemplateError(f"{path}:{rect.line}: pin {name} has a second RECT on {rect.layer}")
        by_layer[rect.layer] = rect
    return by_layer


def pad_box(macro: Macro, path: Path) -> dict[str, Rect]:
    rects = pin_rects(macro, path, PAD_PIN)
    first = next(iter(rects.values()))
    for rect in rects.values():
        if rect.box != first.box:
            raise TemplateError(f"{path}:{rect.line}: pad box on {rect.layer} differs from "
                                f"the one on {first.layer} at line {first.line}")
    if first.box[1] != 0:
        raise TemplateError(f"{path}:{first.line}: pad pin starts at y {first.box[1]}, "
                            f"not on the bottom edge")
    return rects


def p2c_boxes(macro: Macro, path: Path) -> dict[str, Rect]:
    rects = pin_rects(macro, path, P2C_PIN)
    height = macro.size[1]
    if not any(rect.box[3] == height for rect in rects.values()):
        pin = macro.pins[P2C_PIN]
        raise TemplateError(f"{path}:{pin.line}: pin {P2C_PIN} does not reach the top edge "
                            f"at y {height}")
    return rects


def needed_space(rules: list[SpaceRule], layer: str, first, second) -> tuple[Decimal, str, Decimal, Decimal]:
    width = max(min(box[2] - box[0], box[3] - box[1]) for box in (first, second))
    run = min(first[2], second[2]) - max(first[0], second[0])
    applies = [rule for rule in rules
               if rule.wider_than is None or (width > rule.wider_than and run > rule.run_over)]
    rule = max(applies, key=lambda rule: rule.space)
    return rule.space, f"M{layer[-1]}.{rule.letter}", width, run


def check_bands(rails: list[tuple[str, Rect]], path: Path, width: Decimal, height: Decimal,
                rules: list[SpaceRule], bias_y=BIAS_Y, device_band=DEVICE_BAND) -> None:
    bottom, top = bias_y
    if not 0 <= bottom < top <= height:
        raise TemplateError(f"{path}: bias track y {bottom} to {top} does not lie inside "
                            f"the cell height 0 to {height}")
    if not 0 <= device_band[0] < device_band[1] <= bottom:
        raise TemplateError(f"{path}: device band y {device_band[0]} to {device_band[1]} "
                            f"must end at or below the bias track bottom y {bottom}")
    track = (Decimal(0), bottom, width, top)

    for layer in BIAS_LAYERS:
        below = above = False
        for net, rect in rails:
            if rect.layer != layer:
                continue
            _, y0, _, y1 = rect.box
            where = f"{path}:{rect.line}: {net} {layer} rail y {y0} to {y1}"
            if y1 <= bottom:
                gap = bottom - y1
                below = below or net in IO_NETS
            elif y0 >= top:
                gap = y0 - top
                above = above or net in CORE_NETS
            else:
                raise TemplateError(f"{where} overlaps the bias track y {bottom} to {top}")
            space, rule, wide, run = needed_space(rules, layer, rect.box, track)
            if gap < space:
                raise TemplateError(f"{where} is {gap} um from the bias track y {bottom} to {top}, "
                                    f"{layer} needs {space} um ({rule}, width {wide} um, run {run} um)")
        if not below:
            raise TemplateError(f"{path}: no iovdd or iovss rail on {layer} below the bias track")
        if not above:
            raise TemplateError(f"{path}: no vdd or vss rail on {layer} above the bias track")


def micron(value: Decimal) -> float:
    return float(value)


def box(values) -> list[float]:
    return [micron(value) for value in values]


def build_template(lef: Path, macro_name: str = MACRO, label: str | None = None,
                   pdk_root: Path | None = None) -> dict:
    lef = Path(lef)
    macro = read_macro(lef, macro_name)
    if macro.size is None:
        raise TemplateError(f"{lef}:{macro.line}: MACRO {macro_name} has no SIZE")
    width, height = macro.size

    rails = collect_rails(macro, lef)
    pad = pad_box(macro, lef)
    p2c = p2c_boxes(macro, lef)
    rules = read_spacing(kit_tech(pdk_root))
    check_bands(rails, lef, width, height, rules)
    gds = kit_gds(pdk_root)
    guard = guard_strip(lower_band(read_kit_bands(gds, GUARD_CELL, pdk_root), f"{gds} {GUARD_CELL}"),
                        width, f"{gds} {GUARD_CELL}")

    label = str(lef) if label is None else label
    return {
        "generator": (f"duneclamp.template from {label} MACRO {macro_name} and the kit GDS's "
                      f"{GUARD_CELL}; generated, do not edit"),
        "kit": KIT,
        "width": micron(width),
        "height": micron(height),
        "rails": [{"net": net, "layer": rect.layer, "box": box(rect.box)} for net, rect in rails],
        "pad": {"net": PAD_PIN, "layers": list(pad), "box": box(next(iter(pad.values())).box)},
        "p2c": {"net": PAD_PIN, "layers": list(p2c),
                "boxes": {layer: box(rect.box) for layer, rect in p2c.items()}},
        "bias": {"net": BIAS_NET, "layers": list(BIAS_LAYERS),
                 "box": [0.0, micron(BIAS_Y[0]), micron(width), micron(BIAS_Y[1])]},
        "keepout": {"side_um": micron(KEEPOUT_SIDE), "below": KEEPOUT_BELOW},
        "device_band": box((max(DEVICE_BAND[0], Decimal(str(guard["nwell"][3]))), DEVICE_BAND[1])),
        "guard": guard,
    }


# OUTPUT

# Lists of objects go one item a line and everything else stays on one line,
# so a diff of the file shows the rail that moved.
def render(template: dict) -> str:
    lines = []
    for key, value in template.items():
        name = json.dumps(key)
        if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            items = ",\n".join(f"    {json.dumps(item)}" for item in value)
            lines.append(f"  {name}: [\n{items}\n  ]")
        else:
            lines.append(f"  {name}: {json.dumps(value)}")
    return "{\n" + ",\n".join(lines) + "\n}\n"


def write_atomic(path: Path, text: str) -> None:
    try:
        files.write_text(path, text)
    except files.WriteError as error:
        raise TemplateError(str(error)) from None


# An explicit PDK root is checked even beside --lef, because it also names the
# kit. A root taken from PDK_ROOT only labels a LEF given by path.
def generate(output: Path, lef: Path | None = None, pdk_root: Path | None = None,
             macro_name: str = MACRO, kit: str | None = None, root_given: bool = False) -> dict:
    check_kit(kit)
    if lef is None or root_given:
        default = kit_lef(pdk_root)
        lef = default if lef is None else Path(lef)
    check_lef_kit(lef)
    template = build_template(lef, macro_name, lef_label(lef, pdk_root), pdk_root)
    write_atomic(output, render(template))
    return template


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duneclamp.template",
                                     description="Write the cell template from the kit's sg13g2_io LEF.")
    parser.add_argument("-o", "--output", required=True, type=Path, help="template JSON to write")
    parser.add_argument("--lef", type=Path, help=f"LEF to read (default $PDK_ROOT/{KIT_LEF})")
    parser.add_argument("--pdk-root", type=Path, help="PDK root (default from PDK_ROOT)")
    parser.add_argument("--macro", default=MACRO, help=f"macro to read (default {MACRO})")
    options = parser.parse_args(argv)

    pdk_root = options.pdk_root
    if pdk_root is None and os.environ.get("PDK_ROOT"):
        pdk_root = Path(os.environ["PDK_ROOT"])
    try:
        generate(options.output, options.lef, pdk_root, options.macro,
                 kit=os.environ.get("PDK") or None, root_given=options.pdk_root is not None)
    except TemplateError as error:
        print(f"duneclamp.template: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

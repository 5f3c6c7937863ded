"""Stick files to GDS with klayout.db and the kit's SG13_dev PCells."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from duneclamp import files, kit, metal

ROUTING = ("Metal1", "Metal2")
DBU = 0.001

# TERMINALS OF THE PCELLS WE STRAP TO
# Each terminal is the PCell's pin shape on a layer, picked by its place when
# there are two on one layer. The esd PCell draws other pins for each model,
# so its terminals are listed by model.
TERMINALS = {
    "npn13G2": {"C": ("Metal1", "top"), "B": ("Metal1", "bottom"), "E": ("Metal2", "only")},
    "rhigh": {"PLUS": ("Metal1", "bottom"), "MINUS": ("Metal1", "top")},
    "rppd": {"PLUS": ("Metal1", "bottom"), "MINUS": ("Metal1", "top")},
    "ptap1": {"TIE": ("Metal1", "only")},
    "ntap1": {"TIE": ("Metal1", "only")},
    "pmosHV": {"S": ("Metal1", "left"), "D": ("Metal1", "right"), "G": ("GatPoly", "only")},
    "esd diodevss_2kv": {"PAD": ("Metal2", "left"), "VSS": ("Metal2", "right"), "VDD": ("Metal1", "only")},
}
MODEL_TERMINALS = {"esd"}
# pmosHV draws pins on its first finger alone, so its terminals hold for one
SINGLE_FINGER = {"pmosHV"}
PIN_LAYERS = ("Metal1", "Metal2", "GatPoly")

# LAYOUT CHOICES (um)
GRID = 0.005
TAB_GAP = 0.7  # rail tab to the other net's rail, above the 0.6 wide-metal space
TAB_WIDTH = 4.0
RAIL_PLUGS = (10.0, 30.0, 50.0, 70.0)  # x centres of the via blocks that stack a rail
PLUG_WIDTH = 4.0
GATE_INSET = 0.2  # gate head to the source and drain metal, past M1.b
GATE_HEAD = 0.4   # Metal1 height of a gate head, room for one Via1 row


class StickError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path, self.line, self.message = path, line, message


# PARSED STATEMENTS
@dataclass
class Device:
    name: str
    pcell: str
    x: float
    y: float
    params: dict
    line: int
    array: str = ""
    row: int = 0
    column: int = 0


@dataclass
class Track:
    net: str
    layer: str
    y: float
    width: float
    x0: float
    x1: float
    line: int
    array: str = ""
    row: int = 0


@dataclass
class RowTrack:
    array: str
    net: str
    layer: str
    dy: float
    width: float
    line: int


@dataclass
class Strap:
    device: str
    terminal: str
    net: str
    layer: str
    dx: float
    width: float
    to: object  # a track y, or "rail"
    line: int
    top: object = None  # where a landing on a rail stops, short of the rail's top


@dataclass
class Riser:
    net: str
    layer: str
    x: float
    width: float
    start: float
    line: int
    end: object = "rail"  # a track y, or "rail"
    top: object = None


@dataclass
class Plate:
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    line: int


@dataclass
class Ring:
    net: str
    x0: float
    y0: float
    x1: float
    y1: float
    width: float
    line: int


@dataclass
class Stick:
    path: str
    cell: str = ""
    template: str = ""
    pitches: int = 1
    ports: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    rowtracks: list = field(default_factory=list)
    arrays: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    plates: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    mirror: bool = False
    lines: dict = field(default_factory=dict)


def _number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise StickError(path, line, f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        raise StickError(path, line, f"{what} '{text}' is not a number")
    return value


def _span(text, path, line, what):
    parts = text.split(":")
    if len(parts) != 2:
        raise StickError(path, line, f"{what} '{text}' must be FROM:TO")
    low, high = (_number(part, path, line, what) for part in parts)
    if low >= high:
        raise StickError(path, line, f"{what} '{text}' is empty or reversed")
    return low, high


def _options(words, path, line, allowed):
    options = {}
    for word in words:
        if "=" not in word:
            raise StickError(path, line, f"expected KEY=VALUE, found '{word}'")
        key, value = word.split("=", 1)
        if allowed is not None and key not in allowed:
            raise StickError(path, line, f"unknown option '{key}'")
        if key in options:
            raise StickError(path, line, f"option '{key}' given twice")
        options[key] = value
    return options


def _need(options, key, path, line):
    if key not in options:
        raise StickError(path, line, f"missing {key}=")
    return options.pop(key)


def _need_number(options, key, path, line):
    return _number(_need(options, key, path, line), path, line, key)


def _count(text, path, line, what):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise StickError(path, line, f"{what} '{text}' is not a whole number of at least 1")
    return int(text)


def _end(text, path, line, what):
    return text if text == "rail" else _number(text, path, line, what)


def _top(options, to, path, line):
    if "top" not in options:
        return None
    if to != "rail":
        raise StickError(path, line, "top= goes with a landing on a rail")
    return _number(options["top"], path, line, "top")


def read_lines(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}")
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise StickError(path, line, f"not UTF-8 text (byte 0x{data[error.start]:02x})") from None


def parse(path):
    path = str(path)
    stick = Stick(path=path)

    for number, raw in enumerate(read_lines(path), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, args = words[0], words[1:]

        if keyword == "cell":
            if len(args) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", args[0]):
                raise StickError(path, number, "cell takes one name")
            stick.cell = args[0]
        elif keyword == "template":
            if len(args) != 1:
                raise StickError(path, number, "template takes one path")
            stick.template = args[0]
            stick.lines["template"] = number
        elif keyword == "pitches":
            if len(args) != 1:
                raise StickError(path, number, "pitches takes one whole number")
            if "pitches" in stick.lines:
                raise StickError(path, number, "pitches given twice")
            stick.pitches = _count(args[0], path, number, "pitches")
            stick.lines["pitches"] = number
        elif keyword == "ports":
            if not args or len(set(args)) != len(args):
                raise StickError(path, number, "ports takes distinct names")
            stick.ports = args
            stick.lines["ports"] = number
        elif keyword == "net":
            if not args:
                raise StickError(path, number, "net takes one or more names")
            stick.nets += args
        elif keyword == "mirror":
            if args != ["x"]:
                raise StickError(path, number, "only 'mirror x' is known")
            stick.mirror = True
        elif keyword == "device":
            if len(args) < 2:
                raise StickError(path, number, "device takes NAME PCELL x= y= [PARAM=VALUE ...]")
            options = _options(args[2:], path, number, None)
            x = _need_number(options, "x", path, number)
            y = _need_number(options, "y", path, number)
            if any(device.name == args[0] for device in stick.devices):
                raise StickError(path, number, f"device {args[0]} defined twice")
            stick.devices.append(Device(args[0], args[1], x, y, options, number))
        elif keyword == "array":
            if len(args) < 2:
                raise StickError(path, number,
                                 "array takes NAME PCELL x= y= rows= columns= dx= dy= [PARAM=VALUE ...]")
            name, pcell = args[:2]
            options = _options(args[2:], path, number, None)
            x = _need_number(options, "x", path, number)
            y = _need_number(options, "y", path, number)
            rows = _count(_need(options, "rows", path, number), path, number, "rows")
            columns = _count(_need(options, "columns", path, number), path, number, "columns")
            dx = _need_number(options, "dx", path, number)
            dy = _need_number(options, "dy", path, number)
            if dx <= 0 or dy <= 0:
                raise StickError(path, number, "array dx and dy must be positive")
            if name in stick.arrays:
                raise StickError(path, number, f"array {name} defined twice")
            stick.arrays[name] = (rows, columns, number)
            for row in range(1, rows + 1):
                for column in range(1, columns + 1):
                    member = f"{name}_{row}_{column}"
                    if any(device.name == member for device in stick.devices):
                        raise StickError(path, number, f"device {member} defined twice")
                    stick.devices.append(Device(member, pcell, x + (column - 1) * dx, y + (row - 1) * dy,
                                                dict(options), number, name, row, column))
        elif keyword == "rowtrack":
            if len(args) < 3:
                raise StickError(path, number, "rowtrack takes ARRAY NET LAYER dy= w=")
            options = _options(args[3:], path, number, {"dy", "w"})
            dy = _need_number(options, "dy", path, number)
            width = _need_number(options, "w", path, number)
            stick.rowtracks.append(RowTrack(args[0], args[1], args[2], dy, width, number))
        elif keyword == "track":
            if len(args) < 2:
                raise StickError(path, number, "track takes NET LAYER y= w= x=FROM:TO")
            options = _options(args[2:], path, number, {"y", "w", "x"})
            y = _need_number(options, "y", path, number)
            width = _need_number(options, "w", path, number)
            x0, x1 = _span(_need(options, "x", path, number), path, number, "x")
            stick.tracks.append(Track(args[0], args[1], y, width, x0, x1, number))
        elif keyword == "strap":
            if len(args) < 3 or args[0].count(".") != 1:
                raise StickError(path, number, "strap takes DEVICE.TERMINAL NET LAYER [dx=] [w=] [to=] [top=]")
            device, terminal = args[0].split(".")
            options = _options(args[3:], path, number, {"dx", "w", "to", "top"})
            dx = _number(options.get("dx", "0"), path, number, "dx")
            width = _number(options.get("w", "0.3"), path, number, "w")
            to = options.get("to")
            if to is not None:
                to = _end(to, path, number, "to")
            top = _top(options, to, path, number)
            stick.straps.append(Strap(device, terminal, args[1], args[2], dx, width, to, number, top))
        elif keyword == "riser":
            if len(args) < 2:
                raise StickError(path, number, "riser takes NET LAYER x= w= from= [to=] [top=]")
            options = _options(args[2:], path, number, {"x", "w", "from", "to", "top"})
            x = _need_number(options, "x", path, number)
            width = _need_number(options, "w", path, number)
            start = _need_number(options, "from", path, number)
            end = _end(options.get("to", "rail"), path, number, "to")
            top = _top(options, end, path, number)
            stick.risers.append(Riser(args[0], args[1], x, width, start, number, end, top))
        elif keyword == "plate":
            if len(args) < 2:
                raise StickError(path, number, "plate takes NET LAYER x=FROM:TO y=FROM:TO")
            options = _options(args[2:], path, number, {"x", "y"})
            x0, x1 = _span(_need(options, "x", path, number), path, number, "x")
            y0, y1 = _span(_need(options, "y", path, number), path, number, "y")
            stick.plates.append(Plate(args[0], args[1], x0, y0, x1, y1, number))
        elif keyword == "nwell":
            options = _options(args, path, number, {"x", "y"})
            x0, x1 = _span(_need(options, "x", path, number), path, number, "x")
            y0, y1 = _span(_need(options, "y", path, number), path, number, "y")
            stick.wells.append((db.DBox(x0, y0, x1, y1), number))
        elif keyword == "ring":
            if len(args) < 1:
                raise StickError(path, number, "ring takes NET x=FROM:TO y=FROM:TO w=")
            options = _options(args[1:], path, number, {"x", "y", "w"})
            x0, x1 = _span(_need(options, "x", path, number), path, number, "x")
            y0, y1 = _span(_need(options, "y", path, number), path, number, "y")
            width = _need_number(options, "w", path, number)
            stick.rings.append(Ring(args[0], x0, y0, x1, y1, width, number))
        else:
            raise StickError(path, number, f"unknown statement '{keyword}'")

    for keyword in ("cell", "template", "ports"):
        if not getattr(stick, keyword):
            raise StickError(path, 0, f"no '{keyword}' statement")
    return stick


# GEOMETRY HELPERS

def grid_box(box):
    """A DBox on the database grid, rounded as Python rounds."""
    return db.Box(round(box.left / DBU), round(box.bottom / DBU), round(box.right / DBU), round(box.top / DBU))


def describe(box):
    return f"x {box.left:g}:{box.right:g} y {box.bottom:g}:{box.top:g}"


# Vn.b1 asks for the wider space once an array has more rows and more columns
# than the kit's count, so the array is laid out again at that space.
def via_cuts(x0, y0, x1, y1, rule):
    """Via squares that fit in the box with their space, centred on the 5 nm grid."""
    for space in (rule.space, rule.array_space):
        pitch = rule.size + space
        columns = math.floor((x1 - x0 + space) / pitch + 1e-9)
        rows = math.floor((y1 - y0 + space) / pitch + 1e-9)
        if rule.array_count is None or min(columns, rows) <= rule.array_count:
            break
    if columns < 1 or rows < 1:
        return []
    left = x0 + ((x1 - x0) - (columns * pitch - space)) / 2
    bottom = y0 + ((y1 - y0) - (rows * pitch - space)) / 2
    left = round(left / GRID) * GRID
    bottom = round(bottom / GRID) * GRID
    return [
        db.DBox(left + i * pitch, bottom + j * pitch, left + i * pitch + rule.size, bottom + j * pitch + rule.size)
        for i in range(columns)
        for j in range(rows)
    ]


class Builder:
    def __init__(self, stick, template):
        self.stick = stick
        self.path = stick.path
        self.template = template
        self.layers = kit.layer_map()
        self.library = kit.pcell_library()
        self.via_rules = kit.via_rules()
        self.widths = kit.metal_widths()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(stick.cell)
        self.index = {}
        self.wires = []       # (layer, box, net, line) for the short check
        self.terminals = {}   # device name to (device, {terminal: (metal, box)})
        self.outlines = []    # (box, device) of every placed PCell
        self.tracks = {}      # net to [(track, box)]
        self.rail_boxes = {}  # net to {layer: [box]}
        self.known = set(stick.ports) | set(stick.nets)
        self.plugs = [x + pitch * template["pitch"] for pitch in range(stick.pitches) for x in RAIL_PLUGS]
        keep = template["keepout"]["side_um"]
        band = template["device_band"]
        self.band = db.DBox(keep, band[0], template["width"] - keep, band[1])
        self.guard = db.DBox(*template["guard"]["metal1"])
        self.network = metal.Network(stick.cell)
        self.wire_index = {}  # (net, layer, box) to the network's wire
        self.plate_lines = set()

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.index:
            if name in self.layers:
                layer, datatype = self.layers[name][purpose]
            else:
                layer, datatype = kit.layer_number(f"{name}.{purpose}")
            self.index[key] = self.layout.layer(layer, datatype)
        return self.index[key]

    def rect(self, layer, box, net=None, line=0):
        self.top.shapes(self.layer(layer)).insert(grid_box(box))
        if net is not None:
            self.wires.append((layer, box, net, line))

    def conductor(self, layer, box, net, line, what):
        """A drawn wire that carries current along its length, for the metal network."""
        key = (net, layer, tuple(round(value, 4) for value in (box.left, box.bottom, box.right, box.top)))
        if key not in self.wire_index:
            self.wire_index[key] = self.network.wire(net, layer, box, line, what)
        return self.wire_index[key]

    def vias(self, lower, upper, box, net=None, line=0):
        """Via stack from metal `lower` to metal `upper` inside box."""
        metals = kit.METALS
        a, b = sorted((metals.index(lower), metals.index(upper)))
        counts = {}
        for level in range(a, b):
            via = kit.VIAS[level]
            rule = self.via_rules[via]
            side, end = rule.side, rule.end
            cuts = via_cuts(box.left + end, box.bottom + side, box.right - end, box.top - side, rule)
            if not cuts:
                cuts = via_cuts(box.left + side, box.bottom + end, box.right - side, box.top - end, rule)
            if not cuts:
                raise StickError(self.path, line, f"no room for {via} in {describe(box)}")
            for cut in cuts:
                self.rect(via, cut)
            counts[via] = len(cuts)
            if 0 < level - a + 1 < b - a:
                self.rect(metals[level + 1], box, net=net, line=line)
        return counts

    # CHECKS OF STICK STATEMENTS
    def check_layer(self, layer, line):
        if layer not in kit.METALS:
            raise StickError(self.path, line, f"unknown layer '{layer}'")
        if layer not in ROUTING:
            raise StickError(self.path, line, f"layer {layer}: tracks and straps are on Metal1 or Metal2 only")

    def check_net(self, net, line):
        if net not in self.known:
            raise StickError(self.path, line, f"unknown net '{net}' (not a port or a declared net)")

    # Wires may also run on the guard strip and over its NWell below the
    # device band, so that a riser can start on the strip. Devices may not.
    def check_inside(self, box, line, what, guard=True):
        band = self.band
        allowed = db.Region(grid_box(band))
        if guard:
            allowed += db.Region(grid_box(self.guard))
            allowed += db.Region(grid_box(db.DBox(band.left, self.guard.top, band.right, band.bottom)))
        if not (db.Region(grid_box(box)) - allowed).is_empty():
            raise StickError(
                self.path, line,
                f"{what} at {describe(box)} is outside the template's device band ({describe(band)})",
            )

    def check_params(self, device):
        declaration = self.library.layout().pcell_declaration(device.pcell)
        specs = {spec.name: spec for spec in declaration.get_parameters()}
        params = {}
        for key, value in device.params.items():
            spec = specs.get(key)
            if spec is None:
                raise StickError(self.path, device.line, f"{device.pcell} has no parameter '{key}'")
            if spec.type == db.PCellParameterDeclaration.TypeInt:
                if not re.fullmatch(r"[-+]?\d+", value):
                    raise StickError(self.path, device.line, f"{device.pcell} {key}={value} is not a whole number")
                number = int(value)
            elif spec.type == db.PCellParameterDeclaration.TypeDouble:
                number = _number(value, self.path, device.line, key)
            else:
                number = None
            low, high = spec.min_value, spec.max_value
            if number is not None and ((low is not None and number < low) or (high is not None and number > high)):
                raise StickError(self.path, device.line,
                                 f"{device.pcell} {key}={value} is outside the PCell's range {low} to {high}")
            params[key] = number if number is not None else int(value) if re.fullmatch(r"\d+", value) else value
        return params

    # OUTLINE
    def boundary(self):
        box = db.DBox(0, 0, self.template["width"], self.template["height"])
        self.top.shapes(self.layer("prBoundary", "boundary")).insert(grid_box(box))

    # GUARD STRIP
    # Drawn from plain layers as the kit draws its band: the ntap1 PCell adds
    # nBuLay, which breaks NBL.b against the kit's own NWell in a ring, and a
    # device label that makes the kit's LVS take the whole band for one ntap1.
    def guard_strip(self):
        guard = self.template["guard"]
        net = guard["net"]
        activ = db.DBox(*guard["activ"])
        self.top.shapes(self.layer("Activ")).insert(grid_box(activ))
        self.top.shapes(self.layer("NWell")).insert(grid_box(db.DBox(*guard["nwell"])))
        rule = kit.contact_rule()
        cuts = via_cuts(activ.left + rule.end, activ.bottom + rule.side, activ.right - rule.end, activ.top - rule.side,
                        rule)
        if not cuts:
            raise StickError(self.path, 0, f"no room for Cont in the guard strip at {describe(activ)}")
        for cut in cuts:
            self.top.shapes(self.layer("Cont")).insert(grid_box(cut))
        self.rect("Metal1", self.guard, net=net)
        self.conductor("Metal1", self.guard, net, 0, "guard strip")
        track = Track(net, "Metal1", self.guard.center().y, self.guard.height(), self.guard.left, self.guard.right, 0)
        self.tracks.setdefault(net, []).append((track, self.guard))

    def check_guard_tied(self):
        guard = self.template["guard"]
        y = self.guard.center().y
        if not any(riser.net == guard["net"] and abs(riser.start - y) < 1e-6 for riser in self.stick.risers):
            raise StickError(self.path, 0, f"no riser ties the guard strip to its rail "
                                           f"(give 'riser {guard['net']} Metal2 x=X w=W from={y:g}')")

    # RAILS FROM THE TEMPLATE
    def rails(self):
        for rail in self.template["rails"]:
            box = db.DBox(*rail["box"])
            self.rect(rail["layer"], box, net=rail["net"])
            self.rail_boxes.setdefault(rail["net"], {}).setdefault(rail["layer"], []).append(box)
        bias = self.template["bias"]
        for layer in bias["layers"]:
            box = db.DBox(*bias["box"])
            self.rect(layer, box, net="bias")
            self.rail_boxes.setdefault("bias", {}).setdefault(layer, []).append(box)

    def rail_plugs(self):
        """Via blocks wherever a rail overlaps its own net on the next layer."""
        metals = kit.METALS
        for net, by_layer in self.rail_boxes.items():
            for lower, upper in zip(metals, metals[1:]):
                for low in by_layer.get(lower, []):
                    for high in by_layer.get(upper, []):
                        y0, y1 = max(low.bottom, high.bottom), min(low.top, high.top)
                        if y1 - y0 < 1.0:
                            continue
                        for x in self.plugs:
                            self.vias(lower, upper, db.DBox(x - PLUG_WIDTH / 2, y0, x + PLUG_WIDTH / 2, y1), net=net)

    # vdd and vss swap rows between Metal3 and Metal4, so Metal4 tabs reach
    # across the gap and land on the Metal3 rail of their own net
    def rail_tabs(self):
        boxes = self.rail_boxes
        for net, other in (("vdd", "vss"), ("vss", "vdd")):
            others = boxes.get(other, {}).get("Metal4", [])
            for low in boxes.get(net, {}).get("Metal3", []):
                for high in boxes.get(net, {}).get("Metal4", []):
                    if high.top <= low.bottom:
                        top = min((b.bottom for b in others if b.bottom >= high.top), default=low.top) - TAB_GAP
                        tab, cut = (high.top - 0.5, top), (low.bottom, top)
                    elif high.bottom >= low.top:
                        bottom = max((b.top for b in others if b.top <= high.bottom), default=low.bottom) + TAB_GAP
                        tab, cut = (bottom, high.bottom + 0.5), (bottom, low.top)
                    else:
                        continue
                    if cut[1] - cut[0] < 0.5:
                        continue
                    for x in self.plugs:
                        centre = x + (PLUG_WIDTH if net == "vdd" else -PLUG_WIDTH)
                        x0, x1 = centre - TAB_WIDTH / 2, centre + TAB_WIDTH / 2
                        self.rect("Metal4", db.DBox(x0, tab[0], x1, tab[1]), net=net)
                        self.vias("Metal3", "Metal4", db.DBox(x0, cut[0], x1, cut[1]), net=net)

    # DEVICES
    def place(self, device):
        if device.pcell not in self.library.layout().pcell_names():
            raise StickError(self.path, device.line, f"unknown PCell '{device.pcell}' (not in SG13_dev)")
        params = self.check_params(device)
        cell = self.layout.create_cell(device.pcell, "SG13_dev", params)
        if cell is None:
            raise StickError(self.path, device.line, f"PCell '{device.pcell}' refused {device.params}")
        trans = db.Trans(db.Point(round(device.x / DBU), round(device.y / DBU)))
        outline = cell.dbbox().moved(device.x, device.y)
        self.check_inside(outline, device.line, f"device {device.name}", guard=False)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.outlines.append((outline, device))

        pins = {}
        for layer in PIN_LAYERS:
            region = db.Region(cell.begin_shapes_rec(self.layer(layer, "pin")))
            pins[layer] = [polygon.bbox().moved(trans.disp).to_dtype(DBU) for polygon in region.merged().each()]
        if device.pcell in SINGLE_FINGER and str(cell.pcell_parameter("ng")) != "1":
            raise StickError(self.path, device.line, f"{device.pcell} takes ng=1 only, its PCell draws the pins "
                                                     f"of the first finger alone")
        key = device.pcell
        if device.pcell in MODEL_TERMINALS:
            key = f"{device.pcell} {params.get('model', cell.pcell_parameter('model'))}"
        terminals = {}
        for name, (layer, place) in TERMINALS.get(key, {}).items():
            terminals[name] = (layer, self.pick_pin(device, pins[layer], layer, place))
        if terminals.get("G", ("",))[0] == "GatPoly":
            activ = db.Region(cell.begin_shapes_rec(self.layer("Activ"))).bbox().moved(trans.disp).to_dtype(DBU)
            terminals["G"] = ("Metal1", self.gate_head(terminals["G"][1], activ.top, device))
        self.terminals[device.name] = (device, terminals)

    def pick_pin(self, device, boxes, layer, place):
        if not boxes:
            raise StickError(self.path, device.line, f"{device.pcell} drew no {layer} pin")
        wanted = 1 if place == "only" else 2
        if len(boxes) != wanted:
            raise StickError(self.path, device.line, f"{device.pcell} drew {len(boxes)} {layer} pins, "
                                                     f"not {wanted}")
        if place in ("left", "right"):
            boxes = sorted(boxes, key=lambda box: box.center().x)
        else:
            boxes = sorted(boxes, key=lambda box: box.center().y)
        return boxes[-1 if place in ("top", "right") else 0]

    # A pmosHV gate has no contact of its own, so a contact row goes on a
    # poly head past the top end of the gate, at Cnt.e from the PCell's Activ.
    # Metal1 over it is tall enough for a Via1.
    def gate_head(self, gate, activ, device):
        rules = kit.gate_contact_rule()
        contact = kit.contact_rule()
        cut_bottom = activ + rules["cont_to_activ"]
        cut_top = cut_bottom + contact.size
        x0, x1 = gate.left + GATE_INSET, gate.right - GATE_INSET
        cuts = via_cuts(x0 + rules["poly_enclosure"], cut_bottom, x1 - rules["poly_enclosure"], cut_top, contact)
        if not cuts:
            raise StickError(self.path, device.line, f"no room for a gate contact on {device.name}")
        self.top.shapes(self.layer("GatPoly")).insert(
            grid_box(db.DBox(gate.left, activ, gate.right, cut_top + rules["poly_enclosure"])))
        for cut in cuts:
            self.top.shapes(self.layer("Cont")).insert(grid_box(cut))
        head = db.DBox(x0, cut_bottom - contact.end, x1, cut_bottom - contact.end + GATE_HEAD)
        self.top.shapes(self.layer("Metal1")).insert(grid_box(head))
        return head

    def check_overlaps(self):
        """Two device outlines may touch and never overlap."""
        outlines = sorted(self.outlines, key=lambda entry: entry[0].left)
        for i, (a, first) in enumerate(outlines):
            for b, second in outlines[i + 1:]:
                if b.left >= a.right - 1e-6:
                    break
                if a.overlaps(b) and (a & b).area() > 1e-9:
                    (early, box), (late, other) = sorted(((first, a), (second, b)),
                                                         key=lambda entry: entry[0].line)
                    raise StickError(self.path, late.line,
                                     f"device {late.name} at {describe(other)} overlaps device {early.name} "
                                     f"at {describe(box)}")

    # ROUTES
    def draw_tracks(self):
        for track in self.stick.tracks:
            self.check_net(track.net, track.line)
            self.check_layer(track.layer, track.line)
            if track.width < self.widths[track.layer]:
                raise StickError(self.path, track.line, f"track width {track.width} under the {track.layer} minimum")
            box = db.DBox(track.x0, track.y - track.width / 2, track.x1, track.y + track.width / 2)
            self.check_inside(box, track.line, "track")
            self.rect(track.layer, box, net=track.net, line=track.line)
            self.conductor(track.layer, box, track.net, track.line, "track")
            self.tracks.setdefault(track.net, []).append((track, box))

    def draw_wells(self):
        for box, line in self.stick.wells:
            self.check_inside(box, line, "nwell", guard=False)
            self.top.shapes(self.layer("NWell")).insert(grid_box(box))

    def draw_rowtracks(self):
        for rowtrack in self.stick.rowtracks:
            if rowtrack.array not in self.stick.arrays:
                raise StickError(self.path, rowtrack.line, f"unknown array '{rowtrack.array}'")
            self.check_net(rowtrack.net, rowtrack.line)
            self.check_layer(rowtrack.layer, rowtrack.line)
            if rowtrack.width < self.widths[rowtrack.layer]:
                raise StickError(self.path, rowtrack.line,
                                 f"track width {rowtrack.width} under the {rowtrack.layer} minimum")
            rows = {}
            for outline, device in self.outlines:
                if device.array == rowtrack.array:
                    rows.setdefault(device.row, []).append((outline, device))
            for row, members in sorted(rows.items()):
                y = members[0][1].y + rowtrack.dy
                x0 = min(outline.left for outline, _ in members)
                x1 = max(outline.right for outline, _ in members)
                track = Track(rowtrack.net, rowtrack.layer, y, rowtrack.width, x0, x1, rowtrack.line,
                              rowtrack.array, row)
                box = db.DBox(x0, y - rowtrack.width / 2, x1, y + rowtrack.width / 2)
                self.check_inside(box, rowtrack.line, f"row {row} track")
                self.rect(rowtrack.layer, box, net=rowtrack.net, line=rowtrack.line)
                self.conductor(rowtrack.layer, box, rowtrack.net, rowtrack.line, f"row {row} track")
                self.tracks.setdefault(rowtrack.net, []).append((track, box))

    def draw_rings(self):
        for ring in self.stick.rings:
            self.check_net(ring.net, ring.line)
            self.check_inside(db.DBox(ring.x0, ring.y0, ring.x1, ring.y1), ring.line, "ring")
            w = ring.width
            bars = [
                db.DBox(ring.x0, ring.y0, ring.x1, ring.y0 + w),
                db.DBox(ring.x0, ring.y1 - w, ring.x1, ring.y1),
                db.DBox(ring.x0, ring.y0 + w, ring.x0 + w, ring.y1 - w),
                db.DBox(ring.x1 - w, ring.y0 + w, ring.x1, ring.y1 - w),
            ]
            for bar in bars:
                cell = self.layout.create_cell("ptap1", "SG13_dev", {"w": f"{bar.width():g}u", "l": f"{bar.height():g}u"})
                trans = db.Trans(db.Point(round(bar.left / DBU), round(bar.bottom / DBU)))
                self.top.insert(db.CellInstArray(cell.cell_index(), trans))
                # the PCell pulls its Metal1 back from the ends, so the bars
                # are joined in metal here as well as in the substrate
                self.rect("Metal1", bar, net=ring.net, line=ring.line)
                self.conductor("Metal1", bar, ring.net, ring.line, "ring")
            for bar in bars[:2]:
                track = Track(ring.net, "Metal1", (bar.bottom + bar.top) / 2, w, bar.left, bar.right, ring.line)
                self.tracks.setdefault(ring.net, []).append((track, bar))

    def find_track(self, net, y, line, device=None):
        found = self.tracks.get(net, [])
        own_row = [entry for entry in found if device is not None and device.array
                   and (entry[0].array, entry[0].row) == (device.array, device.row)]
        if y is None and own_row:
            found = own_row
        elif y is not None:
            found = [entry for entry in found if abs(entry[0].y - y) < 1e-6]
        if not found:
            raise StickError(self.path, line, f"net '{net}' has no track" + (f" at y {y:g}" if y is not None else ""))
        if len(found) > 1:
            raise StickError(self.path, line, f"net '{net}' has {len(found)} tracks: give to=Y")
        return found[0]

    def rail_above(self, net, y, line, what):
        boxes = self.rail_boxes.get(net, {}).get("Metal3", [])
        if not boxes:
            raise StickError(self.path, line, f"net '{net}' has no Metal3 rail")
        above = [box for box in boxes if box.bottom > y]
        if not above:
            raise StickError(self.path, line, f"no {net} Metal3 rail above {what}")
        return min(above, key=lambda box: box.bottom)

    def landing_top(self, rail, top, line):
        """Top of a via landing on a rail, the rail's own top less 0.5 unless top= stops it lower."""
        if top is None:
            return rail.top - 0.5
        if not rail.bottom + 0.5 < top <= rail.top - 0.5 + 1e-9:
            raise StickError(self.path, line, f"top {top:g} is not inside the rail at y {rail.bottom:g}:{rail.top:g} "
                                              f"less 0.5 at each edge")
        return top

    # A plate is a wide wire outside the device band, clear of the cell's sides,
    # that takes via blocks to every Metal3 rail of its net under the rail plugs.
    def draw_plates(self):
        keep = self.template["keepout"]["side_um"]
        for plate in self.stick.plates:
            self.check_net(plate.net, plate.line)
            self.check_layer(plate.layer, plate.line)
            box = db.DBox(plate.x0, plate.y0, plate.x1, plate.y1)
            if box.left < keep - 1e-6 or box.right > self.template["width"] - keep + 1e-6 \
                    or box.bottom < 0 or box.top > self.template["height"]:
                raise StickError(self.path, plate.line, f"plate at {describe(box)} is not clear of the cell's "
                                                        f"sides by {keep:g}")
            if min(box.width(), box.height()) < self.widths[plate.layer]:
                raise StickError(self.path, plate.line, f"plate under the {plate.layer} minimum width")
            self.rect(plate.layer, box, net=plate.net, line=plate.line)
            wire = self.conductor(plate.layer, box, plate.net, plate.line, "plate")
            track = Track(plate.net, plate.layer, box.center().y, box.height(), box.left, box.right, plate.line)
            self.tracks.setdefault(plate.net, []).append((track, box))
            self.plate_lines.add(plate.line)
            landed = 0
            for rail in self.rail_boxes.get(plate.net, {}).get("Metal3", []):
                y0, y1 = max(rail.bottom + 0.5, box.bottom), min(rail.top - 0.5, box.top)
                if y1 - y0 < 1.0:
                    continue
                for x in self.plugs:
                    if box.left + PLUG_WIDTH / 2 <= x <= box.right - PLUG_WIDTH / 2:
                        block = db.DBox(x - PLUG_WIDTH / 2, y0, x + PLUG_WIDTH / 2, y1)
                        cuts = self.vias(plate.layer, "Metal3", block, net=plate.net, line=plate.line)
                        self.network.stack(self.network.point(wire, x, block.center().y),
                                           self.network.rail(plate.net), cuts, plate.line)
                        landed += 1
            if not landed:
                raise StickError(self.path, plate.line, f"plate meets no {plate.net} Metal3 rail")

    def strap_devices(self, strap):
        if "*" not in strap.device:
            if strap.device not in self.terminals:
                raise StickError(self.path, strap.line, f"unknown device '{strap.device}'")
            return [strap.device]
        pattern = re.escape(strap.device).replace(r"\*", r"\d+(?:_\d+)?")
        names = [name for name in self.terminals if re.fullmatch(pattern, name)]
        if not names:
            raise StickError(self.path, strap.line, f"no device matches '{strap.device}'")
        return names

    def draw_straps(self):
        for strap in self.stick.straps:
            self.check_net(strap.net, strap.line)
            self.check_layer(strap.layer, strap.line)
            if strap.width < self.widths[strap.layer] - 1e-9:
                raise StickError(self.path, strap.line, f"strap width {strap.width:g} under the {strap.layer} "
                                                        f"minimum of {self.widths[strap.layer]:g}")
            for name in self.strap_devices(strap):
                self.draw_strap(strap, name)

    def draw_strap(self, strap, name):
        device, terminals = self.terminals[name]
        if strap.terminal not in terminals:
            raise StickError(
                self.path, strap.line,
                f"{device.pcell} {name} has no terminal {strap.terminal} "
                f"(has {', '.join(sorted(terminals)) or 'none'})",
            )
        metal, pin = terminals[strap.terminal]
        x = (pin.left + pin.right) / 2 + strap.dx
        half = strap.width / 2
        if x - half < pin.left - 1e-6 or x + half > pin.right + 1e-6:
            raise StickError(self.path, strap.line, f"strap at dx {strap.dx:g} leaves terminal {strap.terminal}")

        if strap.to == "rail":
            rail = self.rail_above(strap.net, pin.top, strap.line, name)
            landing = db.DBox(x - half, rail.bottom + 0.5, x + half, self.landing_top(rail, strap.top, strap.line))
            end = landing
        else:
            track, end = self.find_track(strap.net, strap.to, strap.line, device)
            if end.left > x - half + 1e-6 or end.right < x + half - 1e-6:
                raise StickError(self.path, strap.line, f"strap from {name} at x {x:g} misses the {strap.net} track")
        box = db.DBox(x - half, min(pin.bottom, end.bottom), x + half, max(pin.top, end.top))
        above = strap.to == "rail" or track.line in self.plate_lines
        inside = db.DBox(box.left, box.bottom, box.right, min(box.top, self.band.top)) if above else box
        self.check_inside(inside, strap.line, "strap")
        self.rect(strap.layer, box, net=strap.net, line=strap.line)
        network = self.network
        wire = self.conductor(strap.layer, box, strap.net, strap.line, f"strap {name}.{strap.terminal}")
        middle = pin.center().y
        if metal != strap.layer:
            cuts = self.vias(metal, strap.layer, db.DBox(x - half, pin.bottom, x + half, pin.top),
                             net=strap.net, line=strap.line)
            terminal = network.new_point()
            network.stack(terminal, network.point(wire, x, middle), cuts, strap.line)
        else:
            terminal = network.point(wire, x, middle)
        network.terminal(name, strap.terminal, strap.net, terminal)
        if strap.to == "rail":
            cuts = self.vias(strap.layer, "Metal3", landing, net=strap.net, line=strap.line)
            network.stack(network.point(wire, x, landing.center().y), network.rail(strap.net), cuts, strap.line)
        elif track.layer != strap.layer:
            cuts = self.vias(strap.layer, track.layer, db.DBox(x - half, end.bottom, x + half, end.top),
                             net=strap.net, line=strap.line)
            joint = self.conductor(track.layer, end, strap.net, track.line, "track")
            network.stack(network.point(wire, x, end.center().y), network.point(joint, x, end.center().y),
                          cuts, strap.line)

    # A riser joins every track of its own net that it crosses on the other
    # routing metal, so that one riser ties the row tracks of an array.
    def draw_risers(self):
        for riser in self.stick.risers:
            self.check_net(riser.net, riser.line)
            self.check_layer(riser.layer, riser.line)
            track, start = self.find_track(riser.net, riser.start, riser.line)
            half = riser.width / 2
            x0, x1 = riser.x - half, riser.x + half
            if start.left > x0 + 1e-6 or start.right < x1 - 1e-6:
                raise StickError(self.path, riser.line, f"riser at x {riser.x:g} misses the {riser.net} track")
            if riser.end == "rail":
                rail = self.rail_above(riser.net, track.y, riser.line, f"y {track.y:g}")
                box = db.DBox(x0, start.bottom, x1, self.landing_top(rail, riser.top, riser.line))
                self.check_inside(db.DBox(x0, box.bottom, x1, self.band.top), riser.line, "riser")
            else:
                ending, end = self.find_track(riser.net, riser.end, riser.line)
                if end.left > x0 + 1e-6 or end.right < x1 - 1e-6:
                    raise StickError(self.path, riser.line, f"riser at x {riser.x:g} misses the {riser.net} "
                                                            f"track at y {riser.end:g}")
                if end.center().y <= start.center().y:
                    raise StickError(self.path, riser.line, f"riser ends at y {riser.end:g}, not above y {riser.start:g}")
                box = db.DBox(x0, start.bottom, x1, end.top)
                if ending.line in self.plate_lines:
                    self.check_inside(db.DBox(x0, box.bottom, x1, min(box.top, self.band.top)), riser.line, "riser")
                else:
                    self.check_inside(box, riser.line, "riser")
            self.rect(riser.layer, box, net=riser.net, line=riser.line)
            network = self.network
            wire = self.conductor(riser.layer, box, riser.net, riser.line, "riser")
            for other, crossed in self.tracks.get(riser.net, []):
                if other.layer == riser.layer or crossed.left > x0 + 1e-6 or crossed.right < x1 - 1e-6:
                    continue
                if crossed.bottom < box.bottom - 1e-6 or crossed.top > box.top + 1e-6:
                    continue
                cuts = self.vias(other.layer, riser.layer, db.DBox(x0, crossed.bottom, x1, crossed.top),
                                 net=riser.net, line=riser.line)
                y = crossed.center().y
                joint = self.conductor(other.layer, crossed, riser.net, other.line, "track")
                network.stack(network.point(wire, riser.x, y), network.point(joint, riser.x, y), cuts, riser.line)
            if riser.end == "rail":
                landing = db.DBox(x0, rail.bottom + 0.5, x1, box.top)
                cuts = self.vias(riser.layer, "Metal3", landing, net=riser.net, line=riser.line)
                network.stack(network.point(wire, riser.x, landing.center().y), network.rail(riser.net), cuts,
                              riser.line)

    def check_shorts(self):
        """Two nets drawn on one metal over each other stop the build."""
        by_layer = {}
        for layer, box, net, line in self.wires:
            by_layer.setdefault(layer, []).append((box, net, line))
        for layer, items in by_layer.items():
            for i, (a, net_a, line_a) in enumerate(items):
                for b, net_b, line_b in items[i + 1:]:
                    if net_a != net_b and a.touches(b):
                        raise StickError(self.path, max(line_a, line_b), f"{layer} short between {net_a} and {net_b}")

    def labels(self):
        """A label on every Metal3 piece of every port; the ring joins split rails."""
        for net in self.stick.ports:
            if net == self.template["bias"]["net"]:
                boxes = [db.DBox(*self.template["bias"]["box"])]
            else:
                boxes = self.rail_boxes.get(net, {}).get("Metal3")
            if not boxes:
                raise StickError(self.path, self.stick.lines["ports"], f"port {net} has no Metal3 rail to label")
            for box in boxes:
                # the first pitch's centre, since a joint between pitches can sit under a wide cell's centre
                middle = box.left + min(box.width(), self.template["pitch"]) / 2
                centre = db.Point(round(middle / DBU), round(box.center().y / DBU))
                self.top.shapes(self.layer("Metal3", "pin")).insert(grid_box(box))
                self.top.shapes(self.layer("Metal3", "label")).insert(db.Text(net, db.Trans(centre)))

    def build(self):
        self.boundary()
        self.guard_strip()
        self.rails()
        self.rail_plugs()
        self.rail_tabs()
        for device in self.stick.devices:
            self.place(device)
        self.check_overlaps()
        self.draw_wells()
        self.draw_tracks()
        self.draw_rowtracks()
        self.draw_rings()
        self.draw_plates()
        self.draw_straps()
        self.draw_risers()
        self.check_shorts()
        self.network.join_overlaps()
        self.check_guard_tied()
        self.labels()
        if self.stick.mirror:
            self.top.transform(db.Trans(db.Trans.M90, round(self.template["width"] / DBU), 0))
        return self.layout


def load_template(stick):
    path = Path(stick.template)
    if not path.is_absolute() and not path.is_file():
        path = Path(stick.path).parent / stick.template
    try:
        template = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StickError(stick.path, stick.lines.get("template", 0), f"template {stick.template}: {error}")
    for key in ("width", "height", "rails", "bias", "keepout", "device_band", "guard"):
        if key not in template:
            raise StickError(stick.path, stick.lines.get("template", 0), f"template {stick.template} has no '{key}'")
    return widen(template, stick.pitches)


def widen(template, pitches):
    """The template stretched to a cell of several pitches, its own width kept as 'pitch'."""
    pitch = template["width"]
    extra = (pitches - 1) * pitch

    def stretch(box):
        return [box[0], box[1], box[2] + extra, box[3]]

    wide = json.loads(json.dumps(template))
    wide["pitch"] = pitch
    wide["width"] = pitch * pitches
    for rail in wide["rails"]:
        rail["box"] = stretch(rail["box"])
    wide["bias"]["box"] = stretch(wide["bias"]["box"])
    for key in ("metal1", "activ", "nwell"):
        wide["guard"][key] = stretch(wide["guard"][key])
    return wide


def build(path):
    return builder(path).layout


def builder(path):
    """The builder after it has drawn the cell, holding the layout and the metal network."""
    stick = parse(path)
    template = load_template(stick)
    drawn = Builder(stick, template)
    drawn.build()
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.stick", description=__doc__)
    parser.add_argument("stick", help="stick file")
    parser.add_argument("-o", "--output", required=True, help="GDS to write")
    parser.add_argument("--metal", help="metal resistor network to write")
    parser.add_argument("--variant", default="high", choices=sorted(metal.VARIANTS),
                        help="the kit's interconnect values (default high, the highest resistance)")
    args = parser.parse_args(argv)
    try:
        drawn = builder(args.stick)
        if args.metal:
            metal.write(drawn.network, args.metal, args.variant, where=args.stick)
        with files.replacing(args.output) as temporary:
            drawn.layout.write(temporary)
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except (kit.KitError, files.WriteError, metal.MetalError) as error:
        print(f"error: {args.stick}:0: {error}", file=sys.stderr)
        return 1
    print(f"{args.stick}: wrote {args.output}" + (f" and {args.metal}" if args.metal else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

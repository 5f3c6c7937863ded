"""Stick files to GDS with klayout.db and the kit's SG13_dev PCells."""

import argparse
import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from duneclamp import kit

ROUTING = ("Metal1", "Metal2")
DBU = 0.001

# TERMINALS OF THE PCELLS WE STRAP TO
# Each terminal is the PCell's pin shape on a layer, picked by its place when
# there are two on one layer.
TERMINALS = {
    "npn13G2": {"C": ("Metal1", "top"), "B": ("Metal1", "bottom"), "E": ("Metal2", "only")},
    "rhigh": {"PLUS": ("Metal1", "bottom"), "MINUS": ("Metal1", "top")},
    "rppd": {"PLUS": ("Metal1", "bottom"), "MINUS": ("Metal1", "top")},
    "ptap1": {"TIE": ("Metal1", "only")},
}

# RULES USED BY THE GENERATOR (um)
WIDTH = {"Metal1": 0.16, "Metal2": 0.2}
VIA = {  # size, space in arrays, enclosure on every side, enclosure on two opposite sides
    "Via1": (0.19, 0.29, 0.01, 0.05),
    "Via2": (0.19, 0.29, 0.01, 0.05),
    "Via3": (0.19, 0.29, 0.01, 0.05),
    "Via4": (0.19, 0.29, 0.01, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}
TAB_GAP = 0.7  # rail tab to the other net's rail, above the 0.6 wide-metal space
TAB_WIDTH = 4.0
RAIL_PLUGS = (10.0, 30.0, 50.0, 70.0)  # x centres of the via blocks that stack a rail
PLUG_WIDTH = 4.0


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


@dataclass
class Track:
    net: str
    layer: str
    y: float
    width: float
    x0: float
    x1: float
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


@dataclass
class Riser:
    net: str
    layer: str
    x: float
    width: float
    start: float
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
    ports: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    risers: list = field(default_factory=list)
    rings: list = field(default_factory=list)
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


def parse(path):
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}")
    stick = Stick(path=path)

    for number, raw in enumerate(text.splitlines(), 1):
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
                raise StickError(path, number, "strap takes DEVICE.TERMINAL NET LAYER [dx=] [w=] [to=]")
            device, terminal = args[0].split(".")
            options = _options(args[3:], path, number, {"dx", "w", "to"})
            dx = _number(options.get("dx", "0"), path, number, "dx")
            width = _number(options.get("w", "0.3"), path, number, "w")
            to = options.get("to")
            if to not in (None, "rail"):
                to = _number(to, path, number, "to")
            stick.straps.append(Strap(device, terminal, args[1], args[2], dx, width, to, number))
        elif keyword == "riser":
            if len(args) < 2:
                raise StickError(path, number, "riser takes NET LAYER x= w= from=")
            options = _options(args[2:], path, number, {"x", "w", "from"})
            x = _need_number(options, "x", path, number)
            width = _need_number(options, "w", path, number)
            start = _need_number(options, "from", path, number)
            stick.risers.append(Riser(args[0], args[1], x, width, start, number))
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
def _box(x0, y0, x1, y1):
    import klayout.db as db

    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


def _via_array(x0, y0, x1, y1, via):
    """Via squares that fit in the box with their space, centred."""
    size, space, _, _ = VIA[via]
    pitch = size + space
    columns = int((x1 - x0 + space) // pitch + 1e-9)
    rows = int((y1 - y0 + space) // pitch + 1e-9)
    if columns < 1 or rows < 1:
        return []
    left = x0 + ((x1 - x0) - (columns * pitch - space)) / 2
    bottom = y0 + ((y1 - y0) - (rows * pitch - space)) / 2
    # snap to the 5 nm grid
    left = round(left / 0.005) * 0.005
    bottom = round(bottom / 0.005) * 0.005
    return [
        (left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
        for i in range(columns)
        for j in range(rows)
    ]


class Builder:
    def __init__(self, stick, template):
        import klayout.db as db

        self.db = db
        self.stick = stick
        self.template = template
        self.layers = kit.layer_map()
        self.library = kit.pcell_library()
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(stick.cell)
        self.index = {}
        self.wires = []  # (layer, box, net, line) for the short check
        self.terminals = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.index:
            layer, datatype = self.layers[name][purpose]
            self.index[key] = self.layout.layer(layer, datatype)
        return self.index[key]

    def rect(self, layer, x0, y0, x1, y1, net=None, line=0):
        self.top.shapes(self.layer(layer)).insert(_box(x0, y0, x1, y1))
        if net is not None:
            self.wires.append((layer, (x0, y0, x1, y1), net, line))

    def vias(self, lower, upper, box, net=None, line=0):
        """Via stack from metal `lower` to metal `upper` inside box."""
        metals = kit.METALS
        a, b = sorted((metals.index(lower), metals.index(upper)))
        x0, y0, x1, y1 = box
        for level in range(a, b):
            via = kit.VIAS[level]
            _, _, side, end = VIA[via]
            cuts = _via_array(x0 + end, y0 + side, x1 - end, y1 - side, via)
            if not cuts:
                cuts = _via_array(x0 + side, y0 + end, x1 - side, y1 - end, via)
            if not cuts:
                raise StickError(self.stick.path, line, f"no room for {via} in {box}")
            for cut in cuts:
                self.rect(via, *cut)
            if 0 < level - a + 1 < b - a:
                self.rect(metals[level + 1], *box, net=net, line=line)

    # DEVICES
    def place(self, device):
        path = self.stick.path
        if device.pcell not in self.library.layout().pcell_names():
            raise StickError(path, device.line, f"unknown PCell '{device.pcell}' (not in SG13_dev)")
        params = {}
        for key, value in device.params.items():
            params[key] = int(value) if re.fullmatch(r"\d+", value) else value
        cell = self.layout.create_cell(device.pcell, "SG13_dev", params)
        if cell is None:
            raise StickError(path, device.line, f"PCell '{device.pcell}' refused {device.params}")
        trans = self.db.Trans(self.db.Point(round(device.x / DBU), round(device.y / DBU)))
        self.top.insert(self.db.CellInstArray(cell.cell_index(), trans))

        pins = {}
        for metal in ROUTING:
            region = self.db.Region(cell.begin_shapes_rec(self.layer(metal, "pin")))
            boxes = sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda b: b.center().y)
            pins[metal] = [b.moved(trans.disp) for b in boxes]
        terminals = {}
        for name, (metal, place) in TERMINALS.get(device.pcell, {}).items():
            boxes = pins[metal]
            if not boxes:
                raise StickError(path, device.line, f"{device.pcell} drew no {metal} pin")
            pick = {"top": -1, "bottom": 0, "only": 0}[place]
            if place == "only" and len(boxes) != 1:
                raise StickError(path, device.line, f"{device.pcell} drew {len(boxes)} {metal} pins")
            box = boxes[pick]
            terminals[name] = (metal, (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
        self.terminals[device.name] = (device, terminals)
        return cell

    # RAILS FROM THE TEMPLATE
    def rails(self):
        boxes = {}
        for rail in self.template["rails"]:
            self.rect(rail["layer"], *rail["box"], net=rail["net"])
            boxes.setdefault(rail["net"], {}).setdefault(rail["layer"], []).append(rail["box"])
        bias = self.template["bias"]
        for layer in bias["layers"]:
            self.rect(layer, *bias["box"], net="bias")
            boxes.setdefault("bias", {}).setdefault(layer, []).append(bias["box"])
        self.rail_boxes = boxes

        # stack every rail: via blocks where one layer overlaps the next
        metals = kit.METALS
        for net, by_layer in boxes.items():
            for lower, upper in zip(metals, metals[1:]):
                for a in by_layer.get(lower, []):
                    for b in by_layer.get(upper, []):
                        y0, y1 = max(a[1], b[1]), min(a[3], b[3])
                        if y1 - y0 < 1.0:
                            continue
                        for x in RAIL_PLUGS:
                            plug = (x - PLUG_WIDTH / 2, y0, x + PLUG_WIDTH / 2, y1)
                            self.vias(lower, upper, plug, net=net)

        # vdd and vss swap rows between Metal3 and Metal4, so Metal4 tabs reach
        # across the gap and land on the Metal3 rail of their own net
        for net, other in (("vdd", "vss"), ("vss", "vdd")):
            others = boxes.get(other, {}).get("Metal4", [])
            for low in boxes.get(net, {}).get("Metal3", []):
                for high in boxes.get(net, {}).get("Metal4", []):
                    if high[3] <= low[1]:
                        top = min((b[1] for b in others if b[1] >= high[3]), default=low[3]) - TAB_GAP
                        tab, cut = (high[3] - 0.5, top), (low[1], top)
                    elif high[1] >= low[3]:
                        bottom = max((b[3] for b in others if b[3] <= high[1]), default=low[1]) + TAB_GAP
                        tab, cut = (bottom, high[1] + 0.5), (bottom, low[3])
                    else:
                        continue
                    if cut[1] - cut[0] < 0.5:
                        continue
                    for x in RAIL_PLUGS:
                        centre = x + (PLUG_WIDTH if net == "vdd" else -PLUG_WIDTH)
                        x0, x1 = centre - TAB_WIDTH / 2, centre + TAB_WIDTH / 2
                        self.rect("Metal4", x0, tab[0], x1, tab[1], net=net)
                        self.vias("Metal3", "Metal4", (x0, cut[0], x1, cut[1]), net=net)

    # ROUTES
    def route(self):
        stick, path = self.stick, self.stick.path
        known = set(stick.ports) | set(stick.nets)
        band = self.template["device_band"]
        keep = self.template["keepout"]["side_um"]
        width = self.template["width"]
        metals = set(kit.METALS)

        def check_layer(layer, line):
            if layer not in metals:
                raise StickError(path, line, f"unknown layer '{layer}'")
            if layer not in ROUTING:
                raise StickError(path, line, f"layer {layer}: tracks and straps are on Metal1 or Metal2 only")

        def check_net(net, line):
            if net not in known:
                raise StickError(path, line, f"unknown net '{net}' (not a port or a declared net)")

        def check_inside(x0, y0, x1, y1, line, what):
            if x0 < keep or x1 > width - keep or y0 < band[0] or y1 > band[1]:
                raise StickError(
                    path, line,
                    f"{what} at x {x0:g}:{x1:g} y {y0:g}:{y1:g} is outside the template's device band "
                    f"(x {keep:g}:{width - keep:g}, y {band[0]:g}:{band[1]:g})",
                )

        tracks = {}
        for track in stick.tracks:
            check_net(track.net, track.line)
            check_layer(track.layer, track.line)
            if track.width < WIDTH[track.layer]:
                raise StickError(path, track.line, f"track width {track.width} under the {track.layer} minimum")
            box = (track.x0, track.y - track.width / 2, track.x1, track.y + track.width / 2)
            check_inside(*box, track.line, "track")
            self.rect(track.layer, *box, net=track.net, line=track.line)
            tracks.setdefault(track.net, []).append((track, box))

        for ring in stick.rings:
            check_net(ring.net, ring.line)
            check_inside(ring.x0, ring.y0, ring.x1, ring.y1, ring.line, "ring")
            w = ring.width
            bars = [
                (ring.x0, ring.y0, ring.x1, ring.y0 + w),
                (ring.x0, ring.y1 - w, ring.x1, ring.y1),
                (ring.x0, ring.y0 + w, ring.x0 + w, ring.y1 - w),
                (ring.x1 - w, ring.y0 + w, ring.x1, ring.y1 - w),
            ]
            for x0, y0, x1, y1 in bars:
                cell = self.layout.create_cell("ptap1", "SG13_dev", {"w": f"{x1 - x0:g}u", "l": f"{y1 - y0:g}u"})
                trans = self.db.Trans(self.db.Point(round(x0 / DBU), round(y0 / DBU)))
                self.top.insert(self.db.CellInstArray(cell.cell_index(), trans))
                # the PCell pulls its Metal1 back from the ends, so the bars
                # are joined in metal here as well as in the substrate
                self.rect("Metal1", x0, y0, x1, y1, net=ring.net, line=ring.line)
            for x0, y0, x1, y1 in bars[:2]:
                fake = Track(ring.net, "Metal1", (y0 + y1) / 2, w, x0, x1, ring.line)
                tracks.setdefault(ring.net, []).append((fake, (x0, y0, x1, y1)))

        def find_track(net, y, line):
            found = tracks.get(net, [])
            if y is not None:
                found = [t for t in found if abs(t[0].y - y) < 1e-6]
            if not found:
                raise StickError(path, line, f"net '{net}' has no track" + (f" at y {y:g}" if y is not None else ""))
            if len(found) > 1:
                raise StickError(path, line, f"net '{net}' has {len(found)} tracks: give to=Y")
            return found[0]

        def rail_box(net, line):
            boxes = self.rail_boxes.get(net, {}).get("Metal3", [])
            if not boxes:
                raise StickError(path, line, f"net '{net}' has no Metal3 rail")
            return boxes

        for strap in stick.straps:
            if strap.device not in self.terminals:
                raise StickError(path, strap.line, f"unknown device '{strap.device}'")
            device, terminals = self.terminals[strap.device]
            if strap.terminal not in terminals:
                raise StickError(
                    path, strap.line,
                    f"{device.pcell} {strap.device} has no terminal {strap.terminal} "
                    f"(has {', '.join(sorted(terminals)) or 'none'})",
                )
            check_net(strap.net, strap.line)
            check_layer(strap.layer, strap.line)
            metal, (tx0, ty0, tx1, ty1) = terminals[strap.terminal]
            x = (tx0 + tx1) / 2 + strap.dx
            half = strap.width / 2
            if x - half < tx0 - 1e-6 or x + half > tx1 + 1e-6:
                raise StickError(path, strap.line, f"strap at dx {strap.dx:g} leaves terminal {strap.terminal}")

            spans = [ty0, ty1]
            if strap.to == "rail":
                above = [b for b in rail_box(strap.net, strap.line) if b[1] > ty1]
                if not above:
                    raise StickError(path, strap.line, f"no {strap.net} Metal3 rail above {strap.device}")
                target = min(above, key=lambda b: b[1])
                landing = (target[1] + 0.5, target[3] - 0.5)
                spans += landing
            else:
                track, tbox = find_track(strap.net, strap.to, strap.line)
                if tbox[0] > x - half + 1e-6 or tbox[2] < x + half - 1e-6:
                    raise StickError(path, strap.line, f"strap at x {x:g} misses the {strap.net} track")
                spans += [tbox[1], tbox[3]]
            box = (x - half, min(spans), x + half, max(spans))
            check_inside(box[0], box[1], box[2], min(box[3], band[1]) if strap.to == "rail" else box[3],
                         strap.line, "strap")
            self.rect(strap.layer, *box, net=strap.net, line=strap.line)
            if metal != strap.layer:
                self.vias(metal, strap.layer, (x - half, ty0, x + half, ty1), net=strap.net, line=strap.line)
            if strap.to == "rail":
                self.vias(strap.layer, "Metal3", (box[0], landing[0], box[2], landing[1]),
                          net=strap.net, line=strap.line)
            elif track.layer != strap.layer:
                self.vias(strap.layer, track.layer, (x - half, tbox[1], x + half, tbox[3]),
                          net=strap.net, line=strap.line)

        for riser in stick.risers:
            check_net(riser.net, riser.line)
            check_layer(riser.layer, riser.line)
            track, tbox = find_track(riser.net, riser.start, riser.line)
            half = riser.width / 2
            if tbox[0] > riser.x - half + 1e-6 or tbox[2] < riser.x + half - 1e-6:
                raise StickError(path, riser.line, f"riser at x {riser.x:g} misses the {riser.net} track")
            boxes = [b for b in rail_box(riser.net, riser.line) if b[1] > track.y]
            if not boxes:
                raise StickError(path, riser.line, f"no {riser.net} Metal3 rail above y {track.y:g}")
            target = min(boxes, key=lambda b: b[1])
            box = (riser.x - half, tbox[1], riser.x + half, target[3] - 0.5)
            check_inside(box[0], box[1], box[2], self.template["device_band"][1], riser.line, "riser")
            self.rect(riser.layer, *box, net=riser.net, line=riser.line)
            if track.layer != riser.layer:
                self.vias(track.layer, riser.layer, (box[0], tbox[1], box[2], tbox[3]), net=riser.net, line=riser.line)
            self.vias(riser.layer, "Metal3", (box[0], target[1] + 0.5, box[2], target[3] - 0.5),
                      net=riser.net, line=riser.line)

    def check_shorts(self):
        """Two nets drawn on one metal over each other stop the build."""
        by_layer = {}
        for layer, box, net, line in self.wires:
            by_layer.setdefault(layer, []).append((box, net, line))
        for layer, items in by_layer.items():
            for i, (a, net_a, line_a) in enumerate(items):
                for b, net_b, line_b in items[i + 1:]:
                    if net_a == net_b:
                        continue
                    if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                        line = max(line_a, line_b)
                        raise StickError(self.stick.path, line,
                                         f"{layer} short between {net_a} and {net_b}")

    def labels(self):
        """A label on every Metal3 piece of every port; the ring joins split rails."""
        for net in self.stick.ports:
            if net == self.template["bias"]["net"]:
                boxes = [self.template["bias"]["box"]]
            else:
                boxes = self.rail_boxes.get(net, {}).get("Metal3")
            if not boxes:
                raise StickError(self.stick.path, self.stick.lines["ports"], f"port {net} has no Metal3 rail to label")
            for box in boxes:
                x = (box[0] + box[2]) / 2
                y = (box[1] + box[3]) / 2
                self.top.shapes(self.layer("Metal3", "pin")).insert(_box(*box))
                text = self.db.Text(net, self.db.Trans(self.db.Point(round(x / DBU), round(y / DBU))))
                self.top.shapes(self.layer("Metal3", "label")).insert(text)

    def build(self):
        self.rails()
        for device in self.stick.devices:
            self.place(device)
        self.route()
        self.check_shorts()
        self.labels()
        if self.stick.mirror:
            self._mirror()
        return self.layout

    def _mirror(self):
        width = round(self.template["width"] / DBU)
        flip = self.db.Trans(self.db.Trans.M90, width, 0)
        self.top.transform(flip)


def load_template(stick):
    path = Path(stick.template)
    if not path.is_absolute() and not path.is_file():
        path = Path(stick.path).parent / stick.template
    try:
        template = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise StickError(stick.path, stick.lines.get("template", 0), f"template {stick.template}: {error}")
    for key in ("width", "height", "rails", "bias", "keepout", "device_band"):
        if key not in template:
            raise StickError(stick.path, stick.lines.get("template", 0), f"template {stick.template} has no '{key}'")
    return template


def build(path):
    stick = parse(path)
    template = load_template(stick)
    return Builder(stick, template).build()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.stick", description=__doc__)
    parser.add_argument("stick", help="stick file")
    parser.add_argument("-o", "--output", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout = build(args.stick)
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except kit.KitError as error:
        print(f"error: {args.stick}:0: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=output.parent)
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, output)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    print(f"{args.stick}: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

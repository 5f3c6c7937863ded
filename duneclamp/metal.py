"""Series metal resistance of a stick cell, as a resistor network between named points."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from duneclamp import files, kit

GENERATOR = "python -m duneclamp.stick"

# KIT VALUES
# Magic's extraction rules for the kit hold the sheet resistance of every
# metal (mOhm per square) and the resistance of one cut of every via (mOhm),
# for the typical section and the high and low interconnect corners.
EXTRACT_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
VARIANTS = {"typ": "()", "high": "(hrhc)", "low": "(lrlc)"}
MAGIC_METALS = {f"metal{index + 1}": name for index, name in enumerate(kit.METALS[:5])}
MAGIC_VIAS = {f"via{index + 1}": name for index, name in enumerate(kit.VIAS[:4])}


class MetalError(Exception):
    pass


def extract_tech(path=None):
    return kit.kit_root() / EXTRACT_TECH if path is None else Path(path)


def sheet_values(variant="high", path=None):
    """Ohm per square of Metal1 to Metal5 and ohm per cut of Via1 to Via4, in one variant of the kit's rules."""
    if variant not in VARIANTS:
        raise MetalError(f"unknown variant '{variant}' (have {', '.join(VARIANTS)})")
    path = extract_tech(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MetalError(f"{path}: cannot read the extraction rules ({error})") from None

    wanted = VARIANTS[variant]
    values = {}
    inside = False
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] == "variants":
            inside = wanted in "".join(words[1:]).split(",")
            continue
        if words[0] in ("end", "style"):
            inside = False
            continue
        if not inside or words[0] not in ("resist", "contact"):
            continue
        if words[0] == "resist":
            match = re.fullmatch(r"\(allm(\d)\)/metal\1", words[1]) if len(words) > 1 else None
            key = f"metal{match.group(1)}" if match else None
            names = MAGIC_METALS
        else:
            key = words[1] if len(words) > 1 else None
            names = MAGIC_VIAS
        if key not in names:
            continue
        if len(words) != 3:
            raise MetalError(f"{path}:{number}: cannot read '{raw.strip()}'")
        try:
            milliohms = float(words[2])
        except ValueError:
            raise MetalError(f"{path}:{number}: cannot read the value in '{raw.strip()}'") from None
        if not milliohms > 0:
            raise MetalError(f"{path}:{number}: {key} of {milliohms:g} mOhm is not positive")
        if names[key] in values:
            raise MetalError(f"{path}:{number}: {key} given twice in variant {variant}")
        values[names[key]] = milliohms / 1000

    missing = [name for name in [*MAGIC_METALS.values(), *MAGIC_VIAS.values()] if name not in values]
    if missing:
        raise MetalError(f"{path}: variant {variant} ({wanted}) has no value for {', '.join(missing)}")
    return values


# NETWORK
@dataclass
class Wire:
    net: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    line: int
    what: str

    @property
    def axis(self):
        return "x" if self.x1 - self.x0 >= self.y1 - self.y0 else "y"

    @property
    def width(self):
        return self.y1 - self.y0 if self.axis == "x" else self.x1 - self.x0

    def along(self, x, y):
        return x if self.axis == "x" else y


@dataclass
class Stack:
    """Via cuts in series between two points, counted level by level."""
    cuts: dict
    line: int

    def ohms(self, values):
        return sum(values[via] / count for via, count in self.cuts.items())


@dataclass
class Network:
    cell: str
    wires: list = field(default_factory=list)
    points: dict = field(default_factory=dict)     # (wire, position) to point
    parent: list = field(default_factory=list)     # union-find over points
    stacks: list = field(default_factory=list)     # (point, point, Stack)
    rails: dict = field(default_factory=dict)      # net to its rail point
    terminals: list = field(default_factory=list)  # (device, terminal, net, point)
    dropped: set = field(default_factory=set)      # wires merged into another

    def new_point(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def find(self, point):
        while self.parent[point] != point:
            self.parent[point] = self.parent[self.parent[point]]
            point = self.parent[point]
        return point

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def wire(self, net, layer, box, line, what):
        self.wires.append(Wire(net, layer, box.left, box.bottom, box.right, box.top, line, what))
        return len(self.wires) - 1

    def point(self, wire, x, y):
        position = round(self.wires[wire].along(x, y), 4)
        key = (wire, position)
        if key not in self.points:
            self.points[key] = self.new_point()
        return self.points[key]

    def rail(self, net):
        if net not in self.rails:
            self.rails[net] = self.new_point()
        return self.rails[net]

    def stack(self, first, second, cuts, line):
        self.stacks.append((first, second, Stack(dict(cuts), line)))

    def terminal(self, device, terminal, net, point):
        self.terminals.append((device, terminal, net, point))

    def merge_collinear(self):
        """Wires of one net, layer and cross-section whose spans overlap or touch become one wire."""
        def section(wire):
            if wire.axis == "x":
                return (wire.net, wire.layer, "x", round(wire.y0, 4), round(wire.y1, 4))
            return (wire.net, wire.layer, "y", round(wire.x0, 4), round(wire.x1, 4))

        alias = list(range(len(self.wires)))
        groups = {}
        for index, wire in enumerate(self.wires):
            groups.setdefault(section(wire), []).append(index)
        for members in groups.values():
            if len(members) < 2:
                continue
            axis = self.wires[members[0]].axis
            span = (lambda w: (w.x0, w.x1)) if axis == "x" else (lambda w: (w.y0, w.y1))
            members.sort(key=lambda index: span(self.wires[index])[0])
            keep = members[0]
            for index in members[1:]:
                low, high = span(self.wires[index])
                kept = self.wires[keep]
                if low <= span(kept)[1] + 1e-6:
                    if axis == "x":
                        kept.x1 = max(kept.x1, high)
                    else:
                        kept.y1 = max(kept.y1, high)
                    alias[index] = keep
                else:
                    keep = index

        moved = {}
        for (wire, position), point in self.points.items():
            key = (alias[wire], position)
            if key in moved:
                self.join(moved[key], point)
            else:
                moved[key] = point
        self.points = moved
        self.dropped = {index for index, target in enumerate(alias) if target != index}

    def join_overlaps(self):
        """Wires of one net on one layer that overlap are one piece of metal."""
        self.merge_collinear()
        groups = {}
        for index, wire in enumerate(self.wires):
            if index not in self.dropped:
                groups.setdefault((wire.net, wire.layer), []).append(index)
        for members in groups.values():
            members.sort(key=lambda index: self.wires[index].x0)
            for position, i in enumerate(members):
                a = self.wires[i]
                for j in members[position + 1:]:
                    b = self.wires[j]
                    if b.x0 > a.x1 + 1e-6:
                        break
                    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
                    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                    if x1 < x0 - 1e-6 or y1 < y0 - 1e-6:
                        continue
                    x, y = (x0 + x1) / 2, (y0 + y1) / 2
                    self.join(self.point(i, *self.entry(a, x, y, y0, y1, x0, x1)),
                              self.point(j, *self.entry(b, x, y, y0, y1, x0, x1)))

    @staticmethod
    def entry(wire, x, y, y0, y1, x0, x1):
        """Where current enters a wire that ends inside a wider one: at the edge it crosses."""
        if wire.axis == "y":
            if wire.y0 < y0 - 1e-6 and wire.y1 <= y1 + 1e-6:
                y = y0
            elif wire.y1 > y1 + 1e-6 and wire.y0 >= y0 - 1e-6:
                y = y1
        else:
            if wire.x0 < x0 - 1e-6 and wire.x1 <= x1 + 1e-6:
                x = x0
            elif wire.x1 > x1 + 1e-6 and wire.x0 >= x0 - 1e-6:
                x = x1
        return x, y

    def resistors(self, values):
        """(first point, second point, ohms, what) of every wire segment and via stack."""
        found = []
        for index, wire in enumerate(self.wires):
            if index in self.dropped:
                continue
            if wire.layer not in values:
                raise MetalError(f"no sheet resistance for {wire.layer}")
            positions = sorted(position for (owner, position) in self.points if owner == index)
            for low, high in zip(positions, positions[1:]):
                squares = (high - low) / wire.width
                ohms = squares * values[wire.layer]
                found.append((self.points[(index, low)], self.points[(index, high)], ohms,
                              f"{wire.what} {wire.layer} {high - low:.3f}/{wire.width:g} um line {wire.line}"))
        for first, second, stack in self.stacks:
            cuts = " ".join(f"{count} {via}" for via, count in stack.cuts.items())
            found.append((first, second, stack.ohms(values), f"via stack {cuts} line {stack.line}"))
        return found


# WRITING
def node_names(network):
    """Rails keep their net's name, terminals are NET.DEVICE.TERMINAL and other points NET.mN."""
    names = {}
    for net, point in network.rails.items():
        names[network.find(point)] = net
    for device, terminal, net, point in network.terminals:
        names.setdefault(network.find(point), f"{net}.{device}.{terminal}".lower())
    nets = {}
    for (wire, _), point in network.points.items():
        nets.setdefault(network.find(point), network.wires[wire].net)
    counts = {}
    for point in sorted(nets):
        if point not in names:
            net = nets[point]
            counts[net] = counts.get(net, 0) + 1
            names[point] = f"{net}.m{counts[net]}"
    return names


def spice_text(network, values, variant, where):
    names = node_names(network)
    lines = [
        f"* {network.cell}, series metal resistance of straps, tracks, risers and via stacks,",
        f"* generated by {GENERATOR} from {where} with the '{variant}' values of the kit's",
        f"* {EXTRACT_TECH}; do not edit",
        "* " + " ".join(f"{name}={value:g}" for name, value in values.items()),
        "* rails are ideal nodes with the port's name",
    ]
    for device, terminal, net, point in network.terminals:
        lines.append(f"*@ terminal {device} {terminal} {names[network.find(point)]}")
    count = 0
    for first, second, ohms, what in network.resistors(values):
        a, b = names[network.find(first)], names[network.find(second)]
        if a == b or ohms <= 0:
            continue
        count += 1
        lines.append(f"Rm{count} {a} {b} {ohms:.6g} $ {what}")
    return "\n".join(lines) + "\n"


def write(network, path, variant="high", where="", kit_rules=None):
    values = sheet_values(variant, kit_rules)
    files.write_text(path, spice_text(network, values, variant, where))


# READING
@dataclass
class Read:
    terminals: dict   # (device, terminal) to node
    resistors: list   # (name, node, node, ohms)

    @property
    def rails(self):
        """Nets whose rail is in the network, a node named as the net alone."""
        return sorted({node for _, a, b, _ in self.resistors for node in (a, b) if "." not in node})


def read(path):
    """The terminals and resistors of a network file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MetalError(f"{path}: cannot read the metal network ({error})") from None
    terminals, resistors = {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*@ terminal"):
            words = line.split()
            if len(words) != 5:
                raise MetalError(f"{path}:{number}: cannot read '{line}'")
            terminals[(words[2], words[3])] = words[4]
            continue
        if line.startswith("*"):
            continue
        words = line.split("$", 1)[0].split()
        if len(words) != 4 or not words[0].lower().startswith("r"):
            raise MetalError(f"{path}:{number}: cannot read '{line}'")
        try:
            ohms = float(words[3])
        except ValueError:
            raise MetalError(f"{path}:{number}: cannot read the value in '{line}'") from None
        resistors.append((words[0], words[1], words[2], ohms))
    if not resistors:
        raise MetalError(f"{path}: no resistor")
    return Read(terminals, resistors)


# PATH RESISTANCE
def path_resistance(network, rail, nodes, limit=None):
    """Mean and largest voltage of the nodes over the rail when 1 A is shared equally among them.

    The mean is the array's path resistance in ohms as its devices see it when
    they carry equal currents. The solve is by conjugate gradients, bounded by
    an iteration count, and one that has not settled within it fails."""
    nodes = sorted(set(nodes))
    if not nodes:
        raise MetalError("no terminal to measure")
    if rail in nodes:
        raise MetalError(f"the rail {rail} is one of the terminals")

    conductance = {}
    for name, a, b, ohms in network.resistors:
        if a == b:
            continue
        if not ohms > 0:
            raise MetalError(f"{name} has {ohms:g} ohm")
        key = (a, b) if a < b else (b, a)
        conductance[key] = conductance.get(key, 0.0) + 1 / ohms
    touched = {node for pair in conductance for node in pair}
    if rail not in touched:
        raise MetalError(f"no resistor reaches the rail {rail}")
    missing = [node for node in nodes if node not in touched]
    if missing:
        raise MetalError(f"no resistor reaches {missing[0]}")

    # ONE PIECE OF METAL
    # Nodes that no path joins to the rail would leave the system singular.
    neighbours = {}
    for a, b in conductance:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, frontier = {rail}, [rail]
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    stranded = [node for node in nodes if node not in reached]
    if stranded:
        raise MetalError(f"{stranded[0]} has no path to the rail {rail}")

    names = sorted(reached - {rail})
    index = {name: position for position, name in enumerate(names)}
    size = len(names)
    diagonal = [0.0] * size
    links = [[] for _ in range(size)]
    for (a, b), g in conductance.items():
        if a not in reached:
            continue
        for here, there in ((a, b), (b, a)):
            if here == rail:
                continue
            diagonal[index[here]] += g
            if there != rail:
                links[index[here]].append((index[there], g))

    def apply(vector):
        return [diagonal[i] * vector[i] - sum(g * vector[j] for j, g in links[i]) for i in range(size)]

    # JACOBI-PRECONDITIONED CONJUGATE GRADIENTS
    b = [0.0] * size
    for node in nodes:
        b[index[node]] = 1.0 / len(nodes)
    x = [0.0] * size
    r = list(b)
    z = [r[i] / diagonal[i] for i in range(size)]
    p = list(z)
    rz = sum(r[i] * z[i] for i in range(size))
    limit = 20 * size if limit is None else limit
    if limit < 1:
        raise MetalError(f"an iteration limit of {limit} allows no solve")
    for _ in range(limit):
        q = apply(p)
        alpha = rz / sum(p[i] * q[i] for i in range(size))
        x = [x[i] + alpha * p[i] for i in range(size)]
        r = [r[i] - alpha * q[i] for i in range(size)]
        if max(abs(value) for value in r) < 1e-13:
            volts = [x[index[node]] for node in nodes]
            return sum(volts) / len(volts), max(volts)
        z = [r[i] / diagonal[i] for i in range(size)]
        rz, previous = sum(r[i] * z[i] for i in range(size)), rz
        p = [z[i] + rz / previous * p[i] for i in range(size)]
    raise MetalError(f"the solve did not settle in {limit} iterations")


def terminal_nodes(network, pattern):
    """Nodes of the terminals that DEVICE.TERMINAL (with * in DEVICE) names."""
    device, _, terminal = pattern.rpartition(".")
    if not device or not terminal:
        raise MetalError(f"'{pattern}' is not DEVICE.TERMINAL")
    regex = re.compile(re.escape(device).replace(r"\*", ".*") + r"\Z")
    found = sorted(node for (name, port), node in network.terminals.items() if regex.match(name) and port == terminal)
    if not found:
        raise MetalError(f"no terminal matches {pattern}")
    return found


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m duneclamp.metal", description=__doc__)
    parser.add_argument("network", help="a network that the stick generator wrote")
    parser.add_argument("paths", nargs="+", metavar="NAME=RAIL:DEVICE.TERMINAL",
                        help="a path to measure, such as collectors=vdd:Q_*.C")
    args = parser.parse_args(argv)
    try:
        network = read(args.network)
        for path in args.paths:
            name, _, rest = path.partition("=")
            rail, _, pattern = rest.partition(":")
            if not name or not rail or not pattern:
                raise MetalError(f"'{path}' is not NAME=RAIL:DEVICE.TERMINAL")
            nodes = terminal_nodes(network, pattern)
            mean, worst = path_resistance(network, rail, nodes)
            print(f"{name} {rail} {pattern} terminals={len(nodes)} mean_ohms={mean:.6g} worst_ohms={worst:.6g}")
    except MetalError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())


# REDUCTION
def reduce(resistors, keep):
    """The same network seen from the kept nodes, with every other node of three links or fewer folded in.

    Series pairs and stars of three become their exact equivalents and
    parallel resistors merge, so nothing seen from a kept node changes."""
    links = {}

    def add(a, b, conductance):
        if a == b:
            return
        links.setdefault(a, {})
        links.setdefault(b, {})
        links[a][b] = links[a].get(b, 0.0) + conductance
        links[b][a] = links[b].get(a, 0.0) + conductance

    for _, a, b, ohms in resistors:
        if not ohms > 0:
            raise MetalError(f"a resistor of {ohms:g} ohm between {a} and {b}")
        add(a, b, 1 / ohms)

    changed = True
    while changed:
        changed = False
        for node in sorted(links, key=lambda name: (len(links[name]), name)):
            if node in keep or node not in links or len(links[node]) > 3:
                continue
            around = sorted(links.pop(node).items())
            for other, _ in around:
                del links[other][node]
            total = sum(conductance for _, conductance in around)
            for i, (first, g_first) in enumerate(around):
                for second, g_second in around[i + 1:]:
                    add(first, second, g_first * g_second / total)
            changed = True

    reduced = []
    for a in sorted(links):
        for b, conductance in sorted(links[a].items()):
            if a < b:
                reduced.append((f"Rm{len(reduced) + 1}", a, b, 1 / conductance))
    return reduced

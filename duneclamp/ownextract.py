"""The project's own extracted netlist of a cell that holds IHP ESD devices."""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

from duneclamp import files, metal, stick

# ESD MODELS
# Magic leaves the kit's esd PCell out of its netlist, so each drawn diode is
# added with the nets of its straps, in the kit subcircuit's port order.
ESD_PORTS = {"diodevss_2kv": ("VDD", "PAD", "VSS"), "diodevdd_2kv": ("VDD", "PAD", "VSS")}


# Magic's model name and port order of each PCell whose terminals the metal
# network can take; None is a port that no strap reaches (bulk, substrate).
# A resistor's two ends are told apart by their nets.
MAGIC_MODELS = {
    "npn13G2": ("npn13g2", ("C", "B", "E", None)),
    "pmosHV": ("sg13_hv_pmos", ("D", "G", "S", None)),
    "rppd": ("rppd", None),
    "rhigh": ("rhigh", None),
}
JUNCTION_PARAMS = {"ad", "as", "pd", "ps"}


class ExtractError(Exception):
    pass


def esd_devices(path):
    """(instance name, model, nets in port order) of every esd device of a stick file."""
    try:
        parsed = stick.parse(path)
    except stick.StickError as error:
        raise ExtractError(str(error)) from None

    found = []
    for device in parsed.devices:
        if device.pcell != "esd":
            continue
        model = device.params.get("model", "")
        if model not in ESD_PORTS:
            raise ExtractError(f"{path}:{device.line}: esd device {device.name} has model {model!r}, "
                               f"not {' or '.join(ESD_PORTS)}")
        nets = {}
        for strap in parsed.straps:
            if fnmatch.fnmatchcase(device.name, strap.device):
                if strap.terminal in nets and nets[strap.terminal] != strap.net:
                    raise ExtractError(f"{path}:{strap.line}: {device.name}.{strap.terminal} strapped to "
                                       f"{nets[strap.terminal]} and {strap.net}")
                nets[strap.terminal] = strap.net
        missing = [port for port in ESD_PORTS[model] if port not in nets]
        if missing:
            raise ExtractError(f"{path}:{device.line}: {device.name} has no strap from {', '.join(missing)}")
        found.append((device.name, model, tuple(nets[port] for port in ESD_PORTS[model])))
    return found


def own_netlist(magic_text, cell, devices, where):
    """Magic's netlist with the esd devices added before its .ends."""
    lines = magic_text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)]
    if len(starts) != 1:
        raise ExtractError(f"{where}: {len(starts)} .subckt {cell} lines, expected one")
    ends = [index for index, line in enumerate(lines) if index > starts[0] and re.match(r"\.ends\b", line, re.I)]
    if not ends:
        raise ExtractError(f"{where}: .subckt {cell} has no .ends")

    body = " ".join(lines[starts[0]:ends[0]]).split()
    known = set(body)
    for name, model, nets in devices:
        for net in nets:
            if net not in known:
                raise ExtractError(f"{where}: net {net} of {name} is not in the extracted netlist")
        if re.search(rf"^x{re.escape(name.lower())}\b", magic_text, re.I | re.M):
            raise ExtractError(f"{where}: an instance x{name.lower()} is already there")

    added = [f"X{name.lower()} {' '.join(nets)} {model}" for name, model, nets in devices]
    header = f"* {cell}, extracted by Magic through signoff extract, with {len(added)} esd devices from the stick file added by duneclamp.ownextract"
    return "\n".join([header] + lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


# METAL NETWORK
def strapped_nets(parsed):
    """Device name to {terminal: net} from the straps of a parsed stick file."""
    nets = {}
    for device in parsed.devices:
        for strap in parsed.straps:
            if fnmatch.fnmatchcase(device.name, strap.device):
                nets.setdefault(device.name, {})[strap.terminal] = strap.net
    return nets


def device_lines(lines, start, end):
    """(index, name, nets, model, params) of every device line between start and end."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        params = [word for word in words[1:] if "=" in word]
        if len(plain) < 2:
            raise ExtractError(f"cannot read device line '{lines[index]}'")
        found.append((index, words[0], plain[:-1], plain[-1].lower(), params))
    return found


def with_metal(text, cell, parsed, network, devices, where):
    """The own netlist with every strapped device terminal behind the stick file's metal network."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)]
    if len(starts) != 1:
        raise ExtractError(f"{where}: {len(starts)} .subckt {cell} lines, expected one")
    end = next((index for index in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ExtractError(f"{where}: .subckt {cell} has no .ends")
    if any(line.startswith("+") for line in lines[starts[0]:end]):
        raise ExtractError(f"{where}: continuation lines are not read")
    known = set(" ".join(lines[starts[0]:end]).split())

    # DEVICES OF THE STICK FILE
    straps = strapped_nets(parsed)
    pcells = {device.name: device.pcell for device in parsed.devices}
    groups = {}
    for device in parsed.devices:
        if device.pcell not in MAGIC_MODELS or device.name not in straps:
            continue
        nets = straps[device.name]
        if not all(net in known for net in nets.values()):
            continue
        model = MAGIC_MODELS[device.pcell][0]
        groups.setdefault((model, tuple(sorted(nets.values()))), []).append(device.name)

    # MAGIC'S DEVICES, EACH TAKEN BY ONE DRAWN DEVICE OF THE SAME KIND AND NETS
    # Devices of one group are alike in model, size and nets, so which one
    # takes which place in the network changes nothing but the order.
    taken = {}
    magic = {}
    for index, name, nets, model, params in device_lines(lines, starts[0], end):
        order = next((entry[1] for entry in MAGIC_MODELS.values() if entry[0] == model), "")
        if order == "":
            continue
        ends = [net for port, net in zip(order, nets) if port] if order else nets[:2]
        magic.setdefault((model, tuple(sorted(ends))), []).append((index, name, nets, order, params))
    for key, drawn in groups.items():
        found = magic.get(key, [])
        if len(found) != len(drawn):
            raise ExtractError(f"{where}: {len(drawn)} drawn {key[0]} on {', '.join(key[1])} and "
                               f"{len(found)} in the extracted netlist")
        sizes = {tuple(sorted(word for word in params if word.split("=")[0].lower() not in JUNCTION_PARAMS))
                 for _, _, _, _, params in found}
        if len(sizes) > 1:
            raise ExtractError(f"{where}: the {key[0]} on {', '.join(key[1])} differ in size")
        for device, (index, name, nets, order, params) in zip(drawn, found):
            taken[index] = (device, name, nets, key[0], order, params)

    # REWIRING
    used = set()

    def node(device, terminal):
        key = (device, terminal)
        if key not in network.terminals:
            raise ExtractError(f"{where}: the metal network has no terminal {device}.{terminal}")
        used.add(network.terminals[key])
        return network.terminals[key]

    for index, (device, name, nets, model, order, params) in taken.items():
        wired = list(nets)
        for position, net in enumerate(nets):
            if order:
                terminal = order[position] if position < len(order) else None
            elif position < 2:
                matches = [port for port, strapped in straps[device].items() if strapped == net]
                if len(matches) != 1:
                    raise ExtractError(f"{where}: {device} has {len(matches)} ends on {net}")
                terminal = matches[0]
            else:
                terminal = None
            if terminal:
                if straps[device].get(terminal) != net:
                    raise ExtractError(f"{where}: {name} has {net} where {device}.{terminal} is strapped to "
                                       f"{straps[device].get(terminal)}")
                wired[position] = node(device, terminal)
        lines[index] = " ".join([name, *wired, model, *params])

    added = []
    for name, model, nets in devices:
        for net in nets:
            if net not in known:
                raise ExtractError(f"{where}: net {net} of {name} is not in the extracted netlist")
        if f"x{name.lower()}" in {line.split()[0].lower() for line in lines[starts[0]:end] if line.split()}:
            raise ExtractError(f"{where}: an instance x{name.lower()} is already there")
        wired = [node(name, port) if (name, port) in network.terminals else net
                 for port, net in zip(ESD_PORTS[model], nets)]
        added.append(f"X{name.lower()} {' '.join(wired)} {model}")

    # ANCHORS
    # A net with no rail keeps its own name at a terminal that Magic's devices
    # outside the network still reach, so the two halves meet there.
    rewired = {taken_device for taken_device, *_ in taken.values()} | {name for name, _, _ in devices}
    anchors = {net: net for net in network.rails}
    nets_in = {}
    for (device, terminal), node_name in network.terminals.items():
        nets_in.setdefault(node_name.split(".")[0], []).append((device, terminal, node_name))
    for net, entries in nets_in.items():
        if net in network.rails or not any(name in used for _, _, name in entries):
            continue
        outside = [name for device, _, name in entries if device not in rewired and pcells.get(device) != "ntap1"]
        anchor = outside[0] if outside else next(name for _, _, name in entries if name in used)
        anchors[anchor] = net

    # THE PIECES OF METAL THAT REACH A RAIL OR AN ANCHOR
    rename = {name: net for name, net in anchors.items()}
    neighbours = {}
    for _, a, b, _ in network.resistors:
        neighbours.setdefault(rename.get(a, a), set()).add(rename.get(b, b))
        neighbours.setdefault(rename.get(b, b), set()).add(rename.get(a, a))
    reached = set()
    frontier = [name for name in set(rename.values()) if name in neighbours]
    while frontier:
        name = frontier.pop()
        if name in reached:
            continue
        reached.add(name)
        frontier.extend(neighbours.get(name, ()) - reached)
    stranded = sorted(name for name in used if rename.get(name, name) not in reached)
    if stranded:
        raise ExtractError(f"{where}: {len(stranded)} device terminals reach no rail through the metal "
                           f"network, such as {stranded[0]}")

    clash = [name for name in reached if name in known and name not in set(rename.values())]
    if clash:
        raise ExtractError(f"{where}: node {clash[0]} of the metal network is already in the netlist")
    # Only the nodes that a device or a capacitor names need to stay, so the
    # rest is folded in exactly, which keeps the simulator's matrix small.
    kept = [(name, rename.get(a, a), rename.get(b, b), ohms) for name, a, b, ohms in network.resistors]
    kept = [(name, a, b, ohms) for name, a, b, ohms in kept if a in reached and a != b]
    named = {word for line in lines[starts[0]:end] for word in line.split()[1:] if "=" not in word}
    keep = set(rename.values()) | {rename.get(name, name) for name in used} | named
    resistors = [f"{name} {a} {b} {ohms:.6g}" for name, a, b, ohms in metal.reduce(kept, keep)]
    renamed = []
    for line in lines[:end] + added:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            line = " ".join(rename.get(word, word) for word in words)
        renamed.append(line)
    body = renamed[:end]
    header = (f"* {cell}, extracted by Magic through signoff extract, with {len(devices)} esd devices from the "
              f"stick file and the metal network of the stick generator ({len(resistors)} resistors, "
              f"{len(taken)} devices behind it) added by duneclamp.ownextract")
    return "\n".join([header] + body + renamed[end:] + resistors + lines[end:]) + "\n"


def without_esd(schematic_text, where):
    """The schematic with its esd instances left out, for Magic to match against."""
    blocks = []
    for line in schematic_text.splitlines():
        if line.startswith("+") and blocks:
            blocks[-1].append(line)
        else:
            blocks.append([line])

    def is_esd(block):
        words = " ".join(line.lstrip("+") for line in block).split()
        return bool(words) and words[0].lower().startswith("x") and any(model in words for model in ESD_PORTS)

    kept = [block for block in blocks if not is_esd(block)]
    if len(kept) == len(blocks):
        raise ExtractError(f"{where}: no esd instance to leave out")
    return "\n".join(line for block in kept for line in block) + "\n"


def prepare(cell, schematic, gds, folder):
    """A schematic without the esd devices and a signoff configuration that extracts the cell against it."""
    folder = Path(folder)
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise ExtractError(f"{schematic}: cannot read the schematic ({error})") from None
    files.write_text(folder / f"{cell}.spice", without_esd(text, schematic))
    files.write_text(folder / "config.toml", f"""# generated by python -m duneclamp.ownextract prepare; do not edit
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "{gds}"
schematic = "{folder}/{{cell}}.spice"
lef = []
verilog = ""
row = false
reason = "an ESD cell has no logic"

[[cell]]
name = "{cell}"
ports = ["vdd", "vss", "iovdd", "iovss", "bias"]
joined = ["iovdd", "iovss"]
""")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.ownextract", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("prepare", help="the schematic without esd devices and its extraction config")
    first.add_argument("cell")
    first.add_argument("--schematic", required=True)
    first.add_argument("--gds", required=True)
    first.add_argument("-o", "--output", required=True, help="folder")
    second = commands.add_parser("join", help="add the stick file's esd devices to Magic's netlist")
    second.add_argument("stick", help="the cell's stick file")
    second.add_argument("--magic", required=True, help="the netlist that signoff extract wrote")
    second.add_argument("--metal", help="the stick generator's metal network, to put every terminal behind")
    second.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "prepare":
            prepare(args.cell, args.schematic, args.gds, args.output)
            print(f"wrote {args.output}/{args.cell}.spice and {args.output}/config.toml")
            return 0
        devices = esd_devices(args.stick)
        cell = stick.parse(args.stick).cell
        try:
            text = Path(args.magic).read_text()
        except OSError as error:
            raise ExtractError(f"{args.magic}: cannot read the extracted netlist ({error})") from None
        if args.metal:
            network = metal.read(args.metal)
            text = with_metal(text, cell, stick.parse(args.stick), network, devices, args.magic)
        else:
            text = own_netlist(text, cell, devices, args.magic)
        files.write_text(args.output, text)
    except (ExtractError, files.WriteError, metal.MetalError, stick.StickError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} ({len(devices)} esd devices added" + (", behind the metal network)" if args.metal else ")"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

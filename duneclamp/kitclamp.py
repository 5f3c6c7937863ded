"""The kit's sg13g2_IOPadVdd in a subcircuit with the library's port list, for our benches."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from duneclamp import files, kit

NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
CELL = "sg13g2_IOPadVdd"
WRAPPER = "kit_vdd_clamp"
PORTS = ["vdd", "vss", "iovdd", "iovss", "bias"]

# The gate antenna diode of the clamp NMOS stalls ngspice on a TLP pulse, so
# the wrapper carries a copy of its subcircuit without it.
HOLDER = "sg13g2_Clamp_N43N43D4R"
REMOVED = "XDGATE"

# The kit writes the substrate of its rppd resistors as sub!, a global net in
# the kit's own tools. ngspice keeps it local to each subcircuit and leaves it
# floating, where gmin carries a current of its own to ground.
SUBSTRATE = "sub!"


class KitClampError(Exception):
    pass


# KIT NETLIST

@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list          # from the .subckt line to the .ends line, as in the kit
    first: int           # line number of the .subckt line


def statements(lines):
    """(index of first line, index past last line, words) of each statement, continuation lines joined."""
    found = []
    index = 0
    while index < len(lines):
        start = index
        words = lines[index].split()
        index += 1
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            words += lines[index].lstrip()[1:].split()
            index += 1
        found.append((start, index, words))
    return found


def read_subcircuits(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise KitClampError(f"{path}: no kit netlist here") from None
    except OSError as error:
        raise KitClampError(f"{path}: cannot read the kit netlist ({error.strerror or error})") from None

    lines = text.splitlines()
    subcircuits = {}
    current = None
    for start, end, words in statements(lines):
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise KitClampError(f"{path}:{start + 1}: subcircuit inside {current.name}, which is not understood")
            if len(words) < 2:
                raise KitClampError(f"{path}:{start + 1}: .subckt line without a name")
            current = Subcircuit(words[1], words[2:], [], start + 1)
        if current is not None:
            current.lines += lines[start:end]
        if keyword == ".ends":
            if current is None:
                raise KitClampError(f"{path}:{start + 1}: .ends outside a subcircuit")
            if current.name.lower() in subcircuits:
                raise KitClampError(f"{path}:{current.first}: subcircuit {current.name} defined twice")
            subcircuits[current.name.lower()] = current
            current = None
    if current is not None:
        raise KitClampError(f"{path}:{current.first}: subcircuit {current.name} has no .ends")
    return subcircuits


def instances(subcircuit):
    """(instance name, cell) of every X line, the cell being the last word that is no parameter."""
    found = []
    for _, _, words in statements(subcircuit.lines):
        if words and words[0][0] in "xX":
            cells = [word for word in words[1:] if "=" not in word]
            if not cells:
                raise KitClampError(f"{subcircuit.name}: instance {words[0]} names no cell")
            found.append((words[0], cells[-1]))
    return found


def below(subcircuits, top):
    """Names of every kit subcircuit under top, top included."""
    seen = []
    waiting = [top.lower()]
    while waiting:
        name = waiting.pop()
        if name in seen or name not in subcircuits:
            continue
        seen.append(name)
        waiting += [cell.lower() for _, cell in instances(subcircuits[name])]
    return seen


# COPY WITHOUT XDGATE

def without_instance(subcircuit, name):
    """The subcircuit's lines with instance name and its continuation lines left out, and the lines left out."""
    spans = [(start, end) for start, end, words in statements(subcircuit.lines)
             if words and words[0].lower() == name.lower()]
    if not spans:
        raise KitClampError(f"{subcircuit.name} has no instance {name} to leave out, so the kit has changed")
    if len(spans) > 1:
        raise KitClampError(f"{subcircuit.name} has {len(spans)} instances named {name}, expected one")
    start, end = spans[0]
    return subcircuit.lines[:start] + subcircuit.lines[end:], subcircuit.lines[start:end]


@dataclass(frozen=True)
class Wrapper:
    text: str
    netlist: Path
    removed: list        # kit lines left out of the copy


def wrapper(netlist, substrate=True):
    """Wrapper text around the kit cell, from the kit netlist at path netlist."""
    netlist = Path(netlist).resolve()
    subcircuits = read_subcircuits(netlist)
    if CELL.lower() not in subcircuits:
        raise KitClampError(f"{netlist}: no subcircuit {CELL}")
    if HOLDER.lower() not in subcircuits:
        raise KitClampError(f"{netlist}: no subcircuit {HOLDER}, which holds {REMOVED} in the kit this was written for")
    under = below(subcircuits, CELL)
    if HOLDER.lower() not in under:
        raise KitClampError(f"{netlist}: {CELL} does not use {HOLDER}, so the kit has changed")

    # a second holder would keep its XDGATE, since only one copy is made
    others = [subcircuits[name].name for name in under if name != HOLDER.lower()
              and any(instance.lower() == REMOVED.lower() for instance, _ in instances(subcircuits[name]))]
    if others:
        raise KitClampError(f"{netlist}: {REMOVED} also in {' '.join(others)} under {CELL}")
    copy, removed = without_instance(subcircuits[HOLDER.lower()], REMOVED)
    if substrate and not any(SUBSTRATE in words for name in under
                             for _, _, words in statements(subcircuits[name].lines)):
        raise KitClampError(f"{netlist}: no device under {CELL} has a {SUBSTRATE} terminal to tie, "
                            "so the kit has changed")

    ports = subcircuits[CELL.lower()].ports
    unknown = [port for port in ports if port not in PORTS]
    if unknown:
        raise KitClampError(f"{netlist}: {CELL} has ports {' '.join(ports)}, and {' '.join(unknown)} is not one of ours")

    lines = [
        f"* generated by python -m duneclamp.kitclamp from {netlist}",
        "",
        f"* {HOLDER} without {REMOVED}. ngspice keeps the first definition of a",
        "* subcircuit and warns that it ignores the kit's own, so this copy comes first.",
        *copy,
        "",
        f".include {netlist}",
        "",
    ]
    if substrate:
        lines += [f".global {SUBSTRATE}"]
    lines += [f".subckt {WRAPPER} {' '.join(PORTS)}"]
    if substrate:
        lines += [f"Vsubstrate {SUBSTRATE} iovss 0"]
    lines += [f"Xkit {' '.join(ports)} {CELL}", f".ends {WRAPPER}"]
    return Wrapper("\n".join(lines) + "\n", netlist, removed)


def kit_netlist(pdk_root=None):
    try:
        return kit.kit_root(pdk_root) / NETLIST
    except kit.KitError as error:
        raise KitClampError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.kitclamp", description=__doc__)
    parser.add_argument("-o", "--output", required=True, help="wrapper netlist to write")
    parser.add_argument("--pdk-root", type=Path, help="PDK root (default from PDK_ROOT)")
    parser.add_argument("--floating-substrate", action="store_true",
                        help=f"leave the kit's {SUBSTRATE} floating, as ngspice reads the kit netlist alone")
    args = parser.parse_args(argv)

    try:
        made = wrapper(kit_netlist(args.pdk_root), substrate=not args.floating_substrate)
        files.write_text(args.output, made.text)
    except (KitClampError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {HOLDER} copied from {made.netlist} without:")
    for line in made.removed:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

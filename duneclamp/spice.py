import argparse
import sys
from dataclasses import dataclass
from decimal import Decimal

from duneclamp import cellparams


# KIT DEVICES
# Terminal order and parameter order follow ihp-hdl21's primitives, so the text
# matches what Hdl21 writes. A parameter without a default must be given.

@dataclass(frozen=True)
class Device:
    terminals: tuple
    params: tuple   # (name, default or None)


DEVICES = {
    "npn13G2": Device(("c", "b", "e", "bn"), (("Nx", 1), ("Ny", 1), ("m", 1))),
    "rhigh": Device(("p", "n", "b"), (("w", None), ("l", None), ("m", 1))),
    "rppd": Device(("p", "n", "b"), (("w", None), ("l", None), ("m", 1))),
}


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nodes: dict
    params: dict


@dataclass(frozen=True)
class Cell:
    ports: tuple
    instances: list


def micro(value: Decimal) -> str:
    """A length in um as Hdl21 prints a micro-prefixed number."""
    value = Decimal(value)
    number = str(int(value)) if value == int(value) else str(value)
    return f"{number}u"


# CELLS

def rs4(params=cellparams.RS4) -> Cell:
    string = ["vdd", "n1", "n2", "n3", "vss"]
    instances = [
        Instance(f"q{stage}", "npn13G2",
                 {"c": "col", "b": string[stage - 1], "e": string[stage], "bn": "vss"},
                 {"Nx": params.Nx})
        for stage in range(1, 5)
    ]

    shunt = ["vdd"] + [f"s{index}" for index in range(1, params.segments)] + ["col"]
    size = {"w": micro(params.drawn_width), "l": micro(params.length)}
    instances += [
        Instance(f"r{index}", params.kind, {"p": shunt[index - 1], "n": shunt[index], "b": "vss"}, size)
        for index in range(1, params.segments + 1)
    ]
    return Cell(("vdd", "vss", "iovdd", "iovss", "bias"), instances)


def mr4(params=cellparams.MR4) -> Cell:
    string = ["vdd", "n1", "n2", "n3", "vss"]
    collectors = ["c1", "c2", "c2", "vss"]
    instances = [
        Instance(f"q{stage}", "npn13G2",
                 {"c": collectors[stage - 1], "b": string[stage - 1], "e": string[stage], "bn": "vss"},
                 {"Nx": params.Nx})
        for stage in range(1, 5)
    ]

    size = {"w": micro(params.drawn_width), "l": micro(params.length)}
    for prefix, start, end in (("ra", "bias", "c1"), ("rb", "c1", "c2")):
        nodes = [start] + [f"{prefix[1]}{index}" for index in range(1, params.segments)] + [end]
        instances += [
            Instance(f"{prefix}{index}", params.kind, {"p": nodes[index - 1], "n": nodes[index], "b": "vss"}, size)
            for index in range(1, params.segments + 1)
        ]
    return Cell(("vdd", "vss", "iovdd", "iovss", "bias"), instances)


CELLS = {
    "rs4": rs4,
    "mr4": mr4,
}


# NETLIST TEXT

def instance_text(instance: Instance) -> str:
    device = DEVICES.get(instance.model)
    if device is None:
        raise ValueError(f"{instance.name}: unknown device {instance.model!r}")

    extra = set(instance.nodes) - set(device.terminals)
    if extra:
        raise ValueError(f"{instance.name}: {instance.model} has no terminal {', '.join(sorted(extra))}")
    missing = [terminal for terminal in device.terminals if terminal not in instance.nodes]
    if missing:
        raise ValueError(f"{instance.name}: terminal {', '.join(missing)} of {instance.model} is unconnected")

    extra = set(instance.params) - {name for name, _ in device.params}
    if extra:
        raise ValueError(f"{instance.name}: {instance.model} has no parameter {', '.join(sorted(extra))}")
    values = []
    for name, default in device.params:
        value = instance.params.get(name, default)
        if value is None:
            raise ValueError(f"{instance.name}: parameter {name} of {instance.model} has no value")
        values.append(f"{name}='{value}' ")

    nodes = "".join(f"{instance.nodes[terminal]} " for terminal in device.terminals)
    return f"x{instance.name}\n+ {nodes}\n+ {instance.model}\n+ {''.join(values)}\n\n"


def netlist(name: str, cell: Cell) -> str:
    """Subcircuit text laid out as vlsirtools' SpiceNetlister writes it."""
    ports = "".join(f"{port} " for port in cell.ports)
    body = "".join(instance_text(instance) for instance in cell.instances)
    return f"\n.SUBCKT {name}\n+ {ports}\n* No parameters\n\n{body}.ENDS\n\n"


def emit(text: str, output) -> None:
    """Write a netlist to a file, or to standard output when none is named."""
    if output:
        with open(output, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m duneclamp.spice")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", help="netlist file (default: standard output)")
    args = parser.parse_args(argv)

    if args.cell not in CELLS:
        print(f"duneclamp.spice: unknown cell {args.cell!r}; known cells: {', '.join(CELLS)}", file=sys.stderr)
        return 2
    try:
        text = netlist(args.cell, CELLS[args.cell]())
    except (ValueError, cellparams.CellParamError) as error:
        print(f"duneclamp.spice: {args.cell}: {error}", file=sys.stderr)
        return 1

    text = f"* {args.cell} schematic, generated by duneclamp.spice (fallback writer); do not edit\n" + text
    emit(text, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

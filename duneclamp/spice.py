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
    "sg13_hv_pmos": Device(("d", "g", "s", "b"), (("w", None), ("l", None), ("ng", 1), ("m", 1))),
    "sg13_hv_nmos": Device(("d", "g", "s", "b"), (("w", None), ("l", None), ("ng", 1), ("m", 1))),
    "diodevss_2kv": Device(("vdd", "pad", "vss"), (("m", 1),)),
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
    return Cell(("vdd", "vss", "iovdd", "iovss", "bias"), rs4_string(params, "vss"))


def rs4_string(params, bottom) -> list:
    string = ["vdd", "n1", "n2", "n3", bottom]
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
    return instances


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


def rs4_trig(params=cellparams.RS4_TRIG) -> Cell:
    instances = rs4_string(params.string, "base")

    # CLAMP
    instances.append(Instance("qc", "npn13G2", {"c": "vdd", "b": "base", "e": "vss", "bn": "vss"},
                              {"Nx": params.Nx, "m": params.N}))

    # RO
    chain = ["base"] + [f"o{index}" for index in range(1, params.ro_segments)] + ["vss"]
    size = {"w": micro(params.ro_drawn_width), "l": micro(params.ro_length)}
    instances += [
        Instance(f"ro{index}", params.ro_kind, {"p": chain[index - 1], "n": chain[index], "b": "vss"}, size)
        for index in range(1, params.ro_segments + 1)
    ]

    # TRIGGER
    if params.trigger != cellparams.NO_TRIGGER:
        w, l, ng, m = params.trigger_size
        instances.append(Instance("ct", params.trigger, trigger_nodes(params.trigger),
                                  {"w": micro(w), "l": micro(l), "ng": ng, "m": m}))

    # REVERSE DIODE
    instances.append(Instance("dr", "diodevss_2kv", {"vdd": "iovdd", "pad": "vdd", "vss": "vss"}, {"m": params.K}))
    return Cell(("vdd", "vss", "iovdd", "iovss", "bias"), instances)


def trigger_nodes(device) -> dict:
    """Gate on vdd, channel on base; the pmos sits in accumulation in an NWell on base."""
    body = {"sg13_hv_pmos": "base", "sg13_hv_nmos": "vss"}[device]
    return {"d": "base", "g": "vdd", "s": "base", "b": body}


CELLS = {
    "rs4": rs4,
    "mr4": mr4,
    "rs4_trig": rs4_trig,
}

PARAMS = {
    "rs4": cellparams.RS4,
    "mr4": cellparams.MR4,
    "rs4_trig": cellparams.RS4_TRIG,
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


def settings_note(settings) -> str:
    """The header's account of settings off the default point."""
    return f" with {' '.join(setting.strip() for setting in settings)}" if settings else ""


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
    parser.add_argument("--param", action="append", default=[], metavar="KEY=VALUE",
                        help="a cell parameter off its default, string.KEY for rs4_trig's string; repeatable")
    args = parser.parse_args(argv)

    if args.cell not in CELLS:
        print(f"duneclamp.spice: unknown cell {args.cell!r}; known cells: {', '.join(CELLS)}", file=sys.stderr)
        return 2
    try:
        params = cellparams.with_settings(PARAMS[args.cell], args.param)
    except cellparams.CellParamError as error:
        print(f"duneclamp.spice: {args.cell}: {error}", file=sys.stderr)
        return 2
    try:
        text = netlist(args.cell, CELLS[args.cell](params))
    except (ValueError, cellparams.CellParamError) as error:
        print(f"duneclamp.spice: {args.cell}: {error}", file=sys.stderr)
        return 1

    note = settings_note(args.param)
    text = f"* {args.cell} schematic, generated by duneclamp.spice (fallback writer){note}; do not edit\n" + text
    emit(text, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

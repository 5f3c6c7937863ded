"""The project's own extracted netlist of a cell that holds IHP ESD devices."""

import argparse
import fnmatch
import re
import sys
from pathlib import Path

from duneclamp import files, stick

# ESD MODELS
# Magic leaves the kit's esd PCell out of its netlist, so each drawn diode is
# added with the nets of its straps, in the kit subcircuit's port order.
ESD_PORTS = {"diodevss_2kv": ("VDD", "PAD", "VSS"), "diodevdd_2kv": ("VDD", "PAD", "VSS")}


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.ownextract", description=__doc__)
    parser.add_argument("stick", help="the cell's stick file")
    parser.add_argument("--magic", required=True, help="the netlist that signoff extract wrote")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        devices = esd_devices(args.stick)
        cell = stick.parse(args.stick).cell
        try:
            text = Path(args.magic).read_text()
        except OSError as error:
            raise ExtractError(f"{args.magic}: cannot read the extracted netlist ({error})") from None
        files.write_text(args.output, own_netlist(text, cell, devices, args.magic))
    except (ExtractError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} ({len(devices)} esd devices added)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

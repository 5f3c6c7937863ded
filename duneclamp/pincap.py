"""Pin capacitance of a cell's extracted netlist, as charge over a 0 to vdd swing in ngspice."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duneclamp import kit, ngspice, tlp
from duneclamp.corners import CornerError, model_lines, read_config, read_corners

# Every pin but the one that swings sits at its rail. bias is tied to vdd in
# the ring, so it sits at the corner's vdd.
RAILS = {"vdd": "vdd", "vss": 0.0, "iovdd": 3.3, "iovss": 0.0, "bias": "vdd"}

# EDGE AND WINDOW
# The window is 1 us from the start of a 1 ns edge. A string's collector node,
# charged through its rhigh shunt (about 1.3 MOhm), settles within 0.5 us at
# every corner. The inner nodes of a forward string reach their DC levels
# only after tens of us (125 C) to ms (25 C), and at 125 C the string's
# leakage grows from about 6 nA to 180 nA meanwhile. That slow part is
# leakage, not capacitance, so the window ends before it and the settle
# check refuses a run in which it shows.
START = 1e-9
EDGE = 1e-9
WINDOW = 1e-6
STEP = 0.1e-9

SWING_LIMIT = 1e-3      # share of vdd by which the pin may miss 0 or vdd
SETTLE_LIMIT = 0.01     # drift of the current over the window's last fifth, times the window, as a share of the charge
TAIL = 0.2

AC_FREQUENCY = 10e6

ITERATIONS = "itl1=200 itl2=100 itl4=20"
ERRORS = ngspice.ERRORS         # read by duneclamp.sweep


class PinCapError(Exception):
    pass


# CONFIGURATION

def library_cells(config):
    cells = config.get("library", {}).get("cells")
    if not cells or not all(isinstance(name, str) and re.fullmatch(r"\w+", name) for name in cells):
        raise PinCapError("[library] cells must list the cells by name")
    return list(cells)


def rails(corner, ports):
    """{port: volts} of every port at its rail."""
    missing = [port for port in ports if port not in RAILS]
    if missing:
        raise PinCapError(f"no rail is known for {' '.join(missing)}")
    return {port: corner.vdd if RAILS[port] == "vdd" else RAILS[port] for port in ports}


# NETLISTS

def subckt_ports(path, cell):
    """Ports of the one .subckt CELL of a SPICE file, refusing a file without it."""
    path = Path(path)
    if not path.is_file():
        raise PinCapError(f"{path}: no netlist of {cell}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PinCapError(f"{path}: unreadable netlist ({error})") from None
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found = [card.split()[2:] for card in cards
             if len(card.split()) >= 2 and card.split()[0].lower() == ".subckt" and card.split()[1].lower() == cell.lower()]
    if not found:
        raise PinCapError(f"{path}: no .subckt {cell} line")
    if len(found) > 1:
        raise PinCapError(f"{path}: .subckt {cell} is given {len(found)} times")
    if not any(card.split()[:1] and card.split()[0].lower() == ".ends" for card in cards):
        raise PinCapError(f"{path}: .subckt {cell} has no .ends")
    ports = [word for word in found[0] if "=" not in word]
    if not ports or not all(re.fullmatch(r"\w+", port) for port in ports):
        raise PinCapError(f"{path}: garbled port list of {cell}: {' '.join(found[0]) or 'none'}")
    return ports


def check_netlist(path, cell, ports):
    """The extracted netlist, whose ports must be the schematic's, in its order."""
    found = subckt_ports(path, cell)
    if found != list(ports):
        raise PinCapError(f"{path}: ports {' '.join(found)} of {cell} differ from the schematic's {' '.join(ports)}")
    return Path(path)


# DECKS

def _cell_lines(netlist, cell, ports, corner, sources):
    lines = model_lines(corner)
    lines += [f".include {Path(netlist).resolve()}", f".temp {corner.temp:g}", f".options {ITERATIONS} method=gear", ""]
    lines += [f"v{port} n_{port} 0 {sources[port]}" for port in ports]
    lines += [f"xcell {' '.join(f'n_{port}' for port in ports)} {cell}", ""]
    return lines


def charge_deck(netlist, cell, ports, corner, pin):
    levels = rails(corner, ports)
    sources = {port: f"dc {volts:g}" for port, volts in levels.items()}
    sources[pin] = f"dc 0 pwl(0 0 {START:g} 0 {START + EDGE:g} {corner.vdd:g})"
    lines = [f"* {cell} {pin} at {corner.name}: charge over a 0 to {corner.vdd:g} V swing, written by duneclamp.pincap"]
    lines += _cell_lines(netlist, cell, ports, corner, sources)

    # The pin's current charges 1 F, so ngspice integrates it with the same
    # steps and order as the cell's own charges. Summing sampled currents
    # instead read 0.3% high at a 0.1 ns step, since ngspice restarts with a
    # first-order step at each corner of the edge. The 1 Ohm across the
    # capacitor takes the standing current before the edge, and its time
    # constant of 1 s is far beyond the window.
    lines += [f"fcharge 0 n_charge v{pin} -1", "ccharge n_charge 0 1", "rcharge n_charge 0 1", ""]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {START + WINDOW:g} 0 {STEP:g}",
              f"wrdata swing.txt v(n_{pin}) i(v{pin}) v(n_charge)", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(netlist, cell, ports, corner, pin, frequency=AC_FREQUENCY):
    levels = rails(corner, ports)
    sources = {port: f"dc {volts:g}" for port, volts in levels.items()}
    sources[pin] += " ac 1"
    lines = [f"* {cell} {pin} at {corner.name}: admittance at {frequency:g} Hz over the rail, written by duneclamp.pincap"]
    lines += _cell_lines(netlist, cell, ports, corner, sources)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {frequency:g} {frequency:g}",
              f"wrdata admittance.txt i(v{pin})", ".endc", ".end", ""]
    return "\n".join(lines)


# NGSPICE

def simulate(folder, deck, output, temp):
    """The text of the output file of one run, which must have run at temp."""
    try:
        return ngspice.run(folder, deck, output=output, temp=temp).output
    except ngspice.NgspiceError as error:
        raise PinCapError(str(error)) from None


def parse_table(text, names, where):
    """Rows of numbers under a header of exactly these names, refusing any other line."""
    lines = text.splitlines()
    if not lines or lines[0].split() != names:
        raise PinCapError(f"{where}: header {lines[0].strip() if lines else 'missing'!r}, expected {' '.join(names)}")
    try:
        rows = tlp.number_rows(enumerate(lines[1:], 2), len(names), where)
    except tlp.BenchError as error:
        raise PinCapError(str(error)) from None
    if not rows:
        raise PinCapError(f"{where}: no data")
    return rows


# CHARGE OVER SWING

@dataclass
class Swing:
    time: list
    volts: list
    amperes: list   # delivered by the pin's source into the cell
    charge: list    # the same, integrated by ngspice, less the standing current before the edge


def _mean(time, values, start, end):
    """Time-weighted mean of a sampled waveform between two times."""
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], end)
        if high <= low:
            continue
        span = time[index] - time[index - 1]
        slope = (values[index] - values[index - 1]) / span
        total += (values[index - 1] + slope * ((low + high) / 2 - time[index - 1])) * (high - low)
    return total / (end - start)


def _at(time, values, moment):
    index = next(index for index in range(1, len(time)) if time[index] >= moment)
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + (values[index] - values[index - 1]) * share


def capacitance(swing, vdd):
    """Charge over swing, less the standing current after the edge's middle."""
    time, volts, amperes = swing.time, swing.volts, swing.amperes
    start, edge, window = START, EDGE, WINDOW
    end = start + window
    if len(time) < 3 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PinCapError("the run's time points are not increasing")
    if time[0] > 0 or time[-1] < end * (1 - 1e-9):
        raise PinCapError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not the window to {end:.4g} s")

    if abs(volts[0]) > SWING_LIMIT * vdd:
        raise PinCapError(f"the pin starts at {volts[0]:.6g} V, not 0 V")
    reached = _at(time, volts, end)
    if abs(reached - vdd) > SWING_LIMIT * vdd:
        raise PinCapError(f"the swing ends at {reached:.6g} V and does not reach vdd = {vdd:g} V")

    # Standing currents are means over the last percent before the edge and of
    # the window, so that the ripple of one step does not set them.
    before = _mean(time, amperes, start * 0.99, start)
    standing = _mean(time, amperes, end - 0.01 * window, end)
    middle = start + edge / 2
    charge = _at(time, swing.charge, end) - swing.charge[0] - (standing - before) * (end - middle)
    if charge <= 0:
        raise PinCapError(f"the pin took a charge of {charge:.4g} C, which is no capacitance")

    earlier = _mean(time, amperes, end - TAIL * window - 0.01 * window, end - TAIL * window)
    drift = abs(standing - earlier) * window / charge
    if drift > SETTLE_LIMIT:
        raise PinCapError(f"the pin current has not settled: it moved by {abs(standing - earlier):.4g} A over the "
                          f"window's last fifth, {drift:.3%} of the charge over the window (limit {SETTLE_LIMIT:.0%})")
    return charge / vdd


def measure(netlist, cell, ports, corner, pin, folder):
    """Farads of one pin at one corner."""
    text = simulate(folder, charge_deck(netlist, cell, ports, corner, pin), "swing.txt", corner.temp)
    rows = parse_table(text, ["time", f"v(n_{pin})", f"i(v{pin})", "v(n_charge)"], Path(folder) / "swing.txt")
    swing = Swing(*zip(*rows))
    swing.amperes = [-value for value in swing.amperes]
    try:
        return capacitance(swing, corner.vdd)
    except PinCapError as error:
        raise PinCapError(f"{cell} {pin} at {corner.name} ({folder}): {error}") from None


def measure_ac(netlist, cell, ports, corner, pin, folder, frequency=AC_FREQUENCY):
    """Farads of one pin from Im(Y) / (2 pi f), with the pin at its rail."""
    text = simulate(folder, ac_deck(netlist, cell, ports, corner, pin, frequency), "admittance.txt", corner.temp)
    rows = parse_table(text, ["frequency", f"i(v{pin})", f"i(v{pin})"], Path(folder) / "admittance.txt")
    if len(rows) != 1 or abs(rows[0][0] - frequency) > 1e-6 * frequency:
        raise PinCapError(f"{folder}: expected one point at {frequency:g} Hz")
    # The source's current flows into its positive node, so the cell draws the opposite.
    return -rows[0][2] / (2 * math.pi * frequency)


def measure_all(tasks, cores=None):
    """{task: farads} for tasks of (netlist, cell, ports, corner, pin, folder), one ngspice thread each."""
    tasks = list(tasks)
    cores = cores or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=max(1, min(cores, len(tasks) or 1))) as pool:
        results = list(pool.map(lambda task: measure(*task), tasks))
    return dict(zip(tasks, results))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.pincap", description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/rs4.spice")
    parser.add_argument("cell")
    parser.add_argument("--schematic", required=True, help="schematic whose ports the netlist must have")
    parser.add_argument("--config", default="signoff/dune_clamp.toml", help="signoff configuration with the corners")
    parser.add_argument("--ac", action="store_true", help=f"also Im(Y) / (2 pi f) at {AC_FREQUENCY:g} Hz")
    parser.add_argument("-o", "--output", default="build/pincap", help="folder for the runs")
    parser.add_argument("--cores", type=int, help="ngspice runs at once (default: every core)")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(read_config(args.config))
        ports = subckt_ports(args.schematic, args.cell)
        netlist = check_netlist(args.netlist, args.cell, ports)
        tasks = [(netlist, args.cell, tuple(ports), corner, pin, Path(args.output) / corner.name / args.cell / pin)
                 for corner in corners for pin in ports]
        found = measure_all(tasks, args.cores)
        for task, farads in found.items():
            line = f"{args.cell} {task[3].name} {task[4]} {farads * 1e15:.4f} fF"
            if args.ac:
                folder = Path(args.output) / task[3].name / args.cell / f"{task[4]}_ac"
                line += f", {measure_ac(netlist, args.cell, ports, task[3], task[4], folder) * 1e15:.4f} fF at {AC_FREQUENCY:g} Hz"
            print(line)
    except (PinCapError, CornerError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Leakage of a cell with the kit's npn13G2 model and with its avalanche term zeroed."""

import argparse
import csv
import io
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from duneclamp import files, kit, ngspice

REPOSITORY = Path(__file__).resolve().parent.parent
BENCH = REPOSITORY / "benches/avalanche.sp"
MODELS = "libs.tech/ngspice/models"
HBT_CORNERS = "cornerHBT.lib"
RES_CORNERS = "cornerRES.lib"
PORTS = ["vdd", "vss", "iovdd", "iovss", "bias"]
FIGURE = "leak_ua"
QUOTES = "'\""

# VBIC weak avalanche. TAVC stays as it is, because it only scales AVC2 with
# temperature and has nothing left to scale once AVC2 is 0.
AVALANCHE = ("avc1", "avc2")

COLUMNS = ["cell", "hbt", "res", "temp_c", "vdd_v", "leak_kit_ua", "leak_no_avalanche_ua", "avalanche_share",
           "zeroed", "zeroed_cards", "model_file"]


class AvalancheError(Exception):
    pass


# CORNER LIBRARY

def read_text(path, what, encoding="utf-8"):
    path = Path(path)
    try:
        return path.read_text(encoding=encoding)
    except FileNotFoundError:
        raise AvalancheError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AvalancheError(f"{path}: cannot read {what} ({error})") from None


def section_lines(corner, section):
    """Lines between .LIB section and its .ENDL, and the model files that they include."""
    corner = Path(corner)
    lines = read_text(corner, "kit corner library").splitlines()
    body, includes, inside, found = [], [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
                if found:
                    raise AvalancheError(f"{corner}:{number}: section {section} twice")
                inside = found = True
            continue
        if keyword == ".endl":
            inside = False
            continue
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise AvalancheError(f"{corner}:{number}: include line not understood: {line.strip()}")
            model = corner.parent / words[1].strip(QUOTES)
            if not model.is_file():
                raise AvalancheError(f"{model}: kit model file missing (included by {section} of {corner})")
            includes.append(model)
        elif keyword == ".lib":
            raise AvalancheError(f"{corner}:{number}: nested .lib in section {section}")
        body.append(line)
    if not found:
        raise AvalancheError(f"{corner}: no section {section}")
    if inside:
        raise AvalancheError(f"{corner}: section {section} has no .ENDL")
    if not includes:
        raise AvalancheError(f"{corner}: section {section} includes no model file")
    return body, includes


# MODEL CARDS

MODEL = re.compile(r"\s*\.model\s+(\S+)\s+(\w+)", re.IGNORECASE)
PAIR = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s='{}]+)")


def pairs(line, start, source, number):
    """(name, value start, value end) of every name = value pair in line from start."""
    found = []
    position = start
    while line[position:].strip():
        match = PAIR.match(line, position)
        if not match:
            raise AvalancheError(f"{source}:{number}: model card line not understood: {line.strip()}")
        found.append((match.group(1), match.start(2), match.end(2)))
        position = match.end()
    return found


def zero_avalanche(text, source):
    """text with AVC1 and AVC2 set to 0 on every npn model card, and the zeroed parameters of each card."""
    lines = text.splitlines(keepends=True)
    cards = []
    card = None
    for index, line in enumerate(lines):
        number = index + 1
        stripped = line.strip()
        words = stripped.split()
        if words and words[0].lower() == ".model":
            card = None
            match = MODEL.match(line)
            if not match:
                raise AvalancheError(f"{source}:{number}: model card line not understood: {stripped}")
            if match.group(2).lower() == "npn":
                card = {"name": match.group(1), "line": number}
                card["pairs"] = [(index, pair) for pair in pairs(line, match.end(), source, number)]
                cards.append(card)
            continue
        if card is None:
            continue
        if stripped.startswith("+"):
            card["pairs"] += [(index, pair) for pair in pairs(line, line.index("+") + 1, source, number)]
        elif stripped and not stripped.startswith("*"):
            card = None

    if not cards:
        raise AvalancheError(f"{source}: no npn model card")

    # values are replaced from the end of each line, so earlier spans stay valid
    edits = {}
    zeroed = []
    for card in cards:
        names = []
        for index, (name, start, end) in card["pairs"]:
            if name.lower() in AVALANCHE:
                edits.setdefault(index, []).append((start, end))
                names.append(name)
        missing = [parameter for parameter in AVALANCHE if parameter not in {name.lower() for name in names}]
        if missing:
            raise AvalancheError(f"{source}:{card['line']}: npn card {card['name']} has no "
                                 f"{' or '.join(missing)}, so its avalanche term cannot be zeroed")
        zeroed.append((card["name"], tuple(names)))
    for index, spans in edits.items():
        line = lines[index]
        for start, end in sorted(spans, reverse=True):
            line = line[:start] + "0" + line[end:]
        lines[index] = line
    return "".join(lines), zeroed


@dataclass(frozen=True)
class Zeroed:
    model_file: str
    card: str
    parameters: tuple


def corner_copy(corner, section, folder):
    """One section of a corner library, copied into folder with avalanche zeroed on every npn card it pulls in."""
    folder = Path(folder)
    body, includes = section_lines(corner, section)
    folder.mkdir(parents=True, exist_ok=True)

    copies = {}
    zeroed = []
    for model in includes:
        # the kit's model files carry Latin-1 units (um, degrees) in their comments
        text = read_text(model, "kit model file", "latin-1")
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if words and words[0].lower() in (".include", ".inc", ".lib"):
                raise AvalancheError(f"{model}:{number}: the model file includes another file, which the copy would lose")
        if re.search(r"^\s*\.model\s+\S+\s+npn\b", text, re.IGNORECASE | re.MULTILINE):
            text, cards = zero_avalanche(text, model)
            zeroed += [Zeroed(model.name, name, parameters) for name, parameters in cards]
        copies[model.name] = folder / model.name
        copies[model.name].write_text(text, encoding="latin-1")
    if not zeroed:
        raise AvalancheError(f"{corner}: section {section} pulls in no npn model card")

    lines = [f".LIB {section}"]
    for line in body:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            line = f"{words[0]} {copies[Path(words[1].strip(QUOTES)).name]}"
        lines.append(line)
    lines.append(f".ENDL {section}")
    copy = folder / Path(corner).name
    copy.write_text("\n".join(lines) + "\n")
    return copy, zeroed


# DECK

def check_ports(netlist, cell):
    text = read_text(netlist, "cell netlist")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise AvalancheError(f"{netlist}: no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    if ports != PORTS:
        raise AvalancheError(f"{netlist}: {cell} has ports {' '.join(ports)}, the bench needs {' '.join(PORTS)}")


def deck(bench, cell, netlist, hbt_corners, hbt, res_corners, res, temp, vdd):
    """The leak bench with corners, cell, temperature and supply put in."""
    lines = read_text(bench, "bench").splitlines()
    if not any(line.split()[-1:] == [cell] and line.lower().startswith("x") for line in lines):
        raise AvalancheError(f"{bench}: no instance of {cell}")
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise AvalancheError(f"{bench}: {len(controls)} .control sections, expected one")

    header = [
        "",
        "* CORNERS, CELL AND POINT",
        f".lib {hbt_corners} {hbt}",
        f".lib {res_corners} {res}",
        f".include {netlist}",
        f".param vdd={vdd}",
        f".temp {temp}",
        "",
        "* The share is the difference of two currents that lie closer than the",
        "* default reltol of 1e-3, so both runs solve to 1e-6.",
        ".options itl1=200 itl6=10 reltol=1e-6 abstol=1e-15",
    ]
    control = ["set num_threads=1", "option numdgt=10"]
    index = controls[0] + 1
    return "\n".join([lines[0]] + header + lines[1:index] + control + lines[index:]) + "\n"


# NGSPICE OUTPUT

GMIN_STARTED = "Note: Starting dynamic gmin stepping"
GMIN_COMPLETED = "Note: Dynamic gmin stepping completed"

# On the way to the point the kit's npn13G2 (self-heating on) can hand its
# temperature limiter a NaN, the first Newton attempt can meet a singular
# matrix and the rhigh resistors can flag the overshoot, before dynamic gmin
# stepping reaches the point. Those lines are accepted, and any other is not.
KNOWN = [re.compile(pattern) for pattern in (
    r"Note: No compatibility mode selected!",
    r"Circuit: .*",
    r"Using .+ as Direct Linear Solver",
    r"No\. of Data Rows : 1",
    r"Note: Simulation executed from \.control section",
    r"The temperature limiting function received NaN\.",
    r"Please check your power dissipation and improve your heat sink Rth!",
    r"This message will be shown only once\.",
    r"Warning: singular matrix:\s+check node \S+",
    r"OSDI\(debug\) \S+: WARNING: V\(\w+,\w+\) voltage is greater than specified by vmax",
    re.escape(GMIN_STARTED),
    re.escape(GMIN_COMPLETED),
)]
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = \S+")
LEAK = re.compile(rf"{FIGURE} = (\S+)")


def read_figure(output, temp):
    """The leakage printed by one run, in uA."""
    figures, temperatures, known = [], [], []
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        if any(pattern.fullmatch(line) for pattern in KNOWN):
            known.append(line)
            continue
        if match := TEMPERATURE.fullmatch(line):
            temperatures.append(match.group(1))
        elif match := LEAK.fullmatch(line):
            figures.append(match.group(1))
        else:
            raise AvalancheError(f"ngspice printed a line not understood: {line}")
    if known.count(GMIN_STARTED) != known.count(GMIN_COMPLETED):
        raise AvalancheError("ngspice started gmin stepping and did not complete it")
    if temperatures != [f"{float(temp):.6f}"]:
        raise AvalancheError(f"ngspice ran at TEMP {' '.join(temperatures) or 'none'}, not {temp}")
    if len(figures) != 1:
        raise AvalancheError(f"ngspice printed {FIGURE} {len(figures)} times, expected once")
    try:
        figure = float(figures[0])
    except ValueError:
        raise AvalancheError(f"ngspice printed {FIGURE} = {figures[0]}, not a number") from None
    if not math.isfinite(figure):
        raise AvalancheError(f"ngspice printed {FIGURE} = {figures[0]}")
    return figure


def simulate(text, folder, kit_path, temp):
    try:
        run = ngspice.run(folder, text, name="leak.sp", temp=temp, pdk_root=kit_path)
    except ngspice.NgspiceError as error:
        raise AvalancheError(str(error)) from None
    try:
        return read_figure(run.log, temp)
    except AvalancheError as error:
        raise AvalancheError(f"{folder.name} run: {error}") from None


# SHARE

def avalanche_share(leak_kit, leak_no_avalanche):
    if not leak_kit > 0:
        raise AvalancheError(f"kit leakage {leak_kit} uA is not positive")
    if not leak_no_avalanche > 0:
        raise AvalancheError(f"leakage without avalanche {leak_no_avalanche} uA is not positive")
    if leak_no_avalanche > leak_kit:
        raise AvalancheError(f"leakage without avalanche {leak_no_avalanche} uA is above the kit's {leak_kit} uA")

    # Equal figures to ten digits point to a run that read the kit's model twice.
    if leak_no_avalanche == leak_kit:
        raise AvalancheError(f"leakage without avalanche equals the kit's {leak_kit} uA, so the zeroed copy was not read")
    return 1 - leak_no_avalanche / leak_kit


@dataclass(frozen=True)
class Result:
    cell: str
    hbt: str
    res: str
    temp: float
    vdd: float
    leak_kit: float
    leak_no_avalanche: float
    share: float
    zeroed: list
    decks: dict
    model_copy: Path


def measure(cell, hbt, res, temp, vdd, pdk_root=None, netlist=None, bench=BENCH):
    """Leakage from vdd with the kit's HBT corner and with a copy of it whose avalanche is zeroed."""
    try:
        kit_path = kit.kit_root(pdk_root).resolve()
    except kit.KitError as error:
        raise AvalancheError(str(error)) from None
    models = kit_path / MODELS
    hbt_corners, res_corners = models / HBT_CORNERS, models / RES_CORNERS
    section_lines(res_corners, res)
    netlist = Path(netlist).resolve() if netlist else REPOSITORY / "cells" / f"{cell}.spice"
    check_ports(netlist, cell)

    with tempfile.TemporaryDirectory(prefix="duneclamp-avalanche-") as temporary:
        folder = Path(temporary).resolve()
        if folder.is_relative_to(kit_path.parent):
            raise AvalancheError(f"{folder}: the temporary folder lies under PDK_ROOT")
        copy, zeroed = corner_copy(hbt_corners, hbt, folder / "models")
        decks = {
            "kit": deck(bench, cell, netlist, hbt_corners, hbt, res_corners, res, temp, vdd),
            "no_avalanche": deck(bench, cell, netlist, copy, hbt, res_corners, res, temp, vdd),
        }
        figures = {name: simulate(text, folder / name, kit_path, temp) for name, text in decks.items()}

    share = avalanche_share(figures["kit"], figures["no_avalanche"])
    return Result(cell, hbt, res, temp, vdd, figures["kit"], figures["no_avalanche"], share, zeroed, decks, copy)


# REPORT

def zeroed_summary(result):
    names = []
    for entry in result.zeroed:
        names += [name for name in entry.parameters if name not in names]
    model_files = sorted({entry.model_file for entry in result.zeroed})
    return " ".join(names), len(result.zeroed), " ".join(model_files)


def csv_text(result):
    names, cards, model_files = zeroed_summary(result)
    stream = io.StringIO()
    stream.write("# generated by python -m duneclamp.avalanche\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    writer.writerow([result.cell, result.hbt, result.res, f"{result.temp:g}", f"{result.vdd:g}",
                     f"{result.leak_kit:.10g}", f"{result.leak_no_avalanche:.10g}", f"{result.share:.6g}",
                     names, cards, model_files])
    return stream.getvalue()


def table(result):
    names, cards, model_files = zeroed_summary(result)
    rows = [("cell", "hbt", "res", "temp C", "vdd V", "kit uA", "no avalanche uA", "share"),
            (result.cell, result.hbt, result.res, f"{result.temp:g}", f"{result.vdd:g}",
             f"{result.leak_kit:.7g}", f"{result.leak_no_avalanche:.7g}", f"{result.share:.4g}")]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(f"zeroed {names} on {cards} npn cards of {model_files}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.avalanche", description=__doc__)
    parser.add_argument("cell", help="cell, read from cells/NAME.spice")
    parser.add_argument("-o", "--output", required=True, help="CSV to write")
    # the fast corner of signoff/dune_clamp.limits.toml pairs res_bcs with hbt_bcs
    parser.add_argument("--hbt", default="hbt_bcs", help="section of the kit's cornerHBT.lib")
    parser.add_argument("--res", default="res_bcs", help="section of the kit's cornerRES.lib")
    parser.add_argument("--temp", type=float, default=125.0, help="temperature in C")
    parser.add_argument("--vdd", type=float, default=1.32, help="vdd in V")
    parser.add_argument("--pdk-root", type=Path, help="PDK root (default from PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        result = measure(args.cell, args.hbt, args.res, args.temp, args.vdd, args.pdk_root)
        files.write_text(args.output, csv_text(result))
    except (AvalancheError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())

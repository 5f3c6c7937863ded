"""Leakage of a string cell against its shunt or bias resistor, one DC operating point a run."""

import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duneclamp import cellparams, files, finder, kit, ngspice, pincap, spice
from duneclamp.corners import NAMED_CORNERS, PASSIVE, Corner

REPOSITORY = Path(__file__).resolve().parent.parent
OUTPUT = "leak.txt"

MOST_OHMS = 10e6
CLAMP_ON_AMPS = 1e-3
IOVDD = 3.3
VDD = 1.32              # vdd of the leak_ua rows of the limits file
LEAK_LIMIT = 1e-6       # max of the same rows, drawn on the plots

LEAK = "leak"
CLAMP_ON = "clamp on"
FAILED = "failed"

COLUMNS = ["cell", "corner", "hbt", "res", "temp_c", "vdd_v", "r_ohm", "i_a", "state"]

# gminsteps=1 and srcsteps=1 select ngspice's adaptive gmin and source
# stepping, each step held to itl2 iterations. The spice3 gmin stepping in ten
# fixed steps did not reach rs4_trig's point at R = 10 kOhm, 1.8 V, the fast
# corner and 125 C, which the adaptive stepping reaches. reltol and abstol are
# tightened because mr4 at 75 C moves by under 0.1 % from 2 kOhm to 34 kOhm.
# noopiter skips the first Newton attempt from the junction start voltages,
# which puts NaN on every node of rs4 at R = 48.77 kOhm, slow and 75 C, after
# which no stepping recovers (doc/ngspice_warnings.md).
OPTIONS = ".options itl1=200 itl2=100 gminsteps=1 srcsteps=1 noopiter reltol=1e-6 abstol=1e-15"

# Minimum of the leakage over R in "ESD-Protection Design With Extra
# Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process",
# section V, Fig. 14, for its RS and MR strings
PAPER = {
    "rs4": "10 kOhm, 1.5 to 2 nA at 125 C and 1.8 V",
    "mr4": "20 kOhm, 1.5 to 2 nA at 125 C and 1.8 V",
}
PAPER_SOURCE = "section V, Fig. 14"

HBT_CARDS = "libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
CARD_TEMPERATURES = re.compile(r"^\*\s*Temp:\s*([+-]?\d+(?:\.\d*)?)\s*\W?\s*C\s*-\s*([+-]?\d+(?:\.\d*)?)\s*\W?\s*C\s*$",
                               re.I)


class SweepError(Exception):
    pass


# PYTHON

def plotting(program):
    """matplotlib's pyplot on the Agg backend, or SweepError with the fix where this Python lacks it."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError as error:
        here = Path.cwd().resolve() == REPOSITORY
        make = "make cells" if here else f"make -C {REPOSITORY} cells"
        activate = ".venv/bin/activate" if here else REPOSITORY / ".venv/bin/activate"
        raise SweepError(f"{sys.executable} has no {error.name or 'matplotlib'}, which {program} needs; "
                         f"run {make}, then activate the project's venv with . {activate}") from None
    return pyplot


# CELLS

@dataclass(frozen=True)
class Swept:
    resistor: str       # with_settings key of R
    segments: str       # with_settings key of the segment count
    drawn: cellparams.StringParams
    chains: tuple       # (from net, to net) of each swept rhigh chain in the layout
    extracted: str


CELLS = {
    "rs4": Swept("R", "segments", cellparams.RS4, (("vdd", "col"),), "build/extracted/rs4.spice"),
    "mr4": Swept("R", "segments", cellparams.MR4, (("bias", "c1"), ("c1", "c2")), "build/extracted/mr4.spice"),
    "rs4_trig": Swept("string.R", "string.segments", cellparams.RS4_TRIG.string, (("vdd", "col"),),
                      "build/extracted_own/rs4_trig.spice"),
}


# CORNERS

def parse_corners(text):
    corners = []
    for word in text.split(","):
        word = word.strip()
        if word in NAMED_CORNERS:
            hbt, res = NAMED_CORNERS[word]
        else:
            hbt, slash, res = word.partition("/")
            if not slash or hbt not in PASSIVE or res not in PASSIVE:
                raise SweepError(f"unknown corner {word!r}; write typ, slow, fast or HBT/RES "
                                 f"from {', '.join(PASSIVE)}, such as bcs/typ")
        if any((corner.hbt, corner.res) == (hbt, res) for corner in corners):
            raise SweepError(f"corner {word} gives hbt_{hbt} and res_{res} a second time")
        corners.append(Corner(word, hbt, res))
    return corners


# RANGES

OHMS = re.compile(r"(\d+(?:\.\d*)?|\.\d+)([kM]?)")
SUFFIXES = {"": 1.0, "k": 1e3, "M": 1e6}


def parse_ohms(text):
    match = OHMS.fullmatch(text.strip())
    if not match:
        raise SweepError(f"{text.strip()!r} is no resistance; write ohms with an optional k or M, such as 4.7k or 2M")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def parse_range(text):
    start, colon, stop = text.partition(":")
    if not colon or ":" in stop:
        raise SweepError(f"--r {text!r} is not FROM:TO, such as 2k:40k")
    low, high = parse_ohms(start), parse_ohms(stop)
    if low <= 0:
        raise SweepError(f"--r {text}: FROM must be above 0 ohm")
    if low >= high:
        raise SweepError(f"--r {text}: FROM must lie below TO")
    if high > MOST_OHMS:
        raise SweepError(f"--r {text}: TO is above the limit of {ohms_text(MOST_OHMS)}")
    return low, high


def log_points(low, high, count):
    """count resistances from low to high in equal ratios, inner ones rounded to four digits."""
    if count < 2:
        raise SweepError(f"--points must be at least 2, got {count}")
    ratio = (high / low) ** (1 / (count - 1))
    inner = [float(f"{low * ratio ** index:.4g}") for index in range(1, count - 1)]
    return [low, *inner, high]


def card_temperatures(path=None):
    """(lowest, highest) temperature in C that the kit's npn13G2 card states for itself."""
    path = Path(path) if path else kit.kit_root() / HBT_CARDS
    try:
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise SweepError(f"{path}: unreadable ({error.strerror or error})") from None

    # the card's comment block runs from the .ends above its .subckt line
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+npn13G2\s", line, re.I)]
    if len(starts) != 1:
        raise SweepError(f"{path}: {len(starts)} .subckt npn13G2 lines, expected 1")
    first = starts[0]
    while first > 0 and not lines[first - 1].lower().startswith(".ends"):
        first -= 1
    found = [CARD_TEMPERATURES.match(line) for line in lines[first:starts[0]] if re.match(r"\*\s*Temp:", line, re.I)]
    if len(found) != 1 or not found[0]:
        raise SweepError(f"{path}: the npn13G2 card states no temperature range on one 'Temp:' line")
    low, high = float(found[0].group(1)), float(found[0].group(2))
    if low >= high:
        raise SweepError(f"{path}: the npn13G2 card's temperature range {low:g} C to {high:g} C is empty")
    return low, high


def parse_temps(text, allowed):
    """Temperatures in C of a comma list, each inside allowed, the (lowest, highest) of the kit's card."""
    temps = []
    for word in text.split(","):
        try:
            temp = float(word)
        except ValueError:
            raise SweepError(f"--temp {text!r}: {word.strip()!r} is no temperature in C") from None
        if not math.isfinite(temp):
            raise SweepError(f"--temp {text!r}: {word.strip()} C is no temperature")
        if not allowed[0] <= temp <= allowed[1]:
            raise SweepError(f"--temp {text!r}: {temp:g} C lies outside {allowed[0]:g} C to {allowed[1]:g} C, "
                             f"the range of the kit's npn13G2 card")
        if temp in temps:
            raise SweepError(f"--temp {text!r}: {temp:g} C is given twice")
        temps.append(temp)
    return temps


def ohms_text(ohms):
    for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm")):
        if ohms >= scale:
            return f"{ohms / scale:.4g} {unit}"
    return f"{ohms:.4g} Ohm"


# SCHEMATIC NETLISTS

# The swept resistor is drawn in one segment, so that 2 kOhm stays above the
# rhigh minimum length (0.68 um, where four segments would be 0.17 um each).
def settings(cell, ohms):
    swept = CELLS[cell]
    return [f"{swept.resistor}={ohms:.10g}", f"{swept.segments}=1"]


# The fallback writer runs in this process, because a writer process for
# every point took about 1.6 s, eight times the point's own ngspice run.
# tests/test_netlist.py holds the two writers to the same netlist off the
# default point.
def write_schematic(cell, ohms, path):
    try:
        params = cellparams.with_settings(spice.PARAMS[cell], settings(cell, ohms))
        text = spice.netlist(cell, spice.CELLS[cell](params))
    except (ValueError, cellparams.CellParamError) as error:
        raise SweepError(f"{cell} at R = {ohms_text(ohms)}: the netlist writer failed: {error}") from None
    note = spice.settings_note(settings(cell, ohms))
    path.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(path, f"* {cell} schematic, generated by duneclamp.spice (fallback writer){note}; do not edit\n"
                     + text)


# EXTRACTED NETLISTS

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = NUMBER.fullmatch(text.strip("'\""))
    if not match:
        raise SweepError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Resistor:
    name: str
    first: int          # first and last line of its card
    last: int
    words: list
    ends: tuple         # p and n nets
    length: float       # m


def subckt_rhigh(lines, cell, where):
    """Every rhigh instance of .subckt cell, its card's continuation lines joined."""
    cards, inside, found = [], False, False
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and line.startswith("+") and cards:
            cards[-1][1] = index
            cards[-1][2] += line[1:].split()
        elif inside and words:
            cards.append([index, index, words])
    if not found:
        raise SweepError(f"{where}: no .subckt {cell}")

    resistors = []
    for first, last, words in cards:
        if not words[0].lower().startswith("x"):
            continue
        named = [index for index, word in enumerate(words) if "=" in word]
        model = (named[0] if named else len(words)) - 1
        if words[model].lower() != "rhigh":
            continue
        nodes = words[1:model]
        lengths = [word.split("=", 1)[1] for word in words[model + 1:] if word.lower().startswith("l=")]
        if len(nodes) != 3 or len(lengths) != 1:
            raise SweepError(f"{where}:{first + 1}: rhigh instance {words[0]} not understood: {' '.join(words)}")
        resistors.append(Resistor(words[0], first, last, words, (nodes[0], nodes[1]), spice_number(lengths[0])))
    return resistors


def chain(resistors, start, end, used, where):
    """The rhigh devices in series from net start to net end, through nets that touch nothing else of them."""
    found, net = [], start
    while net != end:
        touching = [resistor for resistor in resistors if net in resistor.ends and resistor.name not in used]
        if not touching:
            if found:
                raise SweepError(f"{where}: the rhigh chain from {start} stops at {net}, short of {end}")
            raise SweepError(f"{where}: no rhigh device touches {start}")
        if len(touching) > 1:
            names = " ".join(resistor.name for resistor in touching)
            raise SweepError(f"{where}: the rhigh chain from {start} branches at {net} ({names})")
        resistor = touching[0]
        found.append(resistor)
        used.add(resistor.name)
        net = resistor.ends[1] if resistor.ends[0] == net else resistor.ends[0]
    return found


def swept_resistors(text, cell, where):
    swept = CELLS[cell]
    resistors = subckt_rhigh(text.splitlines(), cell, where)
    drawn = float(swept.drawn.length) * 1e-6
    found, used = [], set()
    for start, end in swept.chains:
        part = chain(resistors, start, end, used, where)
        if len(part) != swept.drawn.segments:
            raise SweepError(f"{where}: the rhigh chain from {start} to {end} holds {len(part)} devices, "
                             f"where {cell} draws {swept.drawn.segments}")
        for resistor in part:
            if abs(resistor.length / drawn - 1) > 0.005:
                raise SweepError(f"{where}: {resistor.name} from {start} to {end} is {resistor.length * 1e6:.6g} um "
                                 f"long, where {cell} draws {drawn * 1e6:.6g} um")
        found += part
    return found


# Each segment keeps the model's head resistance, which l does not scale. At a
# nominal 2 kOhm the extracted chain of four reads 3.47 kOhm in ngspice (typ,
# 27 C), where the one-segment schematic reads 2.52 kOhm.
def scaled_extracted(text, cell, ohms, where):
    """The extracted netlist with the l of every swept rhigh device scaled by R over R drawn."""
    lines = text.splitlines()
    factor = ohms / CELLS[cell].drawn.R
    for resistor in sorted(swept_resistors(text, cell, where), key=lambda resistor: -resistor.first):
        words = [f"l={resistor.length * factor:.6g}" if word.lower().startswith("l=") else word
                 for word in resistor.words]
        lines[resistor.first:resistor.last + 1] = [" ".join(words)]
    return "\n".join(lines) + "\n"


def read_extracted(cell):
    path = Path(CELLS[cell].extracted)
    making = "make extracted-own" if cell == "rs4_trig" else "signoff extract signoff/dune_clamp.toml"
    if not path.is_file():
        raise SweepError(f"{path}: no extracted netlist of {cell}; run {making} first")
    return path, path.read_text()


def make_netlists(cell, resistances, folder, extracted, jobs):
    """{R: netlist path} for every resistance."""
    paths = {ohms: (folder / f"r{round(ohms)}.spice").resolve() for ohms in resistances}
    if extracted:
        source, text = read_extracted(cell)
        for ohms, path in paths.items():
            files.write_text(path, scaled_extracted(text, cell, ohms, source))
        return paths
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda ohms: write_schematic(cell, ohms, paths[ohms]), resistances))
    return paths


# RUNS

@dataclass(frozen=True)
class Point:
    corner: Corner
    temp: float
    ohms: float

    @property
    def name(self):
        return f"{self.corner.hbt}_{self.corner.res}_t{self.temp:g}_r{round(self.ohms)}"


@dataclass(frozen=True)
class Outcome:
    point: Point
    state: str
    amps: float | None
    message: str = ""


def deck(cell, netlist, point, vdd):
    lines = [f"* {cell} leakage at R = {ohms_text(point.ohms)}, {point.corner.name}, {point.temp:g} C, "
             f"written by duneclamp.sweep"]
    lines += point.corner.models(vdd, point.temp)
    lines += [f".include {netlist}", f".temp {point.temp:g}", OPTIONS, ""]

    # bias sits on the supply as on the leak benches, so mr4's current holds its bias chain's
    lines += [f"vsupply vdd 0 {vdd:g}", f"vio iovdd 0 {IOVDD:g}", f"xdut vdd 0 iovdd 0 vdd {cell}", ""]
    lines += [".control", "option numdgt=7", "op", "let isupply = -i(vsupply)", f"print isupply > {OUTPUT}",
              ".endc", ".end", ""]
    return "\n".join(lines)


TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING_DONE = re.compile(r"stepping completed", re.I)
CURRENT = re.compile(r"isupply = (\S+)")


def read_point(folder, temp):
    """(state, amperes, message) of a finished run, from its log and its printed current."""
    folder = Path(folder)
    try:
        log = (folder / "ngspice.log").read_text(errors="replace")
    except OSError:
        return FAILED, None, f"{folder}: no ngspice.log"

    said = pincap.ERRORS.search(log)
    if said:
        return FAILED, None, f"{folder}: {log[said.start():].splitlines()[0].strip()}"
    singular = list(SINGULAR.finditer(log))
    if singular and not STEPPING_DONE.search(log, singular[-1].end()):
        return FAILED, None, f"{folder}: a singular matrix was left unresolved"
    temperatures = TEMPERATURE.findall(log)
    if len(temperatures) != 1 or abs(float(temperatures[0]) - temp) > 1e-6:
        return FAILED, None, f"{folder}: ngspice ran at TEMP {' '.join(temperatures) or 'none'}, not {temp:g}"

    try:
        printed = (folder / OUTPUT).read_text().split("\n")
    except OSError:
        return FAILED, None, f"{folder}: no {OUTPUT}"
    values = [match.group(1) for line in printed if (match := CURRENT.fullmatch(line.strip()))]
    if len(values) != 1 or len([line for line in printed if line.strip()]) != 1:
        return FAILED, None, f"{folder}: {OUTPUT} holds no single current"
    try:
        amps = float(values[0])
    except ValueError:
        amps = math.nan
    if not math.isfinite(amps) or amps <= 0:
        return FAILED, None, f"{folder}: the current from vdd reads {values[0]} A"
    return (CLAMP_ON if amps > CLAMP_ON_AMPS else LEAK), amps, ""


def run_point(cell, netlist, point, vdd, folder):
    try:
        ngspice.run(folder, deck(cell, netlist, point, vdd), output=OUTPUT, temp=point.temp)
    except (ngspice.NgspiceError, kit.KitError) as error:
        return Outcome(point, FAILED, None, str(error))
    return Outcome(point, *read_point(folder, point.temp))


# RESULTS

def first_seen(values):
    """{value: rank} in the order the values first occur."""
    ranks = {}
    for value in values:
        ranks.setdefault(value, len(ranks))
    return ranks


def csv_text(cell, vdd, outcomes):
    """Rows by corner and temperature in the order given, and by R upward."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    corners = first_seen(outcome.point.corner for outcome in outcomes)
    temps = first_seen(outcome.point.temp for outcome in outcomes)
    order = sorted(outcomes, key=lambda outcome: (corners[outcome.point.corner], temps[outcome.point.temp],
                                                  outcome.point.ohms))
    for outcome in order:
        point = outcome.point
        amps = "" if outcome.amps is None else f"{outcome.amps:.8g}"
        writer.writerow([cell, point.corner.name, f"hbt_{point.corner.hbt}", f"res_{point.corner.res}",
                         f"{point.temp:g}", f"{vdd:g}", f"{point.ohms:.6g}", amps, outcome.state])
    return stream.getvalue()


def curves(outcomes):
    """{(corner, temp): outcomes by R}, in the order the points were given."""
    found = {}
    for outcome in outcomes:
        found.setdefault((outcome.point.corner, outcome.point.temp), []).append(outcome)
    return {key: sorted(group, key=lambda outcome: outcome.point.ohms) for key, group in found.items()}


def resistances_in(group, state):
    return [outcome.point.ohms for outcome in group if outcome.state == state]


def finder_text(group):
    leak = [(outcome.point.ohms, outcome.amps) for outcome in group if outcome.state == LEAK]
    if not leak:
        return "no leak points"
    try:
        text = str(finder.find(leak))
    except finder.FinderError as error:
        text = f"refused: {error}"
    left = [f"{len(resistances_in(group, state))} {state}" for state in (CLAMP_ON, FAILED) if resistances_in(group, state)]
    return f"{text}, from the leak points only ({' and '.join(left)} left out)" if left else text


def table(cell, vdd, outcomes):
    rows = [("corner", "temp C", "leak", "clamp on", "failed", "finder")]
    for (corner, temp), group in curves(outcomes).items():
        counts = [str(len(resistances_in(group, state))) for state in (LEAK, CLAMP_ON, FAILED)]
        rows.append((corner.name, f"{temp:g}", *counts, finder_text(group)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"{cell} at {vdd:g} V"]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    if cell in PAPER:
        lines.append(f"paper's least leakage ({PAPER_SOURCE}): {PAPER[cell]}")
    return "\n".join(lines)


def current_unit(amps):
    """(scale, unit) of a plot's current axis, uA once the largest current reaches 1 uA, else nA."""
    return (1e6, "uA") if max(amps, default=0.0) >= 1e-6 else (1e9, "nA")


# Colour by temperature and dashes and marker by corner, so that no two
# curves of a plot look alike where matplotlib's ten colours would repeat
def curve_styles(keys):
    """{(corner name, temp): matplotlib style} for the curves of one plot."""
    corners = list(dict.fromkeys(corner for corner, _ in keys))
    temps = list(dict.fromkeys(temp for _, temp in keys))
    dashes = ["-", "--", ":", "-."]
    markers = ["o", "s", "^", "D", "v", "P"]
    styles = {}
    for corner, temp in keys:
        which = corners.index(corner)
        styles[corner, temp] = {"color": f"C{temps.index(temp) % 10}", "linestyle": dashes[which % len(dashes)],
                                "marker": markers[(which // len(dashes) + which) % len(markers)]}
    return styles


def plot(cell, vdd, outcomes, path):
    pyplot = plotting("python -m duneclamp.sweep")
    scale, unit = current_unit([outcome.amps for outcome in outcomes if outcome.state == LEAK])

    figure, axes = pyplot.subplots(figsize=(8, 5.5))
    groups = curves(outcomes)
    styles = curve_styles([(corner.name, temp) for corner, temp in groups])
    for (corner, temp), group in groups.items():
        leak = [(outcome.point.ohms, outcome.amps) for outcome in group if outcome.state == LEAK]
        label = f"{corner.name}, {temp:g} C"
        for state in (CLAMP_ON, FAILED):
            left = resistances_in(group, state)
            if left:
                label += f"\n  {state} at {', '.join(ohms_text(ohms) for ohms in left)}"
        axes.loglog([ohms for ohms, _ in leak], [amps * scale for _, amps in leak], label=label,
                    **styles[corner.name, temp])

    save_plot(figure, axes, cell, f"{cell} leakage at {vdd:g} V, clamp-on points left off", path, scale, unit)
    pyplot.close(figure)


def save_plot(figure, axes, cell, title, path, scale, unit):
    """Axes, leakage limit, title and legend of a leakage plot against R, written as a PNG."""
    source = "vdd and bias" if cell == "mr4" else "vdd"
    axes.axhline(LEAK_LIMIT * scale, color="red", linestyle="--", linewidth=1,
                 label=f"{LEAK_LIMIT * 1e6:g} uA leakage limit")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.yaxis.set_major_formatter(lambda value, _: f"{value:g}")
    axes.set_xlabel("R (ohm)")
    axes.set_ylabel(f"current from {source} ({unit})")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    with files.replacing(path) as temporary:
        figure.savefig(temporary, format="png", dpi=120)


def finish(cell, vdd, outcomes, output, name):
    """Writes the CSV and the plot, prints the table and the failures, and returns the exit status."""
    output = Path(output)
    files.write_text(output / f"{name}.csv", csv_text(cell, vdd, outcomes))
    plot(cell, vdd, outcomes, output / f"{name}.png")
    print(table(cell, vdd, outcomes))
    print(f"wrote {output / f'{name}.csv'} and {output / f'{name}.png'}")
    failed = [outcome for outcome in outcomes if outcome.state == FAILED]
    for outcome in failed:
        print(f"failed: {outcome.message}", file=sys.stderr)
    return 1 if failed else 0


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.sweep", description=__doc__)
    parser.add_argument("cell", choices=list(CELLS))
    parser.add_argument("--r", required=True, help="FROM:TO in ohm with k or M, up to 10M, such as 2k:40k")
    parser.add_argument("--points", type=int, default=9, help="resistances in equal ratios (default 9)")
    parser.add_argument("--temp", default="125", help="comma list in C inside the kit's npn13G2 range (default 125); "
                                                      "a list that starts below 0 takes =, such as --temp=-40,125")
    parser.add_argument("--corner", default="typ", help="comma list of typ, slow, fast or HBT/RES such as bcs/typ")
    parser.add_argument("--vdd", type=float, default=VDD, help=f"in V (default {VDD:g})")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: every core)")
    parser.add_argument("--extracted", action="store_true",
                        help="scale the swept rhigh devices of the extracted netlist in place of the schematic")
    parser.add_argument("-o", "--output", default="build/sweep")
    args = parser.parse_args(argv)

    try:
        plotting(parser.prog)
        allowed = card_temperatures()
    except (SweepError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        resistances = log_points(*parse_range(args.r), args.points)
        temps = parse_temps(args.temp, allowed)
        corners = parse_corners(args.corner)
        if not math.isfinite(args.vdd) or args.vdd <= 0:
            raise SweepError(f"--vdd {args.vdd:g}: must be above 0 V")
        if args.jobs < 1:
            raise SweepError(f"--jobs {args.jobs}: must be at least 1")
    except SweepError as error:
        parser.error(str(error))

    name = f"{args.cell}_extracted" if args.extracted else args.cell
    folder = Path(args.output) / name
    started = time.monotonic()
    try:
        for corner in corners:
            corner.models(args.vdd, temps[0])
        netlists = make_netlists(args.cell, resistances, folder / "netlists", args.extracted, args.jobs)
    except (SweepError, pincap.PinCapError, kit.KitError, files.WriteError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    points = [Point(corner, temp, ohms) for corner in corners for temp in temps for ohms in resistances]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(
            lambda point: run_point(args.cell, netlists[point.ohms], point, args.vdd, folder / point.name), points))
    seconds = time.monotonic() - started

    try:
        status = finish(args.cell, args.vdd, outcomes, args.output, name)
    except files.WriteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(points)} runs in {seconds:.1f} s with {args.jobs} jobs")
    return status


if __name__ == "__main__":
    sys.exit(main())

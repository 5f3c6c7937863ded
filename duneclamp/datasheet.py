"""doc/datasheet.md from signoff's run, the kit clamp bench, the kit's LEF, the avalanche run and the Liberty."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from duneclamp import cellparams, esdstudy, files, kit as kitroot, tlp
from duneclamp.corners import CornerError, read_config as read_signoff_config, read_corners
from duneclamp.lef import LefError, macro_size
from duneclamp.record import RecordError, last_commit, relative, tree_state

REPOSITORY = Path(__file__).resolve().parent.parent
GENERATOR = "python -m duneclamp.datasheet"
COMMAND = "make datasheet"

# SOURCES
SIGNOFF_CONFIG = "signoff/dune_clamp.toml"
SIGNOFF_RUN = f"signoff run {SIGNOFF_CONFIG}"
REPORT = "build/signoff/dune_clamp/report.json"
VALUES = "build/signoff/dune_clamp/spec/values.csv"
KIT = "build/kit/kit_figures.csv"
KIT_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
KIT_LEF_NAME = f"$PDK_ROOT/{kitroot.KIT}/{KIT_LEF}"
AVALANCHE = "build/avalanche/rs4.csv"
LIBERTY = "lib/dune_clamp_tt.lib"
TEMPLATE = "cells/template.json"
OUTPUT = "doc/datasheet.md"

# A source older than any of these files is refused. The Makefile lists the
# same files as the prerequisites of each source.
KIT_CODE = ["duneclamp/kitbench.py", "duneclamp/kitclamp.py", "duneclamp/kit.py", "duneclamp/files.py",
            "duneclamp/corners.py", "duneclamp/ngspice.py", "benches/kit.sp", "benches/kit_tlp.sp",
            "benches/kit_powerup.sp", "signoff/dune_clamp.limits.toml"]
AVALANCHE_CODE = ["duneclamp/avalanche.py", "duneclamp/kit.py", "duneclamp/files.py", "duneclamp/ngspice.py",
                  "benches/avalanche.sp", "cells/rs4.spice"]

# CELLS
STRINGS = ("rs4", "mr4")
CLAMP = "rs4_trig"
CELLS = (*STRINGS, CLAMP)
KIT_CELL = "sg13g2_IOPadVdd"
PINS = ("vdd", "vss", "iovdd", "iovss", "bias")

# FIGURES
LEAK_TEMPS = (25, 75, 125)
LEAK_VDD = Decimal("1.32")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
AVALANCHE_COLUMNS = ["cell", "hbt", "res", "temp_c", "vdd_v", "leak_kit_ua", "leak_no_avalanche_ua",
                     "avalanche_share", "zeroed", "zeroed_cards", "model_file"]

# rs4_trig's spec rows in table order: title, unit shown, and the temperature and
# vdd that values.csv gives with each value (None where it gives only the corner)
CLAMP_ROWS = {
    "v_t1": ("v_t1", "V", None, None),
    "v_hold": ("v_hold at 125 C", "V", 125, None),
    "v_peak_low": ("v_peak, low list", "V", None, None),
    "v_peak_high": ("v_peak, high list", "V", None, None),
    "v_tlp": ("v_tlp at 1.33 A", "V", None, None),
    "v_rev": ("v_rev at -1.33 A", "V", None, None),
    "i_latch_ua": ("i_latch at 1.32 V", "nA", None, LEAK_VDD),
}
PULSE_ROWS = ("v_tlp", "v_peak_low", "v_peak_high")

# signoff's words
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
STANDING = ("pass", "open")
PASSED = ("pass", "measured", "met")
GAVE_VALUES = (*PASSED, "missed")
STRETCH_NOTE = re.compile(r"stretch row (\w+), ([\w ]+?): (.*)", re.S)

# The next extraction writes these words into the netlist's first line.
METAL_WORDS = "metal network"
NEGATION = re.compile(r"\b(no|not|without)\b[^,;]*\bmetal network\b")

# HBM sizing: at least 45 npn13G2 of Nx=10 for 2 kV, 1.33 A peak
HBM_DEVICES = 45
HBM_KV = 2
HBM_PEAK_A = Decimal("1.33")
VCE_RANGE = ("0.4", "2.0")              # V, the npn13G2 model's stated range

# The own extracted netlist holds each ring rail as one ideal node. The drawn
# cell misses these rows with the rails in place, as the design review found.
RAILS_IDEAL = "ring rails ideal"
EDGE_V_TLP = ("2.18", "2.80")           # V at slow, zap at either cell edge (review F25)
WHOLE_PULSE_V_REV = "1.046"             # V at fast, largest over the negative pulse (review F30)


class DatasheetError(Exception):
    pass


# READING

def read_text(path, what, make):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no {what} ({make} writes it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable {what} ({error})") from None


def number(text, where):
    try:
        value = Decimal(text.strip())
    except (InvalidOperation, AttributeError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def positive(value, where):
    if value <= 0:
        raise DatasheetError(f"{where}: {value} is not a positive current")
    return value


def csv_rows(path, text, columns):
    """Rows of a generated CSV as dicts with their line numbers, after its comment lines."""
    numbered = [(index, line) for index, line in enumerate(text.splitlines(), 1) if not line.startswith("#")]
    rows = list(csv.reader(line for _, line in numbered))
    if not rows or rows[0] != columns:
        raise DatasheetError(f"{path}: header {','.join(rows[0]) if rows else 'missing'}, "
                             f"expected {','.join(columns)}")
    found = []
    for (line, _), row in zip(numbered[1:], rows[1:]):
        if len(row) != len(columns):
            raise DatasheetError(f"{path}: line {line} has {len(row)} fields, expected {len(columns)}")
        found.append((line, dict(zip(columns, row))))
    return found


def check_age(path, code, root, make):
    """Refuses a source that is older than a file of the code that writes it."""
    path, root = Path(path), Path(root)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({make} writes it)")
    made = path.stat().st_mtime
    for name in code:
        source = root / name
        if not source.is_file():
            raise DatasheetError(f"{source}: missing, so the age of {path} cannot be judged")
        if source.stat().st_mtime > made:
            raise DatasheetError(f"{path} is older than {name}; {make} must run again")


# CONFIGURATION

def read_config(root):
    try:
        config = read_signoff_config(Path(root) / SIGNOFF_CONFIG, root)
        corners = read_corners(config)
    except CornerError as error:
        raise DatasheetError(str(error)) from None
    return config, corners


def read_limits(config):
    """{spec row: (sense, Decimal, unit)} of the rows with a limit."""
    limits = {}
    for entry in config.get("spec", []):
        for sense in ("min", "max"):
            if sense in entry:
                limits[entry["name"]] = (sense, Decimal(str(entry[sense])), entry.get("unit", ""))
    return limits


def own_netlist(config, cell):
    """The extracted netlist that the configuration hands signoff for a cell."""
    for entry in config.get("cell", []):
        if entry.get("name") == cell:
            if "extracted" not in entry:
                raise DatasheetError(f"{SIGNOFF_CONFIG}: [[cell]] {cell} names no extracted netlist")
            return entry["extracted"]
    raise DatasheetError(f"{SIGNOFF_CONFIG}: no [[cell]] {cell}")


def holds_metal(path):
    """Whether the first line of an extracted netlist says that it holds the cell's metal network."""
    path = Path(path)
    lines = read_text(path, "extracted netlist", "make extracted-own").splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DatasheetError(f"{path}: the first line is no comment, so it cannot say what the netlist holds")
    header = " ".join(lines[0].lower().split())
    return METAL_WORDS in header and not NEGATION.search(header)


# SIGNOFF

@dataclass
class Report:
    name: str
    version: str
    verdict: str
    checks: list        # the checks the run ran, in its order
    not_run: list
    inputs: dict        # path: sha256
    areas: dict         # cell: Decimal um2
    words: dict         # spec row: (signoff's word, its text, whether signoff/pending holds it open)


def read_report(path, root, located=None):
    """signoff's report.json, refused unless its spec check ran, every other check it ran passed or is open,
    and every input it hashed is unchanged. located gives the file of an input kept elsewhere."""
    path = Path(path)
    text = read_text(path, "signoff report", SIGNOFF_RUN)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key in ("name", "version", "verdict", "figures", "checks", "inputs"):
        if key not in data:
            raise DatasheetError(f"{path}: no {key}")
    if not isinstance(data["figures"], dict) or not isinstance(data["checks"], dict):
        raise DatasheetError(f"{path}: figures or checks is not a table")
    verdict = data["verdict"]
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict SIGNOFF {verdict} is none of {', '.join(VERDICTS)}")

    # CHECKS
    checks = data["checks"]
    if "spec" not in checks:
        raise DatasheetError(f"{path}: the run has no spec check, which gives every figure; "
                             f"{SIGNOFF_RUN} --only lvs,spec gives one")
    for name, result in checks.items():
        if name != "spec" and result.get("status") not in STANDING:
            raise DatasheetError(f"{path}: check {name} is {result.get('status')}, and the datasheet stands only "
                                 "on a run whose checks besides spec pass or are open")
    words = {}
    for item in checks["spec"].get("items", []):
        if item["name"] == "run":
            raise DatasheetError(f"{path}: signoff's spec check could not run ({item['status']}: {item['text']})")
        words[item["name"]] = (item["status"], item["text"], "pending" in item)
    for note in checks["spec"].get("notes", []):
        if match := STRETCH_NOTE.fullmatch(note):
            words.setdefault(match.group(1), (match.group(2), match.group(3), False))

    # INPUTS
    inputs = data["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path}: no inputs, so the run cannot be matched to the sources")
    located = located or {}
    for name, digest in sorted(inputs.items()):
        source = Path(located.get(name, Path(root) / name))
        try:
            now = hashlib.sha256(source.read_bytes()).hexdigest()
        except OSError:
            raise DatasheetError(f"{path}: input {name} is gone since the run; {SIGNOFF_RUN} must run again") from None
        if now != digest:
            raise DatasheetError(f"{path}: input {name} changed since the run; {SIGNOFF_RUN} must run again")

    areas = {}
    for cell in CELLS:
        key = f"{cell}.area_um2"
        if key not in data["figures"]:
            raise DatasheetError(f"{path}: no figure {key}, which signoff's lvs check gives")
        areas[cell] = number(str(data["figures"][key]), f"{path}: {key}")
    return Report(data["name"], data["version"], verdict, list(checks), list(data.get("not_run", [])), inputs,
                  areas, words)


WHERE = re.compile(r"(\w+)((?: \w+=\S+)*)")


def parse_where(text, where):
    """(corner, temp, vdd) of a values.csv 'where', temp and vdd None when absent."""
    match = WHERE.fullmatch(text.strip())
    if not match:
        raise DatasheetError(f"{where}: where {text!r} is not 'CORNER key=value ...'")
    settings = dict(item.split("=", 1) for item in match.group(2).split())
    unknown = set(settings) - {"temp", "vdd"}
    if unknown:
        raise DatasheetError(f"{where}: unknown condition {' '.join(sorted(unknown))}")
    temp = number(settings["temp"], where) if "temp" in settings else None
    vdd = number(settings["vdd"], where) if "vdd" in settings else None
    return match.group(1), temp, vdd


def read_values(path):
    """{(row, corner, temp, vdd): (value, unit, netlist)} of signoff's spec/values.csv."""
    path = Path(path)
    found = {}
    for line, row in csv_rows(path, read_text(path, "signoff values", SIGNOFF_RUN), VALUE_COLUMNS):
        where = f"{path}: line {line}"
        key = (row["row"], *parse_where(row["where"], where))
        if key in found:
            raise DatasheetError(f"{where}: {row['row']} at {row['where']} given twice")
        found[key] = (number(row["value"], where), row["unit"], row["netlist"])
    return found


def value_of(values, path, row, corner, unit, temp=None, vdd=None):
    key = (row, corner, None if temp is None else Decimal(temp), vdd)
    if key not in values:
        conditions = "".join(f" {name}={value}" for name, value in (("temp", temp), ("vdd", vdd)) if value is not None)
        raise DatasheetError(f"{path}: no row {row} at {corner}{conditions}")
    value, found_unit, netlist = values[key]
    if found_unit != unit:
        raise DatasheetError(f"{path}: {row} at {corner} is in {found_unit!r}, expected {unit}")
    return value, netlist


@dataclass
class Figure:
    """One spec row of signoff's run. It has no values when signoff gave none, and its word then says why."""
    row: str
    word: str
    text: str
    open: bool
    values: dict        # (corner, temp): Decimal, temp None for a row read at the corner's own
    netlists: set


def spec_figure(values, report, paths, row, corners, unit, temps=(None,), vdd=None):
    word, text, held = report.words.get(row, (None, "", False))
    if not any(key[0] == row for key in values):
        if word is None:
            raise DatasheetError(f"{paths['values']}: no row {row}, and {paths['report']} does not judge it")
        if word in GAVE_VALUES:
            raise DatasheetError(f"{paths['values']}: no row {row}, which {paths['report']} gives as {word}")
        return Figure(row, word, text, held, {}, set())
    found, netlists = {}, set()
    for corner in corners:
        for temp in temps:
            value, netlist = value_of(values, paths["values"], row, corner, unit, temp, vdd)
            if unit == "uA":
                positive(value, f"{paths['values']}: {row} at {corner}" + (f" temp={temp}" if temp else ""))
            found[corner, temp] = value
            netlists.add(netlist)
    return Figure(row, word or "measured", text, held, found, netlists)


def signoff_figures(values, report, paths, corners):
    """Every figure that the datasheet takes from signoff, by spec row."""
    figures = {}
    for cell in (*STRINGS, CLAMP):
        row = f"{cell}_leak_ua"
        figures[row] = spec_figure(values, report, paths, row, corners, "uA", LEAK_TEMPS, LEAK_VDD)
    for cell in STRINGS:
        figures[f"{cell}_v_1ma"] = spec_figure(values, report, paths, f"{cell}_v_1ma", corners, "V")
    for name, (_, shown, temp, vdd) in CLAMP_ROWS.items():
        row = f"{CLAMP}_{name}"
        figures[row] = spec_figure(values, report, paths, row, corners, "uA" if shown == "nA" else "V",
                                   (temp,), vdd)
    for row in (f"{CLAMP}_leak_ua", *(f"{CLAMP}_{name}" for name in CLAMP_ROWS)):
        others = figures[row].netlists - {"layout"}
        if others:
            raise DatasheetError(f"{paths['values']}: {row} was simulated on the {' and '.join(sorted(others))} "
                                 f"netlist, not on rs4_trig's own extracted netlist")
    return figures


# KIT, AVALANCHE, LIBERTY, LEF

def read_kit(path):
    try:
        return esdstudy.read_kit(path)
    except esdstudy.StudyError as error:
        raise DatasheetError(str(error)) from None


def kit_figure(kit, path, figure, corner, temp, vdd=""):
    key = (figure, corner, temp, vdd)
    if key not in kit:
        at = f" and {vdd} V" if vdd else ""
        raise DatasheetError(f"{path}: no {figure} at {corner}, {temp} C{at}")
    return kit[key]


def kit_figures(kit, path, corners):
    """The kit clamp's leakage at tt in uA, and its pulse and power-up figures at each corner."""
    tt = next((corner for corner in corners if corner.name == "tt"), None)
    if tt is None:
        raise DatasheetError(f"{SIGNOFF_CONFIG}: no corner tt, at which the kit bench reads leakage")
    found = {("leak_ua", "tt", Decimal(temp)): positive(
        kit_figure(kit, path, "leak_na", "tt", str(temp), f"{LEAK_VDD}") / 1000, f"{path}: leak_na at tt")
        for temp in LEAK_TEMPS}
    for corner in corners:
        temp = f"{corner.temp:g}"
        for figure in ("v_tlp", "v_peak", "v_neg"):
            found[figure, corner.name, None] = kit_figure(kit, path, figure, corner.name, temp)
        ramps = [kit_figure(kit, path, f"i_latch_ua_{ramp}", corner.name, temp, f"{LEAK_VDD}")
                 for ramp in ("1us", "100ns")]
        found["i_latch_ua", corner.name, None] = max(ramps)
    return found


def read_avalanche(path):
    path = Path(path)
    rows = csv_rows(path, read_text(path, "avalanche result", "make avalanche"), AVALANCHE_COLUMNS)
    if len(rows) != 1:
        raise DatasheetError(f"{path}: {len(rows)} rows, expected one")
    line, row = rows[0]
    if row["cell"] != "rs4":
        raise DatasheetError(f"{path}: line {line} is of cell {row['cell']}, expected rs4")
    where = f"{path}: line {line}"
    result = {key: number(row[key], where) for key in ("temp_c", "vdd_v", "leak_kit_ua", "leak_no_avalanche_ua",
                                                       "avalanche_share")}
    result |= {"hbt": row["hbt"], "res": row["res"]}
    if not 0 <= result["avalanche_share"] < 1:
        raise DatasheetError(f"{where}: avalanche share {result['avalanche_share']} is outside 0 to 1")
    return result


CELL_START = re.compile(r"^\s*cell\s*\(\s*(\w+)\s*\)\s*\{")
PIN_START = re.compile(r"^\s*pin\s*\(\s*(\w+)\s*\)\s*\{")
CAPACITANCE = re.compile(r"^\s*capacitance\s*:\s*([^;]*);")
LOAD_UNIT = re.compile(r"^\s*capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)\s*;", re.I)


def read_liberty(path):
    """{cell: {pin: Decimal fF}} of a Liberty file that gives its load unit as 1 pF."""
    path = Path(path)
    text = read_text(path, "Liberty file", "make lib and make commit-views")
    lines = text.splitlines()
    if not lines or "generated by duneclamp.views.liberty" not in lines[0]:
        raise DatasheetError(f"{path}: first line does not name duneclamp.views.liberty")
    if not any(LOAD_UNIT.match(line) for line in lines):
        raise DatasheetError(f"{path}: no capacitive_load_unit (1,pf)")
    found, cell, pin = {}, None, None
    for index, line in enumerate(lines, 1):
        if match := CELL_START.match(line):
            cell, pin = match.group(1), None
            found[cell] = {}
        elif cell and (match := PIN_START.match(line)):
            pin = match.group(1)
        elif cell and pin and (match := CAPACITANCE.match(line)):
            if pin in found[cell]:
                raise DatasheetError(f"{path}: line {index}: second capacitance of {cell} {pin}")
            found[cell][pin] = number(match.group(1), f"{path}: line {index}") * 1000
    for cell in STRINGS:
        for pin in PINS:
            if pin not in found.get(cell, {}):
                raise DatasheetError(f"{path}: no capacitance of {cell} pin {pin}")
    return found


def read_size(path, macro=None, make="make cells and make commit-views"):
    """(width, height) in um of the one macro of a LEF, or of the named macro of a library LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF ({make} writes it)")
    try:
        return macro_size(path, macro)
    except LefError as error:
        raise DatasheetError(str(error)) from None


def kit_lef():
    try:
        return kitroot.kit_root() / KIT_LEF
    except kitroot.KitError as error:
        raise DatasheetError(str(error)) from None


def read_pitch(path):
    path = Path(path)
    try:
        width = json.loads(read_text(path, "cell template", "make cells"))["width"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no width") from None
    return number(str(width), f"{path}: width")


def pitches_of(size, pitch, path):
    pitches = size[0] / pitch
    if pitches != pitches.to_integral_value():
        raise DatasheetError(f"{path}: width {size[0]} um is not a whole number of {pitch} um pitches")
    return pitches


# RUN RECORD

def run_record(root, output):
    """The tree's state, leaving out the datasheet itself, and the commit of the Liberty it quotes."""
    try:
        return Record(tree_state(root, [relative(output, root)]), last_commit(root, LIBERTY))
    except RecordError as error:
        raise DatasheetError(str(error)) from None


# SELECTION AND FORMAT

def worst(pairs, sense):
    """(corner, value) of the greatest value for a max figure, the least for a min figure; the first on a tie."""
    if not pairs:
        raise DatasheetError("no values to pick the worst of")
    pick = max if sense == "max" else min
    best = pick(value for _, value in pairs)
    return next(pair for pair in pairs if pair[1] == best)


def significant(value, digits=3):
    value = Decimal(value)
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):.{max(places, 0)}f}"


def volts(value):
    return f"{value:.3f}"


def plain(value):
    return f"{Decimal(value).normalize():f}"


def show(value, unit):
    """uA figures are shown in nA."""
    return significant(value * 1000) if unit == "nA" else volts(value)


def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(count):
    return "|---" * count + "|"


def quoted(text):
    return text.replace("|", r"\|").strip()


# DOCUMENT

@dataclass
class Sources:
    corners: list
    limits: dict
    report: Report
    figures: dict       # spec row: Figure
    netlist: str        # rs4_trig's own extracted netlist, as the configuration names it
    metal: bool         # whether that netlist holds the cell's metal network
    kit: dict
    kit_size: tuple     # (width, height) um of the kit cell
    avalanche: dict
    capacitance: dict
    sizes: dict         # cell: (width, height) um
    pitch: Decimal


@dataclass
class Record:
    tree: str           # commit at make datasheet, and whether the tree was clean
    liberty: str        # commit that last changed the Liberty file


def sense_of(sources, row):
    return sources.limits[row][0] if row in sources.limits else "max"


def limit_text(sources, row, unit):
    if row not in sources.limits:
        return "none"
    sense, value, limit_unit = sources.limits[row]
    if unit == "nA" and limit_unit == "uA":
        return f"{sense} {plain(value * 1000)} nA"
    return f"{sense} {value} {limit_unit}"


def at_corner(figure, corner, unit, temp=None):
    """A figure at one corner, or signoff's word where it gave no value."""
    if not figure.values:
        return figure.word
    return show(figure.values[corner, temp], unit)


def worst_text(sources, figure, unit, temp=None, corners=None):
    """The worst of a figure over the corners with its corner, or signoff's word where it gave no value."""
    if not figure.values:
        return figure.word
    corners = corners or [corner.name for corner in sources.corners]
    corner, value = worst([(corner, figure.values[corner, temp]) for corner in corners],
                          sense_of(sources, figure.row))
    return f"{show(value, unit)} ({corner})"


def signoff_run(report, record):
    only = f" --only {','.join(report.checks)}" if report.not_run else ""
    return (f"`{SIGNOFF_RUN}{only}` (signoff {report.version}, SIGNOFF {report.verdict} {report.name}) "
            f"with every input as at commit {record.tree}")


def strings_section(sources, record):
    corners = [corner.name for corner in sources.corners]
    report, figures = sources.report, sources.figures
    netlists = set().union(*(figures[f"{cell}_leak_ua"].netlists for cell in STRINGS))
    netlist = f" on the {' and '.join(sorted(netlists))} netlist" if netlists else ""
    lines = [
        "## Diode strings rs4 and mr4",
        "",
        "rs4 and mr4 are drawn. They are leakage references and trigger strings. An npn13G2 emitter is 0.07 um "
        "by 0.9 um, so a string carries milliamperes, not an ESD pulse. The ESD current is "
        "carried by the clamp array of a rail-entry cell such as rs4_trig.",
        "",
        f"The leakage is the current from vdd at 1.32 V with bias on vdd, in nA, from the leak bench of "
        f"{signoff_run(report, record)}{netlist}. The limit is 1 uA at "
        "every temperature and corner, and the worst is the highest of the three corners. The signoff column "
        "gives signoff's word for the row.",
        "",
        row(["cell", "temp", *corners, "worst", "signoff"]),
        rule(4 + len(corners)),
    ]
    for cell in STRINGS:
        figure = figures[f"{cell}_leak_ua"]
        for temp in LEAK_TEMPS:
            lines.append(row([cell, f"{temp} C", *(at_corner(figure, corner, "nA", Decimal(temp)) for corner in corners),
                              worst_text(sources, figure, "nA", Decimal(temp)), figure.word]))
    lines += [
        "",
        "v_1ma is the supply at which the string draws 1 mA, from a DC sweep of vdd in 10 mV steps on the "
        "trigger bench of the same run. It is a reference figure and gates nothing.",
        "",
        row(["cell", *(f"v_1ma at {corner}" for corner in corners)]),
        rule(1 + len(corners)),
    ]
    for cell in STRINGS:
        figure = figures[f"{cell}_v_1ma"]
        lines.append(row([cell, *(f"{at_corner(figure, corner, 'V')} V" if figure.values else figure.word
                                  for corner in corners)]))

    lines += [
        "",
        f"Area is signoff's figure of the same run and width is the LEF SIZE, in pitches of {plain(sources.pitch)} um "
        f"(the kit's sg13g2_IOPadIn). Pin capacitance is the tt Liberty's ({LIBERTY}, made by `make lib` and "
        f"`make commit-views`, commit {record.liberty}), charge over a 0 to vdd swing on the extracted netlist "
        "with every other pin at its rail.",
        "",
        row(["cell", "area", "width", "pitches", *(f"C {pin}" for pin in PINS)]),
        rule(4 + len(PINS)),
    ]
    for cell in STRINGS:
        width, _ = sources.sizes[cell]
        lines.append(row([cell, f"{plain(report.areas[cell])} um2", f"{plain(width)} um",
                          plain(width / sources.pitch),
                          *(f"{significant(sources.capacitance[cell][pin], 4)} fF" for pin in PINS)]))

    avalanche = sources.avalanche
    lines += [
        "",
        f"The kit's npn13G2 model has weak avalanche (avc1 and avc2), and its headroom against BVCEO is least at "
        f"{avalanche['hbt']} and {avalanche['temp_c']:g} C. There, at {avalanche['vdd_v']:g} V with "
        f"{avalanche['res']}, rs4 draws {significant(avalanche['leak_kit_ua'] * 1000, 4)} nA with the kit's model "
        f"and {significant(avalanche['leak_no_avalanche_ua'] * 1000, 4)} nA with avc1 and avc2 set to 0, so "
        f"avalanche carries {significant(avalanche['avalanche_share'] * 100, 2)} % of its leakage "
        f"(`make avalanche`, {AVALANCHE}, with its sources as at commit {record.tree}). The avalanche bench "
        "holds rs4 only, so mr4 has no such figure yet.",
    ]
    return lines


def clamp_figure(sources, name):
    return sources.figures[f"{CLAMP}_{name}"]


def metal_label(sources):
    return "with the cell's metal" if sources.metal else "without the cell's metal"


def pulse_title(sources, name):
    """The title of a clamp row with the conditions of its pulse figures."""
    title = CLAMP_ROWS[name][0]
    if name in PULSE_ROWS:
        return f"{title}, {metal_label(sources)}, {RAILS_IDEAL}"
    if name == "v_rev":
        start, end = (round(time * 1e9) for time in tlp.WINDOW)
        return f"{title}, mean over {start} to {end} ns, {RAILS_IDEAL}"
    return title


def limit_of(sources, name):
    row = f"{CLAMP}_{name}"
    if row not in sources.limits:
        raise DatasheetError(f"{SIGNOFF_CONFIG}: spec row {row} has no limit")
    _, value, unit = sources.limits[row]
    return f"{value} {unit}"


def edge_misses(sources):
    v_tlp, v_rev = limit_of(sources, "v_tlp"), limit_of(sources, "v_rev")
    left, right = EDGE_V_TLP
    return (f"With the current entering at either cell edge through the cell's own ring rails, v_tlp misses "
            f"{v_tlp} at every corner (review F25: {left} V and {right} V at slow) and v_rev misses {v_rev} on the "
            f"own extracted netlist. Over the whole negative pulse v_rev misses {v_rev} at tt and fast "
            f"(review F30: {WHOLE_PULSE_V_REV} V at fast).")


def hbm_rating(sources):
    """(table entry, sentences) of the array's HBM rating."""
    reason = (f"The array is not rated for {HBM_KV} kV HBM, because v_tlp misses {limit_of(sources, 'v_tlp')} "
              "with the current entering at either cell edge (review F25).")
    pulses = [clamp_figure(sources, name) for name in PULSE_ROWS]
    broken = [figure for figure in pulses if figure.word != "pass"]
    if broken:
        words = {}
        for figure in broken:
            words.setdefault(figure.word, []).append(figure.row)
        named = " and ".join(f"{' and '.join(rows)} as {word}" for word, rows in words.items())
        reason += f" signoff also gives {named}."
    return "none (review F25)", reason


def beside_kit_section(sources, record):
    corners = [corner.name for corner in sources.corners]
    kit, report = sources.kit, sources.report
    leak = {cell: sources.figures[f"{cell}_leak_ua"] for cell in ("rs4", CLAMP)}
    rating, _ = hbm_rating(sources)
    sizes = {**sources.sizes, KIT_CELL: sources.kit_size}
    areas = {"rs4": f"{plain(report.areas['rs4'])} um2", CLAMP: f"{plain(report.areas[CLAMP])} um2",
             KIT_CELL: f"{plain(sources.kit_size[0] * sources.kit_size[1])} um2"}

    def width(cell):
        count = plain(sizes[cell][0] / sources.pitch)
        return f"{count} {'pitch' if count == '1' else 'pitches'} ({plain(sizes[cell][0])} um)"

    def kit_worst(figure):
        corner, value = worst([(corner, kit[figure, corner, None]) for corner in corners], "max")
        return f"{volts(value)} ({corner})"

    def clamp_worst(name):
        figure = clamp_figure(sources, name)
        shown = worst_text(sources, figure, CLAMP_ROWS[name][1], CLAMP_ROWS[name][2] and Decimal(CLAMP_ROWS[name][2]))
        return shown if figure.word in PASSED or not figure.values else f"{shown}, {figure.word}"

    lines = [
        f"### Beside {KIT_CELL}",
        "",
        f"The signoff run is {signoff_run(report, record)}. The kit bench is `make kit-bench` ({KIT}, with its "
        f"sources as at commit {record.tree}), and the kit cell's size is its LEF's ({KIT_LEF_NAME}). A pulse "
        "figure is the worst of the three corners, and a figure that signoff gave no value for shows signoff's "
        "word.",
        "",
        row(["figure", "limit", "rs4", CLAMP, KIT_CELL]),
        rule(5),
        row(["run", "", "signoff", "signoff", "kit bench"]),
    ]
    for temp in LEAK_TEMPS:
        key = Decimal(temp)
        lines.append(row([f"leakage at {temp} C, tt, in nA", limit_text(sources, f"{CLAMP}_leak_ua", "nA"),
                          *(at_corner(leak[cell], "tt", "nA", key) for cell in ("rs4", CLAMP)),
                          show(kit["leak_ua", "tt", key], "nA")]))
    lines.append(row(["leakage at 125 C, worst corner, in nA", limit_text(sources, f"{CLAMP}_leak_ua", "nA"),
                      *(worst_text(sources, leak[cell], "nA", Decimal(125)) for cell in ("rs4", CLAMP)),
                      "tt only"]))
    for name in ("v_t1", "v_hold", "v_tlp", "v_peak_low", "v_peak_high", "v_rev"):
        title, unit = pulse_title(sources, name), CLAMP_ROWS[name][1]
        theirs = {"v_tlp": kit_worst("v_tlp"), "v_peak_high": kit_worst("v_peak")}.get(name, "n/a")
        lines.append(row([f"{title}, in {unit}", limit_text(sources, f"{CLAMP}_{name}", unit), "n/a",
                          clamp_worst(name), theirs]))
    lines += [
        row(["area", "none", *(areas[cell] for cell in ("rs4", CLAMP, KIT_CELL))]),
        row(["width", "none", *(width(cell) for cell in ("rs4", CLAMP, KIT_CELL))]),
        row(["HBM rating", "none", "none, a trigger string", rating, "not judged here"]),
        "",
        "rs4 carries milliamperes, so it has no pulse figures. The kit bench has one list of TLP steps from "
        "1.4 V to 80 V, and its v_peak over the steps up to 1.33 A stands in the high list's row.",
    ]
    return lines


def clamp_section(sources, record):
    corners = [corner.name for corner in sources.corners]
    kit = sources.kit
    params = cellparams.RS4_TRIG
    width, length, _, trigger_m = params.trigger_size
    size = sources.sizes[CLAMP]
    lines = [
        f"## Rail clamp rs4_trig beside rs4 and the kit's {KIT_CELL}",
        "",
        f"rs4_trig is the rail-entry cell. The rs4 string feeds the common base of {params.N} npn13G2 of "
        f"Nx={params.Nx} (collector on vdd, emitter on vss), Ro of {params.Ro / 1e3:g} kOhm {params.ro_kind} "
        f"holds that base to vss, an {params.trigger} of {plain(width)} um by {plain(length)} um with m={trigger_m} "
        f"couples a fast edge on vdd into it, and {params.K} diodevss_2kv carry a negative zap from vss to vdd.",
        "",
        f"rs4_trig is drawn {plain(size[0])} um by {plain(size[1])} um, {plain(size[0] / sources.pitch)} pitches "
        f"wide. Magic drops the kit's diodevss_2kv, so signoff simulates the cell on its own extracted netlist "
        f"({sources.netlist}), Magic's extraction with the stick file's diodes added and every strapped terminal behind the metal network of the stick generator (`make extracted-own`). "
        "The cell has no Liberty view, since a 1 ns edge on vdd fires its pulse trigger and charge over swing is "
        "then no pin capacitance.",
        "",
        *beside_kit_section(sources, record),
        "",
        "### Every corner",
        "",
        "The rs4_trig columns come from the signoff run and the kit columns from the kit bench, as above. "
        "Leakage is the current from vdd at 1.32 V with bias on vdd and iovdd at 3.3 V, in nA. The limit is 1 uA "
        "at every temperature, and the kit bench reads its clamp at tt only.",
        "",
        row(["temp", *(f"{CLAMP} {corner}" for corner in corners), f"{CLAMP} worst", "signoff", "kit tt"]),
        rule(4 + len(corners)),
    ]
    leak = clamp_figure(sources, "leak_ua")
    for temp in LEAK_TEMPS:
        key = Decimal(temp)
        lines.append(row([f"{temp} C", *(at_corner(leak, corner, "nA", key) for corner in corners),
                          worst_text(sources, leak, "nA", key), leak.word,
                          show(kit["leak_ua", "tt", key], "nA")]))

    names = [f"{corner.name} ({corner.temp:g} C, {corner.vdd:g} V)" for corner in sources.corners]
    lines += [
        "",
        "Pulse and DC figures at each corner's temperature and vdd unless the row says otherwise. TLP is a 50 ohm "
        "line with 100 ns pulses, the low list runs from 1.40 V to 3.00 V in 50 mV and the high list up to the "
        "first step that reaches 1.33 A. i_latch is the supply current 20 us after a ramp to 1.32 V (the larger "
        "of 1 us and 100 ns), in nA.",
        "",
        row(["figure", "limit", *names, "worst", "signoff", *(f"kit {corner}" for corner in corners)]),
        rule(4 + 2 * len(corners)),
    ]
    kit_rows = {"v_peak_high": "v_peak", "v_tlp": "v_tlp", "i_latch_ua": "i_latch_ua"}
    for name, (_, unit, temp, _) in CLAMP_ROWS.items():
        figure = clamp_figure(sources, name)
        temp = temp and Decimal(temp)
        title = pulse_title(sources, name)
        if name in kit_rows:
            theirs = [show(kit[kit_rows[name], corner, None], unit) for corner in corners]
        else:
            theirs = ["n/a"] * len(corners)
        lines.append(row([title, limit_text(sources, figure.row, unit),
                          *(at_corner(figure, corner, unit, temp) for corner in corners),
                          worst_text(sources, figure, unit, temp), figure.word, *theirs]))
    lines.append(row(["vdd at -1.33 A", "none", *(["n/a"] * len(corners)), "n/a", "n/a",
                      *(volts(kit["v_neg", corner, None]) for corner in corners)]))

    lines += ["", edge_misses(sources), "", *clamp_notes(sources)]
    _, rating = hbm_rating(sources)
    lines += [
        "",
        "### HBM rating",
        "",
        f"The plan sizes the array at {HBM_DEVICES} npn13G2 of Nx=10 or more for {HBM_KV} kV HBM ({HBM_PEAK_A} A "
        f"peak). rs4_trig holds {params.N}, {significant(Decimal(params.N) / HBM_DEVICES, 2)} times that count, "
        f"because the array is sized by v_tlp at {HBM_PEAK_A} A with metal, not by the count.",
        "",
        rating,
    ]
    return lines


def clamp_notes(sources):
    # Rows that share signoff's word and text, as the figures of one stopped run do, share a note.
    unmet = {}
    for name in CLAMP_ROWS:
        figure = clamp_figure(sources, name)
        if figure.word not in PASSED:
            unmet.setdefault((bool(figure.values), figure.word, figure.text, figure.open), []).append(figure.row)
    notes = []
    for (measured, word, text, held), rows in unmet.items():
        named = " and ".join(rows)
        if measured:
            line = f"- signoff gives {named} as {word}, reading \"{quoted(text)}\"."
        else:
            line = (f"- signoff gives {named} no value at any corner, and its word is {word}. Its text reads "
                    f"\"{quoted(text)}\".")
        if held:
            line += f" signoff/pending holds {'the row' if len(rows) == 1 else 'these rows'} open."
        notes.append(line)
    allowance = esdstudy.METAL * 1000
    if sources.metal:
        notes.append(f"- signoff simulated rs4_trig on {sources.netlist}, whose first line says that it holds the "
                     "cell's metal network, so its v_tlp and v_peak include the cell's metal resistance.")
    else:
        notes.append(f"- signoff simulated rs4_trig on {sources.netlist}, whose first line does not say that it "
                     "holds the cell's metal network, so its v_tlp and v_peak leave the cell's metal out. The "
                     f"schematic design study (doc/esd_study.md) allowed {plain(allowance)} mOhm for the array's "
                     f"straps and rail connections, which adds {significant(HBM_PEAK_A * allowance)} mV at "
                     f"{HBM_PEAK_A} A.")
    v_t1 = clamp_figure(sources, "v_t1")
    low, high = VCE_RANGE
    if v_t1.values:
        least, most = min(v_t1.values.values()), max(v_t1.values.values())
        if most > Decimal(high):
            beyond = f"v_t1 reaches {volts(most)} V, above the top of that range"
        else:
            beyond = f"v_t1 reads {volts(least)} to {volts(most)} V"
        notes.append(f"- The clamp works outside the model's stated VCE range ({low} to {high} V) on its way to "
                     f"snapback. It triggers through its own avalanche, helped by the string, and {beyond}.")
    notes.append("- The kit cell holds no npn13G2, so it has no v_rev, and its bench has no forced-current sweep, "
                 "so it has no v_t1 or v_hold. Its vdd at -1.33 A is given instead. In SPICE the kit's NMOS has no "
                 "snapback, so its TLP figures are model figures, not the kit's silicon rating.")
    return notes


def runs_section(sources, record):
    report = sources.report
    checks = " and ".join(report.checks)
    only = f" --only {','.join(report.checks)}" if report.not_run else ""
    return [
        "## Runs",
        "",
        row(["source", "command", "run"]),
        rule(3),
        row([f"{REPORT}, {VALUES}", f"`{SIGNOFF_RUN}{only}`",
             f"signoff {report.version}, checks {checks}, SIGNOFF {report.verdict} {report.name}, every input "
             f"as at commit {record.tree}"]),
        row([sources.netlist, "`make extracted-own`", f"the netlist that run hashed, as at commit {record.tree}"]),
        row([KIT, "`make kit-bench`", f"newer than its sources, as at commit {record.tree}"]),
        row([KIT_LEF_NAME, "none", "the kit's LEF as installed"]),
        row([AVALANCHE, "`make avalanche`", f"newer than its sources, as at commit {record.tree}"]),
        row([LIBERTY, "`make lib`, `make commit-views`", f"commit {record.liberty}"]),
        row([OUTPUT, f"`{COMMAND}`", f"commit {record.tree}"]),
    ]


def render(sources, record):
    lines = [
        f"<!-- generated by {GENERATOR} ({COMMAND}); do not edit -->",
        "# dune-clamp datasheet",
        "",
        "dune-clamp holds ESD cells for the 1.2 V core rail of a radar chip in IHP SG13G2, at the 80 um by "
        "180 um pitch of the kit's sg13g2_io ring. Each string is four npn13G2 base-emitter junctions in series "
        "from vdd to vss. We support the 1.2 V rail only (1.08 V to 1.32 V), and leakage is judged at 1.32 V.",
        "",
        *strings_section(sources, record),
        "",
        *clamp_section(sources, record),
        "",
        *runs_section(sources, record),
    ]
    return "\n".join(lines) + "\n"


SOURCES = {"report": REPORT, "values": VALUES, "kit": KIT, "avalanche": AVALANCHE, "liberty": LIBERTY}


def gather(root=REPOSITORY, paths=None):
    """Every source, read and checked. paths replaces entries of SOURCES and may give the netlist and the
    kit's LEF; the rest sit under root."""
    root = Path(root)
    config, corners = read_config(root)
    netlist = own_netlist(config, CLAMP)
    defaults = SOURCES | {"netlist": netlist}
    paths = {name: Path(path) if Path(path).is_absolute() else root / path
             for name, path in (defaults | (paths or {})).items()}
    if "kit_lef" not in paths:
        paths["kit_lef"] = kit_lef()

    # AGES
    check_age(paths["kit"], KIT_CODE, root, "make kit-bench")
    check_age(paths["avalanche"], AVALANCHE_CODE, root, "make avalanche")
    for name in ("values", "report"):
        if not paths[name].is_file():
            raise DatasheetError(f"{paths[name]}: no such file ({SIGNOFF_RUN} writes it)")
    if paths["values"].stat().st_mtime > paths["report"].stat().st_mtime:
        raise DatasheetError(f"{paths['values']} is newer than {paths['report']}, so it is not from that "
                             f"run (signoff sim rewrites it); {SIGNOFF_RUN} must run again")

    # SIGNOFF
    report = read_report(paths["report"], root, {netlist: paths["netlist"]})
    if netlist not in report.inputs:
        raise DatasheetError(f"{paths['report']}: the run did not read {netlist}, the netlist that "
                             f"{SIGNOFF_CONFIG} gives rs4_trig, so its figures are of another netlist")
    names = [corner.name for corner in corners]
    figures = signoff_figures(read_values(paths["values"]), report, paths, names)

    # SIZES
    pitch = read_pitch(root / TEMPLATE)
    sizes = {cell: read_size(root / f"lef/{cell}.lef") for cell in CELLS}
    for cell in CELLS:
        width, height = sizes[cell]
        if abs(width * height - report.areas[cell]) > Decimal("0.01"):
            raise DatasheetError(f"lef/{cell}.lef: {width} by {height} um is not signoff's area of "
                                 f"{report.areas[cell]} um2")
        pitches_of(sizes[cell], pitch, f"lef/{cell}.lef")
    kit_size = read_size(paths["kit_lef"], KIT_CELL, "the kit")
    pitches_of(kit_size, pitch, paths["kit_lef"])

    return Sources(
        corners=corners,
        limits=read_limits(config),
        report=report,
        figures=figures,
        netlist=netlist,
        metal=holds_metal(paths["netlist"]),
        kit=kit_figures(read_kit(paths["kit"]), paths["kit"], corners),
        kit_size=kit_size,
        avalanche=read_avalanche(paths["avalanche"]),
        capacitance=read_liberty(paths["liberty"]),
        sizes=sizes,
        pitch=pitch,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("-o", "--output", default=OUTPUT, help="datasheet to write")
    args = parser.parse_args(argv)

    try:
        sources = gather(REPOSITORY)
        record = run_record(REPOSITORY, args.output)
        files.write_text(args.output, render(sources, record))
    except (DatasheetError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""doc/datasheet.md from signoff's run, the rs4_trig study, the kit clamp bench, the avalanche run and the Liberty."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from duneclamp import cellparams, esdstudy, files, pincap

REPOSITORY = Path(__file__).resolve().parent.parent
GENERATOR = "python -m duneclamp.datasheet"
COMMAND = "make datasheet"

# SOURCES
SIGNOFF_CONFIG = "signoff/dune_clamp.toml"
SIGNOFF_RUN = f"signoff run {SIGNOFF_CONFIG}"
LIMITS = "signoff/dune_clamp.limits.toml"
REPORT = "build/signoff/dune_clamp/report.json"
VALUES = "build/signoff/dune_clamp/spec/values.csv"
STUDY = "build/esd_study/chosen.json"
KIT = "build/kit/kit_figures.csv"
AVALANCHE = "build/avalanche/rs4.csv"
LIBERTY = "lib/dune_clamp_tt.lib"
TEMPLATE = "cells/template.json"
OUTPUT = "doc/datasheet.md"

# A source older than any of these files is refused. The Makefile lists the
# same files as the prerequisites of each source.
STUDY_CODE = [
    "duneclamp/esdstudy.py", "duneclamp/benchrun.py", "duneclamp/cellparams.py", "duneclamp/spice.py",
    "duneclamp/pincap.py", "duneclamp/tlp.py", "duneclamp/kit.py", "duneclamp/files.py",
    *[f"benches/{bench}.{kind}" for bench in ("tlp_low", "tlp_high", "tlp_neg", "trigger_clamp", "powerup",
                                              "leak_clamp") for kind in ("sp", "py")],
    LIMITS,
]
KIT_CODE = ["duneclamp/kitbench.py", "duneclamp/kitclamp.py", "duneclamp/kit.py", "duneclamp/files.py",
            "benches/kit.sp", "benches/kit_tlp.sp", "benches/kit_powerup.sp", LIMITS]
AVALANCHE_CODE = ["duneclamp/avalanche.py", "duneclamp/kit.py", "duneclamp/files.py", "benches/avalanche.sp",
                  "cells/rs4.spice"]

# FIGURES
STRINGS = ("rs4", "mr4")
PINS = ("vdd", "vss", "iovdd", "iovss", "bias")
LEAK_TEMPS = (25, 75, 125)
LEAK_VDD = Decimal("1.32")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
AVALANCHE_COLUMNS = ["cell", "hbt", "res", "temp_c", "vdd_v", "leak_kit_ua", "leak_no_avalanche_ua",
                     "avalanche_share", "zeroed", "zeroed_cards", "model_file"]
VERDICTS = ("PASS", "OPEN")

# HBM sizing: at least 45 npn13G2 of Nx=10 for 2 kV, 1.33 A peak
HBM_DEVICES = 45
HBM_KV = 2
HBM_PEAK_A = Decimal("1.33")
VCE_RANGE = ("0.4", "2.0")              # V, the npn13G2 model's stated range

# rs4_trig figures of the study, in table order: title, unit, sense of the worst, the
# temperature and vdd they must be read at (None for the corner's own)
CLAMP_FIGURES = {
    "v_t1": ("v_t1", "V", "min", None, None),
    "v_hold": ("v_hold at 125 C", "V", "min", Decimal("125"), None),
    "v_peak": ("v_peak", "V", "max", None, None),
    "v_tlp": ("v_tlp", "V", "max", None, None),
    "v_tlp_metal": ("v_tlp with the study's metal allowance", "V", "max", None, None),
    "v_rev": ("v_rev", "V", "max", None, None),
    "i_latch_ua": ("i_latch at 1.32 V", "nA", "max", None, LEAK_VDD),
}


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


# SIGNOFF

@dataclass
class Report:
    name: str
    version: str
    verdict: str
    areas: dict         # cell: Decimal um2


def read_report(path, root):
    """signoff's report.json, refused unless its verdict stands and every input it hashed is unchanged."""
    path = Path(path)
    text = read_text(path, "signoff report", SIGNOFF_RUN)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a signoff report")
    for key in ("name", "version", "verdict", "figures", "inputs"):
        if key not in data:
            raise DatasheetError(f"{path}: no {key}")
    if not isinstance(data["figures"], dict):
        raise DatasheetError(f"{path}: figures is not a table")
    verdict = data["verdict"]
    if verdict not in VERDICTS:
        raise DatasheetError(f"{path}: verdict SIGNOFF {verdict}; only a run that ends in "
                             f"{' or '.join(VERDICTS)} gives a datasheet")
    inputs = data["inputs"]
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path}: no inputs, so the run cannot be matched to the sources")
    for name, digest in sorted(inputs.items()):
        source = Path(root) / name
        try:
            now = hashlib.sha256(source.read_bytes()).hexdigest()
        except OSError:
            raise DatasheetError(f"{path}: input {name} is gone since the run; {SIGNOFF_RUN} must run again") from None
        if now != digest:
            raise DatasheetError(f"{path}: input {name} changed since the run; {SIGNOFF_RUN} must run again")
    areas = {}
    for cell in STRINGS:
        key = f"{cell}.area_um2"
        if key not in data["figures"]:
            raise DatasheetError(f"{path}: no figure {key}")
        areas[cell] = number(str(data["figures"][key]), f"{path}: {key}")
    return Report(data["name"], data["version"], verdict, areas)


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


def string_figures(values, path, corners):
    """Leakage at 1.32 V in uA and v_1ma of each string at each corner, and the netlists they came from."""
    leak, v_1ma, netlists = {}, {}, set()
    for cell in STRINGS:
        for corner in corners:
            for temp in LEAK_TEMPS:
                value, netlist = value_of(values, path, f"{cell}_leak_ua", corner, "uA", temp, LEAK_VDD)
                leak[cell, temp, corner] = positive(value, f"{path}: {cell}_leak_ua at {corner} temp={temp}")
                netlists.add(netlist)
            v_1ma[cell, corner], netlist = value_of(values, path, f"{cell}_v_1ma", corner, "V")
            netlists.add(netlist)
    return leak, v_1ma, netlists


# STUDY

@dataclass
class Study:
    point: str
    settings: list
    command: str
    commit: str
    date: str
    metal_ohm: Decimal
    figures: dict       # (figure, corner, temp): Decimal; temp only for leak_ua


def read_study(path, corners):
    path = Path(path)
    text = read_text(path, "rs4_trig study result", "make esd-study")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a study result")
    for key in ("generator", "command", "commit", "date", "point", "settings", "metal_allowance_ohm", "figures"):
        if key not in data:
            raise DatasheetError(f"{path}: no {key}")
    by_name = {corner.name: corner for corner in corners}
    figures = {}
    for index, entry in enumerate(data["figures"]):
        where = f"{path}: figure {index + 1}"
        try:
            figure, corner, temp, vdd = entry["figure"], entry["corner"], entry["temp_c"], entry["vdd_v"]
            value, unit = number(entry["value"], where), entry["unit"]
        except (KeyError, TypeError):
            raise DatasheetError(f"{where}: lacks figure, corner, temp_c, vdd_v, value or unit") from None
        if corner not in by_name:
            raise DatasheetError(f"{where}: corner {corner} is not in {LIMITS}")
        temp, vdd = number(str(temp), where), number(str(vdd), where)
        if figure == "leak_ua":
            if temp not in LEAK_TEMPS:
                raise DatasheetError(f"{where}: leak_ua at {temp} C, expected {', '.join(map(str, LEAK_TEMPS))} C")
            expected = ("uA", temp, LEAK_VDD)
            key = (figure, corner, temp)
        elif figure in CLAMP_FIGURES:
            _, shown, _, at_temp, at_vdd = CLAMP_FIGURES[figure]
            expected = ("uA" if shown == "nA" else "V", at_temp or Decimal(f"{by_name[corner].temp:g}"),
                        at_vdd or Decimal(f"{by_name[corner].vdd:g}"))
            key = (figure, corner, None)
        else:
            raise DatasheetError(f"{where}: unknown figure {figure!r}")
        if (unit, temp, vdd) != expected:
            raise DatasheetError(f"{where}: {figure} at {corner} read in {unit} at {temp} C and {vdd} V, "
                                 f"expected {expected[0]} at {expected[1]} C and {expected[2]} V")
        if key in figures:
            raise DatasheetError(f"{where}: {figure} at {corner}, {temp} C given twice")
        if figure.endswith("_ua"):
            positive(value, where)
        figures[key] = value
    for corner in corners:
        wanted = [("leak_ua", corner.name, Decimal(temp)) for temp in LEAK_TEMPS]
        wanted += [(figure, corner.name, None) for figure in CLAMP_FIGURES]
        for key in wanted:
            if key not in figures:
                temp = f" at {key[2]} C" if key[2] is not None else ""
                raise DatasheetError(f"{path}: no {key[0]} at {key[1]}{temp}")
    study = Study(data["point"], list(data["settings"]), data["command"], data["commit"], data["date"],
                  number(str(data["metal_allowance_ohm"]), f"{path}: metal_allowance_ohm"), figures)
    check_point(study, path)
    return study


def check_point(study, path):
    """The study's point must be the one that cells/rs4_trig.spice is written at."""
    try:
        params = cellparams.with_settings(cellparams.RS4_TRIG, study.settings)
    except cellparams.CellParamError as error:
        raise DatasheetError(f"{path}: settings of {study.point} refused ({error})") from None
    if params != cellparams.RS4_TRIG:
        raise DatasheetError(f"{path}: the study chose {study.point} ({' '.join(study.settings)}), which is not "
                             "the point of rs4_trig's generator (duneclamp/cellparams.py)")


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
        raise DatasheetError(f"{LIMITS}: no corner tt, at which the kit bench reads leakage")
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


SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


def read_size(path):
    path = Path(path)
    matches = SIZE.findall(read_text(path, "LEF", "make cells and make commit-views"))
    if len(matches) != 1:
        raise DatasheetError(f"{path}: {len(matches)} SIZE statements, expected one")
    return tuple(number(value, f"{path}: SIZE") for value in matches[0])


def read_pitch(path):
    path = Path(path)
    try:
        width = json.loads(read_text(path, "cell template", "make cells"))["width"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no width") from None
    return number(str(width), f"{path}: width")


# RUN RECORD

def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def tree_state(root, output):
    """The commit of the tree, marked when tracked files other than the datasheet differ from it."""
    commit = git(root, "rev-parse", "--short", "HEAD")
    changed = [line[3:] for line in git(root, "status", "--porcelain", "--untracked-files=no").splitlines()]
    changed = [path for path in changed if path != output]
    return f"{commit} (clean)" if not changed else f"{commit} with uncommitted changes in {', '.join(changed)}"


def last_commit(root, path):
    commit = git(root, "log", "-1", "--format=%h", "--", path)
    if not commit:
        raise DatasheetError(f"{path}: not committed")
    if git(root, "status", "--porcelain", "--", path):
        return f"{commit}, with uncommitted changes"
    return commit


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


def limit_cell(figure):
    """The study's limit of a figure, a current in nA."""
    limit = esdstudy.LIMIT_OF.get(figure)
    if limit is None:
        return "none"
    if limit.unit == "uA":
        return f"{limit.sense} {plain(limit.value * 1000)} nA"
    return f"{limit.sense} {limit.value} {limit.unit}"


def show(value, unit):
    """uA figures are shown in nA."""
    return significant(value * 1000) if unit == "nA" else volts(value)


def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(count):
    return "|---" * count + "|"


# DOCUMENT

@dataclass
class Sources:
    corners: list
    report: Report
    values: dict
    study: Study
    kit: dict
    avalanche: dict
    capacitance: dict
    sizes: dict         # cell: (width, height) um
    pitch: Decimal


@dataclass
class Record:
    tree: str           # commit at make datasheet, and whether the tree was clean
    liberty: str        # commit that last changed the Liberty file


def strings_section(sources, record):
    corners = [corner.name for corner in sources.corners]
    leak, v_1ma, netlists = string_figures(sources.values, VALUES, corners)
    report = sources.report
    run = (f"`{SIGNOFF_RUN}` (signoff {report.version}, SIGNOFF {report.verdict} {report.name}) "
           f"with every input as at commit {record.tree}")
    netlist = " and ".join(sorted(netlists))
    lines = [
        "## Diode strings rs4 and mr4",
        "",
        "rs4 and mr4 are drawn. They are leakage references and trigger strings. An npn13G2 emitter is 0.07 um "
        "by 0.9 um, so a string carries milliamperes, not an ESD pulse. The ESD current is "
        "carried by the clamp array of a rail-entry cell such as rs4_trig.",
        "",
        f"The leakage is the current from vdd at 1.32 V with bias on vdd, in nA, from the leak bench of {run} "
        f"on the {netlist} netlist. The limit is 1 uA at every temperature and corner, and the worst is the "
        "highest of the three corners.",
        "",
        row(["cell", "temp", *corners, "worst"]),
        rule(3 + len(corners)),
    ]
    for cell in STRINGS:
        for temp in LEAK_TEMPS:
            pairs = [(corner, leak[cell, temp, corner]) for corner in corners]
            corner, value = worst(pairs, "max")
            lines.append(row([cell, f"{temp} C", *(show(value, "nA") for _, value in pairs),
                              f"{show(value, 'nA')} ({corner})"]))
    lines += [
        "",
        "v_1ma is the supply at which the string draws 1 mA, from a DC sweep of vdd in 10 mV steps on the "
        "trigger bench of the same run. It is a reference figure and gates nothing.",
        "",
        row(["cell", *(f"v_1ma at {corner}" for corner in corners)]),
        rule(1 + len(corners)),
    ]
    for cell in STRINGS:
        lines.append(row([cell, *(f"{volts(v_1ma[cell, corner])} V" for corner in corners)]))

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
        width, height = sources.sizes[cell]
        area = report.areas[cell]
        if abs(width * height - area) > Decimal("0.01"):
            raise DatasheetError(f"lef/{cell}.lef: {width} by {height} um is not signoff's area of {area} um2")
        pitches = width / sources.pitch
        if pitches != pitches.to_integral_value():
            raise DatasheetError(f"lef/{cell}.lef: width {width} um is not a whole number of "
                                 f"{sources.pitch} um pitches")
        lines.append(row([cell, f"{area.normalize():f} um2", f"{width.normalize():f} um", f"{pitches.normalize():f}",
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


def clamp_section(sources, record):
    corners = [corner.name for corner in sources.corners]
    study, kit = sources.study, sources.kit
    params = cellparams.RS4_TRIG
    width, length, _, trigger_m = params.trigger_size
    lines = [
        "## Rail clamp rs4_trig beside the kit's sg13g2_IOPadVdd",
        "",
        f"rs4_trig is the rail-entry cell. The rs4 string feeds the common base of {params.N} npn13G2 of "
        f"Nx={params.Nx} (collector on vdd, emitter on vss), Ro of {params.Ro / 1e3:g} kOhm {params.ro_kind} "
        f"holds that base to vss, an {params.trigger} of {plain(width)} um by {plain(length)} um with m={trigger_m} "
        f"couples a fast edge on vdd into it, and {params.K} diodevss_2kv carry a negative zap from vss to vdd.",
        "",
        "rs4_trig is not drawn yet, so it has no area, width or Liberty view, and none is given here. Every "
        f"figure of it is a schematic figure without the cell's metal, from design point {study.point} of "
        f"`{study.command}` at commit {study.commit} ({STUDY}). The kit's figures come from `make kit-bench` "
        f"({KIT}, with its sources as at commit {record.tree}) on benches of the same method.",
        "",
        f"Leakage from vdd at 1.32 V with bias on vdd, in nA. The limit is 1 uA at 125 C, and the kit bench reads "
        "its clamp at tt only.",
        "",
        row(["temp", *(f"rs4_trig {corner}" for corner in corners), "rs4_trig worst", "kit tt"]),
        rule(3 + len(corners)),
    ]
    for temp in LEAK_TEMPS:
        pairs = [(corner, study.figures["leak_ua", corner, Decimal(temp)]) for corner in corners]
        corner, value = worst(pairs, "max")
        lines.append(row([f"{temp} C", *(show(value, "nA") for _, value in pairs), f"{show(value, 'nA')} ({corner})",
                          show(kit["leak_ua", "tt", Decimal(temp)], "nA")]))

    names = [f"{corner.name} ({corner.temp:g} C, {corner.vdd:g} V)" for corner in sources.corners]
    lines += [
        "",
        "Pulse and DC figures at each corner's temperature and vdd unless the row says otherwise. TLP is a 50 ohm "
        "line with 100 ns pulses, and i_latch is the supply current 20 us after a ramp to 1.32 V (the larger of "
        "1 us and 100 ns), in nA.",
        "",
        row(["figure", "limit", *names, "worst", *(f"kit {corner}" for corner in corners)]),
        rule(3 + 2 * len(corners)),
    ]
    for figure, (title, unit, sense, _, _) in CLAMP_FIGURES.items():
        pairs = [(corner, study.figures[figure, corner, None]) for corner in corners]
        corner, value = worst(pairs, sense)
        if figure in ("v_tlp", "v_peak", "i_latch_ua"):
            theirs = [show(kit[figure, name, None], unit) for name in corners]
        else:
            theirs = ["n/a"] * len(corners)
        lines.append(row([title, limit_cell(figure), *(show(value, unit) for _, value in pairs),
                          f"{show(value, unit)} ({corner})", *theirs]))
    lines.append(row(["vdd at -1.33 A", "none", *(["n/a"] * len(corners)), "n/a",
                      *(volts(kit["v_neg", name, None]) for name in corners)]))

    def worst_of(figure):
        return worst([(corner, study.figures[figure, corner, None]) for corner in corners],
                     CLAMP_FIGURES[figure][2])

    low, high = VCE_RANGE
    trigger = worst_of("v_t1")
    v_t1 = max(study.figures["v_t1", corner, None] for corner in corners)
    if v_t1 > Decimal(high):
        beyond = f"v_t1 reaches {volts(v_t1)} V, above the top of that range"
    else:
        beyond = f"v_t1 reads {volts(trigger[1])} to {volts(v_t1)} V"
    lines += [
        "",
        f"- v_tlp and v_peak leave the cell's metal out until its metal network is in its netlist. The study adds "
        f"{plain(study.metal_ohm * 1000)} mOhm for the array's straps and rail connections, so the row with the "
        "allowance is the one judged, and the drawn cell must keep its metal within that.",
        f"- The clamp works outside the model's stated VCE range ({low} to {high} V) on its way to snapback. "
        f"It triggers through its own avalanche, helped by the string, and {beyond}.",
        "- The kit cell holds no npn13G2, so it has no v_rev, and its bench has no forced-current sweep, so it "
        "has no v_t1 or v_hold. Its vdd at -1.33 A is given instead. In SPICE the kit's NMOS has no snapback, so "
        "its TLP figures are model figures, not the kit's silicon rating.",
        "",
        "### HBM rating",
        "",
        f"The plan sizes the array at {HBM_DEVICES} npn13G2 of Nx=10 or more for {HBM_KV} kV HBM ({HBM_PEAK_A} A "
        f"peak). rs4_trig holds {params.N}, {significant(Decimal(params.N) / HBM_DEVICES, 2)} times that count, "
        f"because the array is sized by v_tlp at {HBM_PEAK_A} A with metal, not by the count.",
        "",
    ]
    clamped, peak = worst_of("v_tlp_metal"), worst_of("v_peak")
    limits = esdstudy.LIMIT_OF["v_tlp_metal"].value, esdstudy.LIMIT_OF["v_peak"].value
    if clamped[1] <= limits[0] and peak[1] <= limits[1]:
        lines.append(
            f"With the study's metal allowance the schematic holds vdd at {volts(clamped[1])} V or less at "
            f"{HBM_PEAK_A} A (worst at {clamped[0]}), and v_peak stays at {volts(peak[1])} V or less (worst at "
            f"{peak[0]}), inside {limits[0]} V at every corner. We therefore rate the array at {HBM_KV} kV HBM on "
            "the schematic. The drawn cell is rated only when v_tlp with its own metal holds.")
    else:
        lines.append(
            f"With the study's metal allowance the schematic reads {volts(clamped[1])} V at {HBM_PEAK_A} A "
            f"(worst at {clamped[0]}) and v_peak {volts(peak[1])} V (worst at {peak[0]}) against "
            f"{limits[0]} V, so the array has no HBM rating yet.")
    return lines


def runs_section(sources, record):
    study = sources.study
    report = sources.report
    return [
        "## Runs",
        "",
        row(["source", "command", "run"]),
        rule(3),
        row([f"{REPORT}, {VALUES}", f"`{SIGNOFF_RUN}`",
             f"signoff {report.version}, SIGNOFF {report.verdict} {report.name}, every input as at commit "
             f"{record.tree}"]),
        row([STUDY, f"`{study.command}`", f"commit {study.commit}, {study.date}"]),
        row([KIT, "`make kit-bench`", f"newer than its sources, as at commit {record.tree}"]),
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


SOURCES = {"report": REPORT, "values": VALUES, "study": STUDY, "kit": KIT, "avalanche": AVALANCHE,
           "liberty": LIBERTY}


def gather(root=REPOSITORY, paths=None):
    """Every source, read and checked. paths replaces entries of SOURCES; the rest sit under root."""
    root = Path(root)
    paths = {name: Path(path) if Path(path).is_absolute() else root / path
             for name, path in (SOURCES | (paths or {})).items()}
    try:
        corners = pincap.read_corners(pincap.read_config(root / LIMITS))
    except pincap.PinCapError as error:
        raise DatasheetError(str(error)) from None

    # AGES
    check_age(paths["study"], STUDY_CODE, root, "make esd-study")
    check_age(paths["kit"], KIT_CODE, root, "make kit-bench")
    check_age(paths["avalanche"], AVALANCHE_CODE, root, "make avalanche")
    for name in ("values", "report"):
        if not paths[name].is_file():
            raise DatasheetError(f"{paths[name]}: no such file ({SIGNOFF_RUN} writes it)")
    if paths["values"].stat().st_mtime > paths["report"].stat().st_mtime:
        raise DatasheetError(f"{paths['values']} is newer than {paths['report']}, so it is not from that "
                             f"run (signoff sim rewrites it); {SIGNOFF_RUN} must run again")

    sources = Sources(
        corners=corners,
        report=read_report(paths["report"], root),
        values=read_values(paths["values"]),
        study=read_study(paths["study"], corners),
        kit=kit_figures(read_kit(paths["kit"]), paths["kit"], corners),
        avalanche=read_avalanche(paths["avalanche"]),
        capacitance=read_liberty(paths["liberty"]),
        sizes={cell: read_size(root / f"lef/{cell}.lef") for cell in STRINGS},
        pitch=read_pitch(root / TEMPLATE),
    )
    string_figures(sources.values, paths["values"], [corner.name for corner in corners])
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("-o", "--output", default=OUTPUT, help="datasheet to write")
    args = parser.parse_args(argv)

    try:
        sources = gather(REPOSITORY)
        output = Path(args.output).resolve()
        relative = output.relative_to(REPOSITORY).as_posix() if output.is_relative_to(REPOSITORY) else ""
        record = Record(tree_state(REPOSITORY, relative), last_commit(REPOSITORY, LIBERTY))
        files.write_text(args.output, render(sources, record))
    except (DatasheetError, files.WriteError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

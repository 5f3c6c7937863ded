"""Leakage, TLP and power-up figures of the kit's sg13g2_IOPadVdd, beside our rail clamp."""

import argparse
import csv
import io
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from duneclamp import files, kit, kitclamp, ngspice
from duneclamp.corners import Corner, CornerError, model_lines, read_limits

REPOSITORY = Path(__file__).resolve().parent.parent
BENCHES = REPOSITORY / "benches"
LIMITS = REPOSITORY / "signoff/dune_clamp.limits.toml"

# Only the hv MOS and resistor sections are loaded. cornerDIO stays out on
# purpose, so that a run which fell back to the kit's own clamp, with XDGATE
# and its dantenna, stops on an unknown subcircuit.
PARTS = ("MOShv", "RES")

CURRENT = 1.33                     # 2 kV HBM peak, A
LEAK_TEMPS = (25, 75, 125)
LEAK_VDD = (1.2, 1.32)
LEAK_CEILING_NA = 1e6              # above 1 mA the clamp is on, and that is no leakage
POSITIVE = [round(1.4 + 0.1 * step, 1) for step in range(7)] + [3, 5, 10, 20, 30, 40, 50, 60, 65, 70, 72, 74, 76, 80]
NEGATIVE = [-5, -10, -20, -40, -60, -65, -70, -72, -74, -76, -80]
RAMPS = {"1us": "1u", "100ns": "100n"}

# nominal data rows of each analysis (stop time over the fixed step); a run
# that took more than ROWS_MARGIN times as many plus ROWS_EXTRA breakpoints fails
ROWS = {"leak": 1010, "tlp": 600, "powerup": 4020}
ROWS_MARGIN = 1.25
ROWS_EXTRA = 50

COLUMNS = ["figure", "corner", "temp_c", "vdd_v", "value", "unit"]


class KitBenchError(Exception):
    pass


# CORNERS

def corners(path=LIMITS):
    try:
        return read_limits(path)
    except CornerError as error:
        raise KitBenchError(str(error)) from None


def library_lines(corner, pdk_root=None):
    try:
        return model_lines(corner, PARTS, pdk_root)
    except kit.KitError as error:
        raise KitBenchError(str(error)) from None


# RUNS

@dataclass
class Run:
    name: str
    kind: str                      # leak, tlp or powerup
    bench: str
    corner: Corner
    temp: float
    parameters: dict = field(default_factory=dict)
    amplitudes: list = field(default_factory=list)
    vdd: float | None = None
    ramp: str | None = None


def plan(selected, parts):
    runs = []
    for corner in selected:
        if "leak" in parts and corner.name == "tt":
            for temp in LEAK_TEMPS:
                for vdd in LEAK_VDD:
                    runs.append(Run(f"leak_{corner.name}_{temp}c_{vdd:g}v", "leak", "kit.sp", corner, temp,
                                    {"vdd": f"{vdd:g}"}, vdd=vdd))
        if "tlp" in parts:
            runs.append(Run(f"tlp_positive_{corner.name}", "tlp", "kit_tlp.sp", corner, corner.temp,
                            amplitudes=POSITIVE))
            runs.append(Run(f"tlp_negative_{corner.name}", "tlp", "kit_tlp.sp", corner, corner.temp,
                            amplitudes=NEGATIVE))
        if "powerup" in parts:
            for ramp, value in RAMPS.items():
                runs.append(Run(f"powerup_{corner.name}_{ramp}", "powerup", "kit_powerup.sp", corner, corner.temp,
                                {"ramp": value}, vdd=1.32, ramp=ramp))
    return runs


def deck(run, bench_text, libraries):
    lines = bench_text.splitlines()
    controls = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 1:
        raise KitBenchError(f"{run.bench}: {len(controls)} .control sections, expected one")
    header = ["", "* CORNER, CELL AND POINT", *libraries, f".include {kitclamp.WRAPPER}.sp", f".temp {run.temp:g}"]
    if run.parameters:
        header.append(".param " + " ".join(f"{name}={value}" for name, value in run.parameters.items()))
    control = ["set num_threads=1", "set noinit"]
    if run.amplitudes:
        control.append(f"set amplitudes = ( {' '.join(f'{amplitude:g}' for amplitude in run.amplitudes)} )")
    index = controls[0] + 1
    return "\n".join(lines[:1] + header + lines[1:index] + control + lines[index:]) + "\n"


# NGSPICE OUTPUT

NUMBER = r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?"
REDEFINED = f"Warning: redefinition of .subckt {kitclamp.HOLDER.lower()}, ignored"
KNOWN = [re.compile(pattern) for pattern in (
    r"Note: No compatibility mode selected!",
    r"Circuit: .*",
    r"Using SPARSE 1\.3 as Direct Linear Solver",
    r"Using KLU as Direct Linear Solver",
    r"Note: Simulation executed from \.control section",
    r"(Reference value :\s+\S+\s*)+",
    rf"\w+\s+=\s+{NUMBER}\s+(from=\s+{NUMBER}\s+to=\s+{NUMBER}|at=\s+{NUMBER})",
)]

# With the substrate left floating the operating point at 0 V has a singular
# matrix, and ngspice only reaches it by its transient op after gmin and
# source stepping fail.
FLOATING = [re.compile(pattern) for pattern in (
    r"Warning: singular matrix:\s+check node \S+",
    r"Note: Starting (dynamic|true) gmin stepping",
    r"Warning: (Dynamic|True) gmin stepping failed",
    r"Note: Starting source stepping",
    r"Warning: source stepping failed",
    r"Note: Transient op (started|finished successfully)",
)]
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+) and TNOM = \S+")
ROWS_LINE = re.compile(r"No\. of Data Rows : (\d+)")
TAGS = {"leak_na": 1, "tlp_step": 5, "powerup": 2}


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise KitBenchError(f"not a number in: {line}") from None
    if not math.isfinite(value):
        raise KitBenchError(f"not a finite number in: {line}")
    return value


def read_log(output, kind, temp, floating=False):
    """The tagged records of one run, after every other line has been accounted for."""
    known = KNOWN + (FLOATING if floating else [])
    records, temperatures, rows, redefined = [], [], [], 0
    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if line == REDEFINED:
            redefined += 1
        elif words[0] in TAGS:
            if len(words) != TAGS[words[0]] + 1:
                raise KitBenchError(f"{words[0]} line with {len(words) - 1} values, expected {TAGS[words[0]]}: {line}")
            records.append((words[0], [number(word, line) for word in words[1:]]))
        elif match := TEMPERATURE.fullmatch(line):
            temperatures.append(match.group(1))
        elif match := ROWS_LINE.fullmatch(line):
            rows.append(int(match.group(1)))
        elif not any(pattern.fullmatch(line) for pattern in known):
            raise KitBenchError(f"ngspice printed a line not understood: {line}")

    if redefined != 1:
        raise KitBenchError(f"ngspice reported {redefined} redefinitions of {kitclamp.HOLDER}, expected exactly one, "
                            f"so the copy without {kitclamp.REMOVED} may not be the one in use")
    if not temperatures or any(text != f"{float(temp):.6f}" for text in temperatures):
        raise KitBenchError(f"ngspice ran at TEMP {' '.join(sorted(set(temperatures))) or 'none'}, not {temp:g}")
    if len(rows) != len(temperatures):
        raise KitBenchError(f"{len(temperatures)} analyses started and {len(rows)} finished")
    bound = int(ROWS[kind] * ROWS_MARGIN) + ROWS_EXTRA
    if any(count > bound for count in rows):
        raise KitBenchError(f"an analysis took {max(rows)} time points, more than the bound of {bound}")
    return records


# FIGURES

@dataclass(frozen=True)
class Step:
    amplitude: float
    v_mean: float
    i_mean: float
    v_max: float
    v_min: float


def at_current(steps, target):
    """vdd at target current, interpolated between the steps on either side of it by amplitude."""
    sign = math.copysign(1, target)
    ordered = sorted(steps, key=lambda step: sign * step.amplitude)
    for index, step in enumerate(ordered):
        if sign * step.i_mean >= abs(target):
            if sign * step.i_mean == abs(target):
                return step.v_mean
            if index == 0:
                raise KitBenchError(f"the smallest step ({step.amplitude:g} V) already carries {step.i_mean:g} A, "
                                    f"so there is no step below {target:g} A to interpolate from")
            below = ordered[index - 1]
            share = (target - below.i_mean) / (step.i_mean - below.i_mean)
            return below.v_mean + share * (step.v_mean - below.v_mean)
    largest = max(ordered, key=lambda step: sign * step.i_mean)
    raise KitBenchError(f"no step reaches {target:g} A (at most {largest.i_mean:g} A at {largest.amplitude:g} V)")


def check_steps(steps, sign):
    if not steps:
        raise KitBenchError("no TLP steps")
    amplitudes = [step.amplitude for step in steps]
    if len(set(amplitudes)) != len(amplitudes):
        raise KitBenchError(f"a TLP amplitude is repeated: {' '.join(f'{value:g}' for value in amplitudes)}")
    wrong = [step.amplitude for step in steps if not sign * step.amplitude > 0]
    if wrong:
        raise KitBenchError(f"amplitude {wrong[0]:g} V in a list of {'positive' if sign > 0 else 'negative'} steps")


def positive_figures(steps, current=CURRENT):
    """v_tlp, and v_peak with the amplitude of the step that gave it."""
    check_steps(steps, 1)
    v_tlp = at_current(steps, current)
    counted = [step for step in steps if step.i_mean <= current]
    peak = max(counted, key=lambda step: step.v_max)
    return v_tlp, peak.v_max, peak.amplitude


def negative_figure(steps, current=CURRENT):
    check_steps(steps, -1)
    return at_current(steps, -current)


def steps_of(records, amplitudes):
    steps = [Step(*values) for tag, values in records if tag == "tlp_step"]
    if [step.amplitude for step in steps] != [float(value) for value in amplitudes]:
        raise KitBenchError(f"ngspice finished {len(steps)} of {len(amplitudes)} TLP steps "
                            f"(amplitudes {' '.join(f'{step.amplitude:g}' for step in steps) or 'none'})")
    if len(steps) != len(records):
        raise KitBenchError("a TLP run printed records other than its steps")
    return steps


def single(records, tag):
    values = [values for found, values in records if found == tag]
    if len(values) != 1 or len(records) != 1:
        raise KitBenchError(f"expected one {tag} line and nothing else tagged, found {len(records)} tagged lines")
    return values[0]


@dataclass(frozen=True)
class Figure:
    figure: str
    corner: str
    temp: float
    vdd: float | None
    value: float
    unit: str


def figures(run, records):
    corner, temp = run.corner.name, run.temp
    if run.kind == "leak":
        (leak,) = single(records, "leak_na")
        if not 0 < leak < LEAK_CEILING_NA:
            raise KitBenchError(f"leakage {leak:g} nA is {'clamp on' if leak > 0 else 'not positive'}")
        return [Figure("leak_na", corner, temp, run.vdd, leak, "nA")]
    if run.kind == "powerup":
        latch, ramp = single(records, "powerup")
        return [Figure(f"i_latch_ua_{run.ramp}", corner, temp, run.vdd, latch, "uA"),
                Figure(f"i_ramp_ma_{run.ramp}", corner, temp, run.vdd, ramp, "mA")]
    steps = steps_of(records, run.amplitudes)
    if run.amplitudes[0] > 0:
        v_tlp, v_peak, _ = positive_figures(steps)
        return [Figure("v_tlp", corner, temp, None, v_tlp, "V"), Figure("v_peak", corner, temp, None, v_peak, "V")]
    return [Figure("v_neg", corner, temp, None, negative_figure(steps), "V")]


# RUNNING

def simulate(run, folder, pdk_root, wrapper_text, floating):
    bench = BENCHES / run.bench
    try:
        bench_text = bench.read_text()
    except OSError:
        raise KitBenchError(f"{bench}: bench missing") from None
    text = deck(run, bench_text, library_lines(run.corner, pdk_root))
    try:
        result = ngspice.run(folder, text, name=run.bench, temp=run.temp,
                             extra={f"{kitclamp.WRAPPER}.sp": wrapper_text}, pdk_root=pdk_root)
    except ngspice.NgspiceError as error:
        raise KitBenchError(str(error)) from None
    return figures(run, read_log(result.log, run.kind, run.temp, floating)), result.seconds


def measure(output, selected=None, parts=("leak", "tlp", "powerup"), jobs=2, floating=False, pdk_root=None):
    try:
        kit_path = kit.kit_root(pdk_root).resolve()
    except kit.KitError as error:
        raise KitBenchError(str(error)) from None
    try:
        made = kitclamp.wrapper(kit_path / kitclamp.NETLIST, substrate=not floating)
    except kitclamp.KitClampError as error:
        raise KitBenchError(str(error)) from None

    available = corners()
    if selected:
        unknown = [name for name in selected if name not in {corner.name for corner in available}]
        if unknown:
            raise KitBenchError(f"no corner {' '.join(unknown)} in {LIMITS}")
        available = [corner for corner in available if corner.name in selected]
    runs = plan(available, parts)

    def one(run):
        try:
            return run, *simulate(run, Path(output) / "runs" / run.name, kit_path, made.text, floating), None
        except KitBenchError as error:
            return run, [], 0.0, error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    return made, results


# REPORT

def csv_text(results):
    stream = io.StringIO()
    stream.write("# generated by python -m duneclamp.kitbench\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for _, found, _, _ in results:
        for figure in found:
            writer.writerow([figure.figure, figure.corner, f"{figure.temp:g}",
                             "" if figure.vdd is None else f"{figure.vdd:g}", f"{figure.value:.6g}", figure.unit])
    return stream.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.kitbench", description=__doc__)
    parser.add_argument("-o", "--output", required=True, help="folder for the runs and kit_figures.csv")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: every corner)")
    parser.add_argument("--only", action="append", choices=["leak", "tlp", "powerup"], help="part to run")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--floating-substrate", action="store_true",
                        help=f"leave the kit's {kitclamp.SUBSTRATE} floating, as ngspice reads the kit netlist alone")
    parser.add_argument("--pdk-root", type=Path, help="PDK root (default from PDK_ROOT)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = time.monotonic()
    try:
        made, results = measure(args.output, args.corner, args.only or ("leak", "tlp", "powerup"), args.jobs,
                                args.floating_substrate, args.pdk_root)
    except KitBenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{kitclamp.HOLDER} copied without: {' / '.join(made.removed)}")

    failed = False
    for run, found, elapsed, error in results:
        if error:
            failed = True
            print(f"{run.name}: FAILED: {error}", file=sys.stderr)
            continue
        text = "  ".join(f"{figure.figure} {figure.value:.4g} {figure.unit}" for figure in found)
        print(f"{run.name:28} {elapsed:6.1f} s  {text}")
    print(f"{len(results)} runs in {time.monotonic() - started:.0f} s")
    if failed:
        print("error: kit_figures.csv not written, because a run failed", file=sys.stderr)
        return 1

    try:
        files.write_text(Path(args.output) / "kit_figures.csv", csv_text(results))
    except files.WriteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

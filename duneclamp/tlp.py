"""Figures of the rail-clamp benches (TLP, forced-current trigger, power-up, leakage) from the tables their decks write."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Only the standard library may be imported here, because signoff runs the
# post scripts with a plain python3.

TARGET = 1.33               # A, the peak of a 2 kV HBM zap
OFF_CURRENT = 10e-3         # A, a step whose quasi-static current stays under this is off
WINDOW = (70e-9, 90e-9)     # s from the start of the pulse, the quasi-static window
PULSE_END = 120e-9          # s, every step must run to here
SNAPBACK_DROP = 10e-3       # V below the running peak that counts as snapback
BOTTOM_CURRENT = 1e-6       # A, the forced sweep runs from here to TARGET
HOLD = 20e-6                # s after the ramp's end when the supply current is read

PROBES = ["v(xdut.base)", "v(xdut.n1)", "v(xdut.n2)", "v(xdut.n3)", "v(xdut.col)"]
STEP_COLUMNS = ["time", "v(vdd)", "itlp"] + PROBES
SWEEP_COLUMNS = ["v-sweep", "v(vdd)"] + PROBES
RAMP_COLUMNS = ["time", "v(vdd)", "isupply"]
LEAK_COLUMNS = ["vdd", "v(vdd)", "isupply"]     # wrdata after op takes v(vdd) as the scale

# Emitter and base of every npn13G2 of the cell, None for vss
JUNCTIONS = {
    "xq1": ("v(xdut.n1)", "v(vdd)"),
    "xq2": ("v(xdut.n2)", "v(xdut.n1)"),
    "xq3": ("v(xdut.n3)", "v(xdut.n2)"),
    "xq4": ("v(xdut.base)", "v(xdut.n3)"),
    "xqc": (None, "v(xdut.base)"),
}

TLP_BENCHES = {"tlp_low": 1, "tlp_high": 1, "tlp_neg": -1}    # polarity of each list
RAMPS = {"1us": 1e-6, "100ns": 100e-9}


class BenchError(Exception):
    pass


# TABLES

def number_rows(lines, width, where):
    """Rows of exactly width finite numbers from (line number, text) pairs."""
    rows = []
    for number, line in lines:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{where}:{number}: unparsed line {line.strip()!r}")
        rows.append(values)
    return rows


def read_table(path, names, least=2):
    """Columns of a wrdata table under a header of exactly these names, refusing any other line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    if lines[0].split() != names:
        raise BenchError(f"{path}: header {lines[0].strip()!r}, expected {' '.join(names)}")
    rows = number_rows(enumerate(lines[1:], 2), len(names), path)
    if len(rows) < least:
        raise BenchError(f"{path}: {len(rows)} data rows")
    scale = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise BenchError(f"{path}: {names[0]} does not increase")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def window_mean(time, values, start, end):
    """Time-weighted mean of a piecewise-linear waveform between two times inside it."""
    if time[0] > start or time[-1] < end:
        raise BenchError(f"the waveform covers {time[0]:.4g} s to {time[-1]:.4g} s, not {start:.4g} s to {end:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        low, high = max(time[index - 1], start), min(time[index], end)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (time[index] - time[index - 1])
        total += (values[index - 1] + slope * ((low + high) / 2 - time[index - 1])) * (high - low)
    return total / (end - start)


def value_at(scale, values, point):
    """Linear interpolation inside the sampled range."""
    if not scale[0] <= point <= scale[-1]:
        raise BenchError(f"{point:.6g} lies outside the data ({scale[0]:.6g} to {scale[-1]:.6g})")
    for index in range(1, len(scale)):
        if scale[index] >= point:
            share = (point - scale[index - 1]) / (scale[index] - scale[index - 1])
            return values[index - 1] + (values[index] - values[index - 1]) * share
    return values[-1]


# TLP STEPS

@dataclass
class Step:
    amplitude: float
    volts: float        # quasi-static vdd
    amperes: float      # quasi-static current into vdd
    peak: float         # highest vdd of the step
    reverse: dict       # quasi-static emitter-base reverse voltage of each npn13G2


def step_from_columns(amplitude, columns, where):
    time = columns["time"]
    if time[0] > 0 or time[-1] < PULSE_END * (1 - 1e-6):
        raise BenchError(f"{where}: the step covers {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {PULSE_END:.4g} s")
    start, end = WINDOW
    reverse = {}
    for device, (emitter, base) in JUNCTIONS.items():
        emitter_volts = columns[emitter] if emitter else [0.0] * len(time)
        difference = [high - low for high, low in zip(emitter_volts, columns[base])]
        reverse[device] = window_mean(time, difference, start, end)
    return Step(amplitude, window_mean(time, columns["v(vdd)"], start, end),
                window_mean(time, columns["itlp"], start, end), max(columns["v(vdd)"]), reverse)


def read_steps(folder, bench):
    """The steps of one TLP bench in the order of its amplitude list."""
    folder = Path(folder)
    listing = folder / f"{bench}_list.txt"
    try:
        words = listing.read_text().split()
    except FileNotFoundError:
        raise BenchError(f"{listing}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{listing}: unreadable ({error})") from None
    if not words:
        raise BenchError(f"{listing}: empty")
    try:
        amplitudes = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"{listing}: garbled amplitude list {' '.join(words)!r}") from None
    sizes = [abs(amplitude) for amplitude in amplitudes]
    if not all(math.isfinite(size) for size in sizes) or any(later <= earlier for earlier, later in zip(sizes, sizes[1:])):
        raise BenchError(f"{listing}: the amplitudes must rise in size")
    steps = []
    for word, amplitude in zip(words, amplitudes):
        path = folder / f"{bench}_{word}.txt"
        steps.append(step_from_columns(amplitude, read_table(path, STEP_COLUMNS), path))
    return steps


def crossing(steps, polarity):
    """The two steps around TARGET current and the share of the way from the first to the second."""
    reached = first_reaching(steps, polarity)
    if reached is None:
        raise BenchError(f"no step reaches {polarity * TARGET:g} A (the last reaches {steps[-1].amperes:.4g} A)")
    if reached == 0:
        raise BenchError(f"the first step already reaches {polarity * TARGET:g} A ({steps[0].amperes:.4g} A), so no step lies below it")
    below, above = steps[reached - 1], steps[reached]
    return below, above, (TARGET - polarity * below.amperes) / (polarity * (above.amperes - below.amperes))


def first_reaching(steps, polarity):
    return next((index for index, step in enumerate(steps) if polarity * step.amperes >= TARGET), None)


def highest_off(steps, polarity):
    off = [step for step in steps if polarity * step.amperes < OFF_CURRENT]
    if not off:
        raise BenchError(f"no step stays off (under {OFF_CURRENT * 1e3:g} mA)")
    return max(off, key=lambda step: abs(step.amplitude)).amplitude


def tlp_figures(steps, bench):
    """{name: value} that a TLP bench prints."""
    if not steps:
        raise BenchError("no steps")
    polarity = TLP_BENCHES[bench]
    figures = {}
    if polarity > 0:
        reached = first_reaching(steps, polarity)
        counted = steps if reached is None else steps[:reached + 1]
        figures["v_peak"] = max(step.peak for step in counted)
    if bench == "tlp_high":
        below, above, share = crossing(steps, polarity)
        figures["v_tlp"] = below.volts + (above.volts - below.volts) * share
    if bench == "tlp_neg":
        below, above, share = crossing(steps, polarity)
        reverse = {device: below.reverse[device] + (above.reverse[device] - below.reverse[device]) * share
                   for device in JUNCTIONS}
        figures["v_rev"] = max(reverse.values())
        figures |= {f"v_rev_{device}": volts for device, volts in reverse.items()}
    figures["steps"] = len(steps)
    figures["amp_off"] = highest_off(steps, polarity)
    return figures


# FORCED-CURRENT SWEEP

def forced_current(frac):
    return BOTTOM_CURRENT * (TARGET / BOTTOM_CURRENT) ** frac


def trigger_figures(fracs, volts):
    """v_t1 and v_hold of a forced-current sweep over frac from 0 (1 uA) to 1 (1.33 A)."""
    if abs(fracs[0]) > 1e-9:
        raise BenchError(f"the sweep starts at frac {fracs[0]:g}, not 0")
    if fracs[-1] < 1 - 1e-9:
        raise BenchError(f"the sweep stops at {forced_current(fracs[-1]):.4g} A, before {TARGET:g} A")

    peak = 0
    for index in range(1, len(volts)):
        if volts[index] > volts[peak]:
            peak = index
        elif volts[index] < volts[peak] - SNAPBACK_DROP:
            break
    else:
        raise BenchError(f"vdd never falls {SNAPBACK_DROP * 1e3:g} mV below its running peak, so there is no snapback")

    lowest = min(range(peak + 1, len(volts)), key=lambda index: volts[index])
    if lowest == len(volts) - 1:
        raise BenchError(f"the lowest point after the peak is the sweep's last ({volts[lowest]:.4f} V at {TARGET:g} A)")
    return {"v_t1": volts[peak], "i_t1_ma": forced_current(fracs[peak]) * 1e3,
            "v_hold": volts[lowest], "i_hold_ma": forced_current(fracs[lowest]) * 1e3}


# POWER-UP

def latch_current(time, amperes, ramp):
    end = ramp + HOLD
    if time[-1] < end * (1 - 1e-9):
        raise BenchError(f"the run stops at {time[-1]:.4g} s, before {end:.4g} s")
    return value_at(time, amperes, min(end, time[-1]))


def powerup_figures(currents):
    """{name: value} from the supply current of each ramp 20 us after its end, in A."""
    if set(currents) != set(RAMPS):
        raise BenchError(f"ramps {' '.join(sorted(currents))}, expected {' '.join(RAMPS)}")
    figures = {f"i_latch_{name}_ua": currents[name] * 1e6 for name in RAMPS}
    figures["i_latch_ua"] = max(figures.values())
    return figures


# LEAKAGE

def leak_figures(columns):
    """Supply current in uA at the operating point, and the vdd it was read at."""
    if len(columns["isupply"]) != 1:
        raise BenchError(f"{len(columns['isupply'])} operating points, expected one")
    return {"leak_ua": columns["isupply"][0] * 1e6, "vdd": columns["v(vdd)"][0]}


# READING A RUN FOLDER

def read_run(folder, bench):
    folder = Path(folder)
    if bench in TLP_BENCHES:
        return tlp_figures(read_steps(folder, bench), bench)
    if bench == "trigger_clamp":
        path = folder / "trigger_clamp.txt"
        columns = read_table(path, SWEEP_COLUMNS)
        try:
            return trigger_figures(columns["v-sweep"], columns["v(vdd)"])
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
    if bench == "powerup":
        currents = {}
        for name, ramp in RAMPS.items():
            path = folder / f"powerup_{name}.txt"
            columns = read_table(path, RAMP_COLUMNS)
            try:
                currents[name] = latch_current(columns["time"], columns["isupply"], ramp)
            except BenchError as error:
                raise BenchError(f"{path}: {error}") from None
        return powerup_figures(currents)
    if bench == "leak_clamp":
        path = folder / "leak_clamp.txt"
        columns = read_table(path, LEAK_COLUMNS, least=1)
        try:
            return leak_figures(columns)
        except BenchError as error:
            raise BenchError(f"{path}: {error}") from None
    raise BenchError(f"no reader for bench {bench}")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        elif name.endswith("_ua") or name.endswith("_ma"):
            lines.append(f"{name} = {value:.6g}")
        else:
            lines.append(f"{name} = {value:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duneclamp.tlp", description=__doc__)
    parser.add_argument("bench", choices=[*TLP_BENCHES, "trigger_clamp", "powerup", "leak_clamp"])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = read_run(folder, args.bench)
    except BenchError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())

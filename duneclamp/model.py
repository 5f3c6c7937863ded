"""Analytic leakage of the rs4 and mr4 strings against R, beside ngspice operating points of the same cells."""

import argparse
import bisect
import csv
import io
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from duneclamp import files, kit, pincap, sweep

# Equation numbers and sections are those of "ESD-Protection Design With Extra
# Low-Leakage-Current Diode String for RF Circuits in SiGe BiCMOS Process".
# Section III.A gives the RS string, equations (1) to (14), and section IV.A
# the MR string, equations (21) to (40).

CELLS = ("rs4", "mr4")
STAGES = 4
VDD = sweep.VDD         # the sweep's own, so that a default sweep's CSV can serve
PASSES = 200
SETTLED = 1e-9

TABLE = "build/npn_op.csv"
TABLE_COLUMNS = ["temp_c", "corner", "ic_a", "vbe_v", "beta", "is_a", "alpha_f", "alpha_r"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# An exponent above this would overflow a float. Only trial points far from
# the root of a solve reach it, so the cap moves no solution.
LARGEST_EXPONENT = 700.0

COLUMNS = ["cell", "form", "corner", "hbt", "res", "temp_c", "vdd_v", "r_ohm", "model_a", "spice_a", "ratio",
           "passes", "ie1_a", "ie2_a", "ie3_a", "ie4_a", "beta1", "beta2", "beta3", "beta4", "state"]

SETTLED_STATE = "settled"


class ModelError(Exception):
    def __init__(self, message, note=None):
        super().__init__(message)
        self.note = note or message


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def grow(exponent):
    return math.expm1(min(exponent, LARGEST_EXPONENT))


# TRANSISTOR TABLE

@dataclass(frozen=True)
class Figures:
    beta: float
    saturation: float       # IS, A
    alpha_f: float
    alpha_r: float

    @property
    def beta_r(self):
        return self.alpha_r / (1 - self.alpha_r)


@dataclass(frozen=True)
class Curve:
    """Figures of one npn13G2 against collector current at one temperature and HBT section."""
    source: str
    temp: float
    hbt: str
    currents: tuple
    rows: tuple             # Figures at each current

    @property
    def lowest(self):
        return self.currents[0]

    @property
    def highest(self):
        return self.currents[-1]

    def holds(self, current):
        return self.lowest <= current <= self.highest

    def at(self, current):
        """Figures at a collector current, held to the table's ends and interpolated in log current.

        beta and IS are interpolated linearly in log against log current, the
        alphas linearly against log current.
        """
        current = min(max(current, self.lowest), self.highest)
        upper = min(max(bisect.bisect_left(self.currents, current), 1), len(self.currents) - 1)
        lower = upper - 1
        share = math.log(current / self.currents[lower]) / math.log(self.currents[upper] / self.currents[lower])
        below, above = self.rows[lower], self.rows[upper]

        def logarithmic(name):
            low, high = getattr(below, name), getattr(above, name)
            return low * (high / low) ** share

        def linear(name):
            low, high = getattr(below, name), getattr(above, name)
            return low + share * (high - low)

        return Figures(logarithmic("beta"), logarithmic("saturation"), linear("alpha_f"), linear("alpha_r"))


def table_number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {name} {text!r} is no number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} {text!r} is no finite number")
    return value


def table_row(fields, where):
    if len(fields) != len(TABLE_COLUMNS):
        raise ModelError(f"{where}: {len(fields)} fields, expected {len(TABLE_COLUMNS)} ({','.join(TABLE_COLUMNS)})")
    temp_text, corner, *numbers = fields
    temp = table_number(temp_text, "temp_c", where)
    current, vbe, beta, saturation, alpha_f, alpha_r = (
        table_number(text, name, where) for text, name in zip(numbers, TABLE_COLUMNS[2:]))
    if not corner.startswith("hbt_"):
        raise ModelError(f"{where}: corner {corner!r} is no hbt_ section")
    for name, value in (("ic_a", current), ("beta", beta), ("is_a", saturation)):
        if value <= 0:
            raise ModelError(f"{where}: {name} {value:g} is not above 0")
    for name, value in (("alpha_f", alpha_f), ("alpha_r", alpha_r)):
        if not 0 < value < 1:
            raise ModelError(f"{where}: {name} {value:g} lies outside 0 to 1")
    return temp, corner, current, Figures(beta, saturation, alpha_f, alpha_r)


def read_table(path=TABLE):
    """{(temp, hbt section): Curve} from the CSV of benches/npn_op.py."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file; make npn-op writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: unreadable ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ModelError(f"{path}: empty, with no column line and no rows; make npn-op writes it")
    number, header = lines[0]
    if header.strip().split(",") != TABLE_COLUMNS:
        raise ModelError(f"{path}:{number}: columns {header.strip()!r}, expected {','.join(TABLE_COLUMNS)}")
    if len(lines) == 1:
        raise ModelError(f"{path}: no rows under the column line")

    grouped = {}
    for (number, line), fields in zip(lines[1:], csv.reader(line for _, line in lines[1:])):
        temp, corner, current, figures = table_row(fields, f"{path}:{number}")
        group = grouped.setdefault((temp, corner), [])
        if group and current <= group[-1][0]:
            raise ModelError(f"{path}:{number}: ic_a {current:g} A does not rise from the row before "
                             f"at {temp:g} C, {corner}")
        group.append((current, figures))

    curves = {}
    for (temp, corner), group in grouped.items():
        if len(group) < 2:
            raise ModelError(f"{path}: one row only at {temp:g} C, {corner}")
        curves[temp, corner] = Curve(str(path), temp, corner, tuple(current for current, _ in group),
                                     tuple(figures for _, figures in group))
    return curves


def pick_curve(curves, temp, hbt, source):
    found = curves.get((temp, f"hbt_{hbt}"))
    if found is None:
        held = sorted({key[0] for key in curves if key[1] == f"hbt_{hbt}"})
        if held:
            listing = ", ".join(f"{value:g}" for value in held)
            raise ModelError(f"{source}: no rows at {temp:g} C for hbt_{hbt}; it holds {listing} C")
        raise ModelError(f"{source}: no rows for hbt_{hbt}")
    return found


# ROOTS

def solve(function, low, high, tolerance=1e-14, limit=200):
    """Root of function between low and high by Brent's method, bisecting where a value is not finite.

    The root is found to tolerance plus four units in the last place of a double.
    """
    previous, current = low, high
    f_previous, f_current = function(previous), function(current)
    if f_previous == 0:
        return previous
    if f_current == 0:
        return current
    if (f_previous > 0) == (f_current > 0):
        raise ModelError(f"no root between {low:g} and {high:g}")

    block = f_block = 0.0
    step_before = step = 0.0
    for _ in range(limit):
        if f_previous != 0 and f_current != 0 and (f_previous > 0) != (f_current > 0):
            block, f_block = previous, f_previous
            step_before = step = current - previous
        if abs(f_block) < abs(f_current):
            previous, current, block = current, block, current
            f_previous, f_current, f_block = f_current, f_block, f_current

        delta = (tolerance + 4 * sys.float_info.epsilon * abs(current)) / 2
        bisection = (block - current) / 2
        if f_current == 0 or abs(bisection) < delta:
            return current

        trial = math.nan
        if abs(step_before) > delta and abs(f_current) < abs(f_previous):
            if previous == block:
                trial = -f_current * (current - previous) / (f_current - f_previous)
            else:
                slope_previous = (f_previous - f_current) / (previous - current)
                slope_block = (f_block - f_current) / (block - current)
                trial = -f_current * (f_block * slope_block - f_previous * slope_previous) / (
                    slope_block * slope_previous * (f_block - f_previous))
        if 2 * abs(trial) < min(abs(step_before), 3 * abs(bisection) - delta):
            step_before, step = step, trial
        else:
            step_before = step = bisection

        previous, f_previous = current, f_current
        current += step if abs(step) > delta else math.copysign(delta, bisection)
        f_current = function(current)
    raise ModelError(f"no root to {tolerance:g} between {low:g} and {high:g} in {limit} steps")


def solve_current(function, scale):
    """Root of a falling function of a current, bracketed outward from 0 A in steps that double from scale."""
    low = high = 0.0
    f_low = f_high = function(0.0)
    if f_low == 0:
        return 0.0
    reach = scale
    while (f_low > 0) == (f_high > 0):
        if reach > 1e30 * scale:
            raise ModelError("no current balances the branch")
        if f_low > 0:
            low, high = high, reach
            f_low, f_high = f_high, function(high)
        else:
            high, low = low, -reach
            f_high, f_low = f_low, function(low)
        reach *= 2
    return solve(function, low, high, tolerance=1e-15 * scale)


# EQUATIONS OF BOTH STRINGS

def emitter_current(stage, vbe, vbc, vt):
    """(2), Ebers-Moll emitter current."""
    return stage.saturation / stage.alpha_f * grow(vbe / vt) - stage.saturation * grow(vbc / vt)


def collector_current(stage, vbe, vbc, vt):
    """(3), Ebers-Moll collector current."""
    return stage.saturation * grow(vbe / vt) - stage.saturation / stage.alpha_r * grow(vbc / vt)


def forward_vbe(stage, emitter, vt):
    """(5) and (28), read as VBE = VT ln(IE/IS + 1).

    As printed they read VT [ln(IE + 1) - ln(IS)], which adds a current to a
    dimensionless 1 and puts every stage near VT ln(1 A / IS), about 1 V.
    """
    return vt * math.log1p(emitter / stage.saturation)


def junction_voltage(argument, vt):
    """VT ln(1 + argument), and minus infinity where no forward voltage gives it."""
    return vt * math.log1p(argument) if argument > -1 else -math.inf


def saturated_vbe(stage, emitter, vbc, vt):
    """VBE of a stage at its emitter current and VBC, (2) solved for VBE."""
    return junction_voltage(stage.alpha_f * (emitter / stage.saturation + grow(vbc / vt)), vt)


def forward_current(stage, vbe, vt):
    """The collector current of the table's device at this VBE (VBC = 0), where each stage takes its figures."""
    return stage.saturation * grow(vbe / vt) if vbe > -math.inf else 0.0


@dataclass(frozen=True)
class OperatingPoint:
    emitter: tuple          # IE1 to IE4, A
    collector: tuple        # IC1 to IC4, A
    vbe: tuple              # V
    resistor: tuple         # I1 (and I2 of the MR string), A
    total: float            # A
    figures: tuple = ()
    lookup: tuple = ()      # current at which each stage took its figures, A
    passes: int = 0


# RS STRING (SECTION III.A)
# Every collector sits on col, fed from vdd through R. Q1 is saturated and
# Q2 to Q4 are forward active.

# Correction of (9). (7) and (8) put (5) into (2) and (3) for VBE1, and (9)
# solves (7) for IE1. With (5) read as corrected, (7) becomes
# IE1 = IE1 / alpha_F - IS (exp(R I1 / VT) - 1), whose root
# IE1 = beta_F IS (exp(R I1 / VT) - 1) does not depend on VDD, because (5)
# holds at VBC = 0 and Q1 is saturated. As printed, (9) gives about
# -1 / (1 - alpha_F) amperes. We take IE1 as the Ebers-Moll solution instead,
# (2) and (3) at Q1's own VBE1 and VBC1 = R I1, with VBE1 closed by (6).

def rs_chain(first_emitter, stages, printed):
    """(10) to (12), emitter and collector currents of Q1 to Q4 from IE1.

    Corrected, each stage's base takes the emitter current of the stage above,
    so IE(n) = (1 + beta(n)) IE(n-1) and IC(n) = beta(n) IE(n-1). As printed,
    (11) and (12) feed Q3 and Q4 from the collector current above,
    IC3 = beta2 beta3 IE1, which drops the base current that flows on down the
    string.
    """
    emitters, collectors = [first_emitter], [math.nan]
    base = first_emitter
    for stage in stages[1:]:
        collector = stage.beta * base
        emitter = base + collector
        emitters.append(emitter)
        collectors.append(collector)
        base = collector if printed else emitter
    return emitters, collectors


def rs_point(stages, ohms, vdd, vt, printed=False):
    """Q1 to Q4 of the RS string with each stage's figures held."""
    q1 = stages[0]

    def at(first_emitter):
        emitters, collectors = rs_chain(first_emitter, stages, printed)
        below = sum(collectors[1:])

        # (4), (8) and (13)
        # VBE1 is eliminated between (2) and (3), which leaves I1 = IC1 + IC2 + IC3 + IC4 one equation in I1.
        def branch(current):
            return (q1.alpha_f * first_emitter
                    - q1.saturation * (1 / q1.alpha_r - q1.alpha_f) * grow(ohms * current / vt)
                    + below - current)
        shunt = solve_current(branch, max(first_emitter, below, q1.saturation))

        # (9), corrected
        vbc1 = ohms * shunt
        vbe1 = saturated_vbe(q1, first_emitter, vbc1, vt)
        vbes = [vbe1] + [forward_vbe(stage, emitter, vt) for stage, emitter in zip(stages[1:], emitters[1:])]
        return emitters, collectors, vbes, shunt

    # (6), VDD = VBE1 + VBE2 + VBE3 + VBE4, solved for log IE1
    logarithm = solve(lambda value: sum(at(math.exp(value))[2]) - vdd, math.log(1e-40), math.log(1.0))
    emitters, collectors, vbes, shunt = at(math.exp(logarithm))
    collectors[0] = collector_current(q1, vbes[0], ohms * shunt, vt)

    # (1) and (14), with I2 of Fig. 5 the base current of Q1
    total = shunt + emitters[0] - collectors[0]
    return OperatingPoint(tuple(emitters), tuple(collectors), tuple(vbes), (shunt,), total)


# MR STRING (SECTION IV.A)
# Q1's collector c1 is fed from bias through Ra, the shared collector c2 of Q2
# and Q3 from c1 through Rb, and Q4's collector sits on its emitter. Ra and Rb
# are both R and bias is tied to vdd, so the leakage (21) holds both currents.
# Q1, Q2 and Q4 are saturated and Q3 is forward active.

# Corrections of (28) to (40). (28) is (5) and is read the same way, and so
# is its use in (32) and (34) to (38). (30) and (31) are (7) and (8), and
# (34), (35), (37) and (38) put (28) into (2) and (3) for saturated stages in
# the same way, so each becomes an identity in its own emitter current. As
# for (9), we take Q1 from (2) and (3) at its own VBE1 and VBC1 = R I1, Q2
# from (2) and (3) at VBC2 of (32) with its base fed by IE1, and Q4 from (37)
# and (38) with its base fed by IE3, which sets VBE4. The string is closed by
# the sum of the four VBE as in (6). (36) already feeds Q3's base from IE2,
# so the slip of (10) to (14) does not occur here, and the MR string has no
# printed form that could be evaluated beside the corrected one.

def mr_point(stages, ohms, vdd, vt):
    """Q1 to Q4 of the MR string with each stage's figures held."""
    q1, q2, q3, q4 = stages

    def at(first_emitter):
        def through_ra(first):
            # (29), then (30) and (31) by Ebers-Moll at Q1's own VBE1
            vbc1 = ohms * first
            vbe1 = saturated_vbe(q1, first_emitter, vbc1, vt)
            collector1 = collector_current(q1, vbe1, vbc1, vt)

            def through_rb(second):
                # (32), and (34) and (35) with Q2's base fed by IE1
                vbc2 = ohms * (first + second) - vbe1
                emitter2 = (q2.beta / q2.alpha_f * first_emitter
                            - q2.saturation * grow(vbc2 / vt) * (q2.beta / (q2.alpha_f * q2.beta_r) + 1))
                collector2 = q2.beta * first_emitter - q2.saturation * grow(vbc2 / vt) * (q2.beta / q2.beta_r
                                                                                         + 1 / q2.alpha_r)
                # (36), Q3's base fed by IE2 as printed
                collector3 = q3.beta * emitter2
                return emitter2, collector2, collector3, vbc2

            # (26), I2 = IC2 + IC3
            def rb_branch(second):
                _, collector2, collector3, _ = through_rb(second)
                return collector2 + collector3 - second
            second = solve_current(rb_branch, max(first_emitter, q2.saturation))
            return vbe1, collector1, second, through_rb(second)

        # (25), I1 = IC1 + I2
        def ra_branch(first):
            _, collector1, second, _ = through_ra(first)
            return collector1 + second - first
        first = solve_current(ra_branch, max(first_emitter, q1.saturation))
        vbe1, collector1, second, (emitter2, collector2, collector3, vbc2) = through_ra(first)

        vbe2 = junction_voltage(q2.beta * (first_emitter / q2.saturation - grow(vbc2 / vt) / q2.beta_r), vt)
        emitter3 = emitter2 + collector3
        vbe3 = forward_vbe(q3, emitter3, vt) if emitter3 > 0 else -math.inf

        # (37) and (38), Q4 with VBC4 = VBE4 and its base fed by IE3
        gain = 1 / q4.alpha_f + 1 / q4.alpha_r - 2
        vbe4 = junction_voltage(emitter3 / (q4.saturation * gain), vt) if emitter3 > 0 else -math.inf
        emitter4 = q4.saturation * (1 / q4.alpha_f - 1) * grow(vbe4 / vt)
        collector4 = q4.saturation * (1 - 1 / q4.alpha_r) * grow(vbe4 / vt)

        emitters = (first_emitter, emitter2, emitter3, emitter4)
        collectors = (collector1, collector2, collector3, collector4)
        return emitters, collectors, (vbe1, vbe2, vbe3, vbe4), (first, second)

    # VDD = VBE1 + VBE2 + VBE3 + VBE4, the string's counterpart of (6), solved for log IE1
    logarithm = solve(lambda value: sum(at(math.exp(value))[2]) - vdd, math.log(1e-40), math.log(1.0))
    emitters, collectors, vbes, resistors = at(math.exp(logarithm))

    # (21), (22) and (39)
    total = emitters[0] + collectors[1] + collectors[2]
    return OperatingPoint(emitters, collectors, vbes, resistors, total)


# SETTLING

def leakage(cell, curve, ohms, vdd, printed=False, passes=PASSES):
    """Operating point of the string at R, with each stage's figures taken again at its own current until settled."""
    if cell not in CELLS:
        raise ModelError(f"no model of {cell}; the model holds {' and '.join(CELLS)}")
    if printed and cell != "rs4":
        raise ModelError(f"{cell} has no printed form that differs from the corrected one; --printed is for rs4")
    vt = thermal_voltage(curve.temp)

    # Start every stage at 1 nA
    lookup = (1e-9,) * STAGES
    for count in range(1, passes + 1):
        stages = tuple(curve.at(current) for current in lookup)
        point = rs_point(stages, ohms, vdd, vt, printed) if cell == "rs4" else mr_point(stages, ohms, vdd, vt)
        found = tuple(forward_current(stage, vbe, vt) for stage, vbe in zip(stages, point.vbe))
        held = tuple(min(max(current, curve.lowest), curve.highest) for current in found)
        change = max(abs(new / old - 1) for new, old in zip(held, lookup))
        lookup = held
        if change < SETTLED:
            break
    else:
        raise ModelError(f"{cell} at R = {sweep.ohms_text(ohms)}: the stage currents did not settle in {passes} "
                         f"passes (last relative change {change:.3g})", f"not settled in {passes} passes")

    # Figures held at a table end do not belong to the current, so the point is refused
    for number, current in enumerate(found, 1):
        if not curve.holds(current):
            raise ModelError(f"{cell} at R = {sweep.ohms_text(ohms)}: the current of Q{number}, {current:.3g} A, "
                             f"lies outside the table's {curve.lowest:.3g} A to {curve.highest:.3g} A "
                             f"at {curve.temp:g} C, {curve.hbt} ({curve.source})",
                             f"Q{number} at {current:.2g} A, off the table")
    return OperatingPoint(point.emitter, point.collector, point.vbe, point.resistor, point.total, stages,
                          found, count)


# NGSPICE BESIDE THE MODEL

def sweep_figures(path, cell, points, vdd):
    """({point: amperes}, "") from a sweep CSV with a leak row for every point, else (None, the reason)."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(io.StringIO(path.read_text())))
    except FileNotFoundError:
        return None, f"there is no {path}"
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        return None, f"{path} is unreadable ({error})"
    found = {}
    for number, row in enumerate(rows, 2):
        try:
            key = (row["cell"], row["hbt"], row["res"], float(row["temp_c"]), float(row["vdd_v"]),
                   float(row["r_ohm"]))
            if row["state"] == sweep.LEAK:
                found[key] = float(row["i_a"])
        except (KeyError, TypeError, ValueError):
            return None, f"{path}:{number} is no sweep row"
    figures = {}
    for point in points:
        key = (cell, f"hbt_{point.corner.hbt}", f"res_{point.corner.res}", point.temp, vdd, point.ohms)
        matches = [amps for known, amps in found.items()
                   if known[:5] == key[:5] and math.isclose(known[5], key[5], rel_tol=1e-9)]
        if len(matches) != 1:
            return None, (f"{path} holds no leak row of {cell} at {vdd:g} V, {point.corner.name}, "
                          f"{point.temp:g} C and {sweep.ohms_text(point.ohms)}")
        figures[point] = matches[0]
    return figures, ""


def run_spice(cell, points, vdd, folder, jobs):
    """{point: sweep.Outcome}, each an ngspice operating point by duneclamp.sweep's own netlists and deck."""
    resistances = sorted({point.ohms for point in points})
    netlists = sweep.make_netlists(cell, resistances, folder / "netlists", False, jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = pool.map(lambda point: sweep.run_point(cell, netlists[point.ohms], point, vdd, folder / point.name),
                            points)
        return dict(zip(points, outcomes))


# RESULTS

@dataclass(frozen=True)
class Result:
    point: sweep.Point
    model: OperatingPoint | None
    refusal: ModelError | None
    spice: float | None
    spice_message: str

    @property
    def ratio(self):
        if self.model is None or self.spice is None:
            return None
        return self.model.total / self.spice

    @property
    def state(self):
        if self.model is None:
            return self.refusal.note
        return SETTLED_STATE if self.spice is not None else f"ngspice {self.spice_message}"

    @property
    def message(self):
        return str(self.refusal) if self.model is None else self.spice_message


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


def csv_text(cell, form, vdd, results):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for result in results:
        point, model = result.point, result.model
        emitters = model.emitter if model else (None,) * STAGES
        betas = [stage.beta for stage in model.figures] if model else [None] * STAGES
        writer.writerow([cell, form, point.corner.name, f"hbt_{point.corner.hbt}", f"res_{point.corner.res}",
                         f"{point.temp:g}", f"{vdd:g}", f"{point.ohms:.6g}", number(model and model.total, 8),
                         number(result.spice, 8), number(result.ratio, 5), model.passes if model else "",
                         *(number(value) for value in emitters), *(number(value, 5) for value in betas),
                         result.state])
    return stream.getvalue()


def table(cell, form, vdd, results, source):
    lines = [f"{cell} at {vdd:g} V, {form} equations, ngspice {source}"]
    rows = [("corner", "temp C", "R", "model A", "ngspice A", "model/ngspice", "passes", "note")]
    for result in results:
        point, model = result.point, result.model
        note = "" if result.state == SETTLED_STATE else result.state
        rows.append((point.corner.name, f"{point.temp:g}", sweep.ohms_text(point.ohms),
                     number(model and model.total, 4), number(result.spice, 4), number(result.ratio, 3),
                     str(model.passes) if model else "", note))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)]
    for row in rows:
        lines.append(("  ".join(text.ljust(width) for text, width in zip(row, widths)) + "  " + row[-1]).rstrip())
    return "\n".join(lines)


def plot(cell, form, vdd, results, path):
    pyplot = sweep.plotting("python -m duneclamp.model")
    amps = [result.model.total for result in results if result.model] + [
        result.spice for result in results if result.spice is not None]
    scale, unit = sweep.current_unit(amps)

    figure, axes = pyplot.subplots(figsize=(8, 5.5))
    groups = {}
    for result in results:
        groups.setdefault((result.point.corner.name, result.point.temp), []).append(result)
    styles = sweep.curve_styles(list(groups))
    for (corner, temp), group in groups.items():
        style = styles[corner, temp]
        modelled = [(result.point.ohms, result.model.total * scale) for result in group if result.model]
        simulated = [(result.point.ohms, result.spice * scale) for result in group if result.spice is not None]
        refused = len(group) - len(modelled)
        label = f"model, {corner}, {temp:g} C" + (f" ({refused} of {len(group)} refused)" if refused else "")
        if modelled:
            axes.loglog(*zip(*modelled), color=style["color"], linestyle=style["linestyle"], marker="x", label=label)
        else:
            axes.plot([], [], color=style["color"], linestyle=style["linestyle"], marker="x", label=label)
        if simulated:
            axes.loglog(*zip(*simulated), color=style["color"], linestyle="none", marker=style["marker"],
                        label=f"ngspice, {corner}, {temp:g} C")

    sweep.save_plot(figure, axes, cell, f"{cell} at {vdd:g} V, {form} equations (lines) and ngspice (points)", path,
                    scale, unit)
    pyplot.close(figure)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m duneclamp.model", description=__doc__)
    parser.add_argument("cell", choices=CELLS)
    parser.add_argument("--r", default="2k:10M", help="FROM:TO in ohm with k or M, up to 10M (default 2k:10M)")
    parser.add_argument("--points", type=int, default=9, help="resistances in equal ratios (default 9)")
    parser.add_argument("--temp", default="125", help="comma list in C from the table (25, 75, 125; default 125)")
    parser.add_argument("--corner", default="typ", help="comma list of typ, slow, fast or HBT/RES such as bcs/typ")
    parser.add_argument("--vdd", type=float, default=VDD, help=f"in V, bias on the same supply (default {VDD:g})")
    parser.add_argument("--printed", action="store_true",
                        help="rs4 only: (10) to (14) exactly as printed, each base fed by the collector current "
                             "above; (5) and (9) as printed give no current and stay corrected")
    parser.add_argument("--beta-from", default=TABLE, metavar="PATH",
                        help=f"transistor table of make npn-op (default {TABLE})")
    parser.add_argument("--passes", type=int, default=PASSES,
                        help=f"most passes for the stage currents to settle (default {PASSES})")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: every core)")
    parser.add_argument("-o", "--output", default="build/model")
    args = parser.parse_args(argv)

    try:
        sweep.plotting(parser.prog)
        allowed = sweep.card_temperatures()
    except (sweep.SweepError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        resistances = sweep.log_points(*sweep.parse_range(args.r), args.points)
        temps = sweep.parse_temps(args.temp, allowed)
        corners = sweep.parse_corners(args.corner)
        if not math.isfinite(args.vdd) or args.vdd <= 0:
            raise sweep.SweepError(f"--vdd {args.vdd:g}: must be above 0 V")
        if args.passes < 1:
            raise sweep.SweepError(f"--passes {args.passes}: must be at least 1")
        if args.jobs < 1:
            raise sweep.SweepError(f"--jobs {args.jobs}: must be at least 1")
        if args.printed and args.cell != "rs4":
            raise sweep.SweepError(f"--printed: {args.cell} has no printed form that differs from the corrected one, "
                                   f"because (36) already feeds Q3's base from IE2")
    except sweep.SweepError as error:
        parser.error(str(error))

    form = "printed" if args.printed else "corrected"
    started = time.monotonic()
    try:
        curves = read_table(args.beta_from)
        picked = {(corner, temp): pick_curve(curves, temp, corner.hbt, args.beta_from)
                  for corner in corners for temp in temps}
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # MODEL
    points = [sweep.Point(corner, temp, ohms) for corner in corners for temp in temps for ohms in resistances]
    modelled = {}
    for point in points:
        try:
            modelled[point] = (leakage(args.cell, picked[point.corner, point.temp], point.ohms, args.vdd,
                                       args.printed, args.passes), None)
        except ModelError as error:
            modelled[point] = (None, error)
    model_seconds = time.monotonic() - started

    # NGSPICE
    output = Path(args.output)
    known = Path("build/sweep") / f"{args.cell}.csv"
    spice = {}
    found, reason = sweep_figures(known, args.cell, points, args.vdd)
    if found is not None:
        source = f"read from {known}"
        spice = {point: (amps, "") for point, amps in found.items()}
    else:
        source = f"run here in {output / args.cell}, because {reason}"
        try:
            for corner in corners:
                corner.models(args.vdd, temps[0])
            outcomes = run_spice(args.cell, points, args.vdd, output / args.cell, args.jobs)
            spice = {point: (outcome.amps if outcome.state == sweep.LEAK else None,
                             outcome.message or outcome.state) for point, outcome in outcomes.items()}
        except (sweep.SweepError, pincap.PinCapError, kit.KitError, files.WriteError, OSError) as error:
            spice = {point: (None, str(error)) for point in points}

    results = [Result(point, *modelled[point], *spice[point]) for point in points]
    name = f"{args.cell}_printed" if args.printed else args.cell
    try:
        files.write_text(output / f"{name}.csv", csv_text(args.cell, form, args.vdd, results))
        plot(args.cell, form, args.vdd, results, output / f"{name}.png")
    except files.WriteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(table(args.cell, form, args.vdd, results, source))
    print(f"wrote {output / f'{name}.csv'} and {output / f'{name}.png'}")
    print(f"model of {len(points)} points in {model_seconds:.1f} s, all in {time.monotonic() - started:.1f} s")
    refused = [result for result in results if result.state != SETTLED_STATE]
    for result in refused:
        print(f"refused: {result.message}", file=sys.stderr)
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())

"""Shunt resistance of least leakage from the (R, I) points of a sweep."""

import math
import numbers
from dataclasses import dataclass

FLAT_MARGIN = 1.01

R_PREFIXES = {0: "", 3: "k", 6: "M", 9: "G"}
I_PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: ""}


class FinderError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    kind: str
    r_ohm: float
    i_amp: float

    def __str__(self):
        place = f"{engineering(self.r_ohm, 'Ohm', R_PREFIXES, trim=True)}, {engineering(self.i_amp, 'A', I_PREFIXES)}"
        if self.kind == "optimum":
            return f"optimum {place}"
        return f"{self.kind} ({place})"


def engineering(value, unit, prefixes, trim=False):
    """Three significant figures under the prefix of value's thousands, trailing zeros dropped when trim."""
    if value == 0:
        return f"0 {unit}"
    mantissa, exponent = f"{value:.2e}".split("e")
    exponent = int(exponent)
    power = min(max(exponent // 3 * 3, min(prefixes)), max(prefixes))
    text = f"{float(mantissa) * 10.0 ** (exponent - power):.{max(0, 2 - exponent + power)}f}"
    if trim and "." in text:
        text = text.rstrip("0").rstrip(".")
    return f"{text} {prefixes[power]}{unit}"


# INPUT

def number(value):
    """float of a real number, None for anything else, bools included."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    try:
        return float(value)
    except OverflowError:
        return math.inf if value > 0 else -math.inf


def pair_of(point):
    """(R, I) as floats, or None when point is not a pair of real numbers."""
    if isinstance(point, (str, bytes)):
        return None
    try:
        items = tuple(point)
    except TypeError:
        return None
    if len(items) != 2:
        return None
    r, i = (number(item) for item in items)
    if r is None or i is None:
        return None
    return r, i


def checked(points):
    """(R, I) pairs sorted by R. The first bad point raises FinderError."""
    if isinstance(points, (str, bytes)):
        raise FinderError(f"points {points!r} are text, not (R, I) pairs")
    try:
        points = list(points)
    except TypeError:
        raise FinderError(f"points {points!r} are not an iterable of (R, I) pairs") from None

    # each point
    pairs = []
    for index, point in enumerate(points, 1):
        where = f"point {index} ({point!r})"
        pair = pair_of(point)
        if pair is None:
            raise FinderError(f"{where} is not a pair of numbers")
        r, i = pair
        for name, value in (("R", r), ("current", i)):
            if math.isnan(value):
                raise FinderError(f"{where}: {name} is NaN")
            if math.isinf(value):
                raise FinderError(f"{where}: {name} is infinite")
        if r == 0:
            raise FinderError(f"{where}: R is zero")
        if r < 0:
            raise FinderError(f"{where}: R is negative")
        if i < 0:
            raise FinderError(f"{where}: current is negative")
        pairs.append((r, i, index))

    # count
    if not pairs:
        raise FinderError("no points")
    if len(pairs) == 1:
        raise FinderError(f"one point only ({points[0]!r}), a sweep needs at least two")

    # repeated R
    # A repeated R is refused even with the same current, because a sweep
    # sets each R once and a second row points at a sweep that ran twice
    # or wrote a point over.
    pairs.sort()
    for (r, i, index), (r_next, i_next, index_next) in zip(pairs, pairs[1:]):
        if r == r_next:
            first, second = sorted((index, index_next))
            if i == i_next:
                raise FinderError(f"R {r!r} Ohm repeated at points {first} and {second}, with the same current {i!r} A")
            raise FinderError(f"R {r!r} Ohm repeated at points {first} and {second}, "
                              f"with two currents {min(i, i_next)!r} and {max(i, i_next)!r} A")
    return [(r, i) for r, i, _ in pairs]


# MINIMUM

def vertex(three):
    """(R, I) at the vertex of the parabola through three (R, I) points in log10(R), None if it has no minimum between them.

    The current is fitted as it is, not as its log. A parabola that opens
    downward, a vertex outside the outer two points and a vertex below 0 A
    all give None.
    """
    (x0, y0), (x1, y1), (x2, y2) = ((math.log10(r), i) for r, i in three)
    if not x0 < x1 < x2:
        return None
    slope_left = (y1 - y0) / (x1 - x0)
    slope_right = (y2 - y1) / (x2 - x1)
    curvature = (slope_right - slope_left) / (x2 - x0)
    if curvature <= 0:
        return None
    x = (x0 + x1) / 2 - slope_left / (2 * curvature)
    if not x0 <= x <= x2:
        return None
    y = y0 + slope_left * (x - x0) + curvature * (x - x0) * (x - x1)
    if y < 0:
        return None
    return 10.0 ** x, y


def find(points):
    """Where the shunt R of a leakage sweep gives the least current.

    points is an iterable of (R in ohm, I in ampere) pairs in any order.
    The least point is the one of least current, the lowest R of them on a
    tie. The result is

    "at edge" when the least point is the lowest or the highest R of the
    sweep. Two points always give "at edge", because the least of two is at
    one end and says which way the current falls.

    "flat" when min(I_left, I_right) < 1.01 * I_min, with I_left and I_right
    the currents at the least point's neighbours in R. A neighbour at
    exactly 1.01 * I_min counts as beaten. At I_min of 0 A a neighbour at
    0 A is flat too.

    "optimum" otherwise, at the vertex of the parabola through the least
    point and its neighbours in log10(R), with the parabola's current there.
    If that parabola has no minimum between the neighbours, or its vertex
    current is below 0 A, the result keeps the least point.

    r_ohm and i_amp are the least point's for "at edge" and "flat".
    FinderError is raised for no points, a single point, an R given twice
    (with the same current or not), a NaN or infinite value, an R of zero
    or below, a negative current and a point that is not a pair of numbers.
    """
    pairs = checked(points)
    currents = [i for _, i in pairs]
    least = currents.index(min(currents))
    r, i = pairs[least]
    if least in (0, len(pairs) - 1):
        return Result("at edge", r, i)
    nearest = min(currents[least - 1], currents[least + 1])
    if nearest < FLAT_MARGIN * i or nearest == i:
        return Result("flat", r, i)
    refined = vertex(pairs[least - 1:least + 2])
    if refined is None:
        return Result("optimum", r, i)
    return Result("optimum", *refined)

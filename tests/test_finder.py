import math
import random

import pytest

from duneclamp import finder
from duneclamp.finder import FinderError

# I = a/R + b*R, least at R0
R0 = 37e3
I_MIN = 40e-12


def curve(r):
    return I_MIN / 2 * (R0 / r + r / R0)


def log_spaced(low, high, count):
    return [low * (high / low) ** (k / (count - 1)) for k in range(count)]


def sampled(low, high, count):
    return [(r, curve(r)) for r in log_spaced(low, high, count)]


def orders(points):
    shuffled = list(points)
    random.Random(7).shuffle(shuffled)
    return [points, points[::-1], shuffled]


def step(low, high, count):
    return math.log10(high / low) / (count - 1)


def around(left, right, least=1e-10):
    """A sweep whose least point at 23.6 kOhm has neighbours at left and right."""
    return [(5e3, 2 * least), (20e3, left), (23.6e3, least), (28e3, right), (100e3, 2 * least)]


# SPACING AND ORDER

def test_unequal_sweeps_in_any_order_agree():
    coarse, fine = (2e3, 1e6, 9), (5e3, 400e3, 23)
    results = []
    for sweep in (coarse, fine):
        found = {finder.find(points) for points in orders(sampled(*sweep))}
        assert len(found) == 1
        results.append(found.pop())
    assert [result.kind for result in results] == ["optimum", "optimum"]
    apart = abs(math.log10(results[0].r_ohm / results[1].r_ohm))
    assert apart < step(*coarse)


# EDGES

@pytest.mark.parametrize("points, r_ohm", [
    ([(r, 1.2e-9 * math.sqrt(r / 2e3)) for r in log_spaced(2e3, 40e3, 9)], 2e3),
    ([(r, 1.2e-9 * math.sqrt(2e3 / r)) for r in log_spaced(2e3, 10e6, 9)], 10e6),
    ([(2e3, 1.2e-9), (5e3, 1.5e-9)], 2e3),
    ([(2e3, 1.5e-9), (5e3, 1.2e-9)], 5e3),
])
def test_least_at_either_end_is_at_edge(points, r_ohm):
    for ordered in orders(points):
        result = finder.find(ordered)
        assert (result.kind, result.r_ohm) == ("at edge", r_ohm)


def test_edge_line():
    assert str(finder.find([(2e3, 1.2e-9), (5e3, 1.5e-9), (10e3, 1.8e-9)])) == "at edge (2 kOhm, 1.20 nA)"


# FLAT

def test_solver_noise_is_flat():
    nano = [0.0526390, 0.0526362, 0.0526351, 0.0526346, 0.0526341, 0.0526347, 0.0526349]
    points = [(r, i * 1e-9) for r, i in zip([2e3, 5e3, 10e3, 20e3, 23.6e3, 28e3, 40e3], nano)]
    for ordered in orders(points):
        result = finder.find(ordered)
        assert (result.kind, result.r_ohm, result.i_amp) == ("flat", *points[4])
        assert str(result) == "flat (23.6 kOhm, 52.6 pA)"


def test_zero_current_beside_zero_is_flat():
    points = [(5e3, 2e-10), (20e3, 1e-10), (23.6e3, 0.0), (28e3, 0.0), (100e3, 2e-10)]
    assert finder.find(points).kind == "flat"


# INTERIOR MINIMUM

def test_interior_minimum_is_refined():
    points = sampled(2e3, 1e6, 9)
    grid = min(points, key=lambda point: point[1])
    result = finder.find(points)
    assert result.kind == "optimum"
    miss = abs(math.log10(result.r_ohm / R0))
    assert miss < step(2e3, 1e6, 9)
    assert miss < abs(math.log10(grid[0] / R0))
    assert abs(result.i_amp - I_MIN) < grid[1] - I_MIN
    assert str(result) == "optimum 36.7 kOhm, 39.9 pA"


def test_vertex_without_minimum_is_none():
    assert finder.vertex([(1e3, 1.0), (2e3, 2.0), (4e3, 1.5)]) is None
    assert finder.vertex([(1.0, 100.0), (10.0, 1.0), (100.0, 1.01)]) is None


# LIMITS OF FLAT

@pytest.mark.parametrize("left, right, kind", [
    (1.011, 1.011, "optimum"),
    (1.009, 1.009, "flat"),
    (1.009, 1.05, "flat"),
    (1.05, 1.009, "flat"),
    (1.011, 1.05, "optimum"),
    (1.05, 1.011, "optimum"),
])
def test_one_percent_limit(left, right, kind):
    least = 1e-10
    assert finder.find(around(left * least, right * least)).kind == kind


@pytest.mark.parametrize("side", ["left", "right"])
def test_neighbour_at_exactly_one_percent_is_beaten(side):
    least = 1e-10
    exact = 1.01 * least
    below = math.nextafter(exact, 0.0)
    for nearest, kind in ((exact, "optimum"), (below, "flat")):
        left, right = (nearest, 1.05 * least) if side == "left" else (1.05 * least, nearest)
        assert finder.find(around(left, right, least)).kind == kind


# BAD INPUT

@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    (iter([]), "no points"),
    ([(1e3, 1e-9)], "one point only"),
    ([(1e3, 1e-9), (2e3, 1e-9), (1e3, 2e-9)], "R 1000.0 Ohm repeated at points 1 and 3, with two currents"),
    ([(1e3, 1e-9), (2e3, 1e-9), (1e3, 1e-9)], "R 1000.0 Ohm repeated at points 1 and 3, with the same current"),
    ([(1e3, 1e-9), (math.nan, 1e-9)], "point 2 .*: R is NaN"),
    ([(1e3, 1e-9), (math.inf, 1e-9)], "point 2 .*: R is infinite"),
    ([(1e3, math.nan), (2e3, 1e-9)], "point 1 .*: current is NaN"),
    ([(1e3, -math.inf), (2e3, 1e-9)], "point 1 .*: current is infinite"),
    ([(1e3, 1e-9), (0, 1e-9)], "point 2 .*: R is zero"),
    ([(1e3, 1e-9), (-2e3, 1e-9)], "point 2 .*: R is negative"),
    ([(1e3, 1e-9), (2e3, -1e-12)], "point 2 .*: current is negative"),
    ([(1e3, 1e-9), (2e3,)], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), (2e3, 1e-9, 0.0)], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), ("2e3", 1e-9)], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), (2e3, None)], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), (2e3, True)], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), "ab"], "point 2 .* is not a pair of numbers"),
    ([(1e3, 1e-9), 2e3], "point 2 .* is not a pair of numbers"),
    (None, "not an iterable of"),
    ("1e3 1e-9", "are text"),
])
def test_bad_input(points, message):
    with pytest.raises(FinderError, match=message):
        finder.find(points)

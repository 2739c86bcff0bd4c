import math

import pytest

from stela.measure.search import Outcome
from stela.measure.tables import interpolate, midpoints, worst

INDEX_1 = [0.01, 0.1, 0.5]
INDEX_2 = [0.02, 0.2, 1.0]
VALUES = [
    [10.0, 12.0, 17.0],
    [11.0, 14.0, 20.0],
    [15.0, 19.0, 26.0],
]


# Worst of the sides

@pytest.mark.parametrize("sides", [[3.5, 7.25], [7.25, 3.5]])
def test_worst_takes_largest_number(sides):
    assert worst(sides) == 7.25


@pytest.mark.parametrize("sides", [
    [Outcome.passing(-12.5), Outcome.passing(-30.0)],
    [Outcome.passing(-30.0), Outcome.passing(-12.5)],
])
def test_worst_takes_largest_outcome(sides):
    assert worst(sides) == Outcome.passing(-12.5)


@pytest.mark.parametrize("sides", [
    [Outcome.passing(40.0), Outcome.failure("reversal")],
    [Outcome.failure("reversal"), Outcome.passing(40.0)],
    [None, Outcome.failure("reversal")],
    [Outcome.failure("reversal"), None],
])
def test_worst_fails_if_any_side_fails(sides):
    assert worst(sides) == Outcome.failure("reversal")


@pytest.mark.parametrize("sides", [[None, 40.0], [40.0, None]])
def test_worst_missing_side_is_failure(sides):
    assert worst(sides) is None


def test_worst_failure_reason_does_not_depend_on_order():
    first = [Outcome.failure("unclosed bracket"), Outcome.failure("count exceeded")]
    assert worst(first) == worst(first[::-1]) == Outcome.failure("count exceeded")


@pytest.mark.parametrize("sides", [[], [1.0, math.nan], [math.nan, 1.0], [1.0, "2.0"]])
def test_worst_rejects_bad_input(sides):
    with pytest.raises((ValueError, TypeError)):
        worst(sides)


# Interpolation

@pytest.mark.parametrize("x1, x2, expected", [
    # last interval of both axes, t = u = 0.25
    (0.2, 0.4, 16.8125),
    # first interval of index_1 at t = 0.5, last of index_2 at u = 0.75
    (0.055, 0.8, 17.125),
    # last interval of index_1 at t = 0.75, first of index_2 at u = 0.5
    (0.4, 0.11, 15.875),
])
def test_interpolate_off_grid(x1, x2, expected):
    assert interpolate(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("i, j", [(0, 0), (1, 2), (2, 1), (2, 2)])
def test_interpolate_on_grid_returns_entry(i, j):
    values = [[value + 0.1234 for value in row] for row in VALUES]
    assert interpolate(INDEX_1, INDEX_2, values, INDEX_1[i], INDEX_2[j]) == values[i][j]


@pytest.mark.parametrize("x1, x2", [(0.005, 0.2), (0.51, 0.2), (0.1, 0.01), (0.1, 1.01), (math.nan, 0.2)])
def test_interpolate_outside_raises(x1, x2):
    with pytest.raises(ValueError, match="outside"):
        interpolate(INDEX_1, INDEX_2, VALUES, x1, x2)


@pytest.mark.parametrize("index_1, values", [
    (INDEX_1, VALUES[:2]),
    (INDEX_1, [VALUES[0], VALUES[1], VALUES[2][:2]]),
    ([0.01, 0.5, 0.1], VALUES),
])
def test_interpolate_rejects_malformed_table(index_1, values):
    with pytest.raises(ValueError):
        interpolate(index_1, INDEX_2, values, 0.1, 0.2)


# Midpoints

def test_midpoints():
    assert midpoints(INDEX_1) == pytest.approx([0.055, 0.3])


@pytest.mark.parametrize("index", [[0.1], [0.1, 0.1], [0.5, 0.1]])
def test_midpoints_rejects_bad_index(index):
    with pytest.raises(ValueError):
        midpoints(index)

import math

import pytest

from stela.measure import starts

AXIS = [0.01, 0.1224745, 1.5]
# every entry differs, and neither axis is linear in the values
GRID = [[73.0, 110.0, 254.0],
        [35.0, 72.0, 210.0],
        [-6.0, 27.0, 135.0]]


def by_hand(clock, data):
    logs = [math.log(value) for value in AXIS]
    i = 0 if clock <= AXIS[1] else 1
    j = 0 if data <= AXIS[1] else 1
    t = (math.log(clock) - logs[i]) / (logs[i + 1] - logs[i])
    u = (math.log(data) - logs[j]) / (logs[j + 1] - logs[j])
    return ((1 - t) * (1 - u) * GRID[i][j] + (1 - t) * u * GRID[i][j + 1]
            + t * (1 - u) * GRID[i + 1][j] + t * u * GRID[i + 1][j + 1])


@pytest.mark.parametrize("clock, data", [
    (0.6507428, 0.2823108),   # last interval of both axes, off the grid in both
    (0.02305058, 0.6507428),  # first clock interval, last data interval
    (0.2823108, 0.05313293),  # last clock interval, first data interval
])
def test_subgrid_interpolates_on_log_axes_off_the_grid(clock, data):
    at = starts.log_bilinear(AXIS, AXIS, GRID)
    assert at(clock, data) == pytest.approx(by_hand(clock, data), abs=1e-9)
    # a straight line in the slew itself would give another value
    linear = GRID[1][1] + (GRID[1][2] - GRID[1][1]) * (0.6507428 - AXIS[1]) / (AXIS[2] - AXIS[1])
    assert abs(at(AXIS[1], 0.6507428) - linear) > 5


def test_subgrid_returns_its_own_entries():
    at = starts.log_bilinear(AXIS, AXIS, GRID)
    for i, clock in enumerate(AXIS):
        for j, data in enumerate(AXIS):
            assert at(clock, data) == pytest.approx(GRID[i][j], abs=1e-9)


def test_a_missing_corner_gives_no_guess():
    grid = [row[:] for row in GRID]
    grid[2][2] = None
    at = starts.log_bilinear(AXIS, AXIS, grid)
    assert at(0.6507428, 0.6507428) is None
    assert at(0.02305058, 0.02305058) == pytest.approx(by_hand(0.02305058, 0.02305058))


def test_outside_the_subgrid_raises():
    at = starts.log_bilinear(AXIS, AXIS, GRID)
    with pytest.raises(ValueError):
        at(2.0, 0.1)


def test_rows_go_outward_from_the_middle():
    assert starts.outward(7) == [3, 2, 1, 0, 4, 5, 6]
    assert starts.outward(3) == [1, 0, 2]


def test_a_point_between_finished_neighbours_takes_the_parallelogram():
    known = {(3, 0): 35.0, (3, 1): 40.0, (2, 0): 50.0}
    placed = starts.plan([(2, 1)], known, lambda i, j: 999.0, 100.0)
    # the row below's value at this column plus this row's step from column 0: 40 + 50 - 35
    assert placed == [starts.Start(plus=(40.0, 50.0), minus=35.0, fall=999.0)]


def test_points_of_the_same_deck_are_referenced_by_position():
    known = {(1, 0): 10.0, (1, 1): 12.0}
    placed = starts.plan([(0, 0), (0, 1)], known, lambda i, j: None, 100.0)
    assert placed[0] == starts.constant(100.0)
    assert placed[1] == starts.Start(plus=(12.0, 0), minus=10.0, fall=100.0)


def test_a_failed_answer_is_never_referenced():
    known = {(3, 0): 35.0, (3, 1): None, (2, 0): 50.0}
    placed = starts.plan([(2, 1)], known, lambda i, j: 42.0, 100.0)
    assert placed == [starts.constant(42.0)]


def test_without_an_interpolation_a_point_follows_its_neighbour():
    placed = starts.plan([(0, 0), (0, 1), (0, 2)], {}, lambda i, j: None, 0.0)
    assert placed[0] == starts.constant(0.0)
    assert placed[1] == starts.Start(plus=(0,), fall=0.0)
    assert placed[2] == starts.Start(plus=(1,), fall=0.0)


@pytest.mark.parametrize("plus", [(1, 2, 3), ("x",), (True,)])
def test_a_garbled_start_raises(plus):
    with pytest.raises(ValueError):
        starts.Start(plus=plus)


def test_a_whole_number_answer_stays_an_answer():
    placed = starts.plan([(0, 1)], {(0, 0): 3, (1, 0): 2, (1, 1): 5}, lambda i, j: None, 0.0)
    assert placed == [starts.Start(plus=(5.0, 3.0), minus=2.0, fall=0.0)]
    assert all(isinstance(ref, float) for ref in placed[0].references() if ref is not None)

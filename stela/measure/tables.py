"""Merge and interpolate Liberty constraint tables."""

import bisect
import math

from .search import REASONS, Outcome


def _number(value):
    if isinstance(value, Outcome):
        return value.value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"not a table value: {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"table value must be finite, got {value}")
    return float(value)


def _failed(value):
    return value is None or (isinstance(value, Outcome) and not value.ok)


def worst(values):
    """Return the input with the largest value, or a failure if any side failed.

    A None input is a side with no result. When several sides failed, an
    Outcome failure is returned ahead of None, ranked by its reason, so the
    merge gives the same answer whatever order the sides come in.
    """
    values = list(values)
    if not values:
        raise ValueError("no side states to merge")

    for value in values:
        if not _failed(value):
            _number(value)

    failures = [value for value in values if _failed(value)]
    if failures:
        explained = [value for value in failures if value is not None]
        if not explained:
            return None
        return min(explained, key=lambda failure: REASONS.index(failure.reason))

    return max(values, key=_number)


def _axis(index, name):
    axis = [float(value) for value in index]
    if len(axis) < 2:
        raise ValueError(f"{name} needs at least two entries, got {len(axis)}")
    if not all(math.isfinite(value) for value in axis):
        raise ValueError(f"{name} has a non-finite entry: {axis}")
    if any(low >= high for low, high in zip(axis, axis[1:])):
        raise ValueError(f"{name} is not strictly increasing: {axis}")
    return axis


def _locate(axis, x, name):
    if not math.isfinite(x) or x < axis[0] or x > axis[-1]:
        raise ValueError(f"{name} value {x} is outside {axis[0]} to {axis[-1]}")
    lower = min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)
    return lower, (x - axis[lower]) / (axis[lower + 1] - axis[lower])


def interpolate(index_1, index_2, values, x1, x2):
    """Bilinear interpolation of values[i][j] at index_1[i], index_2[j]. No extrapolation."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")

    rows = [[_number(value) for value in row] for row in values]
    if len(rows) != len(axis_1) or any(len(row) != len(axis_2) for row in rows):
        shape = [len(row) for row in rows]
        raise ValueError(f"table rows {shape} do not match {len(axis_1)} x {len(axis_2)} indices")

    i, t = _locate(axis_1, float(x1), "index_1")
    j, u = _locate(axis_2, float(x2), "index_2")

    # Weighted form, so a weight of exactly 0 or 1 returns the grid entry unchanged
    low = (1 - u) * rows[i][j] + u * rows[i][j + 1]
    high = (1 - u) * rows[i + 1][j] + u * rows[i + 1][j + 1]
    return (1 - t) * low + t * high


def midpoints(index):
    axis = _axis(index, "index")
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]

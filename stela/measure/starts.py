"""Start guesses of the points of a search deck (Stela architecture, Constraint search).

A deck's points start from answers that are already known, either from earlier decks or from
earlier points of the same deck, because rows of a constraint table run nearly parallel. Where a
point's row neighbour and the two points beside them in an adjacent row are known, the guess is
that row's value at the point's column plus this row's step between the two columns (a
parallelogram). Elsewhere it is the coarse subgrid interpolated on log slew axes, or, with
neither, the finished neighbour in the deck or the fixed first guess.
"""

import math
from dataclasses import dataclass

from stela.measure import tables


@dataclass(frozen=True)
class Start:
    """A guess of const + plus[0] + plus[1] - minus, where each reference is None, a known
    answer (a float, ps) or the index of an earlier point of the same deck. The deck takes fall
    when a referenced point has no answer."""

    const: float = 0.0
    plus: tuple = ()
    minus: object = None
    fall: float = 0.0

    def __post_init__(self):
        if len(self.plus) > 2:
            raise ValueError(f"a start adds at most two answers, got {self.plus}")
        for reference in (*self.plus, self.minus):
            if reference is not None and (isinstance(reference, bool) or not isinstance(reference, (int, float))):
                raise ValueError(f"not an answer or a point: {reference!r}")

    def references(self):
        return [*self.plus, *([None] * (2 - len(self.plus))), self.minus]


def constant(value):
    return Start(const=float(value), fall=float(value))


def log_bilinear(index_1, index_2, values):
    """The table interpolated on log slew axes; None where a surrounding entry is missing."""
    logs_1 = [math.log(value) for value in index_1]
    logs_2 = [math.log(value) for value in index_2]

    def at(clock, data):
        x1, x2 = math.log(clock), math.log(data)
        i = min(max(sum(value <= x1 for value in logs_1) - 1, 0), len(logs_1) - 2)
        j = min(max(sum(value <= x2 for value in logs_2) - 1, 0), len(logs_2) - 2)
        corner = [[values[i + a][j + b] for b in (0, 1)] for a in (0, 1)]
        if any(value is None for row in corner for value in row):
            return None
        return tables.interpolate(logs_1[i:i + 2], logs_2[j:j + 2], corner, x1, x2)

    return at


def outward(count):
    """Row order of a fine pass: the middle row first, then outward to either edge, so that
    every later row has a finished row beside it."""
    middle = count // 2
    return [*range(middle, -1, -1), *range(middle + 1, count)]


def plan(order, known, static, default):
    """A Start for each position (i, j) of order, in deck order.

    known maps positions to answers from earlier decks (None where a search failed); static(i, j)
    gives the interpolated guess or None; default is the fixed first guess."""
    placed = {}
    result = []
    for number, (i, j) in enumerate(order):
        fall = static(i, j)
        fall = default if fall is None else fall

        def reference(position):
            # a deck point by its position in the deck, a known answer always as a float
            if position in placed:
                return placed[position]
            return float(known[position])

        def available(position):
            return position in placed or known.get(position) is not None

        start = None
        for row in (i - 1, i + 1):
            for column in (j - 1, j + 1):
                if available((row, j)) and available((i, column)) and available((row, column)):
                    start = Start(plus=(reference((row, j)), reference((i, column))),
                                  minus=reference((row, column)), fall=fall)
                    break
            if start is not None:
                break
        if start is None and static(i, j) is not None:
            start = constant(fall)
        if start is None and number > 0:
            start = Start(plus=(number - 1,), fall=fall)
        result.append(start or constant(default))
        placed[(i, j)] = number
    return result

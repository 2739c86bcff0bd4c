"""Second simulations of dfxtp_1's pin capacitances, energies and one leakage state, and of
dfrtp_4's RESET_B capacitance and energy and two leakage states, each in a small deck of its own,
against the written library.

Every energy is the supply charge of one input edge times Vdd, over a window of its own, in
decks where several copies of the cell run side by side. Leakage is the DC supply current of a
stored state held for 100 ms at gmin 1e-15, checked against an operating point solved from the
hold's own last nodes."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from liberty.parser import parse_liberty

from stela import deck as decks
from stela import measure, netlist, pending, pool, search
from stela.liberty import named, numbers, one, text_of

CELL = "sky130_fd_sc_hd__dfxtp_1"
LIBRARY = "lib/{variant}/{corner}/stela_sky130_fd_sc_hd__{corner}.lib"
MEASUREMENT = "lib/{variant}/{corner}/measure/{cell}.json"

# Bounds. Each share is taken of the value this module simulates (for a known
# capacitor or an operating point, of its own value), never of the library's.
REFERENCE_BOUND = 0.01
CAPACITANCE_BOUND = 0.05

# 5 % still catches a factor of two, a C_load * Vdd^2 / 2 left in Q's figures
# and a clock edge counted in Q as well, by margins the report gives. The floor
# covers figures near zero (D rising with CLK high draws about -0.3 fJ), where a
# share would judge the last few hundredths of a fJ of window tail.
ENERGY_BOUND = 0.05
ENERGY_FLOOR_FJ = 0.3

# 10 % catches the gmin share at 1e-12 (a factor of about 5) and a factor of two.
LEAKAGE_BOUND = 0.10

# The held leakage against an operating point solved from the hold's own last
# nodes, which shows that the transient reached its DC current.
LEAKAGE_REFERENCE_BOUND = 0.01

# capacitance deck
REFERENCE_FF = 2.0
CAPACITANCE_LOAD_PF = 0.0005
HIGH_NS = 4
LEAD_NS = 0.1
TAIL_NS = 0.5

# Energy decks, at index points so that no interpolation is needed. A point is
# looked up in the library's index within INDEX_MATCH (the library writes the
# load as 0.009001611), and the deck runs the library's own value. The input
# deck's copies carry the smallest load of the index. Q does not move there,
# and its quiet CLK rise came out 0.01 fJ below the output deck's at 9 fF.
ENERGY_SLEW_NS = 0.01
OUTPUT_LOAD_PF = 0.0090016
QUIET_LOAD_PF = 0.0005
INDEX_MATCH = 1e-4

# Every input move has a slot of its own and the event's window spans the
# slot, with the ramp starting WINDOW_LEAD_NS after it opens. The supply current
# after an edge decays roughly as 1/t, and over the last ns of a 5 ns slot the
# dfxtp_1 windows moved by 0.001 to 0.008 fJ.
SLOT_NS = 5.0
WINDOW_LEAD_NS = 0.1
LAST_NS = 1.0
SETTLE_FJ = 0.03
RAIL_FRACTION = 0.001

# Leakage decks. The timing decks' gmin of 1e-12 from every node carries about
# 80 % of a dfxtp_1 state's leakage, so the holds run at 1e-15. Nodes between
# off transistors charge by leakage alone, and a held state's current still
# moves by 0.2 % between 1 and 10 ms, so it is read at the end of a 100 ms hold
# and must agree within LEAKAGE_SETTLE with its value a decade earlier. A 10 ps
# store ramp aborted the hold at these tolerances (Timestep too small at the
# ramp's end), so the store ramps take 0.5 ns.
LEAKAGE_STATE = {"CLK": 1, "D": 0, "Q": 1}
LEAKAGE_GMIN = "1e-15"
LEAKAGE_HOLD_S = 0.1
LEAKAGE_EARLY_S = 0.01
LEAKAGE_TMAX_S = 0.01
LEAKAGE_RELTOL = "1e-6"
LEAKAGE_ABSTOL = "1e-16"
LEAKAGE_VNTOL = "1e-9"
LEAKAGE_SETTLE = 0.005
STORE_RAMP_NS = 0.5

# dfrtp_4's RESET_B. Its edges are taken with Q at 0, where the clear leaves Q as it is, with CLK
# low and D at either level and with CLK high and D at 0. With CLK high and D at 1 the master
# holds 0 against its input and flips at the next CLK fall, so that state is left out, as the
# characterisation leaves it out. The deck runs at the middle of RESET_B's power index, where
# the characterisation also takes its capacitance.
SIDE_CELL = "sky130_fd_sc_hd__dfrtp_4"
SIDE_STATES = ({"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0})

# slot 0 stores 0, slots 1 to 3 run one more clock cycle, and slot 4 sets each copy's CLK and D
SIDE_CYCLE = ((0, 1), (1, 0), (2, 1), (3, 0))
SIDE_SET_SLOT = 4
SIDE_MOVES = ((5, 0), (6, 1))

# One held state with RESET_B low and one with it high. They hold 28.4 and 16.3 pW, so the two
# swapped would be caught as well.
SIDE_LEAKAGE_STATES = ({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1})

# an echoed setting, printed with six digits, against the value the deck was given
ECHO_MATCH = 1e-4


class HandcheckError(Exception):
    pass


@dataclass
class Comparison:
    figure: str
    reference: float
    value: float
    limit: float
    unit: str

    @property
    def difference(self):
        return self.value - self.reference

    @property
    def ok(self):
        return abs(self.difference) <= self.limit


@dataclass
class Check:
    name: str
    comparisons: list = field(default_factory=list)
    references: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)
    error: str = ""

    @property
    def ok(self):
        return not self.error and not self.misses and all(c.ok for c in self.comparisons + self.references)


# Comparison

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandcheckError(f"{what}: {value!r} is not a finite number")
    return float(value)


def compare(figure, reference, value, share, floor=0.0, unit=""):
    """A value against its reference, allowed share * |reference| or floor, whichever is larger."""
    reference = _finite(reference, f"{figure} reference")
    value = _finite(value, f"{figure} value")
    if reference == 0 and floor == 0:
        raise HandcheckError(f"{figure}: a reference of zero leaves no bound")
    return Comparison(figure, reference, value, max(share * abs(reference), floor), unit)


def compare_capacitance(pin, simulated, written):
    """Rise against rise_capacitance and fall against fall_capacitance, in fF."""
    return [compare(f"{pin} {edge}_capacitance", simulated.get(edge), written.get(f"{edge}_capacitance"),
                    CAPACITANCE_BOUND, unit="fF")
            for edge in ("rise", "fall")]


def compare_energy(figure, simulated_fj, written_fj):
    return compare(figure, simulated_fj, written_fj, ENERGY_BOUND, ENERGY_FLOOR_FJ, "fJ")


def compare_leakage(when, simulated_pw, written_pw):
    return compare(f"leakage_power {when}", simulated_pw, written_pw, LEAKAGE_BOUND, unit="pW")


def greatest(candidates, what):
    """The name and value of the largest candidate."""
    if not candidates:
        raise HandcheckError(f"{what}: no candidates")
    for name, value in candidates.items():
        _finite(value, f"{what} {name}")
    name = max(candidates, key=candidates.get)
    return name, candidates[name]


def fault_margins(simulated_fj, limit_fj, quiet_fj, load_fj):
    """How far beyond the bound each planted error of a Q energy would land, in fJ."""
    errors = {
        "written value halved": abs(simulated_fj) / 2,
        "written value doubled": abs(simulated_fj),
        "C_load * Vdd^2 / 2 not taken off": load_fj,
        "quiet CLK rise counted in Q as well": quiet_fj,
    }
    return {fault: (error, error - limit_fj) for fault, error in errors.items()}


# Library

_numbers = partial(numbers, error=HandcheckError)
_one = partial(one, error=HandcheckError)
_named = partial(named, error=HandcheckError)


def _table(group, key, templates, what):
    tables = group.get_groups(key)
    if len(tables) != 1:
        raise HandcheckError(f"{what}: {len(tables)} {key} tables")
    table = tables[0]
    template = templates.get(text_of(table.args[0])) if len(table.args) == 1 else None
    axes = []
    for key_ in ("index_1", "index_2"):
        values = table.get_attributes(key_) or (template.get_attributes(key_) if template else [])
        if values:
            axes.append(_numbers(values[0], f"{what} {key} {key_}"))
    if not axes:
        raise HandcheckError(f"{what}: {key} has no index")
    rows = _one(table, "values", f"{what} {key}")
    rows = rows if isinstance(rows, list) else [rows]
    values = [_numbers(row, f"{what} {key} values") for row in rows]
    if len(axes) == 1:
        values = [value for row in values for value in row]
        if len(values) != len(axes[0]):
            raise HandcheckError(f"{what}: {key} has {len(values)} values for {len(axes[0])} index points")
    elif [len(row) for row in values] != [len(axes[1])] * len(axes[0]):
        raise HandcheckError(f"{what}: {key} values do not match its index")
    return {"axes": axes, "values": values}


def read_library(path, cell, *pins_):
    """The cell's group and the capacitances in pF of the pins given. The power and leakage
    tables are read by the check that needs them, so that a missing one stops that check alone."""
    path = Path(path)
    if not path.is_file():
        raise HandcheckError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HandcheckError(f"{path}: Liberty parse failed: {error}") from None
    time = text_of(_one(library, "time_unit", str(path))).replace(" ", "").lower()
    load = text_of(_one(library, "capacitive_load_unit", str(path))).replace(" ", "").lower()
    if (time, load) != ("1ns", "1,pf"):
        raise HandcheckError(f"{path}: time_unit {time} and capacitive_load_unit {load}, "
                             "the checks read 1ns and 1 pf")
    leakage_units = [text_of(value).replace(" ", "").lower()
                     for value in library.get_attributes("leakage_power_unit")]
    templates = {text_of(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind) if len(group.args) == 1}
    cells = [group for group in library.get_groups("cell") if [text_of(arg) for arg in group.args] == [cell]]
    if not cells:
        raise HandcheckError(f"{path}: no cell {cell}")
    group = _named(cells, cell, str(path))
    result = {"path": str(path), "name": cell, "cell": group, "templates": templates,
              "leakage_units": leakage_units}
    pins = {}
    for name in pins_:
        pin = _named(group.get_groups("pin"), name, f"{path} {cell}")
        pins[name] = {key: _numbers(_one(pin, key, f"{cell} {name}"), f"{cell} {name} {key}")[0]
                      for key in ("rise_capacitance", "fall_capacitance")}
    result["pins"] = pins
    return result


def _pin(library, name):
    return _named(library["cell"].get_groups("pin"), name, f"{library['path']} {library['name']}")


def input_power(library, pin):
    """rise_power and fall_power of each internal_power group of an input pin, with its when
    condition (None for a group without one)."""
    cell = library["name"]
    groups = _pin(library, pin).get_groups("internal_power")
    if not groups:
        raise HandcheckError(f"{cell} {pin}: no internal_power group")
    result = []
    for group in groups:
        if group.get_attributes("related_pin"):
            raise HandcheckError(f"{cell} {pin}: an input's internal_power group names a related_pin")
        conditions = [text_of(value).replace(" ", "") for value in group.get_attributes("when")]
        if len(conditions) > 1:
            raise HandcheckError(f"{cell} {pin}: internal_power with {len(conditions)} when conditions")
        what = f"{cell} {pin}" + (f" when {conditions[0]}" if conditions else "")
        tables = {key: _table(group, key, library["templates"], what) for key in ("rise_power", "fall_power")}
        result.append({"when": conditions[0] if conditions else None, **tables})
    if len({entry["when"] for entry in result}) != len(result):
        raise HandcheckError(f"{cell} {pin}: two internal_power groups with the same when")
    return result


def admits(when, levels, what):
    """Whether a when condition, literals joined by &, holds at the given pin levels."""
    if when is None:
        return True
    holds = True
    for literal in when.split("&"):
        pin = literal[1:] if literal.startswith("!") else literal
        if pin not in levels:
            raise HandcheckError(f"{what}: cannot judge when {when!r} on {', '.join(sorted(levels))}")
        holds = holds and levels[pin] == (0 if literal.startswith("!") else 1)
    return holds


def output_power(library, output, related):
    cell = library["name"]
    groups = [power for power in _pin(library, output).get_groups("internal_power")
              if [text_of(value) for value in power.get_attributes("related_pin")] == [related]]
    if len(groups) != 1:
        raise HandcheckError(f"{cell} {output}: {len(groups)} internal_power groups related to {related}")
    return {key: _table(groups[0], key, library["templates"], f"{cell} {output}")
            for key in ("rise_power", "fall_power")}


def leakage_power(library, when):
    """The written leakage_power of one state, in pW."""
    cell = library["name"]
    if library["leakage_units"] != ["1nw"]:
        raise HandcheckError(f"{library['path']}: leakage_power_unit {library['leakage_units']}, "
                             "the check reads 1nW")
    found = [group for group in library["cell"].get_groups("leakage_power")
             if [text_of(value).replace(" ", "") for value in group.get_attributes("when")] == [when]]
    if len(found) != 1:
        raise HandcheckError(f"{cell}: {len(found)} leakage_power groups for {when}")
    what = f"{cell} leakage_power {when}"
    return _numbers(_one(found[0], "value", what), what)[0] * 1e3


def index_point(axis, value, what):
    """Position and exact value of the index point within INDEX_MATCH of value."""
    found = [(i, point) for i, point in enumerate(axis) if abs(point - value) <= INDEX_MATCH * abs(value)]
    if len(found) != 1:
        raise HandcheckError(f"{what}: {value} is not an index point of {axis}")
    return found[0]


def table_point(table, slew, load=None, what=""):
    """A table's value at an index point, for a 1-D table with load None."""
    row, _ = index_point(table["axes"][0], slew, f"{what} index_1")
    if load is None:
        if len(table["axes"]) != 1:
            raise HandcheckError(f"{what}: not a table over slew alone")
        return table["values"][row]
    if len(table["axes"]) != 2:
        raise HandcheckError(f"{what}: not a table over slew and load")
    column, _ = index_point(table["axes"][1], load, f"{what} index_2")
    return table["values"][row][column]


# Schedules

@dataclass(frozen=True)
class Plan:
    """Moves of the shared CLK and of each copy's D, as (slot, level), and the windows measured,
    as (copy, slot). CLK starts low, and each copy's D at the level given with its moves."""
    clock: tuple
    copies: dict
    windows: tuple


@dataclass(frozen=True)
class Event:
    name: str
    copy: str
    slot: int
    pin: str
    edge: str
    side_pin: str
    side: int
    q_before: int
    q_after: int
    state: tuple
    # a falling clock edge that opens the master onto a data level away from the stored one
    opening: bool = False
    # the falling clock edge after a rising one that toggled Q
    closing: bool = False

    @property
    def quiet(self):
        return self.q_before == self.q_after


# Every plan stores its levels with the clock pulse of slots 0 and 1 and then runs one more
# clock cycle (slots 1 and 2) before the first measured edge. The first edges after the
# operating point find nodes that no device drives at the levels of the DC solution rather than
# those that operation leaves: without that cycle, dfxtp_1's opening CLK fall after a D rise
# measured 37.64 fJ, with it 36.87 fJ, as the characterisation's schedule (which also starts with
# a whole cycle) gives, in probe decks run once on the extracted netlist and not kept.
# The output's event is the toggling rising edge (slot 5) and the falling edge after it (slot 6);
# the quiet copies give the clock's own edges in the same slots.
OUTPUT_PLAN = Plan(
    clock=((0, 1), (1, 0), (2, 1), (3, 0), (5, 1), (6, 0)),
    copies={"up": (0, ((4, 1),)), "down": (1, ((4, 0),)), "quiet0": (0, ()), "quiet1": (1, ())},
    windows=(("up", 5), ("down", 5), ("quiet0", 5), ("quiet1", 5),
             ("up", 6), ("down", 6), ("quiet0", 6), ("quiet1", 6)),
)

# D moves twice in a CLK high phase (slots 3, 4) and twice in a low phase
# (slots 6, 7), so every side state of CLK and Q sees a D rise and a D fall.
# In copies o0 and o1, D moves once in the high phase, away from the stored
# level, and the falling CLK edge of slot 3 opens the master onto it: the
# share of that D edge that lands on the clock edge (slot 5).
INPUT_PLAN = Plan(
    clock=((0, 1), (1, 0), (2, 1), (5, 0), (8, 1)),
    copies={"c0": (0, ()), "c1": (1, ()), "h0": (0, ((3, 1), (4, 0))), "h1": (1, ((3, 0), (4, 1))),
            "l0": (0, ((6, 1), (7, 0))), "l1": (1, ((6, 0), (7, 1))),
            "o0": (0, ((3, 1),)), "o1": (1, ((3, 0),))},
    windows=(("h0", 3), ("h1", 3), ("h0", 4), ("h1", 4), ("c0", 5), ("c1", 5),
             ("l0", 6), ("l1", 6), ("l0", 7), ("l1", 7), ("c0", 8), ("c1", 8), ("o0", 5), ("o1", 5)),
)


def _level(initial, moves, slot):
    """Level after every move up to and including slot."""
    level = initial
    for when, value in sorted(moves):
        if when <= slot:
            level = value
    return level


def plan_events(plan, clock="CLK", data="D"):
    """Each window as an event: which input moved, the side input's level, Q before and after
    and the state it ends in. Q takes D at every rising CLK."""
    clock_moves = {slot for slot, _ in plan.clock}
    for copy, (_, moves) in plan.copies.items():
        shared = clock_moves & {slot for slot, _ in moves}
        if shared:
            raise HandcheckError(f"{copy}: CLK and D move together in slot {min(shared)}")
    events = []
    for copy, slot in plan.windows:
        initial, moves = plan.copies[copy]

        def clock_at(step):
            return _level(0, plan.clock, step)

        def data_at(step):
            return _level(initial, moves, step)

        q = []
        for step in range(slot + 1):
            stored = q[-1] if q else None
            q.append(data_at(step) if clock_at(step) and not clock_at(step - 1) else stored)
        if slot == 0 or q[slot - 1] is None:
            raise HandcheckError(f"{copy} slot {slot}: Q is not stored before the window")
        if slot in clock_moves:
            pin, side, level, side_level = clock, data, clock_at(slot), data_at(slot)
        elif data_at(slot) != data_at(slot - 1):
            pin, side, level, side_level = data, clock, data_at(slot), clock_at(slot)
        else:
            raise HandcheckError(f"{copy} slot {slot}: neither CLK nor D moves")
        edge = "rise" if level else "fall"
        rises = [step for step in range(1, slot) if clock_at(step) and not clock_at(step - 1)]
        closing = pin == clock and edge == "fall" and bool(rises) and q[rises[-1]] != q[rises[-1] - 1]
        name = f"{pin.lower()}_{edge}_{side.lower()}{side_level}_q{q[slot - 1]}" + ("_closing" if closing else "")
        state = (clock_at(slot), data_at(slot), q[slot])
        opening = pin == clock and edge == "fall" and side_level != q[slot - 1]
        events.append(Event(name, copy, slot, pin, edge, side, side_level, q[slot - 1], q[slot], state, opening,
                            closing))
    names = [event.name for event in events]
    if len(set(names)) != len(names):
        raise HandcheckError(f"events measured twice: {names}")
    return events


def waveform(initial, moves, vdd, ramp_ns):
    """A pwl text: each move ramps from WINDOW_LEAD_NS into its slot."""
    points = [(0.0, initial)]
    level = initial
    for slot, value in sorted(moves):
        start = slot * SLOT_NS + WINDOW_LEAD_NS
        points += [(start, level), (start + ramp_ns, value)]
        level = value
    return " ".join(f"{time:.9g}n {level * vdd:g}" for time, level in points)


def state_name(state):
    return "_".join(f"{pin.lower()}{level}" for pin, level in state.items())


def state_when(state):
    return "&".join(("" if level else "!") + pin for pin, level in state.items())


@dataclass(frozen=True)
class SideEvent:
    name: str
    copy: str
    slot: int
    edge: str
    # CLK and D at the edge, with Q at 0
    state: tuple


def side_copies(states, clock, data, pin):
    """Each copy's inputs as {pin: (initial level, moves)}, by copy name."""
    copies = {}
    for state in states:
        name = f"{clock.lower()}{state[clock]}_{data.lower()}{state[data]}"
        clock_moves = SIDE_CYCLE + (((SIDE_SET_SLOT, 1),) if state[clock] else ())
        data_moves = ((SIDE_SET_SLOT, 1),) if state[data] else ()
        copies[name] = {clock: (0, clock_moves), data: (0, data_moves), pin: (1, SIDE_MOVES)}
    return copies


def side_walk(inputs, clock, data, pin, slots):
    """Q and the master after each slot. The master follows D while CLK is low and is cleared
    while CLK is high and the pin low, Q takes the master at a rising CLK, and the pin low
    clears Q."""
    start = {name: inputs[name][0] for name in (clock, data, pin)}
    master = None if start[clock] else start[data]
    q = None if start[pin] else 0
    result = []
    for slot in range(slots):
        levels = {name: _level(*inputs[name], slot) for name in (clock, data, pin)}
        if levels[clock] and not _level(*inputs[clock], slot - 1):
            q = master
        if not levels[clock]:
            master = levels[data]
        elif not levels[pin]:
            master = 0
        if not levels[pin]:
            q = 0
        result.append({"q": q, "master": master, **levels})
    return result


def side_events(copies, clock, data, pin):
    """The pin's edges of every copy, each checked to move alone and to leave Q at 0 and the
    master at its input's level, a whole clock cycle after the store."""
    events = []
    for copy, inputs in copies.items():
        moves = {name: {slot for slot, _ in inputs[name][1]} for name in inputs}
        last = max(slot for slots in moves.values() for slot in slots)
        walked = side_walk(inputs, clock, data, pin, last + 1)
        for slot in sorted(moves[pin]):
            others = sorted(name for name in inputs if name != pin and slot in moves[name])
            if others:
                raise HandcheckError(f"{copy} slot {slot}: {pin} moves with {', '.join(others)}")
            stored = next((step for step in range(slot) if walked[step]["q"] is not None), slot)
            cycle = [step for step in range(stored + 1, slot) if walked[step][clock] != walked[step - 1][clock]]
            before, after = walked[slot - 1], walked[slot]
            if len(cycle) < 2:
                raise HandcheckError(f"{copy} slot {slot}: less than a whole clock cycle after the store")
            if before["q"] != 0 or after["q"] != 0:
                raise HandcheckError(f"{copy} slot {slot}: Q from {before['q']} to {after['q']}, not held at 0")
            if not before["master"] == after["master"] == after[data]:
                raise HandcheckError(f"{copy} slot {slot}: the master from {before['master']} to "
                                     f"{after['master']} with D at {after[data]}")
            edge = "rise" if after[pin] else "fall"
            events.append(SideEvent(f"{pin.lower()}_{edge}_{copy}", copy, slot, edge,
                                    (after[clock], after[data])))
    return events


# Deck output

def _records(lines, kind, what):
    try:
        return [record for record in search.parse_lines(lines) if record.kind == kind]
    except ValueError as error:
        raise HandcheckError(f"{what}: {error}") from None


def _fields(record, keys, what):
    for key in keys:
        if key not in record.fields:
            raise HandcheckError(f"{what}: {record.line!r} has no {key}")
        _finite(record[key], f"{what}: {key} in {record.line!r}")
    return record


def _single(lines, kind, keys, what):
    records = _records(lines, kind, what)
    if len(records) != 1:
        raise HandcheckError(f"{what}: {len(records)} STELA {kind} lines")
    return _fields(records[0], keys, what)


def _by(lines, kind, key, names, keys, what):
    found = {}
    for record in _records(lines, kind, what):
        name = record.fields.get(key)
        if name in found:
            raise HandcheckError(f"{what}: {kind} {key}={name} reported twice")
        found[name] = record
    for name in names:
        if name not in found:
            raise HandcheckError(f"{what}: no STELA {kind} line with {key}={name}")
        _fields(found[name], keys, what)
    return {name: found[name] for name in names}


def _echoed(record, key, expected, what):
    if not math.isclose(record[key], expected, rel_tol=ECHO_MATCH):
        raise HandcheckError(f"{what}: deck ran with {key} {record[key]}, expected {expected}")


def read_capacitance(lines, pins, vdd, slew_ps, reference_ff):
    """Capacitance in fF of each pin and of its known capacitor, from the charge over the swing."""
    what = "capacitance deck"
    setup = _single(lines, "SETUP", ("vdd", "slew_ps", "reference_ff", "q_peak"), what)
    _echoed(setup, "vdd", vdd, what)
    _echoed(setup, "slew_ps", slew_ps, what)
    _echoed(setup, "reference_ff", reference_ff, what)
    charges = {}
    for record in _records(lines, "CHARGE", what):
        key = (record.fields.get("pin"), record.fields.get("edge"))
        if key in charges:
            raise HandcheckError(f"{what}: {key[0]} {key[1]} reported twice")
        charges[key] = record
    result = {"q_peak": setup["q_peak"]}
    for pin in pins:
        values = {}
        for edge, sense in (("rise", -1), ("fall", 1)):
            if (pin, edge) not in charges:
                raise HandcheckError(f"{what}: no charge for {pin} {edge}")
            record = _fields(charges[(pin, edge)], ("cell_fc", "reference_fc"), what)

            # The source sinks current while its node rises, so a rising
            # swing draws a negative integral and a falling one a positive.
            for key, name in (("cell_fc", edge), ("reference_fc", f"reference_{edge}")):
                drawn = sense * record[key]
                if drawn <= 0:
                    raise HandcheckError(f"{what}: {pin} {edge} {key} {record[key]} has the wrong sign")
                values[name] = drawn / vdd
        result[pin] = values
    return result


ENERGY_KEYS = ("start_ns", "end_ns", "supply_fj", "last_fj", "q_start_v", "q_end_v", "q_low_v", "q_high_v")


def read_energy(lines, events, vdd, slew_ps, load_ff, what="energy deck"):
    """Every event's window as the deck measured it, by event name."""
    setup = _single(lines, "SETUP", ("vdd", "slew_ps", "load_ff", "last_ns"), what)
    _echoed(setup, "vdd", vdd, what)
    _echoed(setup, "slew_ps", slew_ps, what)
    _echoed(setup, "load_ff", load_ff, what)
    _echoed(setup, "last_ns", LAST_NS, what)
    records = _by(lines, "ENERGY", "event", [event.name for event in events], ENERGY_KEYS, what)
    windows = {}
    for event in events:
        record = records[event.name]
        window = {key: record[key] for key in ENERGY_KEYS}
        _echoed(record, "start_ns", event.slot * SLOT_NS, f"{what} {event.name}")
        _echoed(record, "end_ns", (event.slot + 1) * SLOT_NS, f"{what} {event.name}")
        windows[event.name] = window
    return windows


def event_energies(windows, events, leakage_pw, vdd, keep_fraction):
    """Supply energy of each event less the leakage of the state it ends in, in fJ. A window
    whose Q took the wrong path or whose energy still moves raises."""
    problems = []
    result = {}
    for event in events:
        window = windows[event.name]
        for key, level in (("q_start_v", event.q_before), ("q_end_v", event.q_after)):
            if abs(window[key] - level * vdd) > RAIL_FRACTION * vdd:
                problems.append(f"{event.name}: Q at {window[key]:.6g} V at the window "
                                f"{key.split('_')[1]}, not within {100 * RAIL_FRACTION:g} % of {level * vdd:g} V")
        if event.quiet:
            rail = event.q_before * vdd
            swing = max(abs(window["q_low_v"] - rail), abs(window["q_high_v"] - rail))
            if swing > keep_fraction * vdd:
                problems.append(f"{event.name}: Q moved {swing:.4g} V while it should hold")
        if event.state not in leakage_pw:
            raise HandcheckError(f"{event.name}: no leakage figure for the state {event.state}")
        span_ns = window["end_ns"] - window["start_ns"]
        leakage_fj = leakage_pw[event.state] * span_ns * 1e-6
        last_fj = window["last_fj"] - leakage_pw[event.state] * LAST_NS * 1e-6
        if abs(last_fj) > SETTLE_FJ:
            problems.append(f"{event.name}: energy moved {last_fj:.4g} fJ over the last {LAST_NS:g} ns, "
                            f"more than {SETTLE_FJ:g} fJ")
        result[event.name] = {**window, "leakage_fj": leakage_fj, "settle_fj": last_fj,
                              "energy_fj": window["supply_fj"] - leakage_fj}
    if problems:
        raise HandcheckError("; ".join(problems))
    return result


def output_figures(energies, events, load_ff, vdd):
    """Q rise_power and fall_power related to CLK, in fJ: the toggling rising edge and the closing
    falling edge after it, less the greatest quiet rising and falling clock edges."""
    quiet = {edge: {event.name: energies[event.name]["energy_fj"] for event in events
                    if event.quiet and not event.closing and event.edge == edge} for edge in ("rise", "fall")}
    toggles = {event.q_after: energies[event.name]["energy_fj"] for event in events if not event.quiet}
    closings = {event.q_after: energies[event.name]["energy_fj"] for event in events if event.closing}
    if sorted(toggles) != [0, 1] or sorted(closings) != [0, 1]:
        raise HandcheckError(f"output deck: toggles to {sorted(toggles)} and closing edges at {sorted(closings)}, "
                             "expected one each way")
    quiet_name, quiet_fj = greatest(quiet["rise"], "quiet CLK rise")
    fall_name, fall_fj = greatest(quiet["fall"], "quiet CLK fall")
    load_fj = load_ff * vdd * vdd / 2
    return {
        "quiet_name": quiet_name, "quiet_fj": quiet_fj, "quiet_fall_name": fall_name, "quiet_fall_fj": fall_fj,
        "load_fj": load_fj,
        "rise_power": toggles[1] + closings[1] - quiet_fj - fall_fj - load_fj,
        "fall_power": toggles[0] + closings[0] - quiet_fj - fall_fj - load_fj,
    }


def input_candidates(events, energies, pin, edge, when, output, what):
    """Energies of the quiet edges of a pin that a table with this when condition covers. A data
    edge in the clock's high phase away from the stored level also carries the opening clock
    edge that follows it, less a quiet falling clock edge at the same stored level."""
    found = {}
    # the data pin is the side pin of the opening clock edges
    data = any(other.opening and other.side_pin == pin for other in events)
    for event in events:
        if event.pin != pin or event.edge != edge or not event.quiet or event.opening:
            continue
        if not admits(when, {event.side_pin: event.side, output: event.q_before}, what):
            continue
        found[event.name] = energies[event.name]
        level = 1 if edge == "rise" else 0
        if data and event.side == 1 and level != event.q_before:
            openings = [other for other in events if other.opening and other.q_before == event.q_before
                        and other.side == level]
            falls = [other for other in events if other.pin == event.side_pin and other.edge == "fall"
                     and other.quiet and not other.opening and not other.closing
                     and other.q_before == event.q_before]
            if len(openings) != 1 or len(falls) != 1:
                raise HandcheckError(f"{what}: {event.name} needs its opening clock edge and a quiet clock fall "
                                     f"at Q={event.q_before}")
            found[event.name] += energies[openings[0].name] - energies[falls[0].name]
    if not found:
        raise HandcheckError(f"{what}: no simulated edge meets when {when}")
    return found


def read_leakage(lines, names, nodes, sides=()):
    """Each state's held supply power, the power of any source other than CLK and D, and the last
    node voltages, by state name."""
    what = "leakage deck"
    records = _by(lines, "LEAK", "state", names, ("supply_pw", "early_pw", "clock_pw", "data_pw", "q_v"), what)
    result = {name: {key: record[key] for key in ("supply_pw", "early_pw", "clock_pw", "data_pw", "q_v")}
              for name, record in records.items()}
    for record in _records(lines, "SIDE", what):
        name, pin = record.fields.get("state"), record.fields.get("pin")
        if name in result:
            _fields(record, ("side_pw",), what)
            result[name].setdefault("sides_pw", {})[pin] = record["side_pw"]
    for record in _records(lines, "NODE", what):
        name, node = record.fields.get("state"), record.fields.get("node")
        if name in result:
            _fields(record, ("volts",), what)
            result[name].setdefault("nodes", {})[node] = record["volts"]
    for name in names:
        missing = [node for node in nodes if node not in result[name].get("nodes", {})]
        if missing:
            raise HandcheckError(f"{what}: {name} reports no voltage for {', '.join(missing)}")
        missing = [pin for pin in sides if pin not in result[name].get("sides_pw", {})]
        if missing:
            raise HandcheckError(f"{what}: {name} reports no power for {', '.join(missing)}")
    return result


def read_operating(lines, names):
    records = _by(lines, "OP", "state", names, ("supply_pw", "q_v"), "leakage operating point")
    return {name: {key: record[key] for key in ("supply_pw", "q_v")} for name, record in records.items()}


def held_misses(held, q, vdd):
    """What a held state must show before its power means anything."""
    problems = []
    if abs(held["q_v"] - q * vdd) > RAIL_FRACTION * vdd:
        problems.append(f"Q at {held['q_v']:.6g} V at the end of the hold")
    if held["supply_pw"] <= 0:
        problems.append(f"supply power {held['supply_pw']} pW has the wrong sense")
    elif abs(held["early_pw"] - held["supply_pw"]) > LEAKAGE_SETTLE * held["supply_pw"]:
        problems.append(f"{held['early_pw']:.5g} pW at {LEAKAGE_EARLY_S * 1e3:g} ms against "
                        f"{held['supply_pw']:.5g} pW at {LEAKAGE_HOLD_S * 1e3:g} ms, not settled within "
                        f"{100 * LEAKAGE_SETTLE:g} %")
    return problems


SIDE_KEYS = ("start_ns", "end_ns", "supply_fj", "last_fj", "pin_fc", "q_start_v", "q_end_v", "q_low_v", "q_high_v")


def read_side(lines, events, pin, vdd, slew_ps, load_ff, reference_ff):
    """The known capacitor's capacitance in fF by edge, and every event's window as the deck
    measured it, by event name."""
    what = f"{pin} deck"
    setup = _single(lines, "SETUP", ("vdd", "slew_ps", "load_ff", "reference_ff", "last_ns"), what)
    _echoed(setup, "vdd", vdd, what)
    _echoed(setup, "slew_ps", slew_ps, what)
    _echoed(setup, "load_ff", load_ff, what)
    _echoed(setup, "reference_ff", reference_ff, what)
    _echoed(setup, "last_ns", LAST_NS, what)
    edges = sorted({event.edge for event in events})
    references = _by(lines, "REFERENCE", "edge", edges, ("charge_fc",), what)
    reference = {edge: _drawn(references[edge]["charge_fc"], edge, f"{what}: known capacitor {edge}") / vdd
                 for edge in edges}
    records = _by(lines, "ENERGY", "event", [event.name for event in events], SIDE_KEYS, what)
    windows = {}
    for event in events:
        record = records[event.name]
        _echoed(record, "start_ns", event.slot * SLOT_NS, f"{what} {event.name}")
        _echoed(record, "end_ns", (event.slot + 1) * SLOT_NS, f"{what} {event.name}")
        windows[event.name] = {key: record[key] for key in SIDE_KEYS}
    return reference, windows


def _drawn(charge_fc, edge, what):
    """The charge a source delivers over a swing. It sinks current while its node rises, so a
    rising swing integrates negative and a falling one positive."""
    drawn = -charge_fc if edge == "rise" else charge_fc
    if drawn <= 0:
        raise HandcheckError(f"{what}: charge {charge_fc} fC has the wrong sign")
    return drawn


def q_problems(window, name, vdd, keep_fraction):
    """How a window's Q left 0, which it must hold."""
    problems = []
    for key in ("q_start_v", "q_end_v"):
        if abs(window[key]) > RAIL_FRACTION * vdd:
            problems.append(f"{name}: Q at {window[key]:.6g} V at the window {key.split('_')[1]}, "
                            f"not within {100 * RAIL_FRACTION:g} % of 0 V")
    swing = max(abs(window["q_low_v"]), abs(window["q_high_v"]))
    if swing > keep_fraction * vdd:
        problems.append(f"{name}: Q moved {swing:.4g} V while it should hold 0")
    return problems


def side_capacitances(windows, events, vdd):
    """Each event's pin capacitance in fF, by event name."""
    return {event.name: _drawn(windows[event.name]["pin_fc"], event.edge, event.name) / vdd for event in events}


def side_energies(windows, events, vdd, keep_fraction):
    """Each event's supply energy in fJ. A window whose Q left 0 or whose energy still moves
    raises."""
    problems = []
    for event in events:
        window = windows[event.name]
        problems += q_problems(window, event.name, vdd, keep_fraction)
        if abs(window["last_fj"]) > SETTLE_FJ:
            problems.append(f"{event.name}: energy moved {window['last_fj']:.4g} fJ over the last {LAST_NS:g} ns, "
                            f"more than {SETTLE_FJ:g} fJ")
    if problems:
        raise HandcheckError("; ".join(problems))
    return {event.name: windows[event.name]["supply_fj"] for event in events}


def side_candidates(events, energies, edge, when, pins, what):
    """Energies of the pin's edges that a table with this when condition covers. pins names the
    clock, the data pin and the output, and Q is 0 in every state."""
    clock, data, output = pins
    found = {event.name: energies[event.name] for event in events if event.edge == edge
             and admits(when, {clock: event.state[0], data: event.state[1], output: 0}, what)}
    if not found:
        raise HandcheckError(f"{what}: no simulated edge meets when {when}")
    return found


def side_margins(simulated, other, limit):
    """How far beyond the bound each planted error of one of the pin's energies would land, in
    fJ. other is the simulated energy of the opposite edge."""
    errors = {
        "written value halved": abs(simulated) / 2,
        "written value doubled": abs(simulated),
        "sign reversed": 2 * abs(simulated),
        "rise and fall swapped": abs(other - simulated),
    }
    return {fault: (error, error - limit) for fault, error in errors.items()}


def leakage_margins(held, limits):
    """How far beyond the bound each planted error of a held state's written leakage would land,
    in pW, with the states' written figures swapped among the held states."""
    result = {}
    for when, value in held.items():
        errors = {"written value halved": value / 2, "written value doubled": value}
        for other, other_value in held.items():
            if other != when:
                errors[f"written as {other}"] = abs(other_value - value)
        result[when] = {fault: (error, error - limits[when]) for fault, error in errors.items()}
    return result


# Decks

class CellChecks:
    """What the checks of one cell share: its job, library, netlist and leakage holds."""
    cell = None
    names = ()

    def __init__(self, variant, corner="tt", build="build", library=None, measurement=None):
        self.job = measure.Job(self.cell, variant, corner, build=build)
        self.description = self.job.description
        self.clock = self.description["clock"]
        self.data = self.description["store"]["pin"]
        self.output = self.description["outputs"][0]
        self.sides = measure.side_levels(self.description)
        self.vdd = self.job.corner_values["vdd"]
        self.keep = self.job.spec["criterion"]["keep_rail_fraction"]
        self.library_path = Path(library or LIBRARY.format(variant=variant, corner=corner))
        self.measurement_path = Path(measurement or MEASUREMENT.format(variant=variant, corner=corner,
                                                                       cell=self.cell))
        self.nodes = measure.internal_nodes(self.job.netlist, self.cell)
        self.states = self.description["leakage_states"]

    def same_netlist(self):
        """The library's numbers are only comparable on the netlist they were measured on."""
        if not self.measurement_path.is_file():
            raise HandcheckError(f"{self.measurement_path}: no such measurement file")
        try:
            recorded = json.loads(self.measurement_path.read_text())["netlist"]["sha256"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise HandcheckError(f"{self.measurement_path}: no netlist digest ({error})") from None
        digest = netlist.file_sha256(self.job.netlist)
        if digest != recorded:
            raise HandcheckError(f"{self.job.netlist} has sha256 {digest}, the library was measured on {recorded}")

    def held_states(self):
        output = self.output
        states = []
        for state in self.states:
            name = state_name(state)
            ports = [f"{net}_{name}" if net in ("vdd", "clk", "dat", "q") or net.startswith("side_") else net
                     for net in measure.nets(self.description)]

            # slot 0 stores Q with a clock pulse, slot 1 sets CLK, slot 2 sets D and slot 3 the
            # other inputs, which hold their store levels until then
            clock_moves = ((0, 1),) if state[self.clock] else ((0, 1), (1, 0))
            data_moves = ((2, state[self.data]),) if state[self.data] != state[output] else ()
            sides = [{"pin": pin, "net": f"side_{pin.lower()}_{name}", "level": state[pin],
                      "wave": waveform(stored, ((3, state[pin]),) if state[pin] != stored else (), self.vdd,
                                       STORE_RAMP_NS)}
                     for pin, stored in self.sides.items()]
            states.append({
                "name": name, "when": state_when(state), "ports": ports, "q": state[output],
                "clock_level": state[self.clock], "data_level": state[self.data],
                "clock": waveform(0, clock_moves, self.vdd, STORE_RAMP_NS),
                "data": waveform(state[output], data_moves, self.vdd, STORE_RAMP_NS),
                "sides": sides,
            })
        return states

    def leakage_decks(self):
        """One hold per deck. With all eight states in one deck, ngspice found no first operating
        point at gmin 1e-15 short of its transient op, and every held power came out 1 to 2 % high."""
        result = []
        for state in self.held_states():
            text = decks.render(
                "check_leakage.sp.j2",
                side={},
                state=state,
                nodes=self.nodes,
                leakage_gmin=LEAKAGE_GMIN,
                leakage_reltol=LEAKAGE_RELTOL,
                leakage_abstol=LEAKAGE_ABSTOL,
                leakage_vntol=LEAKAGE_VNTOL,
                leakage_tmax_s=LEAKAGE_TMAX_S,
                hold_s=LEAKAGE_HOLD_S,
                early_s=LEAKAGE_EARLY_S,
                **self.job.common(),
            )
            result.append(pool.Deck(self.job.name("handcheck", "leakage", state["name"]), text))
        return result

    def operating_deck(self, held):
        states = [{**state, "q_v": held[state["name"]]["q_v"], "nodes": held[state["name"]]["nodes"]}
                  for state in self.held_states()]
        text = decks.render(
            "check_leakage_op.sp.j2",
            side={},
            states=states,
            leakage_gmin=LEAKAGE_GMIN,
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", "leakage-op"), text)

    def run(self, decks_, jobs=2):
        """Lines of every deck that ran, and the reason for every deck that failed."""
        results = pool.run_decks(decks_, jobs=jobs, cache_dir=str(self.job.build / "cache"),
                                 work_dir=str(self.job.build / "run"), progress=False)
        return {name: result.lines if result.status == "ok" else HandcheckError(f"{name}: {result.reason}")
                for name, result in results.items()}

    def held(self, lines):
        return read_leakage(lines, [state_name(state) for state in self.states], self.nodes, tuple(self.sides))

    def operating(self, held, jobs=2):
        deck = self.operating_deck(held)
        found = self.run([deck], jobs)[deck.name]
        if isinstance(found, Exception):
            raise found
        return read_operating(found, list(held))

    def planned(self):
        """The decks of each check by name, or the check failed where they cannot be made."""
        return {name: _attempt(name, make) for name, make in self.makers().items()}


class Handchecks(CellChecks):
    """dfxtp_1: pin capacitance of CLK and D, Q's energy related to CLK, CLK's and D's energy and
    the leakage of every state, of which one is compared with the library."""
    cell = CELL
    names = ("capacitance", "energy_output", "energy_input", "leakage")

    def __init__(self, variant, corner="tt", build="build", library=None, measurement=None):
        super().__init__(variant, corner, build, library, measurement)
        self.library = read_library(self.library_path, self.cell, self.clock, self.data)
        self.output_events = plan_events(OUTPUT_PLAN, self.clock, self.data)
        self.input_events = plan_events(INPUT_PLAN, self.clock, self.data)
        if LEAKAGE_STATE not in self.states:
            raise HandcheckError(f"{state_when(LEAKAGE_STATE)} is not a leakage state of {CELL}")

    def capacitance_slew(self):
        """The middle of the CLK power index."""
        slews = input_power(self.library, self.clock)[0]["rise_power"]["axes"][0]
        return slews[len(slews) // 2]

    def capacitance_deck(self):
        text, again = decks.render_twice(
            "check_capacitance.sp.j2",
            side=measure.side_levels(self.description),
            clock=self.clock,
            data=self.data,
            slew_s=self.capacitance_slew() * 1e-9,
            load_f=CAPACITANCE_LOAD_PF * 1e-12,
            reference_f=REFERENCE_FF * 1e-15,
            high_ns=HIGH_NS,
            lead_ns=LEAD_NS,
            tail_ns=TAIL_NS,
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", "capacitance"), text, again=again)

    def output_point(self):
        """CLK slew and Q load of the output check, as the library's own index points."""
        tables = output_power(self.library, self.output, self.clock)
        axes = tables["rise_power"]["axes"]
        if len(axes) != 2 or any(table["axes"] != axes for table in tables.values()):
            raise HandcheckError(f"{CELL} {self.output}: rise_power and fall_power differ in their index")
        _, slew = index_point(axes[0], ENERGY_SLEW_NS, f"{CELL} {self.output} index_1")
        _, load = index_point(axes[1], OUTPUT_LOAD_PF, f"{CELL} {self.output} index_2")
        return slew, load

    def input_slew(self):
        slews = set()
        for pin in (self.clock, self.data):
            for group in input_power(self.library, pin):
                for key in ("rise_power", "fall_power"):
                    slews.add(index_point(group[key]["axes"][0], ENERGY_SLEW_NS, f"{CELL} {pin} index_1")[1])
        if len(slews) != 1:
            raise HandcheckError(f"{CELL}: CLK and D power tables place {ENERGY_SLEW_NS} ns at {sorted(slews)}")
        return slews.pop()

    def energy_deck(self, tag, title, plan, slew_ns, load_pf):
        ramp_ns = slew_ns / 0.6
        copies = []
        for name, (initial, moves) in plan.copies.items():
            ports = [f"{net}_{name}" if net in ("vdd", "dat", "q") else net
                     for net in measure.nets(self.description)]
            copies.append({"name": name, "ports": ports, "data": waveform(initial, moves, self.vdd, ramp_ns)})
        events = plan_events(plan, self.clock, self.data)
        end_ns = (max(event.slot for event in events) + 1) * SLOT_NS
        text, again = decks.render_twice(
            "check_energy.sp.j2",
            title=title,
            side=measure.side_levels(self.description),
            clock=waveform(0, plan.clock, self.vdd, ramp_ns),
            copies=copies,
            windows=[{"name": event.name, "instance": event.copy, "start_ns": event.slot * SLOT_NS,
                      "end_ns": (event.slot + 1) * SLOT_NS} for event in events],
            slew_s=slew_ns * 1e-9,
            load_f=load_pf * 1e-12,
            last_ns=LAST_NS,
            stop_s=f"{end_ns}n",
            need_s=f"{end_ns}n",
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", tag), text, again=again)

    def output_deck(self):
        slew, load = self.output_point()
        return self.energy_deck("energy-output", f"{self.output} energy related to {self.clock}",
                                OUTPUT_PLAN, slew, load)

    def input_deck(self):
        return self.energy_deck("energy-input", f"{self.clock} and {self.data} energy with Q quiet",
                                INPUT_PLAN, self.input_slew(), QUIET_LOAD_PF)

    # Checks

    def capacitance_check(self, lines):
        check = Check("capacitance", notes={"slew_ns": self.capacitance_slew()})
        values = read_capacitance(lines, (self.clock, self.data), self.vdd,
                                  check.notes["slew_ns"] * 1e3, REFERENCE_FF)
        if values["q_peak"] > self.keep * self.vdd:
            check.misses.append(f"Q reached {values['q_peak']} V while it should hold 0")
        for pin in (self.clock, self.data):
            for edge in ("rise", "fall"):
                check.references.append(compare(f"beside {pin}, {edge}", REFERENCE_FF,
                                                values[pin][f"reference_{edge}"], REFERENCE_BOUND, unit="fF"))
        for pin in (self.clock, self.data):
            written = {key: value * 1e3 for key, value in self.library["pins"][pin].items()}
            check.comparisons += compare_capacitance(pin, values[pin], written)
        return check

    def leakage_by_state(self, held):
        return {(state[self.clock], state[self.data], state[self.output]): held[state_name(state)]["supply_pw"]
                for state in self.states}

    def output_check(self, lines, held):
        check = Check("energy_output")
        slew, load = self.output_point()
        windows = read_energy(lines, self.output_events, self.vdd, slew * 1e3, load * 1e3, "output energy deck")
        energies = event_energies(windows, self.output_events, self.leakage_by_state(held), self.vdd, self.keep)
        figures = output_figures(energies, self.output_events, load * 1e3, self.vdd)
        tables = output_power(self.library, self.output, self.clock)
        margins = {}
        for key in ("rise_power", "fall_power"):
            written = table_point(tables[key], slew, load, f"{self.output} {key}") * 1e3
            comparison = compare_energy(f"{self.output} {key}", figures[key], written)
            check.comparisons.append(comparison)
            margins[key] = fault_margins(figures[key], comparison.limit, figures["quiet_fj"], figures["load_fj"])
            for fault, (_, margin) in margins[key].items():
                if margin <= 0:
                    check.misses.append(f"{self.output} {key}: the bound would not catch {fault}")
        check.notes = {"slew_ns": slew, "load_pf": load, "events": self.output_events, "energies": energies,
                       "figures": figures, "margins": margins}
        return check

    def input_check(self, lines, held):
        check = Check("energy_input")
        slew = self.input_slew()
        windows = read_energy(lines, self.input_events, self.vdd, slew * 1e3, QUIET_LOAD_PF * 1e3,
                              "input energy deck")
        energies = event_energies(windows, self.input_events, self.leakage_by_state(held), self.vdd, self.keep)
        net = {name: energy["energy_fj"] for name, energy in energies.items()}
        picks = []
        for pin in (self.clock, self.data):
            for group in input_power(self.library, pin):
                for edge in ("rise", "fall"):
                    figure = f"{pin} {edge}_power" + (f" when {group['when']}" if group["when"] else "")
                    candidates = input_candidates(self.input_events, net, pin, edge, group["when"], self.output,
                                                  figure)
                    name, value = greatest(candidates, figure)
                    written = table_point(group[f"{edge}_power"], slew, what=figure) * 1e3
                    check.comparisons.append(compare_energy(figure, value, written))
                    picks.append((figure, candidates, name))
        check.notes = {"slew_ns": slew, "events": self.input_events, "energies": energies, "picks": picks}
        return check

    def leakage_check(self, held, operating):
        check = Check("leakage")
        when = state_when(LEAKAGE_STATE)
        name = state_name(LEAKAGE_STATE)
        problems = held_misses(held[name], LEAKAGE_STATE[self.output], self.vdd)
        if problems:
            raise HandcheckError(f"{when}: " + "; ".join(problems))
        for state in self.states:
            key = state_name(state)
            check.references.append(compare(f"hold against operating point, {state_when(state)}",
                                            operating[key]["supply_pw"], held[key]["supply_pw"],
                                            LEAKAGE_REFERENCE_BOUND, unit="pW"))
        written = leakage_power(self.library, when)
        check.comparisons.append(compare_leakage(when, held[name]["supply_pw"], written))
        listed = {}
        for state in self.states:
            try:
                listed[state_when(state)] = leakage_power(self.library, state_when(state))
            except HandcheckError:
                listed[state_when(state)] = None
        check.notes = {"held": held, "operating": operating, "written": listed,
                       "states": [(state_when(state), state_name(state)) for state in self.states]}
        return check

    def makers(self):
        return {"capacitance": lambda: [self.capacitance_deck()], "energy_output": lambda: [self.output_deck()],
                "energy_input": lambda: [self.input_deck()], "leakage": self.leakage_decks}

    def finish(self, planned, lines, jobs=2):
        def lines_of(name):
            return _lines(planned, lines, name)

        held = _attempt("leakage", lambda: self.held(lines_of("leakage")))
        return [
            _attempt("capacitance", lambda: self.capacitance_check(lines_of("capacitance"))),
            _attempt("energy_output", lambda: self.output_check(lines_of("energy_output"), _value(held))),
            _attempt("energy_input", lambda: self.input_check(lines_of("energy_input"), _value(held))),
            _attempt("leakage", lambda: self.leakage_check(_value(held), self.operating(_value(held), jobs))),
        ]


class SideHandchecks(CellChecks):
    """dfrtp_4: RESET_B's pin capacitance and energy with Q held at 0, and two leakage states."""
    cell = SIDE_CELL
    names = ("dfrtp_4_capacitance", "dfrtp_4_energy", "dfrtp_4_leakage")

    def __init__(self, variant, corner="tt", build="build", library=None, measurement=None):
        super().__init__(variant, corner, build, library, measurement)
        clear = self.description["ff"].get("clear", "")
        self.pin = clear[1:]
        if not clear.startswith("!") or self.sides.get(self.pin) != 1:
            raise HandcheckError(f"{self.cell}: clear {clear!r} is not an active-low input held high")
        self.library = read_library(self.library_path, self.cell, self.pin)
        self.copies = side_copies(SIDE_STATES, self.clock, self.data, self.pin)
        self.events = side_events(self.copies, self.clock, self.data, self.pin)
        for state in SIDE_LEAKAGE_STATES:
            if state not in self.states:
                raise HandcheckError(f"{state_when(state)} is not a leakage state of {self.cell}")
        self.states = list(SIDE_LEAKAGE_STATES)

    def slew(self):
        """The middle of the index of the pin's power tables, which must all share it."""
        axes = [group[key]["axes"][0] for group in input_power(self.library, self.pin)
                for key in ("rise_power", "fall_power")]
        if any(axis != axes[0] for axis in axes):
            raise HandcheckError(f"{self.cell} {self.pin}: power tables with different indexes")
        return axes[0][len(axes[0]) // 2]

    def side_deck(self):
        slew_ns = self.slew()
        ramp_ns = slew_ns / 0.6
        nets = dict(zip(self.description["ports"], measure.nets(self.description)))
        copies = []
        for name, inputs in self.copies.items():
            clock, data = next(event.state for event in self.events if event.copy == name)
            copies.append({
                "name": name,
                "about": f"{self.clock} at {clock} and {self.data} at {data} when {self.pin} moves",
                "ports": [net if net == "0" else f"{net}_{name}" for net in nets.values()],
                "inputs": [{"net": f"{nets[pin]}_{name}", "wave": waveform(*inputs[pin], self.vdd, ramp_ns)}
                           for pin in (self.clock, self.data, self.pin)],
            })
        windows = [{"name": event.name, "instance": event.copy, "source": f"{nets[self.pin]}_{event.copy}",
                    "start_ns": event.slot * SLOT_NS, "end_ns": (event.slot + 1) * SLOT_NS,
                    **self.swing(event.slot, ramp_ns)} for event in self.events]
        edges = {event.edge: {"edge": event.edge, **self.swing(event.slot, ramp_ns)} for event in self.events}
        end_ns = (max(event.slot for event in self.events) + 1) * SLOT_NS
        text, again = decks.render_twice(
            "check_side.sp.j2",
            title=f"{self.pin} capacitance and energy with Q at 0",
            pin=self.pin,
            copies=copies,
            reference=waveform(1, SIDE_MOVES, self.vdd, ramp_ns),
            reference_f=REFERENCE_FF * 1e-15,
            edges=sorted(edges.values(), key=lambda edge: edge["from_ns"]),
            windows=windows,
            slew_s=slew_ns * 1e-9,
            load_f=QUIET_LOAD_PF * 1e-12,
            last_ns=LAST_NS,
            stop_s=f"{end_ns}n",
            need_s=f"{end_ns}n",
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", self.pin.lower()), text, again=again)

    @staticmethod
    def swing(slot, ramp_ns):
        """The charge window of a ramp in a slot, from LEAD_NS before it to TAIL_NS after it."""
        start = slot * SLOT_NS + WINDOW_LEAD_NS
        return {"from_ns": float(f"{start - LEAD_NS:.9g}"), "to_ns": float(f"{start + ramp_ns + TAIL_NS:.9g}")}

    def read(self, lines):
        slew = self.slew()
        return read_side(lines, self.events, self.pin, self.vdd, slew * 1e3, QUIET_LOAD_PF * 1e3, REFERENCE_FF)

    # Checks

    def capacitance_check(self, lines):
        check = Check("dfrtp_4_capacitance", notes={"slew_ns": self.slew()})
        reference, windows = self.read(lines)
        values = side_capacitances(windows, self.events, self.vdd)
        for event in self.events:
            check.misses += q_problems(windows[event.name], event.name, self.vdd, self.keep)
        for edge in ("rise", "fall"):
            check.references.append(compare(f"beside {self.pin}, {edge}", REFERENCE_FF, reference[edge],
                                            REFERENCE_BOUND, unit="fF"))
        simulated = {edge: greatest({event.name: values[event.name] for event in self.events if event.edge == edge},
                                    f"{self.pin} {edge}_capacitance")[1] for edge in ("rise", "fall")}
        written = {key: value * 1e3 for key, value in self.library["pins"][self.pin].items()}
        check.comparisons += compare_capacitance(self.pin, simulated, written)
        check.notes.update({"events": self.events, "values": values})
        return check

    def energy_check(self, lines):
        check = Check("dfrtp_4_energy", notes={"slew_ns": self.slew()})
        _, windows = self.read(lines)
        energies = side_energies(windows, self.events, self.vdd, self.keep)
        pins = (self.clock, self.data, self.output)
        picks, margins = [], []
        for group in input_power(self.library, self.pin):
            chosen = {}
            for edge in ("rise", "fall"):
                figure = f"{self.pin} {edge}_power" + (f" when {group['when']}" if group["when"] else "")
                candidates = side_candidates(self.events, energies, edge, group["when"], pins, figure)
                name, value = greatest(candidates, figure)
                written = table_point(group[f"{edge}_power"], check.notes["slew_ns"], what=figure) * 1e3
                comparison = compare_energy(figure, value, written)
                check.comparisons.append(comparison)
                picks.append((figure, candidates, name))
                chosen[edge] = (comparison, value)
            for edge, other in (("rise", "fall"), ("fall", "rise")):
                comparison, value = chosen[edge]
                found = side_margins(value, chosen[other][1], comparison.limit)
                margins.append((comparison.figure, found))
                for fault, (_, margin) in found.items():
                    if margin <= 0:
                        check.misses.append(f"{comparison.figure}: the bound would not catch {fault}")
        check.notes.update({"events": self.events, "windows": windows, "picks": picks, "margins": margins})
        return check

    def leakage_check(self, held, operating):
        check = Check("dfrtp_4_leakage")
        simulated, limits = {}, {}
        for state in self.states:
            when, name = state_when(state), state_name(state)
            problems = held_misses(held[name], state[self.output], self.vdd)
            if problems:
                raise HandcheckError(f"{when}: " + "; ".join(problems))
            check.references.append(compare(f"hold against operating point, {when}", operating[name]["supply_pw"],
                                            held[name]["supply_pw"], LEAKAGE_REFERENCE_BOUND, unit="pW"))
        for state in self.states:
            when, name = state_when(state), state_name(state)
            comparison = compare_leakage(when, held[name]["supply_pw"], leakage_power(self.library, when))
            check.comparisons.append(comparison)
            simulated[when], limits[when] = comparison.reference, comparison.limit
        margins = leakage_margins(simulated, limits)
        for when, found in margins.items():
            for fault, (_, margin) in found.items():
                if margin <= 0:
                    check.misses.append(f"leakage_power {when}: the bound would not catch {fault}")
        check.notes = {"held": held, "operating": operating, "margins": margins,
                       "states": [(state_when(state), state_name(state)) for state in self.states]}
        return check

    def makers(self):
        return {"side": lambda: [self.side_deck()], "leakage": self.leakage_decks}

    def finish(self, planned, lines, jobs=2):
        def lines_of(name):
            return _lines(planned, lines, name)

        held = _attempt("dfrtp_4_leakage", lambda: self.held(lines_of("leakage")))
        return [
            _attempt("dfrtp_4_capacitance", lambda: self.capacitance_check(lines_of("side"))),
            _attempt("dfrtp_4_energy", lambda: self.energy_check(lines_of("side"))),
            _attempt("dfrtp_4_leakage",
                     lambda: self.leakage_check(_value(held), self.operating(_value(held), jobs))),
        ]


def run_checks(cells, jobs=2):
    """Every check of every cell, the first decks of all cells in one run."""
    planned = [cell.planned() for cell in cells]
    decks_ = [deck for made in planned for found in made.values() if not isinstance(found, Check) for deck in found]
    lines = cells[0].run(decks_, jobs) if decks_ else {}
    return [check for cell, made in zip(cells, planned) for check in cell.finish(made, lines, jobs)]


def _lines(planned, lines, name):
    """The output of every deck of one check, or the error that stopped it."""
    if isinstance(planned[name], Check):
        raise HandcheckError(planned[name].error)
    found = []
    for deck in planned[name]:
        if isinstance(lines[deck.name], Exception):
            raise lines[deck.name]
        found += lines[deck.name]
    return found


def _attempt(name, work):
    """The work's result, or a check named name that failed with the work's error."""
    try:
        return work()
    except HandcheckError as error:
        return Check(name, error=str(error))


def _value(result):
    if isinstance(result, Check):
        raise HandcheckError(result.error)
    return result


# Report

TITLES = {
    "capacitance": "Pin capacitance",
    "energy_output": "Q energy related to CLK",
    "energy_input": "CLK and D energy",
    "leakage": "Leakage",
    "dfrtp_4_capacitance": "dfrtp_4 RESET_B capacitance",
    "dfrtp_4_energy": "dfrtp_4 RESET_B energy",
    "dfrtp_4_leakage": "dfrtp_4 leakage",
}


def _verdict(check):
    if check.error:
        return "could not run"
    return "pass" if check.ok else "MISS"


def _result(ok):
    return "pass" if ok else "MISS"


def _row(comparison):
    c = comparison
    share = f"{100 * c.difference / abs(c.reference):+.2f}" if c.reference else "-"
    bound = f"{100 * c.limit / abs(c.reference):.3g}" if c.reference else "-"
    return (f"| {c.figure} | {c.reference:.4f} | {c.value:.4f} | {c.difference:+.4f} | {share} | "
            f"{c.limit:.4f} | {bound} | {_result(c.ok)} |")


def _comparisons(title, unit, comparisons):
    return [
        f"| {title} | Simulated {unit} | Written {unit} | Difference {unit} | Difference % | Bound {unit} | "
        f"Bound % | Result |",
        "|---|---|---|---|---|---|---|---|",
        *[_row(c) for c in comparisons],
    ]


def _ending(check):
    lines = [f"Miss: {miss}." for miss in check.misses]
    if check.error:
        lines.append(f"The check could not run: {check.error.rstrip('.')}.")
    lines.append(f"{TITLES[check.name]} check (handchecks:{check.name}): {_verdict(check)}.")
    return lines


def _event_label(event):
    q = f"Q holds {event.q_before}" if event.quiet else f"Q {event.q_before} to {event.q_after}"
    return f"{event.pin} {event.edge}, {event.side_pin}={event.side}, {q}"


def _side_label(event):
    return _event_label(event).split(", ", 1)[1]


def _windows(events, energies):
    return [
        "| Event | Copy | Supply energy fJ | Leakage fJ | Energy fJ | Last ns fJ | Q at start, end V |",
        "|---|---|---|---|---|---|---|",
        *[f"| {_event_label(event)} | {event.copy} | {energies[event.name]['supply_fj']:.3f} | "
          f"{energies[event.name]['leakage_fj']:.1e} | {energies[event.name]['energy_fj']:.3f} | "
          f"{energies[event.name]['settle_fj']:.4f} | {energies[event.name]['q_start_v']:.4f}, "
          f"{energies[event.name]['q_end_v']:.4f} |" for event in events],
    ]


def capacitance_section(check):
    middle = "the middle of the library's CLK index"
    slew = f"{check.notes['slew_ns']} ns slew ({middle})" if "slew_ns" in check.notes else f"the slew at {middle}"
    return [
        "## Pin capacitance",
        "",
        f"One deck drives CLK and D of the cell and, beside it, a {REFERENCE_FF:g} fF ideal capacitor for "
        f"each pin from a source of its own with the same waveform. Each edge is a ramp of {slew}. "
        f"The CLK edges come with D low and Q holding 0. D rises and falls inside one CLK high phase, so it is never captured. "
        f"Capacitance is the charge drawn from the source from {LEAD_NS:g} ns before the ramp to "
        f"{TAIL_NS:g} ns after it, over Vdd. The known capacitor must come out within "
        f"{100 * REFERENCE_BOUND:g} %, and the written rise_capacitance and fall_capacitance within "
        f"{100 * CAPACITANCE_BOUND:g} % of the simulated pin.",
        "",
        *([] if check.error else [
            "| Known capacitor | Value fF | Simulated fF | Difference fF | Difference % | Bound fF | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            *_comparisons("Written figure", "fF", check.comparisons),
            "",
        ]),
        *_ending(check),
        "",
    ]


def energy_section():
    return [
        "## Energy decks",
        "",
        f"Both energy decks run copies of the cell on one CLK, each copy with its own supply, D source and "
        f"load on Q. Every input move has a slot of {SLOT_NS:g} ns to itself. Its ramp (slew over 0.6, "
        f"so the 20 to 80 % transition is the library's slew) starts {WINDOW_LEAD_NS:g} ns into the slot "
        f"and reaches the pin through 1 ohm, and the event's window is the whole slot. In a copy's CLK "
        f"window its D stands still, and in its D window CLK does. The supply energy of an event is Vdd "
        f"times the charge drawn from the copy's own supply (VPWR and VPB share it) over the window. The "
        f"charge of the CLK and D sources is not counted. The leakage taken off is the held power of the "
        f"state the event ends in (see Leakage) over the window.",
        "",
        f"A window counts only when Q is within {100 * RAIL_FRACTION:g} % of Vdd of its rail at both ends, "
        f"a quiet Q stays within the keep fraction of its rail throughout, and the energy, less leakage, "
        f"moves by at most {SETTLE_FJ:g} fJ over the last {LAST_NS:g} ns. Otherwise the check cannot run. "
        f"Every energy must come out within {100 * ENERGY_BOUND:g} % of the simulated value or "
        f"{ENERGY_FLOOR_FJ:g} fJ, whichever is larger. The energy decks use the timing decks' simulator "
        f"settings (reltol {decks.SETTINGS['reltol']}, abstol {decks.SETTINGS['abstol']} A, steps of at "
        f"most {decks.SETTINGS['tmax_ps']} ps, method {decks.SETTINGS['method']}, gmin "
        f"{decks.SETTINGS['gmin']}).",
        "",
    ]


def output_section(check):
    notes = check.notes
    lines = [
        "## Q energy related to CLK",
        "",
        f"The output deck runs four copies at a CLK slew of {notes.get('slew_ns', ENERGY_SLEW_NS):g} ns "
        f"with {notes.get('load_pf', OUTPUT_LOAD_PF):g} pF on every Q, a point of the index of Q's "
        f"rise_power and fall_power. CLK rises in slot 0, which stores 0 in copies up and quiet0 and 1 in "
        f"down and quiet1, and runs one more cycle (slots 1 to 3) so that no measured edge is among the "
        f"first after the operating point. In slot 4 D of up rises and D of down falls. CLK rises in "
        f"slot 5 and falls in slot 6, both measured: Q of up rises, Q of down falls, and the quiet copies "
        f"hold their Q. rise_power is the energy of up over both slots less the greater quiet rising and "
        f"the greater quiet falling edge and less C_load * Vdd^2 / 2, and fall_power is that of down less "
        f"the same three.",
        "",
    ]
    if not check.error:
        figures = notes["figures"]
        lines += [
            f"Here the greater quiet rising edge is {figures['quiet_fj']:.3f} fJ, the greater quiet falling "
            f"edge {figures['quiet_fall_fj']:.3f} fJ and C_load * Vdd^2 / 2 {figures['load_fj']:.3f} fJ.",
            "",
            *_windows(notes["events"], notes["energies"]),
            "",
            *_comparisons("Written figure", "fJ", check.comparisons),
            "",
            "Each planted error below would move the written figure by the error shown, and the bound "
            "catches it with the margin shown.",
            "",
            "| Written figure | Planted error | Error fJ | Bound fJ | Margin fJ |",
            "|---|---|---|---|---|",
        ]
        for comparison, key in zip(check.comparisons, ("rise_power", "fall_power")):
            for fault, (error, margin) in notes["margins"][key].items():
                lines.append(f"| {comparison.figure} | {fault} | {error:.3f} | {comparison.limit:.3f} | "
                             f"{margin:+.3f} |")
        lines.append("")
    return lines + _ending(check) + [""]


def input_section(check):
    notes = check.notes
    lines = [
        "## CLK and D energy",
        "",
        f"The input deck runs eight copies at a slew of {notes.get('slew_ns', ENERGY_SLEW_NS):g} ns (a point "
        f"of the CLK and D index) with {QUIET_LOAD_PF:g} pF on Q, and Q never moves in a measured window. "
        f"CLK rises in slot 0, which stores 0 in c0, h0, l0 and o0 and 1 in c1, h1, l1 and o1, and runs one "
        f"more cycle (slots 1 and 2). While CLK is high, D of h0 rises in slot 3 and falls in slot 4 and D "
        f"of h1 falls and rises, and D of o0 rises and D of o1 falls in slot 3 and stays. CLK falls in "
        f"slot 5: the CLK fall of c0 (D=0) and c1 (D=1), and in o0 and o1 the opening edge on which the "
        f"master takes the new D. While CLK is low, where the master latch follows D, l0 and l1 do what h0 "
        f"and h1 did, in slots 6 and 7. CLK rises in slot 8, the CLK rise of c0 and c1. Each written table "
        f"is compared with the greatest of its candidates, the edges of its pin and sense in every side "
        f"state that its when condition admits (all of them for a table without one); a D edge of the high "
        f"phase away from the stored level (h0 rising, h1 falling) also carries its opening edge less the "
        f"quiet CLK fall at the same stored level.",
        "",
    ]
    if not check.error:
        energies = notes["energies"]
        lines += [
            *_windows(notes["events"], energies),
            "",
            "| Written figure | Candidates fJ | Greatest |",
            "|---|---|---|",
        ]
        events = {event.name: event for event in notes["events"]}
        for figure, candidates, chosen in notes["picks"]:
            listed = ", ".join(f"{_side_label(events[name])}: {value:.3f}" for name, value in candidates.items())
            lines.append(f"| {figure} | {listed} | {_side_label(events[chosen])} |")
        lines += ["", *_comparisons("Written figure", "fJ", check.comparisons), ""]
    return lines + _ending(check) + [""]


def leakage_section(check):
    notes = check.notes
    when = state_when(LEAKAGE_STATE)
    lines = [
        "## Leakage",
        "",
        f"Each of the eight states is stored and held in a deck of its own at gmin {LEAKAGE_GMIN}. A clock "
        f"pulse stores Q, then CLK and D take the state's levels (ramps of {STORE_RAMP_NS:g} ns), and the "
        f"transient holds them for {LEAKAGE_HOLD_S * 1e3:g} ms with the gear method, reltol "
        f"{LEAKAGE_RELTOL}, abstol {LEAKAGE_ABSTOL} A and steps of up to {LEAKAGE_TMAX_S * 1e3:g} ms. The "
        f"supply current shortly after an edge carries tens of nA of settling and integration noise, and "
        f"some nodes between off transistors charge by leakage alone for milliseconds, so the power is read "
        f"at the end of the hold and must agree within {100 * LEAKAGE_SETTLE:g} % with its value at "
        f"{LEAKAGE_EARLY_S * 1e3:g} ms. The leakage is the supply power alone.",
        "",
        f"To show that the hold reaches its DC current, a second deck solves an operating point of every "
        f"state with each node set from the end of its hold, and the two must agree within "
        f"{100 * LEAKAGE_REFERENCE_BOUND:g} %. Only {when} is compared with the library, within "
        f"{100 * LEAKAGE_BOUND:g} % of the held power. The other states serve the energy windows and are "
        f"listed for reference.",
        "",
    ]
    if not check.error:
        held, operating, written = notes["held"], notes["operating"], notes["written"]
        inputs = max(abs(entry["clock_pw"]) + abs(entry["data_pw"]) for entry in held.values())
        lines += [
            f"The CLK and D sources carry at most {inputs:.2g} pW in any state, which is not counted.",
            "",
            "| State | Held 10 ms pW | Held 100 ms pW | Operating point pW | Written pW |",
            "|---|---|---|---|---|",
        ]
        for state, name in notes["states"]:
            value = f"{written[state]:.3f}" if written[state] is not None else "none"
            lines.append(f"| {state} | {held[name]['early_pw']:.4f} | {held[name]['supply_pw']:.4f} | "
                         f"{operating[name]['supply_pw']:.4f} | {value} |")
        lines += [
            "",
            "| Reference | Operating point pW | Held pW | Difference pW | Difference % | Bound pW | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            *_comparisons("Written figure", "pW", check.comparisons),
            "",
        ]
    return lines + _ending(check) + [""]


def side_deck_section(capacitance, energy):
    slew = capacitance.notes.get("slew_ns", energy.notes.get("slew_ns"))
    index = "the index of RESET_B's rise_power and fall_power"
    at = f"a slew of {slew} ns (the middle of {index})" if slew else f"the middle slew of {index}"
    return [
        "## dfrtp_4 RESET_B deck",
        "",
        f"RESET_B clears dfrtp_4 while it is low. One deck runs three copies of {SIDE_CELL} at {at} with "
        f"{QUIET_LOAD_PF:g} pF on Q. Each copy has its own supply and a source of its own on CLK, D and "
        f"RESET_B, and every ramp (slew over 0.6) starts {WINDOW_LEAD_NS:g} ns into a slot of {SLOT_NS:g} ns "
        f"and reaches its pin through 1 ohm. CLK rises in slot 0 with D low and RESET_B high, which stores 0, "
        f"and runs one more cycle (slots 1 to 3). In slot 4 D of clk0_d1 rises and CLK of clk1_d0 rises. "
        f"RESET_B falls in slot 5 and rises in slot 6 in every copy, so its edges come with Q at 0 and CLK "
        f"low with D at 0 (clk0_d0) or 1 (clk0_d1), or CLK high with D at 0 (clk1_d0). These are the states "
        f"in which a RESET_B edge moves neither Q nor the master. With Q at 1 the clear would move Q, and with "
        f"CLK high and D at 1 the master holds 0 against its input until CLK falls. A {REFERENCE_FF:g} fF "
        f"ideal capacitor beside the copies follows RESET_B's waveform from a source of its own. The deck "
        f"uses the timing decks' simulator settings.",
        "",
    ]


def side_capacitance_section(check):
    lines = [
        "## dfrtp_4 RESET_B capacitance",
        "",
        f"A copy's capacitance is the charge drawn from its own RESET_B source from {LEAD_NS:g} ns before the "
        f"ramp to {TAIL_NS:g} ns after it, over Vdd, and the known capacitor's is taken alike. The known "
        f"capacitor must come out within {100 * REFERENCE_BOUND:g} %, and the written rise_capacitance and "
        f"fall_capacitance within {100 * CAPACITANCE_BOUND:g} % of the greatest copy.",
        "",
    ]
    if not check.error:
        values = check.notes["values"]
        by_copy = {}
        for event in check.notes["events"]:
            by_copy.setdefault(event.copy, {})[event.edge] = values[event.name]
        lines += [
            "| Known capacitor | Value fF | Simulated fF | Difference fF | Difference % | Bound fF | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            "| Copy | Rise fF | Fall fF |",
            "|---|---|---|",
            *[f"| {copy} | {edges['rise']:.4f} | {edges['fall']:.4f} |" for copy, edges in by_copy.items()],
            "",
            *_comparisons("Written figure", "fF", check.comparisons),
            "",
        ]
    return lines + _ending(check) + [""]


def side_energy_section(check, leakage):
    held = leakage.notes.get("held") if not leakage.error else None
    if held:
        most = max(entry["supply_pw"] for entry in held.values())
        aside = (f"nor is leakage, of which a {SLOT_NS:g} ns window at the {most:.1f} pW held below "
                 f"holds {most * SLOT_NS * 1e-6:.5f} fJ")
    else:
        aside = "nor is leakage, some tens of pW, which a window holds as a few ten-thousandths of a fJ"
    lines = [
        "## dfrtp_4 RESET_B energy",
        "",
        f"The energy of an edge is Vdd times the charge drawn from the copy's own supply over its slot. The "
        f"charge of the input sources is not counted, {aside}. A window counts only when Q is within "
        f"{100 * RAIL_FRACTION:g} % of Vdd of 0 at both ends and within the keep fraction throughout, and the "
        f"energy moves by at most {SETTLE_FJ:g} fJ over the last {LAST_NS:g} ns. Otherwise the check cannot "
        f"run. Each written table is compared with the greatest of the edges of its sense in the states that "
        f"its when condition admits (all three for a table without one), within {100 * ENERGY_BOUND:g} % or "
        f"{ENERGY_FLOOR_FJ:g} fJ, whichever is larger.",
        "",
    ]
    if not check.error:
        windows = check.notes["windows"]
        lines += [
            "| Event | Copy | Energy fJ | Last ns fJ | Q at start, end V | Q lowest, highest V |",
            "|---|---|---|---|---|---|",
        ]
        for event in check.notes["events"]:
            window = windows[event.name]
            lines.append(f"| RESET_B {event.edge}, CLK={event.state[0]}, D={event.state[1]}, Q holds 0 | "
                         f"{event.copy} | {window['supply_fj']:.3f} | {window['last_fj']:.4f} | "
                         f"{window['q_start_v']:.4f}, {window['q_end_v']:.4f} | "
                         f"{window['q_low_v']:.4f}, {window['q_high_v']:.4f} |")
        copies = {event.name: event.copy for event in check.notes["events"]}
        lines += ["", "| Written figure | Candidates fJ | Greatest |", "|---|---|---|"]
        for figure, candidates, chosen in check.notes["picks"]:
            listed = ", ".join(f"{copies[name]}: {value:.3f}" for name, value in candidates.items())
            lines.append(f"| {figure} | {listed} | {copies[chosen]} |")
        lines += [
            "",
            *_comparisons("Written figure", "fJ", check.comparisons),
            "",
            "Each planted error below would move the written figure by the error shown, and the bound "
            "catches it with the margin shown.",
            "",
            *_margins("fJ", check.notes["margins"], {c.figure: c.limit for c in check.comparisons}),
            "",
        ]
    return lines + _ending(check) + [""]


def side_leakage_section(check):
    notes = check.notes
    whens = " and ".join(state_when(state) for state in SIDE_LEAKAGE_STATES)
    lines = [
        "## dfrtp_4 leakage",
        "",
        f"The states {whens} are each held in a deck of its own at gmin {LEAKAGE_GMIN} for "
        f"{LEAKAGE_HOLD_S * 1e3:g} ms, with the gear method, reltol {LEAKAGE_RELTOL} and abstol "
        f"{LEAKAGE_ABSTOL} A. A clock pulse with RESET_B high stores Q, then CLK, D and RESET_B take the "
        f"state's levels in slots 1 to 3 (ramps of {STORE_RAMP_NS:g} ns). In the first state RESET_B holds Q "
        f"and the master at 0 while CLK is high and D is 1. The power is read at the end of the hold and must "
        f"agree within {100 * LEAKAGE_SETTLE:g} % with its value at {LEAKAGE_EARLY_S * 1e3:g} ms and within "
        f"{100 * LEAKAGE_REFERENCE_BOUND:g} % with an operating point solved from the hold's last nodes. The "
        f"written leakage_power must come out within {100 * LEAKAGE_BOUND:g} % of the held power.",
        "",
    ]
    if not check.error:
        held, operating = notes["held"], notes["operating"]
        inputs = max(abs(entry["clock_pw"]) + abs(entry["data_pw"]) + sum(map(abs, entry["sides_pw"].values()))
                     for entry in held.values())
        lines += [
            f"The CLK, D and RESET_B sources carry at most {inputs:.2g} pW in either state, which is not counted.",
            "",
            "| State | Held 10 ms pW | Held 100 ms pW | Operating point pW |",
            "|---|---|---|---|",
            *[f"| {when} | {held[name]['early_pw']:.4f} | {held[name]['supply_pw']:.4f} | "
              f"{operating[name]['supply_pw']:.4f} |" for when, name in notes["states"]],
            "",
            "| Reference | Operating point pW | Held pW | Difference pW | Difference % | Bound pW | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            *_comparisons("Written figure", "pW", check.comparisons),
            "",
            "Each planted error below would move the written figure by the error shown, and the bound "
            "catches it with the margin shown.",
            "",
            *_margins("pW", [(f"leakage_power {when}", found) for when, found in notes["margins"].items()],
                      {c.figure: c.limit for c in check.comparisons}),
            "",
        ]
    return lines + _ending(check) + [""]


def _margins(unit, margins, limits):
    return [
        f"| Written figure | Planted error | Error {unit} | Bound {unit} | Margin {unit} |",
        "|---|---|---|---|---|",
        *[f"| {figure} | {fault} | {error:.3f} | {limits[figure]:.3f} | {margin:+.3f} |"
          for figure, found in margins for fault, (error, margin) in found.items()],
    ]


NOT_CHECKED = {
    CELL: (
        f"Each energy table is simulated at one point only: a slew of {ENERGY_SLEW_NS:g} ns, and for Q a "
        f"load of {OUTPUT_LOAD_PF:g} pF. The other slews and loads, and the interpolation between them, are "
        f"not checked, nor are the capacitances at other slews. Seven of the eight leakage states are listed "
        f"but not compared. The quiet CLK rise that Q's figures take off is simulated at the output deck's "
        f"load, while CLK's own rise_power comes from the input deck at {QUIET_LOAD_PF:g} pF, so the two "
        f"agree only as far as the load damps Q's glitch. The windows here are fixed at {SLOT_NS:g} ns, and "
        f"through the supply current's 1/t tail a window of another length moves an energy by a few "
        f"hundredths of a fJ, well inside the floor."
    ),
    SIDE_CELL: (
        "On dfrtp_4 only RESET_B's capacitance and energy at one slew and two leakage states are simulated "
        "here. CLK's, D's and Q's figures, the other ten leakage states and the other slews are not. RESET_B's "
        "rise and fall capacitance differ by a fraction of a percent, so the two swapped would pass. A state "
        "with RESET_B low and Q at 0 draws within a fraction of a percent of the same state with RESET_B "
        "high, so a when with RESET_B's sense reversed on such a state would pass as well. The energy check "
        "takes the greatest state, as the characterisation does. A library that took another state would be "
        "caught where the two differ by more than the bound, as the CLK level makes them (about 1 fJ), but "
        "not where only D's level differs."
    ),
}


def report(checks, command, variant, corner, library_path):
    by_name = {check.name: check for check in checks}
    cells = [kind.cell for kind in CHECKERS if any(name in by_name for name in kind.names)]
    lines = [
        f"# Second simulations of {' and '.join(cell.split('__')[-1] for cell in cells)}, {variant} netlist, "
        f"{corner}",
        "",
        f"Generated by `{command}`. Every check runs small decks of its own, not the product's templates, "
        f"on the {variant} netlist{'s' if len(cells) > 1 else ''} of {' and '.join(cells)} at {corner} and "
        f"compares the results with {library_path}. Every bound is a share of the value simulated here, or "
        f"of a reference's own value.",
        "",
        "| Check | Key | Result |",
        "|---|---|---|",
        *[f"| {TITLES[check.name]} | handchecks:{check.name} | {_verdict(check)} |" for check in checks],
        "",
    ]
    if CELL in cells:
        lines += [
            *capacitance_section(by_name["capacitance"]),
            *energy_section(),
            *output_section(by_name["energy_output"]),
            *input_section(by_name["energy_input"]),
            *leakage_section(by_name["leakage"]),
        ]
    if SIDE_CELL in cells:
        capacitance, energy, leakage = (by_name[name] for name in SideHandchecks.names)
        lines += [
            *side_deck_section(capacitance, energy),
            *side_capacitance_section(capacitance),
            *side_energy_section(energy, leakage),
            *side_leakage_section(leakage),
        ]
    lines += ["## Not checked", ""]
    for cell in cells:
        lines += [NOT_CHECKED[cell], ""]
    return "\n".join(lines)


CHECKERS = (Handchecks, SideHandchecks)


def check_cells(kinds, variant, corner, build, library, measurements, jobs):
    """Every check of the cells given, in their order. A cell whose library, measurement file or
    netlist does not fit fails each of its checks with that error."""
    made, failed = [], {}
    for kind in kinds:
        measurement = Path(measurements) / f"{kind.cell}.json" if measurements else None
        try:
            cell = kind(variant, corner, build, library, measurement)
            cell.same_netlist()
            made.append(cell)
        except HandcheckError as error:
            failed[kind.cell] = [Check(name, error=str(error)) for name in kind.names]
    found = {}
    for check in run_checks(made, jobs) if made else []:
        found[check.name] = check
    return [failed[kind.cell][kind.names.index(name)] if kind.cell in failed else found[name]
            for kind in kinds for name in kind.names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.handchecks")
    parser.add_argument("--variant", choices=measure.VARIANTS, default="extracted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", help="Liberty to check (default lib/VARIANT/CORNER/...)")
    parser.add_argument("--measurements",
                        help="folder of the library's measurement files (default lib/VARIANT/CORNER/measure)")
    parser.add_argument("--cell", action="append", choices=[kind.cell for kind in CHECKERS],
                        help="a cell to check, once for each (default every cell)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pending", help="a list of open rows; a miss listed there as handchecks:NAME "
                                          "is reported but does not fail")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    library = Path(args.library or LIBRARY.format(variant=args.variant, corner=args.corner))
    try:
        listed = set()
        if args.pending:
            listed = {key for key, _ in pending.read(args.pending) if key.startswith("handchecks:")}
        checks = check_cells([kind for kind in CHECKERS if not args.cell or kind.cell in args.cell],
                             args.variant, args.corner, args.build, library, args.measurements, args.jobs)
    except (HandcheckError, measure.MeasureError, decks.DeckError, netlist.NetlistError, FileNotFoundError,
            RuntimeError, pending.PendingError) as error:
        print(f"handchecks: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m stela.handchecks", *(argv if argv is not None else sys.argv[1:])])
    text = report(checks, command, args.variant, args.corner, library)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    for check in checks:
        print(f"{check.name}: {_verdict(check)}")
        for c in check.references + check.comparisons:
            print(f"  {c.figure}: {c.value:.4f} {c.unit} against {c.reference:.4f} {c.unit}, "
                  f"limit {c.limit:.4f} {c.unit}, {_result(c.ok)}")
        for miss in check.misses:
            print(f"  miss: {miss}")
        if check.error:
            print(f"  could not run: {check.error}")
    print(args.out)
    return verdict(checks, listed)


def verdict(checks, listed):
    """0 when every check passes or misses under a listed row, 1 otherwise.

    A listed row under which the check now passes fails too, so it gets removed. A check that
    could not run fails whether or not it is listed, because its row names a miss, not an error."""
    status = 0
    for check in checks:
        key = f"handchecks:{check.name}"
        if check.error:
            print(f"{key}: could not run", file=sys.stderr)
            status = 1
        elif not check.ok and key in listed:
            print(f"{key}: listed miss")
        elif not check.ok:
            status = 1
        elif key in listed:
            print(f"{key}: passes, so its row must be removed from the list", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Switching energy of a flip-flop: the edge schedules, the closing of each window, the quiet
choice and the internal_power tables (Stela architecture, Stimulus and measurement; the
definition in full is doc/energy.rst).

An output arc's rise_power or fall_power is the supply energy of the clock edge that switches
the output and of the clock's next falling edge (the closing edge, where the latch that took the
new level settles its feedback), less the clock pin's own rise_power and fall_power at the same
slew, less leakage over the windows, less C_load * Vdd^2 / 2 for the transition. An input pin's
rise_power and fall_power is the supply energy of its own edge with every output quiet, less
leakage. The data pin's tables are split by the clock level with a `when`, because the master
latch follows the data edge only with the clock low; with the clock high it flips when the clock
falls, and that opening edge's energy beyond a quiet falling edge is the data edge's too.
Where a quiet edge can still happen in several side states (the stored level), the table takes
the greatest of them, so that no side state's edge is counted short, and a toggling cycle, whose
output tables subtract the clock's figures, still sums to its whole measured energy.
"""

import math
import tomllib
from dataclasses import dataclass

from stela import deck as decks
from stela import search

SETTINGS = ("lead_ns", "base_ns", "extension_ns", "max_extensions", "rail_fraction", "settle_fj", "tmax_ps", "quiet")
CHOICES = {"greatest": max}


class EnergyError(Exception):
    pass


def load_settings(path=decks.SPEC):
    with open(path, "rb") as handle:
        table = tomllib.load(handle).get("energy")
    if table is None or set(table) != set(SETTINGS):
        raise EnergyError(f"{path} [energy] must give exactly {', '.join(SETTINGS)}: {table}")
    if table["quiet"] not in CHOICES:
        raise EnergyError(f"{path} [energy] quiet {table['quiet']!r} is not one of {sorted(CHOICES)}")
    for key in SETTINGS[:-1]:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise EnergyError(f"{path} [energy] {key} must be a positive number, not {value!r}")
    if not isinstance(table["max_extensions"], int):
        raise EnergyError(f"{path} [energy] max_extensions must be a count")
    return dict(table)


# Edge schedules of a flip-flop clocked on the rising edge with one data pin and one output.
# Each entry is (pin, level after the edge, label); a label names a measured event. The states
# follow the cell: CLK high closes the master, so a data edge in the high phase leaves the master
# as it was until the clock falls.
#
# The energy of an edge depends a little on what came before it, through nodes that no device
# drives for a while. So the first measured edge comes a whole clock cycle after the store (the
# first edges after the operating point find such nodes at their DC levels), a quiet clock edge is
# measured only after a half cycle in which nothing else moved and after a rising edge that left Q
# as it was, and the falling clock edge after Q toggled (the closing edge) is measured as part of
# the toggle.

QUIET = (
    ("clk", 1, None),                       # stores 0 whatever the operating point held
    ("clk", 0, None),
    ("clk", 1, None),
    ("clk", 0, "clock_fall q0"),
    ("clk", 1, "clock_rise q0"),
    ("dat", 1, "data_rise clk1 q0"),        # the master, closed, keeps 0 until the clock falls
    ("clk", 0, "opening_rise q0"),          # the master opens and takes the 1
    ("dat", 0, "data_fall clk0 q0"),
    ("dat", 1, "data_rise clk0 q0"),
    ("clk", 1, None),                       # Q rises
    ("dat", 0, None),
    ("clk", 0, "combined_fall q1"),         # closes Q's rise and opens the master onto D = 0
    ("dat", 1, None),
    ("clk", 1, None),
    ("clk", 0, "clock_fall q1"),
    ("clk", 1, "clock_rise q1"),
    ("dat", 0, "data_fall clk1 q1"),
    ("clk", 0, "opening_fall q1"),
    ("dat", 1, "data_rise clk0 q1"),
    ("dat", 0, "data_fall clk0 q1"),
    ("clk", 1, None),                       # Q falls
    ("dat", 1, None),
    ("dat", 0, "data_fall clk1 q0"),        # back to the master's level: nothing is left to do
    ("clk", 0, None),
    ("dat", 1, None),
    ("clk", 1, None),                       # Q rises
    ("dat", 0, None),
    ("dat", 1, "data_rise clk1 q1"),        # back to the master's level
)

TOGGLE = (
    ("clk", 1, None),                       # stores 0
    ("clk", 0, None),
    ("clk", 1, None),
    ("clk", 0, None),
    ("dat", 1, None),
    ("clk", 1, "output_rise"),
    ("clk", 0, "closing_rise"),
    ("dat", 0, None),
    ("clk", 1, "output_fall"),
    ("clk", 0, "closing_fall"),
)

# the table each label feeds, and the stored value after it
TABLES = {
    "clock_rise": ("clock", "rise_power"),
    "clock_fall": ("clock", "fall_power"),
    "data_rise": ("data", "rise_power"),
    "data_fall": ("data", "fall_power"),
    "output_rise": ("output", "rise_power"),
    "output_fall": ("output", "fall_power"),
    # the clock's falling edge that opens the master onto a data edge of the closed phase
    "opening_rise": ("data", "rise_power"),
    "opening_fall": ("data", "fall_power"),
    # the clock's falling edge after the output toggled
    "closing_rise": ("output", "rise_power"),
    "closing_fall": ("output", "fall_power"),
    # a falling edge that closes the output's rise and opens the master at once, which no table
    # takes: the report sets it against the closing and opening shares that the tables add
    "combined_fall": (None, None),
}


def walk(schedule):
    """The levels of CLK, D and Q after each edge, each label checked against them."""
    clk, dat = 0, 0
    master, q = dat, None               # CLK low: the master follows D; Q is unknown until stored
    toggled = None                      # Q's new level, from the rising edge that moved it to the next clock edge
    rises = 0
    states = []
    for pin, level, label in schedule:
        if pin not in ("clk", "dat"):
            raise EnergyError(f"unknown pin {pin!r}")
        if level == (clk if pin == "clk" else dat):
            raise EnergyError(f"{pin} edge to {level} from {level}")
        if pin == "clk":
            toggled = None
            clk = level
            if clk == 1:
                toggled = master if q is not None and master != q else None
                q = master
                rises += 1
            else:
                master = dat
        else:
            dat = level
            if clk == 0:
                master = dat
        before = states[-1] if states else None
        states.append({"clk": clk, "dat": dat, "q": q, "master": master, "toggled": toggled, "pin": pin,
                       "rises": rises})
        if label is not None:
            _check_label(label, pin, level, before, states[-1])
    return states


def _check_label(label, pin, level, before, after):
    """An event's label names its edge and the quiet state, or the output's move."""
    kind, *parts = label.split()
    if kind not in TABLES:
        raise EnergyError(f"unknown event {label!r}")
    if before is None or before["q"] is None or before["rises"] < 2:
        raise EnergyError(f"{label}: less than a whole clock cycle after the store")
    edge = "rise" if level == 1 else "fall"
    if kind.startswith("opening"):
        wanted = 1 if kind == "opening_rise" else 0
        if pin != "clk" or edge != "fall" or before["master"] == wanted or after["master"] != wanted:
            raise EnergyError(f"{label}: a {pin} {edge} edge with the master from {before['master']} to "
                              f"{after['master']}")
    elif kind == "combined_fall":
        if pin != "clk" or edge != "fall" or before["toggled"] != 1 or after["master"] != 0:
            raise EnergyError(f"{label}: not a falling edge that closes Q's rise and opens the master onto 0")
        return
    elif kind.startswith("closing"):
        wanted = 1 if kind == "closing_rise" else 0
        if pin != "clk" or edge != "fall" or before["toggled"] != wanted or after["master"] != before["master"]:
            raise EnergyError(f"{label}: a {pin} {edge} edge that does not follow Q's move to {wanted}")
        return
    elif kind.startswith("output"):
        wanted = 1 if kind == "output_rise" else 0
        if pin != "clk" or edge != "rise" or before["q"] == wanted or after["q"] != wanted:
            raise EnergyError(f"{label}: a {pin} {edge} edge with Q from {before['q']} to {after['q']}")
        return
    elif pin != ("clk" if kind.startswith("clock") else "dat") or not kind.endswith(edge):
        raise EnergyError(f"{label}: a {pin} {edge} edge")
    elif kind.startswith("clock") and after["master"] != before["master"]:
        raise EnergyError(f"{label}: the master moves")
    elif kind.startswith("clock") and (before["pin"] != "clk" or before["toggled"] is not None):
        raise EnergyError(f"{label}: not after a quiet half cycle")
    if after["q"] != before["q"]:
        raise EnergyError(f"{label}: Q moves")
    named = {part.rstrip("01"): int(part[-1]) for part in parts}
    if named.get("q") != after["q"] or named.get("clk", after["clk"]) != after["clk"]:
        raise EnergyError(f"{label}: the state is {after}")


def runs(slew_ns, loads_pf, settings):
    """The transients of one row: the quiet edges at the first load, then one toggle run a load.

    Times in ns. An edge's ramp starts at the start of its slot plus the lead; its window ends are
    base_ns after the ramp and then every extension_ns, and the last of them is the next slot's
    start, so that no other input moves inside a window."""
    ramp = slew_ns / 0.6
    lead, base, step = settings["lead_ns"], settings["base_ns"], settings["extension_ns"]
    count = settings["max_extensions"]
    slot = lead + ramp + base + (count + 1) * step
    result = []
    for number, (schedule, load, about) in enumerate(
            [(QUIET, loads_pf[0], "input edges with Q quiet")] +
            [(TOGGLE, load, "Q rising and falling") for load in loads_pf]):
        walk(schedule)
        clk, dat = [0.0, 0.0], [0.0, 0.0]
        levels = {"clk": 0, "dat": 0}
        events = []
        for position, (pin, level, label) in enumerate(schedule):
            start = position * slot
            ramp_start = start + lead
            wave = clk if pin == "clk" else dat
            wave += [_ns(ramp_start), levels[pin], _ns(ramp_start + ramp), level]
            levels[pin] = level
            if label is not None:
                ramp_end = ramp_start + ramp
                ends = [_ns(ramp_end + base + k * step) for k in range(count + 2)]
                events.append({"number": len(events), "position": position, "label": label,
                               "start_ns": _ns(start), "ends_ns": ends})
        # the run goes one lead past the last window end, which it must reach
        stop = len(schedule) * slot + lead
        result.append({
            "number": number, "about": about, "load_pf": load, "slot_ns": _ns(slot), "stop_ns": _ns(stop),
            "need": f"{_ns(len(schedule) * slot)}e-9",
            "clk": [value * (1e-9 if i % 2 == 0 else 1) for i, value in enumerate(clk)],
            "dat": [value * (1e-9 if i % 2 == 0 else 1) for i, value in enumerate(dat)],
            "events": events, "states": walk(schedule),
        })
    return result


def _ns(value):
    return float(f"{value:.9g}")


def render(common, side, slew_ns, loads_pf, settings):
    """The energy deck of one row of slews."""
    planned = runs(slew_ns, loads_pf, settings)
    vdd = common["vdd"]
    for run in planned:
        run["load_f"] = f"{run['load_pf']}e-12"
        run["clk"] = [value * vdd if i % 2 else value for i, value in enumerate(run["clk"])]
        run["dat"] = [value * vdd if i % 2 else value for i, value in enumerate(run["dat"])]
    text = decks.render_twice("ff_energy.sp.j2", runs=planned, side=side, energy_tmax_ps=settings["tmax_ps"], **common)
    return text, planned


@dataclass(frozen=True)
class Window:
    end: int
    end_ns: float
    supply_fj: float
    moved_fj: float


def close(ends_ns, supply_fj, q_v, rail_v, vdd, leakage_nw, settings):
    """The first window end at which Q is within rail_fraction of its rail and the energy, less
    leakage, moves by less than settle_fj up to the next end. Leakage in nW, so nW * ns is 1e-3 fJ."""
    count = settings["max_extensions"]
    if not (len(ends_ns) == len(supply_fj) == len(q_v) == count + 2):
        raise EnergyError(f"{len(ends_ns)} window ends, {len(supply_fj)} energies and {len(q_v)} levels, "
                          f"not {count + 2} each")
    for values, what in ((ends_ns, "end"), (supply_fj, "energy"), (q_v, "Q level")):
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise EnergyError(f"a window {what} is not a number: {values}")
    band = settings["rail_fraction"] * vdd
    for k in range(count + 1):
        step = ends_ns[k + 1] - ends_ns[k]
        moved = (supply_fj[k + 1] - supply_fj[k]) - leakage_nw * step * 1e-3
        if abs(q_v[k] - rail_v) <= band and abs(moved) < settings["settle_fj"]:
            return Window(k, ends_ns[k], supply_fj[k], moved)
    return None


def choose(candidates, rule):
    """The quiet figure of several side states (name to fJ) by the rule, and the spread."""
    if not candidates:
        raise EnergyError("no quiet candidates")
    values = list(candidates.values())
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise EnergyError(f"a quiet candidate is not a number: {candidates}")
    chosen = CHOICES[rule](values)
    name = next(name for name, value in candidates.items() if value == chosen)
    return name, chosen, max(values) - min(values)


def leakage_of(leakage, clock, data, output, state):
    """The DC leakage (nW) of the state after an event, from the leakage deck's records."""
    wanted = {clock: state["clk"], data: state["dat"], output: state["q"]}
    for entry in leakage:
        literals = {}
        for literal in entry["when"].split("&"):
            pin = literal.lstrip("!")
            literals[pin] = 0 if literal.startswith("!") else 1
        if all(literals.get(pin) == level for pin, level in wanted.items()):
            return entry["value"]
    raise EnergyError(f"no leakage state for {wanted}")


def row(lines, planned, vdd, leakage, pins, settings):
    """Every event's window and energy (fJ) of one row from its deck's lines."""
    clock, data, output = pins
    records = [r for r in search.parse_lines(lines) if r.kind == "WINDOW"]
    if not any(r.kind == "END" for r in search.parse_lines(lines)):
        raise EnergyError("the energy deck did not reach its end")
    found = {}
    for record in records:
        for key in ("run", "event", "end", "end_ns", "supply_fj", "q_v"):
            if not isinstance(record.fields.get(key), (int, float)):
                raise EnergyError(f"WINDOW line without a number for {key}: {record.fields}")
        key = (record["run"], record["event"], record["end"])
        if key in found:
            raise EnergyError(f"WINDOW {key} given twice")
        found[key] = record
    result = []
    for run in planned:
        events = {}
        for event in run["events"]:
            count = len(event["ends_ns"])
            picked = [found.get((run["number"], event["number"], k)) for k in range(count)]
            if any(record is None for record in picked):
                raise EnergyError(f"run {run['number']} event {event['label']}: window ends missing")
            for k, record in enumerate(picked):
                if abs(record["end_ns"] - event["ends_ns"][k]) > 1e-6:
                    raise EnergyError(f"run {run['number']} event {event['label']}: end {k} at "
                                      f"{record['end_ns']} ns, planned {event['ends_ns'][k]} ns")
            state = run["states"][event["position"]]
            rail = state["q"] * vdd
            leak = leakage_of(leakage, clock, data, output, state)
            window = close([r["end_ns"] for r in picked], [r["supply_fj"] for r in picked],
                           [r["q_v"] for r in picked], rail, vdd, leak, settings)
            if window is None:
                raise EnergyError(f"run {run['number']} event {event['label']} at load {run['load_pf']} pF: the "
                                  f"window did not settle within {settings['max_extensions']} extensions")
            span = window.end_ns - event["start_ns"]
            energy = window.supply_fj - leak * span * 1e-3
            events[event["label"]] = {"energy_fj": energy, "extensions": window.end, "window_ns": span}
        result.append(events)
    return result


def _deferred(label, quiet):
    """The share of a data edge in the clock's high phase that lands on the next falling clock
    edge: with the master closed at the stored level, an edge away from it leaves the master to
    flip when the clock opens it, the opening edge's energy beyond a quiet falling edge at the same
    stored level. (Beyond that level's quiet edge, not the clock's fall_power, so that a falling
    edge that both closes a toggle and opens the master onto a new D sums to what it draws.) An
    edge back to the stored level leaves nothing."""
    kind, _, stored = label.split()
    edge = kind.split("_")[1]
    if (edge == "rise") == (stored == "q1"):
        return 0.0
    opening, fall = f"opening_{edge} {stored}", f"clock_fall {stored}"
    for needed in (opening, fall):
        if needed not in quiet:
            raise EnergyError(f"{label}: no {needed} measured")
    return quiet[opening]["energy_fj"] - quiet[fall]["energy_fj"]


def tables(rows, loads_pf, vdd, rule):
    """Per row of slews: the chosen quiet figures, the candidates and the output tables (fJ).

    The data pin's tables are split by the clock level, which a `when` names: with the clock low
    the master follows the data edge; with it high the master flips at the next falling clock
    edge instead, and that share is added to the data edge (_deferred). Within a table, and for
    the clock pin, the rule picks among the stored levels."""
    clock = {"rise_power": [], "fall_power": []}
    data = {level: {"rise_power": [], "fall_power": []} for level in (0, 1)}
    output = {"rise_power": [], "fall_power": []}
    candidates, most = [], 0
    for events in rows:
        quiet = events[0]
        chosen, listed = {}, []
        groups = [("clock_rise", None, clock["rise_power"]), ("clock_fall", None, clock["fall_power"])]
        for level in (0, 1):
            groups += [("data_rise", level, data[level]["rise_power"]), ("data_fall", level, data[level]["fall_power"])]
        for kind, level, table in groups:
            named = {label: value["energy_fj"] for label, value in quiet.items()
                     if label.split()[0] == kind and (level is None or f"clk{level}" in label.split())}
            if level == 1:
                named = {label: value + _deferred(label, quiet) for label, value in named.items()}
            name, value, spread = choose(named, rule)
            table.append(value)
            chosen[kind, level] = value
            entry = {"event": kind if level is None else f"{kind} clk{level}", "chosen": name,
                     "spread_fj": spread, "candidates": named}
            if level == 1:
                entry["opening_share_fj"] = {label: _deferred(label, quiet) for label in named
                                             if _deferred(label, quiet)}
            listed.append(entry)
        if "combined_fall q1" in quiet:
            # what the tables add for that edge against what it drew: the quiet fall, the closing
            # share of Q's rise and the opening share of D's fall
            closing = events[1]["closing_rise"]["energy_fj"] - chosen["clock_fall", None]
            opening = _deferred("data_fall clk1 q1", quiet)
            listed.append({"event": "combined_fall", "drawn_fj": quiet["combined_fall q1"]["energy_fj"],
                           "tables_fj": chosen["clock_fall", None] + closing + opening})
        candidates.append(listed)
        rises, falls = [], []
        for load, toggles in zip(loads_pf, events[1:]):
            half = load * 1e-12 * vdd * vdd / 2 * 1e15
            edges = chosen["clock_rise", None] + chosen["clock_fall", None]
            rises.append(toggles["output_rise"]["energy_fj"] + toggles["closing_rise"]["energy_fj"] - edges - half)
            falls.append(toggles["output_fall"]["energy_fj"] + toggles["closing_fall"]["energy_fj"] - edges - half)
        output["rise_power"].append(rises)
        output["fall_power"].append(falls)
        most = max([most] + [event["extensions"] for run in events for event in run.values()])
    return {"clock": clock, "data": data, "output": output, "candidates": candidates, "most_extensions": most}

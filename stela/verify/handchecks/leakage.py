"""Leakage of stored states held for 100 ms, against an operating point."""

from stela.liberty.library import text_of
from stela.verify.handchecks.common import (LEAKAGE_BOUND, LEAKAGE_REFERENCE_BOUND, HandcheckError, _by, _comparisons,
                                            _ending, _fields, _margins, _numbers, _one, _records, _row, compare,
                                            state_when)
from stela.verify.handchecks.energy import RAIL_FRACTION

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

# One held state with RESET_B low and one with it high. They hold 28.4 and 16.3 pW, so the two
# swapped would be caught as well.
SIDE_LEAKAGE_STATES = ({"CLK": 1, "D": 1, "RESET_B": 0, "Q": 0}, {"CLK": 1, "D": 0, "RESET_B": 1, "Q": 1})


# Comparison

def compare_leakage(when, simulated_pw, written_pw):
    return compare(f"leakage_power {when}", simulated_pw, written_pw, LEAKAGE_BOUND, unit="pW")


# Library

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


# Deck output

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


# Report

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

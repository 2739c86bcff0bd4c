"""Internal energy and leakage against the kit's library, and leakage against signoff's simulation."""

import argparse
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path


from ..liberty.library import read_cell_library, number_rows, numbers, one, text_of
from ..measure.tables import interpolate
from ..spice.deck import DeckError, kit_liberty
from .kitconstraints import CELL, own_library, shown

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
CAPACITANCE_UNIT = (1.0, "pf")
POWER_TABLES = ("rise_power", "fall_power")
TRANSITION = "input_transition_time"
LOAD = "total_output_net_capacitance"
FLOOR_FJ = 1.0
BOUND_PCT = 10.0
SIGNOFF_GMIN = 1e-15

# The kit's power tables end at a load of 0.1620583 pF where its delay tables
# and ours end at 0.162058, so a kit point this close past one of our ends
# (as a share of our axis span) is taken at that end.
AXIS_SLACK = 1e-5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIGNOFF_TEXT = re.compile(
    rf"Liberty gives ({NUMBER}) pW; all sources in ngspice give ({NUMBER}) pW "
    rf"at the configured gmin and ({NUMBER}) pW at ({NUMBER})")
SIGNOFF_MEAN = "mean"
LITERAL = re.compile(r"!?[A-Za-z_]\w*")


class PowerError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    pin: str
    related_pin: str | None
    table: str
    transition: float
    load: float | None
    ours: float
    kit: float
    when: str | None = None

    @property
    def difference_fj(self):
        return 1000 * (self.ours - self.kit)

    @property
    def share_pct(self):
        if 1000 * abs(self.kit) < FLOOR_FJ:
            return None
        return 100 * (self.ours - self.kit) / abs(self.kit)

    @property
    def label(self):
        arc = f"{self.related_pin}-{self.pin}" if self.related_pin else self.pin
        return f"{arc} {self.table}" + (f" when {self.when}" if self.when else "")


@dataclass(frozen=True)
class Leakage:
    when: str
    ours: float
    kit: float


@dataclass(frozen=True)
class Check:
    when: str
    ours: float
    configured: float
    low_gmin: float

    @property
    def error_pct(self):
        return 100 * (self.ours - self.low_gmin) / self.low_gmin


# reading

_numbers = partial(number_rows, error=PowerError)
_single = partial(one, error=PowerError)


def read_cell(path, cell):
    """The one cell group and the library's power templates, with the units checked."""
    path = Path(path)
    library, found = read_cell_library(path, cell, PowerError)

    for key, expected in UNITS.items():
        unit = text_of(_single(library, key, path)).replace(" ", "")
        if unit != expected:
            raise PowerError(f"{path}: {key} {unit}, expected {expected}")
    capacitance = _single(library, "capacitive_load_unit", path)
    try:
        scale, name = capacitance
        capacitance = (float(scale), text_of(name).lower())
    except (TypeError, ValueError):
        raise PowerError(f"{path}: unreadable capacitive_load_unit {capacitance!r}") from None
    if capacitance != CAPACITANCE_UNIT:
        raise PowerError(f"{path}: capacitive_load_unit {capacitance}, expected {CAPACITANCE_UNIT}")

    templates = {}
    for group in library.get_groups("power_lut_template"):
        templates[text_of(group.args[0])] = tuple(
            text_of(group.get_attribute(f"variable_{axis}")) for axis in (1, 2, 3)
            if group.get_attribute(f"variable_{axis}") is not None)
    return {"path": path, "name": cell, "cell": found, "templates": templates}


def _grid(table, templates, where):
    """Transitions, loads (None for an input pin) and values by transition, then load."""
    if len(table.args) != 1:
        raise PowerError(f"{where}: table has {len(table.args)} template names")
    template = text_of(table.args[0])
    if template not in templates:
        raise PowerError(f"{where}: no power_lut_template {template}")
    variables = templates[template]
    if TRANSITION not in variables or len(set(variables)) != len(variables) \
            or not set(variables) <= {TRANSITION, LOAD}:
        raise PowerError(f"{where}: template {template} has variables {variables}")

    axes = []
    for position in range(1, len(variables) + 1):
        rows = _numbers(_single(table, f"index_{position}", where), f"{where} index_{position}")
        if len(rows) != 1:
            raise PowerError(f"{where}: index_{position} has {len(rows)} rows")
        axes.append(rows[0])
    values = _numbers(_single(table, "values", where), f"{where} values")
    shape = [len(row) for row in values]
    if len(axes) == 1:
        if shape != [len(axes[0])]:
            raise PowerError(f"{where}: values shape {shape} does not match {len(axes[0])} indices")
        return axes[0], None, values[0]
    if shape != [len(axes[1])] * len(axes[0]):
        raise PowerError(f"{where}: values shape {shape} does not match "
                         f"{len(axes[0])} x {len(axes[1])} indices")
    if variables[0] == LOAD:
        return axes[1], axes[0], [list(column) for column in zip(*values)]
    return axes[0], axes[1], values


def _power_tables(library):
    """Internal power tables by (pin, related pin or None, table), each a dict from its when
    condition as written (None without one) to the table."""
    found = {}
    for pin in library["cell"].get_groups("pin"):
        name = text_of(pin.args[0])
        for group in pin.get_groups("internal_power"):
            where = f"{library['path']} pin {name} internal_power"
            whens = [text_of(value).replace(" ", "") for value in group.get_attributes("when")]
            if len(whens) > 1:
                raise PowerError(f"{where}: {len(whens)} when attributes")
            when = whens[0] if whens else None
            if when is not None:
                state(when, where)
            related = [text_of(value) for value in group.get_attributes("related_pin")]
            if len(related) > 1:
                raise PowerError(f"{where}: {len(related)} related_pin attributes")
            for table in group.groups:
                if table.group_name not in POWER_TABLES:
                    raise PowerError(f"{where}: unexpected group {table.group_name}")
                key = (name, related[0] if related else None, table.group_name)
                if when in found.get(key, {}):
                    raise PowerError(f"{library['path']}: {_key_text(key)} given twice"
                                     + (f" when {when}" if when else ""))
                found.setdefault(key, {})[when] = table
    return found


def _key_text(key):
    pin, related, table = key
    return f"{related}-{pin} {table}" if related else f"{pin} {table}"


def _onto(axis, x):
    slack = AXIS_SLACK * abs(axis[-1] - axis[0])
    if axis[-1] < x <= axis[-1] + slack:
        return axis[-1]
    if axis[0] - slack <= x < axis[0]:
        return axis[0]
    return x


def _at(grid, transition, load, where):
    transitions, loads, values = grid

    # an input pin's table goes through the bilinear routine as two equal columns
    if loads is None:
        loads, values, load = (0.0, 1.0), [[value, value] for value in values], 0.0
    try:
        return interpolate(transitions, loads, values, _onto(transitions, transition), _onto(loads, load))
    except ValueError as error:
        raise PowerError(f"{where}: {error}") from None


def state(when, where):
    """A when condition as a set of literals, so that their order does not matter."""
    text = text_of(when).replace(" ", "")
    literals = text.split("&")
    if not all(LITERAL.fullmatch(literal) for literal in literals):
        raise PowerError(f"{where}: garbled when {text!r}")
    names = [literal.lstrip("!") for literal in literals]
    if len(set(names)) != len(names):
        raise PowerError(f"{where}: when {text!r} names a pin twice")
    return frozenset(literals)


def _value(group, key, where):
    found = numbers(_single(group, key, where), f"{where} {key}", PowerError)
    if len(found) != 1:
        raise PowerError(f"{where}: {key} has {len(found)} numbers")
    return found[0]


def _leakage(library):
    """Leakage in nW by state, with each state's when as written, and the cell's figure."""
    where = f"{library['path']} leakage_power"
    states = {}
    for group in library["cell"].get_groups("leakage_power"):
        when = text_of(_single(group, "when", where))
        key = state(when, where)
        if key in states:
            raise PowerError(f"{where}: state {when} given twice")
        states[key] = (when, _value(group, "value", f"{where} {when}"))
    if not states:
        raise PowerError(f"{where}: no leakage states")
    return states, _value(library["cell"], "cell_leakage_power", str(library["path"]))


# comparing

def energy_entries(ours, kit):
    """One entry per kit index point of every internal power table, in pJ."""
    own_tables = _power_tables(ours)
    kit_tables = _power_tables(kit)
    for key in kit_tables:
        if key not in own_tables:
            raise PowerError(f"{ours['path']}: no counterpart of the kit's {_key_text(key)}")
    for key in own_tables:
        if key not in kit_tables:
            raise PowerError(f"{kit['path']}: no counterpart of our {_key_text(key)}")
    if not kit_tables:
        raise PowerError(f"{kit['path']}: no internal power table")

    # The kit writes each table once without a when; where ours is split by a when (the data pin
    # by the clock level), each of our conditions is set against the kit's one table.
    for key, tables in kit_tables.items():
        if list(tables) != [None]:
            raise PowerError(f"{kit['path']}: {_key_text(key)} has a when condition, which this comparison does not take")
    result = []
    order = sorted(kit_tables, key=lambda key: (key[1] is None, key[0], POWER_TABLES.index(key[2])))
    for key in order:
        where = f"{kit['name']} {_key_text(key)}"
        kit_grid = _grid(kit_tables[key][None], kit["templates"], f"{kit['path']} {where}")
        for when, own_table in sorted(own_tables[key].items(), key=lambda item: item[0] or ""):
            own_grid = _grid(own_table, ours["templates"], f"{ours['path']} {where}")
            if (kit_grid[1] is None) != (own_grid[1] is None):
                raise PowerError(f"{where}: one library's table depends on the load and the other's does not")
            loads = kit_grid[1] or [None]
            for i, transition in enumerate(kit_grid[0]):
                for j, load in enumerate(loads):
                    kit_value = kit_grid[2][i] if load is None else kit_grid[2][i][j]
                    point = f"{where} at {transition:g} ns" + ("" if load is None else f", {load:g} pF")
                    result.append(Entry(*key, transition, load,
                                        _at(own_grid, transition, load, f"{ours['path']} {point}"), kit_value, when))
    return result


def leakage_rows(ours, kit):
    """Our leakage states in our order against the kit's, and the cell figures last."""
    own_states, own_cell = _leakage(ours)
    kit_states, kit_cell = _leakage(kit)
    for key, (when, _) in kit_states.items():
        if key not in own_states:
            raise PowerError(f"{ours['path']}: no leakage state {when} as in the kit")
    for key, (when, _) in own_states.items():
        if key not in kit_states:
            raise PowerError(f"{kit['path']}: no leakage state {when} as in ours")
    rows = [Leakage(when, value, kit_states[key][1]) for key, (when, value) in own_states.items()]
    return rows + [Leakage("cell_leakage_power", own_cell, kit_cell)]


def signoff_leakage(path, ours, corner, cell=CELL):
    """Signoff's leakage states of the cell, each with our figure and signoff's two in pW."""
    path = Path(path)
    if not path.is_file():
        raise PowerError(f"{path}: no such signoff report")
    try:
        items = json.loads(path.read_text())["checks"]["arcs"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise PowerError(f"{path}: no checks.arcs.items ({error})") from None
    own_states, _ = _leakage(ours)
    prefix = f"{cell}/{corner}/leakage/"

    found = {}
    for item in items:
        name = str(item.get("name", "")) if isinstance(item, dict) else ""
        if not name.startswith(prefix) or name == prefix + SIGNOFF_MEAN:
            continue
        when = name[len(prefix):]
        where = f"{path} {name}"
        key = state(when, where)
        match = SIGNOFF_TEXT.fullmatch(str(item.get("text", "")))
        if match is None:
            raise PowerError(f"{where}: unreadable text {item.get('text')!r}")
        liberty, configured, low_gmin, gmin = (float(part) for part in match.groups())
        if gmin != SIGNOFF_GMIN:
            raise PowerError(f"{where}: second figure at gmin {gmin:g}, expected {SIGNOFF_GMIN:g}")
        if low_gmin <= 0:
            raise PowerError(f"{where}: figure {low_gmin:g} pW at gmin {gmin:g}")
        if key not in own_states:
            raise PowerError(f"{where}: no such leakage state in {ours['path']}")
        if key in found:
            raise PowerError(f"{where}: state given twice")

        # signoff quotes our library to four digits, so a mismatch means another library
        own = 1000 * own_states[key][1]
        if not math.isclose(own, liberty, rel_tol=1e-3):
            raise PowerError(f"{where}: signoff read {liberty:g} pW from the library, "
                             f"{ours['path']} gives {own:.4g} pW")
        found[key] = Check(own_states[key][0], own, configured, low_gmin)
    if not found:
        raise PowerError(f"{path}: no leakage state of {cell} at {corner}")
    return list(found.values())


def judge(checks, bound=BOUND_PCT):
    """The states whose leakage is further than the bound from signoff's figure at gmin 1e-15."""
    return [check for check in checks if abs(check.error_pct) > bound]


# report

def _worst(values):
    return max(values, key=abs)


def summary(found):
    """Per table: label, entries, median and worst fJ, median and worst share, entries left out."""
    tables = {}
    for entry in found:
        tables.setdefault(entry.label, []).append(entry)
    rows = []
    for label, entries in tables.items():
        differences = [entry.difference_fj for entry in entries]
        shares = [entry.share_pct for entry in entries if entry.share_pct is not None]
        rows.append((label, len(entries), statistics.median(differences), _worst(differences),
                     statistics.median(shares) if shares else None, _worst(shares) if shares else None,
                     len(entries) - len(shares)))
    return rows


def _share(value):
    return "-" if value is None else f"{value:+.1f}"


def section(found, leakage, checks, ours_path, kit_path, signoff_path, cell=CELL):
    if not found:
        raise PowerError("no internal power entries to report")
    lines = [
        "## Energy and leakage against the kit",
        "",
        f"Each energy entry is one index point of a {cell} internal_power table in the kit's library "
        f"({shown(kit_path)}), at the kit's own input transition and, for Q, the kit's own load. Our table "
        f"of the same pin, related pin and name in {shown(ours_path)} is interpolated at that point, "
        "bilinearly for Q and linearly for the input pins. A kit point outside our table is an error, "
        f"except that a point past our end by less than {100 * AXIS_SLACK:g} % of our axis span is taken "
        "at the end, because the kit's power tables end a hair past the last load of its delay tables, "
        "where ours end.",
        "",
        "Neither library states an energy unit, so internal power is in the unit that Liberty derives "
        "from the voltage and capacitance units (1 V and 1 pF in both), which is 1 pJ. The tables give "
        "it in fJ. The difference is our value less the kit's, and the share divides it by the kit's "
        f"absolute value. Entries where the kit's value is smaller than {FLOOR_FJ:g} fJ in magnitude are "
        "left out of the share, because a ratio to a value near zero means nothing; the last column "
        "counts them. Worst is the entry furthest from zero, with its sign. Where our table is split by a "
        "when condition (the data pin, by the clock level) and the kit's is not, each of ours is set "
        "against the kit's one table. These errors are not judged.",
        "",
        "| Table | Entries | Median fJ | Worst fJ | Median share % | Worst share % | Left out of the share |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, count, median, worst, share_median, share_worst, left_out in summary(found):
        lines.append(f"| {label} | {count} | {median:+.2f} | {worst:+.2f} | {_share(share_median)} | "
                     f"{_share(share_worst)} | {left_out} |")

    lines += [
        "",
        "Leakage states are matched by their when condition as a set of literals, so CLK&!D&Q and "
        "!D&CLK&Q are the same state. Both libraries give leakage in nW, shown here in pW.",
        "",
        "| State | Ours pW | Kit pW | Ours / kit |",
        "|---|---|---|---|",
    ]
    lines += [f"| {row.when} | {1000 * row.ours:.2f} | {1000 * row.kit:.2f} | {row.ours / row.kit:.2f} |"
              for row in leakage]
    lines.append("")

    if checks is None:
        return lines + ["No signoff report was given, so our leakage states are not checked against "
                        "signoff's simulation here.", ""]
    misses = judge(checks)
    lines += [
        f"Signoff ({shown(signoff_path)}) simulates the leakage of the states below with every source "
        f"in ngspice, at its configured gmin and at gmin {SIGNOFF_GMIN:g}, where the current through "
        f"gmin is negligible. Each state must be within {BOUND_PCT:g} % of the figure "
        f"at {SIGNOFF_GMIN:g}.",
        "",
        f"| State | Ours pW | Signoff at its gmin pW | Signoff at {SIGNOFF_GMIN:g} pW | Error % | Within {BOUND_PCT:g} % |",
        "|---|---|---|---|---|---|",
    ]
    lines += [f"| {check.when} | {check.ours:.2f} | {check.configured:.2f} | {check.low_gmin:.2f} | "
              f"{check.error_pct:+.1f} | {'no' if check in misses else 'yes'} |" for check in checks]
    lines.append("")
    if misses:
        listed = ", ".join(f"{check.when} ({check.error_pct:+.1f} %)" for check in misses)
        lines.append(f"States outside the bound: {listed}.")
    else:
        lines.append(f"All {len(checks)} states are within the bound.")
    return lines + [""]


def report(corner, ours_path=None, kit_path=None, signoff_path=None, cell=CELL):
    ours_path = ours_path or own_library(corner)
    if kit_path is None:
        try:
            kit_path = kit_liberty(corner)
        except DeckError as error:
            raise PowerError(str(error)) from None
    ours = read_cell(ours_path, cell)
    kit = read_cell(kit_path, cell)
    checks = None if signoff_path is None else signoff_leakage(signoff_path, ours, corner, cell)
    return section(energy_entries(ours, kit), leakage_rows(ours, kit), checks,
                   ours_path, kit_path, signoff_path, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.report.kitpower",
                                     description="print the energy and leakage section of reports/kit_CORNER.md")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ours", help="our library (default lib/extracted/CORNER/stela_sky130_fd_sc_hd__CORNER.lib)")
    parser.add_argument("--kit", help="the kit's library (default the corner's shipped library under $PDK_ROOT)")
    parser.add_argument("--signoff", help="signoff's report.json, whose leakage states are checked against ours")
    args = parser.parse_args(argv)
    try:
        lines = report(args.corner, args.ours, args.kit, args.signoff)
    except PowerError as error:
        print(f"kitpower: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

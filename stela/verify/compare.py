"""Check a sample library against the full library at the sample's own index points."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from ..liberty.library import number_rows, text_of

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power", "power")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")

# tolerances, library units (time 1ns)
RELATIVE = 0.01
TIME_FLOOR = 0.0005
INDEX_MATCH = 1e-6

# The time floor is in ns, so time_unit is fixed. The other units only have
# to agree between the two files.
TIME_UNIT = "1ns"
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit")

# Groups that carry no characterised number
FUNCTIONAL = ("pg_pin", "ff", "latch", "ff_bank", "latch_bank", "statetable", "test_cell", "dynamic_current")


class CompareError(Exception):
    pass


class _Mismatch(Exception):
    pass


@dataclass
class Row:
    cell: str
    pin: str = "-"
    related_pin: str = "-"
    timing_type: str = "-"
    table: str = "-"
    when: str | None = None
    time: bool = False
    points: int = 0
    failed: int = 0
    difference: float = 0.0
    limit: float = 0.0
    full: float = 0.0
    error: str | None = None

    @property
    def ok(self):
        return self.error is None and self.failed == 0

    @property
    def verdict(self):
        if self.error is not None:
            return f"ERROR {self.error}"
        return "pass" if self.failed == 0 else f"FAIL ({self.failed} of {self.points} points)"

    def worst(self):
        if self.error is not None:
            return "-"
        if self.time:
            return f"{self.difference * 1e3:.3f} ps (limit {self.limit * 1e3:.3f} ps)"
        if self.full == 0:
            return f"{self.difference:.4g} (limit 0)"
        return f"{100 * self.difference / abs(self.full):.3f} % (limit {100 * RELATIVE:g} %)"

    def line(self):
        table = self.table if self.when is None else f"{self.table}[{self.when}]"
        return (f"{self.cell} {self.pin} {self.related_pin} {self.timing_type} {table} "
                f"{self.points} points worst {self.worst()} {self.verdict}")


# reading

def _load(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise CompareError(f"{path}: Liberty parse failed: {error}") from error
    if library.group_name != "library":
        raise CompareError(f"{path}: top group is {library.group_name}, not library")
    return library


def _name(group):
    if len(group.args) != 1:
        raise _Mismatch(f"{group.group_name} has {len(group.args)} names")
    return text_of(group.args[0])


def _single(group, key):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise _Mismatch(f"{key} given {len(values)} times in {group.group_name}")
    return values[0] if values else None


def _number(value, what):
    if isinstance(value, EscapedString):
        value = value.value
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise _Mismatch(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise _Mismatch(f"{what}: {value!r} is not finite")
    return number


def _numbers(strings, what):
    return number_rows(strings, what, _Mismatch)


def _units(library, path):
    units = {}
    for key in UNITS:
        values = library.get_attributes(key)
        if len(values) != 1:
            raise CompareError(f"{path}: expected one {key}, found {len(values)}")
        units[key] = text_of(values[0]).replace(" ", "").lower()
    if units["time_unit"] != TIME_UNIT.lower():
        raise CompareError(f"{path}: time_unit {units['time_unit']}, the limits are set for {TIME_UNIT}")
    return units


def _templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if len(group.args) == 1:
                found[text_of(group.args[0])] = group
    return found


def _grid(table, templates):
    """Axes and values of one table, with the index taken from the template when the table has none."""
    name = table.group_name
    template = templates.get(text_of(table.args[0])) if len(table.args) == 1 else None
    axes = []
    for number in (1, 2, 3):
        key = f"index_{number}"
        value = _single(table, key)
        if value is None and template is not None:
            value = _single(template, key)
        if value is None:
            break
        axis = _numbers(value, f"{name} {key}")
        if len(axis) != 1:
            raise _Mismatch(f"{name} {key} has {len(axis)} rows")
        axes.append(axis[0])
    if len(axes) == 3:
        raise _Mismatch(f"{name}: three-axis tables are not compared")
    if not axes and table.args and text_of(table.args[0]) != "scalar" and template is None:
        raise _Mismatch(f"{name}: no index and no template {text_of(table.args[0])}")

    values = _single(table, "values")
    if values is None:
        raise _Mismatch(f"{name}: no values")
    rows = _numbers(values, f"{name} values")
    shape = [len(row) for row in rows]
    if len(axes) == 2:
        expected = [len(axes[1])] * len(axes[0])
    else:
        expected = [len(axes[0]) if axes else 1]
    if shape != expected:
        raise _Mismatch(f"{name}: values shape {shape} does not match the index {[len(a) for a in axes]}")
    return axes, rows


# comparing

def _limit(full, time):
    limit = RELATIVE * abs(full)
    return max(limit, TIME_FLOOR) if time else limit


def _score(row, pairs):
    """Fill the row from (sample, full) value pairs and keep the point nearest its limit."""
    worst = -1.0
    for sample, full in pairs:
        difference = abs(sample - full)
        limit = _limit(full, row.time)
        if limit > 0:
            ratio = difference / limit
        else:
            ratio = 0.0 if difference == 0 else math.inf
        row.points += 1
        if difference > limit:
            row.failed += 1
        if ratio > worst:
            worst = ratio
            row.difference, row.limit, row.full = difference, limit, full
    return row


def _positions(sample_axis, full_axis, what):
    positions = []
    for value in sample_axis:
        matches = [j for j, other in enumerate(full_axis)
                   if abs(value - other) <= INDEX_MATCH * max(abs(value), abs(other))]
        if len(matches) != 1:
            raise _Mismatch(f"{what} point {value:g} is not in the full index "
                            f"({', '.join(f'{other:g}' for other in full_axis)})")
        positions.append(matches[0])
    return positions


def _table(row, sample, full, templates):
    sample_axes, sample_rows = _grid(sample, templates[0])
    full_axes, full_rows = _grid(full, templates[1])
    if len(sample_axes) != len(full_axes):
        raise _Mismatch(f"{len(sample_axes)} axes in the sample, {len(full_axes)} in the full library")
    positions = [_positions(mine, theirs, f"index_{number}")
                 for number, (mine, theirs) in enumerate(zip(sample_axes, full_axes), start=1)]

    pairs = []
    if len(positions) == 2:
        for i, fi in enumerate(positions[0]):
            for j, fj in enumerate(positions[1]):
                pairs.append((sample_rows[i][j], full_rows[fi][fj]))
    elif len(positions) == 1:
        pairs = [(sample_rows[0][i], full_rows[0][fi]) for i, fi in enumerate(positions[0])]
    else:
        pairs = [(sample_rows[0][0], full_rows[0][0])]
    return _score(row, pairs)


def _attempt(row, action):
    try:
        return action()
    except _Mismatch as error:
        row.error = str(error)
        return row


def _keyed(groups, key, what):
    found = {}
    for group in groups:
        name = key(group)
        if name in found:
            raise _Mismatch(f"{what} {name} given twice")
        found[name] = group
    return found


def _when(group):
    return _optional(group, "when")


def _optional(group, key):
    value = _single(group, key)
    return None if value is None else text_of(value)


def _timing_key(group):
    return _optional(group, "related_pin"), _optional(group, "timing_type"), _when(group)


def _power_key(group):
    return _optional(group, "related_pin"), "internal_power", _when(group)


def _tables(rows, base, sample, full, names, templates):
    """Every table of a timing or internal_power group against its counterpart."""
    kinds = [table.group_name for table in sample.groups]
    for table in sample.groups:
        row = Row(**base, table=table.group_name, time=table.group_name in TIME_TABLES)
        rows.append(row)
        if table.group_name not in names:
            row.error = "table kind not compared"
            continue
        if kinds.count(table.group_name) > 1:
            row.error = f"{table.group_name} given {kinds.count(table.group_name)} times in the sample"
            continue
        counterparts = full.get_groups(table.group_name)
        if len(counterparts) != 1:
            row.error = f"{len(counterparts)} {table.group_name} tables in the full library"
            continue
        _attempt(row, lambda: _table(row, table, counterparts[0], templates))


def _pin(rows, cell, pin, full, templates):
    name = _name(pin)

    for key in CAPACITANCES:
        mine = _single(pin, key)
        if mine is None:
            continue
        row = Row(cell, name, table=key)
        rows.append(row)
        theirs = _single(full, key)
        if theirs is None:
            row.error = f"no {key} in the full library"
            continue
        _attempt(row, lambda: _score(row, [(_number(mine, key), _number(theirs, key))]))

    sections = (("timing", _timing_key, TIME_TABLES), ("internal_power", _power_key, POWER_TABLES))
    for kind, key, names in sections:
        counterparts = _keyed(full.get_groups(kind), key, f"{name} {kind}")
        for group in pin.get_groups(kind):
            related, timing_type, when = key(group)
            base = {"cell": cell, "pin": name, "related_pin": related or "-",
                    "timing_type": timing_type or "-", "when": when}
            other = counterparts.get(key(group))
            if other is None:
                rows.append(Row(**base, error=f"no {kind} group with this key in the full library"))
                continue
            _tables(rows, base, group, other, names, templates)

    for group in pin.groups:
        if group.group_name not in ("timing", "internal_power"):
            rows.append(Row(cell, name, table=group.group_name, error="group not compared"))


def _cell(rows, name, sample, full, templates):
    if not any(pin.get_groups("timing") for pin in sample.get_groups("pin")):
        rows.append(Row(name, error="the sample cell has no timing group"))

    value = _single(sample, "cell_leakage_power")
    if value is not None:
        row = Row(name, table="cell_leakage_power")
        rows.append(row)
        other = _single(full, "cell_leakage_power")
        if other is None:
            row.error = "no cell_leakage_power in the full library"
        else:
            _attempt(row, lambda: _score(row, [(_number(value, row.table), _number(other, row.table))]))

    counterparts = _keyed(full.get_groups("leakage_power"), _when, f"{name} leakage_power when")
    for group in sample.get_groups("leakage_power"):
        row = Row(name, table="leakage_power", when=_when(group))
        rows.append(row)
        other = counterparts.get(row.when)
        if other is None:
            row.error = "no leakage_power with this when in the full library"
            continue
        _attempt(row, lambda: _score(row, [(_number(_single(group, "value"), "value"),
                                            _number(_single(other, "value"), "value"))]))

    pins = _keyed(full.get_groups("pin"), _name, f"{name} pin")
    for pin in sample.get_groups("pin"):
        other = pins.get(_name(pin))
        if other is None:
            rows.append(Row(name, _name(pin), error="pin not in the full library"))
            continue
        _pin(rows, name, pin, other, templates)

    for group in sample.groups:
        if group.group_name not in ("pin", "leakage_power", *FUNCTIONAL):
            rows.append(Row(name, table=group.group_name, error="group not compared"))


def compare(sample_path, full_path):
    """Rows for every value of the sample library, each against the full library at the same point."""
    sample = _load(sample_path)
    full = _load(full_path)
    sample_units = _units(sample, sample_path)
    full_units = _units(full, full_path)
    if sample_units != full_units:
        raise CompareError(f"{sample_path}: units {sample_units} differ from {full_path} {full_units}")
    templates = (_templates(sample), _templates(full))

    try:
        full_cells = _keyed(full.get_groups("cell"), _name, "cell")
    except _Mismatch as error:
        raise CompareError(f"{full_path}: {error}") from None
    cells = sample.get_groups("cell")
    if not cells:
        raise CompareError(f"{sample_path}: no cell group")

    rows = []
    for cell in cells:
        try:
            name = _name(cell)
        except _Mismatch as error:
            raise CompareError(f"{sample_path}: {error}") from None
        other = full_cells.get(name)
        if other is None:
            rows.append(Row(name, table="cell", error=f"cell not in {full_path}"))
            continue
        try:
            _cell(rows, name, cell, other, templates)
        except _Mismatch as error:
            rows.append(Row(name, error=str(error)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.compare",
                                     description="compare sample libraries with the full library")
    parser.add_argument("samples", nargs="+", metavar="SAMPLE.lib")
    parser.add_argument("--full", required=True, metavar="FULL.lib")
    args = parser.parse_args(argv)

    rows = []
    errors = 0
    for sample in args.samples:
        try:
            found = compare(sample, args.full)
        except CompareError as error:
            print(f"compare: ERROR {error}")
            errors += 1
            continue
        for row in found:
            print(row.line())
        rows += found

    compared = [row for row in rows if row.error is None]
    errors += len(rows) - len(compared)
    failed = sum(not row.ok for row in compared)
    summary = f"compare: {len(compared)} tables, {sum(row.points for row in compared)} points, {failed} out of tolerance"
    if errors:
        summary += f", {errors} not compared"
    print(summary)
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())

"""Setup and hold against the kit's tables, as a share of our CK-to-Q."""

import argparse
import statistics
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path


from .deck import DeckError, kit_liberty, pdk_root
from .kitreport import histogram
from .liberty import read_cell_library, number_rows, one, text_of
from .tables import interpolate

CELL = "sky130_fd_sc_hd__dfxtp_1"
OUTPUT = "Q"
CLOCK_TIMING_TYPE = "rising_edge"
TIME_UNIT = "1ns"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")

# CK-to-Q table that normalises each constraint table. Setup follows the D
# edge. A hold rise_constraint is D rising just after CLK while a 0 is
# captured, so the launched Q edge that the late D edge disturbs is Q falling.
CKQ_TABLES = {
    ("setup_rising", "rise_constraint"): "cell_rise",
    ("setup_rising", "fall_constraint"): "cell_fall",
    ("hold_rising", "rise_constraint"): "cell_fall",
    ("hold_rising", "fall_constraint"): "cell_rise",
}


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    clock: float
    data: float
    ours: float
    kit: float
    ckq_table: str
    ckq: float

    @property
    def error_pct(self):
        return 100 * (self.ours - self.kit) / self.ckq

    @property
    def label(self):
        return f"{self.cell} {self.related_pin}-{self.pin} {self.timing_type} {self.table}"


# reading

_numbers = partial(number_rows, error=ConstraintError)
_single = partial(one, error=ConstraintError)


def read_cell(path, cell):
    """The one cell group and the library's templates, with the time unit checked."""
    path = Path(path)
    library, found = read_cell_library(path, cell, ConstraintError)

    unit = text_of(_single(library, "time_unit", path)).replace(" ", "")
    if unit != TIME_UNIT:
        raise ConstraintError(f"{path}: time_unit {unit}, expected {TIME_UNIT}")
    templates = {}
    for group in library.get_groups("lu_table_template"):
        variables = tuple(text_of(group.get_attribute(f"variable_{axis}")) for axis in (1, 2)
                          if group.get_attribute(f"variable_{axis}") is not None)
        templates[text_of(group.args[0])] = variables
    return {"path": path, "cell": found, "templates": templates}


def _grid(table, templates, variables, where):
    if len(table.args) != 1:
        raise ConstraintError(f"{where}: table has {len(table.args)} template names")
    template = text_of(table.args[0])
    if template not in templates:
        raise ConstraintError(f"{where}: no lu_table_template {template}")
    if templates[template] != variables:
        raise ConstraintError(f"{where}: template {template} has variables {templates[template]}, expected {variables}")

    axes = []
    for key in ("index_1", "index_2"):
        rows = _numbers(_single(table, key, where), f"{where} {key}")
        if len(rows) != 1:
            raise ConstraintError(f"{where}: {key} has {len(rows)} rows")
        axes.append(rows[0])
    values = _numbers(_single(table, "values", where), f"{where} values")
    if [len(row) for row in values] != [len(axes[1])] * len(axes[0]):
        raise ConstraintError(f"{where}: values shape {[len(row) for row in values]} "
                              f"does not match {len(axes[0])} x {len(axes[1])} indices")
    return axes[0], axes[1], values


def _constraint_groups(library, timing_types):
    """Constraint tables by (pin, related pin, timing type, table)."""
    found = {}
    for pin in library["cell"].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            tables = [table for table in timing.groups if table.group_name in CONSTRAINT_TABLES]
            if not tables:
                continue
            where = f"{library['path']} pin {text_of(pin.args[0])}"
            timing_type = text_of(_single(timing, "timing_type", where))
            if timing_types is not None and timing_type not in timing_types:
                continue
            related = text_of(_single(timing, "related_pin", where))
            for table in tables:
                key = (text_of(pin.args[0]), related, timing_type, table.group_name)
                if key in found:
                    raise ConstraintError(f"{library['path']}: {' '.join(key)} given twice")
                found[key] = table
    return found


def _ckq_tables(library, related_pin):
    where = f"{library['path']} {related_pin}->{OUTPUT} {CLOCK_TIMING_TYPE}"
    groups = [
        timing
        for pin in library["cell"].get_groups("pin") if text_of(pin.args[0]) == OUTPUT
        for timing in pin.get_groups("timing")
        if [text_of(value) for value in timing.get_attributes("related_pin")] == [related_pin]
        and [text_of(value) for value in timing.get_attributes("timing_type")] == [CLOCK_TIMING_TYPE]
    ]
    if len(groups) != 1:
        raise ConstraintError(f"{where}: expected one timing group, found {len(groups)}")
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        found = groups[0].get_groups(name)
        if len(found) != 1:
            raise ConstraintError(f"{where}: expected one {name}, found {len(found)}")
        tables[name] = _grid(found[0], library["templates"], DELAY_VARIABLES, f"{where} {name}")
    return tables


def _at(grid, x1, x2, where):
    try:
        return interpolate(*grid, x1, x2)
    except ValueError as error:
        raise ConstraintError(f"{where}: {error}") from None


# comparing

def entries(ours_path, kit_path, cell=CELL):
    """One entry per kit index point of every setup and hold table."""
    ours = read_cell(ours_path, cell)
    kit = read_cell(kit_path, cell)
    timing_types = {timing_type for timing_type, _ in CKQ_TABLES}
    own_tables = _constraint_groups(ours, None)
    kit_tables = _constraint_groups(kit, timing_types)

    for key in own_tables:
        if key[2:] not in CKQ_TABLES:
            raise ConstraintError(f"{ours['path']}: no CK-to-Q edge for {' '.join(key)}")
    for key in kit_tables:
        if key not in own_tables:
            raise ConstraintError(f"{ours['path']}: no counterpart of the kit's {' '.join(key)}")
    for key in own_tables:
        if key not in kit_tables:
            raise ConstraintError(f"{kit['path']}: no counterpart of our {' '.join(key)}")
    if not kit_tables:
        raise ConstraintError(f"{kit['path']}: no setup or hold table in {cell}")

    order = list(CKQ_TABLES)
    result = []
    for key in sorted(kit_tables, key=lambda key: (key[0], key[1], order.index(key[2:]))):
        pin, related, timing_type, name = key
        where = f"{cell} {related}-{pin} {timing_type} {name}"
        kit_grid = _grid(kit_tables[key], kit["templates"], CONSTRAINT_VARIABLES, f"{kit['path']} {where}")
        own_grid = _grid(own_tables[key], ours["templates"], CONSTRAINT_VARIABLES, f"{ours['path']} {where}")
        ckq_name = CKQ_TABLES[(timing_type, name)]
        ckq_tables = _ckq_tables(ours, related)
        ckq_grid = ckq_tables[ckq_name]

        # our constraints were searched at the smallest load of cell_rise
        load = ckq_tables["cell_rise"][1][0]

        for i, clock in enumerate(kit_grid[0]):
            for j, data in enumerate(kit_grid[1]):
                point = f"{where} at {related} {clock:g} ns, {pin} {data:g} ns"
                ckq = _at(ckq_grid, clock, load, f"{ours['path']} {ckq_name} at {point}")
                if ckq <= 0:
                    raise ConstraintError(f"{ours['path']}: {ckq_name} {ckq:g} ns at {point}")
                result.append(Entry(cell, pin, related, timing_type, name, clock, data,
                                    _at(own_grid, clock, data, f"{ours['path']} {point}"),
                                    kit_grid[2][i][j], ckq_name, ckq))
    return result


# report

def summary(found):
    tables = {}
    for entry in found:
        tables.setdefault(entry.label, []).append(entry.error_pct)
    return [
        (label, len(errors), statistics.median(abs(error) for error in errors),
         max(abs(error) for error in errors), statistics.median(errors))
        for label, errors in tables.items()
    ]


def shown(path):
    path = Path(path).absolute()
    try:
        return "$PDK_ROOT/" + path.relative_to(pdk_root().absolute()).as_posix()
    except (DeckError, ValueError):
        pass
    try:
        return path.relative_to(Path.cwd()).as_posix()
    except ValueError:
        return path.as_posix()


def section(found, ours_path, kit_path):
    if not found:
        raise ConstraintError("no constraint entries to report")
    cell = found[0].cell
    lines = [
        "## Setup and hold against the kit, as a share of our CK-to-Q",
        "",
        f"Each entry is one index point of a {cell} setup or hold table in the kit's library "
        f"({shown(kit_path)}), at the kit's own CLK and D transitions. Our table of the same pin, related pin, "
        f"timing type and name in {shown(ours_path)} is interpolated bilinearly at that point, and the "
        "difference, ours less the kit's, is divided by our CK-to-Q from the same file. The CK-to-Q is "
        "interpolated at the point's CLK transition and at the smallest load of our cell_rise table, the "
        "load at which our constraints were searched. A kit point outside our table is an error, never an "
        "extrapolation. The error is 100 (ours - kit) / CK-to-Q in %, and the tables give its absolute "
        "value except in the signed column.",
        "",
        "A setup table takes the CK-to-Q table of the same edge as D. A hold rise_constraint is D rising "
        "just after CLK while a 0 is captured, so the Q edge that a late D edge disturbs is Q falling, and "
        "the hold tables take the opposite CK-to-Q table:",
        "",
        "| Timing type | Table | CK-to-Q |",
        "|---|---|---|",
    ]
    lines += [f"| {timing_type} | {name} | {ckq} |" for (timing_type, name), ckq in CKQ_TABLES.items()]
    lines += [
        "",
        "These errors are not judged. The median bounds of the Stela specification, Accuracy "
        "(10 % extracted, 25 % plain), are set for delays and slews.",
        "",
        "| Table | Entries | Median of \\|error\\| % | Worst \\|error\\| % | Median signed % |",
        "|---|---|---|---|---|",
    ]
    rows = summary(found)
    lines += [f"| {label} | {count} | {median:.1f} | {worst:.1f} | {signed:.1f} |"
              for label, count, median, worst, signed in rows]

    columns = {label: [] for label, *_ in rows}
    for entry in found:
        columns[entry.label].append(abs(entry.error_pct))
    counts = [histogram(errors) for errors in columns.values()]
    lines += ["", "| \\|Error\\| | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for position, (bin_label, _) in enumerate(counts[0]):
        lines.append(f"| {bin_label} | " + " | ".join(str(column[position][1]) for column in counts) + " |")
    return lines + [""]


def own_library(corner):
    return Path("lib") / "extracted" / corner / f"stela_sky130_fd_sc_hd__{corner}.lib"


def report(corner, ours_path=None, kit_path=None, cell=CELL):
    ours_path = ours_path or own_library(corner)
    if kit_path is None:
        try:
            kit_path = kit_liberty(corner)
        except DeckError as error:
            raise ConstraintError(str(error)) from None
    return section(entries(ours_path, kit_path, cell), ours_path, kit_path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.kitconstraints",
                                     description="print the setup and hold section of reports/kit_CORNER.md")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ours", help="our library (default lib/extracted/CORNER/stela_sky130_fd_sc_hd__CORNER.lib)")
    parser.add_argument("--kit", help="the kit's library (default the corner's shipped library under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        lines = report(args.corner, args.ours, args.kit)
    except ConstraintError as error:
        print(f"kitconstraints: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

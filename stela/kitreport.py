"""reports/kit_CORNER.md from signoff's comparison of our tables with the kit's."""

import argparse
import csv
import json
import statistics
import sys
from pathlib import Path

BINS = (2, 5, 10, 15, 25, 40)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ReportError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing (run signoff first)")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ReportError(f"{path} holds no entries")
    result = []
    for row in rows:
        if row.get("table") not in DELAY_TABLES:
            continue
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except (KeyError, ValueError):
            raise ReportError(f"{path}: unreadable row {row}") from None
        if kit == 0:
            raise ReportError(f"{path}: kit value of zero in {row}")
        result.append({**row, "error_pct": 100 * abs(own - kit) / abs(kit)})
    if not result:
        raise ReportError(f"{path} holds no delay or slew entries")
    return result


def constraint_rows(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("table", "").endswith("_constraint")]
    tables = {}
    for row in rows:
        key = (row["cell"], row["arc"], row["timing_type"], row["table"])
        tables.setdefault(key, []).append(float(row["own_ps"]) - float(row["kit_ps"]))
    return tables


def histogram(errors):
    counts = []
    low = 0
    for high in BINS:
        counts.append((f"{low} to {high} %", sum(low <= e < high for e in errors)))
        low = high
    counts.append((f"{low} % and more", sum(e >= low for e in errors)))
    return counts


def figure(report, name):
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    figures = json.loads(path.read_text()).get("figures", {})
    if name not in figures:
        raise ReportError(f"{path} has no figure {name}")
    return figures[name]


def section(title, rows, median, command):
    lines = [f"## {title}", "", f"Median error {median:.2f} % over {len(rows)} entries, from `{command}`.", ""]
    lines += ["| Table | Entries | Median % | Worst % |", "|---|---|---|---|"]
    tables = {}
    for row in rows:
        tables.setdefault((row["cell"], row["arc"], row["table"]), []).append(row["error_pct"])
    for (cell, arc, table), errors in sorted(tables.items()):
        lines.append(f"| {cell} {arc} {table} | {len(errors)} | {statistics.median(errors):.1f} | {max(errors):.1f} |")
    lines += ["", "| Error | " + " | ".join(f"{cell} {arc} {table}" for cell, arc, table in sorted(tables)) + " |",
              "|---|" + "---|" * len(tables)]
    columns = [histogram(tables[key]) for key in sorted(tables)]
    for position, (label, _) in enumerate(columns[0]):
        lines.append(f"| {label} | " + " | ".join(str(column[position][1]) for column in columns) + " |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.kitreport")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # imported here because the section takes its bins from this module
    from .kitconstraints import ConstraintError, report as constraint_report
    from .kitpower import PowerError, report as power_report

    try:
        parts = []
        for name, variant, bound in (("stela", "extracted", 10), ("stela_plain", "plain", 25)):
            folder = Path("build/signoff") / name
            rows = read_rows(folder / "models" / f"reference.{args.corner}.csv")
            median = figure(folder / "report.json", f"kit_median_error_{args.corner}_{variant}_pct")
            own = statistics.median(row["error_pct"] for row in rows)
            if abs(own - median) > 0.05:
                raise ReportError(f"{name}: median {own:.3f} % from the entries, signoff reports {median} %")
            title = f"{variant.capitalize()} netlists (bound {bound} %)"
            parts += section(title, rows, median, f"signoff run signoff/{name}.toml")
            constraints = constraint_rows(folder / "models" / f"reference.{args.corner}.csv")
            if constraints:
                parts += ["Constraints, our value less the kit's in ps, as signoff lists them (not judged):", "",
                          "| Table | Entries | Median ps | Least ps | Greatest ps |", "|---|---|---|---|---|"]
                for (cell, arc, kind, table), differences in sorted(constraints.items()):
                    parts.append(f"| {cell} {arc} {kind} {table} | {len(differences)} | "
                                 f"{statistics.median(differences):.1f} | {min(differences):.1f} | {max(differences):.1f} |")
                parts.append("")
        parts += constraint_report(args.corner)
        parts += power_report(args.corner, signoff_path=Path("build/signoff/stela/report.json"))
    except (ReportError, ConstraintError, PowerError) as error:
        print(f"kitreport: {error}", file=sys.stderr)
        return 1
    head = [
        f"# Delays, slews, constraints, energy and leakage against the kit, {args.corner}",
        "",
        "Generated by `python -m stela.kitreport` from the reference comparison of the two signoff runs "
        "(build/signoff/NAME/models/reference.CORNER.csv and report.json) and from our extracted library "
        "and the kit's shipped library of the same corner. Each delay and slew entry is the error of our "
        "table against the shipped table at the kit's own index point, as a share of the kit's value. "
        "The setup and hold section gives its errors at the kit's points as a share of our CK-to-Q "
        "instead, because shipped hold values near zero make plain ratios meaningless. The last section "
        "compares internal energy and leakage with the shipped library and checks our leakage states "
        "against the extracted signoff run's own simulation.",
        "",
    ]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(head + parts))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

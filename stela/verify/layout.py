"""Checks of the constraint decks' trial layout: the clock low phase before the measured edge, the
fast store pulse against one at the point's own slews, and a row's shared reference against each
point's own."""

import argparse
import sys
from pathlib import Path

from stela.measure import job as measure
from stela.measure import search
from stela.spice import deck as decks
from stela.spice import pool

CELL = "sky130_fd_sc_hd__dfxtp_1"
RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"

# low phases tried (ns); the longest is the reference, and the layout's must lie within the
# search's resolution of it
LOW_NS = (0.5, 1.0, 2.0, 3.0, 5.0, 8.0)
LOW_LIMIT_PS = 0.25
LOW_POINTS = (
    (CELL, "hold_rising", "fall", 1, 0, 6),
    (CELL, "hold_rising", "rise", 1, 0, 3),
    (CELL, "setup_rising", "rise", 0, 0, 0),
    (CELL, "setup_rising", "rise", 0, 6, 6),
    (RESET_CELL, "hold_rising", "rise", 1, 0, 3),
    (RESET_CELL, "recovery_rising", "rise", 0, 3, 0),
    (RESET_CELL, "removal_rising", "rise", 0, 0, 6),
)

# the two layouts compared at these index points, every state of the table
STORE_POINTS = ((CELL, "setup_rising", "rise", 6, 6), (CELL, "hold_rising", "fall", 0, 6))
STORE_LIMIT_PS = 0.5

# three points of a row, each with its own reference against the row's shared one
SHARED_ROWS = (
    (CELL, "setup_rising", "rise", 0, 3, (0, 3, 6)),
    (CELL, "hold_rising", "fall", 1, 0, (0, 3, 6)),
    (RESET_CELL, "hold_rising", "rise", 1, 0, (0, 3, 6)),
    (RESET_CELL, "recovery_rising", "rise", 0, 0, (0, 3, 6)),
)


class LayoutError(Exception):
    pass


def _arc(job, timing_type):
    return next(arc for arc in job.description["constraint"] if arc["timing_type"] == timing_type)


def _run(job, decks_, jobs):
    results = pool.run_decks(decks_, jobs=jobs, cache_dir=str(job.build / "cache"), work_dir=str(job.build / "run"))
    failed = [name for name, result in results.items() if result.status != "ok"]
    if failed:
        raise LayoutError(f"{len(failed)} deck(s) failed: {', '.join(failed)}: {results[failed[0]].reason}")
    return results


def _answers(job, results, deck_):
    outcomes = search.audit_all(results[deck_.name].lines, job.limits)
    return [outcome.value if outcome.ok else None for _, outcome in sorted(outcomes.items())]


def _references(results, deck_):
    return [record for record in search.parse_lines(results[deck_.name].lines) if record.kind == "REF"]


def low_phase(build, jobs):
    """The answer at each low phase, per point, with the layout's own low phase marked."""
    rows, planned = [], []
    jobs_ = {cell: measure.Job(cell, "extracted", build=build) for cell in (CELL, RESET_CELL)}
    chosen = jobs_[CELL].spec["layout"]["low_ns"]
    for cell, timing_type, edge, number, i, j in LOW_POINTS:
        job = jobs_[cell]
        arc = _arc(job, timing_type)
        point = (job.index["constraint"][i], job.index["data"][j])
        for low in sorted(set(LOW_NS) | {chosen}):
            job.spec["layout"]["low_ns"] = low
            name = job.name("layout", "low", timing_type, edge, f"state{number}", f"{i}{j}", f"{low:g}")
            planned.append(((cell, timing_type, edge, number, point), low, job,
                            job.search_deck(arc, edge, arc[edge][number], [point], name)))
        job.spec["layout"]["low_ns"] = chosen
    results = _run(jobs_[CELL], [deck_ for *_, deck_ in planned], jobs)
    found = {}
    for key, low, job, deck_ in planned:
        found.setdefault(key, {})[low] = _answers(job, results, deck_)[0]
    for key, answers in found.items():
        longest = answers[max(LOW_NS)]
        rows.append({"key": key, "answers": answers, "chosen": chosen,
                     "difference_ps": None if longest is None or answers[chosen] is None
                     else answers[chosen] - longest})
    return rows, results


def store_slews(build, jobs):
    """Each state's search with the fast store pulse and level set, and with both at the point's
    own slews; the written value is the larger over the states."""
    job = measure.Job(CELL, "extracted", build=build)
    planned = []
    for cell, timing_type, edge, i, j in STORE_POINTS:
        arc = _arc(job, timing_type)
        point = (job.index["constraint"][i], job.index["data"][j])
        for number, state in enumerate(arc[edge]):
            for own in (False, True):
                name = job.name("layout", "store", timing_type, edge, f"state{number}", f"{i}{j}", "own" if own else "fast")
                planned.append(((timing_type, edge, point), number, own,
                                job.search_deck(arc, edge, state, [point], name, own_store=own)))
    results = _run(job, [deck_ for *_, deck_ in planned], jobs)
    found = {}
    for key, number, own, deck_ in planned:
        found.setdefault(key, {}).setdefault(own, {})[number] = _answers(job, results, deck_)[0]
    rows = []
    for key, layouts in found.items():
        fast, own = written(layouts[False].values()), written(layouts[True].values())
        difference = None if fast is None or own is None else fast - own
        rows.append({"key": key, "states": layouts, "fast_ps": fast, "own_ps": own, "difference_ps": difference,
                     "held": difference is not None and abs(difference) <= STORE_LIMIT_PS})
    return rows, results


def written(values):
    """The written value over a table's states, the largest, or None where a state failed."""
    values = list(values)
    if not values:
        raise LayoutError("no states")
    return None if None in values else max(values)


def shared_reference(build, jobs):
    """The row's shared relaxed CK-to-Q against each point's own, at three points of each row."""
    jobs_ = {cell: measure.Job(cell, "extracted", build=build) for cell in (CELL, RESET_CELL)}
    planned = []
    for cell, timing_type, edge, number, i, columns in SHARED_ROWS:
        job = jobs_[cell]
        arc = _arc(job, timing_type)
        points = [(job.index["constraint"][i], job.index["data"][j]) for j in columns]
        state = arc[edge][number]
        tag = ("layout", timing_type, edge, f"state{number}", f"row{i}")
        shared = job.search_deck(arc, edge, state, points, job.name(*tag, "shared"), listed=[[400.0]] * len(points))
        own = job.search_deck(arc, edge, state, points, job.name(*tag, "own"), listed=[[400.0]] * len(points),
                              shared=False)
        planned.append(((cell, timing_type, edge, number), points, job, shared, own))
    results = _run(jobs_[CELL], [deck_ for *_, shared, own in planned for deck_ in (shared, own)], jobs)
    rows = []
    for key, points, job, shared, own in planned:
        for row in compare_references(points, _references(results, shared), _references(results, own),
                                      job.limits.relaxed_agree_ps):
            rows.append({"key": key, **row})
    return rows, results


def compare_references(points, shared_refs, own_refs, agree_ps):
    """Each point's own relaxed CK-to-Q against the row's shared one."""
    if len(shared_refs) != len(points) or len(own_refs) != len(points):
        raise LayoutError("a reference line is missing")
    if len({ref.fields.get("row") for ref in shared_refs}) != 1 or \
            len({ref.fields.get("row") for ref in own_refs}) != len(points):
        raise LayoutError("the shared deck does not share one row, or the other does")
    rows = []
    for point, mine, theirs in zip(points, own_refs, shared_refs):
        if mine["status"] != "ok" or theirs["status"] != "ok":
            raise LayoutError(f"CLK {point[0]} ns, D {point[1]} ns: a reference failed")
        difference = theirs["ckq_ps"] - mine["ckq_ps"]
        rows.append({"point": point, "shared_ps": theirs["ckq_ps"], "own_ps": mine["ckq_ps"],
                     "difference_ps": difference, "held": abs(difference) <= agree_ps})
    return rows


def _value(value, digits=3):
    return "failed" if value is None else f"{value:.{digits}f}"


def render(low_rows, store_rows, shared_rows, layout, command, cost):
    lines = [
        "# Trial layout of the constraint decks, tt",
        "",
        f"Generated by `{command}`.",
        "",
        "A constraint trial stores its value with a clock pulse and sets every other input to its level at the "
        "fastest index slew, and only the measured clock and data edges carry the point's slews "
        "(Stela architecture, Stimulus and measurement, trial layout). The clock is high for "
        f"{layout['pulse_ns']:g} ns, the inputs reach their levels {layout['gap_ns']:g} ns before it falls, the "
        f"measured clock edge starts {layout['low_ns']:g} ns after it has fallen, and the measured data edge starts "
        f"at least {layout['gap_ns']:g} ns after the level set. Three checks of that layout follow. Every search "
        f"here runs with the constraint decks' own settings ({decks.CONSTRAINT_SETTINGS['reltol']} reltol, "
        f"{decks.CONSTRAINT_SETTINGS['tmax_ps']:g} ps maximum step, {decks.CONSTRAINT_SETTINGS['method']}).",
        "",
        "## Clock low phase",
        "",
        "Nodes between stacked devices float while the clock is low and drift for nanoseconds, so the setup and "
        "hold depend on how long the clock was low before the measured edge. Each point below is searched with "
        f"low phases from {min(LOW_NS):g} to {max(LOW_NS):g} ns, and the difference is taken from the "
        f"{max(LOW_NS):g} ns answer. The layout's low phase must lie within the search's {LOW_LIMIT_PS:g} ps resolution "
        "of it at every point.",
        "",
        "| Cell | Table | State | CLK ns | D ns | " + " | ".join(f"{low:g} ns" for low in LOW_NS) + " | Chosen less longest ps |",
        "|---|---|---|---|---|" + "---|" * len(LOW_NS) + "---|",
    ]
    for row in low_rows:
        cell, timing_type, edge, number, point = row["key"]
        answers = " | ".join(_value(row["answers"].get(low), 2) for low in LOW_NS)
        lines.append(f"| {cell.split('__')[1]} | {timing_type} {edge} | {number} | {point[0]:g} | {point[1]:g} | "
                     f"{answers} | {_value(row['difference_ps'], 2)} |")
    worst = max((abs(row["difference_ps"]) for row in low_rows if row["difference_ps"] is not None), default=None)
    held = low_held(low_rows)
    lines += ["", f"With the chosen {layout['low_ns']:g} ns the largest difference is {_value(worst, 3)} ps: "
              f"{'held' if held else 'MISSED'}.", ""]

    lines += [
        "## Fast store against the point's own slews",
        "",
        "The same search with the store pulse and the level set at the point's own clock and data slews. The "
        f"written value is the larger over the table's states, and the two layouts must agree within "
        f"{STORE_LIMIT_PS:g} ps.",
        "",
        "| Table | CLK ns | D ns | Fast store ps | Own slews ps | Difference ps | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in store_rows:
        timing_type, edge, point = row["key"]
        lines.append(f"| {timing_type} {edge} | {point[0]:g} | {point[1]:g} | {_value(row['fast_ps'])} | "
                     f"{_value(row['own_ps'])} | {_value(row['difference_ps'])} | "
                     f"{'held' if row['held'] else 'MISSED'} |")
    lines += [
        "",
        "## Shared reference",
        "",
        "The relaxed CK-to-Q of a row's shared reference, run with the row's slowest data slew and clear of its "
        "slowest edge, against each point's own reference, run with its own data slew and its own relaxed offset. "
        "They must agree within the search's relaxed agreement, 0.25 ps. The offset column of each reference is in "
        "the deck logs; the shared one lies some nanoseconds out where the row's slowest edge is slow.",
        "",
        "| Cell | Table | State | CLK ns | D ns | Shared ps | Own ps | Difference ps | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in shared_rows:
        cell, timing_type, edge, number = row["key"]
        lines.append(f"| {cell.split('__')[1]} | {timing_type} {edge} | {number} | {row['point'][0]:g} | "
                     f"{row['point'][1]:g} | {row['shared_ps']:.3f} | {row['own_ps']:.3f} | "
                     f"{row['difference_ps']:+.3f} | {'held' if row['held'] else 'MISSED'} |")
    lines += ["", f"The checks ran {cost['transients']} transients ({cost['steps']} time steps) in {cost['decks']} "
              f"decks, {cost['core_seconds']:.0f} core-seconds.", ""]
    return "\n".join(lines)


def low_held(low_rows):
    return bool(low_rows) and all(row["difference_ps"] is not None and abs(row["difference_ps"]) <= LOW_LIMIT_PS
                                  for row in low_rows)


def verdict(low_rows, store_rows, shared_rows):
    return (low_held(low_rows) and bool(store_rows) and all(row["held"] for row in store_rows)
            and bool(shared_rows) and all(row["held"] for row in shared_rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.layout")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=decks.load_spec()["pool"]["jobs"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        layout = decks.load_spec()["layout"]
        low_rows, low_results = low_phase(args.build, args.jobs)
        store_rows, store_results = store_slews(args.build, args.jobs)
        shared_rows, shared_results = shared_reference(args.build, args.jobs)
    except (LayoutError, measure.MeasureError, decks.DeckError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 2
    every = {**low_results, **store_results, **shared_results}
    counted = [pool.cost(result.lines) for result in every.values()]
    cost = {"decks": len(every), "transients": sum(c["transients"] for c in counted),
            "steps": sum(c["steps"] for c in counted),
            "core_seconds": sum(result.seconds or 0.0 for result in every.values())}
    command = " ".join(["python -m stela.verify.layout", *(argv if argv is not None else sys.argv[1:])])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(low_rows, store_rows, shared_rows, layout, command, cost))
    print(args.out)
    return 0 if verdict(low_rows, store_rows, shared_rows) else 1


if __name__ == "__main__":
    sys.exit(main())

"""One written setup against a search of the same point closed to a finer bracket."""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

from stela.measure import constraints, search
from stela.measure import job as measure
from stela.measure import starts as starts_
from stela.spice import pool

TIMING_TYPE = "setup_rising"
EDGE = "rise"
ROW = 3
FINE_PS = 0.05


class FineError(Exception):
    pass


def compare(written_ps, fine_ps, resolution_ps):
    """The written value is the passing end of a wider bracket around the same boundary,
    so it lies at or above the fine passing end, by less than the wider bracket."""
    difference = written_ps - fine_ps
    return {"written_ps": written_ps, "fine_ps": fine_ps, "difference_ps": difference,
            "held": -1e-6 <= difference <= resolution_ps + 1e-6}


def run(job, measurement, jobs=1):
    arc = next((a for a in job.description["constraint"] if a["timing_type"] == TIMING_TYPE), None)
    written = next((a for a in measurement["arcs"] if a.get("timing_type") == TIMING_TYPE), None)
    if arc is None or written is None:
        raise FineError(f"{job.cell} has no {TIMING_TYPE} table")
    clock = job.index["constraint"][ROW]
    data = job.index["constraint"][0]
    if clock not in written["index_1"] or data not in written["index_2"]:
        raise FineError(f"CLK {clock} ns, D {data} ns is not an index point of the written table")
    value = written["tables"][f"{EDGE}_constraint"][written["index_1"].index(clock)][written["index_2"].index(data)]
    if value is None:
        raise FineError("the written table has no value there")

    # A row's reference run takes the row's slowest data slew and its largest fallback guess, which
    # in the coarse pass is the fixed first guess. We put the row's last index point ahead of ours
    # with that fallback, so the reference is the run the written value was searched against and
    # only the bracket width differs.
    last = written["index_2"][-1]
    if last == data:
        raise FineError(f"D {data} ns is the last index point, whose row needs another point")
    default = constraints.DEFAULT_PS[constraints.KINDS[constraints.kind_of(TIMING_TYPE)]]
    beside = written["tables"][f"{EDGE}_constraint"][written["index_1"].index(clock)][-1]
    starts = [starts_.Start(const=default if beside is None else round(beside * 1e3, 4), fall=default),
              starts_.Start(const=round(value * 1e3, 4), fall=default)]
    deck_ = job.search_deck(arc, EDGE, arc[EDGE][0], [(clock, last), (clock, data)],
                            job.name("fine", TIMING_TYPE, EDGE), starts=starts, resolution_ps=FINE_PS)
    result = pool.run_decks([deck_], jobs=jobs, cache_dir=str(job.build / "cache"),
                            work_dir=str(job.build / "run"))[deck_.name]
    if result.status != "ok":
        raise FineError(f"{deck_.name}: {result.reason}")
    limits = dataclasses.replace(job.limits, resolution_ps=FINE_PS)
    outcome = search.audit_all(result.lines, limits).get(1)
    if outcome is None:
        raise FineError(f"{deck_.name}: the log has no search of CLK {clock} ns, D {data} ns")
    if not outcome.ok:
        raise FineError(f"the fine search failed ({outcome.reason})")
    checked = compare(value * 1e3, outcome.value, job.limits.resolution_ps)
    checked.update({"timing_type": TIMING_TYPE, "table": f"{EDGE}_constraint", "clock_ns": clock, "data_ns": data,
                    "fine_resolution_ps": FINE_PS, "resolution_ps": job.limits.resolution_ps})
    return checked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.finesearch")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        job = measure.Job(args.cell, "extracted", args.corner, build=args.build)
        path = job.measure_path()
        if not path.is_file():
            raise FineError(f"{path} does not exist (characterise {args.cell} first)")
        checked = run(job, json.loads(path.read_text()))
    except (FineError, measure.MeasureError, ValueError) as error:
        print(f"finesearch: {error}", file=sys.stderr)
        return 2
    out = measure.write(checked, Path(args.build) / "extracted" / "proof" / args.corner / f"{args.cell}.fine.json")
    print(f"{out}: written {checked['written_ps']:.4f} ps, fine {checked['fine_ps']:.4f} ps, "
          f"{'held' if checked['held'] else 'MISSED'}")
    return 0 if checked["held"] else 1


if __name__ == "__main__":
    sys.exit(main())

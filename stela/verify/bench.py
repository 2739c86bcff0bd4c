"""Cost of one constraint table: dfxtp_1's setup_rising rise_constraint searched on the full grid from
an empty cache, and the two-trial proofs of the midpoints of its CLK 0.1225 ns row.

The measuring part runs against whichever stela is on the path, so that --previous can measure an
earlier commit's code the same way in the same session: it uses only what both have (the job,
its searches, the pool, and the proof's points and run_table), counts every transient and time
step from ngspice's own "No. of Data Rows" lines, and takes the core-seconds of the ngspice
processes, which run one at a time.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__dfxtp_1"
TABLE = ("D", "setup_rising", "rise", 0)
ROW = 3

_rows = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$")


class BenchError(Exception):
    pass


def count(run_dir):
    """Transients and time steps of every ngspice run under run_dir, from its stdout."""
    transients = steps = 0
    for path in sorted(Path(run_dir).glob("*/ngspice.out")):
        for line in path.read_text(errors="replace").splitlines():
            match = _rows.match(line.strip())
            if match:
                transients += 1
                steps += int(match.group(1))
    if not transients:
        raise BenchError(f"no transient counted under {run_dir}")
    return transients, steps


def _children_seconds():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _search(job, pool, search):
    """The table's searches in the stages its code has, one deck at a time."""
    def run(planned):
        results = pool.run_decks([deck for deck, _ in planned], jobs=1, cache_dir=str(job.build / "cache"),
                                 work_dir=str(job.build / "run"), progress=False)
        failed = [name for name, result in results.items() if result.status != "ok"]
        if failed:
            raise BenchError(f"{failed[0]}: {results[failed[0]].reason}")
        return results

    def ours(planned):
        return [(deck, where) for deck, where in planned if where[0][0] == TABLE]

    if hasattr(job.searches, "coarse_decks"):
        coarse = ours(job.searches.coarse_decks())
        results = run(coarse)
        fine = ours(job.searches.fine_decks(coarse, results))
        results.update(run(fine))
        planned = coarse + fine
    else:
        planned = ours(job.searches.decks())
        results = run(planned)
    values = {}
    for deck, where in planned:
        outcomes = search.audit_all(results[deck.name].lines, job.limits)
        for point, (_, i, j) in enumerate(where):
            if not outcomes[point].ok:
                raise BenchError(f"{deck.name} point {point}: {outcomes[point].reason}")
            values[(i, j)] = outcomes[point].value
    return planned, values


def worker(build, out):
    """Search the table and prove its row's midpoints with the stela on the path; write the figures."""
    from stela.measure import job as measure
    from stela.measure import search
    from stela.spice import pool
    from stela.verify import proof

    build = Path(build)
    job = measure.Job(CELL, "extracted", build=str(build))
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == TABLE[1])
    figures = {"stela": str(Path(measure.__file__).resolve().parents[2])}

    shutil.rmtree(build / "run", ignore_errors=True)
    start = _children_seconds()
    planned, values = _search(job, pool, search)
    seconds = _children_seconds() - start
    transients, steps = count(build / "run")
    index = job.index["constraint"]
    table = [[round(values[(i, j)] * 1e-3, 7) for j in range(len(index))] for i in range(len(index))]
    figures["search"] = {"points": len(values), "decks": len(planned), "transients": transients, "steps": steps,
                         "core_seconds": seconds}

    entry = {"kind": "constraint", "timing_type": TABLE[1], "index_1": index, "index_2": index,
             "tables": {"rise_constraint": table}, "states": {"rise_constraint_states": [table]}}
    points = [point for point in proof.points(index, index, table)
              if point.kind == proof.MID_DATA and point.clock == index[ROW]]
    reference = proof.reference_netlist(CELL, str(build))
    shutil.rmtree(build / "run", ignore_errors=True)
    start = _children_seconds()
    judged = proof.run_table(job, reference, arc, TABLE[2], entry, points, proof.load_rules(), 1, "bench")
    seconds = _children_seconds() - start
    transients, steps = count(build / "run")
    figures["proof"] = {"points": len(points), "proved": sum(result["proof"]["proved"] for result in judged),
                        "transients": transients, "steps": steps, "core_seconds": seconds}
    figures["table_ps"] = [[round(value * 1e3, 4) for value in row] for row in table]
    Path(out).write_text(json.dumps(figures, indent=1) + "\n")


def prepare(build, source="build"):
    """A bench folder with the characterised copy and signoff's netlist, and no cache."""
    build = Path(build)
    shutil.rmtree(build, ignore_errors=True)
    for relative in (f"extracted/netlists/{CELL}.spice", f"extracted/netlists/{CELL}.sha256", f"extracted/{CELL}.spice"):
        path = Path(source) / relative
        if not path.is_file():
            raise BenchError(f"{path} is missing (make netlists)")
        (build / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, build / relative)
    return build


def measure_tree(tree, build, out):
    """Run the worker with the stela of tree, from tree's root, where its cell description lies."""
    environment = dict(os.environ, PYTHONPATH=str(Path(tree).resolve()))
    command = [sys.executable, str(Path(__file__).resolve()), "--worker", str(Path(build).resolve()),
               str(Path(out).resolve())]
    run = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the bench of {tree} failed:\n{run.stderr[-2000:]}")
    figures = json.loads(Path(out).read_text())
    if Path(figures["stela"]) != Path(tree).resolve():
        raise BenchError(f"the bench of {tree} ran the stela of {figures['stela']}")
    return figures


def revision(tree="."):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tree, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=tree,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def checkout(rev, folder):
    folder = Path(folder)
    if folder.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(folder)], capture_output=True)
        shutil.rmtree(folder, ignore_errors=True)
    run = subprocess.run(["git", "worktree", "add", "--detach", str(folder), rev], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"git worktree add {rev}: {run.stderr.strip()}")
    return folder


def per_point(part):
    points = part["points"]
    return {"transients": part["transients"] / points, "steps": part["steps"] / points,
            "core_seconds": part["core_seconds"] / points}


def render(current, previous, command, commit, old_commit):
    lines = [
        "# Cost of a constraint table, tt",
        "",
        f"Generated by `{command}` at commit {commit}.",
        "",
        "dfxtp_1's setup_rising rise_constraint is searched on the full 7 by 7 grid of the extracted netlist from "
        "an empty cache, coarse pass included, and the midpoints of its CLK 0.1225 ns row are proved with two "
        "trials each on signoff's netlist. Every deck runs alone on one core. Transients and time steps are "
        "counted from ngspice's own output and are repeatable; core-seconds are the CPU time of the ngspice "
        "processes and are not. It is a benchmark, not a timed test.",
        "",
        "| Code | Part | Points | Decks | Transients a point | Time steps a point | Core-seconds a point |",
        "|---|---|---|---|---|---|---|",
    ]
    runs = [(f"{commit}", current)] + ([(f"{old_commit}", previous)] if previous else [])
    for name, figures in runs:
        for part in ("search", "proof"):
            each = per_point(figures[part])
            decks = figures[part].get("decks", "")
            lines.append(f"| {name} | {'searched' if part == 'search' else 'proved'} | {figures[part]['points']} | "
                         f"{decks} | {each['transients']:.2f} | {each['steps']:.0f} | {each['core_seconds']:.3f} |")
    lines.append("")
    proved = current["proof"]
    lines.append(f"{proved['proved']} of {proved['points']} midpoints held their proof with the current code.")
    if previous:
        lines.append("")
        for part, label in (("search", "searched"), ("proof", "proved")):
            ratio = per_point(current[part])["core_seconds"] / per_point(previous[part])["core_seconds"]
            lines.append(f"Core-seconds a {label} point: {ratio:.3f} of the earlier commit's "
                         f"(transients {per_point(current[part])['transients'] / per_point(previous[part])['transients']:.3f}, "
                         f"time steps {per_point(current[part])['steps'] / per_point(previous[part])['steps']:.3f}).")
        lines.append("")
        lines.append("Largest difference between the two codes' tables: "
                     f"{max(abs(a - b) for ra, rb in zip(current['table_ps'], previous['table_ps']) for a, b in zip(ra, rb)):.2f} ps.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.bench")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", help="the report")
    parser.add_argument("--previous", metavar="REV", help="also measure this commit's code, in a worktree")
    parser.add_argument("--worker", nargs=2, metavar=("BUILD", "OUT"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.worker:
        worker(*args.worker)
        return 0
    if not args.out:
        parser.error("--out is required")
    root = Path(__file__).resolve().parents[2]
    bench = Path(args.build) / "bench"
    try:
        commit = revision(root)
        current = measure_tree(root, prepare(bench / "current", args.build), bench / "current.json")
        previous = old_commit = None
        if args.previous:
            tree = checkout(args.previous, bench / "tree")
            old_commit = revision(tree)
            previous = measure_tree(tree, prepare(bench / "previous", args.build), bench / "previous.json")
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m stela.verify.bench", *(argv if argv is not None else sys.argv[1:])])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(render(current, previous, command, commit, old_commit))
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Simulator jitter of the setup criterion, and the settings that keep it small."""

import argparse
import sys
from pathlib import Path

import numpy as np

from stela.measure import job as measure
from stela.measure import search
from stela.spice import deck as decks
from stela.spice import pool

CELL = "sky130_fd_sc_hd__dfxtp_1"
ARC = ("setup_rising", "rise", 0)
PAIRS = (("fast", 0.01, 0.01), ("slow", 1.5, 1.5))

# tried loosest first, so the first setting that holds the limit at every pair is the cheapest
TMAX_PS = (5, 1, 0.25)
RELTOL = ("1e-3", "1e-4", "1e-5")
METHODS = ("trap", "gear")

STEP_PS = 0.05
HALF_STEPS = 30
LIMIT_PS = 0.05

# A setting is chosen only with half the limit to spare, because two pairs sample the
# grid at two points and the jitter comes from isolated steps whose size varies from
# point to point.
CHOSEN_BELOW_PS = LIMIT_PS / 2
FIT_ORDER = 3
LEAST_TRIALS = 2 * FIT_ORDER + 3


class JitterError(Exception):
    pass


def settings_grid():
    return [{"tmax_ps": tmax, "reltol": reltol, "method": method}
            for tmax in TMAX_PS for reltol in RELTOL for method in METHODS]


def label(settings):
    return f"reltol {settings['reltol']}, tmax {settings['tmax_ps']} ps, {settings['method']}"


def sweep_offsets(centre):
    return [round(centre + STEP_PS * k, 4) for k in range(-HALF_STEPS, HALF_STEPS + 1)]


def analyse(lines, fraction):
    """Jitter of one sweep across the pushout point, from the deck's TRIAL and REF lines.

    The CK-to-Q curve is fitted with a cubic, and the largest residual is turned into
    an offset through the slope at the least passing offset. A sweep whose verdicts
    mix (a pass below a fail) adds the width of the mixed band.
    """
    records = search.parse_lines(lines)
    refs = [r for r in records if r.kind == "REF"]
    trials = [r for r in records if r.kind == "TRIAL"]
    if len(refs) != 1 or refs[0]["status"] != "ok":
        raise JitterError("the sweep has no good reference run")
    if any(r["phase"] != "listed" for r in trials):
        raise JitterError("a sweep holds listed trials only")
    if len(trials) < LEAST_TRIALS:
        raise JitterError(f"{len(trials)} trials, at least {LEAST_TRIALS} are needed for the fit")
    reference = refs[0]["ckq_ps"]

    offsets = np.array([r["offset_ps"] for r in trials])
    ckq = np.array([r["ckq_ps"] for r in trials])
    if np.any(np.isnan(ckq)):
        missing = offsets[np.isnan(ckq)]
        raise JitterError(f"no CK-to-Q at offset {missing[0]:g} ps, so the sweep reaches below capture")
    if np.any(np.diff(offsets) <= 0):
        raise JitterError("sweep offsets do not increase")

    # verdicts recomputed from the reference and f, not read from the deck
    limit = (1 + fraction) * reference
    passing = ckq <= limit
    if passing.all() or not passing.any():
        raise JitterError(f"the sweep from {offsets[0]:g} to {offsets[-1]:g} ps does not cross the pushout point")
    least_pass = offsets[passing].min()
    greatest_fail = offsets[~passing].max()
    band = max(0.0, greatest_fail - least_pass)

    centre = offsets.mean()
    fit = np.polyfit(offsets - centre, ckq, FIT_ORDER)
    residual = ckq - np.polyval(fit, offsets - centre)
    slope = np.polyval(np.polyder(fit), least_pass - centre)
    if slope >= 0:
        raise JitterError(f"CK-to-Q grows with offset at the pushout point (slope {slope:g})")
    jitter = float(np.abs(residual).max() / -slope) + band
    return {
        "trials": len(trials),
        "reference_ps": reference,
        "reference_check_ps": refs[0]["check_ps"],
        "pushout_ps": float(least_pass),
        "slope": float(slope),
        "residual_ps": float(np.abs(residual).max()),
        "band_ps": float(band),
        "jitter_ps": jitter,
    }


def quiet(results, settings):
    """Jitter at most half the limit at every pair, with no run aborted or run again."""
    rows = [results[(label(settings), name)] for name, _, _ in PAIRS]
    return all("aborted" not in row and not row.get("retries") and row["jitter_ps"] <= CHOSEN_BELOW_PS
               for row in rows)


def choose(results, screened, grid=None):
    """The first setting of the grid that is quiet and ran every CK-to-Q row without an abort, else None."""
    for settings in grid or settings_grid():
        if quiet(results, settings):
            aborted, _ = screened[label(settings)]
            if aborted == 0:
                return settings
    return None


def _job(build):
    job = measure.Job(CELL, "extracted", build=build)
    timing_type, edge, number = ARC
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == timing_type)
    return job, arc, edge, arc[edge][number]


def _run(job, built, jobs):
    return pool.run_decks(built, jobs=jobs, cache_dir=str(job.build / "cache"), work_dir=str(job.build / "run"))


def study(build="build", jobs=2):
    job, arc, edge, state = _job(build)
    fraction = job.spec["criterion"]["pushout_fraction"]
    grid = settings_grid()

    # searches, to centre each sweep
    searches = {}
    for number, settings in enumerate(grid):
        for name, clock, data in PAIRS:
            deck_name = job.name("jitter", "search", name, str(number))
            searches[(label(settings), name)] = job.search_deck(arc, edge, state, [(clock, data)], deck_name,
                                                                settings=settings)
    found = _run(job, list(searches.values()), jobs)
    centres, results = {}, {}
    for key, deck_ in searches.items():
        if found[deck_.name].status != "ok":
            results[key] = {"aborted": f"search: {found[deck_.name].reason}"}
            continue
        outcome = search.audit_all(found[deck_.name].lines, job.limits)[0]
        if not outcome.ok:
            raise JitterError(f"{key}: the search failed ({outcome.reason})")
        centres[key] = outcome.value

    # sweeps across the pushout point
    sweeps = {}
    for number, settings in enumerate(grid):
        for name, clock, data in PAIRS:
            key = (label(settings), name)
            if key not in centres:
                continue
            deck_name = job.name("jitter", "sweep", name, str(number))
            sweeps[key] = job.search_deck(arc, edge, state, [(clock, data)], deck_name,
                                          listed=[sweep_offsets(centres[key])], settings=settings)
    swept = _run(job, list(sweeps.values()), jobs)
    for key, deck_ in sweeps.items():
        if swept[deck_.name].status != "ok":
            results[key] = {"aborted": f"sweep: {swept[deck_.name].reason}"}
        else:
            results[key] = analyse(swept[deck_.name].lines, fraction)
            results[key]["retries"] = pool.retries({"search": found[searches[key].name], "sweep": swept[deck_.name]})

    # CK-to-Q rows under each quiet setting in turn, until one runs them all
    delay_arc = job.description["delay"][0]
    screened = {}
    for number, settings in enumerate(grid):
        if not quiet(results, settings):
            continue
        rows = job.delay_decks(delay_arc, settings=settings, tag=f"jitter{number}")
        ran = _run(job, rows, jobs)
        troubled = [name for name, result in ran.items()
                    if result.status != "ok" or pool.retries({name: result})]
        screened[label(settings)] = (len(troubled), len(rows))
        if screened[label(settings)][0] == 0:
            break
    return grid, results, screened, fraction


def render(grid, results, screened, fraction, command):
    chosen = choose(results, screened, grid)
    lines = [
        "# Simulator jitter of the setup criterion, tt",
        "",
        f"Generated by `{command}`.",
        "",
        f"dfxtp_1 (extracted) setup_rising rise_constraint is searched at each setting and pair of slews, and "
        f"then CK-to-Q is swept against the data-to-clock offset in {STEP_PS} ps steps, {HALF_STEPS} steps either "
        f"side of the search's answer, with Q loaded by the search load. Each trial is judged again from its CK-to-Q "
        f"and the reference run with f = {fraction}. The jitter of a sweep is the largest residual of a cubic fit of "
        f"CK-to-Q, divided by the slope of the curve at the least passing offset, plus the width of any band in which "
        f"a pass lies below a fail. The limit is {LIMIT_PS} ps (Stela architecture, Constraint search). The reference "
        f"column gives CK-to-Q at the relaxed offset and at twice it, which the search requires to agree within "
        f"0.25 ps.",
        "",
        f"Settings are listed loosest first. A setting is quiet when its jitter is at most {CHOSEN_BELOW_PS} ps at "
        f"both pairs and no run aborted. Half the limit is kept in hand because two pairs sample the grid at two "
        f"points only, and the jitter comes from isolated steps in CK-to-Q whose size changes from point to point. "
        f"Each quiet setting in turn then runs the seven CK-to-Q rows of the delay tables (seven loads each), and "
        f"the first under which no transient aborts is chosen. A deck runs an aborted transient once more with the "
        f"gear method and half the step, and a setting that needed such a retry in any of its runs is not quiet "
        f"here. The retries column counts them.",
        "",
        "| Settings | Pair | Pushout offset ps | Slope | Residual ps | Mixed band ps | Jitter ps | Reference ps | Retries |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    pairs = {name: (clock, data) for name, clock, data in PAIRS}
    for settings in grid:
        for name in pairs:
            row = results[(label(settings), name)]
            clock, data = pairs[name]
            if "aborted" in row:
                lines.append(f"| {label(settings)} | CLK {clock} ns, D {data} ns | {row['aborted'][:90]} | | | | | | |")
                continue
            lines.append(
                f"| {label(settings)} | CLK {clock} ns, D {data} ns | {row['pushout_ps']:.3f} | {row['slope']:.3f} | "
                f"{row['residual_ps']:.4f} | {row['band_ps']:.2f} | {row['jitter_ps']:.4f} | "
                f"{row['reference_ps']:.3f} / {row['reference_check_ps']:.3f} | {row['retries']} |")
    lines += ["", "| Quiet setting | CK-to-Q rows aborted or retried |", "|---|---|"]
    lines += [f"| {name} | {aborted} of {count} |" for name, (aborted, count) in screened.items()]
    if not screened:
        lines.append("| none | - |")
    lines.append("")
    if chosen is None:
        worst = {}
        for (settings, _), row in results.items():
            worst[settings] = max(worst.get(settings, 0.0), row.get("jitter_ps", float("inf")))
        best = min(worst, key=worst.get)
        lines.append(f"No setting reaches {CHOSEN_BELOW_PS} ps at both pairs. The least worst jitter over the pairs, "
                     f"{worst[best]:.4f} ps, was seen with {best}.")
    else:
        worst = max(results[(label(chosen), name)]["jitter_ps"] for name in pairs)
        lines.append(f"Chosen: {label(chosen)}, with a worst jitter of {worst:.4f} ps over the two pairs. "
                     f"Every timing deck now runs with it.")
    lines.append("")
    return "\n".join(lines), chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.jitter")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=decks.load_spec()["pool"]["jobs"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        grid, results, screened, fraction = study(args.build, args.jobs)
    except (JitterError, measure.MeasureError, decks.DeckError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python -m stela.verify.jitter", *(argv if argv is not None else sys.argv[1:])])
    text, chosen = render(grid, results, screened, fraction, command)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(args.out)
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())

"""Simulator settings of the constraint decks, chosen by their cost in time steps."""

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

# corner slew pairs of the constraint grid, clock then data (ns)
PAIRS = ((0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5))

TMAX_PS = (1, 2, 3, 5, 10)
RELTOL = ("1e-3", "1e-4", "1e-5", "1e-6")
METHODS = ("trap", "gear")
FINEST = {"tmax_ps": 0.25, "reltol": "1e-6", "method": "trap"}

STEP_PS = 0.05
HALF_STEPS = 30
LIMIT_PS = 0.05
OFFSET_LIMIT_PS = 0.125

FIT_ORDER = 3
LEAST_TRIALS = 2 * FIT_ORDER + 3

# echoed offsets carry six significant digits
ECHO_PS = 1e-3


class JitterError(Exception):
    pass


def settings_grid():
    return [{"tmax_ps": tmax, "reltol": reltol, "method": method}
            for tmax in TMAX_PS for reltol in RELTOL for method in METHODS]


def label(settings):
    return f"{settings['tmax_ps']:g} ps, reltol {settings['reltol']}, {settings['method']}"


def pair_label(pair):
    return f"CLK {pair[0]:g} D {pair[1]:g}"


def sweep_offsets(centre):
    """Offsets either side of the search's answer. They lie on a fixed 0.05 ps grid, so that the
    pushout offsets of two settings at one pair differ by whole steps."""
    base = round(centre / STEP_PS)
    return [round(STEP_PS * (base + k), 4) for k in range(-HALF_STEPS, HALF_STEPS + 1)]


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


# one setting at one pair

def centre_of(result, limits):
    """The search's answer (ps) and None, or None and the reason there is none. A garbled log
    raises ValueError."""
    if result.status != "ok":
        return None, f"search failed: {result.reason}"
    outcomes = search.audit_all(result.lines, limits)
    pool.cost(result.lines)
    if list(outcomes) != [0]:
        raise ValueError(f"the search log holds points {list(outcomes)}, not one")
    if not outcomes[0].ok:
        return None, f"search failed: {outcomes[0].reason}"
    return outcomes[0].value, None


def sweep_row(result, offsets, fraction):
    """Pushout offset, jitter and time steps of one sweep, or the reason it gives no jitter.

    A log that is garbled, that counts no time steps or that lacks a listed trial raises
    ValueError, because it says nothing about the setting.
    """
    if result.status != "ok":
        return {"failed": f"sweep failed: {result.reason}"}
    steps = pool.cost(result.lines)["steps"]
    records = search.parse_lines(result.lines)
    echoed = [record["offset_ps"] for record in records if record.kind == "TRIAL"]
    if len(echoed) != len(offsets):
        raise ValueError(f"the sweep log holds {len(echoed)} trials, {len(offsets)} were listed")
    if any(abs(a - b) > ECHO_PS for a, b in zip(echoed, offsets)):
        raise ValueError("the sweep log's trials are not at the listed offsets")
    if sum(record.kind == "REF" for record in records) != 1:
        raise ValueError("the sweep log holds no single REF line")
    try:
        row = analyse(result.lines, fraction)
    except JitterError as error:
        return {"failed": str(error), "steps": steps}
    row["steps"] = steps
    return row


# choice

def _row(results, settings, pair):
    key = (label(settings), pair)
    if key not in results:
        raise JitterError(f"no result for {label(settings)} at {pair_label(pair)}")
    return results[key]


def finest_offsets(results, pairs=PAIRS):
    """The finest setting's pushout offset at each pair (ps), without which nothing is compared."""
    found = {}
    for pair in pairs:
        row = _row(results, FINEST, pair)
        if "failed" in row:
            raise JitterError(f"the finest setting gives no offset at {pair_label(pair)}: {row['failed']}")
        found[pair] = row["pushout_ps"]
    return found


def differences(results, settings, pairs=PAIRS):
    """Pushout offset less the finest setting's at each pair that gave one (ps)."""
    finest = finest_offsets(results, pairs)
    rows = {pair: _row(results, settings, pair) for pair in pairs}
    return {pair: row["pushout_ps"] - finest[pair] for pair, row in rows.items() if "failed" not in row}


def assess(results, grid, pairs=PAIRS):
    """Worst jitter, worst offset difference, total steps and eligibility of each setting."""
    summary = {}
    for settings in grid:
        rows = [_row(results, settings, pair) for pair in pairs]
        offsets = differences(results, settings, pairs)
        good = [row for row in rows if "failed" not in row]
        counts = {
            "failed": sum("failed" in row for row in rows),
            "retried": sum(bool(row.get("retries")) for row in rows),
            "jitter": sum(row["jitter_ps"] >= LIMIT_PS for row in good),
            "offset": sum(abs(value) > OFFSET_LIMIT_PS + search.SLACK_PS for value in offsets.values()),
        }
        steps = [row.get("steps") for row in rows]
        summary[label(settings)] = {
            "jitter_ps": max((row["jitter_ps"] for row in good), default=None),
            "difference_ps": max(offsets.values(), key=abs, default=None),
            "steps": None if None in steps else sum(steps),
            "eligible": not any(counts.values()),
            "why_not": ", ".join(f"{name} ({count} of {len(pairs)})" for name, count in counts.items() if count),
        }
    return summary


def same(first, second):
    return (float(first["tmax_ps"]) == float(second["tmax_ps"]) and float(first["reltol"]) == float(second["reltol"])
            and first["method"] == second["method"])


def choose(summary, grid):
    """The eligible setting with the fewest time steps, the first in the grid on a tie, else None."""
    eligible = [settings for settings in grid if summary[label(settings)]["eligible"]]
    return min(eligible, key=lambda settings: summary[label(settings)]["steps"], default=None)


# runs

def _job(build):
    job = measure.Job(CELL, "extracted", build=build)
    timing_type, edge, number = ARC
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == timing_type)
    return job, arc, edge, arc[edge][number]


def _run(job, built, jobs):
    return pool.run_decks(built, jobs=jobs, cache_dir=str(job.build / "cache"), work_dir=str(job.build / "run"))


def _deck_name(job, stage, settings, pair):
    return job.name("jitter", stage, f"{settings['tmax_ps']:g}ps", settings["reltol"], settings["method"],
                    f"clk{pair[0]:g}", f"d{pair[1]:g}")


def _result(results, deck_):
    if deck_.name not in results:
        raise JitterError(f"{deck_.name}: the pool returned no log")
    return results[deck_.name]


def study(build="build", jobs=2, grid=None, pairs=PAIRS):
    """Search and sweep every setting of the grid and the finest one at every pair. Returns the
    grid, the pairs, a row per (setting label, pair) and the pushout fraction."""
    grid = settings_grid() if grid is None else grid
    if any(label(settings) == label(FINEST) for settings in grid):
        raise JitterError("the finest setting is the reference, not a candidate")
    job, arc, edge, state = _job(build)
    fraction = job.spec["criterion"]["pushout_fraction"]
    every = [FINEST, *grid]

    # searches, to centre each sweep
    searches = {(label(settings), pair): job.search_deck(arc, edge, state, [pair],
                                                         _deck_name(job, "search", settings, pair),
                                                         settings=settings)
                for settings in every for pair in pairs}
    found = _run(job, list(searches.values()), jobs)
    centres, results = {}, {}
    for key, deck_ in searches.items():
        searched = _result(found, deck_)
        centre, reason = centre_of(searched, job.limits)
        if reason is None:
            centres[key] = centre
        else:
            results[key] = {"failed": reason, "retries": pool.retries({"search": searched})}

    # sweeps across the pushout point
    sweeps, listed = {}, {}
    for settings in every:
        for pair in pairs:
            key = (label(settings), pair)
            if key not in centres:
                continue
            listed[key] = sweep_offsets(centres[key])
            sweeps[key] = job.search_deck(arc, edge, state, [pair], _deck_name(job, "sweep", settings, pair),
                                          listed=[listed[key]], settings=settings)
    swept = _run(job, list(sweeps.values()), jobs)
    for key, deck_ in sweeps.items():
        result = _result(swept, deck_)
        results[key] = sweep_row(result, listed[key], fraction)
        results[key]["retries"] = pool.retries({"search": found[searches[key].name], "sweep": result})

    # the reference must give an offset at every pair
    finest_offsets(results, pairs)
    return grid, pairs, results, fraction


# report

def _values(grid, key):
    values = list(dict.fromkeys(settings[key] for settings in grid))
    if key != "method":
        values.sort(key=float, reverse=key == "reltol")
    text = [format(value, "g") if key == "tmax_ps" else value for value in values]
    return ", ".join(text[:-1]) + " and " + text[-1] if len(text) > 1 else text[0]


def _number(value, form):
    return "-" if value is None else format(value, form)


def render(grid, pairs, results, fraction, command):
    summary = assess(results, grid, pairs)
    chosen = choose(summary, grid)
    finest = finest_offsets(results, pairs)
    retried = sum(_row(results, FINEST, pair).get("retries", 0) for pair in pairs)
    many = len({settings["method"] for settings in grid}) > 1
    lines = [
        "# Simulator settings of the constraint decks, tt",
        "",
        f"We choose the settings of the constraint decks ([simulator.constraint] in stela/spec.toml) by their "
        f"cost in time steps from a grid of {len(grid)}: maximum steps of {_values(grid, 'tmax_ps')} ps, reltol "
        f"{_values(grid, 'reltol')} and the {_values(grid, 'method')} method{'s' if many else ''}. At each setting, dfxtp_1's "
        f"setup_rising rise_constraint (extracted netlist, state 0) is searched at the corner slew pairs of the "
        f"constraint grid, and CK-to-Q is then swept across the pushout point in {STEP_PS} ps steps. The setting "
        f"with the fewest time steps whose jitter is under {LIMIT_PS} ps and whose pushout offset lies within "
        f"{OFFSET_LIMIT_PS} ps of the finest setting's ({label(FINEST)}) at every pair is chosen.",
        "",
        "## Method",
        "",
        f"A sweep holds {2 * HALF_STEPS + 1} trials on a fixed {STEP_PS} ps grid, centred on the grid point "
        f"nearest the search's answer, with Q loaded by the search load, so the sweeps of every setting at a "
        f"pair share their offsets. Each trial is judged again from its CK-to-Q and the sweep's reference run "
        f"with f = {fraction}, and the pushout offset is the least passing offset. The jitter is the largest "
        f"residual of a cubic fit of CK-to-Q against offset, divided by the slope at the pushout offset, plus "
        f"the width of any band in which a pass lies below a fail. The {LIMIT_PS} ps limit is that of the Stela "
        f"architecture (Constraint search).",
        "",
        f"The cost of a setting is the number of time points of every transient in its {len(pairs)} sweep decks (the "
        "reference runs and every trial, with any retried transient counted again), as each deck echoes them. "
        "The search decks are not counted, because their trial count depends on where the search starts. "
        "A setting whose search or sweep failed at any pair, or that retried a transient there, is not eligible. "
        "The finest setting serves as the reference and is not a candidate.",
        "",
        "## Sweeps",
        "",
        "| Settings (maximum step, reltol, method) | Pair (ns) | Pushout offset ps | Difference ps | Jitter ps | Steps |",
        "|---|---|---|---|---|---|",
    ]
    for settings in [FINEST, *grid]:
        for pair in pairs:
            row = _row(results, settings, pair)
            steps = _number(row.get("steps"), "d")
            if "failed" in row:
                reason = " ".join(row["failed"].replace("|", "/").split())[:80]
                lines.append(f"| {label(settings)} | {pair_label(pair)} | {reason} | - | - | {steps} |")
                continue
            difference = row["pushout_ps"] - finest[pair]
            lines.append(f"| {label(settings)} | {pair_label(pair)} | {row['pushout_ps']:.3f} | {difference:+.3f} | "
                         f"{row['jitter_ps']:.4f} | {steps} |")

    if retried:
        lines += ["", f"The finest setting retried {retried} transients with the gear method and half its step."]

    lines += [
        "",
        "## Settings",
        "",
        "A reason counts the pairs at which the setting failed a run, retried a transient, reached the jitter "
        "limit or missed the offset bound.",
        "",
        "| Settings (maximum step, reltol, method) | Worst jitter ps | Worst difference ps | Steps | Eligible | Why not |",
        "|---|---|---|---|---|---|",
    ]
    for settings in grid:
        entry = summary[label(settings)]
        lines.append(f"| {label(settings)} | {_number(entry['jitter_ps'], '.4f')} | "
                     f"{_number(entry['difference_ps'], '+.3f')} | {_number(entry['steps'], 'd')} | "
                     f"{'yes' if entry['eligible'] else 'no'} | {entry['why_not']} |")

    lines += ["", "## Choice", ""]
    if chosen is None:
        lines.append("No setting qualifies, so the study fails and [simulator.constraint] keeps its settings.")
    else:
        entry = summary[label(chosen)]
        lines.append(f"Chosen: a maximum step of {chosen['tmax_ps']:g} ps, reltol {chosen['reltol']} and the "
                     f"{chosen['method']} method, with {entry['steps']} time "
                     f"steps over the {len(pairs)} sweeps, a worst jitter of {entry['jitter_ps']:.4f} ps and a worst offset "
                     f"difference of {entry['difference_ps']:+.3f} ps.")
        current = {key: decks.CONSTRAINT_SETTINGS[key] for key in chosen}
        lines.append("")
        if same(current, chosen):
            lines.append("[simulator.constraint] in stela/spec.toml holds these settings.")
        else:
            lines.append(f"[simulator.constraint] in stela/spec.toml still holds {label(current)} and must be set "
                         f"to the chosen settings.")
    lines += ["", f"Generated by `{command}`.", ""]
    return "\n".join(lines), chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.jitter")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=decks.load_spec()["pool"]["jobs"])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    command = " ".join(["python -m stela.verify.jitter", *(argv if argv is not None else sys.argv[1:])])
    try:
        grid, pairs, results, fraction = study(args.build, args.jobs)
        text, chosen = render(grid, pairs, results, fraction, command)
    except (JitterError, measure.MeasureError, decks.DeckError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(args.out)
    if chosen is None:
        print("jitter: no setting qualifies", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

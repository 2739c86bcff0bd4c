"""Second simulation of dfrtp_4's clear arc (RESET_B to Q) at one index point, against the written
cell_fall and fall_transition."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from stela.liberty.library import one, read_cell_library, text_of
from stela.measure import job as measure
from stela.spice import deck as decks
from stela.spice import netlist, pool
from stela.verify.constraintchecks import ConstraintCheckError, Target, conclude, ports, ramps, read_table
from stela.verify.handchecks.common import LIBRARY, SIDE_CELL, HandcheckError, _comparisons, _echoed, _single
from stela.verify.handchecks.common import compare as _compare

CELL = SIDE_CELL
RELATED_PIN = "RESET_B"
PIN = "Q"
TABLES = ("cell_fall", "fall_transition")

# Layout in ns. CLK stores 1 with one pulse of PULSE_NS from STORE_NS, D and RESET_B high from
# the start, and RESET_B starts to fall HOLD_NS after the storing edge's 50 % time, with CLK low.
# Every ramp is the checked slew's full swing. The hold is far longer than the product deck's,
# because the plain netlist's clear still slows by a few tenths of a ps between a 10 and a 640 ns
# hold after Q has reached its rail.
STORE_NS = 0.1
PULSE_NS = 1.0
HOLD_NS = 640.0
TAIL_NS = 5.0

# Q must sit within this share of Vdd of its rail just before RESET_B moves and at the window end
RAIL_FRACTION = 0.001

# the bound of Liberty delays and slews against ngspice (the Stela specification, Accuracy)
BOUND = 0.05
FLOOR_PS = 2.0

KEYS = ("hold_ns", "ramp_ns", "load_pf", "q_before_v", "q_end_v", "delay_ps", "transition_ps")
EDGES = {"delay_ps": "RESET_B and Q did not both cross their thresholds",
         "transition_ps": "Q did not fall through both slew thresholds"}
THRESHOLDS = {"input": "input_threshold_pct_fall", "output": "output_threshold_pct_fall",
              "lower": "slew_lower_threshold_pct_fall", "upper": "slew_upper_threshold_pct_fall",
              "derate": "slew_derate_from_library"}


class ClearCheckError(Exception):
    pass


# every error that stops the check, which then could not run
ERRORS = (ClearCheckError, ConstraintCheckError, HandcheckError, measure.MeasureError, decks.DeckError,
          netlist.NetlistError)


# Library

@dataclass(frozen=True)
class Written:
    slew_ns: float
    load_pf: float
    cell_fall_ns: float
    fall_transition_ns: float
    thresholds: dict
    points: int


def read_written(path):
    """The written cell_fall and fall_transition at the first slew and the last load of the clear
    timing group, with the library's fall thresholds."""
    library, _ = read_cell_library(path, CELL, error=ClearCheckError)
    load = text_of(one(library, "capacitive_load_unit", str(path), ClearCheckError)).replace(" ", "").lower()
    if load != "1,pf":
        raise ClearCheckError(f"{path}: capacitive_load_unit {load}, the check reads 1 pf")
    thresholds = {}
    for name, key in THRESHOLDS.items():
        value = one(library, key, str(path), ClearCheckError)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ClearCheckError(f"{path}: {key} is {value!r}, not a number")
        thresholds[name] = float(value)
    if thresholds["derate"] != 1 or not 0 < thresholds["lower"] < thresholds["upper"] < 100:
        raise ClearCheckError(f"{path}: slew thresholds {thresholds['lower']:g} and {thresholds['upper']:g} % with a "
                              f"derate of {thresholds['derate']:g}, where the check needs the lower under the upper and a derate of 1")
    tables = [read_table(path, Target(table, table, CELL, PIN, "clear", table, ""), clock=RELATED_PIN)
              for table in TABLES]
    if tables[0]["axes"] != tables[1]["axes"]:
        raise ClearCheckError(f"{path}: {CELL} {PIN} clear cell_fall and fall_transition have different indexes")
    slews, loads = tables[0]["axes"]
    if slews[0] <= 0 or loads[-1] <= 0:
        raise ClearCheckError(f"{path}: {CELL} {PIN} clear index point {slews[0]} ns, {loads[-1]} pF is not positive")
    return Written(slews[0], loads[-1], tables[0]["values"][0][-1], tables[1]["values"][0][-1], thresholds,
                   len(slews) * len(loads))


# Layout

@dataclass(frozen=True)
class Layout:
    ramp_ns: float
    edge_ns: float
    window_ns: float

    @classmethod
    def of(cls, written):
        span = (written.thresholds["upper"] - written.thresholds["lower"]) / 100
        ramp = written.slew_ns / span
        edge = STORE_NS + ramp / 2 + HOLD_NS
        return cls(ramp, edge, edge + ramp + TAIL_NS)


def waveforms(layout, vdd):
    ramp = layout.ramp_ns
    return [{"net": "clk", "pwl": ramps(0, [(STORE_NS, ramp, 1), (STORE_NS + ramp + PULSE_NS, ramp, 0)], vdd)},
            {"net": "d", "pwl": ramps(1, [], vdd)},
            {"net": "reset_b", "pwl": ramps(1, [(layout.edge_ns, ramp, 0)], vdd)}]


def deck(job, written, layout):
    thresholds = written.thresholds
    vdd = job.corner_values["vdd"]
    text, again = decks.render_twice(
        "check_clear.sp.j2",
        # the thresholds of the library checked, not the kit's that the product decks take
        **{**job.common(), "ports": ports(job.description), "out_fall": thresholds["output"],
           "slew_lower": thresholds["lower"], "slew_upper": thresholds["upper"]},
        in_fall=thresholds["input"],
        related_pin=RELATED_PIN, pin=PIN, moved="reset_b",
        inputs=waveforms(layout, vdd),
        load_pf=f"{written.load_pf:g}",
        hold_ns=f"{HOLD_NS:g}",
        ramp_ns=f"{layout.ramp_ns:.6f}",
        edge_ns=f"{layout.edge_ns:.6f}",
        window_ns=f"{layout.window_ns:.6f}",
    )
    return pool.Deck(job.name("clearcheck"), text, again=again)


# Deck output

@dataclass(frozen=True)
class Simulated:
    q_before_v: float
    q_end_v: float
    delay_ps: float
    transition_ps: float


def read_run(lines, written, layout, vdd, what):
    """Q before and after the clear, and the delay and transition in ps, from the deck's STELA CLEAR line."""
    record = _single(lines, "CLEAR", KEYS, what)
    for key, expected in (("hold_ns", HOLD_NS), ("ramp_ns", layout.ramp_ns), ("load_pf", written.load_pf)):
        _echoed(record, key, expected, what)
    for key, missing in EDGES.items():
        if record[key] <= 0:
            raise ClearCheckError(f"{what}: {missing} after RESET_B started to fall")
    if abs(record["q_before_v"] - vdd) > RAIL_FRACTION * vdd:
        raise ClearCheckError(f"{what}: Q at {record['q_before_v']:.5f} V just before RESET_B moves, not within "
                              f"{100 * RAIL_FRACTION:g} % of {vdd:g} V")
    if abs(record["q_end_v"]) > RAIL_FRACTION * vdd:
        raise ClearCheckError(f"{what}: Q at {record['q_end_v']:.5f} V at the window end, not within "
                              f"{100 * RAIL_FRACTION:g} % of Vdd of 0 V")
    return Simulated(record["q_before_v"], record["q_end_v"], record["delay_ps"], record["transition_ps"])


# Judging

def compare(written, simulated):
    """The written figures in ps against the simulated ones, each allowed the larger of the share and
    the floor of the simulated value."""
    return [_compare("cell_fall", simulated.delay_ps, written.cell_fall_ns * 1e3, BOUND, FLOOR_PS, "ps"),
            _compare("fall_transition", simulated.transition_ps, written.fall_transition_ns * 1e3, BOUND, FLOOR_PS,
                     "ps")]


@dataclass
class Check:
    variant: str
    library: Path
    written: Written | None = None
    layout: Layout | None = None
    vdd: float | None = None
    netlist: Path | None = None
    deck: pool.Deck | None = None
    simulated: Simulated | None = None
    comparisons: list = field(default_factory=list)
    cost: pool.Cost | None = None
    error: str = ""

    @property
    def key(self):
        return f"clearcheck:{self.variant}"

    @property
    def ok(self):
        return not self.error and bool(self.comparisons) and all(c.ok for c in self.comparisons)


def plan(check, corner, build):
    check.written = read_written(check.library)
    job = measure.Job(CELL, check.variant, corner, build=str(build))
    check.vdd = job.corner_values["vdd"]
    check.netlist = job.netlist
    check.layout = Layout.of(check.written)
    check.deck = deck(job, check.written, check.layout)


def judge(check, result):
    if result.status != "ok":
        raise ClearCheckError(f"{check.deck.name}: {result.reason}")
    try:
        check.cost = pool.Cost()
        check.cost.add([result], 1)
    except ValueError as error:
        check.cost = None
        raise ClearCheckError(f"{check.deck.name}: {error}") from None
    check.simulated = read_run(result.lines, check.written, check.layout, check.vdd, check.deck.name)
    check.comparisons = compare(check.written, check.simulated)


def run_checks(variants, corner="tt", build="build", library=None, jobs=2):
    """One check a variant, each failed with its error where it could not run."""
    build = Path(build)
    checks = [Check(variant, Path(library or LIBRARY.format(variant=variant, corner=corner))) for variant in variants]
    for check in checks:
        try:
            plan(check, corner, build)
        except ERRORS as error:
            check.error = str(error)
    running = [check for check in checks if not check.error]
    results = pool.run_decks([check.deck for check in running], jobs=jobs, cache_dir=str(build / "cache"),
                             work_dir=str(build / "run"), progress=False) if running else {}
    for check in running:
        try:
            judge(check, results[check.deck.name])
        except ERRORS as error:
            check.error = str(error)
    return checks


# Report

def _verdict(check):
    if check.error:
        return "could not run"
    return "pass" if check.ok else "MISS"


def _cost(check):
    if check.cost is None:
        return "- | -"
    return f"{check.cost.steps} | {check.cost.seconds:.1f}"


def check_section(check):
    lines = [f"## {check.variant.capitalize()} netlist", ""]
    if check.written is not None and check.layout is not None:
        written, layout = check.written, check.layout
        lines += [f"{check.library} gives cell_fall {written.cell_fall_ns:g} ns and fall_transition "
                  f"{written.fall_transition_ns:g} ns at a RESET_B slew of {written.slew_ns:g} ns and "
                  f"{written.load_pf:g} pF on Q. The deck runs {check.netlist} with every ramp "
                  f"{layout.ramp_ns:.6f} ns long, and RESET_B starts to fall at {layout.edge_ns:.6f} ns.", ""]
    if check.simulated is not None:
        simulated = check.simulated
        lines += [f"Just before RESET_B moved, Q was at {simulated.q_before_v:.5f} V "
                  f"({100 * simulated.q_before_v / check.vdd:.3f} % of Vdd), and at the window end it was at "
                  f"{simulated.q_end_v:.3g} V.", ""]
    if check.comparisons:
        lines += [*_comparisons("Written figure", "ps", check.comparisons), ""]
    if check.error:
        lines += [f"The check could not run: {check.error.rstrip('.')}.", ""]
    lines += [f"Clear arc of dfrtp_4 check ({check.key}): {_verdict(check)}.", ""]
    return lines


def report(checks, command, corner):
    points = sorted({check.written.points for check in checks if check.written is not None})
    others = f"The other {points[0] - 1} points" if len(points) == 1 else "The other points"
    lines = [
        f"# Second simulation of dfrtp_4's clear arc, {corner}",
        "",
        f"Generated by `{command}`.",
        "",
        f"The check reads {CELL}'s Q timing group related to RESET_B (timing_type clear) from each library and "
        f"takes its cell_fall and fall_transition at the first slew and the last load of their index. It then "
        f"simulates the netlist of the same variant at {corner} in a transient of its own, with the timing decks' "
        f"simulator settings. The layout is the check's own, not the product's clear deck.",
        "",
        f"D and RESET_B are high from the start and CLK is low. CLK rises {STORE_NS:g} ns in, stays high for "
        f"{PULSE_NS:g} ns and falls, which stores 1. RESET_B starts to fall {HOLD_NS:g} ns after the storing "
        f"edge's 50 % time, with CLK low, and the window ends {TAIL_NS:g} ns after its ramp. Every input is a "
        f"full-swing ramp (the slew over the span of the library's slew thresholds) that reaches its pin through "
        f"1 ohm, and Q carries the index load. Q must be within {100 * RAIL_FRACTION:g} % of Vdd of its rail just "
        f"before RESET_B moves and at the window end, or the check cannot run. The delay runs from RESET_B at its "
        f"input threshold to Q at its output threshold, and the transition between Q's upper and lower slew "
        f"thresholds, all as the library's header gives them.",
        "",
        f"A written figure misses when it lies more than {100 * BOUND:g} % or {FLOOR_PS:g} ps, whichever is "
        f"larger, from the simulated one (the Stela specification, Accuracy). A deck taken from the cache counts "
        f"the seconds of its first run.",
        "",
        "| Netlist | Key | Result | Time steps | Core-seconds |",
        "|---|---|---|---|---|",
        *[f"| {check.variant} | {check.key} | {_verdict(check)} | {_cost(check)} |" for check in checks],
        "",
    ]
    for check in checks:
        lines += check_section(check)
    lines += [
        "## Not checked",
        "",
        "Only the side state with CLK low is simulated. The written tables hold the larger of the CLK low and CLK "
        "high states, so where the CLK high state sets the written value, the check holds it against the CLK low "
        f"state's figure. {others} of each table, the interpolation between them and the cell's other tables are "
        "not checked.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.clearcheck")
    parser.add_argument("--variant", action="append", choices=measure.VARIANTS,
                        help="a netlist variant to check, once for each (default both)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", help="Liberty to check, with one variant (default lib/VARIANT/CORNER/...)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    variants = list(dict.fromkeys(args.variant or measure.VARIANTS))
    if args.library and len(variants) != 1:
        parser.error("--library needs exactly one --variant")
    try:
        checks = run_checks(variants, args.corner, args.build, args.library, args.jobs)
    except (FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"clearcheck: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m stela.verify.clearcheck", *(argv if argv is not None else sys.argv[1:])])
    return conclude(checks, args.out, report(checks, command, args.corner), _summary)


def _summary(check):
    spent = "" if check.cost is None else f" ({check.cost.steps} time steps, {check.cost.seconds:.1f} core-seconds)"
    yield f"{check.key}: {_verdict(check)}{spent}"
    for c in check.comparisons:
        yield f"  {c.figure}: written {c.value:.2f} ps against {c.reference:.2f} ps simulated, bound {c.limit:.2f} ps"


if __name__ == "__main__":
    sys.exit(main())

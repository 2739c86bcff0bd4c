"""Second simulations of written constraint values (dfrtp_4's recovery and removal, sdfxtp_1's SCE
setup, edfxtp_1's DE setup and hold), a margin either side of the written value."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from stela.liberty import logic
from stela.liberty.library import named, number_rows, numbers, one, read_cell_library, text_of
from stela.measure import job as measure
from stela.measure import search
from stela.spice import deck as decks
from stela.spice import netlist, pool

LIBRARY = "lib/{variant}/{corner}/stela_sky130_fd_sc_hd__{corner}.lib"

# an index point is found in the library's index within this share
INDEX_MATCH = 1e-4

# Layout of every run, in ns. CLK stores Q with one pulse of HIGH_NS, every data pin takes its
# level before the measured edges GAP_NS after the pulse, and the measured edges start no
# sooner than GAP_NS after that, the clock's no sooner than LOW_NS after the pulse has ended.
# The pulse and those moves ramp at the fastest index slew. A state whose levels hold the reset
# skips the pulse. The layout is our own, not the search deck's: a shorter clock low phase moved
# dfxtp_1's hold at CLK 0.01 ns, D 0.12 ns by 11 ps (reports/layout_tt.md).
STORE_NS = 0.1
HIGH_NS = 1.0
GAP_NS = 0.5
LOW_NS = 2.5

# The relaxed reference runs its pin RELAXED_PS plus both ramps ahead of the clock (or twice the
# value plus both ramps, where that is more), and again at twice that. Below 0.5 ns the value
# does not enter the reference decks, so every check of a cell at one index point, and every
# planted fault, shares them from the cache.
RELAXED_PS = 1000.0
REFERENCE_TAIL_NS = 3.0

# before the clock in a setup or recovery, after it in a hold or removal
SIDES = {"setup": 1, "recovery": 1, "hold": -1, "removal": -1}

TRACE_KEYS = ("offset_ps", "clock_ns", "pin_ns", "window_ns", "q_start_v", "level_v", "q_max_v", "q_min_v",
              "t10_ns", "t50_ns", "t90_ns")
RELAXED_ROLES = ("relaxed", "relaxed2")

# the deck echoes its offset as it was given, with four decimals
OFFSET_MATCH_PS = 1e-4

# planted errors whose distance from the written value the report gives
PARTNERS = {"recovery": "removal", "removal": "recovery",
            "sce_setup_rise": "sce_setup_fall", "sce_setup_fall": "sce_setup_rise",
            "de_setup_rise": "de_setup_fall", "de_setup_fall": "de_setup_rise",
            "de_hold_rise": "de_hold_fall", "de_hold_fall": "de_hold_rise"}


class ConstraintCheckError(Exception):
    pass


_numbers = partial(numbers, error=ConstraintCheckError)
_one = partial(one, error=ConstraintCheckError)
_named = partial(named, error=ConstraintCheckError)


@dataclass(frozen=True)
class Target:
    name: str
    title: str
    cell: str
    pin: str
    timing_type: str
    table: str
    layout: str

    @property
    def edge(self):
        return self.table.split("_")[0]

    @property
    def side(self):
        return SIDES[self.timing_type.split("_")[0]]


TARGETS = (
    Target("recovery", "Recovery of dfrtp_4", "sky130_fd_sc_hd__dfrtp_4", "RESET_B", "recovery_rising",
           "rise_constraint",
           "RESET_B is held low and D high from the start with CLK low, so Q is held cleared and no clock "
           "pulse comes first. RESET_B rises (releases) S "
           "before CLK rises. At S + m Q must rise with a CK-to-Q no more than the pushout fraction over the "
           "relaxed run's, and at S - m it must not (it stays low or comes later)."),
    Target("removal", "Removal of dfrtp_4", "sky130_fd_sc_hd__dfrtp_4", "RESET_B", "removal_rising",
           "rise_constraint",
           "The layout of recovery, with RESET_B rising S after CLK rises. At S + m Q must stay within the "
           "keep fraction of ground over the whole window, and at S - m it must leave it. The relaxed run is "
           "recovery's, which sets only the window."),
    Target("sce_setup_rise", "SCE setup rise of sdfxtp_1", "sky130_fd_sc_hd__sdfxtp_1", "SCE", "setup_rising",
           "rise_constraint",
           "CLK stores Q with SCE low, and SCE rises S before CLK rises, with D and SCD opposite so that the "
           "selected input shows on Q, and each polarity is run with Q moving to SCD and with Q already at "
           "SCD. Every side state runs both trials. At S + m each must pass, a capture with Q at SCD within "
           "the pushout fraction and a keep with Q never leaving SCD, and at S - m at least one must fail, "
           "which is the state that sets S. A keep's relaxed run stores the opposite value in its own layout."),
    Target("sce_setup_fall", "SCE setup fall of sdfxtp_1", "sky130_fd_sc_hd__sdfxtp_1", "SCE", "setup_rising",
           "fall_constraint",
           "The layout of the rise table with SCE raised along with the other levels after the store and "
           "falling S before CLK rises, so that D is selected, and each polarity is run with Q moving to D "
           "and with Q already at D. The trials are judged as in the rise table."),
    Target("de_setup_rise", "DE setup rise of edfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "DE", "setup_rising",
           "rise_constraint",
           "CLK stores Q with DE high, then DE falls and D takes the opposite level, and DE rises S before CLK "
           "rises. Both polarities are captures: at S + m Q must reach D within the pushout fraction, and at "
           "S - m at least one state must fail. The relaxed run raises DE well ahead of the clock."),
    Target("de_setup_fall", "DE setup fall of edfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "DE", "setup_rising",
           "fall_constraint",
           "CLK stores Q with DE high, then D takes the opposite level with DE still high, and DE falls S "
           "before CLK rises. DE is low at the clock edge, so both polarities are keeps: at S + m Q must stay "
           "within the keep fraction of its rail over the whole window, and at S - m it must leave it in at "
           "least one state. Each state's relaxed run is the DE setup rise state that it names, the same run "
           "as that table's own, which sets only the window."),
    Target("de_hold_rise", "DE hold rise of edfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "DE", "hold_rising",
           "rise_constraint",
           "CLK stores Q with DE high, then DE falls and D takes the opposite level, and DE rises S after CLK "
           "rises. Both polarities are keeps: at S + m Q must stay within the keep fraction of its rail over "
           "the whole window, and at S - m it must leave it in at least one state. A keep never moves Q, so "
           "each state's relaxed run is the DE setup rise state that it names, with DE rising well ahead of "
           "the clock, which sets only the window."),
    Target("de_hold_fall", "DE hold fall of edfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "DE", "hold_rising",
           "fall_constraint",
           "CLK stores Q with DE high, then D takes the opposite level with DE still high, and DE falls S "
           "after CLK rises. A late DE fall must still load D, so both polarities are captures: at S + m Q "
           "must reach D within the pushout fraction, and at S - m at least one state must fail. The relaxed "
           "run lets DE fall well after the clock."),
)
BY_NAME = {target.name: target for target in TARGETS}


# Library

def _axis(table, template, key, what):
    values = table.get_attributes(key) or (template.get_attributes(key) if template is not None else [])
    if len(values) != 1:
        raise ConstraintCheckError(f"{what}: no {key}")
    return _numbers(values[0], f"{what} {key}")


def read_table(path, target, clock="CLK"):
    """The target's written table in ns, with its two axes."""
    library, cell = read_cell_library(path, target.cell, error=ConstraintCheckError)
    time = text_of(_one(library, "time_unit", str(path))).replace(" ", "").lower()
    if time != "1ns":
        raise ConstraintCheckError(f"{path}: time_unit {time}, the check reads 1ns")
    pin = _named(cell.get_groups("pin"), target.pin, f"{path} {target.cell}")
    what = f"{target.cell} {target.pin} {target.timing_type}"
    timings = [timing for timing in pin.get_groups("timing")
               if [text_of(value) for value in timing.get_attributes("related_pin")] == [clock]
               and [text_of(value) for value in timing.get_attributes("timing_type")] == [target.timing_type]]
    if len(timings) != 1:
        raise ConstraintCheckError(f"{path}: {len(timings)} {what} timing groups related to {clock}")
    tables = timings[0].get_groups(target.table)
    if len(tables) != 1:
        raise ConstraintCheckError(f"{path}: {what} has {len(tables)} {target.table} tables")
    table = tables[0]
    templates = {text_of(group.args[0]): group for group in library.get_groups("lu_table_template")
                 if len(group.args) == 1}
    template = templates.get(text_of(table.args[0])) if len(table.args) == 1 else None
    what = f"{what} {target.table}"
    axes = [_axis(table, template, key, what) for key in ("index_1", "index_2")]
    rows = number_rows(_one(table, "values", what), f"{what} values", ConstraintCheckError)
    if [len(row) for row in rows] != [len(axes[1])] * len(axes[0]):
        raise ConstraintCheckError(f"{what}: values do not match its index of {len(axes[0])} by {len(axes[1])}")
    return {"axes": axes, "values": rows}


def index_point(axis, value, what):
    """Position of value in an index, or of the index's middle point for None."""
    if value is None:
        return len(axis) // 2
    found = [i for i, point in enumerate(axis) if abs(point - value) <= INDEX_MATCH * abs(value)]
    if len(found) != 1:
        raise ConstraintCheckError(f"{what}: {value} is not an index point of {axis}")
    return found[0]


def written_value(table, clock_slew=None, pin_slew=None, what=""):
    """CLK slew, pin slew and the value, all in ns, at one index point."""
    row = index_point(table["axes"][0], clock_slew, f"{what} index_1")
    column = index_point(table["axes"][1], pin_slew, f"{what} index_2")
    return table["axes"][0][row], table["axes"][1][column], table["values"][row][column]


# Layout

@dataclass(frozen=True)
class State:
    """One side state: each data pin's level while CLK stores Q and then before the measured edges,
    the pin's level after its edge, the stored Q and the Q that the clock edge must leave."""
    label: str
    stored: dict
    before: dict
    final: int
    q: int
    wanted: int
    keep: bool
    held: bool = False


def _state(description, pin, edge, entry, label):
    if entry["class"] not in ("capture", "keep"):
        raise ConstraintCheckError(f"{label}: class {entry['class']} has no check layout")
    clock = description["clock"]
    pins = [name for name in description["inputs"] if name != clock]
    store = description["store"]
    store_side = store.get("side", {})
    side = entry.get("side", {})
    if pin not in pins or pin in side or not set(side) <= set(pins):
        raise ConstraintCheckError(f"{label}: side {side} does not fit the pins {pins} and {pin}")
    start = 0 if edge == "rise" else 1
    before = {name: side.get(name, store_side.get(name, 0)) for name in pins}
    before[pin] = start
    stored = {name: store_side.get(name, before[name]) for name in pins}
    stored[store["pin"]] = entry["q"]
    # a reset held from the start stores the cleared value, with no clock pulse
    clear = description.get("ff", {}).get("clear")
    held = clear is not None and entry["q"] == 0 and logic.evaluate(clear, before) == 1
    if held:
        stored = dict(before)
    keep = entry["class"] == "keep"
    levels = ", ".join(f"{name}={level}" for name, level in side.items())
    return State(f"Q={entry['q']}" + (f", {levels}" if levels else ""), stored, before, 1 - start,
                 entry["q"], entry["q"] if keep else 1 - entry["q"], keep, held)


def states(description, target):
    """Each side state of the target's table with the state of its relaxed run and that run's side
    (1 for the pin ahead of the clock). A keep state's relaxed run is the capture state it names, or
    else its own layout with the opposite value stored, so that Q moves to the kept level."""
    arcs = {(arc["pin"], arc["timing_type"]): arc for arc in description.get("constraint", [])}
    arc = arcs.get((target.pin, target.timing_type))
    if arc is None or not arc.get(target.edge):
        raise ConstraintCheckError(f"{target.cell} describes no {target.pin} {target.timing_type} {target.table}")
    found = []
    for k, entry in enumerate(arc[target.edge]):
        state = _state(description, target.pin, target.edge, entry, f"{target.timing_type} state {k}")
        chosen = entry.get("reference")
        if chosen is None and not state.keep:
            found.append((state, state, target.side))
            continue
        if chosen is None:
            opposite = {**entry, "q": 1 - entry["q"], "class": "capture"}
            found.append((state, _state(description, target.pin, target.edge, opposite, f"{target.timing_type} "
                                        f"state {k} stored opposite"), target.side))
            continue
        other = arcs.get((target.pin, chosen["timing_type"]))
        entries = other.get(chosen["edge"], []) if other else []
        if not 0 <= chosen["state"] < len(entries) or entries[chosen["state"]]["class"] != "capture":
            raise ConstraintCheckError(f"{target.timing_type} state {k}: the named reference {chosen} is not a "
                                       "capture state")
        relaxed = _state(description, target.pin, chosen["edge"], entries[chosen["state"]],
                         f"{chosen['timing_type']} state {chosen['state']}")
        found.append((state, relaxed, SIDES[chosen["timing_type"].split("_")[0]]))
    return found


@dataclass(frozen=True)
class Run:
    """One transient: a state, its role, and the offset (ps) and the pin's lead on the clock (ns)."""
    state: int
    role: str
    offset_ps: float
    lead_ns: float

    @property
    def relaxed(self):
        return self.role in RELAXED_ROLES


@dataclass(frozen=True)
class Layout:
    """Times in ns shared by every run of a check: the ramps, the moves to the levels before the
    measured edges, and the clock's measured 50 % time."""
    clock_ramp: float
    pin_ramp: float
    store_ramp: float
    moves: float
    clock: float

    @classmethod
    def of(cls, clock_slew, pin_slew, leads_ns, store_slew):
        clock_ramp, pin_ramp, store_ramp = clock_slew / 0.6, pin_slew / 0.6, store_slew / 0.6
        ended = STORE_NS + 2 * store_ramp + HIGH_NS
        moves = ended + GAP_NS
        ready = moves + store_ramp + GAP_NS
        clock = max(ended + LOW_NS + clock_ramp / 2, ready + pin_ramp / 2 + max([0.0, *leads_ns]))
        return cls(clock_ramp, pin_ramp, store_ramp, moves, clock)

    def pin_time(self, lead_ns):
        return self.clock - lead_ns

    def start(self, lead_ns):
        """Start of the first measured ramp."""
        return min(self.clock - self.clock_ramp / 2, self.pin_time(lead_ns) - self.pin_ramp / 2)

    def relaxed_end(self, lead_ns):
        return max(self.clock, self.pin_time(lead_ns)) + self.clock_ramp + self.pin_ramp + REFERENCE_TAIL_NS

    def trial_end(self, lead_ns, swing_ns, t_settle_ns):
        """t_settle after the relaxed run's swing to 90 %, counted from the later of the clock and the
        pin (a late release moves Q only after it comes), or after the clock ramp where that ends later."""
        later = max(self.clock, self.pin_time(lead_ns))
        return max(later + swing_ns, self.clock + self.clock_ramp / 2) + t_settle_ns


def ramps(initial, moves, vdd):
    """A pwl text from a level and (start ns, ramp ns, level) moves."""
    points = [(0.0, initial)]
    level = initial
    for start, ramp, value in moves:
        if value != level:
            points += [(start, level), (start + ramp, value)]
            level = value
    return " ".join(f"{time:.6f}n {value * vdd:g}" for time, value in points)


def waveforms(layout, state, pin, clock, lead_ns, vdd):
    """Net and pwl text of every input of one run."""
    fall = STORE_NS + layout.store_ramp + HIGH_NS
    pulse = [] if state.held else [(STORE_NS, layout.store_ramp, 1), (fall, layout.store_ramp, 0)]
    result = [{"net": clock.lower(), "pwl": ramps(0, [
        *pulse, (layout.clock - layout.clock_ramp / 2, layout.clock_ramp, 1)], vdd)}]
    for name, level in state.stored.items():
        moves = [(layout.moves, layout.store_ramp, state.before[name])]
        if name == pin:
            moves.append((layout.pin_time(lead_ns) - layout.pin_ramp / 2, layout.pin_ramp, state.final))
        result.append({"net": name.lower(), "pwl": ramps(level, moves, vdd)})
    return result


def ports(description):
    named_ = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", description["outputs"][0]: "q"}
    return [named_.get(port, port.lower()) for port in description["ports"]]


# Deck output

@dataclass(frozen=True)
class Trace:
    run: str
    offset_ps: float
    clock_ns: float
    pin_ns: float
    window_ns: float
    q_start_v: float
    level_v: float
    q_max_v: float
    q_min_v: float
    t10_ns: float
    t50_ns: float
    t90_ns: float

    def after_clock(self, key):
        """A last crossing in ns after the clock, or None where Q did not cross in the window."""
        time = getattr(self, key)
        return time - self.clock_ns if time > 0 else None


def read_trace(lines, role, offset_ps, what):
    try:
        records = [record for record in search.parse_lines(lines) if record.kind == "CHECK"]
    except ValueError as error:
        raise ConstraintCheckError(f"{what}: {error}") from None
    if len(records) != 1:
        raise ConstraintCheckError(f"{what}: {len(records)} STELA CHECK lines")
    record = records[0]
    if record.fields.get("run") != role:
        raise ConstraintCheckError(f"{what}: {record.line!r} is not the {role} run")
    values = {}
    for key in TRACE_KEYS:
        value = record.fields.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConstraintCheckError(f"{what}: {key} in {record.line!r} is not a finite number")
        values[key] = float(value)
    if abs(values["offset_ps"] - offset_ps) > OFFSET_MATCH_PS:
        raise ConstraintCheckError(f"{what}: the deck ran at {values['offset_ps']} ps, not {offset_ps}")
    return Trace(role, **values)


# Judging

@dataclass(frozen=True)
class Reference:
    ckq_ps: float
    check_ps: float
    swing_ns: float


@dataclass(frozen=True)
class Verdict:
    passes: bool
    reason: str
    ckq_ps: float | None = None


def at_rail(volts, level, vdd, rail):
    return volts > (1 - rail) * vdd if level else volts < rail * vdd


def reference(first, second, wanted, vdd, rail, agree_ps):
    """CK-to-Q and the time to 90 % of the swing of the relaxed run, whose CK-to-Q must agree with
    the run at twice its offset."""
    for trace in (first, second):
        ckq = trace.after_clock("t50_ns")
        if not at_rail(trace.level_v, wanted, vdd, rail) or ckq is None or ckq <= 0:
            raise ConstraintCheckError(f"the relaxed run at {trace.offset_ps:g} ps does not capture {wanted} "
                                       f"(Q at {trace.level_v:.4g} V)")
    ckq, check = first.after_clock("t50_ns") * 1e3, second.after_clock("t50_ns") * 1e3
    if abs(check - ckq) > agree_ps:
        raise ConstraintCheckError(f"the relaxed runs at {first.offset_ps:g} and {second.offset_ps:g} ps give "
                                   f"CK-to-Q {ckq:.3f} and {check:.3f} ps, more than {agree_ps:g} ps apart")
    swing = first.after_clock("t90_ns" if wanted else "t10_ns")
    if swing is None or swing <= 0:
        raise ConstraintCheckError(f"the relaxed run at {first.offset_ps:g} ps never completes its swing")
    return Reference(ckq, check, swing)


def judge_capture(trace, wanted, ckq_ref_ps, vdd, rail, fraction):
    """Q at its new rail at the window end, with a CK-to-Q no more than the fraction over the
    relaxed run's."""
    if not at_rail(trace.level_v, wanted, vdd, rail):
        return Verdict(False, f"Q at {trace.level_v:.4g} V at the window end")
    ckq = trace.after_clock("t50_ns")
    if ckq is None or ckq <= 0:
        return Verdict(False, "Q did not cross 50 % after the clock")
    ckq *= 1e3
    limit = (1 + fraction) * ckq_ref_ps
    if ckq > limit:
        return Verdict(False, f"CK-to-Q {ckq:.2f} ps, over {limit:.2f} ps", ckq)
    return Verdict(True, f"CK-to-Q {ckq:.2f} ps, within {limit:.2f} ps", ckq)


def judge_keep(trace, held, vdd, rail):
    """Q within the rail fraction of its held level over the whole window."""
    far = trace.q_max_v if held == 0 else trace.q_min_v
    if not at_rail(far, held, vdd, rail) or not at_rail(trace.level_v, held, vdd, rail):
        return Verdict(False, f"Q reached {far:.4f} V")
    return Verdict(True, f"Q at worst {far:.4f} V")


# Checks

@dataclass
class Trial:
    state: str
    run: Run
    trace: Trace
    verdict: Verdict


@dataclass
class Check:
    target: Target
    clock_slew: float | None = None
    pin_slew: float | None = None
    value_ns: float | None = None
    states: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    layout: Layout | None = None
    references: dict = field(default_factory=dict)
    trials: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)
    error: str = ""
    decks: list = field(default_factory=list)
    cost: pool.Cost | None = None

    def of(self, role):
        return [trial for trial in self.trials if trial.run.role == role]

    @property
    def ok(self):
        return not self.error and outcome(self.of("plus"), self.of("minus"))


def outcome(plus, minus):
    """Every state passes at S + m, and at least one (the state that sets S) fails at S - m."""
    return bool(plus) and all(t.verdict.passes for t in plus) and any(not t.verdict.passes for t in minus)


def relaxed_offset(value_ps, clock_slew, pin_slew):
    return 2e3 * max(clock_slew, pin_slew) / 0.6 + max(RELAXED_PS, 2 * abs(value_ps))


class ConstraintChecks:
    def __init__(self, variant="extracted", corner="tt", build="build", library=None, clock_slew=None,
                 pin_slew=None):
        self.variant = variant
        self.corner = corner
        self.build = Path(build)
        self.library_path = Path(library or LIBRARY.format(variant=variant, corner=corner))
        self.clock_slew = clock_slew
        self.pin_slew = pin_slew
        spec = decks.load_spec()
        self.margin_ps = float(spec["verification"]["margin_ps"])
        self.fraction = float(spec["criterion"]["pushout_fraction"])
        self.t_settle_ns = float(spec["criterion"]["t_settle_ns"])
        self.rail = float(spec["criterion"]["keep_rail_fraction"])
        self.agree_ps = search.load_limits().relaxed_agree_ps
        self.jobs = {}
        self.ran = {}
        self.results = {}

    def job(self, cell):
        if cell not in self.jobs:
            try:
                self.jobs[cell] = measure.Job(cell, self.variant, self.corner, build=str(self.build))
            except (measure.MeasureError, decks.DeckError, netlist.NetlistError) as error:
                raise ConstraintCheckError(str(error)) from None
        return self.jobs[cell]

    def vdd(self, check):
        return self.job(check.target.cell).corner_values["vdd"]

    def plan(self, target):
        """The check with its written value, its states and its runs: per state the two relaxed
        runs and the trials at S + m and S - m."""
        check = Check(target)
        table = read_table(self.library_path, target)
        clock_slew, pin_slew = self.clock_slew, self.pin_slew
        if clock_slew is None or pin_slew is None:
            # the middle of the first index, which refinement only adds to, so that recovery and
            # removal share the point however their grids grew
            index = self.job(target.cell).index
            clock_slew = index["constraint"][len(index["constraint"]) // 2] if clock_slew is None else clock_slew
            pin_slew = index["data"][len(index["data"]) // 2] if pin_slew is None else pin_slew
        check.clock_slew, check.pin_slew, check.value_ns = written_value(
            table, clock_slew, pin_slew, f"{target.cell} {target.pin} {target.timing_type}")
        check.states = states(self.job(target.cell).description, target)
        value_ps = check.value_ns * 1e3
        relaxed = relaxed_offset(value_ps, check.clock_slew, check.pin_slew)
        for k, (_, _, side) in enumerate(check.states):
            check.runs += [Run(k, "relaxed", relaxed, side * relaxed * 1e-3),
                           Run(k, "relaxed2", 2 * relaxed, side * 2 * relaxed * 1e-3)]
            for role, offset in (("plus", value_ps + self.margin_ps), ("minus", value_ps - self.margin_ps)):
                offset = round(offset, 4)
                check.runs.append(Run(k, role, offset, target.side * offset * 1e-3))
        check.layout = Layout.of(check.clock_slew, check.pin_slew, [run.lead_ns for run in check.runs],
                                 self.job(target.cell).fastest_slew_ns)
        return check

    def deck(self, check, run, end_ns):
        target, layout = check.target, check.layout
        job = self.job(target.cell)
        state, relaxed, _ = check.states[run.state]
        levels = relaxed if run.relaxed else state
        # The title gives the edge of the run's own pin, so a keep's named reference on the other edge
        # (DE setup fall's) renders the same deck as that table's own relaxed run and shares it.
        text, again = decks.render_twice(
            "check_constraint.sp.j2",
            **{**job.common(), "ports": ports(job.description)},
            title=f"{target.pin} {'relaxed' if run.relaxed else target.timing_type} "
                  f"{'rise' if levels.final else 'fall'} {levels.label}",
            inputs=waveforms(layout, levels, target.pin, job.description["clock"], run.lead_ns, self.vdd(check)),
            load_pf=job.index["loads"][0],
            run=run.role,
            offset_ps=f"{run.offset_ps:.4f}",
            clock_ns=f"{layout.clock:.6f}",
            pin_ns=f"{layout.pin_time(run.lead_ns):.6f}",
            from_ns=f"{layout.start(run.lead_ns):.6f}",
            window_ns=f"{end_ns:.6f}",
        )
        return pool.Deck(job.name("constraintcheck", target.name, f"state{run.state}", run.role), text, again=again)

    def simulate(self, planned, jobs):
        """Lines of every deck, or the reason it failed, by deck name. A deck that two checks share
        (the relaxed runs of recovery and removal) is run once."""
        by_text = {}
        for deck_ in planned:
            by_text.setdefault(deck_.text, deck_)
        results = pool.run_decks(by_text.values(), jobs=jobs, cache_dir=str(self.build / "cache"),
                                 work_dir=str(self.build / "run"), progress=False)
        self.results.update(results)
        found = {}
        for deck_ in planned:
            first = by_text[deck_.text]
            self.ran[deck_.name] = first.name
            result = results[first.name]
            found[deck_.name] = (result.lines if result.status == "ok"
                                 else ConstraintCheckError(f"{first.name}: {result.reason}"))
        return found

    def traces(self, check, decks_, found):
        """The trace of each run, with Q at its stored level before the measured edges."""
        result = {}
        for run, deck_ in decks_.items():
            lines = found[deck_.name]
            if isinstance(lines, Exception):
                raise lines
            trace = read_trace(lines, run.role, run.offset_ps, deck_.name)
            state, relaxed, _ = check.states[run.state]
            stored = (relaxed if run.relaxed else state).q
            if not at_rail(trace.q_start_v, stored, self.vdd(check), self.rail):
                raise ConstraintCheckError(f"{deck_.name}: Q at {trace.q_start_v:.4g} V before the measured "
                                           f"edges, not {stored}")
            result[run] = trace
        return result

    def relaxed_decks(self, check):
        return {run: self.deck(check, run, check.layout.relaxed_end(run.lead_ns))
                for run in check.runs if run.relaxed}

    def settle(self, check, found):
        traces = self.traces(check, self.relaxed_decks(check), found)
        for k, (_, relaxed, _) in enumerate(check.states):
            first, second = (traces[run] for run in check.runs if run.relaxed and run.state == k)
            try:
                check.references[k] = reference(first, second, relaxed.wanted, self.vdd(check), self.rail,
                                                self.agree_ps)
            except ConstraintCheckError as error:
                raise ConstraintCheckError(f"state {k} ({relaxed.label}): {error}") from None

    def trial_decks(self, check):
        return {run: self.deck(check, run, check.layout.trial_end(run.lead_ns, check.references[run.state].swing_ns,
                                                                   self.t_settle_ns))
                for run in check.runs if not run.relaxed}

    def judge(self, check, found):
        traces = self.traces(check, self.trial_decks(check), found)
        vdd = self.vdd(check)
        for run, trace in traces.items():
            state = check.states[run.state][0]
            if state.keep:
                verdict = judge_keep(trace, state.q, vdd, self.rail)
            else:
                verdict = judge_capture(trace, state.wanted, check.references[run.state].ckq_ps, vdd, self.rail,
                                        self.fraction)
            check.trials.append(Trial(state.label, run, trace, verdict))

    def checks(self, names=None, jobs=2):
        """Every check, each failed with its error where it could not run."""
        targets = [BY_NAME[name] for name in names] if names else list(TARGETS)
        checks = [_attempt(target, lambda: self.plan(target)) for target in targets]

        # the relaxed runs first, as their swing sets the trials' windows
        running = [check for check in checks if not check.error]
        found = self.simulate([deck_ for check in running for deck_ in _attempt_decks(check, self.relaxed_decks)],
                              jobs)
        for check in running:
            _attempt_into(check, lambda: self.settle(check, found))

        running = [check for check in running if not check.error]
        found = self.simulate([deck_ for check in running for deck_ in _attempt_decks(check, self.trial_decks)],
                              jobs)
        for check in running:
            _attempt_into(check, lambda: self.judge(check, found))
        for check in checks:
            self.faults(check)
            _attempt_into(check, lambda: self.tally(check))
        return checks

    def tally(self, check):
        """Transients and core-seconds of the decks that the check read, each distinct deck once. A
        deck taken from the cache counts the seconds of its first run."""
        names = dict.fromkeys(self.ran[name] for name in check.decks if name in self.ran)
        results = [self.results[name] for name in names if self.results[name].status == "ok"]
        if not results:
            return
        check.cost = pool.Cost()
        try:
            check.cost.add(results, 0)
        except ValueError as error:
            check.cost = None
            if not check.error:
                raise ConstraintCheckError(f"cost of the check's decks: {error}") from None

    def faults(self, check):
        """How far a flipped sign, and an exchange with the partner's table where it can be read,
        would move the written value, in ps."""
        if check.value_ns is None:
            return
        errors = {"sign flipped": -2 * check.value_ns * 1e3}
        partner = PARTNERS.get(check.target.name)
        if partner is not None:
            try:
                table = read_table(self.library_path, BY_NAME[partner])
                _, _, value = written_value(table, check.clock_slew, check.pin_slew)
                errors[exchange(check.target, BY_NAME[partner])] = (value - check.value_ns) * 1e3
            except ConstraintCheckError as error:
                check.notes["partner"] = str(error)
        check.notes["faults"] = errors


def exchange(target, partner):
    """The planted error of reading the partner's table in place of the target's."""
    if (target.cell, target.pin, target.timing_type) == (partner.cell, partner.pin, partner.timing_type):
        return f"{target.table} and {partner.table} exchanged"
    return f"{target.name} and {partner.name} exchanged"


def _attempt(target, work):
    try:
        return work()
    except ConstraintCheckError as error:
        return Check(target, error=str(error))


def _attempt_into(check, work):
    try:
        work()
    except ConstraintCheckError as error:
        check.error = str(error)


def _attempt_decks(check, make):
    try:
        made = list(make(check).values())
        check.decks += [deck_.name for deck_ in made]
        return made
    except ConstraintCheckError as error:
        check.error = str(error)
        return []


# Report

def _verdict(check):
    if check.error:
        return "could not run"
    return "pass" if check.ok else "MISS"


def _value(number, digits=2):
    return "-" if number is None else f"{number:.{digits}f}"


def _cost(check):
    if check.cost is None:
        return "- | -"
    return f"{check.cost.transients} | {check.cost.seconds:.1f}"


def check_section(check, margin_ps):
    target = check.target
    lines = [f"## {target.title}", ""]
    point = ""
    if check.value_ns is not None:
        point = (f" The written {target.table} at a CLK slew of {check.clock_slew:.7g} ns and a slew "
                 f"of {check.pin_slew:.7g} ns on {target.pin} is S = {check.value_ns:.6g} ns.")
    lines += [f"{target.layout}{point}", ""]
    if check.references:
        lines += ["| State | Relaxed run | Offsets ps | CK-to-Q ps | At twice the offset ps | To 90 % of the swing ps |",
                  "|---|---|---|---|---|---|"]
        for k, found in check.references.items():
            _, relaxed, _ = check.states[k]
            offsets = [run.offset_ps for run in check.runs if run.relaxed and run.state == k]
            lines.append(f"| {check.states[k][0].label} | {relaxed.label} | {offsets[0]:g}, {offsets[1]:g} | "
                         f"{found.ckq_ps:.2f} | {found.check_ps:.2f} | {found.swing_ns * 1e3:.1f} |")
        lines.append("")
    if check.trials:
        lines += ["| State | Trial | Offset ps | Q at the window end V | Q farthest from its start V | "
                  "CK-to-Q ps | Criterion | Wanted |",
                  "|---|---|---|---|---|---|---|---|"]
        for trial in sorted(check.trials, key=lambda t: (t.run.state, t.run.role != "plus")):
            trace, stored = trial.trace, check.states[trial.run.state][0].q
            far = trace.q_max_v if stored == 0 else trace.q_min_v
            sign = "+" if trial.run.role == "plus" else "-"
            wanted = "pass" if trial.run.role == "plus" else "fail" + (" in one state" if len(check.states) > 1 else "")
            lines.append(f"| {trial.state} | S {sign} m | {trial.run.offset_ps:.2f} | {trace.level_v:.4f} | "
                         f"{far:.4f} | {_value(trial.verdict.ckq_ps)} | "
                         f"{'pass' if trial.verdict.passes else 'fail'} ({trial.verdict.reason}) | {wanted} |")
        lines.append("")
    faults = check.notes.get("faults")
    if faults and not check.error:
        lines += ["A written value is caught when it lies more than m from where the criterion flips, so each "
                  "planted error below is caught when it moves S by more than m.", "",
                  "| Planted error | Moves S by ps | Beyond m by ps |", "|---|---|---|"]
        lines += [f"| {fault} | {error:+.1f} | {abs(error) - margin_ps:+.1f} |" for fault, error in faults.items()]
        lines.append("")
        if "partner" in check.notes:
            lines += [f"The exchange is not listed, because the other table cannot be read: "
                      f"{check.notes['partner'].rstrip('.')}.", ""]
    if check.error:
        lines.append(f"The check could not run: {check.error.rstrip('.')}.")
    lines += [f"{target.title} check (constraintchecks:{target.name}): {_verdict(check)}.", ""]
    return lines


def report(checks, command, variant, corner, library_path, checker):
    loads = {job.index["loads"][0] for job in checker.jobs.values()}
    load = f"{loads.pop():g} pF" if len(loads) == 1 else "the smallest load of the delay index"
    lines = [
        f"# Second simulations of written constraints, {variant} netlist, {corner}",
        "",
        f"Generated by `{command}`. Each check reads one value S of a constraint table from {library_path} at "
        f"an index point (by default the middle of the first 7 by 7 index, which every refined table keeps) and "
        f"simulates the {variant} netlist at {corner} in plain transients of its own, not the product's search "
        f"decks. Every input is a ramp (slew over 0.6) through 1 ohm and Q carries {load}. The offset is the "
        f"clock's 50 % time less the pin's in a setup or recovery, and the reverse in a hold or removal. The "
        f"trials run at S + m and S - m with m = {checker.margin_ps:g} ps, the project's margin.",
        "",
        f"Every state first runs relaxed, with its pin {RELAXED_PS / 1e3:g} ns plus both ramps ahead of the clock "
        f"(twice the value plus both ramps where that is more), or as far after it in a hold capture, and again "
        f"at twice that offset, and the two CK-to-Q must agree within {checker.agree_ps:g} ps. A trial's window ends "
        f"{checker.t_settle_ns:g} ns (t_settle) after the relaxed run's time to 90 % of its swing, counted "
        f"from the later of the clock and the pin, or after the clock ramp's end where that is later. A capture "
        f"passes with Q at its new rail at the window end (within {100 * checker.rail:g} % of Vdd) and a CK-to-Q "
        f"no more than {100 * checker.fraction:g} % over the relaxed run's. A keep passes with Q within "
        f"{100 * checker.rail:g} % of Vdd of its held level over the whole window.",
        "",
        "A check's transients and core-seconds count every distinct deck it reads once, so a relaxed run that two "
        "checks share counts in both, and a deck taken from the cache counts the seconds of its first run.",
        "",
        "| Check | Key | S ns | Result | Transients | Core-seconds |",
        "|---|---|---|---|---|---|",
        *[f"| {check.target.title} | constraintchecks:{check.target.name} | {_value(check.value_ns, 6)} | "
          f"{_verdict(check)} | {_cost(check)} |" for check in checks],
        "",
    ]
    for check in checks:
        lines += check_section(check, checker.margin_ps)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.verify.constraintchecks")
    parser.add_argument("--variant", choices=measure.VARIANTS, default="extracted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", help="Liberty to check (default lib/VARIANT/CORNER/...)")
    parser.add_argument("--check", action="append", choices=list(BY_NAME),
                        help="a check to run, given once for each (default all)")
    parser.add_argument("--clock-slew", type=float, help="CLK slew of the checked index point in ns "
                                                         "(default the middle of the first index)")
    parser.add_argument("--pin-slew", type=float, help="constrained pin slew of the checked index point in ns "
                                                       "(default the middle of the first index)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        checker = ConstraintChecks(args.variant, args.corner, args.build, args.library, args.clock_slew,
                                   args.pin_slew)
        checks = checker.checks(args.check, args.jobs)
    except (ConstraintCheckError, measure.MeasureError, decks.DeckError, netlist.NetlistError, FileNotFoundError,
            RuntimeError, ValueError) as error:
        print(f"constraintchecks: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m stela.verify.constraintchecks", *(argv if argv is not None else sys.argv[1:])])
    return conclude(checks, args.out, report(checks, command, args.variant, args.corner, checker.library_path,
                                             checker), _summary)


def _summary(check):
    spent = ("" if check.cost is None
             else f" ({check.cost.transients} transients, {check.cost.seconds:.1f} core-seconds)")
    yield f"{check.target.name}: {_verdict(check)}{spent}"
    for trial in check.trials:
        yield (f"  {trial.state} {trial.run.role} {trial.run.offset_ps:.2f} ps: "
               f"{'pass' if trial.verdict.passes else 'fail'} ({trial.verdict.reason})")


def conclude(checks, out, text, summary):
    """Write the report and print each check's summary, and return the exit status: 2 when a check
    could not run, 1 on a miss, 0 when every check passes."""
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    for check in checks:
        for line in summary(check):
            print(line)
        if check.error:
            print(f"  could not run: {check.error}")
    print(out)
    if any(check.error for check in checks):
        return 2
    return 0 if all(check.ok for check in checks) else 1


if __name__ == "__main__":
    sys.exit(main())

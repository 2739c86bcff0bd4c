"""Second simulations of the dfxtp_1 pin capacitances and Q energy against the written library."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from liberty.parser import parse_liberty

from stela import deck as decks
from stela import measure, netlist, pending, pool, search
from stela.liberty import named, numbers, one, text_of

CELL = "sky130_fd_sc_hd__dfxtp_1"
LIBRARY = "lib/{variant}/{corner}/stela_sky130_fd_sc_hd__{corner}.lib"
MEASUREMENT = "lib/{variant}/{corner}/measure/{cell}.json"

# Bounds. Each share is taken of the value this module simulates (for the
# known capacitor, of its own value), never of the library's.
REFERENCE_BOUND = 0.01
CAPACITANCE_BOUND = 0.05
ENERGY_BOUND = 0.10
ENERGY_FLOOR_FJ = 1.0

# capacitance deck
REFERENCE_FF = 2.0
HIGH_NS = 4
LEAD_NS = 0.1
TAIL_NS = 0.5

# energy deck, at index points so that no interpolation is needed
ENERGY_SLEW_NS = 0.01
ENERGY_LOAD_PF = 0.0005
EXTENSION_NS = 1.0
SETTLE_FJ = 0.1
MAX_EXTENSIONS = 10
LEAKAGE_NS = 0.5
RAIL_FRACTION = 0.001

# an echoed setting, printed with six digits, against the value the deck was given
ECHO_MATCH = 1e-4


class HandcheckError(Exception):
    pass


@dataclass
class Comparison:
    figure: str
    reference: float
    value: float
    limit: float
    unit: str

    @property
    def difference(self):
        return self.value - self.reference

    @property
    def ok(self):
        return abs(self.difference) <= self.limit


@dataclass
class Check:
    name: str
    comparisons: list = field(default_factory=list)
    references: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    notes: dict = field(default_factory=dict)

    @property
    def ok(self):
        return not self.misses and all(c.ok for c in self.comparisons + self.references)


# Comparison

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandcheckError(f"{what}: {value!r} is not a finite number")
    return float(value)


def compare(figure, reference, value, share, floor=0.0, unit=""):
    """A value against its reference, allowed share * |reference| or floor, whichever is larger."""
    reference = _finite(reference, f"{figure} reference")
    value = _finite(value, f"{figure} value")
    if reference == 0 and floor == 0:
        raise HandcheckError(f"{figure}: a reference of zero leaves no bound")
    return Comparison(figure, reference, value, max(share * abs(reference), floor), unit)


def compare_capacitance(pin, simulated, written):
    """Rise against rise_capacitance and fall against fall_capacitance, in fF."""
    return [compare(f"{pin} {edge}_capacitance", simulated.get(edge), written.get(f"{edge}_capacitance"),
                    CAPACITANCE_BOUND, unit="fF")
            for edge in ("rise", "fall")]


def compare_energy(simulated_fj, written_rise_fj, written_fall_fj):
    written = _finite(written_rise_fj, "rise_power") + _finite(written_fall_fj, "fall_power")
    return compare("Q rise_power + fall_power", simulated_fj, written, ENERGY_BOUND, ENERGY_FLOOR_FJ, "fJ")


# Library

_numbers = partial(numbers, error=HandcheckError)
_one = partial(one, error=HandcheckError)
_named = partial(named, error=HandcheckError)


def _table(group, key, templates, what):
    tables = group.get_groups(key)
    if len(tables) != 1:
        raise HandcheckError(f"{what}: {len(tables)} {key} tables")
    table = tables[0]
    template = templates.get(text_of(table.args[0])) if len(table.args) == 1 else None
    axes = []
    for key_ in ("index_1", "index_2"):
        values = table.get_attributes(key_) or (template.get_attributes(key_) if template else [])
        if values:
            axes.append(_numbers(values[0], f"{what} {key} {key_}"))
    if not axes:
        raise HandcheckError(f"{what}: {key} has no index")
    rows = _one(table, "values", f"{what} {key}")
    rows = rows if isinstance(rows, list) else [rows]
    values = [_numbers(row, f"{what} {key} values") for row in rows]
    if len(axes) == 1:
        values = [value for row in values for value in row]
        if len(values) != len(axes[0]):
            raise HandcheckError(f"{what}: {key} has {len(values)} values for {len(axes[0])} index points")
    elif [len(row) for row in values] != [len(axes[1])] * len(axes[0]):
        raise HandcheckError(f"{what}: {key} values do not match its index")
    return {"axes": axes, "values": values}


def read_library(path, cell, clock, data, output):
    """The written figures the checks compare against, in library units (pF, pJ, ns)."""
    path = Path(path)
    if not path.is_file():
        raise HandcheckError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HandcheckError(f"{path}: Liberty parse failed: {error}") from None
    time = text_of(_one(library, "time_unit", str(path))).replace(" ", "").lower()
    load = text_of(_one(library, "capacitive_load_unit", str(path))).replace(" ", "").lower()
    if (time, load) != ("1ns", "1,pf"):
        raise HandcheckError(f"{path}: time_unit {time} and capacitive_load_unit {load}, "
                             "the checks read 1ns and 1 pf")
    templates = {text_of(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.get_groups(kind) if len(group.args) == 1}
    group = _named(library.get_groups("cell"), cell, str(path))
    pins = {}
    for name in (clock, data):
        pin = _named(group.get_groups("pin"), name, f"{path} {cell}")
        pins[name] = {key: _numbers(_one(pin, key, f"{cell} {name}"), f"{cell} {name} {key}")[0]
                      for key in ("rise_capacitance", "fall_capacitance")}

    clock_power = _named(group.get_groups("pin"), clock, f"{path} {cell}").get_groups("internal_power")
    if len(clock_power) != 1:
        raise HandcheckError(f"{cell} {clock}: {len(clock_power)} internal_power groups")
    slews = _table(clock_power[0], "rise_power", templates, f"{cell} {clock}")["axes"][0]

    pin = _named(group.get_groups("pin"), output, f"{path} {cell}")
    related = [power for power in pin.get_groups("internal_power")
               if [text_of(value) for value in power.get_attributes("related_pin")] == [clock]]
    if len(related) != 1:
        raise HandcheckError(f"{cell} {output}: {len(related)} internal_power groups related to {clock}")
    power = {key: _table(related[0], key, templates, f"{cell} {output}") for key in ("rise_power", "fall_power")}
    return {"pins": pins, "clock_slews": slews, "power": power}


def _position(axis, value, what):
    found = [i for i, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-6)]
    if len(found) != 1:
        raise HandcheckError(f"{what}: {value} is not an index point of {axis}")
    return found[0]


def table_point(table, slew, load, what):
    row = _position(table["axes"][0], slew, f"{what} index_1")
    if len(table["axes"]) != 2:
        raise HandcheckError(f"{what}: not a table over slew and load")
    column = _position(table["axes"][1], load, f"{what} index_2")
    return table["values"][row][column]


# Deck output

def _records(lines, kind, what):
    try:
        return [record for record in search.parse_lines(lines) if record.kind == kind]
    except ValueError as error:
        raise HandcheckError(f"{what}: {error}") from None


def _fields(record, keys, what):
    for key in keys:
        if key not in record.fields:
            raise HandcheckError(f"{what}: {record.line!r} has no {key}")
        _finite(record[key], f"{what}: {key} in {record.line!r}")
    return record


def _single(lines, kind, keys, what):
    records = _records(lines, kind, what)
    if len(records) != 1:
        raise HandcheckError(f"{what}: {len(records)} STELA {kind} lines")
    return _fields(records[0], keys, what)


def _by(lines, kind, key, names, fields, what):
    found = {}
    for record in _records(lines, kind, what):
        name = record.fields.get(key)
        if name in found:
            raise HandcheckError(f"{what}: {kind} {key}={name} reported twice")
        found[name] = record
    for name in names:
        if name not in found:
            raise HandcheckError(f"{what}: no STELA {kind} line with {key}={name}")
        _fields(found[name], fields[name] if isinstance(fields, dict) else fields, what)
    return found


def _echoed(record, key, expected, what):
    if not math.isclose(record[key], expected, rel_tol=ECHO_MATCH):
        raise HandcheckError(f"{what}: deck ran with {key} {record[key]}, expected {expected}")


def read_capacitance(lines, pins, vdd, slew_ps, reference_ff):
    """Capacitance in fF of each pin and of its known capacitor, from the charge over the swing."""
    what = "capacitance deck"
    setup = _single(lines, "SETUP", ("vdd", "slew_ps", "reference_ff", "q_peak"), what)
    _echoed(setup, "vdd", vdd, what)
    _echoed(setup, "slew_ps", slew_ps, what)
    _echoed(setup, "reference_ff", reference_ff, what)
    charges = {}
    for record in _records(lines, "CHARGE", what):
        key = (record.fields.get("pin"), record.fields.get("edge"))
        if key in charges:
            raise HandcheckError(f"{what}: {key[0]} {key[1]} reported twice")
        charges[key] = record
    result = {"q_peak": setup["q_peak"]}
    for pin in pins:
        values = {}
        for edge, sense in (("rise", -1), ("fall", 1)):
            if (pin, edge) not in charges:
                raise HandcheckError(f"{what}: no charge for {pin} {edge}")
            record = _fields(charges[(pin, edge)], ("cell_fc", "reference_fc"), what)

            # The source sinks current while its node rises, so a rising
            # swing draws a negative integral and a falling one a positive.
            for key, name in (("cell_fc", edge), ("reference_fc", f"reference_{edge}")):
                drawn = sense * record[key]
                if drawn <= 0:
                    raise HandcheckError(f"{what}: {pin} {edge} {key} {record[key]} has the wrong sign")
                values[name] = drawn / vdd
        result[pin] = values
    return result


def read_energy(lines, vdd, slew_ps, load_ff):
    what = "energy deck"
    setup = _single(lines, "SETUP", ("vdd", "slew_ps", "load_ff", "edge_a_ns", "edge_b_ns"), what)
    _echoed(setup, "vdd", vdd, what)
    _echoed(setup, "slew_ps", slew_ps, what)
    _echoed(setup, "load_ff", load_ff, what)
    window = _single(lines, "WINDOW", ("start_ns", "end_ns", "extensions", "closed"), what)
    energies = _by(lines, "ENERGY", "run", ("toggle", "quiet"), ("supply_fj", "leakage_fj"), what)
    outputs = _by(lines, "OUTPUT", "run", ("toggle", "quiet"),
                  {"toggle": ("up_ns", "down_ns", "end_v"), "quiet": ("peak_v", "end_v")}, what)
    toggle, quiet = outputs["toggle"], outputs["quiet"]
    for run in ("toggle", "quiet"):
        if energies[run]["supply_fj"] <= 0:
            raise HandcheckError(f"{what}: the {run} run drew {energies[run]['supply_fj']} fJ, the wrong sense")
    return {
        "edge_a_ns": setup["edge_a_ns"], "edge_b_ns": setup["edge_b_ns"],
        "start_ns": window["start_ns"], "end_ns": window["end_ns"],
        "extensions": window["extensions"], "closed": window["closed"],
        "toggle_fj": energies["toggle"]["supply_fj"], "toggle_leakage_fj": energies["toggle"]["leakage_fj"],
        "quiet_fj": energies["quiet"]["supply_fj"], "quiet_leakage_fj": energies["quiet"]["leakage_fj"],
        "up_ns": toggle["up_ns"], "down_ns": toggle["down_ns"], "toggle_end_v": toggle["end_v"],
        "quiet_peak_v": quiet["peak_v"], "quiet_end_v": quiet["end_v"],
    }


def sequence_misses(energy, vdd, keep_fraction, max_extensions=MAX_EXTENSIONS):
    """What the energy sequence must show before its number means anything."""
    misses = []
    if energy["closed"] != 1 or energy["extensions"] > max_extensions:
        misses.append(f"window did not settle within {max_extensions} extensions of {EXTENSION_NS:g} ns")
    if not energy["edge_a_ns"] < energy["up_ns"] < energy["edge_b_ns"]:
        misses.append(f"toggle run: Q rose at {energy['up_ns']} ns, not after edge a")
    if not energy["edge_b_ns"] < energy["down_ns"] < energy["end_ns"]:
        misses.append(f"toggle run: Q fell at {energy['down_ns']} ns, not after edge b")
    if energy["quiet_peak_v"] > keep_fraction * vdd:
        misses.append(f"quiet run: Q reached {energy['quiet_peak_v']} V")
    for run in ("toggle", "quiet"):
        if abs(energy[f"{run}_end_v"]) > RAIL_FRACTION * vdd:
            misses.append(f"{run} run: Q at {energy[f'{run}_end_v']} V at the window end")
    return misses


def energy_figures(energy, vdd, load_ff):
    """Leakage-free difference of the runs, and that less the load's C * Vdd^2, in fJ."""
    toggle = energy["toggle_fj"] - energy["toggle_leakage_fj"]
    quiet = energy["quiet_fj"] - energy["quiet_leakage_fj"]
    load = load_ff * vdd * vdd
    return {"difference_fj": toggle - quiet, "load_fj": load, "internal_fj": toggle - quiet - load}


# Decks

class Handchecks:
    def __init__(self, variant, corner="tt", build="build", library=None, measurement=None):
        self.job = measure.Job(CELL, variant, corner, build=build)
        self.description = self.job.description
        self.clock = self.description["clock"]
        self.data = self.description["store"]["pin"]
        self.output = self.description["outputs"][0]
        self.vdd = self.job.corner_values["vdd"]
        self.library_path = Path(library or LIBRARY.format(variant=variant, corner=corner))
        self.measurement_path = Path(measurement or MEASUREMENT.format(variant=variant, corner=corner, cell=CELL))
        self.library = read_library(self.library_path, CELL, self.clock, self.data, self.output)
        slews = self.library["clock_slews"]
        self.capacitance_slew_ns = slews[len(slews) // 2]

    def same_netlist(self):
        """The library's numbers are only comparable on the netlist they were measured on."""
        if not self.measurement_path.is_file():
            raise HandcheckError(f"{self.measurement_path}: no such measurement file")
        try:
            recorded = json.loads(self.measurement_path.read_text())["netlist"]["sha256"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise HandcheckError(f"{self.measurement_path}: no netlist digest ({error})") from None
        digest = netlist.file_sha256(self.job.netlist)
        if digest != recorded:
            raise HandcheckError(f"{self.job.netlist} has sha256 {digest}, the library was measured on {recorded}")

    def capacitance_deck(self):
        text, again = decks.render_twice(
            "check_capacitance.sp.j2",
            side=measure.side_levels(self.description),
            clock=self.clock,
            data=self.data,
            slew_s=self.capacitance_slew_ns * 1e-9,
            load_f=ENERGY_LOAD_PF * 1e-12,
            reference_f=REFERENCE_FF * 1e-15,
            high_ns=HIGH_NS,
            lead_ns=LEAD_NS,
            tail_ns=TAIL_NS,
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", "capacitance"), text, again=again)

    def energy_deck(self, settle_fj=SETTLE_FJ, max_extensions=MAX_EXTENSIONS):
        runs = []
        for name in ("toggle", "quiet"):
            ports = [f"{net}_{name}" if net in ("vdd", "dat", "q") else net
                     for net in measure.nets(self.description)]
            runs.append({"name": name, "ports": ports})
        text, again = decks.render_twice(
            "check_energy.sp.j2",
            side=measure.side_levels(self.description),
            clock=self.clock,
            output=self.output,
            runs=runs,
            slew_s=ENERGY_SLEW_NS * 1e-9,
            load_f=ENERGY_LOAD_PF * 1e-12,
            high_ns=HIGH_NS,
            extension_ns=EXTENSION_NS,
            settle_fj=settle_fj,
            max_extensions=max_extensions,
            leakage_ns=LEAKAGE_NS,
            **self.job.common(),
        )
        return pool.Deck(self.job.name("handcheck", "energy"), text, again=again)

    def run(self, decks_, jobs=2):
        results = pool.run_decks(decks_, jobs=jobs, cache_dir=str(self.job.build / "cache"),
                                 work_dir=str(self.job.build / "run"), progress=False)
        for name, result in results.items():
            if result.status != "ok":
                raise HandcheckError(f"{name}: {result.reason}\n{result.log_tail}")
        return {name: result.lines for name, result in results.items()}

    # Checks

    def capacitance_check(self, lines):
        check = Check("capacitance")
        values = read_capacitance(lines, (self.clock, self.data), self.vdd,
                                  self.capacitance_slew_ns * 1e3, REFERENCE_FF)
        keep = self.job.spec["criterion"]["keep_rail_fraction"]
        if values["q_peak"] > keep * self.vdd:
            check.misses.append(f"Q reached {values['q_peak']} V while it should hold 0")
        for pin in (self.clock, self.data):
            for edge in ("rise", "fall"):
                check.references.append(compare(f"beside {pin}, {edge}", REFERENCE_FF,
                                                values[pin][f"reference_{edge}"], REFERENCE_BOUND, unit="fF"))
        for pin in (self.clock, self.data):
            written = {key: value * 1e3 for key, value in self.library["pins"][pin].items()}
            check.comparisons += compare_capacitance(pin, values[pin], written)
        return check

    def energy_check(self, lines):
        check = Check("energy")
        energy = read_energy(lines, self.vdd, ENERGY_SLEW_NS * 1e3, ENERGY_LOAD_PF * 1e3)
        check.misses += sequence_misses(energy, self.vdd, self.job.spec["criterion"]["keep_rail_fraction"])
        figures = energy_figures(energy, self.vdd, ENERGY_LOAD_PF * 1e3)
        written = {key: table_point(self.library["power"][key], ENERGY_SLEW_NS, ENERGY_LOAD_PF,
                                    f"{self.output} {key}") * 1e3
                   for key in ("rise_power", "fall_power")}
        check.comparisons.append(compare_energy(figures["internal_fj"], written["rise_power"],
                                                written["fall_power"]))
        check.notes = {**energy, **figures, **{f"written_{key}_fj": value for key, value in written.items()}}
        return check

    def checks(self, jobs=2):
        self.same_netlist()
        capacitance, energy = self.capacitance_deck(), self.energy_deck()
        lines = self.run([capacitance, energy], jobs)
        return self.capacitance_check(lines[capacitance.name]), self.energy_check(lines[energy.name])


# Report

def _verdict(ok):
    return "pass" if ok else "MISS"


def _row(comparison):
    c = comparison
    return (f"| {c.figure} | {c.reference:.4f} | {c.value:.4f} | "
            f"{100 * c.difference / c.reference:+.2f} | {100 * c.limit / c.reference:g} | {_verdict(c.ok)} |")


def report(checks, command, variant, corner, library_path, capacitance_slew_ns):
    capacitance, energy = checks
    notes = energy.notes
    (comparison,) = energy.comparisons
    share = 100 * comparison.difference / comparison.reference
    lines = [
        f"# Second simulations of dfxtp_1, {variant} netlist, {corner}",
        "",
        f"Generated by `{command}`. Both decks run the {variant} netlist of {CELL} at {corner}, and their "
        f"results are compared with {library_path}. Every bound is a share of the value simulated here, "
        f"or for a known capacitor, of its own value.",
        "",
        "## Pin capacitance",
        "",
        f"One deck drives CLK and D of the cell and, beside it, a {REFERENCE_FF:g} fF ideal capacitor for "
        f"each pin from a source of its own with the same waveform. Each edge is a ramp of "
        f"{capacitance_slew_ns} ns slew (the middle of the library's CLK index). The CLK edges come with "
        f"D low and Q holding 0. D rises and falls inside one CLK high phase, so it is never captured. "
        f"Capacitance is the charge drawn from the source from {LEAD_NS:g} ns before the ramp to "
        f"{TAIL_NS:g} ns after it, over Vdd. The known capacitor must come out within "
        f"{100 * REFERENCE_BOUND:g} %, and the written rise_capacitance and fall_capacitance within "
        f"{100 * CAPACITANCE_BOUND:g} % of the simulated pin.",
        "",
        "| Known capacitor | Value fF | Simulated fF | Difference % | Bound % | Result |",
        "|---|---|---|---|---|---|",
        *[_row(c) for c in capacitance.references],
        "",
        "| Written figure | Simulated fF | Written fF | Difference % | Bound % | Result |",
        "|---|---|---|---|---|---|",
        *[_row(c) for c in capacitance.comparisons],
        "",
        *[f"Miss: {miss}." for miss in capacitance.misses],
        f"Capacitance check: {_verdict(capacitance.ok)}.",
        "",
        "## Q energy over a whole cycle",
        "",
        f"A second deck runs two copies of the cell on one CLK ({ENERGY_SLEW_NS:g} ns slew, {HIGH_NS} ns "
        f"high and low phases), each with its own supply, D source and {ENERGY_LOAD_PF * 1e3:g} fF load on "
        f"Q. After edge 0 stores 0, the toggle run takes Q up at edge a ({notes['edge_a_ns']:.3f} ns) and "
        f"down at edge b ({notes['edge_b_ns']:.3f} ns). The quiet run raises D at the same time and brings "
        f"it back before edge a, so Q stays at 0 while D makes the same number of edges. D moves only in "
        f"the CLK low phases, about {HIGH_NS / 4:g} ns from the nearest CLK edge, so every D edge flips the "
        f"master latch in both runs alike.",
        "",
        f"The supply energy of each run is integrated over the same window. The window closes once neither "
        f"run's energy, less leakage, moves by more than {SETTLE_FJ:g} fJ over a further "
        f"{EXTENSION_NS:g} ns, at most {MAX_EXTENSIONS} extensions. Leakage is the supply current averaged "
        f"over the {LEAKAGE_NS:g} ns before the window. That stretch still carries settling current from "
        f"edge 0, far above the DC leakage, but both runs share it, so it drops out of their difference. "
        f"The supply charges the load once per rise and fall, so C_load * Vdd^2 comes off the difference, "
        f"and the rest is compared with the written rise_power plus fall_power of Q related to CLK at "
        f"{ENERGY_SLEW_NS:g} ns and {ENERGY_LOAD_PF:g} pF. The bound is {100 * ENERGY_BOUND:g} % or "
        f"{ENERGY_FLOOR_FJ:g} fJ, whichever is larger.",
        "",
        "| Quantity | Value |",
        "|---|---|",
        f"| window | {notes['start_ns']:.3f} to {notes['end_ns']:.3f} ns, {notes['extensions']} extensions, "
        f"{'closed' if notes['closed'] == 1 else 'open'} |",
        f"| Q in the toggle run | up at {notes['up_ns']:.3f} ns, down at {notes['down_ns']:.3f} ns |",
        f"| Q peak in the quiet run | {notes['quiet_peak_v'] * 1e3:.3f} mV |",
        f"| supply energy, toggle run | {notes['toggle_fj']:.3f} fJ "
        f"(leakage {notes['toggle_leakage_fj']:.3f} fJ) |",
        f"| supply energy, quiet run | {notes['quiet_fj']:.3f} fJ "
        f"(leakage {notes['quiet_leakage_fj']:.3f} fJ) |",
        f"| leakage-free difference | {notes['difference_fj']:.3f} fJ |",
        f"| C_load * Vdd^2 | {notes['load_fj']:.3f} fJ |",
        f"| simulated rise plus fall energy | {comparison.reference:.3f} fJ |",
        f"| written rise_power | {notes['written_rise_power_fj']:.3f} fJ |",
        f"| written fall_power | {notes['written_fall_power_fj']:.3f} fJ |",
        f"| written rise_power + fall_power | {comparison.value:.3f} fJ |",
        f"| difference | {comparison.difference:+.3f} fJ ({share:+.1f} %) |",
        f"| bound | {comparison.limit:.3f} fJ |",
        "",
        *[f"Miss: {miss}." for miss in energy.misses],
        f"Energy check: {_verdict(energy.ok)}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stela.handchecks")
    parser.add_argument("--variant", choices=measure.VARIANTS, default="extracted")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", help="Liberty to check (default lib/VARIANT/CORNER/...)")
    parser.add_argument("--measurement",
                        help="measurement file of the library (default lib/VARIANT/CORNER/measure/...)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--pending", help="a list of open rows; a miss listed there as handchecks:NAME "
                                          "is reported but does not fail")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        listed = set()
        if args.pending:
            listed = {key for key, _ in pending.read(args.pending) if key.startswith("handchecks:")}
        handchecks = Handchecks(args.variant, args.corner, args.build, args.library, args.measurement)
        checks = handchecks.checks(args.jobs)
    except (HandcheckError, measure.MeasureError, decks.DeckError, netlist.NetlistError, FileNotFoundError,
            RuntimeError, pending.PendingError) as error:
        print(f"handchecks: {error}", file=sys.stderr)
        return 2
    command = " ".join(["python -m stela.handchecks", *(argv if argv is not None else sys.argv[1:])])
    text = report(checks, command, args.variant, args.corner, handchecks.library_path,
                  handchecks.capacitance_slew_ns)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    for check in checks:
        print(f"{check.name}: {_verdict(check.ok)}")
        for c in check.references + check.comparisons:
            print(f"  {c.figure}: {c.value:.4f} {c.unit} against {c.reference:.4f} {c.unit}, "
                  f"limit {c.limit:.4f} {c.unit}, {_verdict(c.ok)}")
        for miss in check.misses:
            print(f"  miss: {miss}")
    print(args.out)
    return verdict(checks, listed)


def verdict(checks, listed):
    """0 when every check passes or misses under a listed row, 1 otherwise.

    A listed row under which the check now passes fails too, so it gets removed."""
    status = 0
    for check in checks:
        key = f"handchecks:{check.name}"
        if not check.ok and key in listed:
            print(f"{key}: listed miss")
        elif not check.ok:
            status = 1
        elif key in listed:
            print(f"{key}: passes, so its row must be removed from the list", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Characterisation of one cell: decks, runs, audit and the measurement file."""

import json
import os
import tomllib
from pathlib import Path

import numpy as np

from stela.liberty.library import read_header
from stela.measure import constraints, delays, energy, leakage, power, search
from stela.spice import deck as decks
from stela.spice import netlist, pool

CELLS = decks.CELLS
VARIANTS = ("extracted", "plain")
CRITERIA = ("pushout", "pass-fail")


# full index positions kept by the sample (first, middle, last of seven)
SAMPLE = (0, 3, 6)


class MeasureError(Exception):
    pass


def load_cells(path=CELLS):
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such cell description file")
    with open(path, "rb") as handle:
        return tomllib.load(handle)["cell"]


def grid(low, high, count):
    return [float(f"{value:.7g}") for value in np.geomspace(low, high, count)]


def indices(header, sample=False, points=7, chosen=None):
    """Our own index points, spread geometrically over the kit's ranges. The sample keeps the
    first, middle and last of each, or for a cell whose description chooses its sample, the one
    delay point (slew, load) and the one constraint point (clock, data) it names. Constraints are
    searched at the smallest load of the full grid."""
    ranges = header["index_ranges"]
    slews = grid(*ranges["delay"]["index_1"], points)
    loads = grid(*ranges["delay"]["index_2"], points)
    constraint = grid(*ranges["constraint"]["index_1"], points)
    data = list(constraint)
    search_load = loads[0]
    if sample and chosen is not None:
        try:
            (i, j), (k, m) = chosen["delay"], chosen["constraint"]
            return {"slews": [slews[i]], "loads": [loads[j]], "constraint": [constraint[k]], "data": [data[m]],
                    "search_load": search_load}
        except (KeyError, TypeError, ValueError, IndexError):
            raise MeasureError(f"sample {chosen!r} is not a delay and a constraint index point") from None
    if sample:
        slews = [slews[i] for i in SAMPLE]
        loads = [loads[i] for i in SAMPLE]
        constraint = [constraint[i] for i in SAMPLE]
        data = list(constraint)
    return {"slews": slews, "loads": loads, "constraint": constraint, "data": data, "search_load": search_load}


def nets(description):
    """Deck net of every port: supplies, clock, data, output, side pins."""
    store = description["store"]
    output = description["outputs"][0]
    named = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", output: "q", store["pin"]: "dat"}
    named[store.get("clock", store.get("enable"))] = "clk"
    result = []
    for port in description["ports"]:
        result.append(named.get(port, f"side_{port.lower()}"))
    return result


def side_levels(description, extra=None):
    """Levels of the inputs other than the clock and the store pin: the store's side levels, then
    extra, and 0 for any pin that neither names."""
    levels = dict(description["store"].get("side", {}))
    levels.update(extra or {})
    store = description["store"]
    clock = store.get("clock", store.get("enable"))
    for pin in description["inputs"]:
        if pin not in (clock, store["pin"]):
            levels.setdefault(pin, 0)
    return levels


class Job:
    """Everything one characterisation run of a cell needs."""

    def __init__(self, cell, variant, corner="tt", sample=False, criterion="pushout", build="build",
                 delay_only=False, searches_only=False, arcs=None):
        if variant not in VARIANTS:
            raise MeasureError(f"unknown variant {variant!r}")
        if criterion not in CRITERIA:
            raise MeasureError(f"unknown criterion {criterion!r}")
        self.cell = cell
        self.variant = variant
        self.corner = corner
        self.sample = sample
        self.criterion = criterion
        self.delay_only = delay_only
        self.searches_only = searches_only
        if delay_only and searches_only:
            raise MeasureError("a run is either delay only or searches only")
        self.arcs = None if arcs is None else set(arcs)
        if self.arcs is not None and not (searches_only or delay_only):
            raise MeasureError("a choice of arcs is for a searches-only or a delay-only run")
        self.build = Path(build)
        descriptions = load_cells()
        if cell not in descriptions:
            raise MeasureError(f"{cell} is not in {CELLS}")
        self.description = descriptions[cell]
        # the clock's delay deck also measures the clock and data capacitances, so it is timed only
        # in a whole run, which writes them together
        kind = "delay" if delay_only else "constraint"
        known = {arc["timing_type"] for arc in self.description.get(kind, [])
                 if kind == "constraint" or arc["timing_type"] in delays.ASYNC}
        if self.arcs is not None and (not self.arcs or not self.arcs <= known):
            raise MeasureError(f"{cell}: {kind} arcs {sorted(self.arcs)} are not among {sorted(known)}")
        if self.description["group"] != "ff":
            raise MeasureError(f"{cell}: group {self.description['group']} has no decks yet")
        self.spec = decks.load_spec()
        self.limits = search.load_limits()
        self.header = read_header(decks.kit_liberty(corner), cell=cell)
        self.index = indices(self.header, sample, chosen=self.description.get("sample"))
        self.netlist = netlist.netlist_path(variant, cell, str(self.build))
        if not self.netlist.is_file():
            raise MeasureError(f"netlist missing: {self.netlist} (run stela netlist first)")
        self.corner_values = decks.CORNERS[corner]
        self.energy_settings = energy.load_settings()
        self.searches = constraints.Searches(self)
        self.delays = delays.Delays(self, side_levels(self.description))
        self.power = power.Power(self, side_levels(self.description))
        self.leakage = leakage.Leakage(self, side_levels(self.description), nets(self.description))
        self.retried = 0

    @property
    def tag(self):
        return "sample" if self.sample else "full"

    @property
    def fastest_slew_ns(self):
        """The fastest slew of the full constraint grid, at which a trial's store pulse and level set
        ramp, so that a sample deck lays its trials out exactly as the full build's."""
        return float(self.header["index_ranges"]["constraint"]["index_1"][0])

    @property
    def default_criterion(self):
        return self.criterion == self.spec["criterion"]["default"]

    def measure_path(self):
        folder = self.build / self.variant / ("sample" if self.sample else "") / "measure" / self.corner
        if not self.default_criterion:
            folder = folder / self.criterion
        return folder / f"{self.cell}.json"

    def common(self):
        thresholds = self.header["thresholds"]
        return {
            "cell": self.cell,
            "variant": self.variant,
            "corner": self.corner,
            "models": os.path.relpath(decks.section_library(self.corner_values["section"], self.build / "models").resolve(),
                                      (self.build / "run" / "x").resolve()),
            "section": self.corner_values["section"],
            "netlist": os.path.relpath(self.netlist.resolve(), (self.build / "run" / "x").resolve()),
            "temp": self.corner_values["temp"],
            "vdd": self.corner_values["vdd"],
            "ports": nets(self.description),
            "out_rise": thresholds["output_threshold_pct_rise"],
            "out_fall": thresholds["output_threshold_pct_fall"],
            "slew_lower": thresholds["slew_lower_threshold_pct_rise"],
            "slew_upper": thresholds["slew_upper_threshold_pct_rise"],
            **decks.SETTINGS,
        }

    def name(self, *parts):
        criterion = [] if self.default_criterion else [self.criterion]
        return "-".join([self.variant, self.corner, self.tag, *criterion, self.cell.split("__")[-1], *parts])

    # delay, energy and capacitance

    def delay_decks(self, arc, settings=None, tag=None):
        return self.delays.decks(arc, settings, tag)

    def _delay_rows(self, lines):
        try:
            return self.delays.rows(lines)
        except delays.DelayError as error:
            raise MeasureError(str(error)) from None

    def energy_decks(self):
        return self.power.decks()

    def _energy(self, energies, results, leakage):
        try:
            return self.power.assemble(energies, results, leakage)
        except power.PowerError as error:
            raise MeasureError(str(error)) from None

    def state_deck(self):
        return self.leakage.state_deck()

    def leakage_deck(self, lines):
        try:
            return self.leakage.deck(lines)
        except leakage.LeakageError as error:
            raise MeasureError(f"{self.cell}: {error}") from None

    def _leakage(self, lines):
        try:
            return self.leakage.parse(lines)
        except leakage.LeakageError as error:
            raise MeasureError(str(error)) from None

    @property
    def leakage_gmin(self):
        return self.spec["leakage"]["gmin"]

    # constraint searches (stela/measure/constraints.py)

    def nets(self):
        return nets(self.description)

    def constraints(self):
        """The cell's constraint arcs, or those chosen for this run."""
        return self.searches.arcs()

    def search_tables(self):
        return self.searches.tables()

    def search_deck(self, arc, edge, state, points, name, **options):
        try:
            return self.searches.deck(arc, edge, state, points, name, **options)
        except constraints.ConstraintError as error:
            raise MeasureError(f"{self.cell}: {error}") from None

    # run and assemble

    def decks(self):
        try:
            delay = {delays.key(arc): self.delays.decks_of(arc) for arc in self.description.get("delay", [])}
        except delays.DelayError as error:
            raise MeasureError(f"{self.cell}: {error}") from None
        searches = [] if self.delay_only else self.search_decks()
        return delay, searches, self.energy_decks(), self.state_deck()

    def search_decks(self):
        """The first pass of the constraint searches, the coarse subgrid of every table."""
        try:
            return self.searches.coarse_decks()
        except constraints.ConstraintError as error:
            raise MeasureError(f"{self.cell}: {error}") from None

    def fine_decks(self, coarse, results):
        """The second pass, every other index point, from the first pass's answers."""
        try:
            return self.searches.fine_decks(coarse, results)
        except (constraints.ConstraintError, ValueError) as error:
            raise MeasureError(f"{self.cell}: {error}") from None

    def _run(self, everything, jobs):
        results = pool.run_decks(everything, jobs=jobs, cache_dir=str(self.build / "cache"), work_dir=str(self.build / "run"))
        self.retried += pool.retries({name: result for name, result in results.items() if result.status == "ok"})
        failed = [name for name, result in results.items() if result.status != "ok"]
        if failed:
            details = "\n".join(f"{name}: {results[name].reason}\n{results[name].log_tail}" for name in failed[:2])
            raise MeasureError(f"{len(failed)} deck(s) failed: {', '.join(failed)}\n{details}")
        return results

    def run(self, jobs=2):
        if self.searches_only:
            return self.run_searches(jobs)
        if self.arcs is not None:
            return self.run_delays(jobs)
        return run_together([self], jobs)[0]

    def existing(self):
        """The measurement file that a run of some arcs rewrites, checked to be this cell's."""
        path = self.measure_path()
        measurement = json.loads(path.read_text())
        for key in ("cell", "variant", "corner"):
            if measurement.get(key) != getattr(self, key):
                raise MeasureError(f"{path}: {key} {measurement.get(key)!r}, not {getattr(self, key)!r}")
        return measurement

    def run_delays(self, jobs=2):
        """Only the chosen asynchronous delay arcs, replaced in the existing measurement file, so
        that every other figure stays as it was."""
        path = self.measure_path()
        if not path.is_file():
            raise MeasureError(f"{path}: no measurement file whose delay arcs to replace")
        measurement = self.existing()
        chosen = [arc for arc in self.description["delay"] if arc["timing_type"] in self.arcs]
        try:
            planned = [(arc, self.delays.decks_of(arc)) for arc in chosen]
        except delays.DelayError as error:
            raise MeasureError(f"{self.cell}: {error}") from None
        results = self._run([d for _, group in planned for d in group], jobs)
        try:
            entries = [self.delays.assemble(arc, group, results)[0] for arc, group in planned]
        except delays.DelayError as error:
            raise MeasureError(f"{self.cell}: {error}") from None
        timed = {delays.key(entry): entry for entry in entries}
        if timed.keys() - {delays.key(entry) for entry in measurement["arcs"] if entry["kind"] == "delay"}:
            raise MeasureError(f"{path}: holds no entry of {sorted(self.arcs)} to replace")
        measurement["arcs"] = [timed.get(delays.key(entry), entry) if entry["kind"] == "delay" else entry
                               for entry in measurement["arcs"]]
        measurement["clear"] = dict(self.spec["clear"])
        cost = pool.Cost()
        cost.add([results[d.name] for _, group in planned for d in group],
                 sum(len(entry["states"]["sides"]) * len(self.index["slews"]) * len(self.index["loads"])
                     for entry in entries))
        measurement["delays"] = {"netlist": self.record()["netlist"], "settings": dict(decks.SETTINGS),
                                 "arcs": sorted(self.arcs), "retried_transients": self.retried,
                                 "cost": cost.record()}
        return measurement

    def run_searches(self, jobs=2):
        """Only the constraint searches. They replace their arcs in the measurement file where one
        exists, so a rebuilt search leaves every other figure as it was."""
        coarse = self.search_decks()
        results = self._run([d for d, _ in coarse], jobs)
        fine = self.fine_decks(coarse, results)
        results.update(self._run([d for d, _ in fine], jobs))
        searches = coarse + fine
        path = self.measure_path()
        if path.is_file():
            measurement = self.existing()
        else:
            measurement = self.record()
            measurement["searches_only"] = True
        rebuilt = {arc["timing_type"] for arc in self.constraints()}
        measurement["arcs"] = [arc for arc in measurement["arcs"]
                               if arc["kind"] != "constraint" or arc["timing_type"] not in rebuilt]
        measurement["failures"] = [failure for failure in measurement["failures"]
                                   if failure.get("timing_type") not in rebuilt]
        measurement["criterion"] = self.record()["criterion"]
        measurement["searches"] = {"netlist": self.record()["netlist"], "settings": dict(decks.CONSTRAINT_SETTINGS),
                                   "layout": dict(self.spec["layout"]), "arcs": sorted(rebuilt),
                                   "retried_transients": self.retried,
                                   "cost": search_cost(searches, results)}
        measurement["arcs"] += self.constraint_arcs(searches, results, measurement["failures"])
        return measurement

    def record(self):
        """The head of a measurement file: what was simulated, and how."""
        return {
            "cell": self.cell,
            "variant": self.variant,
            "corner": self.corner,
            "netlist": {"path": str(self.netlist), "sha256": netlist.file_sha256(self.netlist)},
            "criterion": {
                "name": self.criterion,
                "pushout_fraction": self.spec["criterion"]["pushout_fraction"],
                "t_settle_ns": self.spec["criterion"]["t_settle_ns"],
            },
            "simulator": pool.ngspice_version(),
            "settings": dict(decks.SETTINGS),
            "constraint_settings": dict(decks.CONSTRAINT_SETTINGS),
            "layout": dict(self.spec["layout"]),
            "clear": dict(self.spec["clear"]),
            "arcs": [],
            "failures": [],
        }

    def assemble(self, delay, searches, leakage, results, energies):
        measurement = self.record()
        measurement["retried_transients"] = self.retried
        if self.delay_only:
            measurement["delay_only"] = True
        pins = {}
        for arc in self.description.get("delay", []):
            try:
                entry, capacitances = self.delays.assemble(arc, delay[delays.key(arc)], results)
            except delays.DelayError as error:
                raise MeasureError(f"{self.cell}: {error}") from None
            measurement["arcs"].append(entry)
            pins.update(capacitances)
        measurement["pins"] = pins
        measurement["leakage"] = self._leakage(results[leakage.name].lines)
        measurement["internal_power"], measurement["energy"] = self._energy(energies, results, measurement["leakage"])
        pins.update(power.Power.pins(measurement["energy"]))

        if not self.delay_only:
            measurement["arcs"] += self.constraint_arcs(searches, results, measurement["failures"])
        return measurement

    def constraint_arcs(self, searches, results, failures):
        try:
            return self.searches.assemble(searches, results, failures)
        except (constraints.ConstraintError, ValueError) as error:
            raise MeasureError(f"{self.cell}: {error}") from None


internal_nodes = leakage.internal_nodes


def run_together(jobs_, jobs=2):
    """Several cells' runs through one pool, so that no core waits for the last deck of a cell
    while another cell's decks are queued. The first round holds the delay, energy and state decks
    and the coarse searches; the second the leakage decks and the searches that start from the
    coarse answers. Returns the measurement of each job in order."""
    if any(job.searches_only or job.arcs is not None for job in jobs_):
        raise MeasureError("a run of some arcs goes cell by cell")
    if len({str(job.build) for job in jobs_}) != 1:
        raise MeasureError("the runs do not share one build folder")
    planned, everything = [], []
    for job in jobs_:
        delay, coarse, energies, state = job.decks()
        own = [d for group in delay.values() for d in group] + [d for d, _ in coarse]
        own += [d for d, _ in energies] + [state]
        planned.append([job, delay, coarse, energies, state, own])
        everything += own
    results = _run_shared(jobs_[0], everything, jobs)
    second = []
    for entry in planned:
        job, coarse, state = entry[0], entry[2], entry[4]
        leakage_ = job.leakage_deck(results[state.name].lines)
        fine = [] if job.delay_only else job.fine_decks(coarse, results)
        entry += [leakage_, fine]
        second += [leakage_] + [d for d, _ in fine]
    results.update(_run_shared(jobs_[0], second, jobs))
    measurements = []
    for job, delay, coarse, energies, _, own, leakage_, fine in planned:
        names = {d.name for d in own} | {leakage_.name} | {d.name for d, _ in fine}
        job.retried += pool.retries({name: results[name] for name in names})
        measurement = job.assemble(delay, coarse + fine, leakage_, results, energies)
        if not job.delay_only:
            measurement["search_cost"] = search_cost(coarse + fine, results)
        measurements.append(measurement)
    return measurements


def search_cost(searches, results):
    """Transients, time steps and core-seconds of the search decks, and the points they searched."""
    cost = pool.Cost()
    cost.add([results[deck_.name] for deck_, _ in searches], sum(len(where) for _, where in searches))
    return cost.record()


def _run_shared(job, everything, jobs):
    names = [d.name for d in everything]
    if len(set(names)) != len(names):
        raise MeasureError("two decks of the run share a name")
    results = pool.run_decks(everything, jobs=jobs, cache_dir=str(job.build / "cache"), work_dir=str(job.build / "run"))
    failed = [name for name, result in results.items() if result.status != "ok"]
    if failed:
        details = "\n".join(f"{name}: {results[name].reason}\n{results[name].log_tail}" for name in failed[:2])
        raise MeasureError(f"{len(failed)} deck(s) failed: {', '.join(failed)}\n{details}")
    return results


def write(measurement, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(measurement, indent=1) + "\n")
    temporary.replace(path)
    return path

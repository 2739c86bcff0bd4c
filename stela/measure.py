"""Characterisation of one cell: decks, runs, audit and the measurement file."""

import json
import math
import os
import tomllib
from pathlib import Path

import numpy as np

from stela import deck as decks
from stela import energy, netlist, pool, search, tables
from stela.liberty import read_header

CELLS = Path("cells/sky130_fd_sc_hd.toml")
VARIANTS = ("extracted", "plain")
CRITERIA = ("pushout", "pass-fail")

DELAY_KEYS = ("cell_rise_ps", "rise_transition_ps", "cell_fall_ps", "fall_transition_ps")
CAP_KEYS = ("clock_rise_ff", "clock_fall_ff", "data_rise_ff", "data_fall_ff")

# full index positions kept by the sample (first, middle, last of seven)
SAMPLE = (0, 3, 6)


class MeasureError(Exception):
    pass


def load_cells(path=CELLS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)["cell"]


def grid(low, high, count):
    return [float(f"{value:.7g}") for value in np.geomspace(low, high, count)]


def indices(header, sample=False, points=7):
    """Our own index points, spread geometrically over the kit's ranges."""
    ranges = header["index_ranges"]
    slews = grid(*ranges["delay"]["index_1"], points)
    loads = grid(*ranges["delay"]["index_2"], points)
    constraint = grid(*ranges["constraint"]["index_1"], points)
    if sample:
        slews = [slews[i] for i in SAMPLE]
        loads = [loads[i] for i in SAMPLE]
        constraint = [constraint[i] for i in SAMPLE]
    return {"slews": slews, "loads": loads, "constraint": constraint}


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
    levels = dict(description["store"].get("side", {}))
    levels.update(extra or {})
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
        if self.arcs is not None and not searches_only:
            raise MeasureError("a choice of constraint arcs is for a searches-only run")
        self.build = Path(build)
        descriptions = load_cells()
        if cell not in descriptions:
            raise MeasureError(f"{cell} is not in {CELLS}")
        self.description = descriptions[cell]
        known = {arc["timing_type"] for arc in self.description.get("constraint", [])}
        if self.arcs is not None and (not self.arcs or not self.arcs <= known):
            raise MeasureError(f"{cell}: constraint arcs {sorted(self.arcs)} are not among {sorted(known)}")
        if self.description["group"] != "ff":
            raise MeasureError(f"{cell}: group {self.description['group']} has no decks yet")
        self.spec = decks.load_spec()
        self.limits = search.load_limits()
        self.header = read_header(decks.kit_liberty(corner), cell=cell)
        self.index = indices(self.header, sample)
        self.netlist = netlist.netlist_path(variant, cell, str(self.build))
        if not self.netlist.is_file():
            raise MeasureError(f"netlist missing: {self.netlist} (run stela netlist first)")
        self.corner_values = decks.CORNERS[corner]
        self.energy_settings = energy.load_settings()
        self.retried = 0

    @property
    def tag(self):
        return "sample" if self.sample else "full"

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
            "models": str(decks.models_path()),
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
        values = self.common()
        values.update(settings or {})
        result = []
        for row, slew in enumerate(self.index["slews"]):
            points = [(slew * 1e-9, load * 1e-12) for load in self.index["loads"]]
            text, again = decks.render_twice(
                "ff_delay.sp.j2",
                related_pin=arc["related_pin"],
                pin=arc["pin"],
                side=side_levels(self.description),
                points=points,
                high_ns=4,
                **values,
            )
            parts = ["delay", arc["pin"], str(row)] if tag is None else [tag, "delay", arc["pin"], str(row)]
            result.append(pool.Deck(self.name(*parts), text, again=again))
        return result

    def energy_decks(self):
        """One deck a row of slews: the input edges with the output quiet, then the output's
        rising and falling event at each load."""
        result = []
        for row, slew in enumerate(self.index["slews"]):
            (text, again), planned = energy.render(self.common(), side_levels(self.description), slew,
                                                   self.index["loads"], self.energy_settings)
            result.append((pool.Deck(self.name("energy", str(row)), text, again=again), planned))
        return result

    @property
    def leakage_gmin(self):
        return self.spec["leakage"]["gmin"]

    def leakage_states(self, own_supply):
        """One instance per leakage state, with its own input nets and, where asked, its own supply."""
        clock = self.description["clock"]
        data = self.description["store"]["pin"]
        output = self.description["outputs"][0]
        numbered = ("clk", "dat", "q", "vdd") if own_supply else ("clk", "dat", "q")
        states = []
        for k, state in enumerate(self.description["leakage_states"]):
            ports = [f"{net}{k}" if net in numbered else net.replace("side_", f"side{k}_")
                     for net in nets(self.description)]
            states.append({"q": state[output], "clock": state[clock], "data": state[data], "ports": ports})
        return states

    def state_deck(self):
        """First pass: a transient that stores each state, reporting every internal node."""
        text = decks.render("ff_state.sp.j2", side=side_levels(self.description),
                            states=self.leakage_states(own_supply=False),
                            nodes=internal_nodes(self.netlist, self.cell), **self.common())
        return pool.Deck(self.name("state"), text)

    def leakage_deck(self, lines):
        """Second pass: one operating point with every state held by a nodeset."""
        states = self.leakage_states(own_supply=True)
        records = search.parse_lines(lines)
        for record in records:
            if record.kind == "NODE":
                states[record["state"]].setdefault("nodes", {})[record["node"]] = record["volts"]
        for state in states:
            if "nodes" not in state:
                raise MeasureError(f"{self.cell}: the state deck reported no nodes")
        values = self.common()
        values["gmin"] = self.leakage_gmin
        text = decks.render("ff_leakage.sp.j2", side=side_levels(self.description), states=states, **values)
        return pool.Deck(self.name("leakage"), text)

    # constraint searches

    def constraints(self):
        """The cell's constraint arcs, or those chosen for this run."""
        return [arc for arc in self.description.get("constraint", [])
                if self.arcs is None or arc["timing_type"] in self.arcs]

    def search_tables(self):
        """Every (arc, table, state) of the constraint arcs of this run."""
        for arc in self.constraints():
            for edge in ("rise", "fall"):
                for number, state in enumerate(arc.get(edge, [])):
                    yield arc, edge, number, state

    def search_decks(self, arc, edge, number, state):
        result = []
        for row, clock_slew in enumerate(self.index["constraint"]):
            points = [(clock_slew, data_slew) for data_slew in self.index["constraint"]]
            name = self.name(arc["timing_type"], edge, f"state{number}", str(row))
            result.append(self.search_deck(arc, edge, state, points, name))
        return result

    def search_deck(self, arc, edge, state, points, name, listed=None, starts=None, settings=None,
                    resolution_ps=None):
        """One constraint deck over points (clock slew, data slew in ns): a search at each
        point, or with listed, trials at the given offsets (ps) of each point. A search
        starts from starts (ps) where given, else from its finished neighbour."""
        kind = arc["timing_type"].split("_")[0]
        if kind not in ("setup", "hold"):
            raise MeasureError(f"{self.cell}: {arc['timing_type']} has no deck yet")
        if arc["pin"] != self.description["store"]["pin"]:
            raise MeasureError(f"{self.cell}: constraint on {arc['pin']} has no deck yet")
        after = 1 if edge == "rise" else 0
        before = 1 - after
        captured = after if kind == "setup" else before
        expected = state["q"] if state["class"] == "keep" else 1 - state["q"]
        if expected != captured:
            raise MeasureError(f"{self.cell} {arc['timing_type']} {edge}: state {state} contradicts the edge")
        if listed is not None and (len(listed) != len(points) or not all(listed)):
            raise MeasureError(f"{name}: every point needs at least one listed offset")
        if listed is not None and starts is None:
            starts = [offsets[0] for offsets in listed]
        if starts is not None and len(starts) != len(points):
            raise MeasureError(f"{name}: {len(starts)} start guesses for {len(points)} points")
        criterion = self.spec["criterion"]
        limits = self.spec["search"]
        values = self.common()
        values.update(settings or {})
        first, total = [], 0
        for offsets in listed or []:
            first.append(total)
            total += len(offsets)
        text, again = decks.render_twice(
            "ff_search.sp.j2",
            pin=arc["pin"],
            timing_type=arc["timing_type"],
            constraint=f"{edge}_constraint",
            state=state,
            side=side_levels(self.description, state.get("side")),
            load_pf=self.index["loads"][0],
            points=[(clock * 1e-9, data * 1e-9) for clock, data in points],
            before=before,
            after=after,
            captured=captured,
            kind=kind,
            criterion=self.criterion,
            pushout_fraction=criterion["pushout_fraction"],
            t_settle_ns=criterion["t_settle_ns"],
            rail_fraction=criterion["keep_rail_fraction"],
            start_ps=100 if kind == "setup" else 0,
            step_ps=limits["start_step_ps"],
            max_bracket=limits["max_bracket_steps"],
            max_bisect=limits["max_bisect_steps"],
            resolution_ps=limits["resolution_ps"] if resolution_ps is None else resolution_ps,
            agree_ps=limits["relaxed_agree_ps"],
            max_relaxed=limits["max_relaxed_doublings"],
            listed=[[float(offset) for offset in offsets] for offsets in listed] if listed else None,
            listed_first=first,
            starts=[round(float(start), 4) for start in starts] if starts is not None else None,
            **values,
        )
        return pool.Deck(name, text, again=again)

    # run and assemble

    def decks(self):
        delay = {arc["pin"]: self.delay_decks(arc) for arc in self.description.get("delay", [])}
        searches = {}
        if not self.delay_only:
            searches = {(arc["timing_type"], edge, number): self.search_decks(arc, edge, number, state)
                        for arc, edge, number, state in self.search_tables()}
        return delay, searches, self.energy_decks(), self.state_deck()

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
        delay, searches, energies, state = self.decks()
        everything = [d for group in delay.values() for d in group]
        everything += [d for group in searches.values() for d in group]
        everything += [d for d, _ in energies]
        everything.append(state)
        results = self._run(everything, jobs)
        leakage = self.leakage_deck(results[state.name].lines)
        results.update(self._run([leakage], jobs))
        return self.assemble(delay, searches, leakage, results, energies)

    def run_searches(self, jobs=2):
        """Only the constraint searches. They replace their arcs in the measurement file where one
        exists, so a rebuilt search leaves every other figure as it was."""
        searches = {(arc["timing_type"], edge, number): self.search_decks(arc, edge, number, state)
                    for arc, edge, number, state in self.search_tables()}
        results = self._run([d for group in searches.values() for d in group], jobs)
        path = self.measure_path()
        if path.is_file():
            measurement = json.loads(path.read_text())
            for key in ("cell", "variant", "corner"):
                if measurement.get(key) != getattr(self, key):
                    raise MeasureError(f"{path}: {key} {measurement.get(key)!r}, not {getattr(self, key)!r}")
        else:
            measurement = self.record()
            measurement["searches_only"] = True
        rebuilt = {arc["timing_type"] for arc in self.constraints()}
        measurement["arcs"] = [arc for arc in measurement["arcs"]
                               if arc["kind"] != "constraint" or arc["timing_type"] not in rebuilt]
        measurement["failures"] = [failure for failure in measurement["failures"]
                                   if failure.get("timing_type") not in rebuilt]
        measurement["criterion"] = self.record()["criterion"]
        measurement["searches"] = {"netlist": self.record()["netlist"], "settings": dict(decks.SETTINGS),
                                   "arcs": sorted(rebuilt), "retried_transients": self.retried}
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
            rows = [self._delay_rows(results[d.name].lines) for d in delay[arc["pin"]]]
            tables_ = {key: [[point[key] for point in row] for row in rows] for key in
                       ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            measurement["arcs"].append({
                "kind": "delay", "related_pin": arc["related_pin"], "pin": arc["pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "index_1": self.index["slews"], "index_2": self.index["loads"], "tables": tables_,
            })
            if arc["related_pin"] == self.description["clock"]:
                clock = self.description["clock"]
                data = self.description["store"]["pin"]
                middle = rows[len(rows) // 2][0]
                pins[clock] = {"rise_capacitance": middle["clock_rise_cap"], "fall_capacitance": middle["clock_fall_cap"]}
                pins[data] = {"rise_capacitance": middle["data_rise_cap"], "fall_capacitance": middle["data_fall_cap"]}
        measurement["pins"] = pins
        measurement["leakage"] = self._leakage(results[leakage.name].lines)
        measurement["internal_power"], measurement["energy"] = self._energy(energies, results, measurement["leakage"])

        if not self.delay_only:
            measurement["arcs"] += self.constraint_arcs(searches, results, measurement["failures"])
        return measurement

    def _energy(self, energies, results, leakage):
        """internal_power of the output (related to the clock) and of the clock and data pins, in
        the library's energy unit (pJ), and the record of the quiet candidates and windows."""
        clock = self.description["clock"]
        data = self.description["store"]["pin"]
        output = self.description["outputs"][0]
        vdd = self.corner_values["vdd"]
        rows = []
        for deck_, planned in energies:
            try:
                rows.append(energy.row(results[deck_.name].lines, planned, vdd, leakage,
                                       (clock, data, output), self.energy_settings))
            except (energy.EnergyError, ValueError) as error:
                raise MeasureError(f"{deck_.name}: {error}") from None
        figures = energy.tables(rows, self.index["loads"], vdd, self.energy_settings["quiet"])

        def unit(values):
            return [[round(v * 1e-3, 9) for v in row] if isinstance(row, list) else round(row * 1e-3, 9)
                    for row in values]

        slews, loads = self.index["slews"], self.index["loads"]
        power = [
            {"pin": output, "related_pin": clock, "index_1": slews, "index_2": loads,
             **{key: unit(figures["output"][key]) for key in ("rise_power", "fall_power")}},
            {"pin": clock, "index_1": slews, **{key: unit(figures["clock"][key]) for key in ("rise_power", "fall_power")}},
        ]
        for level in (0, 1):
            power.append({"pin": data, "when": ("" if level else "!") + clock, "index_1": slews,
                          **{key: unit(figures["data"][level][key]) for key in ("rise_power", "fall_power")}})
        record = {
            "settings": dict(self.energy_settings), "leakage_gmin": self.leakage_gmin,
            "most_extensions": figures["most_extensions"],
            "candidates": [{"slew": slew, **entry} for slew, entries in zip(slews, figures["candidates"])
                           for entry in entries],
        }
        return power, record

    def constraint_arcs(self, searches, results, failures):
        arcs = []
        for arc in self.constraints():
            tables_ = {}
            for edge in ("rise", "fall"):
                states = arc.get(edge, [])
                if not states:
                    continue
                per_state = []
                for number in range(len(states)):
                    rows = []
                    for deck_ in searches[(arc["timing_type"], edge, number)]:
                        outcomes = search.audit_all(results[deck_.name].lines, self.limits)
                        if sorted(outcomes) != list(range(len(self.index["constraint"]))):
                            raise MeasureError(f"{deck_.name}: points {sorted(outcomes)} in the log")
                        rows.append([outcomes[i] for i in range(len(self.index["constraint"]))])
                        for i, outcome in outcomes.items():
                            if not outcome.ok:
                                failures.append({"deck": deck_.name, "timing_type": arc["timing_type"],
                                                 "point": i, "reason": outcome.reason})
                    per_state.append(rows)
                table = []
                for i in range(len(self.index["constraint"])):
                    row = []
                    for j in range(len(self.index["constraint"])):
                        merged = tables.worst([state[i][j] for state in per_state])
                        row.append(None if merged is None or not getattr(merged, "ok", True) else
                                   round(float(merged.value) * 1e-3, 7))
                    table.append(row)
                tables_[f"{edge}_constraint"] = table
                tables_[f"{edge}_constraint_states"] = [
                    [[None if not o.ok else round(o.value * 1e-3, 7) for o in row] for row in state]
                    for state in per_state]
            arcs.append({
                "kind": "constraint", "related_pin": arc["related_pin"], "pin": arc["pin"],
                "timing_type": arc["timing_type"], "load_pf": self.index["loads"][0],
                "index_1": self.index["constraint"], "index_2": self.index["constraint"],
                "tables": {k: v for k, v in tables_.items() if not k.endswith("_states")},
                "states": {k: v for k, v in tables_.items() if k.endswith("_states")},
            })
        return arcs

    def _delay_rows(self, lines):
        records = search.parse_lines(lines)
        delay, cap = {}, {}
        for record in records:
            kind = {"DELAY": delay, "CAP": cap}.get(record.kind)
            if kind is None:
                continue
            if record["point"] in kind:
                raise MeasureError(f"delay deck reported {record.kind} point {record['point']} twice")
            kind[record["point"]] = record
        count = len(self.index["loads"])
        if sorted(delay) != list(range(count)):
            raise MeasureError(f"delay deck reported points {sorted(delay)}, expected {count}")
        row = []
        for point in range(count):
            if delay[point]["status"] != "ok" or point not in cap:
                raise MeasureError(f"delay point {point}: no output edge")
            d, c = delay[point], cap[point]
            for record, keys in ((d, DELAY_KEYS), (c, CAP_KEYS)):
                for key in keys:
                    if not isinstance(record.fields.get(key), (int, float)):
                        raise MeasureError(f"delay point {point}: {record.kind} {key} is missing or not a number")
            values = {
                "cell_rise": d["cell_rise_ps"] * 1e-3,
                "cell_fall": d["cell_fall_ps"] * 1e-3,
                "rise_transition": d["rise_transition_ps"] * 1e-3,
                "fall_transition": d["fall_transition_ps"] * 1e-3,
                "clock_rise_cap": c["clock_rise_ff"] * 1e-3,
                "clock_fall_cap": c["clock_fall_ff"] * 1e-3,
                "data_rise_cap": c["data_rise_ff"] * 1e-3,
                "data_fall_cap": c["data_fall_ff"] * 1e-3,
            }
            for key, value in values.items():
                if not math.isfinite(value):
                    raise MeasureError(f"delay point {point}: {key} is not a number")
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                        "clock_rise_cap", "clock_fall_cap", "data_rise_cap", "data_fall_cap"):
                if values[key] <= 0:
                    raise MeasureError(f"delay point {point}: {key} {values[key]} is not positive")
            row.append({k: round(v, 9) for k, v in values.items()})
        return row

    def _leakage(self, lines):
        records = [r for r in search.parse_lines(lines) if r.kind == "LEAK"]
        states = self.description["leakage_states"]
        if sorted(r["state"] for r in records) != list(range(len(states))):
            raise MeasureError("leakage deck did not report every state")
        output = self.description["outputs"][0]
        vdd = self.corner_values["vdd"]
        result = []
        for record in sorted(records, key=lambda r: r["state"]):
            state = states[record["state"]]
            power = record.fields.get("power_nw")
            if not isinstance(power, (int, float)) or not math.isfinite(power) or power <= 0:
                raise MeasureError(f"leakage state {state}: power {power!r} nW")
            level = record["q"] / vdd
            if abs(level - state[output]) > 0.1:
                raise MeasureError(f"leakage state {state}: output at {record['q']} V")
            when = "&".join(("" if state[pin] else "!") + pin for pin in state)
            result.append({"when": when, "value": round(record["power_nw"], 6)})
        return result


def internal_nodes(path, cell):
    """Nodes of the cell's subcircuit that are not its ports."""
    text = netlist.cut_subckt(path, cell)
    ports = set(netlist.subckt_ports(text))
    cards = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    nodes = []
    for line in cards:
        fields = line.split()
        if not fields or fields[0][0] in "*.":
            continue
        count = {"m": 4, "c": 2, "r": 2}.get(fields[0][0].lower())
        if count is None:
            named = [i for i, f in enumerate(fields) if "=" in f]
            if fields[0][0].lower() != "x" or not named or named[0] < 3:
                raise MeasureError(f"{cell}: cannot find the nodes of {line!r}")
            count = named[0] - 2
        for node in fields[1:1 + count]:
            if node not in ports and node not in nodes and node != "0":
                nodes.append(node)
    return nodes


def write(measurement, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(measurement, indent=1) + "\n")
    temporary.replace(path)
    return path

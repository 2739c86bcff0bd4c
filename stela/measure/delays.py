"""Delay, slew and input capacitance decks of one cell, and their parsing."""

import math

from stela.liberty import logic
from stela.measure import search
from stela.spice import deck as decks
from stela.spice import pool

# timing types of an asynchronous input moving the output (a clear or a preset), with the output's edge
ASYNC = {"clear": "fall", "preset": "rise"}
DELAY_KEYS = ("cell_rise_ps", "rise_transition_ps", "cell_fall_ps", "fall_transition_ps")
CAP_KEYS = ("clock_rise_ff", "clock_fall_ff", "data_high_rise_ff", "data_high_fall_ff", "data_low_rise_ff",
            "data_low_fall_ff")
# the data pin's two clock phases on a CAP line, each with Q quiet
PHASES = {"clock_high": "data_high", "clock_low": "data_low"}


class DelayError(Exception):
    pass


def key(arc):
    return (arc["related_pin"], arc["pin"], arc["timing_type"])


class Delays:
    """The delay decks of one characterisation run: clock to output, and an asynchronous input
    (clear or preset) to output, each with its side states."""

    def __init__(self, job, side_levels):
        self.job = job
        self.side_levels = side_levels

    def decks_of(self, arc):
        try:
            if arc["timing_type"] in ASYNC:
                return self.async_decks(arc)
            return self.decks(arc)
        except logic.LogicError as error:
            raise DelayError(str(error)) from None

    def decks(self, arc, settings=None, tag=None):
        values = self.job.common()
        values.update(settings or {})
        result = []
        for row, slew in enumerate(self.job.index["slews"]):
            points = [(slew * 1e-9, load * 1e-12) for load in self.job.index["loads"]]
            text, again = decks.render_twice(
                "ff_delay.sp.j2",
                related_pin=arc["related_pin"],
                pin=arc["pin"],
                side=self.side_levels,
                points=points,
                high_ns=4,
                **values,
            )
            parts = ["delay", arc["pin"], str(row)] if tag is None else [tag, "delay", arc["pin"], str(row)]
            result.append(pool.Deck(self.job.name(*parts), text, again=again))
        return result

    def rows(self, lines):
        records = search.parse_lines(lines)
        delay, cap = {}, {}
        for record in records:
            kind = {"DELAY": delay, "CAP": cap}.get(record.kind)
            if kind is None:
                continue
            if record["point"] in kind:
                raise DelayError(f"delay deck reported {record.kind} point {record['point']} twice")
            kind[record["point"]] = record
        count = len(self.job.index["loads"])
        if sorted(delay) != list(range(count)):
            raise DelayError(f"delay deck reported points {sorted(delay)}, expected {count}")
        row = []
        for point in range(count):
            if delay[point]["status"] != "ok" or point not in cap:
                raise DelayError(f"delay point {point}: no output edge")
            d, c = delay[point], cap[point]
            for record, keys in ((d, DELAY_KEYS), (c, CAP_KEYS)):
                for key in keys:
                    if not isinstance(record.fields.get(key), (int, float)):
                        raise DelayError(f"delay point {point}: {record.kind} {key} is missing or not a number")
            values = {
                "cell_rise": d["cell_rise_ps"] * 1e-3,
                "cell_fall": d["cell_fall_ps"] * 1e-3,
                "rise_transition": d["rise_transition_ps"] * 1e-3,
                "fall_transition": d["fall_transition_ps"] * 1e-3,
                "clock_rise_cap": c["clock_rise_ff"] * 1e-3,
                "clock_fall_cap": c["clock_fall_ff"] * 1e-3,
                **{f"{prefix}_{edge}_cap": c[f"{prefix}_{edge}_ff"] * 1e-3
                   for prefix in PHASES.values() for edge in ("rise", "fall")},
            }
            for key, value in values.items():
                if not math.isfinite(value):
                    raise DelayError(f"delay point {point}: {key} is not a number")
                if value <= 0:
                    raise DelayError(f"delay point {point}: {key} {value} is not positive")

            # D moves the master with CLK low and meets a closed master with CLK high, so each edge
            # takes the greater phase, as a side pin takes its greatest quiet state
            for edge in ("rise", "fall"):
                values[f"data_{edge}_cap"] = max(values[f"{prefix}_{edge}_cap"] for prefix in PHASES.values())
            row.append({k: round(v, 9) for k, v in values.items()})
        return row


    # asynchronous arcs

    def async_plan(self, arc):
        """Per side state: the clock's level, each other input's store and side level, and the
        level that asserts the moved pin."""
        description = self.job.description
        ff = description.get("ff", {})
        edge = ASYNC[arc["timing_type"]]
        expression = ff.get(arc["timing_type"])
        if expression is None:
            raise DelayError(f"{arc['timing_type']} arc but the ff group has no {arc['timing_type']}")
        moved = arc["related_pin"]
        stored = 1 if edge == "fall" else 0
        store = description["store"]
        clock = description["clock"]
        pins = [port for port in description["ports"] if port in description["inputs"] and port != clock]
        asserted = [level for level in (0, 1) if logic.evaluate(expression, {moved: level}) == 1]
        if len(asserted) != 1 or moved not in pins:
            raise DelayError(f"{arc['timing_type']} {expression!r} is not asserted by one level of {moved}")
        states = []
        for side in arc.get("sides", [{}]):
            if moved in side or set(side) - set(pins) - {clock}:
                raise DelayError(f"side state {side} names {moved} or a pin that is not an input")
            levels = {pin: side.get(pin, self.side_levels.get(pin, 0)) for pin in pins if pin != store["pin"]}
            levels[store["pin"]] = side.get(store["pin"], stored)
            levels[moved] = 1 - asserted[0]
            phase = {pin: store.get("side", {}).get(pin, levels[pin]) for pin in pins}
            phase[store["pin"]] = stored
            if logic.evaluate(expression, phase) or logic.evaluate(expression, levels):
                raise DelayError(f"{arc['timing_type']} is asserted before {moved} moves in side state {side}")
            for iq in (0, 1):
                if logic.evaluate(ff["next_state"], {**phase, "IQ": iq}) != stored:
                    raise DelayError(f"the store levels {phase} do not store {stored}")
            clock_level = side.get(clock, 0)
            if clock_level and logic.evaluate(ff["next_state"], {**levels, "IQ": stored}) != stored:
                raise DelayError(f"side state {side}: the clock's rise would store another value")
            states.append({"clock": clock_level, "store": phase, "side": levels})
        return {"edge": edge, "stored": stored, "asserted": asserted[0], "pins": pins, "states": states}

    def async_decks(self, arc):
        """One deck a row of slews, each side state at every load."""
        plan = self.async_plan(arc)
        nets = dict(zip(self.job.description["ports"], self.job.nets()))
        states = plan["states"]
        result = []
        for row, slew in enumerate(self.job.index["slews"]):
            points = [(slew * 1e-9, load * 1e-12) for _ in states for load in self.job.index["loads"]]
            each = [state for state in states for _ in self.job.index["loads"]]
            text, again = decks.render_twice(
                "ff_clear.sp.j2",
                related_pin=arc["related_pin"], pin=arc["pin"], timing_type=arc["timing_type"],
                edge=plan["edge"], stored=plan["stored"], asserted=plan["asserted"],
                moved=nets[arc["related_pin"]],
                inputs=[nets[pin] for pin in plan["pins"]],
                clock_levels=[state["clock"] for state in each],
                store_levels=[[state["store"][pin] for state in each] for pin in plan["pins"]],
                side_levels=[[state["side"][pin] for state in each] for pin in plan["pins"]],
                points=points, high_ns=4, settle_ns=self.job.spec["clear"]["settle_ns"], **self.job.common())
            result.append(pool.Deck(self.job.name(arc["timing_type"], arc["pin"], str(row)), text, again=again))
        return result

    def async_rows(self, lines, plan):
        """Per side state, the delay and transition (ns) at each load of one row."""
        loads = len(self.job.index["loads"])
        count = loads * len(plan["states"])
        found = {}
        for record in search.parse_lines(lines):
            if record.kind != "ASYNC":
                continue
            if record["point"] in found:
                raise DelayError(f"ASYNC point {record['point']} reported twice")
            found[record["point"]] = record
        if sorted(found) != list(range(count)):
            raise DelayError(f"asynchronous deck reported points {sorted(found)}, expected {count}")
        vdd = self.job.corner_values["vdd"]
        before, after = plan["stored"] * vdd, (1 - plan["stored"]) * vdd
        band = self.job.spec["clear"]["rail_fraction"] * vdd
        states = []
        for number in range(len(plan["states"])):
            row = []
            for load in range(loads):
                record = found[number * loads + load]
                if record["status"] != "ok":
                    raise DelayError(f"asynchronous point {record['point']}: no output edge")
                values = {}
                for key in ("before_v", "after_v", "delay_ps", "transition_ps"):
                    value = record.fields.get(key)
                    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                        raise DelayError(f"asynchronous point {record['point']}: {key} is {value!r}")
                    values[key] = value
                if abs(values["before_v"] - before) > band or abs(values["after_v"] - after) > band:
                    raise DelayError(f"asynchronous point {record['point']}: Q at {values['before_v']} V before "
                                     f"and {values['after_v']} V after, not {before} and {after}")
                if values["delay_ps"] <= 0 or values["transition_ps"] <= 0:
                    raise DelayError(f"asynchronous point {record['point']}: delay or transition not positive")
                row.append((round(values["delay_ps"] * 1e-3, 9), round(values["transition_ps"] * 1e-3, 9)))
            states.append(row)
        return states

    def assemble(self, arc, decks_, results):
        """The measurement file's entry of one delay arc, and the clock and data pins' capacitances
        where the arc is the clock's."""
        base = {"kind": "delay", "related_pin": arc["related_pin"], "pin": arc["pin"],
                "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                "index_1": self.job.index["slews"], "index_2": self.job.index["loads"]}
        if arc["timing_type"] in ASYNC:
            plan = self.async_plan(arc)
            rows = [self.async_rows(results[d.name].lines, plan) for d in decks_]
            edge = plan["edge"]
            count = len(plan["states"])
            per_state = [[[rows[r][s][j] for j in range(len(rows[r][s]))] for r in range(len(rows))]
                         for s in range(count)]
            worst = [[max(per_state[s][r][j][0] for s in range(count)) for j in range(len(rows[r][0]))]
                     for r in range(len(rows))]
            slowest = [[max(per_state[s][r][j][1] for s in range(count)) for j in range(len(rows[r][0]))]
                       for r in range(len(rows))]
            base["tables"] = {f"cell_{edge}": worst, f"{edge}_transition": slowest}
            base["states"] = {"sides": arc.get("sides", [{}]),
                              f"cell_{edge}": [[[p[0] for p in row] for row in state] for state in per_state],
                              f"{edge}_transition": [[[p[1] for p in row] for row in state] for state in per_state]}
            return base, {}
        rows = [self.rows(results[d.name].lines) for d in decks_]
        base["tables"] = {key: [[point[key] for point in row] for row in rows] for key in
                          ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        pins = {}
        if arc["related_pin"] == self.job.description["clock"]:
            clock = self.job.description["clock"]
            data = self.job.description["store"]["pin"]
            middle = rows[len(rows) // 2][0]
            pins[clock] = {"rise_capacitance": middle["clock_rise_cap"], "fall_capacitance": middle["clock_fall_cap"]}
            pins[data] = {"rise_capacitance": middle["data_rise_cap"], "fall_capacitance": middle["data_fall_cap"],
                          "phases": {phase: {edge: middle[f"{prefix}_{edge}_cap"] for edge in ("rise", "fall")}
                                     for phase, prefix in PHASES.items()}}
        return base, pins

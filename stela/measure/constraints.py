"""Constraint searches of one cell: the levels of every input in a trial and in its reference
run, the search decks, and the tables merged over the side states (Stela architecture,
Constraint search; design review, DR15 and DR16)."""

from stela.liberty import logic
from stela.measure import search, tables
from stela.measure import starts as starts_
from stela.spice import deck as decks
from stela.spice import pool

# a constraint's kind: 0 when the constrained pin moves before the clock edge, 1 after it
KINDS = {"setup": 0, "recovery": 0, "hold": 1, "removal": 1}


# first guess of a search with nothing known, by kind (ps)
DEFAULT_PS = {0: 100.0, 1: 0.0}

# tables a deck of a one-point sample carries: dfrtp_4's eight make two decks, which two cores run at once
SAMPLE_TABLES = 4


class ConstraintError(Exception):
    pass


def subgrid(count):
    """Positions of the first, middle and last index points of an axis."""
    return sorted({0, count // 2, count - 1})


def same_table(tables_):
    arc, edge, state = tables_[0]
    return all(t[0] is arc and t[1] == edge and t[2] is state for t in tables_)


def value_of(outcome):
    return outcome.value if outcome.ok else None


def row_numbers(tables_, points, shared=True):
    """Row of each point of a deck: points of one state table and one clock slew that follow each
    other share a row, and with it a relaxed reference."""
    rows, previous = [], None
    for (arc, edge, state), (clock, _) in zip(tables_, points):
        key = (id(arc), edge, id(state), clock)
        if shared and rows and key == previous:
            rows.append(rows[-1])
        else:
            rows.append(rows[-1] + 1 if rows else 1)
        previous = key
    return rows


def kind_of(timing_type):
    kind = timing_type.split("_")[0]
    if kind not in KINDS:
        raise ConstraintError(f"{timing_type} has no search deck")
    return kind


def data_pins(description):
    """Every input but the clock, in port order: the pins a search deck drives with a ramp."""
    clock = description.get("clock")
    return [port for port in description["ports"] if port in description["inputs"] and port != clock]


def clear_of(description):
    return description.get("ff", {}).get("clear")


def levels(description, arc, edge, state, stored):
    """Each data pin's level in the store phase, after the store and after the measured edge,
    for one state of a table with `stored` held before the clock edge. Where the levels after
    the store assert the clear and the stored value is the cleared one, the clear stores it: the
    inputs hold those levels from the start and no clock pulse comes before the measured edge,
    as after a reset held for a long time."""
    pin = arc["pin"]
    pins = data_pins(description)
    if pin not in pins:
        raise ConstraintError(f"{arc['timing_type']}: {pin} is not a data pin")
    store = description["store"]
    store_side = store.get("side", {})
    side = state.get("side", {})
    unknown = sorted(set(side) - set(pins))
    if unknown or pin in side:
        raise ConstraintError(f"{arc['timing_type']} {edge}: side pins {sorted(side)} do not fit {pins} and {pin}")
    before = 0 if edge == "rise" else 1
    post = {p: side.get(p, store_side.get(p, 0)) for p in pins}
    post[pin] = before
    phase = {p: store_side.get(p, post[p]) for p in pins}
    phase[store["pin"]] = stored
    clear = clear_of(description)
    if clear is not None and stored == 0 and logic.evaluate(clear, post) == 1:
        phase = dict(post)
    final = dict(post)
    final[pin] = 1 - before
    return {p: (phase[p], post[p], final[p]) for p in pins}


def outcome(description, hold, pins, stored):
    """Q just before the clock edge and after it, from the cell's next_state and clear."""
    ff = description.get("ff")
    if ff is None:
        raise ConstraintError(f"group {description['group']} has no search layout")
    clear = ff.get("clear")

    def cleared(at):
        return clear is not None and logic.evaluate(clear, at) == 1

    phase = {p: values[0] for p, values in pins.items()}
    if cleared(phase) and stored != 0:
        raise ConstraintError(f"the store phase {phase} clears the cell, which does not store {stored}")
    for iq in (0, 1):
        if not cleared(phase) and logic.evaluate(ff["next_state"], {**phase, "IQ": iq}) != stored:
            raise ConstraintError(f"the store phase {phase} does not store {stored}")
    post = {p: values[1] for p, values in pins.items()}
    final = {p: values[2] for p, values in pins.items()}
    before = 0 if cleared(post) else stored
    at_clock = post if hold else final
    after = 0 if cleared(at_clock) else logic.evaluate(ff["next_state"], {**at_clock, "IQ": before})
    if cleared(final):
        after = 0
    return before, after


def plan(description, arc, edge, state):
    """The trial's and the reference run's layout of one state: each data pin's levels, the
    kind (hold 1 or 0) and the Q level that the clock edge must leave. A capture table is its own
    reference; a keep table's reference stores the opposite value in its own layout, or, where its
    arc never moves Q that way, runs the capture state that it names (DR15)."""
    hold = KINDS[kind_of(arc["timing_type"])]
    if state["class"] not in ("capture", "keep"):
        raise ConstraintError(f"class {state['class']} has no search layout")
    keep = state["class"] == "keep"
    wanted = state["q"] if keep else 1 - state["q"]
    trial = levels(description, arc, edge, state, state["q"])
    before, after = outcome(description, hold, trial, state["q"])
    where = f"{arc['pin']} {arc['timing_type']} {edge} state {state}"
    if before != state["q"] or after != wanted:
        raise ConstraintError(f"{where}: the cell leaves Q {before} then {after}, the class wants {state['q']} then {wanted}")
    # the pin on the wrong side of the clock edge must leave Q elsewhere, or no offset fails
    if outcome(description, 1 - hold, trial, state["q"])[1] == wanted:
        raise ConstraintError(f"{where}: Q is {wanted} with the pin on the wrong side of the clock too")
    result = {"hold": hold, "keep": int(keep), "captured": wanted, "pins": trial, "pulse": pulse(description, trial)}
    named = state.get("reference")
    if named is None:
        reference = levels(description, arc, edge, state, 1 - wanted)
        result["reference"] = {"hold": hold, "captured": wanted, "pins": reference,
                               "pulse": pulse(description, reference)}
        first, last = outcome(description, hold, reference, 1 - wanted)
        if first == last:
            raise ConstraintError(f"{where}: Q does not move in the reference run; name a capture reference")
        return result
    if not keep:
        raise ConstraintError(f"{where}: a capture table is its own reference")
    other = next((a for a in description["constraint"] if a["timing_type"] == named["timing_type"]
                  and a["pin"] == arc["pin"]), None)
    states = other.get(named["edge"], []) if other else []
    if not 0 <= named["state"] < len(states) or states[named["state"]]["class"] != "capture":
        raise ConstraintError(f"{where}: the named reference {named} is not a capture state of {arc['pin']}")
    chosen = plan(description, other, named["edge"], states[named["state"]])
    result["reference"] = {"hold": chosen["hold"], "captured": chosen["captured"], "pins": chosen["pins"],
                           "pulse": chosen["pulse"]}
    return result


def pulse(description, pins):
    """1 where a clock pulse stores the value, 0 where the asserted clear does."""
    clear = clear_of(description)
    phase = {p: values[0] for p, values in pins.items()}
    return 0 if clear is not None and logic.evaluate(clear, phase) == 1 else 1


class Searches:
    """The constraint searches of one characterisation run."""

    def __init__(self, job):
        self.job = job
        self.description = job.description

    def arcs(self):
        return [arc for arc in self.description.get("constraint", [])
                if self.job.arcs is None or arc["timing_type"] in self.job.arcs]

    def tables(self):
        """Every (arc, table, state) of the constraint arcs of this run."""
        for arc in self.arcs():
            for edge in ("rise", "fall"):
                for number, state in enumerate(arc.get(edge, [])):
                    yield arc, edge, number, state

    def coarse_decks(self):
        """The first pass: each state table's subgrid of first, middle and last index points in one
        deck, row by row with each row reversed after the one before, so that every point after the
        first has a finished neighbour; a sample of one point a table carries SAMPLE_TABLES tables.
        Returns the decks and, per deck, the (table key, row, column) of each point."""
        index = self.job.index
        rows, columns = len(index["constraint"]), len(index["data"])
        if rows == 1 and columns == 1:
            return self._one_point_decks()
        sub_rows, sub_columns = subgrid(rows), subgrid(columns)
        result = []
        for arc, edge, number, state in self.tables():
            order = []
            for k, i in enumerate(sub_rows):
                order += [(i, j) for j in (sub_columns if k % 2 == 0 else sub_columns[::-1])]
            where = {(i, j): (sub_rows.index(i), sub_columns.index(j)) for i, j in order}
            default = DEFAULT_PS[KINDS[kind_of(arc["timing_type"])]]
            placed = starts_.plan([where[position] for position in order], {}, lambda i, j: None, default)
            name = self._table_name(arc, edge, number, "coarse")
            points = [(index["constraint"][i], index["data"][j]) for i, j in order]
            deck_ = self.deck(arc, edge, state, points, name, starts=placed)
            key = (arc["pin"], arc["timing_type"], edge, number)
            result.append((deck_, [(key, i, j) for i, j in order]))
        return result

    def fine_decks(self, coarse, results):
        """The second pass: every other point of each state table whose coarse pass is given, in one
        deck, the middle row first and then outward, each point starting from the finished table
        beside it or from the coarse subgrid interpolated on log slew axes (DR20)."""
        index = self.job.index
        rows, columns = len(index["constraint"]), len(index["data"])
        if rows == 1 and columns == 1:
            return []
        found = self.outcomes(coarse, results)
        sub_rows, sub_columns = subgrid(rows), subgrid(columns)
        result = []
        for arc, edge, number, state in self.tables():
            key = (arc["pin"], arc["timing_type"], edge, number)
            if not any((key, i, j) in found for i in sub_rows for j in sub_columns):
                continue
            known = {(i, j): value_of(found[(key, i, j)]) for i in sub_rows for j in sub_columns}
            grid = [[known[(i, j)] for j in sub_columns] for i in sub_rows]
            interpolated = starts_.log_bilinear([index["constraint"][i] for i in sub_rows],
                                               [index["data"][j] for j in sub_columns], grid)
            order = [(i, j) for i in starts_.outward(rows) for j in range(columns) if (i, j) not in known]
            if not order:
                continue
            default = DEFAULT_PS[KINDS[kind_of(arc["timing_type"])]]
            placed = starts_.plan(order, known, lambda i, j: interpolated(index["constraint"][i], index["data"][j]),
                                 default)
            name = self._table_name(arc, edge, number, "fine")
            points = [(index["constraint"][i], index["data"][j]) for i, j in order]
            result.append((self.deck(arc, edge, state, points, name, starts=placed), [(key, i, j) for i, j in order]))
        return result

    def _one_point_decks(self):
        entries = [((arc["pin"], arc["timing_type"], edge, number), arc, edge, state)
                   for arc, edge, number, state in self.tables()]
        index = self.job.index
        point = (index["constraint"][0], index["data"][0])
        result = []
        for start in range(0, len(entries), SAMPLE_TABLES):
            chunk = entries[start:start + SAMPLE_TABLES]
            name = self.job.name("searches", str(start // SAMPLE_TABLES))
            # a point of another table must not start from its neighbour's answer
            placed = [starts_.constant(DEFAULT_PS[KINDS[kind_of(e[1]["timing_type"])]]) for e in chunk]
            deck_ = self.deck_of([(e[1], e[2], e[3]) for e in chunk], [point] * len(chunk), name, starts=placed)
            result.append((deck_, [(e[0], 0, 0) for e in chunk]))
        return result

    def _table_name(self, arc, edge, number, stage):
        pin = [] if arc["pin"] == self.description["store"]["pin"] else [arc["pin"]]
        return self.job.name(*pin, arc["timing_type"], edge, f"state{number}", stage)

    def outcomes(self, decks_, results):
        """The audited outcome of every point of the decks, by (table key, row, column)."""
        found = {}
        for deck_, where in decks_:
            outcomes = search.audit_all(results[deck_.name].lines, self.job.limits)
            if sorted(outcomes) != list(range(len(where))):
                raise ConstraintError(f"{deck_.name}: points {sorted(outcomes)} in the log, {len(where)} planned")
            for point, place in enumerate(where):
                found[place] = outcomes[point]
        return found

    def deck(self, arc, edge, state, points, name, **options):
        """One constraint deck over points (clock slew, data slew in ns) of one state table: a
        search at each point, or with listed, trials at the given offsets (ps) of each point."""
        return self.deck_of([(arc, edge, state)] * len(points), points, name, **options)

    def deck_of(self, tables_, points, name, listed=None, starts=None, settings=None, resolution_ps=None,
                shared=True, own_store=False):
        """One deck whose points may belong to different state tables (arc, edge, state each).

        starts gives each point a Start or a number (ps); without it a point starts from its
        finished neighbour, and the first from the fixed guess of its kind. The points of one clock
        slew of one state table that follow each other share a relaxed reference, unless shared is
        off. own_store lays the store pulse and the level set at the point's own slews, which only
        the comparison of the two layouts uses."""
        if len(tables_) != len(points) or not points:
            raise ConstraintError(f"{name}: {len(tables_)} tables for {len(points)} points")
        if listed is not None and (len(listed) != len(points) or not all(listed)):
            raise ConstraintError(f"{name}: every point needs at least one listed offset")
        if len(points) > decks.MAX_VECTOR or sum(map(len, listed or [])) > decks.MAX_VECTOR:
            raise ConstraintError(f"{name}: {len(points)} points or their listed offsets overfill a deck's vectors "
                                  f"(at most {decks.MAX_VECTOR} values)")
        plans = [plan(self.description, arc, edge, state) for arc, edge, state in tables_]
        if starts is None and listed is not None:
            starts = [offsets[0] for offsets in listed]
        if starts is None and not same_table(tables_):
            # a point of another table must not start from its neighbour's answer
            starts = [starts_.constant(DEFAULT_PS[plan_["hold"]]) for plan_ in plans]
        if starts is None:
            default = DEFAULT_PS[plans[0]["hold"]]
            starts = [starts_.constant(default)] + [starts_.Start(plus=(k,), fall=default) for k in range(len(points) - 1)]
        if len(starts) != len(points):
            raise ConstraintError(f"{name}: {len(starts)} start guesses for {len(points)} points")
        starts = [start if isinstance(start, starts_.Start) else starts_.constant(start) for start in starts]
        for number, start in enumerate(starts):
            if any(isinstance(ref, int) and not isinstance(ref, bool) and not 0 <= ref < number
                   for ref in start.references()):
                raise ConstraintError(f"{name}: point {number} starts from a point that is not before it")
        # the deck's vector of answers: 0, the known answers, then the deck's own points
        known = [0.0]
        for start in starts:
            known += [round(float(ref), 4) for ref in start.references()
                      if ref is not None and not isinstance(ref, int)]
        if len(known) + len(points) > decks.MAX_VECTOR:
            raise ConstraintError(f"{name}: {len(known) - 1} known answers and {len(points)} points overfill the "
                                  f"deck's vector of answers (at most {decks.MAX_VECTOR} values)")
        slots, next_known = [], 1
        for start in starts:
            indices = []
            for ref in start.references():
                if ref is None:
                    indices.append(0)
                elif isinstance(ref, int):
                    indices.append(len(known) + ref)
                else:
                    indices.append(next_known)
                    next_known += 1
            slots.append(indices)
        criterion = self.job.spec["criterion"]
        limits = self.job.spec["search"]
        layout = self.job.spec["layout"]
        values = self.job.common()
        values.update(decks.CONSTRAINT_SETTINGS)
        values.update(settings or {})
        first, total = [], 0
        for offsets in listed or []:
            first.append(total)
            total += len(offsets)
        pins = data_pins(self.description)
        nets = dict(zip(self.description["ports"], self.job.nets()))
        rows = row_numbers(tables_, points, shared)
        row_data, row_base = [], []
        for number in rows:
            members = [k for k, row in enumerate(rows) if row == number]
            row_data.append(max(points[k][1] for k in members) * 1e-9)
            row_base.append(round(max(abs(starts[k].fall) for k in members), 4))
        described = [f"{t[0]['pin']} {t[0]['timing_type']} {t[1]}_constraint state {t[0][t[1]].index(t[2])} "
                     f"q={t[2]['q']} {t[2]['class']}" for t in tables_]
        text, again = decks.render_twice(
            "ff_search.sp.j2", described=described,
            inputs=[nets[pin] for pin in pins],
            trial_levels=[[[p["pins"][pin][k] for p in plans] for k in range(3)] for pin in pins],
            reference_levels=[[[p["reference"]["pins"][pin][k] for p in plans] for k in range(3)] for pin in pins],
            trial_hold=[p["hold"] for p in plans], trial_captured=[p["captured"] for p in plans],
            trial_keep=[p["keep"] for p in plans],
            reference_hold=[p["reference"]["hold"] for p in plans],
            reference_captured=[p["reference"]["captured"] for p in plans],
            unstored=any(not p["pulse"] or not p["reference"]["pulse"] for p in plans),
            trial_pulse=[p["pulse"] for p in plans],
            reference_pulse=[p["reference"]["pulse"] for p in plans],
            criterion=self.job.criterion,
            pushout_fraction=criterion["pushout_fraction"],
            t_settle_ns=criterion["t_settle_ns"],
            rail_fraction=criterion["keep_rail_fraction"],
            step_ps=limits["start_step_ps"],
            least_step_ps=limits["least_step_ps"],
            max_bracket=limits["max_bracket_steps"],
            max_bisect=limits["max_bisect_steps"],
            resolution_ps=limits["resolution_ps"] if resolution_ps is None else resolution_ps,
            close_ckq_ps=limits["close_ckq_ps"],
            least_bracket_ps=limits["least_bracket_ps"],
            agree_ps=limits["relaxed_agree_ps"],
            max_relaxed=limits["max_relaxed_doublings"],
            load_pf=self.job.index["search_load"],
            points=[(clock * 1e-9, data * 1e-9) for clock, data in points],
            rows=rows, row_data=row_data, row_base=row_base,
            fast_s=self.job.fastest_slew_ns * 1e-9,
            pulse_ns=layout["pulse_ns"], low_ns=layout["low_ns"], gap_ns=layout["gap_ns"],
            level_ns=layout["level_ns"],
            own_store=own_store,
            known=known,
            guess_const=[round(start.const, 4) for start in starts],
            guess_a=[indices[0] for indices in slots],
            guess_b=[indices[1] for indices in slots],
            guess_c=[indices[2] for indices in slots],
            guess_fall=[round(start.fall, 4) for start in starts],
            listed=[[float(offset) for offset in offsets] for offsets in listed] if listed else None,
            listed_first=first,
            **values)
        return pool.Deck(name, text, again=again)

    def assemble(self, decks_, results, failures):
        """The constraint arcs of the measurement file: each state table from its points, and the
        written table the worst over the states."""
        index = self.job.index
        found = {}
        for deck_, where in decks_:
            outcomes = search.audit_all(results[deck_.name].lines, self.job.limits)
            if sorted(outcomes) != list(range(len(where))):
                raise ConstraintError(f"{deck_.name}: points {sorted(outcomes)} in the log, {len(where)} planned")
            for point, (key, i, j) in enumerate(where):
                found[(key, i, j)] = outcomes[point]
                if not outcomes[point].ok:
                    failures.append({"deck": deck_.name, "pin": key[0], "timing_type": key[1], "point": point,
                                     "reason": outcomes[point].reason})
        rows, columns = range(len(index["constraint"])), range(len(index["data"]))
        arcs = []
        for arc in self.arcs():
            tables_, states = {}, {}
            for edge in ("rise", "fall"):
                count = len(arc.get(edge, []))
                if not count:
                    continue
                per_state = []
                for number in range(count):
                    key = (arc["pin"], arc["timing_type"], edge, number)
                    if any((key, i, j) not in found for i in rows for j in columns):
                        raise ConstraintError(f"{key}: a point of the table was not searched")
                    per_state.append([[found[(key, i, j)] for j in columns] for i in rows])
                table = []
                for i in rows:
                    row = []
                    for j in columns:
                        merged = tables.worst([state[i][j] for state in per_state])
                        row.append(None if merged is None or not getattr(merged, "ok", True) else
                                   round(float(merged.value) * 1e-3, 7))
                    table.append(row)
                tables_[f"{edge}_constraint"] = table
                states[f"{edge}_constraint_states"] = [
                    [[None if not o.ok else round(o.value * 1e-3, 7) for o in row] for row in state]
                    for state in per_state]
            arcs.append({
                "kind": "constraint", "related_pin": arc["related_pin"], "pin": arc["pin"],
                "timing_type": arc["timing_type"], "load_pf": index["search_load"],
                "index_1": index["constraint"], "index_2": index["data"],
                "tables": tables_, "states": states,
            })
        return arcs

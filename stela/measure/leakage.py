"""Leakage of every stored state: a transient that stores each state, then one operating point
with every state held by a nodeset (design review, DR12)."""

import math

from stela.measure import search
from stela.spice import deck as decks
from stela.spice import netlist, pool


class LeakageError(Exception):
    pass


class Leakage:
    """The state and leakage decks of one characterisation run."""

    def __init__(self, job, side_levels, nets):
        self.job = job
        self.side_levels = side_levels
        self.nets = nets

    def states(self, own_supply):
        """One instance per leakage state, with its own input nets and, where asked, its own supply."""
        clock = self.job.description["clock"]
        data = self.job.description["store"]["pin"]
        output = self.job.description["outputs"][0]
        numbered = ("clk", "dat", "q", "vdd") if own_supply else ("clk", "dat", "q")
        states = []
        for k, state in enumerate(self.job.description["leakage_states"]):
            ports = [f"{net}{k}" if net in numbered else net.replace("side_", f"side{k}_")
                     for net in self.nets]
            side = {pin: state.get(pin, level) for pin, level in self.side_levels.items()}
            store_side = {pin: self.job.description["store"].get("side", {}).get(pin, side[pin]) for pin in side}
            states.append({"q": state[output], "clock": state[clock], "data": state[data], "ports": ports,
                           "side": side, "store_side": store_side})
        return states

    def state_deck(self):
        """First pass: a transient that stores each state, reporting every internal node."""
        text = decks.render("ff_state.sp.j2", side=self.side_levels,
                            states=self.states(own_supply=False),
                            nodes=internal_nodes(self.job.netlist, self.job.cell), **self.job.common())
        return pool.Deck(self.job.name("state"), text)

    def deck(self, lines):
        """Second pass: one operating point with every state held by a nodeset."""
        states = self.states(own_supply=True)
        records = search.parse_lines(lines)
        for record in records:
            if record.kind == "NODE":
                states[record["state"]].setdefault("nodes", {})[record["node"]] = record["volts"]
        for state in states:
            if "nodes" not in state:
                raise LeakageError(f"{self.job.cell}: the state deck reported no nodes")
        values = self.job.common()
        values["gmin"] = self.job.leakage_gmin
        text = decks.render("ff_leakage.sp.j2", side=self.side_levels, states=states, **values)
        return pool.Deck(self.job.name("leakage"), text)

    def parse(self, lines):
        records = [r for r in search.parse_lines(lines) if r.kind == "LEAK"]
        states = self.job.description["leakage_states"]
        if sorted(r["state"] for r in records) != list(range(len(states))):
            raise LeakageError("leakage deck did not report every state")
        output = self.job.description["outputs"][0]
        vdd = self.job.corner_values["vdd"]
        result = []
        for record in sorted(records, key=lambda r: r["state"]):
            state = states[record["state"]]
            power = record.fields.get("power_nw")
            if not isinstance(power, (int, float)) or not math.isfinite(power) or power <= 0:
                raise LeakageError(f"leakage state {state}: power {power!r} nW")
            level = record["q"] / vdd
            if abs(level - state[output]) > 0.1:
                raise LeakageError(f"leakage state {state}: output at {record['q']} V")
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
                raise LeakageError(f"{cell}: cannot find the nodes of {line!r}")
            count = named[0] - 2
        for node in fields[1:1 + count]:
            if node not in ports and node not in nodes and node != "0":
                nodes.append(node)
    return nodes



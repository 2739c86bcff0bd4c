"""Pin capacitance against a known capacitor in the same deck."""

from stela.verify.handchecks.common import (CAPACITANCE_BOUND, REFERENCE_BOUND, HandcheckError, _comparisons, _echoed,
                                            _ending, _fields, _records, _row, _single, compare)

# capacitance deck
REFERENCE_FF = 2.0
CAPACITANCE_LOAD_PF = 0.0005
HIGH_NS = 4
LEAD_NS = 0.1
TAIL_NS = 0.5


# Comparison

def compare_capacitance(pin, simulated, written):
    """Rise against rise_capacitance and fall against fall_capacitance, in fF."""
    return [compare(f"{pin} {edge}_capacitance", simulated.get(edge), written.get(f"{edge}_capacitance"),
                    CAPACITANCE_BOUND, unit="fF")
            for edge in ("rise", "fall")]


# Deck output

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


def _drawn(charge_fc, edge, what):
    """The charge a source delivers over a swing. It sinks current while its node rises, so a
    rising swing integrates negative and a falling one positive."""
    drawn = -charge_fc if edge == "rise" else charge_fc
    if drawn <= 0:
        raise HandcheckError(f"{what}: charge {charge_fc} fC has the wrong sign")
    return drawn


def side_capacitances(windows, events, vdd):
    """Each event's pin capacitance in fF, by event name."""
    return {event.name: _drawn(windows[event.name]["pin_fc"], event.edge, event.name) / vdd for event in events}


# Report

def capacitance_section(check):
    middle = "the middle of the library's CLK index"
    slew = f"{check.notes['slew_ns']} ns slew ({middle})" if "slew_ns" in check.notes else f"the slew at {middle}"
    return [
        "## Pin capacitance",
        "",
        f"One deck drives CLK and D of the cell and, beside it, a {REFERENCE_FF:g} fF ideal capacitor for "
        f"each pin from a source of its own with the same waveform. Each edge is a ramp of {slew}. "
        f"The CLK edges come with D low and Q holding 0. D rises and falls inside one CLK high phase, so it is never captured. "
        f"Capacitance is the charge drawn from the source from {LEAD_NS:g} ns before the ramp to "
        f"{TAIL_NS:g} ns after it, over Vdd. The known capacitor must come out within "
        f"{100 * REFERENCE_BOUND:g} %, and the written rise_capacitance and fall_capacitance within "
        f"{100 * CAPACITANCE_BOUND:g} % of the simulated pin.",
        "",
        *([] if check.error else [
            "| Known capacitor | Value fF | Simulated fF | Difference fF | Difference % | Bound fF | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            *_comparisons("Written figure", "fF", check.comparisons),
            "",
        ]),
        *_ending(check),
        "",
    ]


def side_capacitance_section(check):
    lines = [
        "## dfrtp_4 RESET_B capacitance",
        "",
        f"A copy's capacitance is the charge drawn from its own RESET_B source from {LEAD_NS:g} ns before the "
        f"ramp to {TAIL_NS:g} ns after it, over Vdd, and the known capacitor's is taken alike. The known "
        f"capacitor must come out within {100 * REFERENCE_BOUND:g} %, and the written rise_capacitance and "
        f"fall_capacitance within {100 * CAPACITANCE_BOUND:g} % of the greatest copy.",
        "",
    ]
    if not check.error:
        values = check.notes["values"]
        by_copy = {}
        for event in check.notes["events"]:
            by_copy.setdefault(event.copy, {})[event.edge] = values[event.name]
        lines += [
            "| Known capacitor | Value fF | Simulated fF | Difference fF | Difference % | Bound fF | Bound % "
            "| Result |",
            "|---|---|---|---|---|---|---|---|",
            *[_row(c) for c in check.references],
            "",
            "| Copy | Rise fF | Fall fF |",
            "|---|---|---|",
            *[f"| {copy} | {edges['rise']:.4f} | {edges['fall']:.4f} |" for copy, edges in by_copy.items()],
            "",
            *_comparisons("Written figure", "fF", check.comparisons),
            "",
        ]
    return lines + _ending(check) + [""]

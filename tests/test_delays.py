"""The asynchronous arc of dfrtp_4 (RESET_B to Q clear): its layout, its log and the worst over
the side states."""

import copy
from types import SimpleNamespace

import pytest

from stela.measure import delays
from stela.measure import job as measure

CELL = "sky130_fd_sc_hd__dfrtp_4"


@pytest.fixture(scope="module")
def job():
    return measure.Job(CELL, "extracted", sample=True)


def clear_arc(description):
    return next(a for a in description["delay"] if a["timing_type"] == "clear")


def test_the_clear_stores_a_one_and_asserts_reset_low(job):
    plan = job.delays.async_plan(clear_arc(job.description))
    assert (plan["edge"], plan["stored"], plan["asserted"]) == ("fall", 1, 0)
    assert [state["clock"] for state in plan["states"]] == [0, 1]
    assert all(state["store"] == {"D": 1, "RESET_B": 1} and state["side"] == {"D": 1, "RESET_B": 1}
               for state in plan["states"])


def test_a_side_state_whose_clock_would_store_a_zero_fails(job):
    arc = copy.deepcopy(clear_arc(job.description))
    arc["sides"] = [{"CLK": 1, "D": 0}]
    with pytest.raises(delays.DelayError, match="would store another value"):
        job.delays.async_plan(arc)


def test_a_side_state_that_asserts_the_clear_early_fails(job):
    arc = copy.deepcopy(clear_arc(job.description))
    arc["sides"] = [{"CLK": 0, "RESET_B": 0}]
    with pytest.raises(delays.DelayError, match="names RESET_B"):
        job.delays.async_plan(arc)


def lines(first, second, edits=None):
    result = []
    for point, (delay, transition) in enumerate([first, second]):
        fields = {"before_v": 1.8, "after_v": 5e-9, "delay_ps": delay, "transition_ps": transition, "status": "ok"}
        fields.update((edits or {}).get(point, {}))
        text = " ".join(f"{key}={value}" for key, value in fields.items())
        result.append(f"STELA ASYNC point={point} slew_ps=122.475 load_ff=16.6 {text}")
    return result + ["STELA END"]


@pytest.mark.parametrize("first, second", [((325.0, 55.0), (330.0, 52.0)), ((330.0, 52.0), (325.0, 55.0))])
def test_the_written_table_is_the_larger_of_the_side_states_in_both_orders(job, first, second):
    arc = clear_arc(job.description)
    decks_ = job.delays.async_decks(arc)
    results = {decks_[0].name: SimpleNamespace(lines=lines(first, second))}
    entry, pins = job.delays.assemble(arc, decks_, results)
    assert pins == {}
    assert entry["tables"] == {"cell_fall": [[0.33]], "fall_transition": [[0.055]]}
    assert entry["states"]["cell_fall"] == [[[first[0] / 1e3]], [[second[0] / 1e3]]]


# Q's band at either rail is 0.1 % of 1.8 V, 1.8 mV
@pytest.mark.parametrize("edit, message", [
    ({0: {"before_v": 1.7981}}, "before"),
    ({0: {"before_v": 1.8019}}, "before"),
    ({1: {"after_v": 0.0019}}, "after"),
    ({1: {"after_v": -0.0019}}, "after"),
    ({0: {"delay_ps": "3x5"}}, "delay_ps"),
    ({0: {"delay_ps": -1.0}}, "not positive"),
    ({1: {"status": "noedge"}}, "no output edge"),
])
def test_a_wrong_level_or_garbled_value_fails(job, edit, message):
    plan = job.delays.async_plan(clear_arc(job.description))
    with pytest.raises(delays.DelayError, match=message):
        job.delays.async_rows(lines((325.0, 55.0), (330.0, 52.0), edit), plan)


@pytest.mark.parametrize("edit", [{0: {"before_v": 1.7983}, 1: {"after_v": 0.0017}},
                                  {0: {"before_v": 1.8017}, 1: {"after_v": -0.0017}}])
def test_a_level_just_inside_the_band_passes(job, edit):
    plan = job.delays.async_plan(clear_arc(job.description))
    rows = job.delays.async_rows(lines((325.0, 55.0), (330.0, 52.0), edit), plan)
    assert rows[0][0] == (0.325, 0.055)
    assert rows[1][0] == (0.33, 0.052)


def test_the_clear_waits_for_q_to_settle(job):
    # the storing clock edge ends at a1 and the clock's last move at c2, three ramps and 2 ns later
    [deck] = job.delays.async_decks(clear_arc(job.description))
    settle = job.spec["clear"]["settle_ns"]
    assert f"  let ta = c2 + {settle}n" in deck.text.splitlines()
    assert "  let c2 = c1 + r" in deck.text.splitlines()


def test_a_missing_point_fails(job):
    plan = job.delays.async_plan(clear_arc(job.description))
    with pytest.raises(delays.DelayError, match="expected 2"):
        job.delays.async_rows(lines((325.0, 55.0), (330.0, 52.0))[1:], plan)


def test_a_store_that_asserts_the_clear_fails(job):
    description = copy.deepcopy(job.description)
    description["store"]["side"] = {"RESET_B": 0}
    saved = job.delays.job.description
    job.delays.job.description = description
    try:
        with pytest.raises(delays.DelayError, match="asserted before"):
            job.delays.async_plan(clear_arc(description))
    finally:
        job.delays.job.description = saved


@pytest.mark.parametrize("cell, source", [("sky130_fd_sc_hd__sdfxtp_1", "vside_sce side_sce 0 0.0"),
                                          ("sky130_fd_sc_hd__edfxtp_1", "vside_de side_de 0 1.8")])
def test_the_data_pin_is_selected_in_the_delay_and_capacitance_deck(cell, source):
    # D's capacitance is measured in this deck, so the select holds D's path open: SCE low, DE high
    mux = measure.Job(cell, "extracted", sample=True)
    arc = next(a for a in mux.description["delay"] if a["related_pin"] == "CLK")
    [deck] = mux.delays.decks(arc)
    assert source in deck.text.splitlines()

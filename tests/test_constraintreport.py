"""Which side state set each written constraint entry (reports/constraints_CORNER.md)."""

import pytest

from stela.measure import job as measure
from stela.report import constraints as constraintreport

CELL = "sky130_fd_sc_hd__dfrtp_4"


@pytest.mark.parametrize("values, mark", [
    ([0.1, 0.2], "1"),
    ([0.2, 0.1], "0"),
    ([0.15, 0.15], "="),
    ([0.1, None], "-"),
    ([None, 0.1], "-"),
    ([-0.2, -0.1, -0.3], "1"),
])
def test_the_largest_state_sets_the_entry(values, mark):
    assert constraintreport.setting_state(values) == mark


def measurement(first, second):
    return {"cell": CELL, "variant": "extracted", "arcs": [{
        "kind": "constraint", "pin": "D", "timing_type": "hold_rising", "index_1": [0.01, 1.5], "index_2": [0.01, 1.5],
        "states": {"rise_constraint_states": [first, second], "fall_constraint_states": [first, second]}}]}


def test_each_entry_names_its_state_in_both_orders():
    low = [[0.010, 0.020], [0.030, 0.040]]
    high = [[0.015, 0.018], [0.030, 0.045]]
    description = measure.load_cells()[CELL]
    text = "\n".join(constraintreport.states_section(measurement(low, high), description))
    assert "| 0.01 | 1 | 0 |" in text and "| 1.5 | = | 1 |" in text
    assert "Largest difference between the states: 5.0 ps." in text
    swapped = "\n".join(constraintreport.states_section(measurement(high, low), description))
    assert "| 0.01 | 0 | 1 |" in swapped and "| 1.5 | = | 0 |" in swapped


def test_a_state_count_unlike_the_description_fails():
    broken = measurement([[0.01]], [[0.02]])
    broken["arcs"][0]["states"]["rise_constraint_states"].append([[0.03]])
    broken["arcs"][0]["index_1"] = broken["arcs"][0]["index_2"] = [0.01]
    with pytest.raises(constraintreport.ReportError, match="3 state tables"):
        constraintreport.states_section(broken, measure.load_cells()[CELL])


def test_an_undescribed_table_fails():
    broken = measurement([[0.01]], [[0.02]])
    broken["arcs"][0]["timing_type"] = "setup_falling"
    with pytest.raises(constraintreport.ReportError, match="not in the cell description"):
        constraintreport.states_section(broken, measure.load_cells()[CELL])


def table_arc(index, values):
    return {"kind": "constraint", "timing_type": "setup_rising", "index_1": index, "index_2": index,
            "tables": {"rise_constraint": values}}


@pytest.mark.parametrize("sign", [1, -1])
def test_changes_find_the_largest_either_way_at_common_points(sign):
    before = {"arcs": [table_arc([0.01, 0.1, 1.5], [[0.05, 0.06, 0.07], [0.04, 0.05, 0.06], [0.03, 0.04, 0.05]])]}
    # the new table has one more index value, and two changes of unequal size
    after_values = [[0.05, 0.055, 0.06, 0.07], [0.04, 0.045, 0.05, 0.06], [0.03, 0.035, 0.04, 0.05]]
    after_values[0][0] += sign * 0.0009
    after_values[2][3] -= sign * 0.0015
    after = {"arcs": [table_arc([0.01, 0.1, 1.5], [[0.0] * 3] * 3)]}
    after["arcs"][0]["index_2"] = [0.01, 0.05, 0.1, 1.5]
    after["arcs"][0]["tables"]["rise_constraint"] = after_values
    (row,) = constraintreport.changes(before, after)
    assert row["points"] == 9
    change, clock, data = row["largest"]
    assert change == pytest.approx(-sign * 1.5) and (clock, data) == (1.5, 1.5)
    assert [item[1:] for item in row["over"]] == [(1.5, 1.5)]


def test_a_missing_commit_fails_and_a_cell_it_lacks_is_none():
    with pytest.raises(constraintreport.ReportError):
        constraintreport.committed("norevision", "extracted", "tt", "sky130_fd_sc_hd__dfxtp_1")
    assert constraintreport.committed("HEAD", "extracted", "tt", "nocell") is None

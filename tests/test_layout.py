import pytest

from stela.measure import search
from stela.verify import layout


def low_row(difference):
    return {"key": ("dfxtp_1", "hold_rising", "fall", 1, (0.01, 1.5)), "answers": {}, "chosen": 3.0,
            "difference_ps": difference}


@pytest.mark.parametrize("difference, held", [(0.25, True), (-0.25, True), (0.26, False), (-0.26, False),
                                              (None, False)])
def test_low_phase_holds_within_the_resolution(difference, held):
    store = [{"held": True}]
    shared = [{"held": True}]
    assert layout.verdict([low_row(0.0), low_row(difference)], store, shared) is held


def test_an_empty_or_missed_part_fails_the_verdict():
    rows = [low_row(0.0)]
    assert not layout.verdict(rows, [], [{"held": True}])
    assert not layout.verdict(rows, [{"held": False}], [{"held": True}])
    assert not layout.verdict([], [{"held": True}], [{"held": True}])


@pytest.mark.parametrize("values, expected", [([-498.3, -496.7], -496.7), ([-496.7, -498.3], -496.7),
                                              ([-496.7, None], None), ([None, -496.7], None)])
def test_written_value_is_the_largest_state_or_none(values, expected):
    assert layout.written(values) == expected


def test_written_value_of_no_states_fails():
    with pytest.raises(layout.LayoutError):
        layout.written([])


def refs(rows, ckqs, status="ok"):
    lines = [f"STELA REF point={k} row={row} offset_ps=5000 ckq_ps={ckq} q90_ps=330 check_ps={ckq} status={status}"
             for k, (row, ckq) in enumerate(zip(rows, ckqs))]
    return search.parse_lines(lines)


POINTS = [(0.12, 0.01), (0.12, 0.12), (0.12, 1.5)]


@pytest.mark.parametrize("own, held", [([312.70, 312.70, 312.95], True), ([312.69, 312.70, 312.95], False)])
def test_shared_reference_agrees_within_the_relaxed_agreement(own, held):
    rows = layout.compare_references(POINTS, refs([1, 1, 1], [312.95] * 3), refs([1, 2, 3], own), 0.25)
    assert [row["held"] for row in rows][0] is held
    assert rows[2]["difference_ps"] == pytest.approx(0.0)


def test_missing_or_failed_or_unshared_references_fail():
    shared, own = refs([1, 1, 1], [312.95] * 3), refs([1, 2, 3], [312.9] * 3)
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.compare_references(POINTS, shared[:2], own, 0.25)
    with pytest.raises(layout.LayoutError, match="row"):
        layout.compare_references(POINTS, refs([1, 2, 2], [312.95] * 3), own, 0.25)
    with pytest.raises(layout.LayoutError, match="failed"):
        layout.compare_references(POINTS, shared, refs([1, 2, 3], [312.9] * 3, status="fail"), 0.25)

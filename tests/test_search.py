import math
from pathlib import Path

import pytest

import searchlog
from stela.measure import search
from stela.measure.search import Outcome, audit, audit_all, load_limits, parse_lines

CASES = Path(__file__).parent / "cases" / "search"
LIMITS = load_limits()


def lines(name):
    return (CASES / name).read_text().splitlines()


def single(name_or_lines):
    text = lines(name_or_lines) if isinstance(name_or_lines, str) else name_or_lines
    outcomes = audit_all(text, LIMITS)
    assert list(outcomes) == [0]
    return outcomes[0]


def steps(name, phase):
    trials = [r for r in parse_lines(lines(name)) if r.kind == "TRIAL" and r["phase"] == phase]
    return len(trials) - 1 if phase == "bracket" else len(trials)


# Closed searches

def test_clean_search_closes_on_every_point():
    # a real deck's output (dfxtp_1 setup rise at CLK 0.1225 ns, D 0.01 and 0.023 ns), banner and all
    outcomes = audit_all(lines("closed.txt"), LIMITS)
    assert outcomes == {0: Outcome.passing(35.625), 1: Outcome.passing(40.4029)}


def test_failing_trials_without_output_edge_still_close():
    records = parse_lines(lines("no_edge.txt"))
    assert any(r.kind == "TRIAL" and r["verdict"] == "fail" and math.isnan(r["ckq_ps"]) for r in records)
    assert single("no_edge.txt").value == 63.75


# Limits, at and one past

@pytest.mark.parametrize("name, phase, past, reason", [
    ("bracket_10.txt", "bracket", 0, None),
    ("bracket_11.txt", "bracket", 1, "count exceeded"),
    ("bisect_16.txt", "bisect", 0, None),
    ("bisect_17.txt", "bisect", 1, "count exceeded"),
])
def test_step_limits(name, phase, past, reason):
    # the point's own audit: the bisection cases open with a first step no deck of ours takes
    limit = LIMITS.max_bracket_steps if phase == "bracket" else LIMITS.max_bisect_steps
    assert steps(name, phase) == limit + past
    outcome = audit(parse_lines(lines(name)), 0, LIMITS)
    assert outcome.ok if reason is None else outcome == Outcome.failure(reason)


def test_bracket_at_resolution_passes_and_just_wider_is_unclosed():
    assert single("width_025.txt").value == 71.5
    assert single("width_026.txt") == Outcome.failure("unclosed bracket")


def test_reference_agreement_limit():
    text = lines("width_025.txt")
    ckq = next(r for r in parse_lines(text) if r.kind == "REF")["ckq_ps"]
    at = [line.replace("check_ps=312.3", f"check_ps={ckq + LIMITS.relaxed_agree_ps}") for line in text]
    past = [line.replace("check_ps=312.3", f"check_ps={ckq + LIMITS.relaxed_agree_ps + 0.01}") for line in text]
    assert single(at).ok
    assert single(past) == Outcome.failure("failed reference")


# Failures

@pytest.mark.parametrize("name, reason", [
    ("reversal.txt", "reversal"),
    ("failed_reference.txt", "failed reference"),
    ("no_fail.txt", "unclosed bracket"),
])
def test_failures(name, reason):
    assert single(name) == Outcome.failure(reason)


def test_missing_reference_fails():
    text = [line for line in lines("width_025.txt") if not line.startswith("STELA REF")]
    assert single(text) == Outcome.failure("failed reference")


def test_failure_has_no_value():
    outcome = single("reversal.txt")
    with pytest.raises(ValueError):
        outcome.value
    with pytest.raises(ValueError):
        float(outcome)
    assert not any(character.isdigit() for character in repr(outcome))
    with pytest.raises(ValueError):
        Outcome(value=1.0, reason="reversal")


# Broken logs raise

def test_garbled_trial_raises():
    with pytest.raises(ValueError, match="offset_ps=71.875 lev"):
        audit_all(lines("garbled_trial.txt"), LIMITS)


def test_disagreeing_point_line_raises():
    with pytest.raises(ValueError, match="pass_ps"):
        audit_all(lines("point_disagrees.txt"), LIMITS)


def test_missing_point_line_raises():
    text = [line for line in lines("width_025.txt") if not line.startswith("STELA POINT")]
    with pytest.raises(ValueError, match="POINT"):
        audit_all(text, LIMITS)


def test_trial_out_of_sequence_raises():
    text = [line.replace("bisect n=3", "bisect n=4") for line in lines("width_025.txt")]
    with pytest.raises(ValueError, match="sequence"):
        audit(parse_lines(text), 0, LIMITS)


def test_log_without_points_raises():
    with pytest.raises(ValueError):
        audit_all(["Doing analysis at TEMP = 25.000000", "STELA END"], LIMITS)


@pytest.mark.parametrize("line", [
    "STELA TRIAL point=3 phase=bisect n=4 offset_ps=71.25 level=0.01 verdict=fail",
    "STELA TRIAL point=3 phase=bisect n=4 offset_ps=7l.25 level=0.01 ckq_ps=nan verdict=fail",
    "STELA TRIAL point=3 phase=bisect n=4 offset_ps=71.25 level=0.01 ckq_ps=nan verdict=maybe",
    "STELA TRIAL point=3 phase=bisect n=4.5 offset_ps=71.25 level=0.01 ckq_ps=nan verdict=fail",
    "STELA REF point=3 offset_ps=nan ckq_ps=312.25 q90_ps=380.1 check_ps=312.3 status=ok",
    "STELA POINT point=3 pass_ps=71.5 fail_ps=71.25 bracket=3 bisect=7 status=done",
    "STELA DELAY point=3 ckq_ps",
    "STELA ",
])
def test_bad_line_raises(line):
    with pytest.raises(ValueError, match="unparsed STELA line"):
        parse_lines([line])


# Parser

def test_parser_reads_ngspice_numbers_and_passes_other_kinds():
    records = parse_lines([
        "Circuit: * stela",
        "STELA TRIAL point=3 phase=bisect n=4 offset_ps=5E1 level=-1.25 ckq_ps=nan verdict=fail",
        "STELA DELAY point=3 ckq_ps=5E-11 edge=rise",
        "STELA END",
    ])
    trial, delay, end = records
    assert trial["offset_ps"] == 50.0 and trial["level"] == -1.25 and trial["n"] == 4
    assert delay.kind == "DELAY" and delay.fields == {"point": 3, "ckq_ps": 5e-11, "edge": "rise"}
    assert end.kind == "END" and end.fields == {}


def test_limits_need_search_table(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text("[criterion]\ndefault = \"pushout\"\n")
    with pytest.raises(ValueError, match="search"):
        load_limits(spec)


# First bracket step

@pytest.mark.parametrize("miss, step", [(None, 5.0), (0.99, 0.5), (1.01, 0.505), (64.375, 32.1875)])
def test_first_step_is_half_the_previous_miss_at_least_the_least_step(miss, step):
    assert search.first_step(LIMITS, miss) == pytest.approx(step)


@pytest.mark.parametrize("start", [50.9, 51.1])
def test_a_deck_that_takes_another_first_step_raises(start):
    # the second point's first step follows from the first point's miss, found from its log
    first, miss = searchlog.point_lines(0, 50.0, start, LIMITS.start_step_ps)
    right = search.first_step(LIMITS, miss)
    good, _ = searchlog.point_lines(1, 60.0, 60.3, right)
    bad, _ = searchlog.point_lines(1, 60.0, 60.3, right + 0.01)
    assert audit_all(first + good + ["STELA END"], LIMITS)[1].ok
    with pytest.raises(ValueError, match="first bracket step"):
        audit_all(first + bad + ["STELA END"], LIMITS)


def test_a_failed_search_leaves_the_next_point_the_start_step():
    failed = ["STELA REF point=0 row=1 offset_ps=420.5 ckq_ps=300 q90_ps=360 check_ps=300 status=ok",
              "STELA TRIAL point=0 phase=bracket n=0 offset_ps=50 level=1.79 ckq_ps=310 verdict=pass",
              "STELA POINT point=0 pass_ps=50 fail_ps=nan bracket=0 bisect=0 status=unclosed"]
    following, _ = searchlog.point_lines(1, 60.0, 61.0, LIMITS.start_step_ps)
    assert audit_all(failed + following, LIMITS)[1].ok


# Shared references

def test_points_of_a_row_share_their_reference():
    text = searchlog.search_lines([35.6, 40.4, 51.2], rows=[1, 1, 1])
    assert all(outcome.ok for outcome in audit_all(text, LIMITS).values())


@pytest.mark.parametrize("check, ok", [(300.25, True), (300.26, False)])
def test_a_shared_reference_whose_check_disagrees_fails_its_row(check, ok):
    text = [line.replace("row=1 offset_ps=420.5 ckq_ps=300.0 q90_ps=360.0 check_ps=300.0",
                         f"row=1 offset_ps=420.5 ckq_ps=300.0 q90_ps=360.0 check_ps={check}")
            for line in searchlog.search_lines([35.6, 40.4, 51.2, 60.0], rows=[1, 1, 1, 2])]
    outcomes = audit_all(text, LIMITS)
    expected = Outcome.passing(35.6) if ok else Outcome.failure("failed reference")
    assert outcomes[0] == expected
    assert [outcomes[point].ok for point in range(3)] == [ok] * 3
    assert outcomes[3] == Outcome.passing(60.0)


def test_a_row_whose_relaxed_run_does_not_capture_fails_every_point():
    text = searchlog.search_lines([None, None, None, 51.2], rows=[1, 1, 1, 2])
    outcomes = audit_all(text, LIMITS)
    assert [outcomes[point] for point in range(3)] == [Outcome.failure("failed reference")] * 3
    assert outcomes[3].ok


def test_two_references_in_one_row_raise():
    text = searchlog.search_lines([35.6, 40.4], rows=[1, 1])
    second = next(k for k, line in enumerate(text) if line.startswith("STELA REF point=1"))
    text[second] = text[second].replace("ckq_ps=300.0", "ckq_ps=301.0")
    with pytest.raises(ValueError, match="two references"):
        audit_all(text, LIMITS)


@pytest.mark.parametrize("answer, off, ok", [(-488.0, 0.0025, True), (-488.0, 0.01, False),
                                              (-8.0, 0.0025, False), (-8.0, 0.00005, True)])
def test_first_step_allows_for_the_echoed_digits(answer, off, ok):
    # six echoed digits put an answer near -488 ps to 0.001 ps, and the step it gives no closer
    # than half that; near -8 ps the same slip in the step is refused
    first, miss = searchlog.point_lines(0, answer, answer + 6.5, LIMITS.start_step_ps)
    second, _ = searchlog.point_lines(1, -2.0, -1.5, search.first_step(LIMITS, miss) + off)
    text = first + second + ["STELA END"]
    if ok:
        assert audit_all(text, LIMITS)[1].ok
    else:
        with pytest.raises(ValueError, match="first bracket step"):
            audit_all(text, LIMITS)


# A capture judged by pushout closes within close_ckq_ps of its limit, or at the least bracket

def pushout_log(width, short_ps, limit="315.4"):
    """A closed point whose passing end's CK-to-Q lies short_ps below the limit that the deck echoes."""
    ckq = 315.4 - short_ps
    return [
        "STELA REF point=0 row=1 offset_ps=5150 ckq_ps=286.727 q90_ps=300.7 check_ps=286.8 status=ok",
        "STELA TRIAL point=0 phase=bracket n=0 offset_ps=45 level=1.8 ckq_ps=300.0 verdict=pass",
        "STELA TRIAL point=0 phase=bracket n=1 offset_ps=40 level=0.0 ckq_ps=nan verdict=fail",
        f"STELA TRIAL point=0 phase=bisect n=0 offset_ps={40 + width} level=1.8 ckq_ps={ckq} verdict=pass",
        f"STELA POINT point=0 pass_ps={40 + width} fail_ps=40 bracket=1 bisect=1 status=closed limit_ps={limit}",
    ]


@pytest.mark.parametrize("width, short_ps, ok", [
    (0.2, 0.99, True),       # within close_ckq_ps
    (0.2, 1.01, False),      # just past it, with a bracket wider than the least
    (0.03125, 3.0, True),    # the least bracket closes whatever CK-to-Q is
    (0.032, 3.0, False),     # just wider than the least bracket
])
def test_pushout_capture_closes_near_its_limit(width, short_ps, ok):
    assert LIMITS.close_ckq_ps == 1.0 and LIMITS.least_bracket_ps == 0.03125
    outcome = audit_all(pushout_log(width, short_ps), LIMITS)[0]
    assert outcome.ok == ok
    if not ok:
        assert outcome.reason == "unclosed bracket"


def test_point_without_a_limit_closes_at_the_resolution():
    assert audit_all(pushout_log(0.2, 3.0, limit="nan"), LIMITS)[0].ok


def test_closed_point_without_its_limit_raises():
    text = [line.replace(" limit_ps=315.4", "") for line in pushout_log(0.2, 0.5)]
    with pytest.raises(ValueError, match="without limit_ps"):
        audit_all(text, LIMITS)


def test_garbled_limit_raises():
    with pytest.raises(ValueError, match="limit_ps is not a number"):
        audit_all(pushout_log(0.2, 0.5, limit="abc"), LIMITS)

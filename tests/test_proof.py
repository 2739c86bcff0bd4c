from pathlib import Path
from types import SimpleNamespace

import pytest

from stela.verify import proof

CASES = Path(__file__).parent / "cases" / "proof"
RULES = proof.load_rules()
VDD = 1.8
AGREE = 0.25

SETUP = [75.125, 71.125, 73.125]
HOLD = [-24.7188, -28.7188]


def lines(name):
    return (CASES / name).read_text().splitlines()


def state(text, offsets, klass="capture", captured=1, criterion="pushout", rules=RULES):
    entry = proof.read_log(text, 1)[0]
    return proof.state_result(entry, offsets, klass, captured, criterion, rules, VDD, AGREE)


def with_ckq(text, n, ckq):
    """The log with trial n given another CK-to-Q."""
    result = []
    for line in text:
        if line.startswith(f"STELA CHECK point=0 n={n} "):
            words = [f"ckq_ps={ckq}" if word.startswith("ckq_ps=") else word for word in line.split()]
            line = " ".join(words)
        result.append(line)
    return result


# Two-trial verdicts

def test_pass_above_and_fail_below_is_proved():
    setup = state(lines("setup_proved.txt"), SETUP)
    assert [trial["pass"] for trial in setup["trials"]] == [True, False, False]
    assert proof.prove([setup], RULES)["proved"]


def test_failing_trial_without_output_edge_still_proves():
    setup = state(lines("setup_no_edge.txt"), SETUP)
    assert setup["trials"][1] == {"offset_ps": 71.125, "pass": False, "ckq_ps": None}
    assert proof.prove([setup], RULES)["proved"]


def test_later_trial_failing_is_not_proved():
    # limit is 1.1 * 271.2 = 298.32 ps
    text = with_ckq(lines("setup_proved.txt"), 0, 298.4)
    verdict = proof.prove([state(text, SETUP)], RULES)
    assert not verdict["proved"] and "above" in verdict["reason"]


def test_earlier_trial_passing_is_not_proved():
    text = with_ckq(lines("setup_proved.txt"), 1, 298.3)
    verdict = proof.prove([state(text, SETUP)], RULES)
    assert not verdict["proved"] and "below" in verdict["reason"]


def test_missing_reference_is_a_named_failure():
    entry = proof.read_log(lines("setup_no_reference.txt"), 1)[0]
    result = proof.state_result(entry, SETUP, "capture", 1, "pushout", RULES, VDD, AGREE)
    assert proof.prove([result], RULES) == {"proved": False, "reason": "no reference"}
    assert not proof.pushout_property(result, RULES)["held"]


def test_reference_runs_that_disagree_fail():
    text = [line.replace("check_ps=271.3", "check_ps=271.46") for line in lines("setup_proved.txt")]
    assert proof.prove([state(text, SETUP)], RULES)["reason"] == "no reference"


# Side states: the written value is their worst

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_earlier_trial_failing_in_one_state_proves(order):
    keep = state(lines("hold_keep.txt"), HOLD, "keep", 0)
    capture = state(lines("hold_capture.txt"), HOLD, "capture", 0)
    assert [trial["pass"] for trial in keep["trials"]] == [True, True]
    assert [trial["pass"] for trial in capture["trials"]] == [True, False]
    states = [keep, capture]
    assert proof.prove([states[k] for k in order], RULES)["proved"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_later_trial_failing_in_one_state_is_not_proved(order):
    # a 0.2 V glitch on a kept 0 fails the keep state above the written value
    text = [line.replace("high=0.0005", "high=0.2") for line in lines("hold_keep.txt")]
    keep = state(text, HOLD, "keep", 0)
    capture = state(lines("hold_capture.txt"), HOLD, "capture", 0)
    states = [keep, capture]
    verdict = proof.prove([states[k] for k in order], RULES)
    assert not verdict["proved"] and "above" in verdict["reason"]


def test_keep_rail_bound():
    rail = RULES["rail_fraction"] * VDD
    inside = [line.replace("high=0.0005", f"high={rail - 0.001}") for line in lines("hold_keep.txt")]
    past = [line.replace("high=0.0005", f"high={rail + 0.001}") for line in lines("hold_keep.txt")]
    assert state(inside, HOLD, "keep", 0)["trials"][0]["pass"]
    assert not state(past, HOLD, "keep", 0)["trials"][0]["pass"]


# Pushout property, with f read by the check

def rules_with(tmp_path, fraction):
    spec = (Path(proof.decks.SPEC)).read_text().replace("pushout_fraction = 0.10", f"pushout_fraction = {fraction}")
    assert f"pushout_fraction = {fraction}" in spec
    path = tmp_path / f"spec_{fraction}.toml"
    path.write_text(spec)
    return proof.load_rules(path)


def test_property_at_written_setup_holds():
    result = proof.pushout_property(state(lines("setup_proved.txt"), SETUP), RULES)
    assert result["held"] and result["error_ps"] == pytest.approx(298.6 - 1.1 * 271.2)


@pytest.mark.parametrize("error, held", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_property_bound(error, held):
    text = with_ckq(lines("setup_proved.txt"), 2, round(1.1 * 271.2 + error, 4))
    assert proof.pushout_property(state(text, SETUP), RULES)["held"] == held


@pytest.mark.parametrize("characterised, specified", [(0.1, 0.2), (0.2, 0.1)])
def test_property_with_f_unequal_in_characteriser_and_specification(tmp_path, characterised, specified):
    rules = rules_with(tmp_path, specified)
    matched = rules_with(tmp_path, characterised)
    at = round((1 + characterised) * 271.2, 4)
    text = with_ckq(lines("setup_proved.txt"), 2, at)
    text = with_ckq(text, 0, round(at - 3, 4))
    text = with_ckq(text, 1, round(at + 3, 4))
    assert proof.pushout_property(state(text, SETUP, rules=matched), matched)["held"]
    result = proof.pushout_property(state(text, SETUP, rules=rules), rules)
    assert not result["held"]
    assert result["error_ps"] == pytest.approx((characterised - specified) * 271.2)


def test_property_without_capture_is_a_miss():
    text = lines("setup_proved.txt")
    text = [line.replace("n=2 offset_ps=73.125 level=1.8 ckq_ps=298.6", "n=2 offset_ps=73.125 level=0.01 ckq_ps=nan")
            for line in text]
    result = proof.pushout_property(state(text, SETUP), RULES)
    assert not result["held"] and result["reason"] == "no capture at the written setup"


# Points and refinement

TABLE = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 11.0, 20.0]]
AXIS_1 = [0.1, 0.2, 0.6]
AXIS_2 = [0.01, 0.03, 0.05]


def test_points_cover_index_midpoints_and_centres():
    pts = proof.points(AXIS_1, AXIS_2, TABLE)
    kinds = [point.kind for point in pts]
    assert len(pts) == 25
    assert kinds.count(proof.INDEX) == 9
    assert kinds.count(proof.MID_CLOCK) == 6 and kinds.count(proof.MID_DATA) == 6 and kinds.count(proof.CENTRE) == 4
    by_place = {(round(point.clock, 9), round(point.data, 9)): point.written for point in pts}
    assert by_place[(0.6, 0.05)] == 20.0
    # last interval on both axes: the mean of the four corners at the centre
    assert by_place[(0.4, 0.04)] == pytest.approx((5.0 + 9.0 + 11.0 + 20.0) / 4)
    assert by_place[(0.4, 0.05)] == pytest.approx((9.0 + 20.0) / 2)
    assert by_place[(0.1, 0.02)] == pytest.approx((1.0 + 2.0) / 2)


def test_sample_points_are_the_index_points():
    pts = proof.points(AXIS_1, AXIS_2, TABLE, midpoints=False)
    assert {point.kind for point in pts} == {proof.INDEX} and len(pts) == 9


def result(kind, clock, data, proved):
    return {"kind": kind, "clock_ns": clock, "data_ns": data, "proof": {"proved": proved}}


def test_midpoint_just_past_the_bound_adds_its_index_value():
    # the later trial sits 2 ps above the interpolated value, so a boundary 2.05 ps above it fails
    inside = proof.prove([state(with_ckq(lines("setup_proved.txt"), 0, 298.3), SETUP)], RULES)
    past = proof.prove([state(with_ckq(lines("setup_proved.txt"), 0, 298.35), SETUP)], RULES)
    assert inside["proved"] and not past["proved"]
    results = [result(proof.MID_DATA, 0.1, 0.02, inside["proved"]), result(proof.MID_CLOCK, 0.4, 0.03, past["proved"])]
    assert proof.failing_midpoints(results) == ({0.4}, set())


def test_failing_points_add_values_by_kind():
    results = [
        result(proof.INDEX, 0.1, 0.01, False),
        result(proof.MID_DATA, 0.1, 0.02, False),
        result(proof.CENTRE, 0.4, 0.04, False),
        result(proof.MID_CLOCK, 0.15, 0.05, True),
    ]
    assert proof.failing_midpoints(results) == ({0.4}, {0.02, 0.04})


def test_trial_offsets():
    index = proof.Point(0.1, 0.01, 0.0731254, proof.INDEX)
    middle = proof.Point(0.15, 0.01, -0.0267188, proof.MID_CLOCK)
    assert proof.trial_offsets(index, 2.0, True) == [75.1254, 71.1254, 73.1254]
    assert proof.trial_offsets(middle, 2.0, True) == [-24.7188, -28.7188]
    assert proof.trial_offsets(index, 2.0, False) == [75.1254, 71.1254]


# Broken logs and inputs fail

def test_missing_done_line_raises():
    text = [line for line in lines("setup_proved.txt") if not line.startswith("STELA DONE")]
    with pytest.raises(proof.ProofError, match="DONE"):
        proof.read_log(text, 1)


def test_out_of_order_trial_raises():
    text = [line.replace("n=1 ", "n=2 ", 1) for line in lines("setup_proved.txt")]
    with pytest.raises(proof.ProofError, match="out-of-order"):
        proof.read_log(text, 1)


def test_garbled_level_raises():
    text = [line.replace("level=1.8 ckq_ps=300.7", "level=nan ckq_ps=300.7") for line in lines("setup_proved.txt")]
    with pytest.raises(proof.ProofError, match="level"):
        state(text, SETUP)


def test_right_level_without_edge_raises():
    text = with_ckq(lines("setup_proved.txt"), 0, "nan")
    with pytest.raises(proof.ProofError, match="no output edge"):
        state(text, SETUP)


def test_trial_at_another_offset_raises():
    with pytest.raises(proof.ProofError, match="was asked for"):
        state(lines("setup_proved.txt"), [75.0, 71.125, 73.125])


def test_point_outside_the_deck_raises():
    with pytest.raises(proof.ProofError, match="names point 1"):
        proof.read_log(lines("two_points.txt"), 1)
    assert len(proof.read_log(lines("two_points.txt"), 2)) == 2


def test_missing_reference_netlist_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="reference netlist"):
        proof.reference_netlist("sky130_fd_sc_hd__dfxtp_1", build=str(tmp_path))


def test_missing_reference_netlist_fails_the_command(tmp_path, monkeypatch, capsys):
    root = Path(__file__).resolve().parent.parent
    monkeypatch.chdir(root)
    plain = tmp_path / "extracted" / "netlists"
    plain.mkdir(parents=True)
    from stela.spice import netlist
    netlist.write_plain("sky130_fd_sc_hd__dfxtp_1", out_dir=str(plain))
    assert proof.main(["--build", str(tmp_path), "--sample", "sky130_fd_sc_hd__dfxtp_1"]) == 2
    assert "reference netlist" in capsys.readouterr().err


def test_broken_rules_raise(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(Path(proof.decks.SPEC).read_text().replace("margin_ps = 2.0", "margin_ps = -2.0"))
    with pytest.raises(proof.ProofError, match="out of range"):
        proof.load_rules(path)
    path.write_text(Path(proof.decks.SPEC).read_text().replace("margin_ps = 2.0\n", ""))
    with pytest.raises(proof.ProofError, match="missing"):
        proof.load_rules(path)


# Added index points, searched with fake decks

def fake_searches(value_of, fail_at=None):
    """A stand-in for pool.run_decks whose searches close at value_of(state q, clock ns, data ns) in ps."""
    def run(decks, **_):
        results = {}
        for deck_ in decks:
            text = deck_.text.splitlines()
            q = int(text[0].split("q=")[1].split()[0])
            clocks = [float(v) * 1e9 for v in next(l for l in text if l.startswith("compose sclk")).split()[3:-1]]
            datas = [float(v) * 1e9 for v in next(l for l in text if l.startswith("compose sdat")).split()[3:-1]]
            assert any(line.startswith("compose sguess") for line in text)
            lines_ = []
            for point, (clock, data) in enumerate(zip(clocks, datas)):
                value = round(value_of(q, clock, data), 4)
                verdict = "fail" if fail_at == (round(clock, 6), round(data, 6)) else "pass"
                lines_ += [
                    f"STELA REF point={point} offset_ps=420.5 ckq_ps=300 q90_ps=360 check_ps=300 status=ok",
                    f"STELA TRIAL point={point} phase=bracket n=0 offset_ps={value} level=1.79 ckq_ps=310 verdict={verdict}",
                    f"STELA TRIAL point={point} phase=bracket n=1 offset_ps={value - 0.25} level=0.01 ckq_ps=nan verdict=fail",
                ]
                if verdict == "pass":
                    lines_.append(f"STELA POINT point={point} pass_ps={value} fail_ps={value - 0.25} "
                                  f"bracket=1 bisect=0 status=closed")
                else:
                    lines_.append(f"STELA POINT point={point} pass_ps=nan fail_ps={value} bracket=1 bisect=0 "
                                  f"status=unclosed")
            results[deck_.name] = SimpleNamespace(status="ok", lines=lines_ + ["STELA END"], reason="", again=False)
        return results
    return run


def keep_value(clock, data):
    return -40 + 100 * clock + 30 * data


def capture_value(clock, data):
    # larger than the keep state on the first clock row, smaller elsewhere
    return keep_value(clock, data) + (3 if clock < 0.05 else -3)


@pytest.fixture
def hold_job(tmp_path, monkeypatch):
    from stela.measure import job as measure
    from stela.spice import netlist
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    netlist.write_plain("sky130_fd_sc_hd__dfxtp_1", out_dir=str(tmp_path / "extracted" / "netlists"))
    job = measure.Job("sky130_fd_sc_hd__dfxtp_1", "extracted", build=str(tmp_path))
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "hold_rising")
    return job, arc


def hold_entry(index_1, index_2, order):
    functions = [keep_value, capture_value]
    per_state = [[[round(function(c, d) * 1e-3, 7) for d in index_2] for c in index_1] for function in functions]
    per_state = [per_state[k] for k in order]
    worst = [[max(state[i][j] for state in per_state) for j in range(len(index_2))] for i in range(len(index_1))]
    return {"kind": "constraint", "timing_type": "hold_rising", "index_1": list(index_1), "index_2": list(index_2),
            "tables": {"rise_constraint": worst, "fall_constraint": worst},
            "states": {"rise_constraint_states": per_state, "fall_constraint_states": per_state}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_added_points_are_searched_and_merged(hold_job, monkeypatch, order):
    job, arc = hold_job
    if order == (1, 0):
        arc = {**arc, "rise": arc["rise"][::-1], "fall": arc["fall"][::-1]}
    states = arc["rise"]
    by_q = {state["q"]: (keep_value if state["class"] == "keep" else capture_value) for state in states}
    monkeypatch.setattr(proof.pool, "run_decks", fake_searches(lambda q, c, d: by_q[q](c, d)))
    entry = hold_entry([0.01, 0.1], [0.01, 0.1], [0 if s["class"] == "keep" else 1 for s in states])

    searched = proof.add_points(job, arc, entry, {0.05}, {0.03}, jobs=1, tag="t")

    assert searched == 5
    assert entry["index_1"] == [0.01, 0.05, 0.1] and entry["index_2"] == [0.01, 0.03, 0.1]
    for i, clock in enumerate(entry["index_1"]):
        for j, data in enumerate(entry["index_2"]):
            expected = max(keep_value(clock, data), capture_value(clock, data))
            assert entry["tables"]["rise_constraint"][i][j] == pytest.approx(expected * 1e-3, abs=1e-6)
    # the capture state sets the first row, the keep state the others
    assert entry["tables"]["rise_constraint"][0][1] == pytest.approx(capture_value(0.01, 0.03) * 1e-3, abs=1e-6)
    assert entry["tables"]["rise_constraint"][1][1] == pytest.approx(keep_value(0.05, 0.03) * 1e-3, abs=1e-6)


def test_added_point_that_fails_its_search_raises(hold_job, monkeypatch):
    job, arc = hold_job
    monkeypatch.setattr(proof.pool, "run_decks", fake_searches(lambda q, c, d: keep_value(c, d), fail_at=(0.05, 0.01)))
    entry = hold_entry([0.01, 0.1], [0.01, 0.1], [0, 1])
    with pytest.raises(proof.ProofError, match="failed its search"):
        proof.add_points(job, arc, entry, {0.05}, set(), jobs=1, tag="t")


def test_large_offsets_are_matched_to_the_echoed_digits():
    text = [line.replace("offset_ps=75.125", "offset_ps=1234.57") for line in lines("setup_proved.txt")]
    result = state(text, [1234.5678, 71.125, 73.125])
    assert result["trials"][0]["offset_ps"] == 1234.5678
    with pytest.raises(proof.ProofError, match="was asked for"):
        state(text, [1234.6, 71.125, 73.125])


def test_refinement_adds_points_until_every_midpoint_holds(hold_job, monkeypatch):
    job, _ = hold_job
    monkeypatch.setattr(proof.pool, "run_decks", fake_searches(
        lambda q, c, d: keep_value(c, d) if q == 0 else capture_value(c, d)))
    entry = hold_entry([0.01, 0.1], [0.01, 0.1], [0, 1])
    measurement = {"arcs": [entry]}
    proved = []

    def prove_tables(job_, reference, work, rules, jobs, tag):
        return [run_table(job_, reference, arc, edge, entry_, pts, rules, jobs, tag) for arc, edge, entry_, pts in work]

    def run_table(job_, reference, arc, edge, entry_, pts, rules, jobs, tag):
        # the midpoint halfway along the data axis of the first row fails until its value is an index point
        results = []
        for point in pts:
            failing = point.kind == proof.MID_DATA and point.clock == 0.01 and round(point.data, 6) == 0.055
            proved.append((tag, edge, round(point.clock, 6), round(point.data, 6)))
            results.append({"clock_ns": point.clock, "data_ns": point.data, "kind": point.kind,
                            "proof": {"proved": not failing, "reason": "planted" if failing else ""},
                            "property": None, "estimate_ps": None})
        return results

    monkeypatch.setattr(proof, "prove_tables", prove_tables)
    report, rounds = proof.refine(job, "reference.spice", measurement, RULES, jobs=1)

    assert rounds == [{"hold_rising": {"index_1": [], "index_2": [0.055], "searched": 2}}]
    assert entry["index_2"] == [0.01, 0.055, 0.1]
    assert not proof.failures(report)
    # the second round proves only the points that are new
    second = [item for item in proved if item[0] == "r1"]
    assert second and all(item[3] in (0.055, 0.0325, 0.0775) for item in second)


def test_refinement_stops_after_its_rounds(hold_job, monkeypatch):
    job, _ = hold_job
    monkeypatch.setattr(proof.pool, "run_decks", fake_searches(lambda q, c, d: keep_value(c, d)))
    entry = hold_entry([0.01, 0.1], [0.01, 0.1], [0, 1])

    def prove_tables(job_, reference, work, rules, jobs, tag):
        return [[{"clock_ns": p.clock, "data_ns": p.data, "kind": p.kind, "property": None, "estimate_ps": None,
                  "proof": {"proved": p.kind == proof.INDEX, "reason": "planted"}} for p in pts]
                for _, _, _, pts in work]

    monkeypatch.setattr(proof, "prove_tables", prove_tables)
    report, rounds = proof.refine(job, "reference.spice", {"arcs": [entry]}, RULES, jobs=1)
    assert len(rounds) == RULES["max_rounds"]
    assert proof.failures(report)


# Misses summed up by arc

def judged(kind, proved=True, estimate=None, held=None):
    return {"kind": kind, "clock_ns": 0.1, "data_ns": 0.2, "proof": {"proved": proved},
            "property": None if held is None else {"held": held}, "estimate_ps": estimate}


def test_arc_with_a_missed_point_is_named_with_its_error():
    report = {
        "setup_rising rise_constraint": [judged(proof.INDEX, held=True), judged(proof.MID_DATA, False, -2.6),
                                         judged(proof.CENTRE, False, 3.1), judged(proof.MID_CLOCK, False)],
        "setup_rising fall_constraint": [judged(proof.INDEX, held=True)],
        "hold_rising rise_constraint": [judged(proof.INDEX), judged(proof.MID_DATA)],
    }
    found = proof.misses_by_arc(report)
    assert [entry["timing_type"] for entry in found] == ["setup_rising"]
    reason = found[0]["missed"]
    assert "rise_constraint 3 of 4 points (1 mid clock, 1 mid data, 1 centre)" in reason
    assert "worst estimated error 3.10 ps" in reason and "1 without an estimate" in reason
    assert "fall_constraint" not in reason


def test_property_miss_alone_names_the_arc():
    found = proof.misses_by_arc({"setup_rising rise_constraint": [judged(proof.INDEX, held=False)]})
    assert [entry["timing_type"] for entry in found] == ["setup_rising"]


# A listed miss: the proof deck's layout after the store pulse

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending constraints:refinement): the proof deck starts a slow measured data edge "
    "0.18 ns after the store pulse's clock has fallen, where the search deck leaves 0.67 ns, and the master "
    "latch of dfxtp_1 has not settled by then"))
def test_proof_trial_agrees_with_the_search_after_a_slow_data_edge(tmp_path, monkeypatch):
    # hold_rising rise_constraint at CLK 0.01 ns, D 0.2823 ns with Q starting at 1: the search deck's
    # trial at -90 ps captures the 0 with CK-to-Q 303 ps (limit 1.1 x 286.7 ps), as the written hold
    # of -97.3 ps says; the proof deck's trial at the same offset keeps Q at 1
    from stela.measure import job as measure
    from stela.spice import pool
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    job = measure.Job("sky130_fd_sc_hd__dfxtp_1", "extracted", build="build")
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "hold_rising")
    state = arc["rise"][1]
    point = proof.Point(0.01, 0.2823108, -0.0973440, proof.INDEX)
    point.offsets = [-90.0, -120.0]
    deck = proof.proof_deck(job, proof.reference_netlist("sky130_fd_sc_hd__dfxtp_1"), arc, "rise", state, [point],
                            "test-listed-miss-proof", RULES)
    # the deck names the netlist relative to build/run, so it runs there, with a cache of its own
    results = pool.run_decks([deck], jobs=1, cache_dir=str(tmp_path / "cache"), work_dir="build/run", progress=False)
    entry = proof.read_log(results[deck.name].lines, 1)[0]
    judged = proof.state_result(entry, point.offsets, state["class"], 0, "pushout", RULES, 1.8,
                                job.limits.relaxed_agree_ps)
    assert [trial["pass"] for trial in judged["trials"]] == [True, False]


# Proving some arcs of the sample

def test_chosen_arcs_keep_the_delays_and_drop_the_other_constraints():
    measurement = {"arcs": [{"kind": "delay", "timing_type": "rising_edge"},
                            {"kind": "constraint", "timing_type": "setup_rising"},
                            {"kind": "constraint", "timing_type": "hold_rising"}]}
    assert proof.chosen(measurement, None) is measurement
    kept = proof.chosen(measurement, ["setup_rising"])["arcs"]
    assert [entry["timing_type"] for entry in kept] == ["rising_edge", "setup_rising"]
    assert len(measurement["arcs"]) == 3


def test_unknown_chosen_arc_fails():
    with pytest.raises(proof.ProofError, match="removal_rising"):
        proof.chosen({"arcs": [{"kind": "constraint", "timing_type": "setup_rising"}]}, ["removal_rising"])


def test_chosen_arcs_without_the_sample_are_refused(capsys):
    with pytest.raises(SystemExit):
        proof.main(["--arc", "setup_rising", "sky130_fd_sc_hd__dfxtp_1"])
    assert "for the sample" in capsys.readouterr().err

from pathlib import Path

import pytest

from stela.measure import job as measure
from stela.spice import netlist
from stela.verify import constraintchecks as checks_
from stela.verify.constraintchecks import BY_NAME, ConstraintCheckError, Run, Trace, Trial, Verdict

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "constraintchecks"
LIBRARY = CASES / "library.lib"
DFRTP = "sky130_fd_sc_hd__dfrtp_4"
VDD = 1.8
RAIL = 0.10
FRACTION = 0.10
RECOVERY = "-0.225938"
REMOVAL = "0.335781"

LINE = ("STELA CHECK run=plus offset_ps=278.6161 clock_ns=5.630931 pin_ns=5.909547 window_ns=6.849696 "
        "q_start_v=5.21337E-09 level_v=1.79987 q_max_v=1.79987 q_min_v=-0.0105137 t10_ns=6.44248 "
        "t50_ns=6.47708 t90_ns=6.50819")


def description(cell):
    return measure.load_cells(ROOT / "cells" / "sky130_fd_sc_hd.toml")[cell]


def trace(level_v=1.8, t50_ns=5.4, q_max_v=1.8, q_min_v=0.0, t90_ns=5.43, offset_ps=100.0, role="plus"):
    return Trace(role, offset_ps, 5.0, 4.9, 6.5, 0.0, level_v, q_max_v, q_min_v, 5.37, t50_ns, t90_ns)


def library_with(tmp_path, old, new, source=LIBRARY):
    text = source.read_text()
    assert old in text
    path = tmp_path / "library.lib"
    path.write_text(text.replace(old, new))
    return path


# Library

def test_written_values_of_the_case():
    for name, value in (("recovery", RECOVERY), ("removal", REMOVAL)):
        table = checks_.read_table(LIBRARY, BY_NAME[name])
        assert checks_.written_value(table) == (0.1224745, 0.1224745, float(value))


AXIS = [0.01, 0.0165, 0.0231, 0.0381, 0.0531, 0.0878, 0.1224745, 0.2024, 0.2823, 0.4665, 0.6507, 1.0754, 1.5]


def test_index_point_defaults_to_the_middle():
    assert checks_.index_point(AXIS, None, "") == 6
    assert checks_.index_point(AXIS, 0.28231, "") == 8
    with pytest.raises(ConstraintCheckError, match="not an index point"):
        checks_.index_point(AXIS, 0.25, "")


@pytest.mark.parametrize("old, new, message", [
    ('values ("-0.225938")', 'values ("-0.225938, 0.1")', "do not match its index"),
    ('values ("-0.225938")', 'values ("-0.2259x8")', "unreadable number"),
    ('timing_type : "recovery_rising"', 'timing_type : "removal_rising"', "0 .* timing groups"),
    ('cell ("sky130_fd_sc_hd__dfrtp_4")', 'cell ("sky130_fd_sc_hd__dfrtp_1")', "no cell"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ('rise_constraint ("constraint_1x1") {\n          values ("-0.225938");\n        }', "", "0 rise_constraint"),
])
def test_garbled_library_raises(tmp_path, old, new, message):
    with pytest.raises(ConstraintCheckError, match=message):
        checks_.read_table(library_with(tmp_path, old, new), BY_NAME["recovery"])


def test_missing_library_raises(tmp_path):
    with pytest.raises(ConstraintCheckError, match="no such Liberty file"):
        checks_.read_table(tmp_path / "none.lib", BY_NAME["recovery"])


def test_a_check_that_cannot_run_fails_with_its_error(tmp_path):
    out = tmp_path / "report.md"
    status = checks_.main(["--library", str(tmp_path / "none.lib"), "--check", "recovery", "--out", str(out)])
    assert status == 2
    text = out.read_text()
    assert "| Recovery of dfrtp_4 | constraintchecks:recovery | - | could not run |" in text
    assert "none.lib: no such Liberty file." in text


# Deck output

def test_trace_from_its_line():
    found = checks_.read_trace([LINE, "STELA END"], "plus", 278.6161, "deck")
    assert found.level_v == 1.79987
    assert found.after_clock("t50_ns") == pytest.approx(0.846149)


@pytest.mark.parametrize("lines, message", [
    ([LINE.replace("level_v=1.79987", "level_v=high")], "level_v"),
    ([LINE.replace(" t90_ns=6.50819", "")], "t90_ns"),
    ([LINE.replace("t50_ns=6.47708", "t50_ns")], "unparsed STELA line"),
    ([LINE.replace("q_max_v=1.79987", "q_max_v=nan")], "q_max_v"),
    ([LINE, LINE], "2 STELA CHECK lines"),
    (["STELA END"], "0 STELA CHECK lines"),
    ([LINE.replace("run=plus", "run=minus")], "not the plus run"),
    ([LINE.replace("offset_ps=278.6161", "offset_ps=276.6161")], "not 278.6161"),
])
def test_garbled_deck_output_raises(lines, message):
    with pytest.raises(ConstraintCheckError, match=message):
        checks_.read_trace(lines, "plus", 278.6161, "deck")


# Judging

@pytest.mark.parametrize("ckq_ps, passes", [(439.9, True), (440.1, False)])
def test_pushout_bound(ckq_ps, passes):
    verdict = checks_.judge_capture(trace(t50_ns=5 + ckq_ps / 1e3), 1, 400.0, VDD, RAIL, FRACTION)
    assert verdict.passes is passes


@pytest.mark.parametrize("level_v, passes", [(1.6201, True), (1.6199, False)])
def test_capture_level_bound(level_v, passes):
    assert checks_.judge_capture(trace(level_v=level_v), 1, 400.0, VDD, RAIL, FRACTION).passes is passes


def test_capture_without_a_crossing_after_the_clock_fails():
    assert not checks_.judge_capture(trace(t50_ns=-1), 1, 400.0, VDD, RAIL, FRACTION).passes
    assert not checks_.judge_capture(trace(t50_ns=4.99), 1, 400.0, VDD, RAIL, FRACTION).passes


@pytest.mark.parametrize("held, q_max_v, q_min_v, passes", [
    (0, 0.1799, -0.01, True),
    (0, 0.1801, -0.01, False),
    (1, 1.81, 1.6201, True),
    (1, 1.81, 1.6199, False),
])
def test_keep_bound(held, q_max_v, q_min_v, passes):
    level = held * VDD
    found = trace(level_v=level, q_max_v=q_max_v, q_min_v=q_min_v)
    assert checks_.judge_keep(found, held, VDD, RAIL).passes is passes


@pytest.mark.parametrize("second_ps, agrees", [(400.24, True), (400.26, False)])
def test_relaxed_runs_must_agree(second_ps, agrees):
    first = trace(t50_ns=5.4, offset_ps=1400, role="relaxed")
    second = trace(t50_ns=5 + second_ps / 1e3, offset_ps=2800, role="relaxed2")
    if agrees:
        found = checks_.reference(first, second, 1, VDD, RAIL, 0.25)
        assert found.ckq_ps == pytest.approx(400.0)
        assert found.swing_ns == pytest.approx(0.43)
    else:
        with pytest.raises(ConstraintCheckError, match="apart"):
            checks_.reference(first, second, 1, VDD, RAIL, 0.25)


def test_relaxed_run_that_does_not_capture_raises():
    with pytest.raises(ConstraintCheckError, match="does not capture"):
        checks_.reference(trace(level_v=0.0), trace(), 1, VDD, RAIL, 0.25)


def trial(state, role, passes):
    return Trial(state, Run(0, role, 0.0, 0.0), trace(), Verdict(passes, ""))


@pytest.mark.parametrize("plus, minus, ok", [
    ([True], [False], True),
    ([True], [True], False),
    ([False], [False], False),
    # two side states: S - m fails in the state that sets S, and passes in the other
    ([True, True], [False, True], True),
    # the value of the state that does not set S: S + m misses in the other state
    ([True, False], [False, False], False),
    ([True, True], [True, True], False),
])
def test_outcome_over_the_side_states(plus, minus, ok):
    states = ["Q=0, D=0, SCD=1", "Q=1, D=1, SCD=0"]
    assert checks_.outcome([trial(s, "plus", p) for s, p in zip(states, plus)],
                           [trial(s, "minus", p) for s, p in zip(states, minus)]) is ok


def test_failed_deck_is_a_named_error():
    check = checks_.Check(BY_NAME["recovery"])
    check.states = checks_.states(description(DFRTP), check.target)
    run = Run(0, "plus", 2.0, 0.002)
    deck = checks_.pool.Deck("recovery-plus", "")
    checker = checks_.ConstraintChecks(library=str(LIBRARY))
    failed = ConstraintCheckError("recovery-plus: ngspice exited with 1")
    with pytest.raises(ConstraintCheckError, match="ngspice exited"):
        checker.traces(check, {run: deck}, {"recovery-plus": failed})


# Layout

# the parts of the cell descriptions that the layout reads
DFRTP_DESCRIPTION = {
    "clock": "CLK", "inputs": ["CLK", "D", "RESET_B"], "store": {"pin": "D", "side": {"RESET_B": 1}},
    "ff": {"next_state": "D", "clear": "!RESET_B"},
    "constraint": [
        {"pin": "RESET_B", "timing_type": "recovery_rising", "rise": [{"q": 0, "class": "capture", "side": {"D": 1}}]},
        {"pin": "RESET_B", "timing_type": "removal_rising", "rise": [
            {"q": 0, "class": "keep", "side": {"D": 1},
             "reference": {"timing_type": "recovery_rising", "edge": "rise", "state": 0}}]},
    ],
}
SDFXTP_DESCRIPTION = {
    "clock": "CLK", "inputs": ["CLK", "D", "SCD", "SCE"], "store": {"pin": "D", "side": {"SCE": 0}},
    "constraint": [{"pin": "SCE", "timing_type": "setup_rising", "rise": [
        {"q": 0, "class": "capture", "side": {"D": 0, "SCD": 1}},
        {"q": 1, "class": "keep", "side": {"D": 0, "SCD": 1}},
    ]}],
}


def test_recovery_and_removal_states():
    # the reset is held from the start, so it stores the 0 and no clock pulse comes first
    ((state, relaxed, side),) = checks_.states(DFRTP_DESCRIPTION, BY_NAME["recovery"])
    assert state.stored == {"D": 1, "RESET_B": 0} and state.held
    assert state.before == {"D": 1, "RESET_B": 0}
    assert (state.final, state.q, state.wanted, state.keep, side) == (1, 0, 1, False, 1)
    assert relaxed is state
    ((state, relaxed, side),) = checks_.states(DFRTP_DESCRIPTION, BY_NAME["removal"])
    assert (state.q, state.wanted, state.keep) == (0, 0, True)
    # the named recovery state, with RESET_B ahead of the clock
    assert (relaxed.before, relaxed.wanted, side) == ({"D": 1, "RESET_B": 0}, 1, 1)
    assert state.held and relaxed.held


def test_a_held_reset_has_no_store_pulse():
    ((state, _, _),) = checks_.states(DFRTP_DESCRIPTION, BY_NAME["removal"])
    layout = checks_.Layout.of(0.1, 0.1, [0.0], 0.01)
    clock = checks_.waveforms(layout, state, "RESET_B", "CLK", 0.0, 1.8)[0]["pwl"]
    assert clock.count(" 1.8") == 1
    pulsed = checks_.waveforms(layout, checks_.State("x", state.stored, state.before, 1, 0, 0, True),
                               "RESET_B", "CLK", 0.0, 1.8)[0]["pwl"]
    assert pulsed.count(" 1.8") == 3


def test_sce_setup_states():
    (capture, relaxed, _), (keep, opposite, _) = checks_.states(SDFXTP_DESCRIPTION, BY_NAME["sce_setup"])
    assert (capture.stored, capture.before, capture.wanted) == ({"D": 0, "SCD": 1, "SCE": 0},
                                                                 {"D": 0, "SCD": 1, "SCE": 0}, 1)
    assert relaxed is capture
    assert (keep.stored, keep.before, keep.wanted, keep.keep) == ({"D": 1, "SCD": 1, "SCE": 0},
                                                                  {"D": 0, "SCD": 1, "SCE": 0}, 1, True)
    # a keep without a named reference stores the opposite value in its own layout
    assert (opposite.stored, opposite.before, opposite.wanted) == (capture.stored, capture.before, 1)


@pytest.mark.parametrize("name", list(BY_NAME))
def test_every_target_has_a_layout_in_the_cell_description(name):
    target = BY_NAME[name]
    assert checks_.states(description(target.cell), target)


def test_layout_places_the_pin_by_its_offset():
    layout = checks_.Layout.of(0.12, 0.06, [1.4, 2.8, -0.1], 0.006)
    assert layout.clock_ramp == pytest.approx(0.2)
    assert layout.store_ramp == pytest.approx(0.01)
    # the pulse and the moves at the fast ramp, then the pin's ramp, half its ramp and the largest lead
    assert layout.clock == pytest.approx(0.1 + 0.02 + 1.0 + 0.5 + 0.01 + 0.5 + 0.05 + 2.8)
    assert layout.pin_time(0.2) == pytest.approx(layout.clock - 0.2)
    assert layout.start(-0.3) == pytest.approx(layout.clock - 0.1)
    # a removal's window runs from the late pin
    assert layout.trial_end(-0.3, 0.44, 0.5) == pytest.approx(layout.clock + 0.3 + 0.44 + 0.5)
    assert layout.trial_end(0.2, 0.05, 0.5) == pytest.approx(layout.clock + 0.1 + 0.5)


def test_the_clock_waits_its_low_phase_after_the_pulse():
    layout = checks_.Layout.of(1.5, 0.01, [0.0], 0.01)
    ended = 0.1 + 2 * 0.01 / 0.6 + 1.0
    assert layout.clock - layout.clock_ramp / 2 == pytest.approx(ended + checks_.LOW_NS)
    fall = 0.1 + 0.01 / 0.6 + 1.0
    state = checks_.State("x", {"D": 0}, {"D": 1}, 1, 0, 0, False)
    clock = checks_.waveforms(layout, state, "D", "CLK", 0.0, 1.8)[0]["pwl"]
    times = [float(word[:-1]) for word in clock.split()[0::2]]
    # store pulse at the fast ramp, measured edge at the point's own
    assert times[2] - times[1] == pytest.approx(0.01 / 0.6, abs=1e-6)
    assert times[4] - times[3] == pytest.approx(0.01 / 0.6, abs=1e-6)
    assert times[3] == pytest.approx(fall, abs=1e-6)
    assert times[6] - times[5] == pytest.approx(2.5, abs=1e-6)


def test_ramps():
    assert checks_.ramps(0, [(1.0, 0.2, 1), (2.0, 0.2, 1), (3.0, 0.1, 0)], 1.8) == (
        "0.000000n 0 1.000000n 0 1.200000n 1.8 3.000000n 1.8 3.100000n 0")


# Planted faults, simulated on the extracted netlist

@pytest.fixture(scope="module")
def build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    netlist.copy_extracted(DFRTP, source_dir=str(ROOT / "build" / "extracted"),
                           out_dir=str(build / "extracted" / "netlists"))
    return build


def run(build, library):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        checker = checks_.ConstraintChecks(build=str(build), library=str(library))
        return {check.target.name: check for check in checker.checks(["recovery", "removal"], jobs=2)}


def test_measured_values_pass(build):
    found = run(build, LIBRARY)
    for check in found.values():
        assert check.ok, check
    assert found["recovery"].notes["faults"]["recovery and removal exchanged"] == pytest.approx(561.719)


def test_recovery_and_removal_exchanged_fail(build, tmp_path):
    text = LIBRARY.read_text().replace(RECOVERY, "swap").replace(REMOVAL, RECOVERY).replace("swap", REMOVAL)
    path = tmp_path / "exchanged.lib"
    path.write_text(text)
    found = run(build, path)
    for check in found.values():
        assert not check.error and not check.ok, check
    # recovery passes at both trials, removal misses at both
    assert [t.verdict.passes for t in found["recovery"].trials] == [True, True]
    assert [t.verdict.passes for t in found["removal"].trials] == [False, False]


def test_recovery_with_its_sign_flipped_fails(build, tmp_path):
    found = run(build, library_with(tmp_path, RECOVERY, RECOVERY.lstrip("-")))
    assert not found["recovery"].error and not found["recovery"].ok
    assert found["removal"].ok


# The search once stored 0 with a clock pulse and asserted RESET_B while that pulse's clock was
# still high; at the slowest slews this check, asserting it after the clock fell, then needed
# 789.4 ps against the written 781.9 ps. Both now start from a held reset.
def test_removal_at_the_slowest_slews_holds(build):
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        checker = checks_.ConstraintChecks(build=str(build), clock_slew=1.5, pin_slew=1.5)
        (check,) = checker.checks(["removal"], jobs=2)
    assert check.ok, check


def test_default_point_is_the_first_index_middle_in_refined_grids(build):
    # the committed library's recovery and removal grids grew apart in refinement; both keep the
    # first index's middle, where the exchange of the two tables can still be read
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        library = ROOT / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"
        checker = checks_.ConstraintChecks(build=str(build), library=str(library))
        grids = [checks_.read_table(library, BY_NAME[name])["axes"] for name in ("recovery", "removal")]
        assert grids[0] != grids[1]
        for name in ("recovery", "removal"):
            check = checker.plan(BY_NAME[name])
            assert (check.clock_slew, check.pin_slew) == (0.1224745, 0.1224745)

import re
import shutil
from pathlib import Path

import pytest

from stela.spice import pool
from stela.verify import clearcheck
from stela.verify.clearcheck import ERRORS, Check, Layout, Simulated

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "clearcheck"
LIBRARY = CASES / "library.lib"
NETLIST = "sky130_fd_sc_hd__dfrtp_4.spice"
VDD = 1.8
DELAY_PS = 727.08


def case_lines(name="plain.txt"):
    return (CASES / name).read_text().splitlines()


def replaced(lines, old, new):
    text = "\n".join(lines)
    assert old in text
    return text.replace(old, new).splitlines()


def library_with(tmp_path, old, new):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "library.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def read_run(lines):
    written = clearcheck.read_written(LIBRARY)
    return clearcheck.read_run(lines, written, Layout.of(written), VDD, "deck")


def checked(written_ps, simulated_ps):
    written = clearcheck.read_written(LIBRARY)
    simulated = Simulated(VDD, 0.0, simulated_ps, written.fall_transition_ns * 1e3)
    cell_fall, _ = clearcheck.compare(
        clearcheck.Written(written.slew_ns, written.load_pf, written_ps * 1e-3, written.fall_transition_ns,
                           written.thresholds, written.points), simulated)
    return cell_fall


# Library

def test_written_point_is_the_first_slew_and_the_last_load():
    written = clearcheck.read_written(LIBRARY)
    assert (written.slew_ns, written.load_pf) == (0.01, 0.551157)
    assert (written.cell_fall_ns, written.fall_transition_ns) == (0.690506, 0.591674)
    assert written.thresholds == {"input": 50, "output": 50, "lower": 20, "upper": 80, "derate": 1}
    assert written.points == 6


def test_missing_library_fails(tmp_path):
    with pytest.raises(ERRORS, match="no such Liberty file"):
        clearcheck.read_written(tmp_path / "none.lib")


FALL_TRANSITION = '''        fall_transition ("delay_2x3") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01660056, 0.551157");
          values ("0.040548, 0.069099, 0.591674", "0.06868, 0.09947, 0.59176");
        }
'''


@pytest.mark.parametrize("old, new, message", [
    (FALL_TRANSITION, "", "has 0 fall_transition tables"),
    ("0.690506", "0.69x506", "unreadable number"),
    ('timing_type : "clear"', 'timing_type : "preset"', "0 .* clear timing groups related to RESET_B"),
    ('pin ("Q")', 'pin ("Q_N")', "expected one group named Q"),
    ('cell ("sky130_fd_sc_hd__dfrtp_4")', 'cell ("sky130_fd_sc_hd__dfrtp_1")', "no cell"),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")', "capacitive_load_unit"),
    ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 8x", "slew_upper_threshold_pct_fall"),
    ('index_2 ("0.0005, 0.01660056, 0.551157");\n          values ("0.040548',
     'index_2 ("0.0005, 0.01660056, 0.6");\n          values ("0.040548', "different indexes"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    with pytest.raises(ERRORS, match=message):
        clearcheck.read_written(library_with(tmp_path, old, new))


# Deck output

def test_run_from_its_line():
    found = read_run(case_lines())
    assert (found.q_before_v, found.delay_ps, found.transition_ps) == (1.8, DELAY_PS, 591.167)


@pytest.mark.parametrize("q_before, passes", [("1.79821", True), ("1.79819", False), ("1.80179", True),
                                              ("1.80181", False)])
def test_q_must_be_at_its_rail_before_the_edge(q_before, passes):
    lines = replaced(case_lines(), "q_before_v=1.8 ", f"q_before_v={q_before} ")
    if passes:
        assert read_run(lines).q_before_v == float(q_before)
    else:
        with pytest.raises(ERRORS, match="just before RESET_B moves, not within 0.1 %"):
            read_run(lines)


@pytest.mark.parametrize("old, new, message", [
    ("delay_ps=727.08", "delay_ps=727.x8", "not a finite number"),
    ("delay_ps=727.08", "delay_ps=-1", "did not both cross"),
    ("transition_ps=591.167", "transition_ps=-1", "did not fall through both slew thresholds"),
    ("q_end_v=5.6751E-09", "q_end_v=0.0019", "at the window end"),
    ("q_end_v=5.6751E-09", "q_end_v=-0.0019", "at the window end"),
    ("load_pf=0.551157", "load_pf=0.1714843", "deck ran with load_pf"),
    ("hold_ns=640", "hold_ns=3.05", "deck ran with hold_ns"),
    (" transition_ps=591.167", "", "has no transition_ps"),
    ("hold_ns=640", "hold_ns", "unparsed STELA line"),
    ("STELA CLEAR", "STELA CLEARED", "0 STELA CLEAR lines"),
])
def test_garbled_or_missing_deck_line_fails(old, new, message):
    with pytest.raises(ERRORS, match=message):
        read_run(replaced(case_lines(), old, new))


# Bound

@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_share_bound(share, passes):
    assert checked(DELAY_PS * (1 + share), DELAY_PS).ok is passes


@pytest.mark.parametrize("offset_ps, passes", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_floor_for_a_small_value(offset_ps, passes):
    comparison = checked(30.0 + offset_ps, 30.0)
    assert comparison.limit == 2.0
    assert comparison.ok is passes


# Checks

def recorded_check(tmp_path, name="plain.txt"):
    written = clearcheck.read_written(LIBRARY)
    check = Check("plain", LIBRARY, written, Layout.of(written), VDD, tmp_path / NETLIST,
                  pool.Deck("plain-tt-full-dfrtp_4-clearcheck", ""))
    return check, pool.Result("ok", case_lines(name), 0, "", seconds=74.3)


def test_recorded_plain_run_misses_on_cell_fall(tmp_path):
    check, result = recorded_check(tmp_path)
    clearcheck.judge(check, result)
    assert [c.ok for c in check.comparisons] == [False, True]
    assert not check.ok
    assert (check.cost.steps, check.cost.seconds) == (645207, 74.3)
    text = clearcheck.report([check], "python -m stela.verify.clearcheck --out x.md", "tt")
    assert text.splitlines()[2] == "Generated by `python -m stela.verify.clearcheck --out x.md`."
    assert "Clear arc of dfrtp_4 check (clearcheck:plain): MISS." in text
    assert "Only the side state with CLK low is simulated." in text


def test_failed_deck_fails_with_its_reason(tmp_path):
    check, _ = recorded_check(tmp_path)
    failed = pool.Result("failed", [], 1, "", reason="ngspice exited with 1")
    with pytest.raises(ERRORS, match="ngspice exited with 1"):
        clearcheck.judge(check, failed)


def test_a_check_without_its_library_cannot_run(tmp_path):
    out = tmp_path / "clearcheck.md"
    status = clearcheck.main(["--variant", "plain", "--library", str(tmp_path / "none.lib"),
                              "--build", str(tmp_path / "build"), "--out", str(out)])
    assert status == 2
    text = out.read_text()
    assert "The check could not run:" in text and "no such Liberty file" in text
    assert "(clearcheck:plain): could not run." in text


# Deck

@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build" / "plain" / "netlists"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "build" / "plain" / "netlists" / NETLIST, folder / NETLIST)
    return tmp_path / "build"


def pwl(text, net):
    words = re.search(rf"^v{net} {net}_source 0 pwl\(([^)]*)\)$", text, re.M).group(1).split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def test_deck_holds_q_before_reset_b_falls(build):
    check = Check("plain", LIBRARY)
    clearcheck.plan(check, "tt", build)
    text = check.deck.text
    clock, data, reset = pwl(text, "clk"), pwl(text, "d"), pwl(text, "reset_b")
    ramp = 0.01 / 0.6
    assert [volts for _, volts in clock] == [0, 0, VDD, VDD, 0]
    assert clock[2][0] - clock[1][0] == pytest.approx(ramp, abs=1e-6)
    assert data == [(0.0, VDD)]
    assert [volts for _, volts in reset] == [VDD, VDD, 0]
    assert reset[2][0] - reset[1][0] == pytest.approx(ramp, abs=1e-6)
    assert reset[1][0] - (clock[1][0] + clock[2][0]) / 2 == pytest.approx(640.0, abs=1e-6)
    assert re.search(rf"^let tedge = {reset[1][0]:.6f}n$", text, re.M)
    assert re.search(r"^cload q 0 0.551157p$", text, re.M)
    assert "set num_threads=1" in text and "option reltol=1e-3 abstol=1e-10 method=trap" in text


def test_short_hold_of_the_fault_cannot_run(build, monkeypatch):
    # 3.05 ns after the storing edge, Q of the plain netlist is still short of its rail
    monkeypatch.setattr(clearcheck, "HOLD_NS", 3.05)
    check, = clearcheck.run_checks(["plain"], build=build, library=LIBRARY)
    assert re.search(r"Q at 1\.71\d+ V just before RESET_B moves", check.error)

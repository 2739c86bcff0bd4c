from pathlib import Path
from types import SimpleNamespace

import pytest

from stela.measure import job as measure
from stela.spice import netlist, pool
from test_energy import window_lines
from searchlog import search_lines
from stela.measure.job import MeasureError
from stela.report.kitconstraints import load_descriptions
from stela.spice.deck import DeckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
DFF = "sky130_fd_sc_hd__dfxtp_1"
PORTS = {"CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"}
INTERNAL = {"a_27_47#", "a_193_47#", "a_381_47#", "a_466_413#", "a_561_413#", "a_592_47#",
            "a_634_159#", "a_891_413#", "a_975_413#", "a_1017_47#", "a_1059_315#"}

HEADER = {"index_ranges": {
    "delay": {"index_1": [0.01, 1.5], "index_2": [0.0005, 0.162058]},
    "constraint": {"index_1": [0.02, 2.0], "index_2": [0.02, 2.0]},
}}


def lines(name):
    return (CASES / name).read_text().splitlines()


def edited(name, old, new):
    text = (CASES / name).read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new).splitlines()


@pytest.fixture
def job(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write_plain(DFF, out_dir=tmp_path / "plain" / "netlists")
    return measure.Job(DFF, "plain", sample=True, build=tmp_path)


# Index points

@pytest.mark.parametrize("low, high", [(0.01, 1.5), (0.0005, 0.162058)])
def test_grid_is_geometric_with_exact_ends(low, high):
    points = measure.grid(low, high, 7)
    assert len(points) == 7
    assert points[0] == low and points[-1] == high
    ratios = [right / left for left, right in zip(points, points[1:])]
    assert all(ratio == pytest.approx(ratios[0], rel=1e-6) for ratio in ratios)
    assert ratios[0] > 1


def test_sample_keeps_first_middle_and_last():
    full = measure.indices(HEADER)
    sample = measure.indices(HEADER, sample=True)
    for key in ("slews", "loads", "constraint"):
        assert len(full[key]) == 7
        assert sample[key] == [full[key][0], full[key][3], full[key][6]]
    assert full["constraint"][0] == 0.02 and full["constraint"][-1] == 2.0
    assert full["loads"][0] == 0.0005 and full["loads"][-1] == 0.162058


# Nets and nodes

def test_nets_of_dfxtp_1():
    cells = measure.load_cells(ROOT / "cells" / "sky130_fd_sc_hd.toml")
    assert cells[DFF]["ports"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert measure.nets(cells[DFF]) == ["clk", "dat", "0", "0", "vdd", "vdd", "q"]
    assert measure.nets(cells["sky130_fd_sc_hd__dfrtp_4"]) == [
        "clk", "dat", "side_reset_b", "0", "0", "vdd", "vdd", "q"]


def test_cell_descriptions_are_found_from_another_directory(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert measure.CELLS == ROOT / "cells" / "sky130_fd_sc_hd.toml"
    assert measure.load_cells()[DFF]["ports"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert load_descriptions()[DFF]["group"] == "ff"

    netlist.write_plain(DFF, out_dir=str(tmp_path / "plain" / "netlists"))
    job = measure.Job(DFF, "plain", build=str(tmp_path))
    assert job.description["ports"][:2] == ["CLK", "D"]


def test_missing_cell_descriptions_fail():
    with pytest.raises(MeasureError, match="none.toml: no such cell description file"):
        measure.load_cells(ROOT / "tests" / "cases" / "none.toml")


def test_internal_nodes_of_kit_dfxtp_1(tmp_path):
    path, _ = netlist.write_plain(DFF, out_dir=tmp_path)
    nodes = measure.internal_nodes(path, DFF)
    assert len(nodes) == 11 == len(set(nodes))
    assert set(nodes) == INTERNAL
    assert not set(nodes) & PORTS


# Job construction

def test_job_needs_the_kit_liberty(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write_plain(DFF, out_dir=tmp_path / "plain" / "netlists")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(DeckError, match="kit Liberty not found"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path)


def test_job_needs_the_netlist(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(MeasureError, match="netlist missing"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path)


def test_job_sample_index(job):
    assert len(job.index["slews"]) == len(job.index["loads"]) == len(job.index["constraint"]) == 3
    assert job.netlist == job.build / "plain" / "netlists" / f"{DFF}.spice"


# Delay and capacitance lines

def test_delay_rows_in_library_units(job):
    rows = job._delay_rows(lines("delay.txt"))
    assert len(rows) == 3
    middle = rows[1]
    assert middle["cell_rise"] == pytest.approx(0.32025)
    assert middle["cell_fall"] == pytest.approx(0.3015)
    assert middle["rise_transition"] == pytest.approx(0.1055)
    assert middle["fall_transition"] == pytest.approx(0.05025)
    assert "rise_energy" not in middle
    assert middle["clock_rise_cap"] == pytest.approx(0.0025)
    assert rows[2]["cell_rise"] == pytest.approx(1.4005)


def test_data_capacitance_takes_the_greater_clock_phase(job):
    rows = job._delay_rows(lines("delay.txt"))

    # point 0 has CLK high larger on the rise and CLK low larger on the fall, point 1 the reverse
    assert rows[0]["data_high_rise_cap"] > rows[0]["data_low_rise_cap"]
    assert rows[0]["data_rise_cap"] == pytest.approx(0.00175)
    assert rows[0]["data_low_fall_cap"] > rows[0]["data_high_fall_cap"]
    assert rows[0]["data_fall_cap"] == pytest.approx(0.002125)
    assert rows[1]["data_low_rise_cap"] > rows[1]["data_high_rise_cap"]
    assert rows[1]["data_rise_cap"] == pytest.approx(0.001875)
    assert rows[1]["data_high_fall_cap"] > rows[1]["data_low_fall_cap"]
    assert rows[1]["data_fall_cap"] == pytest.approx(0.001625)


@pytest.mark.parametrize("field", ["data_high_rise_ff=1.75 ", "data_low_fall_ff=2.125"])
def test_missing_data_capacitance_field_raises(job, field):
    line = next(line for line in lines("delay.txt") if line.startswith("STELA CAP point=0"))
    with pytest.raises(MeasureError, match="point 0: CAP .* is missing or not a number"):
        job._delay_rows(edited("delay.txt", line, line.replace(field, "").rstrip()))


@pytest.mark.parametrize("old, new, error", [
    ("data_low_rise_ff=1.875", "data_low_rise_ff=1.8x75", "missing or not a number"),
    ("data_low_rise_ff=1.875", "data_low_rise_ff=nan", "not a number"),
    ("data_high_fall_ff=1.625", "data_high_fall_ff=-0.25", "not positive"),
    ("data_low_fall_ff=1.375", "data_low_fall_ff=0", "not positive"),
])
def test_garbled_data_capacitance_raises(job, old, new, error):
    with pytest.raises(MeasureError, match=f"point 1: .*{error}"):
        job._delay_rows(edited("delay.txt", old, new))


def test_delay_point_without_edge_raises(job):
    old = ("STELA DELAY point=1 slew_ps=10 load_ff=9.001611 cell_rise_ps=320.25 rise_transition_ps=105.5 "
           "cell_fall_ps=301.5 fall_transition_ps=50.25 status=ok")
    new = "STELA DELAY point=1 slew_ps=10 load_ff=9.001611 status=noedge"
    with pytest.raises(MeasureError, match="point 1: no output edge"):
        job._delay_rows(edited("delay.txt", old, new))


def test_missing_delay_point_raises(job):
    kept = [line for line in lines("delay.txt") if "point=2" not in line]
    with pytest.raises(MeasureError, match=r"reported points \[0, 1\]"):
        job._delay_rows(kept)


def test_missing_capacitance_raises(job):
    kept = [line for line in lines("delay.txt") if not line.startswith("STELA CAP point=0")]
    with pytest.raises(MeasureError, match="point 0"):
        job._delay_rows(kept)


def test_garbled_delay_line_raises(job):
    with pytest.raises(ValueError, match="unparsed STELA line"):
        job._delay_rows(edited("delay.txt", "cell_fall_ps=301.5", "cell_fall_ps 301.5"))
    with pytest.raises((MeasureError, ValueError, TypeError)):
        job._delay_rows(edited("delay.txt", "cell_fall_ps=301.5", "cell_fall_ps=30x.5"))
    with pytest.raises(MeasureError, match="not a number"):
        job._delay_rows(edited("delay.txt", "cell_fall_ps=301.5", "cell_fall_ps=nan"))


@pytest.mark.parametrize("old, new", [
    ("cell_fall_ps=301.5", "cell_fall_ps=0"),
    ("cell_rise_ps=320.25", "cell_rise_ps=-1.5"),
    ("rise_transition_ps=105.5", "rise_transition_ps=-0.25"),
    ("clock_rise_ff=2.5", "clock_rise_ff=0"),
])
def test_non_positive_delay_or_capacitance_raises(job, old, new):
    with pytest.raises(MeasureError, match="not positive"):
        job._delay_rows(edited("delay.txt", old, new))


# Leakage

def test_leakage_states(job):
    result = job._leakage(lines("leakage.txt"))
    assert len(result) == 8
    assert result[0] == {"when": "!CLK&!D&!Q", "value": 0.0525}
    assert result[2] == {"when": "!CLK&!D&Q", "value": 0.0625}
    assert result[7] == {"when": "CLK&D&Q", "value": 0.0875}


@pytest.mark.parametrize("state, good, bad", [
    (2, "1.621", "1.619"),
    (0, "0.179", "0.181"),
])
def test_leakage_output_level_must_match_the_state(job, state, good, bad):
    line = next(line for line in lines("leakage.txt") if line.startswith(f"STELA LEAK state={state} "))
    level = line.split("q=")[1]
    job._leakage(edited("leakage.txt", line, line.replace(f"q={level}", f"q={good}")))
    with pytest.raises(MeasureError, match="output at"):
        job._leakage(edited("leakage.txt", line, line.replace(f"q={level}", f"q={bad}")))


def test_leakage_contradicting_state_raises(job):
    with pytest.raises(MeasureError, match="output at"):
        job._leakage(edited("leakage.txt", "state=3 power_nw=0.0675 q=1.8", "state=3 power_nw=0.0675 q=3.1E-09"))


def test_missing_leakage_state_raises(job):
    kept = [line for line in lines("leakage.txt") if "state=5" not in line]
    with pytest.raises(MeasureError, match="every state"):
        job._leakage(kept)


# Side states merged by Job.assemble

# hold tables in ps, unequal in every entry, each state the larger in some entries
LOW_FIRST = [[-20 + 5 * i + j for j in range(3)] for i in range(3)]
CROSSING = [[LOW_FIRST[i][j] + (1.5 if (i + j) % 2 == 0 else -1.5) for j in range(3)] for i in range(3)]
PLAIN = [[40 + 5 * i + j for j in range(3)] for i in range(3)]


def ns(table):
    return [[None if value is None else round(value * 1e-3, 7) for value in row] for row in table]


def assemble(job, monkeypatch, tables):
    monkeypatch.setattr(pool, "ngspice_version", lambda: "ngspice-test")
    delay, searches, energies, _ = job.decks()
    results = {}
    for deck, planned in energies:
        results[deck.name] = SimpleNamespace(lines=window_lines(planned))
    for group in delay.values():
        for deck in group:
            results[deck.name] = SimpleNamespace(lines=lines("delay.txt"))
    for deck, where in searches:
        key = where[0][0]
        assert all(point[0] == key for point in where)
        values = [tables.get(key, PLAIN)[i][j] for _, i, j in where]
        rows = [1 + i for _, i, _ in where]
        results[deck.name] = SimpleNamespace(lines=search_lines(values, rows))
    results["leakage"] = SimpleNamespace(lines=lines("leakage.txt"))
    return job.assemble(delay, searches, SimpleNamespace(name="leakage"), results, energies)


def arc(measurement, timing_type):
    found = [arc for arc in measurement["arcs"] if arc["timing_type"] == timing_type]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("first, second", [(LOW_FIRST, CROSSING), (CROSSING, LOW_FIRST)])
def test_side_states_merge_to_the_larger_value(job, monkeypatch, first, second):
    measurement = assemble(job, monkeypatch, {("D", "hold_rising", "rise", 0): first, ("D", "hold_rising", "rise", 1): second})
    hold = arc(measurement, "hold_rising")
    larger = [[max(a, b) for a, b in zip(row_a, row_b)] for row_a, row_b in zip(first, second)]
    assert larger != first and larger != second
    assert hold["tables"]["rise_constraint"] == ns(larger)
    assert hold["states"]["rise_constraint_states"] == [ns(first), ns(second)]
    assert hold["tables"]["fall_constraint"] == ns(PLAIN)
    assert not measurement["failures"]

    delay = arc(measurement, "rising_edge")
    assert delay["tables"]["cell_rise"][1] == pytest.approx([0.2505, 0.32025, 1.4005])
    assert measurement["pins"]["CLK"] == {"rise_capacitance": 0.002125, "fall_capacitance": 0.00225}
    assert measurement["pins"]["D"] == {
        "rise_capacitance": 0.00175, "fall_capacitance": 0.002125,
        "phases": {"clock_high": {"rise": 0.00175, "fall": 0.001875}, "clock_low": {"rise": 0.001625, "fall": 0.002125}},
    }
    assert measurement["leakage"][6] == {"when": "CLK&!D&Q", "value": 0.0825}


@pytest.mark.parametrize("failed_state", [0, 1])
def test_failed_side_state_leaves_the_entries_empty(job, monkeypatch, failed_state):
    # a row whose shared reference fails fails each of its points
    failed = [row[:] for row in LOW_FIRST]
    failed[2] = [None, None, None]
    tables = {("D", "hold_rising", "fall", failed_state): failed, ("D", "hold_rising", "fall", 1 - failed_state): CROSSING}
    measurement = assemble(job, monkeypatch, tables)
    merged = arc(measurement, "hold_rising")["tables"]["fall_constraint"]
    assert merged[2] == [None, None, None]
    assert [value is None for row in merged for value in row].count(True) == 3
    assert merged[0][0] == ns(CROSSING)[0][0]
    assert [(f["point"], f["reason"]) for f in measurement["failures"]] == [(k, "failed reference") for k in (6, 7, 8)]
    assert all(f"hold_rising-fall-state{failed_state}-coarse" in f["deck"] for f in measurement["failures"])


# Searches alone, for some arcs

def test_arcs_are_chosen_only_for_a_searches_only_or_delay_only_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write_plain(DFF, out_dir=tmp_path / "plain" / "netlists")
    with pytest.raises(MeasureError, match="searches-only or a delay-only"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path, arcs=["setup_rising"])
    with pytest.raises(MeasureError, match="delay arcs .* not among"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path, delay_only=True, arcs=["setup_rising"])
    with pytest.raises(MeasureError, match="not among"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path, searches_only=True, arcs=["nokind_rising"])
    with pytest.raises(MeasureError, match="not among"):
        measure.Job(DFF, "plain", sample=True, build=tmp_path, searches_only=True, arcs=[])


def test_searches_of_one_arc_replace_only_that_arc(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(pool, "ngspice_version", lambda: "ngspice-test")
    netlist.write_plain(DFF, out_dir=tmp_path / "plain" / "netlists")
    whole = measure.Job(DFF, "plain", sample=True, build=tmp_path)
    first = assemble(whole, monkeypatch, {})
    first["failures"] = [{"deck": "old", "timing_type": "hold_rising", "point": 0, "reason": "reversal"},
                         {"deck": "old", "timing_type": "setup_rising", "point": 1, "reason": "reversal"}]
    measure.write(first, whole.measure_path())

    job = measure.Job(DFF, "plain", sample=True, build=tmp_path, searches_only=True, arcs=["setup_rising"])
    searched = {}

    def run(decks_, jobs):
        for deck_ in decks_:
            # the coarse deck's points in order, the middle row reversed
            searched[deck_.name] = SimpleNamespace(lines=search_lines([10.0, 11.0, 12.0, 22.0, 21.0, 20.0,
                                                                       30.0, 31.0, 32.0], [1, 1, 1, 2, 2, 2, 3, 3, 3]),
                                                   seconds=1.0)
        return searched

    monkeypatch.setattr(job, "_run", run)
    result = job.run_searches()

    assert searched and all("setup_rising" in name for name in searched)
    assert arc(result, "hold_rising") == arc(first, "hold_rising")
    assert arc(result, "setup_rising")["tables"]["rise_constraint"][0] == [0.01, 0.011, 0.012]
    assert [f["timing_type"] for f in result["failures"]] == ["hold_rising"]
    assert result["searches"]["arcs"] == ["setup_rising"]
    assert [a for a in result["arcs"] if a["kind"] == "delay"] == [a for a in first["arcs"] if a["kind"] == "delay"]


# One delay arc alone

RESET = "sky130_fd_sc_hd__dfrtp_4"


def clear_lines(delays_ps):
    return [f"STELA ASYNC point={point} slew_ps=122.475 load_ff=16.6 before_v=1.8 after_v=5e-09 "
            f"delay_ps={delay} transition_ps=50.0 status=ok" for point, delay in enumerate(delays_ps)] + [
        "STELA TRAN steps=12000", "STELA TRAN steps=12500", "STELA END"]


@pytest.fixture
def reset_job(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(pool, "ngspice_version", lambda: "ngspice-test")
    netlist.write_plain(RESET, out_dir=tmp_path / "plain" / "netlists")
    return measure.Job(RESET, "plain", sample=True, build=tmp_path, delay_only=True, arcs=["clear"])


def old_measurement(job):
    clock = {"kind": "delay", "related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge",
             "tables": {"cell_rise": [[0.4]]}}
    clear = {"kind": "delay", "related_pin": "RESET_B", "pin": "Q", "timing_type": "clear",
             "tables": {"cell_fall": [[0.3]], "fall_transition": [[0.04]]}}
    recovery = {"kind": "constraint", "related_pin": "CLK", "pin": "RESET_B", "timing_type": "recovery_rising"}
    measurement = {**job.record(), "arcs": [clock, clear, recovery], "pins": {"CLK": {"rise_capacitance": 0.0017}}}
    measure.write(measurement, job.measure_path())
    return measurement


def test_a_delay_arc_alone_replaces_only_its_entry(reset_job, monkeypatch):
    before = old_measurement(reset_job)
    ran = {}

    def run(decks_, jobs):
        ran.update({deck_.name: SimpleNamespace(lines=clear_lines([325.0, 331.0]), seconds=2.0) for deck_ in decks_})
        return ran

    monkeypatch.setattr(reset_job, "_run", run)
    result = reset_job.run()

    assert ran and all("clear" in name for name in ran)
    assert result["arcs"][0] == before["arcs"][0] and result["arcs"][2] == before["arcs"][2]
    assert result["arcs"][1]["tables"] == {"cell_fall": [[0.331]], "fall_transition": [[0.05]]}
    assert result["pins"] == before["pins"]
    assert result["delays"]["arcs"] == ["clear"]
    assert result["delays"]["cost"] == {"decks": 1, "points": 2, "transients": 2, "steps": 24500, "core_seconds": 2.0,
                                        "untimed_decks": 0, "transients_per_point": 1.0, "core_seconds_per_point": 1.0}
    assert result["clear"] == reset_job.spec["clear"]


def test_a_delay_arc_alone_needs_the_measurement_file_and_its_entry(reset_job, monkeypatch):
    monkeypatch.setattr(reset_job, "_run", lambda decks_, jobs: pytest.fail("the pool ran"))
    with pytest.raises(MeasureError, match="no measurement file"):
        reset_job.run()

    measurement = old_measurement(reset_job)
    measurement["arcs"] = [arc for arc in measurement["arcs"] if arc["timing_type"] != "clear"]
    measure.write(measurement, reset_job.measure_path())
    monkeypatch.setattr(reset_job, "_run", lambda decks_, jobs: {
        deck_.name: SimpleNamespace(lines=clear_lines([325.0, 331.0]), seconds=2.0) for deck_ in decks_})
    with pytest.raises(MeasureError, match="no entry of"):
        reset_job.run()

    measurement["cell"] = DFF
    measure.write(measurement, reset_job.measure_path())
    with pytest.raises(MeasureError, match="cell"):
        reset_job.run()


def test_the_clock_arc_alone_is_refused(tmp_path, monkeypatch):
    # the clock's deck also measures the clock and data capacitances, written with the whole run
    monkeypatch.chdir(ROOT)
    netlist.write_plain(RESET, out_dir=tmp_path / "plain" / "netlists")
    with pytest.raises(MeasureError, match=r"delay arcs \['rising_edge'\] are not among \['clear'\]"):
        measure.Job(RESET, "plain", sample=True, build=tmp_path, delay_only=True, arcs=["rising_edge"])


def test_runs_together_share_one_build_folder(job, tmp_path):
    other = tmp_path / "other"
    netlist.write_plain(DFF, out_dir=other / "plain" / "netlists")
    with pytest.raises(measure.MeasureError, match="one build folder"):
        measure.run_together([job, measure.Job(DFF, "plain", sample=True, build=other)])


def test_one_cell_twice_in_a_run_together_fails(job, monkeypatch):
    monkeypatch.setattr(pool, "run_decks", lambda *args, **kwargs: pytest.fail("the pool ran"))
    with pytest.raises(measure.MeasureError, match="share a name"):
        measure.run_together([job, job])


def test_a_searches_only_run_does_not_run_together(job, tmp_path):
    searches = measure.Job(DFF, "plain", sample=True, build=tmp_path, searches_only=True)
    with pytest.raises(measure.MeasureError, match="cell by cell"):
        measure.run_together([job, searches])

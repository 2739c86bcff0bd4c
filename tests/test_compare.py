import re
from pathlib import Path

import pytest

from stela.verify.compare import CompareError, compare, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
FULL = CASES / "full.lib"
SAMPLE = CASES / "sample.lib"
COMMITTED = ROOT / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"

CELL_RISE_HEADER = 'cell_rise ("delay_2x2") {\n          index_1 ("0.01, 1");\n          index_2 ("0.01, 0.1");'


def edited(tmp_path, source, *replacements, name="sample.lib"):
    text = Path(source).read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def find(rows, pin, table, timing_type="-"):
    found = [row for row in rows if (row.pin, row.table, row.timing_type) == (pin, table, timing_type)]
    assert len(found) == 1, [row.line() for row in rows]
    return found[0]


def errors(rows):
    return [row for row in rows if row.error is not None]


def drop_group(text, after, start):
    """Remove the first group opening with `start` that comes after the text `after`."""
    head, marker, tail = text.partition(after)
    assert marker
    tail, count = re.subn(re.escape(start) + r"[^}]*\}\n", "", tail, count=1)
    assert count == 1
    return head + marker + tail


# Agreement

def test_identical_values_pass(capsys):
    rows = compare(SAMPLE, FULL)
    assert not errors(rows)
    assert all(row.ok for row in rows)
    assert len(rows) == 23
    assert sum(row.points for row in rows) == 55
    assert find(rows, "Q", "cell_rise", "rising_edge").points == 4
    assert find(rows, "CLK", "rise_power", "internal_power").points == 2

    assert main([str(SAMPLE), "--full", str(FULL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "compare: 23 tables, 55 points, 0 out of tolerance"
    assert "toy_dff Q CLK rising_edge cell_rise 4 points worst 0.000 ps (limit 2.532 ps) pass" in lines


def test_full_table_missing_from_sample_is_fine(tmp_path):
    text = drop_group(SAMPLE.read_text(), 'internal_power () {\n        related_pin : "CLK";',
                      'fall_power ("power_output_2x2") {')
    path = tmp_path / "sample.lib"
    path.write_text(text)
    rows = compare(path, FULL)
    assert not errors(rows)
    assert len(rows) == 22 and all(row.ok for row in rows)


# Time limits: 0.5 ps floor where 1 % is smaller, else 1 %

@pytest.mark.parametrize("value, ok", [
    ("0.01279", True), ("0.01181", True),
    ("0.01281", False), ("0.01179", False),
])
def test_small_time_entry_against_floor(tmp_path, value, ok):
    assert 0.01 * 0.0123 < 0.0005
    path = edited(tmp_path, SAMPLE, ('"0.0123, 0.0912"', f'"{value}, 0.0912"'))
    rows = compare(path, FULL)
    row = find(rows, "Q", "rise_transition", "rising_edge")
    assert row.ok is ok
    assert row.difference == pytest.approx(0.00049 if ok else 0.00051)
    assert row.limit == pytest.approx(0.0005)
    assert all(other.ok for other in rows if other is not row)


@pytest.mark.parametrize("value, ok", [("1.262375", True), ("1.262625", False), ("1.237625", True), ("1.237375", False)])
def test_large_delay_against_one_percent(tmp_path, value, ok):
    assert 0.01 * 1.25 > 0.0005
    path = edited(tmp_path, SAMPLE, ('"0.4658, 1.25"', f'"0.4658, {value}"'))
    row = find(compare(path, FULL), "Q", "cell_rise", "rising_edge")
    assert row.ok is ok
    assert row.limit == pytest.approx(0.0125)


@pytest.mark.parametrize("value, ok", [("-0.11169", True), ("-0.11172", False)])
def test_negative_constraint_uses_magnitude(tmp_path, value, ok):
    path = edited(tmp_path, SAMPLE, ('"-0.0412, -0.1106"', f'"-0.0412, {value}"'))
    row = find(compare(path, FULL), "D", "rise_constraint", "hold_rising")
    assert row.ok is ok
    assert row.limit == pytest.approx(0.001106)


# Capacitance, energy and leakage: 1 %, with no floor

@pytest.mark.parametrize("old, passing, failing, pin, table, timing_type", [
    ("rise_capacitance : 0.00204;", "rise_capacitance : 0.0020602;", "rise_capacitance : 0.0020606;",
     "CLK", "rise_capacitance", "-"),
    ('"0.0436, 0.0452"', '"0.0436, 0.045647"', '"0.0436, 0.045657"', "Q", "rise_power", "internal_power"),
    ('values ("0.0191, 0.0202");', 'values ("0.0191, 0.0204");', 'values ("0.0191, 0.020405");',
     "CLK", "rise_power", "internal_power"),
    ("value : 0.0562;", "value : 0.056756;", "value : 0.056768;", "-", "leakage_power", "-"),
])
def test_relative_limit(tmp_path, old, passing, failing, pin, table, timing_type):
    for new, ok in ((passing, True), (failing, False)):
        rows = compare(edited(tmp_path, SAMPLE, (old, new)), FULL)
        assert not errors(rows)
        checked = [row for row in rows if (row.pin, row.table, row.timing_type) == (pin, table, timing_type)]
        assert max(row.difference for row in checked) > 0
        failed = [(row.pin, row.table, row.timing_type) for row in rows if not row.ok]
        assert failed == ([] if ok else [(pin, table, timing_type)])


def test_energy_has_no_time_floor(tmp_path):
    rows = compare(edited(tmp_path, SAMPLE, ('"0.0436, 0.0452"', '"0.0436, 0.045657"')), FULL)
    row = find(rows, "Q", "rise_power", "internal_power")
    assert row.difference < 0.0005 and not row.ok


# Worst point, in both orders

@pytest.mark.parametrize("first, second", [("0.0125", "0.03155"), ("0.01275", "0.0313")])
def test_worst_point_is_the_larger_in_either_order(tmp_path, first, second):
    path = edited(tmp_path, SAMPLE, ('"0.0123, 0.0912"', f'"{first}, 0.0912"'),
                  ('"0.0311, 0.1046"', f'"{second}, 0.1046"'))
    row = find(compare(path, FULL), "Q", "rise_transition", "rising_edge")
    assert row.ok
    assert row.difference == pytest.approx(0.00045)


@pytest.mark.parametrize("first, last", [("0.0130", "0.1046"), ("0.0123", "0.1058")])
def test_one_bad_point_fails_wherever_it_is(tmp_path, first, last):
    path = edited(tmp_path, SAMPLE, ('"0.0123, 0.0912"', f'"{first}, 0.0912"'),
                  ('"0.0311, 0.1046"', f'"0.0311, {last}"'))
    row = find(compare(path, FULL), "Q", "rise_transition", "rising_edge")
    assert not row.ok and row.failed == 1
    assert row.difference == pytest.approx(0.0007 if first != "0.0123" else 0.0012)


# Index points

def test_sample_index_point_absent_from_full_fails(tmp_path, capsys):
    path = edited(tmp_path, SAMPLE, (CELL_RISE_HEADER, CELL_RISE_HEADER.replace('"0.01, 0.1"', '"0.02, 0.1"')))
    rows = compare(path, FULL)
    row = find(rows, "Q", "cell_rise", "rising_edge")
    assert not row.ok and "index_2 point 0.02" in row.error
    assert errors(rows) == [row]

    assert main([str(path), "--full", str(FULL)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "compare: 22 tables, 51 points, 0 out of tolerance, 1 not compared"


def test_template_index_point_absent_from_full_fails(tmp_path):
    old = 'power_lut_template ("power_input_2") {\n    variable_1 : "input_transition_time";\n    index_1 ("0.01, 1");'
    path = edited(tmp_path, SAMPLE, (old, old.replace('"0.01, 1"', '"0.01, 0.5"')))
    rows = compare(path, FULL)
    assert {(row.pin, row.table) for row in errors(rows)} == {("CLK", "rise_power"), ("CLK", "fall_power")}


@pytest.mark.parametrize("value, ok", [("0.0100000099", True), ("0.0100000101", False)])
def test_index_match_tolerance(tmp_path, value, ok):
    path = edited(tmp_path, SAMPLE, (CELL_RISE_HEADER, CELL_RISE_HEADER.replace('"0.01, 0.1"', f'"{value}, 0.1"')))
    row = find(compare(path, FULL), "Q", "cell_rise", "rising_edge")
    assert row.ok is ok
    assert (row.error is None) is ok


# Structure

def test_sample_timing_group_absent_from_full_fails(tmp_path):
    path = edited(tmp_path, SAMPLE, ('timing_type : "hold_rising";', 'timing_type : "removal_rising";'))
    rows = compare(path, FULL)
    assert [(row.pin, row.timing_type) for row in errors(rows)] == [("D", "removal_rising")]


def test_sample_table_absent_from_full_fails(tmp_path):
    text = drop_group(FULL.read_text(), 'timing_type : "hold_rising";', 'fall_constraint ("constraint_3x3") {')
    full = tmp_path / "full.lib"
    full.write_text(text)
    rows = compare(SAMPLE, full)
    row = find(rows, "D", "fall_constraint", "hold_rising")
    assert not row.ok and "0 fall_constraint tables" in row.error
    assert errors(rows) == [row]


def test_unknown_sample_table_fails(tmp_path):
    path = edited(tmp_path, SAMPLE, ('cell_fall ("delay_2x2")', 'ocv_sigma_cell_fall ("delay_2x2")'))
    row = find(compare(path, FULL), "Q", "ocv_sigma_cell_fall", "rising_edge")
    assert not row.ok and "not compared" in row.error


def test_table_given_twice_in_sample_fails(tmp_path):
    table = CELL_RISE_HEADER + '\n          values ("0.2532, 0.6013", \\\n                  "0.4658, 1.25");\n        }\n'
    assert table in SAMPLE.read_text()
    rows = compare(edited(tmp_path, SAMPLE, (table, table + "        " + table)), FULL)
    assert [row.table for row in errors(rows)] == ["cell_rise", "cell_rise"]


def test_sample_pin_and_cell_absent_from_full_fail(tmp_path):
    rows = compare(edited(tmp_path, SAMPLE, ('pin ("Q")', 'pin ("QN")')), FULL)
    assert [(row.pin, row.error) for row in errors(rows)] == [("QN", "pin not in the full library")]

    rows = compare(edited(tmp_path, SAMPLE, ('cell ("toy_dff")', 'cell ("toy_dff_2")')), FULL)
    assert len(rows) == 1 and rows[0].cell == "toy_dff_2" and not rows[0].ok


def test_sample_cell_without_timing_fails(tmp_path):
    path = tmp_path / "sample.lib"
    path.write_text("""library ("cmp_sample") {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  cell ("toy_dff") {
    pin ("CLK") {
      direction : "input";
      capacitance : 0.00205;
    }
  }
}
""")
    rows = compare(path, FULL)
    assert [row.error for row in errors(rows)] == ["the sample cell has no timing group"]
    assert main([str(path), "--full", str(FULL)]) == 1


@pytest.mark.parametrize("old, new, message", [
    ('"0.0123, 0.0912"', '"nan, 0.0912"', "not finite"),
    ('"0.0123, 0.0912"', '"0.0123, 0.0912, 0.1"', "shape"),
    ('"0.0123, 0.0912"', '"0.0123, 9x"', "not a number"),
])
def test_unreadable_values_fail(tmp_path, old, new, message):
    row = find(compare(edited(tmp_path, SAMPLE, (old, new)), FULL), "Q", "rise_transition", "rising_edge")
    assert not row.ok and message in row.error


def test_unit_mismatch_fails(tmp_path):
    path = edited(tmp_path, SAMPLE, ('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(CompareError, match="time_unit"):
        compare(path, FULL)
    path = edited(tmp_path, SAMPLE, ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1pW";'))
    with pytest.raises(CompareError, match="units"):
        compare(path, FULL)


# Unreadable inputs

def test_garbled_liberty_fails(capsys):
    with pytest.raises(CompareError, match="garbled.lib: Liberty parse failed"):
        compare(CASES / "garbled.lib", FULL)
    with pytest.raises(CompareError, match="garbled.lib: Liberty parse failed"):
        compare(SAMPLE, CASES / "garbled.lib")

    assert main([str(CASES / "garbled.lib"), str(SAMPLE), "--full", str(FULL)]) == 1
    out = capsys.readouterr().out
    assert "ERROR" in out and "garbled.lib" in out
    assert out.splitlines()[-1] == "compare: 23 tables, 55 points, 0 out of tolerance, 1 not compared"


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(CompareError, match="no such Liberty file"):
        compare(tmp_path / "absent.lib", FULL)
    with pytest.raises(CompareError, match="no such Liberty file"):
        compare(SAMPLE, tmp_path / "absent.lib")
    assert main([str(tmp_path / "absent.lib"), "--full", str(FULL)]) == 1
    assert "absent.lib" in capsys.readouterr().out


def test_out_of_tolerance_sets_exit_status(tmp_path, capsys):
    path = edited(tmp_path, SAMPLE, ('"0.0123, 0.0912"', '"0.01281, 0.0912"'))
    assert main([str(path), "--full", str(FULL)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "compare: 23 tables, 55 points, 1 out of tolerance"
    assert any(line.startswith("toy_dff Q CLK rising_edge rise_transition 4 points worst 0.510 ps")
               and line.endswith("FAIL (1 of 4 points)") for line in lines)


# Real libraries

def test_built_sample_agrees_with_committed_library():
    rows = compare(CASES / "sample_dfxtp_1.lib", COMMITTED)
    assert not errors(rows), [row.line() for row in errors(rows)]
    assert all(row.ok for row in rows), [row.line() for row in rows if not row.ok]

    tables = {(row.pin, row.timing_type, row.table): row.points for row in rows}
    for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert tables[("Q", "rising_edge", table)] == 9
    for timing_type in ("setup_rising", "hold_rising"):
        for table in ("rise_constraint", "fall_constraint"):
            assert tables[("D", timing_type, table)] == 9
    assert tables[("CLK", "internal_power", "rise_power")] == 3
    assert tables[("Q", "internal_power", "fall_power")] == 9
    assert sum(row.table == "leakage_power" for row in rows) == 8


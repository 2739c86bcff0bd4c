import json
import os
import re
import shutil
from pathlib import Path

import pytest

from stela.report import kit as kitreport
from stela.report import kitconstraints, kitpower
from stela.report.kitconstraints import (BINS, CELL, MEAN, ConstraintError, Entry, _ckq, _ckq_tables, cell_entries,
                                         ckq_rule, ckq_rules, compare, histogram, load_descriptions, main, read_cell,
                                         section, summary)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitconstraints"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
CELLS = CASES / "cells.toml"
DESCRIBED = load_descriptions(CELLS)
COMMITTED = ROOT / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"
KIT_TT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
RESET = "sky130_fd_sc_hd__dfrtp_4"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
SCAN = "sky130_fd_sc_hd__sdfxtp_1"

# the kit's last points of the new cells, 0.6 and 0.8 ns, in our last interval, 0.1 to 1
T = (0.6 - 0.1) / (1 - 0.1)
U = (0.8 - 0.1) / (1 - 0.1)


def edited(tmp_path, source, *replacements, name=None, count=1):
    text = Path(source).read_text()
    for old, new in replacements:
        assert text.count(old) == count, old
        text = text.replace(old, new)
    path = tmp_path / (name or Path(source).name)
    path.write_text(text)
    return path


def dropped(tmp_path, source, after, table):
    """A copy with the first `table` group after the text `after` removed."""
    head, marker, tail = Path(source).read_text().partition(after)
    assert marker
    tail, count = re.subn(table + r' \("\w+"\) \{[^}]*\}\n', "", tail, count=1)
    assert count == 1
    path = tmp_path / Path(source).name
    path.write_text(head + marker + tail)
    return path


def entries(ours=OURS, kit=KIT, cell=CELL):
    return cell_entries(ours, kit, cell, DESCRIBED[cell], CELLS)[0]


def find(found, timing_type, table, clock, data):
    matches = [entry for entry in found
               if (entry.timing_type, entry.table, entry.clock, entry.data) == (timing_type, table, clock, data)]
    assert len(matches) == 1
    return matches[0]


# Interpolated entries

def test_entry_off_our_grid_in_the_last_interval():
    found = entries()
    assert len(found) == 16
    entry = find(found, "setup_rising", "rise_constraint", 0.5, 0.7)

    # CLK 0.5 and D 0.7 both lie in our last interval, 0.1 to 1
    t = (0.5 - 0.1) / (1 - 0.1)
    u = (0.7 - 0.1) / (1 - 0.1)
    at_clock_01 = 0.11 + u * (0.19 - 0.11)
    at_clock_1 = 0.08 + u * (0.17 - 0.08)
    ours = (1 - t) * at_clock_01 + t * at_clock_1
    kit = 0.11

    # cell_rise at CLK 0.5 and the smallest load, 0.001 pF
    ckq = 0.32 + t * (0.40 - 0.32)

    assert entry.ours == pytest.approx(ours, abs=1e-12)
    assert entry.kit == kit
    assert entry.ckq_table == "cell_rise"
    assert entry.ckq == pytest.approx(ckq, abs=1e-12)
    assert entry.error_pct == pytest.approx(100 * (ours - kit) / ckq, abs=1e-9)
    assert entry.error_pct == pytest.approx(100 * (0.1529629630 - 0.11) / 0.3555555556, abs=1e-6)


def test_entry_on_our_grid_is_the_table_value():
    entry = find(entries(), "hold_rising", "fall_constraint", 0.01, 0.01)
    assert (entry.ours, entry.kit, entry.ckq_table, entry.ckq) == (-0.04, -0.05, "cell_rise", 0.3)
    assert entry.error_pct == pytest.approx(100 * (-0.04 + 0.05) / 0.3, abs=1e-12)


def test_recovery_off_our_grid_in_the_last_interval():
    found = entries(cell=RESET)
    assert len(found) == 8
    entry = find(found, "recovery_rising", "rise_constraint", 0.6, 0.8)

    # RESET_B released before CLK with D = 1, so Q rises
    ours = (1 - T) * (0.21 + U * (0.27 - 0.21)) + T * (0.16 + U * (0.25 - 0.16))
    ckq = 0.52 + T * (0.6 - 0.52)
    assert (entry.pin, entry.related_pin, entry.ckq_table) == ("RESET_B", "CLK", "cell_rise")
    assert entry.ours == pytest.approx(ours, abs=1e-12)
    assert entry.kit == 0.2
    assert entry.ckq == pytest.approx(ckq, abs=1e-12)
    assert entry.error_pct == pytest.approx(100 * (0.2418518519 - 0.2) / 0.5644444444, abs=1e-6)


def test_removal_off_our_grid_in_the_first_interval():
    entry = find(entries(cell=RESET), "removal_rising", "rise_constraint", 0.02, 0.03)
    t = (0.02 - 0.01) / (0.1 - 0.01)
    u = (0.03 - 0.01) / (0.1 - 0.01)
    ours = (1 - t) * (-0.1 + u * (-0.12 + 0.1)) + t * (-0.08 + u * (-0.11 + 0.08))

    # Q is held low and judged against recovery's capture, where Q rises
    assert entry.ckq_table == "cell_rise"
    assert entry.ours == pytest.approx(ours, abs=1e-12)
    assert entry.kit == -0.09
    assert entry.ckq == pytest.approx(0.5 + t * (0.52 - 0.5), abs=1e-12)


def test_states_both_ways_take_the_mean_of_both_edges():
    entry = find(entries(cell=ENABLE), "setup_rising", "rise_constraint", 0.6, 0.8)
    ours = (1 - T) * (0.16 + U * (0.24 - 0.16)) + T * (0.12 + U * (0.2 - 0.12))
    rise = 0.36 + T * (0.44 - 0.36)
    fall = 0.31 + T * (0.38 - 0.31)
    assert entry.ckq_table == MEAN
    assert entry.ours == pytest.approx(ours, abs=1e-12)
    assert entry.kit == 0.17
    assert entry.ckq == pytest.approx((rise + fall) / 2, abs=1e-12)
    assert entry.error_pct == pytest.approx(100 * (ours - 0.17) / ((rise + fall) / 2), abs=1e-9)


@pytest.mark.parametrize("rule, expected", [
    ("cell_rise", (1 - T) * (0.41 + 0.5 * (0.53 - 0.41)) + T * (0.49 + 0.5 * (0.6 - 0.49))),
    ("cell_fall", (1 - T) * (0.35 + 0.5 * (0.45 - 0.35)) + T * (0.42 + 0.5 * (0.5 - 0.42))),
    (MEAN, ((1 - T) * (0.41 + 0.5 * (0.53 - 0.41)) + T * (0.49 + 0.5 * (0.6 - 0.49))
            + (1 - T) * (0.35 + 0.5 * (0.45 - 0.35)) + T * (0.42 + 0.5 * (0.5 - 0.42))) / 2),
])
def test_ckq_off_our_grid_in_both_last_intervals(rule, expected):
    # load 0.11 pF lies halfway along our last load interval, 0.02 to 0.2
    tables = _ckq_tables(read_cell(OURS, ENABLE), "Q", "CLK", "rising_edge")
    assert _ckq(tables, rule, 0.6, 0.11, OURS, "here") == pytest.approx(expected, abs=1e-12)


def test_mean_does_not_depend_on_the_order_of_the_edges(tmp_path):
    head, marker, tail = OURS.read_text().partition(f'cell ("{ENABLE}")')
    tail = tail.replace('cell_rise ("delay_3x3")', "SWAP").replace('cell_fall ("delay_3x3")', 'cell_rise ("delay_3x3")')
    exchanged = tmp_path / "exchanged.lib"
    exchanged.write_text(head + marker + tail.replace("SWAP", 'cell_fall ("delay_3x3")'))
    before = find(entries(cell=ENABLE), "setup_rising", "fall_constraint", 0.6, 0.8)
    after = find(entries(exchanged, cell=ENABLE), "setup_rising", "fall_constraint", 0.6, 0.8)
    assert after.ckq == pytest.approx(before.ckq, abs=1e-15)
    assert after.error_pct == pytest.approx(before.error_pct, abs=1e-12)


# CK-to-Q edge

def test_each_table_takes_its_ckq_edge():
    found = entries()
    expected = {
        ("setup_rising", "rise_constraint"): ("cell_rise", 0.3),
        ("setup_rising", "fall_constraint"): ("cell_fall", 0.25),
        ("hold_rising", "rise_constraint"): ("cell_fall", 0.25),
        ("hold_rising", "fall_constraint"): ("cell_rise", 0.3),
    }
    for (timing_type, table), (ckq_table, ckq) in expected.items():
        entry = find(found, timing_type, table, 0.01, 0.01)
        assert (entry.ckq_table, entry.ckq) == (ckq_table, ckq)


def test_swapped_ckq_tables_change_the_error(tmp_path):
    swapped = edited(tmp_path, OURS, ('cell_rise ("delay_3x2")', "SWAP"),
                     ('cell_fall ("delay_3x2")', 'cell_rise ("delay_3x2")'), ("SWAP", 'cell_fall ("delay_3x2")'))
    before = find(entries(), "setup_rising", "rise_constraint", 0.5, 0.7)
    after = find(entries(swapped), "setup_rising", "rise_constraint", 0.5, 0.7)

    # now the file's cell_rise holds the old cell_fall values
    t = (0.5 - 0.1) / (1 - 0.1)
    ckq = 0.27 + t * (0.33 - 0.27)
    assert after.ours == before.ours and after.kit == before.kit
    assert after.ckq == pytest.approx(ckq, abs=1e-12)
    assert after.error_pct == pytest.approx(100 * (before.ours - before.kit) / ckq, abs=1e-9)
    assert abs(after.error_pct - before.error_pct) > 0.5


def rule_of(states, *others):
    arc = {"pin": "D", "timing_type": "hold_rising", "rise": states}
    return ckq_rule({"constraint": [arc, *others]}, arc, "rise", "here")


CAPTURES = {"pin": "D", "timing_type": "setup_rising",
            "rise": [{"q": 0, "class": "capture"}, {"q": 1, "class": "capture"}, {"q": 0, "class": "keep"}]}


def named(state):
    return {"timing_type": "setup_rising", "edge": "rise", "state": state}


@pytest.mark.parametrize("states, rule", [
    ([{"q": 0, "class": "capture"}], "cell_rise"),
    ([{"q": 1, "class": "capture"}], "cell_fall"),
    ([{"q": 0, "class": "keep"}], "cell_fall"),
    ([{"q": 1, "class": "keep"}], "cell_rise"),
    ([{"q": 0, "class": "keep"}, {"q": 1, "class": "capture"}], "cell_fall"),
    ([{"q": 1, "class": "capture"}, {"q": 0, "class": "keep"}], "cell_fall"),
    ([{"q": 1, "class": "keep"}, {"q": 0, "class": "capture"}], "cell_rise"),
    ([{"q": 0, "class": "capture"}, {"q": 1, "class": "keep"}], "cell_rise"),
    ([{"q": 0, "class": "capture"}, {"q": 1, "class": "capture"}], MEAN),
    ([{"q": 1, "class": "capture"}, {"q": 0, "class": "capture"}], MEAN),
    ([{"q": 0, "class": "keep"}, {"q": 1, "class": "keep"}], MEAN),
    ([{"q": 0, "class": "keep"}, {"q": 0, "class": "capture"}], MEAN),
    ([{"q": 0, "class": "keep"}, {"q": 1, "class": "capture"}, {"q": 1, "class": "keep"},
      {"q": 0, "class": "capture"}], MEAN),
    ([{"q": 0, "class": "keep", "reference": named(0)}], "cell_rise"),
    ([{"q": 0, "class": "keep", "reference": named(1)}], "cell_fall"),
    ([{"q": 1, "class": "keep", "reference": named(0)}], "cell_rise"),
    ([{"q": 0, "class": "keep", "reference": named(0)}, {"q": 1, "class": "keep", "reference": named(1)}], MEAN),
    ([{"q": 0, "class": "keep", "reference": named(1)}, {"q": 1, "class": "keep", "reference": named(0)}], MEAN),
])
def test_rule_follows_the_capture_run_of_each_state(states, rule):
    assert rule_of(states, CAPTURES) == rule


@pytest.mark.parametrize("states, message", [
    ([], "no side states"),
    (None, "no side states"),
    ([{"q": 0, "class": "transparent"}], "no CK-to-Q rule"),
    ([{"q": 2, "class": "capture"}], "no CK-to-Q rule"),
    ([{"q": True, "class": "capture"}], "no CK-to-Q rule"),
    ([{"class": "capture"}], "no CK-to-Q rule"),
    ([{"q": 0}], "no CK-to-Q rule"),
    (["capture"], "no CK-to-Q rule"),
    ([{"q": 0, "class": "capture", "reference": named(0)}], "a capture state is its own reference"),
    ([{"q": 0, "class": "keep", "reference": named(2)}], "is not a capture state of D"),
    ([{"q": 0, "class": "keep", "reference": named(3)}], "is not a capture state of D"),
    ([{"q": 0, "class": "keep", "reference": named(-1)}], "is not a capture state of D"),
    ([{"q": 0, "class": "keep", "reference": {**named(0), "timing_type": "removal_rising"}}], "is not a capture"),
    ([{"q": 0, "class": "keep", "reference": {**named(0), "edge": "fall"}}], "is not a capture"),
    ([{"q": 0, "class": "keep", "reference": {**named(0), "edge": "up"}}], "is not a capture"),
    ([{"q": 0, "class": "keep", "reference": {"timing_type": "setup_rising", "edge": "rise"}}], "garbled reference"),
    ([{"q": 0, "class": "keep", "reference": named("0")}], "garbled reference"),
    ([{"q": 0, "class": "keep", "reference": named(True)}], "garbled reference"),
    ([{"q": 0, "class": "keep", "reference": "setup_rising"}], "garbled reference"),
])
def test_state_without_a_rule_fails(states, message):
    with pytest.raises(ConstraintError, match=f"here: .*{message}"):
        rule_of(states, CAPTURES)


def test_reference_to_another_pin_fails():
    with pytest.raises(ConstraintError, match="is not a capture state of D"):
        rule_of([{"q": 0, "class": "keep", "reference": named(0)}], {**CAPTURES, "pin": "SCD"})


def test_rules_of_the_described_flip_flops():
    rules = {
        (cell, pin, timing_type, table): rule
        for cell, description in load_descriptions(ROOT / "cells" / "sky130_fd_sc_hd.toml").items()
        if cell in (CELL, RESET, SCAN, ENABLE)
        for (pin, related, timing_type, table), (output, rule) in ckq_rules(description, cell).items()
        if related == "CLK" and output == "Q"
    }
    data = {("setup_rising", "rise_constraint"): "cell_rise", ("setup_rising", "fall_constraint"): "cell_fall",
            ("hold_rising", "rise_constraint"): "cell_fall", ("hold_rising", "fall_constraint"): "cell_rise"}
    expected = {(cell, "D", *key): rule for cell in (CELL, RESET, SCAN, ENABLE) for key, rule in data.items()}
    expected |= {(SCAN, "SCD", *key): rule for key, rule in data.items()}
    expected |= {(cell, pin, *key): MEAN for cell, pin in ((SCAN, "SCE"), (ENABLE, "DE")) for key in data}
    expected |= {(RESET, "RESET_B", "recovery_rising", "rise_constraint"): "cell_rise",
                 (RESET, "RESET_B", "removal_rising", "rise_constraint"): "cell_rise"}
    assert rules == expected


@pytest.mark.parametrize("arc", [
    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "rise": [{"q": 0, "class": "capture"}]},
    {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "output": "Q"},
    "setup_rising",
])
def test_garbled_description_fails(arc):
    with pytest.raises(ConstraintError, match="here: constraint"):
        ckq_rules({"constraint": [arc]}, "here")


def test_table_described_twice_fails():
    arc = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "output": "Q",
           "rise": [{"q": 0, "class": "capture"}]}
    with pytest.raises(ConstraintError, match="given twice"):
        ckq_rules({"constraint": [arc, arc]}, "here")


@pytest.mark.parametrize("text, message", [
    (None, "no such cell description file"),
    ("[cell.a\n", "unreadable cell descriptions"),
    ("[other]\nx = 1\n", r"no \[cell\] descriptions"),
    ('[cell]\na = 1\n', "garbled description of a"),
    ('[cell.a]\nconstraint = "setup"\n', "garbled description of a"),
])
def test_missing_or_garbled_descriptions_fail(tmp_path, text, message):
    path = tmp_path / "cells.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ConstraintError, match=message):
        load_descriptions(path)


# Every cell

def test_every_cell_of_ours_is_compared():
    coverage = compare(OURS, KIT, DESCRIBED, CELLS)
    assert coverage.cells == [CELL, RESET, ENABLE]
    assert len(coverage.entries) == 16 + 8 + 8
    assert {entry.cell for entry in coverage.entries} == {CELL, RESET, ENABLE}

    # the kit's min_pulse_width of RESET_B is not compared
    assert {entry.timing_type for entry in coverage.entries if entry.cell == RESET} == {"recovery_rising",
                                                                                        "removal_rising"}
    assert coverage.absent_cells == [SCAN]
    assert coverage.absent_tables == {ENABLE: ["CLK-DE hold_rising rise_constraint"]}
    assert coverage.unshipped_cells == []


def test_cell_the_kit_lacks_is_listed_and_the_kit_cell_is_absent(tmp_path):
    ours = edited(tmp_path, OURS, (f'cell ("{ENABLE}")', 'cell ("sky130_fd_sc_hd__edfxtp_9")'))
    coverage = compare(ours, KIT, DESCRIBED, CELLS)
    assert coverage.cells == [CELL, RESET]
    assert coverage.unshipped_cells == ["sky130_fd_sc_hd__edfxtp_9"]
    assert coverage.absent_cells == [ENABLE, SCAN]
    text = "\n".join(section(coverage, ours, KIT, CELLS))
    assert "The kit does not ship this cell of ours, so it is not compared: sky130_fd_sc_hd__edfxtp_9." in text
    assert f"These described cells of the kit are absent from our library: {ENABLE} and {SCAN}." in text


def test_our_cell_without_a_description_fails():
    described = {cell: description for cell, description in DESCRIBED.items() if cell != RESET}
    with pytest.raises(ConstraintError, match=f"no CK-to-Q edge for {RESET} RESET_B CLK recovery_rising"):
        compare(OURS, KIT, described, CELLS)


def test_library_without_a_shared_constraint_table_fails(tmp_path):
    head = KIT.read_text().split('  cell ("')[0]
    ours = tmp_path / "ours.lib"
    ours.write_text(head + '  cell ("sky130_fd_sc_hd__dfxtp_2") {\n    pin ("Q") {\n      direction : "output";\n'
                    '    }\n  }\n}\n')
    with pytest.raises(ConstraintError, match="no constraint table that the kit also has"):
        compare(ours, KIT, DESCRIBED, CELLS)


# Range of our tables

@pytest.mark.parametrize("old, new", [
    ('index_2 ("0.01, 0.7")', 'index_2 ("0.01, 1.0001")'),
    ('index_1 ("0.01, 0.5")', 'index_1 ("0.0099, 0.5")'),
    ('index_1 ("0.01, 0.5")', 'index_1 ("0.01, 1.0001")'),
])
def test_kit_point_past_our_range_fails(tmp_path, old, new):
    kit = edited(tmp_path, KIT, (old, new), count=4)
    with pytest.raises(ConstraintError, match="outside"):
        entries(OURS, kit)


def test_kit_point_at_our_range_end_is_the_corner(tmp_path):
    kit = edited(tmp_path, KIT, ('index_1 ("0.01, 0.5")', 'index_1 ("0.01, 1")'),
                 ('index_2 ("0.01, 0.7")', 'index_2 ("0.01, 1")'), count=4)
    entry = find(entries(OURS, kit), "setup_rising", "rise_constraint", 1.0, 1.0)
    assert (entry.ours, entry.ckq) == (0.17, 0.4)


# Failures

def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(ConstraintError, match="no such Liberty file"):
        entries(tmp_path / "none.lib", KIT)
    with pytest.raises(ConstraintError, match="no such Liberty file"):
        entries(OURS, tmp_path / "none.lib")
    with pytest.raises(ConstraintError, match="no such Liberty file"):
        compare(tmp_path / "none.lib", KIT, DESCRIBED)
    with pytest.raises(ConstraintError, match="no such Liberty file"):
        compare(OURS, tmp_path / "none.lib", DESCRIBED)
    assert main(["--ours", str(OURS), "--kit", str(tmp_path / "none.lib"), "--cells", str(CELLS)]) == 1
    assert "no such Liberty file" in capsys.readouterr().err


def test_missing_descriptions_fail(tmp_path, capsys):
    assert main(["--ours", str(OURS), "--kit", str(KIT), "--cells", str(tmp_path / "none.toml")]) == 1
    assert "no such cell description file" in capsys.readouterr().err


@pytest.mark.parametrize("source", [OURS, KIT])
def test_missing_cell_fails(tmp_path, source):
    path = edited(tmp_path, source, ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_4")'))
    ours, kit = (path, KIT) if source == OURS else (OURS, path)
    with pytest.raises(ConstraintError, match=f"no cell {CELL}"):
        entries(ours, kit)


def test_cell_given_twice_fails(tmp_path):
    kit = edited(tmp_path, KIT, ('cell ("sky130_fd_sc_hd__dfxtp_2")', 'cell ("sky130_fd_sc_hd__dfxtp_1")'))
    with pytest.raises(ConstraintError, match="given 2 times"):
        entries(OURS, kit)
    with pytest.raises(ConstraintError, match="given 2 times"):
        compare(OURS, kit, DESCRIBED, CELLS)


def test_kit_table_missing_in_ours_is_absent(tmp_path):
    ours = dropped(tmp_path, OURS, 'timing_type : "hold_rising";', "fall_constraint")
    found, absent = cell_entries(ours, KIT, CELL, DESCRIBED[CELL], CELLS)
    assert len(found) == 12
    assert absent == ["CLK-D hold_rising fall_constraint"]
    text = "\n".join(section(compare(ours, KIT, DESCRIBED, CELLS), ours, KIT, CELLS))
    assert "This table of the kit is absent from our library: CLK-D hold_rising fall_constraint." in text


def test_our_table_missing_in_kit_fails(tmp_path):
    kit = dropped(tmp_path, KIT, 'timing_type : "setup_rising";', "fall_constraint")
    with pytest.raises(ConstraintError, match=f"no counterpart of our {CELL} D CLK hold_rising fall_constraint"):
        entries(OURS, kit)


def test_our_table_without_ckq_edge_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('clock : "true";\n    }\n    pin ("D")', 'clock : "true";\n'
                                   '      timing () {\n'
                                   '        related_pin : "CLK";\n'
                                   '        timing_type : "min_pulse_width";\n'
                                   '        rise_constraint ("constraint_3x3") {\n'
                                   '          values ("0.2, 0.2, 0.2", "0.3, 0.3, 0.3", "0.4, 0.4, 0.4");\n'
                                   '        }\n'
                                   '      }\n    }\n    pin ("D")'))
    with pytest.raises(ConstraintError, match=f"no CK-to-Q edge for {CELL} CLK CLK min_pulse_width rise_constraint"):
        entries(ours, KIT)


def test_table_given_twice_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('timing_type : "hold_rising"', 'timing_type : "setup_rising"'))
    with pytest.raises(ConstraintError, match="given twice"):
        entries(ours, KIT)


@pytest.mark.parametrize("source, old, new", [
    (OURS, '"0.05, 0.08, 0.17"', '"0.05, 0.08, 0.1x7"'),
    (OURS, '"0.4, 0.45"', '"0.4, O.45"'),
    (OURS, '"0.05, 0.08, 0.17"', '"0.05, 0.08, nan"'),
    (KIT, '"0.06, 0.11"', '"0.06, 0.1l"'),
    (KIT, '"0.04, 0.21"', '"0.04"'),
])
def test_garbled_number_fails(tmp_path, source, old, new):
    path = edited(tmp_path, source, (old, new))
    ours, kit = (path, KIT) if source == OURS else (OURS, path)
    with pytest.raises(ConstraintError, match="unreadable number|bad row|values shape"):
        entries(ours, kit)


@pytest.mark.parametrize("source, old, new", [
    (OURS, '"0.12, 0.16, 0.25"', '"0.12, 0.16, 0.2S"'),
    (OURS, '"0.55, 0.61, 0.71"', '"0.55, 0.61"'),
    (KIT, '"0.13, 0.2"', '"0.13, 0,2"'),
])
def test_garbled_number_of_a_new_cell_fails(tmp_path, source, old, new):
    path = edited(tmp_path, source, (old, new))
    ours, kit = (path, KIT) if source == OURS else (OURS, path)
    with pytest.raises(ConstraintError, match="unreadable number|bad row|values shape"):
        compare(ours, kit, DESCRIBED, CELLS)


def test_garbled_kit_index_fails(tmp_path):
    kit = edited(tmp_path, KIT, ('index_2 ("0.01, 0.7")', 'index_2 ("0.01, 0.7e")'), count=4)
    with pytest.raises(ConstraintError, match="unreadable number"):
        entries(OURS, kit)


def test_unparsable_library_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('timing_type : "hold_rising";', 'timing_type : "hold_rising;'))
    with pytest.raises(ConstraintError, match="parse failed"):
        entries(ours, KIT)


@pytest.mark.parametrize("old, new", [
    ('"0.3, 0.35"', '"0, 0.35"'),
    ('"0.3, 0.35"', '"-0.01, 0.35"'),
    ('"0.25, 0.29"', '"0, 0.29"'),
])
def test_ckq_zero_or_negative_fails(tmp_path, old, new):
    ours = edited(tmp_path, OURS, (old, new))
    with pytest.raises(ConstraintError, match=r"cell_(rise|fall) -?0(\.\d+)? ns at"):
        entries(ours, KIT)


def test_small_positive_ckq_passes(tmp_path):
    ours = edited(tmp_path, OURS, ('"0.3, 0.35"', '"0.001, 0.35"'))
    entry = find(entries(ours, KIT), "setup_rising", "rise_constraint", 0.01, 0.01)
    assert entry.ckq == 0.001
    assert entry.error_pct == pytest.approx(100 * (0.1 - 0.09) / 0.001, abs=1e-9)


@pytest.mark.parametrize("old, new, table", [('"0.34, 0.39, 0.5"', '"-0.05, 0.39, 0.5"', "cell_rise"),
                                             ('"0.3, 0.33, 0.42"', '"-0.05, 0.33, 0.42"', "cell_fall")])
def test_mean_with_one_edge_negative_fails(tmp_path, old, new, table):
    # at CLK 0.02 ns the edge is a few ps below zero while the mean of both stays positive
    ours = edited(tmp_path, OURS, (old, new))
    with pytest.raises(ConstraintError, match=rf"{table} -0\.0\d* ns at {ENABLE} CLK-DE setup_rising "
                                              r"rise_constraint at CLK 0.02 ns, DE 0.03 ns"):
        entries(ours, KIT, cell=ENABLE)


def test_missing_ckq_group_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('timing_type : "rising_edge";\n        cell_rise ("delay_3x2")',
                                   'timing_type : "falling_edge";\n        cell_rise ("delay_3x2")'))
    with pytest.raises(ConstraintError, match="expected one timing group, found 0"):
        entries(ours, KIT)


def test_other_clear_arc_is_no_ckq_group(tmp_path):
    # RESET_B's clear arc to Q is related to RESET_B, so it never stands in for CK-to-Q
    ours = edited(tmp_path, OURS, ('related_pin : "RESET_B";\n        timing_type : "clear"',
                                   'related_pin : "CLK";\n        timing_type : "rising_edge"'))
    with pytest.raises(ConstraintError, match="expected one timing group, found 2"):
        entries(ours, KIT, cell=RESET)


@pytest.mark.parametrize("source, old, new", [
    (KIT, 'variable_1 : "related_pin_transition";\n    variable_2 : "constrained_pin_transition";',
     'variable_1 : "constrained_pin_transition";\n    variable_2 : "related_pin_transition";'),
    (OURS, 'variable_1 : "related_pin_transition";\n    variable_2 : "constrained_pin_transition";',
     'variable_1 : "constrained_pin_transition";\n    variable_2 : "related_pin_transition";'),
    (OURS, 'variable_2 : "total_output_net_capacitance";\n    index_1 ("0.01, 0.1, 1");\n    index_2 ("0.001',
     'variable_2 : "input_net_transition";\n    index_1 ("0.01, 0.1, 1");\n    index_2 ("0.001'),
])
def test_unexpected_template_fails(tmp_path, source, old, new):
    path = edited(tmp_path, source, (old, new))
    ours, kit = (path, KIT) if source == OURS else (OURS, path)
    with pytest.raises(ConstraintError, match="template"):
        entries(ours, kit)


def test_unknown_kit_template_fails(tmp_path):
    kit = edited(tmp_path, KIT, ('rise_constraint ("vio_2_2")', 'rise_constraint ("vio_9_9")'), count=6)
    with pytest.raises(ConstraintError, match="no lu_table_template vio_9_9"):
        entries(OURS, kit)


def test_other_time_unit_fails(tmp_path):
    kit = edited(tmp_path, KIT, ('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(ConstraintError, match="time_unit 1ps"):
        entries(OURS, kit)


# Summary and section

def entry(ours, kit, ckq):
    return Entry(CELL, "D", "CLK", "hold_rising", "rise_constraint", 0.01, 0.01, ours, kit, "cell_fall", ckq)


@pytest.mark.parametrize("errors", [[-30.0, 5.0], [5.0, -30.0]])
def test_summary_takes_worst_absolute_error(errors):
    found = [entry(error / 100, 0.0, 1.0) for error in errors]
    [(cell, label, rule, count, median, worst, signed)] = summary(found)
    assert (cell, label, rule) == (CELL, "CLK-D hold_rising rise_constraint", "cell_fall")
    assert count == 2
    assert median == pytest.approx(17.5)
    assert worst == pytest.approx(30.0)
    assert signed == pytest.approx(-12.5)


@pytest.mark.parametrize("error, label", [
    (1.999, "0 to 2 %"), (2.0, "2 to 5 %"), (4.999, "2 to 5 %"), (5.0, "5 to 10 %"),
    (39.999, "25 to 40 %"), (40.0, "40 % and more"), (0.0, "0 to 2 %"),
])
def test_histogram_bin_edges(error, label):
    counts = dict(histogram([error]))
    assert len(counts) == len(BINS) + 1
    assert counts[label] == 1
    assert sum(counts.values()) == 1


def test_section_lists_every_table(capsys):
    coverage = compare(OURS, KIT, DESCRIBED, CELLS)
    lines = section(coverage, OURS, KIT, CELLS)
    assert lines[0] == "## Constraints against the kit, as a share of our CK-to-Q"
    text = "\n".join(lines)
    assert "These errors are not judged." in text
    assert "mean of cell_rise and cell_fall at the same point" in text
    assert f"This described cell of the kit is absent from our library: {SCAN}." in text
    assert "This table of the kit is absent from our library: CLK-DE hold_rising rise_constraint." in text
    for cell in (CELL, RESET, ENABLE):
        assert f"### {cell}" in lines
    rules = {"cell_rise": "cell_rise", "cell_fall": "cell_fall", MEAN: "mean of cell_rise and cell_fall"}
    for cell, label, rule, count, median, worst, signed in summary(coverage.entries):
        assert f"| {label} | {rules[rule]} | 4 | {median:.1f} | {worst:.1f} | {signed:.1f} |" in text
    assert "| CLK-D hold_rising rise_constraint | cell_fall | 4 |" in text
    assert "| CLK-RESET_B removal_rising rise_constraint | cell_rise | 4 |" in text

    # one histogram per cell, each column counting its table's 4 entries
    bins = [line for line in lines if re.match(r"\| \d+ (to \d+ )?%", line)]
    assert len(bins) == 3 * (len(BINS) + 1)
    totals = [sum(int(cell) for cell in column) for column in
              zip(*[line.strip("|").split("|")[1:] for line in bins[:len(BINS) + 1]])]
    assert totals == [4, 4, 4, 4]

    assert main(["--ours", str(OURS), "--kit", str(KIT), "--cells", str(CELLS)]) == 0
    assert capsys.readouterr().out == text + "\n"


def test_empty_section_fails():
    with pytest.raises(ConstraintError, match="no constraint entries"):
        section(kitconstraints.Coverage(), OURS, KIT)


# Report hook

def test_kit_report_writes_the_section(tmp_path, monkeypatch):
    ours = tmp_path / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"
    ours.parent.mkdir(parents=True)
    shutil.copy(OURS, ours)
    kit = tmp_path / "pdk" / KIT_TT
    kit.parent.mkdir(parents=True)
    shutil.copy(KIT, kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(tmp_path)
    # the other sections have their own tests in tests/test_kitreport.py and tests/test_kitpower.py
    monkeypatch.setattr(kitreport, "delay_section", lambda *args, **kwargs: [])
    monkeypatch.setattr(kitpower, "report", lambda *args, **kwargs: [])

    assert kitreport.main(["--out", "reports/kit_tt.md", "--cells", str(CELLS)]) == 0
    text = (tmp_path / "reports" / "kit_tt.md").read_text()
    assert text.startswith("# Delays, slews, constraints, energy and leakage against the kit, tt\n")
    assert "## Constraints against the kit, as a share of our CK-to-Q" in text
    assert f"($PDK_ROOT/{KIT_TT.as_posix()})" in text
    assert "in lib/extracted/tt/stela_sky130_fd_sc_hd__tt.lib is interpolated" in text
    assert f"### {RESET}" in text

    (tmp_path / "reports" / "kit_tt.md").unlink()
    ours.unlink()
    assert kitreport.main(["--out", "reports/kit_tt.md", "--cells", str(CELLS)]) == 1
    assert not (tmp_path / "reports" / "kit_tt.md").exists()


# Real files

def table_start(block, table):
    """Index points and value of the first entry of a table, read off the text."""
    match = re.search(table + r'\s*\("\w+"\)\s*\{\s*'
                      r'index_1\s*\(\s*"([^",]+)[^;]*;\s*'
                      r'index_2\s*\(\s*"([^",]+)[^;]*;\s*'
                      r'values\s*\(\s*(?:\\\s*)?"([^",]+)', block)
    assert match, table
    return tuple(float(part) for part in match.groups())


def timing_block(path, timing_type):
    text = path.read_text()
    start = text.index(f'cell ("{CELL}")')
    end = text.find("cell (", start + 1)
    cell = text[start:end if end > 0 else len(text)]
    blocks = [block for block in cell.split("timing ()") if f'timing_type : "{timing_type}"' in block]
    assert len(blocks) == 1
    return blocks[0]


def test_setup_rise_at_the_first_kit_point_on_the_real_files():
    kit_path = Path(os.environ["PDK_ROOT"]) / KIT_TT

    our_clock, our_data, ours = table_start(timing_block(COMMITTED, "setup_rising"), "rise_constraint")
    kit_clock, kit_data, kit = table_start(timing_block(kit_path, "setup_rising"), "rise_constraint")
    ckq_clock, ckq_load, ckq = table_start(timing_block(COMMITTED, "rising_edge"), "cell_rise")
    assert (our_clock, our_data) == (kit_clock, kit_data) == (0.01, 0.01)
    assert (ckq_clock, ckq_load) == (0.01, 0.0005)

    # D rises, so Q rises: error = 100 (ours - kit) / cell_rise
    error = 100 * (ours - kit) / ckq

    found = cell_entries(COMMITTED, kit_path, CELL, load_descriptions(ROOT / "cells" / "sky130_fd_sc_hd.toml")[CELL])[0]
    entry = find(found, "setup_rising", "rise_constraint", 0.01, 0.01)
    assert (entry.ours, entry.kit, entry.ckq) == (ours, kit, ckq)
    assert entry.error_pct == pytest.approx(error, abs=1e-6)

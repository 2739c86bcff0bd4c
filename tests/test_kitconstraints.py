import json
import os
import re
import shutil
from pathlib import Path

import pytest

from stela import kitpower, kitreport
from stela.kitconstraints import CELL, ConstraintError, Entry, entries, main, section, summary

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitconstraints"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
COMMITTED = ROOT / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"
KIT_TT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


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


def find(found, timing_type, table, clock, data):
    matches = [entry for entry in found
               if (entry.timing_type, entry.table, entry.clock, entry.data) == (timing_type, table, clock, data)]
    assert len(matches) == 1
    return matches[0]


# Interpolated entries

def test_entry_off_our_grid_in_the_last_interval():
    found = entries(OURS, KIT)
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
    entry = find(entries(OURS, KIT), "hold_rising", "fall_constraint", 0.01, 0.01)
    assert (entry.ours, entry.kit, entry.ckq_table, entry.ckq) == (-0.04, -0.05, "cell_rise", 0.3)
    assert entry.error_pct == pytest.approx(100 * (-0.04 + 0.05) / 0.3, abs=1e-12)


# CK-to-Q edge

def test_each_table_takes_its_ckq_edge():
    found = entries(OURS, KIT)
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
    before = find(entries(OURS, KIT), "setup_rising", "rise_constraint", 0.5, 0.7)
    after = find(entries(swapped, KIT), "setup_rising", "rise_constraint", 0.5, 0.7)

    # now the file's cell_rise holds the old cell_fall values
    t = (0.5 - 0.1) / (1 - 0.1)
    ckq = 0.27 + t * (0.33 - 0.27)
    assert after.ours == before.ours and after.kit == before.kit
    assert after.ckq == pytest.approx(ckq, abs=1e-12)
    assert after.error_pct == pytest.approx(100 * (before.ours - before.kit) / ckq, abs=1e-9)
    assert abs(after.error_pct - before.error_pct) > 0.5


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
    assert main(["--ours", str(OURS), "--kit", str(tmp_path / "none.lib")]) == 1
    assert "no such Liberty file" in capsys.readouterr().err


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


def test_cell_without_setup_or_hold_fails():
    with pytest.raises(ConstraintError, match="no setup or hold table"):
        entries(KIT, KIT, cell="sky130_fd_sc_hd__dfxtp_2")


def test_kit_table_missing_in_ours_fails(tmp_path):
    ours = dropped(tmp_path, OURS, 'timing_type : "hold_rising";', "fall_constraint")
    with pytest.raises(ConstraintError, match="no counterpart of the kit's D CLK hold_rising fall_constraint"):
        entries(ours, KIT)


def test_our_table_missing_in_kit_fails(tmp_path):
    kit = dropped(tmp_path, KIT, 'timing_type : "setup_rising";', "fall_constraint")
    with pytest.raises(ConstraintError, match="no counterpart of our D CLK hold_rising fall_constraint"):
        entries(OURS, kit)


def test_our_table_without_ckq_edge_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('clock : "true";\n', 'clock : "true";\n'
                                   '      timing () {\n'
                                   '        related_pin : "CLK";\n'
                                   '        timing_type : "min_pulse_width";\n'
                                   '        rise_constraint ("constraint_3x3") {\n'
                                   '          values ("0.2, 0.2, 0.2", "0.3, 0.3, 0.3", "0.4, 0.4, 0.4");\n'
                                   '        }\n'
                                   '      }\n'))
    with pytest.raises(ConstraintError, match="no CK-to-Q edge for CLK CLK min_pulse_width rise_constraint"):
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
    with pytest.raises(ConstraintError, match="cell_(rise|fall) -?0"):
        entries(ours, KIT)


def test_small_positive_ckq_passes(tmp_path):
    ours = edited(tmp_path, OURS, ('"0.3, 0.35"', '"0.001, 0.35"'))
    entry = find(entries(ours, KIT), "setup_rising", "rise_constraint", 0.01, 0.01)
    assert entry.ckq == 0.001
    assert entry.error_pct == pytest.approx(100 * (0.1 - 0.09) / 0.001, abs=1e-9)


def test_missing_ckq_group_fails(tmp_path):
    ours = edited(tmp_path, OURS, ('timing_type : "rising_edge"', 'timing_type : "falling_edge"'))
    with pytest.raises(ConstraintError, match="expected one timing group, found 0"):
        entries(ours, KIT)


@pytest.mark.parametrize("source, old, new", [
    (KIT, 'variable_1 : "related_pin_transition";\n    variable_2 : "constrained_pin_transition";',
     'variable_1 : "constrained_pin_transition";\n    variable_2 : "related_pin_transition";'),
    (OURS, 'variable_1 : "related_pin_transition";\n    variable_2 : "constrained_pin_transition";',
     'variable_1 : "constrained_pin_transition";\n    variable_2 : "related_pin_transition";'),
    (OURS, 'variable_2 : "total_output_net_capacitance";', 'variable_2 : "input_net_transition";'),
    (KIT, 'rise_constraint ("vio_2_2")', 'rise_constraint ("vio_9_9")'),
])
def test_unexpected_template_fails(tmp_path, source, old, new):
    path = edited(tmp_path, source, (old, new), count=1 if "variable" in old else 2)
    ours, kit = (path, KIT) if source == OURS else (OURS, path)
    with pytest.raises(ConstraintError, match="template"):
        entries(ours, kit)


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
    [(label, count, median, worst, signed)] = summary(found)
    assert label == f"{CELL} CLK-D hold_rising rise_constraint"
    assert count == 2
    assert median == pytest.approx(17.5)
    assert worst == pytest.approx(30.0)
    assert signed == pytest.approx(-12.5)


def test_section_lists_every_table(capsys):
    found = entries(OURS, KIT)
    lines = section(found, OURS, KIT)
    assert lines[0] == "## Setup and hold against the kit, as a share of our CK-to-Q"
    text = "\n".join(lines)
    assert "These errors are not judged." in text
    assert "| hold_rising | rise_constraint | cell_fall |" in text
    for label, count, median, worst, signed in summary(found):
        assert f"| {label} | 4 | {median:.1f} | {worst:.1f} | {signed:.1f} |" in text
    bins = [line for line in lines if re.match(r"\| \d+ (to \d+ )?%", line)]
    assert len(bins) == len(kitreport.BINS) + 1
    totals = [sum(int(cell) for cell in column) for column in
              zip(*[line.strip("|").split("|")[1:] for line in bins])]
    assert totals == [4, 4, 4, 4]

    assert main(["--ours", str(OURS), "--kit", str(KIT)]) == 0
    assert capsys.readouterr().out == text + "\n"


def test_empty_section_fails():
    with pytest.raises(ConstraintError, match="no constraint entries"):
        section([], OURS, KIT)


# Report hook

def test_kit_report_writes_the_section(tmp_path, monkeypatch):
    for name, variant in (("stela", "extracted"), ("stela_plain", "plain")):
        folder = tmp_path / "build" / "signoff" / name
        (folder / "models").mkdir(parents=True)
        (folder / "models" / "reference.tt.csv").write_text(
            "cell,arc,timing_type,table,own_ps,kit_ps\n"
            f"{CELL},CLK-Q,rising_edge,cell_rise,110,100\n")
        (folder / "report.json").write_text(json.dumps({"figures": {f"kit_median_error_tt_{variant}_pct": 10.0}}))
    ours = tmp_path / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"
    ours.parent.mkdir(parents=True)
    shutil.copy(OURS, ours)
    kit = tmp_path / "pdk" / KIT_TT
    kit.parent.mkdir(parents=True)
    shutil.copy(KIT, kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(tmp_path)
    # the energy and leakage section has its own test in tests/test_kitpower.py
    monkeypatch.setattr(kitpower, "report", lambda *args, **kwargs: [])

    assert kitreport.main(["--out", "reports/kit_tt.md"]) == 0
    text = (tmp_path / "reports" / "kit_tt.md").read_text()
    assert text.startswith("# Delays, slews, constraints, energy and leakage against the kit, tt\n")
    assert "not in this report yet" not in text
    assert "## Setup and hold against the kit, as a share of our CK-to-Q" in text
    assert f"($PDK_ROOT/{KIT_TT.as_posix()})" in text
    assert "in lib/extracted/tt/stela_sky130_fd_sc_hd__tt.lib is interpolated" in text

    (tmp_path / "reports" / "kit_tt.md").unlink()
    ours.unlink()
    assert kitreport.main(["--out", "reports/kit_tt.md"]) == 1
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

    entry = find(entries(COMMITTED, kit_path), "setup_rising", "rise_constraint", 0.01, 0.01)
    assert (entry.ours, entry.kit, entry.ckq) == (ours, kit, ckq)
    assert entry.error_pct == pytest.approx(error, abs=1e-6)

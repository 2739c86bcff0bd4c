import json
import re
import shutil
from pathlib import Path

import pytest

from stela.report import kit as kitreport
from stela.report import kitconstraints
from stela.report.kitpower import (CELL, PowerError, energy_entries, judge, leakage_rows, main, read_cell,
                                   signoff_leakage, summary)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitpower"
OURS = CASES / "ours.lib"
KIT = CASES / "kit.lib"
REPORT = CASES / "report.json"
KIT_TT = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# our last interval of transitions, 0.1 to 1 ns, at the kit's 0.5 ns
T = (0.5 - 0.1) / (1 - 0.1)


def edited(tmp_path, source, old, new):
    text = Path(source).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new))
    return path


def dropped(tmp_path, source, pin, table):
    head, marker, tail = Path(source).read_text().partition(f'pin ("{pin}")')
    tail, count = re.subn(r"\s*" + table + r' \("\w+"\) \{[^}]*\}', "", tail, count=1)
    assert count == 1
    path = tmp_path / Path(source).name
    path.write_text(head + marker + tail)
    return path


def libraries(ours=OURS, kit=KIT):
    return read_cell(ours, CELL), read_cell(kit, CELL)


def find(found, label, transition, load=None):
    [entry] = [entry for entry in found if (entry.label, entry.transition, entry.load) == (label, transition, load)]
    return entry


def signoff(tmp_path, text, when="CLK&!D&Q"):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": [{"name": f"{CELL}/tt/leakage/{when}", "text": text}]}}}))
    return path


# Energy

def test_entries_off_our_grid_match_a_hand_calculation():
    found = energy_entries(*libraries())
    assert len(found) == 16

    # Q at 0.5 ns and 0.003 pF, halfway between our loads, from a template whose index_1 is the load
    light = 0.0176 + T * (0.017 - 0.0176)
    heavy = 0.0196 + T * (0.019 - 0.0196)
    entry = find(found, "CLK-Q rise_power", 0.5, 0.003)
    assert entry.ours == pytest.approx((light + heavy) / 2, abs=1e-12)
    assert entry.difference_fj == pytest.approx(18.333333 - 16.9, abs=1e-5)
    assert entry.share_pct == pytest.approx(100 * 1.433333 / 16.9, abs=1e-4)

    entry = find(found, "CLK rise_power", 0.5)
    assert entry.ours == pytest.approx(0.0188 + T * (0.0179 - 0.0188), abs=1e-12)


def test_kit_load_just_past_our_end_is_our_end(tmp_path):
    assert find(energy_entries(*libraries()), "CLK-Q fall_power", 0.01, 0.01000005).ours == -0.016
    kit = edited(tmp_path, KIT, 'index_2 ("0.003, 0.01000005");\n          values ("0.0191',
                 'index_2 ("0.003, 0.0100001");\n          values ("0.0191')
    with pytest.raises(PowerError, match="outside"):
        energy_entries(*libraries(kit=kit))


def test_share_leaves_out_kit_values_below_one_fj():
    rows = {row[0]: row[1:] for row in summary(energy_entries(*libraries()))}
    count, median, worst, share_median, share_worst, left_out = rows["D rise_power"]
    assert (count, left_out) == (2, 1)

    # only the kit's 1.2 fJ at 0.5 ns is a share
    ours = -0.2 + T * 1.2
    assert share_median == share_worst == pytest.approx(100 * (ours - 1.2) / 1.2, abs=1e-9)
    assert worst == pytest.approx(ours - 1.2, abs=1e-9)


def test_our_tables_split_by_when_each_meet_the_kit_table(tmp_path):
    split = """      internal_power () {
        when : "!CLK";
        rise_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.013, 0.0132, 0.0136");
        }
        fall_power ("power_input_3") {
          index_1 ("0.01, 0.1, 1");
          values ("0.017, 0.0172, 0.0178");
        }
      }
      internal_power () {
        when : "CLK";"""
    path = edited(tmp_path, OURS, 'direction : "input";\n      internal_power () {', 'direction : "input";\n' + split)
    found = energy_entries(*libraries(ours=path))
    high = find(found, "D rise_power when CLK", 0.5)
    low = find(found, "D rise_power when !CLK", 0.5)
    assert high.ours == pytest.approx(-0.0002 + T * 0.0012)
    assert low.ours == pytest.approx(0.0132 + T * 0.0004)
    assert low.kit == high.kit


@pytest.mark.parametrize("source, pin, table, message", [
    (OURS, "D", "rise_power", "ours.lib: no counterpart of the kit's D rise_power"),
    (KIT, "CLK", "fall_power", "kit.lib: no counterpart of our CLK fall_power"),
    (KIT, "Q", "rise_power", "kit.lib: no counterpart of our CLK-Q rise_power"),
])
def test_table_missing_on_either_side_fails(tmp_path, source, pin, table, message):
    path = dropped(tmp_path, source, pin, table)
    with pytest.raises(PowerError, match=message):
        energy_entries(*(libraries(ours=path) if source == OURS else libraries(kit=path)))


def test_template_with_unknown_variable_fails(tmp_path):
    ours = edited(tmp_path, OURS, 'variable_1 : "total_output_net_capacitance"', 'variable_1 : "related_pin_transition"')
    with pytest.raises(PowerError, match="template power_output_3x3 has variables"):
        energy_entries(*libraries(ours))


# Leakage

def test_leakage_states_match_in_any_literal_order():
    rows = [(row.when, row.ours, row.kit) for row in leakage_rows(*libraries())]
    assert rows == [("!D&CLK&Q", 0.0105, 0.0085), ("CLK&D&!Q", 0.02, 0.0091), ("cell_leakage_power", 0.01525, 0.0088)]


@pytest.mark.parametrize("new, message", [
    ('when : "CLK&&D&!Q";\n', "garbled when 'CLK&&D&!Q'"),
    ('when : "CLK|D&!Q";\n', "garbled when 'CLK|D&!Q'"),
    ('when : "CLK&D&!D";\n', "names a pin twice"),
    ('when : "!CLK&D&!Q";\n', "ours.lib: no leakage state CLK&D&!Q as in the kit"),
    ("", "expected one when"),
])
def test_bad_or_missing_state_fails(tmp_path, new, message):
    ours = edited(tmp_path, OURS, 'when : "CLK&D&!Q";\n', new)
    with pytest.raises(PowerError, match=re.escape(message)):
        leakage_rows(*libraries(ours))


# Signoff

# ours is 10.5 pW, so 9.55 and 11.66 pW lie just within 10 % and 9.54 and 11.67 pW just outside
@pytest.mark.parametrize("figure, missed", [(9.55, False), (9.54, True), (11.66, False), (11.67, True)])
def test_signoff_bound_is_ten_percent_either_way(tmp_path, figure, missed):
    text = f"Liberty gives 10.5 pW; all sources in ngspice give 40.2 pW at the configured gmin and {figure} pW at 1e-15"
    [check] = signoff_leakage(signoff(tmp_path, text), read_cell(OURS, CELL), "tt")
    assert (check.when, check.ours, check.configured, check.low_gmin) == ("!D&CLK&Q", pytest.approx(10.5), 40.2, figure)
    assert judge([check]) == ([check] if missed else [])


@pytest.mark.parametrize("text, when, message", [
    ("Liberty gives 10.5 pW; all sources in ngspice give 12 pW at the configured gmin and 1O pW at 1e-15",
     "CLK&!D&Q", "unreadable text"),
    ("Liberty gives 10.5 pW; all sources in ngspice give 12 pW at the configured gmin", "CLK&!D&Q", "unreadable text"),
    ("Liberty gives 10.5 pW; all sources in ngspice give 12 pW at the configured gmin and 10 pW at 1e-12",
     "CLK&!D&Q", "at gmin 1e-12"),
    ("Liberty gives 53.61 pW; all sources in ngspice give 12 pW at the configured gmin and 10 pW at 1e-15",
     "CLK&!D&Q", "signoff read 53.61 pW"),
    ("Liberty gives 10.5 pW; all sources in ngspice give 12 pW at the configured gmin and 10 pW at 1e-15",
     "CLK&!D&", "garbled when"),
])
def test_garbled_signoff_item_fails(tmp_path, text, when, message):
    with pytest.raises(PowerError, match=message):
        signoff_leakage(signoff(tmp_path, text, when), read_cell(OURS, CELL), "tt")


def test_missing_file_fails(tmp_path, capsys):
    missing = str(tmp_path / "none")
    for option in ("--ours", "--kit", "--signoff"):
        assert main(["--ours", str(OURS), "--kit", str(KIT), "--signoff", str(REPORT), option, missing]) == 1
    errors = capsys.readouterr().err
    assert errors.count("no such Liberty file") == 2
    assert "no such signoff report" in errors


# Section

def test_section_lists_tables_states_and_misses(capsys):
    assert main(["--ours", str(OURS), "--kit", str(KIT), "--signoff", str(REPORT)]) == 0
    text = capsys.readouterr().out
    assert text.startswith("## Energy and leakage against the kit\n")
    assert "| D rise_power | 2 | -0.38 | -0.87 | -72.2 | -72.2 | 1 |" in text
    assert "| !D&CLK&Q | 10.50 | 8.50 | 1.24 |" in text
    assert "| CLK&D&!Q | 20.00 | 25.10 | 16.00 | +25.0 | no |" in text
    assert "States outside the bound: CLK&D&!Q (+25.0 %)." in text

    assert main(["--ours", str(OURS), "--kit", str(KIT)]) == 0
    assert "No signoff report was given" in capsys.readouterr().out


def test_kit_report_adds_the_section(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "stela"
    folder.mkdir(parents=True)
    shutil.copy(REPORT, folder / "report.json")
    for source, target in ((OURS, tmp_path / "lib" / "extracted" / "tt" / "stela_sky130_fd_sc_hd__tt.lib"),
                           (KIT, tmp_path / "pdk" / KIT_TT)):
        target.parent.mkdir(parents=True)
        shutil.copy(source, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(tmp_path)
    # the other sections have their own tests in tests/test_kitreport.py and tests/test_kitconstraints.py
    monkeypatch.setattr(kitreport, "delay_section", lambda *args, **kwargs: [])
    monkeypatch.setattr(kitconstraints, "report", lambda *args, **kwargs: [])

    assert kitreport.main(["--out", "kit_tt.md", "--cells", str(ROOT / "cells" / "sky130_fd_sc_hd.toml")]) == 0
    text = (tmp_path / "kit_tt.md").read_text()
    assert text.startswith("# Delays, slews, constraints, energy and leakage against the kit, tt\n")
    assert "Signoff (build/signoff/stela/report.json) simulates" in text

    (tmp_path / "kit_tt.md").unlink()
    (folder / "report.json").unlink()
    assert kitreport.main(["--out", "kit_tt.md", "--cells", str(ROOT / "cells" / "sky130_fd_sc_hd.toml")]) == 1
    assert not (tmp_path / "kit_tt.md").exists()

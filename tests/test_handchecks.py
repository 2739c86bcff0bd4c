from pathlib import Path

import pytest

from stela import handchecks, netlist, pool
from stela.handchecks import HandcheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "handchecks"
CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8
KEEP = 0.10


def case_lines(name):
    return (CASES / name).read_text().splitlines()


def replaced(lines, old, new):
    text = "\n".join(lines)
    assert old in text
    return text.replace(old, new).splitlines()


def read_capacitance(lines):
    return handchecks.read_capacitance(lines, ("CLK", "D"), VDD, 122.4745, 2.0)


def read_energy(lines):
    return handchecks.read_energy(lines, VDD, 10.0, 0.5)


# Bounds

@pytest.mark.parametrize("share, ok", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_capacitance_bound(share, ok):
    simulated = {"rise": 2.0, "fall": 2.0}
    written = {"rise_capacitance": 2.0 * (1 + share), "fall_capacitance": 2.0}
    rise, fall = handchecks.compare_capacitance("CLK", simulated, written)
    assert rise.ok is ok and fall.ok


@pytest.mark.parametrize("share, ok", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_known_capacitor_bound(share, ok):
    result = handchecks.compare("beside CLK, rise", 2.0, 2.0 * (1 + share), handchecks.REFERENCE_BOUND)
    assert result.ok is ok


@pytest.mark.parametrize("simulated, written, ok", [
    (42.0, 42.0 * 1.099, True),
    (42.0, 42.0 * 1.101, False),
    (42.0, 42.0 * 0.901, True),
    (42.0, 42.0 * 0.899, False),
    # below 10 fJ the 1 fJ floor is the larger bound
    (5.0, 5.99, True),
    (5.0, 6.01, False),
    (5.0, 4.01, True),
    (5.0, 3.99, False),
])
def test_energy_bound(simulated, written, ok):
    result = handchecks.compare_energy(simulated, written / 2, written / 2)
    assert result.ok is ok


# Rise and fall, sense, factor of two

@pytest.mark.parametrize("rise, fall", [(2.0, 2.5), (2.5, 2.0)])
def test_rise_and_fall_meet_their_own_tables(rise, fall):
    simulated = {"rise": rise, "fall": fall}
    matching = handchecks.compare_capacitance("CLK", simulated, {"rise_capacitance": rise, "fall_capacitance": fall})
    swapped = handchecks.compare_capacitance("CLK", simulated, {"rise_capacitance": fall, "fall_capacitance": rise})
    assert [c.ok for c in matching] == [True, True]
    assert [c.ok for c in swapped] == [False, False]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_misses(factor):
    simulated = {"rise": 2.0, "fall": 2.0}
    written = {"rise_capacitance": 2.0 * factor, "fall_capacitance": 2.0 * factor}
    assert not any(c.ok for c in handchecks.compare_capacitance("D", simulated, written))
    assert not handchecks.compare_energy(42.0, 21.0 * factor, 21.0 * factor).ok


@pytest.mark.parametrize("written", [None, float("nan"), "0.04"])
def test_missing_written_energy_raises(written):
    with pytest.raises(HandcheckError):
        handchecks.compare_energy(42.0, written, 0.02)


def test_missing_written_capacitance_raises():
    with pytest.raises(HandcheckError):
        handchecks.compare_capacitance("CLK", {"rise": 2.0, "fall": 2.0}, {"rise_capacitance": 2.0})


# Capacitance deck output

def test_capacitance_from_charge():
    values = read_capacitance(case_lines("capacitance.txt"))
    assert values["CLK"]["rise"] == pytest.approx(3.66624 / VDD)
    assert values["CLK"]["fall"] == pytest.approx(3.66673 / VDD)
    assert values["D"]["rise"] == pytest.approx(3.29568 / VDD)
    assert values["D"]["reference_fall"] == pytest.approx(2.0)


@pytest.mark.parametrize("old, new", [
    ("STELA CHARGE pin=D edge=fall cell_fc=3.29279 reference_fc=3.6", ""),
    ("cell_fc=3.29279", "cell_fc=nan"),
    ("cell_fc=3.29279", "cell_fc=$&datafall"),
    ("cell_fc=3.29279 ", ""),
    ("cell_fc=3.29279", "cell_fc"),
    ("cell_fc=-3.66624", "cell_fc=3.66624"),
    ("reference_fc=3.6\nSTELA CHARGE pin=D edge=rise", "reference_fc=-3.6\nSTELA CHARGE pin=D edge=rise"),
    ("STELA CHARGE pin=D edge=rise", "STELA CHARGE pin=D edge=fall"),
    ("slew_ps=122.475", "slew_ps=53.1329"),
    ("reference_ff=2", "reference_ff=4"),
    ("STELA SETUP vdd=1.8 slew_ps=122.475 reference_ff=2 q_peak=0.000356449", ""),
])
def test_garbled_capacitance_output_raises(old, new):
    with pytest.raises(HandcheckError):
        read_capacitance(replaced(case_lines("capacitance.txt"), old, new))


# Energy deck output

def test_energy_arithmetic():
    energy = read_energy(case_lines("energy.txt"))
    figures = handchecks.energy_figures(energy, VDD, 0.5)
    assert handchecks.sequence_misses(energy, VDD, KEEP) == []
    assert figures["difference_fj"] == pytest.approx(184.739 - 140.826)
    assert figures["load_fj"] == pytest.approx(0.5 * VDD * VDD)
    assert figures["internal_fj"] == pytest.approx(184.739 - 140.826 - 1.62)


@pytest.mark.parametrize("old, new", [
    ("STELA ENERGY run=quiet supply_fj=140.826 leakage_fj=0.336445", ""),
    ("supply_fj=140.826", "supply_fj=nan"),
    ("supply_fj=140.826", "supply_fj=-140.826"),
    ("supply_fj=184.739 ", ""),
    ("STELA WINDOW start_ns=2.11667 end_ns=21.2 extensions=0 closed=1", ""),
    ("extensions=0", "extensions=$&extensions"),
    ("up_ns=8.41356", "up_ns=nan"),
    ("STELA OUTPUT run=quiet", "STELA OUTPUT run=toggle"),
    ("load_ff=0.5", "load_ff=1"),
    ("run=toggle supply_fj", "run supply_fj"),
])
def test_garbled_energy_output_raises(old, new):
    with pytest.raises(HandcheckError):
        read_energy(replaced(case_lines("energy.txt"), old, new))


@pytest.mark.parametrize("old, new, miss", [
    ("extensions=0 closed=1", "extensions=11 closed=0", "window did not settle within 10 extensions"),
    ("extensions=0 closed=1", "extensions=11 closed=1", "window did not settle within 10 extensions"),
    ("up_ns=8.41356", "up_ns=-1", "toggle run: Q rose"),
    ("up_ns=8.41356", "up_ns=16.5", "toggle run: Q rose"),
    ("down_ns=16.4619", "down_ns=-1", "toggle run: Q fell"),
    ("peak_v=0.000478641", "peak_v=0.181", "quiet run: Q reached"),
    ("end_v=1.90869E-08", "end_v=0.0019", "toggle run: Q at"),
    ("end_v=4.7159E-09", "end_v=-0.0019", "quiet run: Q at"),
])
def test_sequence_misses(old, new, miss):
    energy = read_energy(replaced(case_lines("energy.txt"), old, new))
    misses = handchecks.sequence_misses(energy, VDD, KEEP)
    assert len(misses) == 1 and misses[0].startswith(miss)


def test_sequence_just_inside():
    lines = replaced(case_lines("energy.txt"), "extensions=0", "extensions=10")
    lines = replaced(lines, "peak_v=0.000478641", "peak_v=0.179")
    lines = replaced(lines, "end_v=1.90869E-08", "end_v=0.0017")
    assert handchecks.sequence_misses(read_energy(lines), VDD, KEEP) == []


# Library

def read_library(path=CASES / "library.lib"):
    return handchecks.read_library(path, CELL, "CLK", "D", "Q")


def test_library_figures():
    library = read_library()
    assert library["pins"]["CLK"] == {"rise_capacitance": 0.002, "fall_capacitance": 0.0025}
    assert library["pins"]["D"] == {"rise_capacitance": 0.0018, "fall_capacitance": 0.0016}
    assert library["clock_slews"][len(library["clock_slews"]) // 2] == 0.1224745
    power = library["power"]
    # the rise table takes its index from the template, the fall table carries its own
    assert handchecks.table_point(power["rise_power"], 0.01, 0.0005, "rise") == 0.0201
    assert handchecks.table_point(power["fall_power"], 0.01, 0.0005, "fall") == 0.0221
    assert handchecks.table_point(power["fall_power"], 1.5, 0.01, "fall") == 0.0323


def test_point_between_index_values_raises():
    power = read_library()["power"]
    with pytest.raises(HandcheckError):
        handchecks.table_point(power["rise_power"], 0.02, 0.0005, "rise")
    with pytest.raises(HandcheckError):
        handchecks.table_point(power["rise_power"], 0.01, 0.001, "rise")


@pytest.mark.parametrize("old, new", [
    ("      fall_capacitance : 0.0016;\n", ""),
    ("rise_capacitance : 0.002;", "rise_capacitance : \"twice\";"),
    ('        related_pin : "CLK";\n', ""),
    ('"0.0221, 0.0321", \\\n', ""),
    ('"0.0202, 0.0302"', '"0.0202, nan"'),
    ('pin ("D")', 'pin ("DATA")'),
    ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("nokit_dfxtp_1")'),
    ("library (", "library ( {"),
    ('capacitive_load_unit (1, "pf")', 'capacitive_load_unit (1, "ff")'),
])
def test_garbled_library_raises(tmp_path, old, new):
    text = (CASES / "library.lib").read_text()
    assert old in text
    path = tmp_path / "library.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(HandcheckError):
        read_library(path)


def test_missing_library_raises(tmp_path):
    with pytest.raises(HandcheckError):
        read_library(tmp_path / "none.lib")


# Both decks on the extracted netlist

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        netlist.copy_extracted(CELL, source_dir=str(ROOT / "build" / "extracted"),
                               out_dir=str(build / "extracted" / "netlists"))
        checks = handchecks.Handchecks("extracted", build=str(build))
        capacitance = checks.capacitance_deck()
        energy = checks.energy_deck()
        unsettled = checks.energy_deck(settle_fj=1e-6, max_extensions=1)
        unsettled = pool.Deck(unsettled.name + "-unsettled", unsettled.text)
        lines = checks.run([capacitance, energy, unsettled])
        yield checks, lines[capacitance.name], lines[energy.name], lines[unsettled.name]


def test_known_capacitor_on_the_extracted_netlist(simulated):
    checks, lines, _, _ = simulated
    check = checks.capacitance_check(lines)
    assert len(check.references) == 4
    for reference in check.references:
        assert reference.ok, reference
    assert check.misses == []


def test_energy_deck_on_the_extracted_netlist(simulated):
    checks, _, lines, _ = simulated
    energy = read_energy(lines)
    figures = handchecks.energy_figures(energy, VDD, 0.5)
    assert handchecks.sequence_misses(energy, VDD, KEEP) == []
    assert energy["closed"] == 1 and energy["extensions"] <= handchecks.MAX_EXTENSIONS
    assert energy["toggle_fj"] > energy["quiet_fj"]
    # Counting each clock edge's own energy (about 20 fJ) into both Q
    # transitions, as the delay deck does, would put this near 84 fJ.
    assert 0 < figures["internal_fj"] < 60


def test_energy_window_that_never_settles(simulated):
    _, _, _, lines = simulated
    energy = read_energy(lines)
    assert energy["closed"] == 0 and energy["extensions"] == 2
    misses = handchecks.sequence_misses(energy, VDD, KEEP, max_extensions=1)
    assert misses == ["window did not settle within 1 extensions of 1 ns"]


# Listed misses

def named_check(name, ok):
    check = handchecks.Check(name)
    if not ok:
        check.misses.append("planted")
    return check


@pytest.mark.parametrize("capacitance, energy, listed, status", [
    (True, True, set(), 0),
    (True, False, set(), 1),
    (True, False, {"handchecks:energy"}, 0),
    (False, False, {"handchecks:energy"}, 1),
    (True, True, {"handchecks:energy"}, 1),
    (True, True, {"handchecks:leakage"}, 0),
])
def test_verdict_with_listed_rows(capacitance, energy, listed, status):
    checks = [named_check("capacitance", capacitance), named_check("energy", energy)]
    assert handchecks.verdict(checks, listed) == status

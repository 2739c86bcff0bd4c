import tomllib
from pathlib import Path

import pytest

from stela.spice import netlist

CELLS_FILE = Path(__file__).parents[1] / "cells" / "sky130_fd_sc_hd.toml"
PREFIX = "sky130_fd_sc_hd__"
FIRST_LIBRARY = ["dfxtp_1", "dfrtp_4", "sdfxtp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"]
PATH_CELLS = ["inv_1", "nand2_1", "xor2_1", "buf_1"]
CLASSES = {"capture", "transparent", "keep"}
RELEASE_ONLY = {"recovery_rising", "removal_rising"}


def load():
    with open(CELLS_FILE, "rb") as handle:
        return tomllib.load(handle)


CELLS = load()["cell"]


def constraints():
    for name, cell in CELLS.items():
        for arc in cell.get("constraint", []):
            yield name, cell, arc


def arc_id(name, arc):
    return f"{name.removeprefix(PREFIX)} {arc['pin']} {arc['timing_type']}"


def find_arc(cell, pin, timing_type):
    arcs = [arc for arc in CELLS[PREFIX + cell]["constraint"] if arc["pin"] == pin and arc["timing_type"] == timing_type]
    assert len(arcs) == 1
    return arcs[0]


# Contents

def test_file_parses_with_defaults():
    data = load()
    assert data["defaults"]["library"] == "sky130_fd_sc_hd"
    assert data["defaults"]["kit"] == "sky130A"


@pytest.mark.parametrize("cell", FIRST_LIBRARY + PATH_CELLS)
def test_cell_present(cell):
    assert PREFIX + cell in CELLS


@pytest.mark.parametrize("cell", PATH_CELLS)
def test_path_cells_are_combinational(cell):
    entry = CELLS[PREFIX + cell]
    assert entry["group"] == "comb"
    assert "constraint" not in entry
    assert entry["delay"]
    assert all(arc["timing_type"] == "combinational" for arc in entry["delay"])


def test_xor_arcs_are_non_unate():
    assert {arc["timing_sense"] for arc in CELLS[PREFIX + "xor2_1"]["delay"]} == {"non_unate"}


# Constraint states

def test_every_constraint_has_its_state_lists():
    for name, _, arc in constraints():
        if arc["timing_type"] in RELEASE_ONLY:
            assert arc["rise"] and "fall" not in arc, arc_id(name, arc)
        else:
            assert arc["rise"] and arc["fall"], arc_id(name, arc)


def test_every_class_is_known():
    for name, _, arc in constraints():
        for edge in ("rise", "fall"):
            for state in arc.get(edge, []):
                assert state["class"] in CLASSES, arc_id(name, arc)
                assert state["q"] in (0, 1), arc_id(name, arc)


def test_side_pins_are_other_inputs():
    for name, cell, arc in constraints():
        for edge in ("rise", "fall"):
            for state in arc.get(edge, []):
                for pin, level in state.get("side", {}).items():
                    assert pin in cell["inputs"] and pin not in (arc["pin"], arc["related_pin"]), arc_id(name, arc)
                    assert level in (0, 1), arc_id(name, arc)


def test_flop_holds_have_keep_and_capture():
    for name, cell, arc in constraints():
        if cell["group"] != "ff" or not arc["timing_type"].startswith("hold"):
            continue

        # A DE hold has one class per edge, checked on its own below.
        if (name, arc["pin"]) == (PREFIX + "edfxtp_1", "DE"):
            classes = {state["class"] for edge in ("rise", "fall") for state in arc[edge]}
            assert classes == {"keep", "capture"}, arc_id(name, arc)
            continue
        for edge in ("rise", "fall"):
            assert {state["class"] for state in arc[edge]} == {"keep", "capture"}, arc_id(name, arc)


def test_enable_hold_falls_are_captures():
    gate = find_arc("dlclkp_1", "GATE", "hold_rising")
    assert [state["class"] for state in gate["fall"]] == ["capture"]
    assert [state["class"] for state in gate["rise"]] == ["keep"]

    enable = find_arc("edfxtp_1", "DE", "hold_rising")
    assert {state["class"] for state in enable["fall"]} == {"capture"}
    assert {state["class"] for state in enable["rise"]} == {"keep"}
    for state in enable["rise"] + enable["fall"]:
        assert state["side"]["D"] != state["q"]


def test_scan_enable_states_select_differing_inputs():
    for timing_type in ("setup_rising", "hold_rising"):
        arc = find_arc("sdfxtp_1", "SCE", timing_type)
        for state in arc["rise"] + arc["fall"]:
            assert state["side"]["D"] != state["side"]["SCD"]


def test_latch_setup_is_transparent():
    arc = find_arc("dlxtp_1", "D", "setup_falling")
    assert {state["class"] for state in arc["rise"] + arc["fall"]} == {"transparent"}


# Ports against the kit

def test_ports_match_kit_order():
    kit = netlist.kit_spice_path()
    for name, cell in CELLS.items():
        assert cell["ports"] == netlist.subckt_ports(netlist.cut_subckt(kit, name)), name


def test_pins_are_ports():
    for name, cell in CELLS.items():
        signals = cell["inputs"] + cell["outputs"]
        supplies = set(load()["defaults"]["supplies"])
        assert sorted(signals + sorted(supplies)) == sorted(cell["ports"]), name

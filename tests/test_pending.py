from pathlib import Path

import pytest

from stela.report import pending

CASES = Path(__file__).parent / "cases" / "pending"


def test_open_parts_pass():
    assert pending.main([str(CASES / "open_parts.txt")]) == 0


@pytest.mark.parametrize("name", ["reference.txt", "arcs.txt", "calculator_accuracy.txt", "proof.txt",
                                  "tool_delay.txt", "energy_no_tool.txt", "proof_cell.txt", "left_out.txt"])
def test_accuracy_row_fails(name):
    assert pending.main([str(CASES / name)]) == 1


def test_tool_row_on_a_rough_figure_passes():
    # an energy item that signoff itself can't judge, with a reason that says so
    assert pending.main([str(CASES / "tool_energy.txt")]) == 0


def test_garbled_row_fails():
    assert pending.main([str(CASES / "garbled.txt")]) == 2


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_project_list_has_no_accuracy_row():
    assert pending.main(["signoff/pending"]) == 0

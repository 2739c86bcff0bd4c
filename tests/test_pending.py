from pathlib import Path

import pytest

from stela import pending

CASES = Path(__file__).parent / "cases" / "pending"


def test_open_parts_pass():
    assert pending.main([str(CASES / "open_parts.txt")]) == 0


@pytest.mark.parametrize("name", ["reference.txt", "arcs.txt", "calculator_accuracy.txt", "proof.txt"])
def test_accuracy_row_fails(name):
    assert pending.main([str(CASES / name)]) == 1


def test_garbled_row_fails():
    assert pending.main([str(CASES / "garbled.txt")]) == 2


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "pending")]) == 2


def test_project_list_has_no_accuracy_row():
    assert pending.main(["signoff/pending"]) == 0

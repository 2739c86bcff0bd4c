"""The planted faults of signoff/stela.toml: each is a patch that says what it is and applies to a
copy of the work tree."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_patch_is_a_planted_fault_of_signoff():
    faults = tomllib.loads((ROOT / "signoff" / "stela.toml").read_text())["fault"]
    named = {Path(fault["patch"]).name for fault in faults}
    assert named == {path.name for path in PATCHES}


@pytest.mark.parametrize("path", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug_and_applies_to_a_copy(path, tmp_path):
    assert path.read_text().startswith("Deliberate test bug:")
    shutil.copytree(ROOT / "stela", tmp_path / "stela")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAILED" not in result.stdout

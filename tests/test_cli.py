import json
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from stela import cli
from stela.liberty import library as liberty

ROOT = Path(__file__).resolve().parents[1]
MERGE = ROOT / "tests" / "cases" / "merge"
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"

CRITERION = {"name": "pushout", "pushout_fraction": 0.1, "t_settle_ns": 0.5}
SETTINGS = {"reltol": "1e-3", "abstol": "1e-10", "tmax_ps": 1, "method": "gear", "gmin": "1e-12"}


ENERGY = {"settings": {"lead_ns": 0.1, "base_ns": 0.5, "extension_ns": 0.5, "max_extensions": 20,
                       "rail_fraction": 0.001, "settle_fj": 0.1, "tmax_ps": 5, "quiet": "greatest"},
          "leakage_gmin": "1e-15"}


def measurement(**changes):
    return {"variant": "extracted", "criterion": dict(CRITERION), "settings": dict(SETTINGS),
            "energy": dict(ENERGY), **changes}


def test_header_comment_names_criterion_and_simulator():
    text = cli._comment(None, [measurement(), measurement()])
    assert "Constraint criterion pushout, pushout fraction f = 0.1, t_settle = 0.5 ns." in text
    assert "Simulator reltol 1e-3, abstol 1e-10, maximum step 1 ps, method gear, gmin 1e-12." in text
    assert "less the clock pin's own rise_power and fall_power at that slew" in text
    assert "moves by less than 0.1 fJ over a further 0.5 ns (maximum step 5 ps)" in text
    assert "Leakage: DC supply power of each state at gmin 1e-15." in text


@pytest.mark.parametrize("other", [
    measurement(criterion={**CRITERION, "pushout_fraction": 0.2}),
    measurement(settings={**SETTINGS, "tmax_ps": 5}),
    measurement(energy={**ENERGY, "leakage_gmin": "1e-12"}),
    measurement(energy={**ENERGY, "settings": {**ENERGY["settings"], "settle_fj": 0.2}}),
])
def test_mixed_measurements_are_refused(other):
    with pytest.raises(SystemExit):
        cli._comment(None, [measurement(), other])
    with pytest.raises(SystemExit):
        cli._comment(None, [other, measurement()])


def test_missing_energy_record_is_refused():
    without = measurement()
    del without["energy"]
    with pytest.raises(SystemExit, match="energy record"):
        cli._comment(None, [without])


def test_missing_simulator_setting_is_refused():
    settings = {key: value for key, value in SETTINGS.items() if key != "method"}
    with pytest.raises(SystemExit, match="method"):
        cli._comment(None, [measurement(settings=settings)])



def test_chosen_arcs_leave_the_cells_to_the_positionals(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "command_characterise", lambda args: seen.append(args) or 0)
    cli.main(["characterise", "--variant", "extracted", "--sample", "--searches-only",
              "--arc", "setup_rising", "--arc", "hold_rising", "sky130_fd_sc_hd__dfxtp_1"])
    assert seen[0].arcs == ["setup_rising", "hold_rising"]
    assert seen[0].cells == ["sky130_fd_sc_hd__dfxtp_1"]


# merge

HELD = ("dfxtp_1_held.json", "dfxtp_2_held.json")


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    header = liberty.read_header(KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    with open(ROOT / "cells" / "sky130_fd_sc_hd.toml", "rb") as handle:
        cells = tomllib.load(handle)["cell"]
    cells["sky130_fd_sc_hd__dfxtp_2"] = cells["sky130_fd_sc_hd__dfxtp_1"]
    data = json.loads((ROOT / "tests" / "cases" / "liberty" / "dfxtp_1.json").read_text())
    folder = tmp_path_factory.mktemp("per_cell")
    paths = []
    for cell in ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2"):
        text = liberty.write_library([{**data, "cell": cell}], header, cells, f"stela_{cell}_tt", "per cell",
                                     lef_path=KIT / "lef" / "sky130_fd_sc_hd.lef")
        paths.append(folder / f"{cell}.lib")
        paths[-1].write_text(text)
    return paths


@pytest.fixture
def merging(tmp_path, libraries, monkeypatch):
    """Runs stela merge on both cells from the summaries' folder, so the pending rows name them
    as they are given, and returns the exit status, the library and the pending list."""
    monkeypatch.chdir(MERGE)

    def run(*summaries, pending_list="pending.txt"):
        out = tmp_path / "stela.lib"
        rewritten = tmp_path / "pending"
        shutil.copyfile(MERGE / pending_list, rewritten)
        out.unlink(missing_ok=True)
        status = cli.main(["merge", "--name", "stela", "--out", str(out), "--proofs", *summaries,
                           "--pending", str(rewritten), "--pending-name", "stela", "--", *map(str, libraries)])
        return status, out.read_text() if out.exists() else None, rewritten.read_bytes()
    return run


def test_merge_lists_a_missed_cell_instead_of_writing_it(merging, capsys):
    status, library, rows = merging("dfxtp_1_held.json", "dfxtp_2_missed.json")
    assert status == 0
    assert 'cell ("sky130_fd_sc_hd__dfxtp_1")' in library
    assert "sky130_fd_sc_hd__dfxtp_2" not in library
    assert rows == (MERGE / "pending_dfxtp_2_left_out.txt").read_bytes()
    assert ("left out of stela: sky130_fd_sc_hd__dfxtp_2: 1 index point misses, worst proof error 2.48 ps"
            in capsys.readouterr().err)


def test_merge_clears_the_proof_rows_of_held_cells(merging):
    status, library, rows = merging(*HELD)
    assert status == 0
    assert 'cell ("sky130_fd_sc_hd__dfxtp_2")' in library
    assert rows == (MERGE / "pending_held.txt").read_bytes()


def test_merge_does_not_depend_on_the_order_of_the_summaries(merging):
    one = merging("dfxtp_1_missed.json", "dfxtp_2_held.json")
    other = merging("dfxtp_2_held.json", "dfxtp_1_missed.json")
    assert one == other
    assert one[0] == 0 and 'cell ("sky130_fd_sc_hd__dfxtp_1")' not in one[1]
    assert b"stela:proof:sky130_fd_sc_hd__dfxtp_1/tt   left out by its proof: 20 of 2500" in one[2]


def test_merge_writes_no_estimate_for_a_null_error(merging):
    status, _, rows = merging("dfxtp_1_held.json", "dfxtp_2_no_estimate.json")
    assert status == 0
    assert b"worst proof error no estimate (written by stela merge from dfxtp_2_no_estimate.json)" in rows


@pytest.mark.parametrize("summaries, message", [
    (["dfxtp_1_held.json"], "dfxtp_2 has no proof summary"),
    ([*HELD, "dfxtp_4_held.json"], "dfxtp_4_held.json: proof summary for sky130_fd_sc_hd__dfxtp_4"),
    ([*HELD, "dfxtp_1_missed.json"], "dfxtp_1_missed.json: a second proof summary"),
    (["dfxtp_1_held.json", "dfxtp_2_ff.json"], "dfxtp_2_ff.json: corner ff"),
    (["dfxtp_1_missed.json", "dfxtp_2_missed.json"], "every cell is left out of stela"),
    (["dfxtp_1_held.json", "garbled_not_json.json"], "garbled_not_json.json: proof summary is not JSON"),
    (["dfxtp_1_held.json", "garbled_no_reason.json"], "garbled_no_reason.json: no reason"),
    (["dfxtp_1_held.json", "garbled_held_text.json"], "garbled_held_text.json: verdict held"),
    (["dfxtp_1_held.json", "garbled_error_text.json"], "garbled_error_text.json: verdict worst_error_ps"),
    (["dfxtp_1_held.json", "garbled_points_fraction.json"], "garbled_points_fraction.json: verdict points"),
])
def test_merge_refuses_summaries_that_do_not_match_the_cells(merging, capsys, summaries, message):
    assert merging(*summaries) == (2, None, (MERGE / "pending.txt").read_bytes())
    assert message in capsys.readouterr().err


def test_merge_refuses_an_unreadable_pending_list(merging, capsys):
    status, library, rows = merging(*HELD, pending_list=ROOT / "tests" / "cases" / "pending" / "garbled.txt")
    assert (status, library) == (2, None)
    assert rows == (ROOT / "tests" / "cases" / "pending" / "garbled.txt").read_bytes()
    assert "not a row" in capsys.readouterr().err

import os
from pathlib import Path

import pytest

from stela import measure, netlist, pool, search

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def job_factory(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write_plain(CELL, out_dir=str(tmp_path / "plain" / "netlists"))

    def make(criterion):
        job = measure.Job(CELL, "plain", criterion=criterion, build=str(tmp_path))
        job.index["constraint"] = [0.01]
        return job

    return make


def search_value(job, timing_type, edge, number):
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == timing_type)
    state = arc[edge][number]
    decks = job.search_decks(arc, edge, number, state)
    results = pool.run_decks(decks, jobs=2, cache_dir=str(job.build / "cache"),
                             work_dir=str(job.build / "run"), progress=False)
    (result,) = results.values()
    assert result.status == "ok", result.reason
    outcomes = search.audit_all(result.lines, job.limits)
    return outcomes[0], result.lines


def test_setup_search_closes_under_both_criteria(job_factory):
    pushout, lines = search_value(job_factory("pushout"), "setup_rising", "rise", 0)
    passfail, _ = search_value(job_factory("pass-fail"), "setup_rising", "rise", 0)

    # a capture that only has to settle needs less setup than one held to the pushout limit
    assert pushout.ok and passfail.ok
    assert passfail.value < pushout.value
    assert 10 < pushout.value < 300
    assert any("verdict=fail" in line and "ckq_ps=nan" in line for line in lines)


def test_hold_states_differ(job_factory):
    job = job_factory("pushout")
    keep, _ = search_value(job, "hold_rising", "rise", 0)
    capture, _ = search_value(job, "hold_rising", "rise", 1)

    # the capture state must also keep CK-to-Q inside the pushout limit, so it needs the longer hold
    assert keep.ok and capture.ok
    assert capture.value > keep.value

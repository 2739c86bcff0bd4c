from pathlib import Path
from types import SimpleNamespace

import pytest

import searchlog
from stela.measure import search
from stela.verify import finesearch

CELL = "sky130_fd_sc_hd__dfxtp_1"


def vector(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"compose {name} values "))
    return [float(word.strip("()")) for word in line.split()[3:-1]]


def fake_run(answers, seen, status="closed"):
    """A stand-in for pool.run_decks whose searches close at the given answers (ps), bisecting to
    the fine bracket, or whose second point ends unclosed."""
    reference = (5150, 271.2, 294, 271.2)

    def run(decks, **_):
        (deck_,) = decks
        seen.append(deck_)
        rows = [int(value) for value in vector(deck_.text, "prow")]
        lines, miss = [], None
        for point, (answer, row) in enumerate(zip(answers, rows)):
            if point == 1 and status == "unclosed":
                lines += searchlog.unclosed_lines(point, answer, row, reference)
                continue
            closed, miss = searchlog.point_lines(point, answer, answer, search.first_step(searchlog.LIMITS, miss), row,
                                                 reference, finesearch.FINE_PS)
            lines += closed
        return {deck_.name: SimpleNamespace(status="ok", lines=lines + ["STELA END"], reason="")}

    return run


@pytest.fixture
def job(tmp_path, monkeypatch):
    from stela.measure import job as measure
    from stela.spice import netlist
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    netlist.write_plain(CELL, out_dir=str(tmp_path / "extracted" / "netlists"))
    return measure.Job(CELL, "extracted", build=str(tmp_path))


def measurement(job, value_ns=0.035625):
    axis = job.index["constraint"]
    table = [[0.1 + 0.01 * j for j in range(len(axis))] for _ in axis]
    table[finesearch.ROW][0] = value_ns
    return {"arcs": [{"kind": "constraint", "timing_type": finesearch.TIMING_TYPE, "index_1": axis,
                      "index_2": list(axis), "tables": {f"{finesearch.EDGE}_constraint": table}}]}


def test_fine_search_shares_the_reference_of_the_written_row(job, monkeypatch):
    seen = []
    monkeypatch.setattr(finesearch.pool, "run_decks", fake_run([160.0, 35.5], seen))
    checked = finesearch.run(job, measurement(job))
    assert checked["fine_ps"] == 35.5 and checked["difference_ps"] == pytest.approx(0.125) and checked["held"]

    # the written value's row in the coarse pass: its clock slew, slowest data slew and fallback guess
    clock = job.index["constraint"][finesearch.ROW]
    coarse = next(deck_ for deck_, _ in job.search_decks() if "setup_rising-rise-state0" in deck_.name).text
    row = [k for k, value in enumerate(vector(coarse, "sclk")) if value == pytest.approx(clock * 1e-9)]
    fine = seen[0].text
    assert vector(fine, "prow") == [1, 1]
    for name in ("sclk", "rdat", "rbase"):
        assert {vector(coarse, name)[k] for k in row} == set(vector(fine, name)), name
    assert "let resolution = 0.05" in fine


@pytest.mark.parametrize("written, fine, held", [
    (35.625, 35.375, True), (35.625, 35.3749, False), (35.625, 35.625, True), (35.625, 35.6251, False),
])
def test_written_value_must_lie_within_one_bracket_above_the_fine_answer(written, fine, held):
    assert finesearch.compare(written, fine, 0.25)["held"] == held


def test_fine_search_that_does_not_close_fails(job, monkeypatch):
    monkeypatch.setattr(finesearch.pool, "run_decks", fake_run([160.0, 35.5], [], status="unclosed"))
    with pytest.raises(finesearch.FineError, match="unclosed bracket"):
        finesearch.run(job, measurement(job))


def test_missing_written_value_fails(job):
    written = measurement(job)
    written["arcs"][0]["tables"][f"{finesearch.EDGE}_constraint"][finesearch.ROW][0] = None
    with pytest.raises(finesearch.FineError, match="no value"):
        finesearch.run(job, written)
    with pytest.raises(finesearch.FineError, match="no setup_rising"):
        finesearch.run(job, {"arcs": []})

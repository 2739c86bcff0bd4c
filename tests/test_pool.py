import json
import os
import re
from pathlib import Path

import pytest

from stela.spice.pool import (Deck, _clock, cache_key, cost, describe, judge, ngspice_version, referenced_files,
                              retries, run_decks)

CASES = Path(__file__).parent / "cases" / "pool"


def case(name, deck_name=None):
    return Deck(deck_name or name, (CASES / f"{name}.sp").read_text())


def run(tmp_path, decks, **options):
    options.setdefault("jobs", 1)
    options.setdefault("progress", False)
    return run_decks(decks, cache_dir=tmp_path / "cache", work_dir=tmp_path / "run", **options)


# Runs and cache hits

def test_rc_deck_runs_then_comes_from_cache(tmp_path, capsys):
    first = run(tmp_path, [case("rc")], progress=True)["rc"]
    assert first.status == "ok" and not first.cached and first.returncode == 0
    assert first.lines[0].startswith("STELA POINT half=")
    assert first.lines[-1] == "STELA END"
    assert "1/1 decks done (0 cached), 1 points: rc\n" in capsys.readouterr().err

    second = run(tmp_path, [case("rc")])["rc"]
    assert second.cached and second.status == "ok"
    assert second.lines == first.lines

    entries = list((tmp_path / "cache").glob("*.json"))
    assert len(entries) == 1
    entry = json.loads(entries[0].read_text())
    assert entry["deck"] == "rc" and entry["ngspice"] == ngspice_version()

    # the run's core-seconds are kept with its entry and come back with a cached result
    assert first.seconds is not None and first.seconds > 0
    assert second.seconds == pytest.approx(first.seconds, abs=1e-3)


def test_deck_text_changes_key():
    deck = case("rc")
    edited = Deck("rc", deck.text.replace("R1 in out 1k", "R1 in out 2k"))
    assert cache_key(deck) != cache_key(edited)


# Progress lines

@pytest.mark.parametrize("name, cell, what", [
    ("extracted-tt-full-dfxtp_1-setup_rising-rise-state0-3", "dfxtp_1", "setup_rising rise state0 3"),
    ("extracted-tt-full-dfxtp_1-delay-Q-2", "dfxtp_1", "delay Q 2"),
    ("extracted-tt-full-dfxtp_1-energy-4", "dfxtp_1", "energy 4"),
    ("extracted-tt-full-dfxtp_1-state", "dfxtp_1", "state"),
    ("extracted-tt-full-dfxtp_1-leakage", "dfxtp_1", "leakage"),
    ("plain-tt-sample-dfrtp_4-clear-Q-1", "dfrtp_4", "clear Q 1"),
    ("extracted-tt-sample-sdfxtp_1-searches-0", "sdfxtp_1", "searches 0"),
    ("extracted-tt-full-pass-fail-dfxtp_1-hold_rising-fall-state1-6", "dfxtp_1", "hold_rising fall state1 6"),
    ("extracted-tt-full-dfxtp_1-jitter0-delay-Q-0", "dfxtp_1", "jitter0 delay Q 0"),
    ("extracted-tt-full-dfxtp_1", "dfxtp_1", ""),
    ("rc", "rc", ""),
    ("extracted-tt-dfxtp_1-delay-Q-2", "extracted-tt-dfxtp_1-delay-Q-2", ""),
    ("extracted-tt-full-delay-Q-2", "extracted-tt-full-delay-Q-2", ""),
])
def test_deck_name_gives_cell_and_measurement(name, cell, what):
    assert describe(name) == (cell, what)


@pytest.mark.parametrize("seconds, shown", [(0, "0m00s"), (59.9, "0m59s"), (61, "1m01s"), (1805, "30m05s")])
def test_elapsed_time_in_minutes_and_seconds(seconds, shown):
    assert _clock(seconds) == shown


def test_progress_names_each_deck_and_the_cached_ones(tmp_path, capsys):
    good = case("rc", "extracted-tt-full-dfxtp_1-delay-Q-0")
    bad = case("no_end", "extracted-tt-full-dfxtp_1-delay-Q-1")
    run(tmp_path, [good, bad], progress=True)
    lines = sorted(capsys.readouterr().err.splitlines(), key=lambda line: line.endswith("failed"))
    assert len(lines) == 2
    assert re.fullmatch(r"pool: 0m0\ds [12]/2 decks done \(0 cached\), \d points(, 1 failed)?: "
                        r"dfxtp_1 delay Q 0", lines[0])
    assert re.fullmatch(r"pool: 0m0\ds [12]/2 decks done \(0 cached\), \d points, 1 failed: "
                        r"dfxtp_1 delay Q 1 failed", lines[1])

    same = case("rc", "plain-tt-full-dfrtp_4-energy-0")
    edited = Deck("rc", good.text.replace("R1 in out 1k", "R1 in out 2k"))
    run(tmp_path, [good, same, edited], progress=True)
    lines = capsys.readouterr().err.splitlines()
    assert re.fullmatch(r"pool: 0m0\ds 2/3 decks done \(2 cached\), 2 points: dfxtp_1, dfrtp_4 from the cache",
                        lines[0])
    assert lines[1].endswith(" 3/3 decks done (2 cached), 3 points: rc")


# Files read by a deck

def test_included_model_changes_key(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text(".model nch nmos level=1 vto=0.4\n")
    (tmp_path / "cell.spice").write_text('* cell\n.inc "model.spice"\n')
    deck = Deck("cell", f"* title\n.INCLUDE {tmp_path / 'cell.spice'}\n.end\n")

    before = cache_key(deck)
    assert model in referenced_files(deck)
    model.write_text(".model nch nmos level=1 vto=0.45\n")
    assert cache_key(deck) != before


def test_library_section_is_resolved(tmp_path):
    corner = tmp_path / "corners" / "tt.spice"
    corner.parent.mkdir()
    corner.write_text(".param skew=0\n")
    (tmp_path / "kit.lib").write_text(".lib tt\n.include corners/tt.spice\n.endl tt\n")
    deck = Deck("kit", f"* title\n.lib '{tmp_path / 'kit.lib'}' tt\n.end\n")

    before = cache_key(deck)
    assert referenced_files(deck) == [tmp_path / "kit.lib", corner]
    corner.write_text(".param skew=0.1\n")
    assert cache_key(deck) != before


def test_sky130_library_resolves():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = Deck("kit", f'* title\n.lib "{kit}" tt\n.end\n')
    files = referenced_files(deck)
    assert files[0] == kit and len(files) > 100


@pytest.mark.parametrize("nested", [False, True])
def test_missing_include_raises(tmp_path, nested):
    if nested:
        (tmp_path / "cell.spice").write_text(".include nosuch_model.spice\n")
        deck = Deck("cell", f"* title\n.include {tmp_path / 'cell.spice'}\n.end\n")
    else:
        deck = case("missing_include")
    with pytest.raises(FileNotFoundError, match="nosuch_model.spice"):
        run(tmp_path, [deck])


def test_input_file_is_hashed_and_written(tmp_path):
    text = "* title\n.include stimulus.spice\nR1 in 0 1k\n.control\nop\necho STELA END\n.endc\n.end\n"
    deck = Deck("stimulus", text, {"stimulus.spice": "V1 in 0 1\n"})
    edited = Deck("stimulus", text, {"stimulus.spice": "V1 in 0 2\n"})
    assert cache_key(deck) != cache_key(edited)
    assert run(tmp_path, [deck])["stimulus"].status == "ok"
    assert (tmp_path / "run" / "stimulus" / "stimulus.spice").exists()


# Failed runs

@pytest.mark.parametrize("name, reason", [
    ("syntax_error", "exited with 1"),
    ("no_end", "no STELA END"),
    ("bad_vector", "no such vector"),
    ("lost_level", "analysis aborted"),
])
def test_failed_run_is_not_cached(tmp_path, name, reason):
    for attempt in range(2):
        result = run(tmp_path, [case(name)])[name]
        assert result.status == "failed" and not result.cached
        assert reason in result.reason
        assert result.log_tail
    assert not list((tmp_path / "cache").glob("*.json"))


ABORT = ("doAnalyses: TRAN:  Timestep too small; time = 8.9625e-09, timestep = 1.25e-24: "
         "trouble with node \"vdat#branch\"\n\ntran simulation(s) aborted\n")


def test_aborted_transient_is_an_error():
    stderr = ABORT + "Error: measure  mlevel  find(AT) : out of interval\n"
    assert "Timestep too small" in judge("STELA END\n", stderr, 0)
    assert "aborted" in judge("STELA END\n", "tran simulation(s) aborted\n", 0)


def test_retried_transient_is_not_an_error():
    assert judge("STELA RETRY reached=8.9625e-09\nSTELA END\n", ABORT, 0) == ""
    assert "2 aborts and 1 retried or late" in judge("STELA RETRY reached=8.9625e-09\nSTELA END\n", ABORT * 2, 0)
    assert judge("STELA RETRY reached=8.9e-09\nSTELA LATE reached=9.3e-09\nSTELA END\n", ABORT * 2, 0) == ""
    assert "after its retry" in judge("STELA RETRY reached=8.9e-09\nSTELA ABORT reached=9e-09\nSTELA END\n",
                                      ABORT * 2, 0)


def test_measure_out_of_interval_is_not_an_error():
    stderr = "Error: measure  tx  when(WHEN) : out of interval\n"
    assert judge("STELA END\n", stderr, 0) == ""
    assert judge("STELA END\n", "Error: measure  tx  when(WHEN) : no such vector\n", 0)
    assert judge("STELA END\n", "ERROR: fatal error in ngspice\n", 0)


# Cache entries

@pytest.mark.parametrize("garbage", ["{not json", '{"deck": "rc", "status": "ok"}'])
def test_garbled_entry_is_reported_and_rerun(tmp_path, capsys, garbage):
    run(tmp_path, [case("rc")])
    entry = next((tmp_path / "cache").glob("*.json"))
    entry.write_text(garbage)

    result = run(tmp_path, [case("rc")])["rc"]
    assert str(entry) in capsys.readouterr().err
    assert result.status == "ok" and not result.cached
    assert json.loads(entry.read_text())["lines"] == result.lines


# Parallel runs

def test_two_jobs_use_own_folders(tmp_path):
    stale = tmp_path / "run" / "a" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")
    decks = [case("rc", "a"),
             Deck("b", case("rc").text.replace("R1 in out 1k", "R1 in out 2k"))]

    results = run(tmp_path, decks, jobs=2)
    assert list(results) == ["a", "b"]
    assert all(result.status == "ok" for result in results.values())
    assert results["a"].lines[0] != results["b"].lines[0]
    for deck in decks:
        assert (tmp_path / "run" / deck.name / "deck.sp").read_text() == deck.text
        assert (tmp_path / "run" / deck.name / "ngspice.out").exists()
    assert not stale.exists()


def test_duplicate_names_raise(tmp_path):
    with pytest.raises(ValueError, match="rc"):
        run(tmp_path, [case("rc"), case("rc")])


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice_version.cache_clear()
    try:
        with pytest.raises(RuntimeError, match="ngspice"):
            ngspice_version()
    finally:
        ngspice_version.cache_clear()


# A deck's second text, run when the first failed by an abort that no line accounts for

def with_second(name, second):
    first = case(name)
    return Deck("deck", first.text, again=case(second).text)


def test_unaccounted_abort_runs_the_second_text_and_caches_it(tmp_path):
    first = run(tmp_path, [with_second("end_abort", "rc")])
    result = first["deck"]
    assert result.status == "ok" and result.again and not result.cached
    assert result.lines[0].startswith("STELA POINT half=")
    assert retries(first) == 1

    entries = list((tmp_path / "cache").glob("*.json"))
    assert [entry.stem for entry in entries] == [cache_key(Deck("deck", case("rc").text), tmp_path / "run" / "deck")]

    again = run(tmp_path, [with_second("end_abort", "rc")])["deck"]
    assert again.cached and again.again and again.lines == result.lines


def test_second_text_that_fails_too_fails_the_deck(tmp_path):
    result = run(tmp_path, [with_second("end_abort", "end_abort")])["deck"]
    assert result.status == "failed" and result.again
    assert "run again as its second text" in result.reason
    assert not list((tmp_path / "cache").glob("*.json"))


def test_run_given_up_after_its_retry_is_not_run_again(tmp_path):
    result = run(tmp_path, [with_second("given_up", "rc")])["deck"]
    assert result.status == "failed" and not result.again
    assert "after its retry" in result.reason


def test_unaccounted_abort_without_second_text_fails(tmp_path):
    result = run(tmp_path, [case("end_abort")])["end_abort"]
    assert result.status == "failed" and not result.again
    assert "1 aborts and 0 retried or late" in result.reason


# Cost of a run

def test_cost_counts_every_transient_and_its_steps():
    lines = ["STELA TRAN steps=900", "STELA TRIAL point=0 phase=bracket n=0 offset_ps=1 level=0 ckq_ps=nan verdict=fail",
             "STELA RETRY reached=1e-9", "STELA TRAN steps=1200", "STELA END"]
    assert cost(lines) == {"transients": 2, "steps": 2100}


@pytest.mark.parametrize("lines", [
    ["STELA END"],
    ["STELA TRAN steps=900", "STELA TRAN steps=x"],
    ["STELA TRAN steps=0"],
    ["STELA TRAN"],
])
def test_cost_of_a_log_without_counts_or_with_garbled_ones_fails(lines):
    with pytest.raises(ValueError):
        cost(lines)


def test_garbled_core_seconds_in_an_entry_is_rerun(tmp_path, capsys):
    first = run(tmp_path, [case("rc")])["rc"]
    (entry_path,) = (tmp_path / "cache").glob("*.json")
    entry = json.loads(entry_path.read_text())
    entry["core_seconds"] = "fast"
    entry_path.write_text(json.dumps(entry))
    again = run(tmp_path, [case("rc")])["rc"]
    assert not again.cached and again.lines == first.lines
    assert "core_seconds is not a number" in capsys.readouterr().err

import os
from pathlib import Path

import pytest

from stela.measure import job as measure
from stela.measure import search
from stela.spice import netlist, pool

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def job_factory(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist.write_plain(CELL, out_dir=str(tmp_path / "plain" / "netlists"))

    def make(criterion):
        job = measure.Job(CELL, "plain", criterion=criterion, build=str(tmp_path))
        job.index["constraint"] = [0.01]
        job.index["data"] = [0.01]
        return job

    return make


def search_value(job, timing_type, edge, number, point=(0.01, 0.01)):
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == timing_type)
    state = arc[edge][number]
    decks = [job.search_deck(arc, edge, state, [point], job.name(timing_type, edge, f"state{number}", "0"))]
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


def test_vector_keeps_negative_values_apart():
    from stela.spice.deck import DeckError, vector
    assert vector([1e-11, -24.7188, 0, -3]) == "1e-11 (-24.7188) 0 (-3)"
    with pytest.raises(DeckError):
        vector([1.0, "2"])


def test_proof_deck_runs_negative_offsets(job_factory, tmp_path):
    # the plain netlist stands in for the reference here, because signoff's extraction
    # is made after the unit tests in CI
    from stela.verify import proof
    job = job_factory("pushout")
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "hold_rising")
    table = [[-0.03, -0.031], [-0.029, -0.032]]
    entry = {"timing_type": "hold_rising", "index_1": [0.01, 0.02], "index_2": [0.01, 0.02],
             "tables": {"rise_constraint": table}, "states": {"rise_constraint_states": [table, table]}}
    point = proof.Point(0.01, 0.01, -0.03, proof.INDEX)
    reference = tmp_path / "plain" / "netlists" / f"{CELL}.spice"
    (result,) = proof.run_table(job, reference, arc, "rise", entry, [point], proof.load_rules(), 2, "test")

    # each side state ran its reference and both trials at the negative offsets asked for
    assert point.offsets == [-28.0, -32.0]
    for state in result["states"]:
        assert "failure" not in state
        assert [trial["offset_ps"] for trial in state["trials"]] == [-28.0, -32.0]
    keep, _ = result["states"]
    assert all(trial["ckq_ps"] is None for trial in keep["trials"])
    assert isinstance(result["proof"]["proved"], bool)


def test_simulator_settings_must_be_complete(tmp_path):
    from stela.spice import deck
    spec = deck.SPEC.read_text()
    assert deck._settings(deck.SPEC) == deck.SETTINGS
    method = f'method = "{deck.SETTINGS["method"]}"\n'
    assert method in spec
    path = tmp_path / "spec.toml"
    path.write_text(spec.replace(method, ""))
    with pytest.raises(ValueError, match="simulator"):
        deck._settings(path)
    path.write_text(spec.replace(method, method + "seed = 1\n"))
    with pytest.raises(ValueError, match="simulator"):
        deck._settings(path)


def test_transient_that_stops_short_is_retried_then_fails(tmp_path):
    # a stop point makes both runs end at 2 ns, as an aborted transient would
    from stela.spice import deck
    template = deck._environment.from_string(
        "* RC low-pass whose transient stops short\n"
        '{% import "retry.j2" as retry -%}\n'
        "V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n"
        ".control\nset num_threads=1\nlet tstop = 5.0000004321n\nlet need = {{ need }}\nlet tmax = 10p\n{{ stop }}\n"
        '{{ retry.tran("trap", "need") }}\n'
        "echo STELA END\n.endc\n.end\n")
    short = pool.Deck("short", template.render(stop="stop when time > 2n", need="4n"))
    late = pool.Deck("late", template.render(stop="stop when time > 3n", need="2n"))
    full = pool.Deck("full", template.render(stop="", need="5n"))
    results = pool.run_decks([short, late, full], jobs=2, cache_dir=str(tmp_path / "cache"),
                             work_dir=str(tmp_path / "run"), progress=False)
    assert results["full"].status == "ok"
    assert not any(line.startswith(("STELA RETRY", "STELA ABORT", "STELA LATE")) for line in results["full"].lines)
    assert results["short"].status == "failed" and "after its retry" in results["short"].reason
    assert [line.split()[1] for line in results["short"].lines[:2]] == ["RETRY", "ABORT"]
    assert [line.split()[1] for line in results["late"].lines[:1]] == ["LATE"]


def test_second_text_changes_only_the_late_test():
    from stela.spice import deck
    values = dict(cell="sky130_fd_sc_hd__dfxtp_1", pin="D", timing_type="setup_rising", constraint="rise_constraint")
    template = deck._environment.from_string(
        '{% import "retry.j2" as retry with context -%}\n.control\n{{ retry.tran("trap", "need", "  ") }}\n.endc\n')
    first = template.render(**values)
    second = template.render(exact_stop=True, **values)
    changed = [(a, b) for a, b in zip(first.splitlines(), second.splitlines()) if a != b]
    assert len(first.splitlines()) == len(second.splitlines())
    assert changed == [("  if (reached >= need) & (reached < tstop * (1 - 1e-12))",
                        "  if (reached >= need) & (reached < tstop)")]


def test_second_text_reports_a_run_that_stops_a_hair_short(tmp_path):
    # a stop point 9e-22 s before the 5 ns stop stands for ngspice giving up on the last step
    from stela.spice import deck
    template = deck._environment.from_string(
        "* RC low-pass whose transient stops a hair short\n"
        '{% import "retry.j2" as retry with context -%}\n'
        "V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)\nR1 in out 1k\nC1 out 0 1p\n"
        ".control\nset num_threads=1\nlet tstop = 4.995n\nlet need = 4n\nlet tmax = 10p\n"
        "stop when time > 4.999999999999n\n"
        '{{ retry.tran("trap", "need") }}\n'
        "echo STELA END\n.endc\n.end\n")
    first = pool.Deck("first", template.render())
    second = pool.Deck("second", template.render(exact_stop=True))
    results = pool.run_decks([first, second], jobs=2, cache_dir=str(tmp_path / "cache"),
                             work_dir=str(tmp_path / "run"), progress=False)
    assert not any(line.startswith("STELA LATE") for line in results["first"].lines)
    assert [line.split()[1] for line in results["second"].lines[:1]] == ["LATE"]


def pwl_of(job, own_store):
    """The clock and data PWL of each run of a one-point deck at CLK 1.5 ns, D 1.5 ns, read back
    from the sources after the deck alters them."""
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "setup_rising")
    deck = job.search_deck(arc, "rise", arc["rise"][0], [(1.5, 1.5)], job.name("layout", str(own_store)),
                           listed=[[300.0]], own_store=own_store)
    lines = []
    for line in deck.text.splitlines():
        lines.append(line)
        for source in ("vclk", "vdat"):
            if line.strip().startswith(f"alter @{source}[pwl]"):
                lines += [f"  let pw = @{source}[pwl]", f"  echo STELA PWL source={source} values=$&pw"]
    deck = pool.Deck(deck.name, "\n".join(lines) + "\n")
    (result,) = pool.run_decks([deck], jobs=1, cache_dir=str(job.build / "cache"),
                               work_dir=str(job.build / "run"), progress=False).values()
    assert result.status == "ok", result.reason
    runs = []
    for line in result.lines:
        if line.startswith("STELA PWL"):
            source = line.split("source=")[1].split()[0]
            values = [float(word) for word in line.split("values=")[1].split()]
            if source == "vclk":
                runs.append({})
            runs[-1][source] = values
    return runs, result.lines


@pytest.mark.parametrize("own_store", [False, True])
def test_store_pulse_and_level_set_ramp_at_the_fastest_index_slew(job_factory, own_store):
    job = job_factory("pushout")
    runs, lines = pwl_of(job, own_store)
    fast, slow = 0.01e-9 / 0.6, 1.5e-9 / 0.6
    store = slow if own_store else fast
    # the relaxed run, its check and the one listed trial
    assert len(runs) == 3
    for run in runs:
        clock, data = run["vclk"], run["vdat"]
        times = clock[0::2]
        assert times[2] - times[1] == pytest.approx(store, rel=1e-3)   # store pulse rises
        assert times[4] - times[3] == pytest.approx(store, rel=1e-3)   # and falls
        assert times[6] - times[5] == pytest.approx(slow, rel=1e-3)    # measured clock edge
        edges = data[0::2]
        assert edges[2] - edges[1] == pytest.approx(store, rel=1e-3)   # level set before the edge
        assert edges[4] - edges[3] == pytest.approx(slow, rel=1e-3)    # measured data edge
    counted = pool.cost(lines)
    assert counted["transients"] == 3 and counted["steps"] > 100


def test_constraint_settings_must_be_complete(tmp_path):
    from stela.spice import deck
    assert deck._settings(deck.SPEC, "constraint") == deck.CONSTRAINT_SETTINGS
    spec = deck.SPEC.read_text()
    head, tail = spec.split("[simulator.constraint]")
    path = tmp_path / "spec.toml"
    path.write_text(head + "[simulator.constraint]" + tail.replace("tmax_ps", "tmax", 1))
    with pytest.raises(ValueError, match="simulator.constraint"):
        deck._settings(path, "constraint")
    path.write_text(head)
    with pytest.raises(ValueError, match="simulator.constraint"):
        deck._settings(path, "constraint")


def test_section_library_reads_the_kit_models_of_its_section(tmp_path):
    from stela.spice import deck
    path = deck.section_library("tt", tmp_path)
    text = path.read_text().splitlines()
    assert text[1] == ".lib tt" and text[-1] == ".endl tt"
    includes = [line.split('"')[1] for line in text if line.startswith(".include")]
    assert includes and all(Path(name).is_absolute() and Path(name).is_file() for name in includes)
    assert any(name.endswith("continuous/models_fet.spice") for name in includes)
    assert any(name.endswith("continuous/parameters_fet_tt.spice") for name in includes)
    # written once, and not again while the kit is unchanged
    stamp = path.stat().st_mtime_ns
    assert deck.section_library("tt", tmp_path) == path and path.stat().st_mtime_ns == stamp
    with pytest.raises(deck.DeckError, match="no section"):
        deck.section_library("nocorner", tmp_path)


def test_section_library_simulates_to_the_same_digits(job_factory):
    """One listed trial of dfxtp_1 with the kit's whole library and with its section alone."""
    job = job_factory("pushout")
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "setup_rising")
    section = job.search_deck(arc, "rise", arc["rise"][0], [(0.01, 0.01)], job.name("section"), listed=[[80.0]])
    kit = str(measure.decks.models_path())
    whole = pool.Deck(job.name("whole"), section.text.replace(job.common()["models"], kit))
    assert whole.text != section.text and f'.lib "{kit}" tt' in whole.text
    results = pool.run_decks([section, whole], jobs=2, cache_dir=str(job.build / "cache"),
                             work_dir=str(job.build / "run"), progress=False)
    assert results[section.name].status == results[whole.name].status == "ok"
    assert results[section.name].lines == results[whole.name].lines
    assert any(line.startswith("STELA TRIAL") for line in results[section.name].lines)


def test_row_chunks_keep_whole_rows_where_they_fit():
    from stela.spice import deck
    points = [(clock, data) for clock in range(5) for data in range(7)]
    chunks = deck.row_chunks(points, lambda point: point[0], limit=15)
    assert [len(chunk) for chunk in chunks] == [14, 14, 7]
    assert sum(chunks, []) == points
    # a row longer than the limit is cut, and no chunk passes it
    assert [len(chunk) for chunk in deck.row_chunks(points, lambda point: point[0], limit=5)] == [5, 2] * 5
    sized = deck.row_chunks(points, lambda point: point[0], size=lambda point: 3, limit=21)
    assert [len(chunk) for chunk in sized] == [7] * 5


def test_a_point_larger_than_a_deck_vector_fails():
    from stela.spice import deck
    with pytest.raises(deck.DeckError):
        deck.row_chunks([(0, 0)], lambda point: point[0], size=lambda point: 801)


def test_a_search_deck_refuses_more_points_than_a_vector_holds(job_factory):
    from stela.spice import deck
    job = job_factory("pushout")
    arc = next(a for a in job.description["constraint"] if a["timing_type"] == "setup_rising")
    points = [(0.01, 0.01)] * (deck.MAX_VECTOR + 1)
    with pytest.raises(measure.MeasureError, match="overfill"):
        job.search_deck(arc, "rise", arc["rise"][0], points, "many", starts=[50.0] * len(points))
    # the largest deck that fits renders
    fits = points[:deck.MAX_VECTOR - 1]
    assert job.search_deck(arc, "rise", arc["rise"][0], fits, "fits", starts=[50.0] * len(fits)).text


def test_ngspice_takes_a_vector_of_the_largest_size(tmp_path):
    from stela.spice import deck
    values = " ".join(f"{100.123 + k:.4f}" for k in range(deck.MAX_VECTOR))
    text = ("* one long vector\nv1 a 0 1\nr1 a 0 1\n.control\n"
            f"op\ncompose long values {values} 0\nlet size = length(long)\necho \"STELA SIZE n=$&size\"\n"
            "echo \"STELA END\"\n.endc\n.end\n")
    (result,) = pool.run_decks([pool.Deck("long", text)], jobs=1, cache_dir=str(tmp_path / "cache"),
                               work_dir=str(tmp_path / "run"), progress=False).values()
    assert result.status == "ok", result.reason
    assert f"STELA SIZE n={deck.MAX_VECTOR + 1}" in result.lines


@pytest.mark.parametrize("close_ps", [None, 0.1])
def test_steep_pushout_closes_within_its_ckq_bound(job_factory, close_ps):
    # plain dfxtp_1 setup rise at CLK 1.5 ns, D 0.01 ns: CK-to-Q grows by about 30 ps a ps of offset
    # near the written setup, so a bracket of 0.25 ps alone may leave it several ps short of the limit.
    # With the specification's 1 ps the 0.16 ps bracket happens to close within it; with 0.1 ps the
    # search must go on to the least bracket
    job = job_factory("pushout")
    job.index["constraint"] = [0.01, 1.5]
    if close_ps is not None:
        job.spec["search"]["close_ckq_ps"] = close_ps
    close = job.spec["search"]["close_ckq_ps"]
    outcome, lines = search_value(job, "setup_rising", "rise", 0, (1.5, 0.01))
    assert outcome.ok
    records = search.parse_lines(lines)
    reference = next(record for record in records if record.kind == "REF")["ckq_ps"]
    passing = next(record for record in records if record.kind == "TRIAL" and record["offset_ps"] == outcome.value)
    closed = next(record for record in records if record.kind == "POINT")
    limit = (1 + job.spec["criterion"]["pushout_fraction"]) * reference
    width = closed["pass_ps"] - closed["fail_ps"]
    assert passing["ckq_ps"] <= limit
    assert limit - passing["ckq_ps"] <= close or width <= job.limits.least_bracket_ps + 1e-6
    if close_ps is not None:
        assert width < job.limits.resolution_ps / 2

from pathlib import Path

import pytest

from stela.measure import search
from stela.spice import pool
from stela.verify import jitter

CASES = Path(__file__).parent / "cases" / "jitter"
FRACTION = 0.1


def lines(name):
    return (CASES / name).read_text().splitlines()


def test_smooth_sweep():
    result = jitter.analyse(lines("smooth.txt"), FRACTION)
    assert result["trials"] == 2 * jitter.HALF_STEPS + 1
    assert result["band_ps"] == 0
    assert -1.2 < result["slope"] < -0.8
    assert result["jitter_ps"] < 0.005


def test_glitch_is_seen():
    # this sweep, at a 5 ps step, carries a 0.09 ps step in CK-to-Q near 72.3 ps
    result = jitter.analyse(lines("glitch.txt"), FRACTION)
    assert result["residual_ps"] > 0.05
    assert result["jitter_ps"] == pytest.approx(result["residual_ps"] / -result["slope"])


def test_verdicts_are_judged_again_with_the_given_fraction():
    base = jitter.analyse(lines("smooth.txt"), FRACTION)
    wider = jitter.analyse(lines("smooth.txt"), FRACTION + 0.001)
    # a larger limit admits the passing end at a smaller offset
    assert wider["pushout_ps"] < base["pushout_ps"]


def test_mixed_verdicts_add_their_band():
    text = lines("smooth.txt")
    reference = next(line for line in text if line.startswith("STELA REF"))
    ckq = float(reference.split("ckq_ps=")[1].split()[0])
    limit = (1 + FRACTION) * ckq
    # a pass planted 0.5 ps below the least passing offset of the clean sweep
    clean = jitter.analyse(text, FRACTION)
    planted = round(clean["pushout_ps"] - 0.5, 3)
    changed = []
    for line in text:
        if f" offset_ps={planted} " in line or line.endswith(f"offset_ps={planted}"):
            words = [f"ckq_ps={limit - 0.01:.3f}" if word.startswith("ckq_ps=") else word for word in line.split()]
            line = " ".join(words)
        changed.append(line)
    assert changed != text
    result = jitter.analyse(changed, FRACTION)
    assert result["band_ps"] == pytest.approx(0.5, abs=0.051)
    assert result["jitter_ps"] > 0.5


def test_sweep_that_does_not_cross_raises():
    with pytest.raises(jitter.JitterError, match="does not cross"):
        jitter.analyse(lines("smooth.txt"), 1.0)


def test_sweep_below_capture_raises():
    text = [line.replace("ckq_ps=300.274", "ckq_ps=nan") for line in lines("smooth.txt")]
    with pytest.raises(jitter.JitterError, match="below capture"):
        jitter.analyse(text, FRACTION)


def test_sweep_without_reference_raises():
    text = [line for line in lines("smooth.txt") if not line.startswith("STELA REF")]
    with pytest.raises(jitter.JitterError, match="reference"):
        jitter.analyse(text, FRACTION)


def test_short_sweep_raises():
    text = [line for line in lines("smooth.txt") if "phase=listed n=" not in line or int(line.split(" n=")[1].split()[0]) < 5]
    with pytest.raises(jitter.JitterError, match="trials"):
        jitter.analyse(text, FRACTION)


def test_garbled_trial_raises():
    text = [line.replace("level=1.8", "level=") for line in lines("smooth.txt")]
    with pytest.raises(ValueError):
        jitter.analyse(text, FRACTION)


# logs of one setting at one pair (2 ps, reltol 1e-4, trap at CLK 0.01 ns, D 0.01 ns)

LIMITS = search.load_limits()


def ran(name):
    return pool.Result("ok", lines(name), 0, "")


def listed():
    centre, reason = jitter.centre_of(ran("search.txt"), LIMITS)
    assert reason is None
    return jitter.sweep_offsets(centre)


def test_search_centres_the_sweep_on_the_common_grid():
    offsets = listed()
    assert len(offsets) == 2 * jitter.HALF_STEPS + 1
    assert offsets[jitter.HALF_STEPS] == 73.45
    assert all(round(offset / jitter.STEP_PS, 6).is_integer() for offset in offsets)


def test_sweep_gives_offset_jitter_and_steps():
    text = lines("sweep.txt")
    row = jitter.sweep_row(ran("sweep.txt"), listed(), FRACTION)
    assert row["pushout_ps"] == 73.35
    assert row["jitter_ps"] < 0.005
    # every transient of the deck counts, the reference runs too
    assert row["steps"] == sum(int(line.split("steps=")[1]) for line in text if line.startswith("STELA TRAN"))
    assert sum(line.startswith("STELA TRAN") for line in text) == row["trials"] + 4


def drop_trial(text):
    trial = next(line for line in text if " n=7 " in line)
    return [line for line in text if line != trial]


SWEEP_DAMAGE = {
    "missing": lambda text: [],
    "no steps": lambda text: [line for line in text if not line.startswith("STELA TRAN")],
    "garbled steps": lambda text: [line.replace("steps=1783", "steps=17x3") for line in text],
    "empty steps": lambda text: [line.replace("steps=1783", "steps=") for line in text],
    "garbled trial": lambda text: [line.replace("verdict=fail", "verdict=fial") for line in text],
    "short": drop_trial,
    "no reference": lambda text: [line for line in text if not line.startswith("STELA REF")],
}


@pytest.mark.parametrize("damage", SWEEP_DAMAGE)
def test_missing_or_garbled_sweep_log_fails(damage):
    text = SWEEP_DAMAGE[damage](lines("sweep.txt"))
    assert text != lines("sweep.txt")
    with pytest.raises(ValueError):
        jitter.sweep_row(pool.Result("ok", text, 0, ""), listed(), FRACTION)


@pytest.mark.parametrize("damage", ["missing", "no steps", "garbled steps", "garbled trial"])
def test_missing_or_garbled_search_log_fails(damage):
    text = SWEEP_DAMAGE[damage](lines("search.txt"))
    assert text != lines("search.txt")
    with pytest.raises(ValueError):
        jitter.centre_of(pool.Result("ok", text, 0, ""), LIMITS)


def test_log_the_pool_did_not_return_fails():
    with pytest.raises(jitter.JitterError, match="no log"):
        jitter._result({}, pool.Deck("extracted-tt-full-dfxtp_1-jitter-sweep", ""))


def test_aborted_runs_are_rows_without_an_offset():
    aborted = pool.Result("failed", [], 1, "", reason="analysis aborted after its retry: STELA ABORT reached=1e-9")
    assert "aborted" in jitter.sweep_row(aborted, listed(), FRACTION)["failed"]
    assert jitter.centre_of(aborted, LIMITS)[0] is None


# choice of settings

GRID = jitter.settings_grid()[:2]
FINEST_PS = {pair: 73.35 + 20 * number for number, pair in enumerate(jitter.PAIRS)}
LAST = jitter.PAIRS[-1]


def results(*steps):
    """Rows of GRID with the given steps at each pair, each quiet and in place."""
    table = {(jitter.label(jitter.FINEST), pair): {"pushout_ps": FINEST_PS[pair], "jitter_ps": 0.001,
                                                   "steps": 200000, "retries": 0} for pair in jitter.PAIRS}
    for settings, count in zip(GRID, steps):
        for pair in jitter.PAIRS:
            table[(jitter.label(settings), pair)] = {"pushout_ps": FINEST_PS[pair] + 0.05, "jitter_ps": 0.002,
                                                     "steps": count, "retries": 0}
    return table


def chosen(table):
    return jitter.choose(jitter.assess(table, GRID), GRID)


def spoil(table, settings, bound, value):
    row = table[(jitter.label(settings), LAST)]
    if bound == "jitter":
        row["jitter_ps"] = value
    else:
        row["pushout_ps"] = FINEST_PS[LAST] + value


@pytest.mark.parametrize("bound, over, under", [
    ("jitter", jitter.LIMIT_PS + 1e-4, jitter.LIMIT_PS - 1e-4),
    ("offset", jitter.OFFSET_LIMIT_PS + 1e-3, jitter.OFFSET_LIMIT_PS - 1e-3),
    ("offset", -jitter.OFFSET_LIMIT_PS - 1e-3, -jitter.OFFSET_LIMIT_PS + 1e-3),
])
def test_row_just_over_a_bound_is_not_chosen(bound, over, under):
    table = results(1000, 2000)
    spoil(table, GRID[0], bound, over)
    assert chosen(table) == GRID[1]
    assert not jitter.assess(table, GRID)[jitter.label(GRID[0])]["eligible"]
    spoil(table, GRID[0], bound, under)
    assert chosen(table) == GRID[0]


@pytest.mark.parametrize("steps", [(1000, 2000), (2000, 1000)])
def test_fewest_steps_win(steps):
    cheaper = GRID[steps.index(min(steps))]
    assert chosen(results(*steps)) == cheaper


@pytest.mark.parametrize("bound, value", [("jitter", 0.06), ("offset", 0.15)])
@pytest.mark.parametrize("steps", [(1000, 2000), (2000, 1000)])
def test_cheapest_eligible_is_chosen_when_a_cheaper_fails_a_bound(bound, value, steps):
    table = results(*steps)
    cheaper, dearer = (GRID[0], GRID[1]) if steps[0] < steps[1] else (GRID[1], GRID[0])
    spoil(table, cheaper, bound, value)
    assert chosen(table) == dearer


def test_tie_goes_to_the_first_in_the_grid():
    assert chosen(results(1000, 1000)) == GRID[0]


def test_setting_with_a_retry_is_not_chosen():
    table = results(1000, 2000)
    table[(jitter.label(GRID[0]), LAST)]["retries"] = 1
    summary = jitter.assess(table, GRID)
    assert summary[jitter.label(GRID[0])]["why_not"] == "retried (1 of 4)"
    assert chosen(table) == GRID[1]


def test_setting_with_an_aborted_run_is_not_chosen():
    table = results(1000, 2000)
    table[(jitter.label(GRID[0]), LAST)] = {"failed": "sweep failed: analysis aborted", "retries": 0}
    assert jitter.assess(table, GRID)[jitter.label(GRID[0])]["steps"] is None
    assert chosen(table) == GRID[1]


def test_nothing_chosen_when_every_setting_misses():
    table = results(1000, 2000)
    spoil(table, GRID[0], "jitter", 0.05)
    spoil(table, GRID[1], "offset", 0.2)
    assert chosen(table) is None


def test_missing_row_fails():
    table = results(1000, 2000)
    del table[(jitter.label(GRID[1]), LAST)]
    with pytest.raises(jitter.JitterError, match="no result"):
        jitter.assess(table, GRID)


def test_finest_setting_without_an_offset_fails():
    table = results(1000, 2000)
    table[(jitter.label(jitter.FINEST), LAST)] = {"failed": "sweep failed: analysis aborted", "retries": 0}
    with pytest.raises(jitter.JitterError, match="finest"):
        jitter.assess(table, GRID)


@pytest.mark.parametrize("spoilt, code", [(False, 0), (True, 1)])
def test_study_exits_non_zero_when_nothing_qualifies(tmp_path, monkeypatch, spoilt, code):
    table = results(1000, 2000)
    if spoilt:
        spoil(table, GRID[0], "jitter", 0.07)
        spoil(table, GRID[1], "jitter", 0.07)
    monkeypatch.setattr(jitter, "study", lambda build, jobs: (GRID, jitter.PAIRS, table, FRACTION))
    out = tmp_path / "jitter.md"
    assert jitter.main(["--out", str(out)]) == code
    text = out.read_text()
    assert ("No setting qualifies" in text) == spoilt
    assert ("Chosen: a maximum step of 1 ps, reltol 1e-3 and the trap method" in text) != spoilt

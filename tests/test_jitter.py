from pathlib import Path

import pytest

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


# choice of settings

GRID = jitter.settings_grid()[:3]
CLEAN = {jitter.label(settings): (0, 7) for settings in GRID}


def results(values):
    table = {}
    for settings, (fast, slow) in zip(GRID, values):
        table[(jitter.label(settings), "fast")] = {"jitter_ps": fast}
        table[(jitter.label(settings), "slow")] = {"jitter_ps": slow}
    return table


def test_first_setting_at_half_the_limit_is_chosen():
    bound = jitter.CHOSEN_BELOW_PS
    assert jitter.choose(results([(bound + 1e-4, 0.001), (bound - 1e-4, 0.001), (0.0, 0.0)]), CLEAN, GRID) == GRID[1]
    assert jitter.choose(results([(0.001, bound), (0.0, 0.0), (0.0, 0.0)]), CLEAN, GRID) == GRID[0]


@pytest.mark.parametrize("pair", [(0.001, 0.03), (0.03, 0.001)])
def test_worse_pair_decides_in_either_order(pair):
    assert jitter.choose(results([pair, (0.002, 0.003), (0.0, 0.0)]), CLEAN, GRID) == GRID[1]


def test_nothing_chosen_when_every_setting_misses():
    assert jitter.choose(results([(0.03, 0.0), (0.0, 0.04), (0.06, 0.06)]), CLEAN, GRID) is None


def test_missing_result_raises():
    table = results([(0.03, 0.0), (0.0, 0.001), (0.0, 0.0)])
    del table[(jitter.label(GRID[1]), "slow")]
    with pytest.raises(KeyError):
        jitter.choose(table, CLEAN, GRID)


def test_setting_with_an_aborted_run_is_never_chosen():
    table = results([(0.0, 0.0), (0.001, 0.001), (0.0, 0.0)])
    table[(jitter.label(GRID[0]), "slow")] = {"aborted": "sweep: analysis aborted: Timestep too small"}
    assert jitter.choose(table, CLEAN, GRID) == GRID[1]


def test_setting_whose_delay_rows_abort_is_passed_over():
    table = results([(0.001, 0.001), (0.002, 0.002), (0.0, 0.0)])
    screened = {jitter.label(GRID[0]): (1, 7), jitter.label(GRID[1]): (0, 7)}
    assert jitter.choose(table, screened, GRID) == GRID[1]


def test_unscreened_quiet_setting_raises():
    table = results([(0.001, 0.001), (0.002, 0.002), (0.0, 0.0)])
    with pytest.raises(KeyError):
        jitter.choose(table, {}, GRID)


def test_setting_that_needed_a_retry_is_not_quiet():
    table = results([(0.0, 0.0), (0.001, 0.001), (0.0, 0.0)])
    table[(jitter.label(GRID[0]), "fast")]["retries"] = 1
    assert not jitter.quiet(table, GRID[0]) and jitter.quiet(table, GRID[1])
    assert jitter.choose(table, CLEAN, GRID) == GRID[1]

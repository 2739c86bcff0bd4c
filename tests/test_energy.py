import pytest

from stela import energy
from stela.energy import EnergyError

SETTINGS = {"lead_ns": 0.1, "base_ns": 0.5, "extension_ns": 0.5, "max_extensions": 4, "rail_fraction": 0.001,
            "settle_fj": 0.1, "tmax_ps": 5, "quiet": "greatest"}
VDD = 1.8
PINS = ("CLK", "D", "Q")
LEAKAGE = [{"when": f"{'' if c else '!'}CLK&{'' if d else '!'}D&{'' if q else '!'}Q", "value": 0.01 * (1 + c + 2 * d + 4 * q)}
           for c in (0, 1) for d in (0, 1) for q in (0, 1)]


def window_lines(planned, energy_of=None, settle_at=0):
    """WINDOW lines for every planned event: Q at its rail, the supply energy flat from end settle_at."""
    lines = []
    for run in planned:
        for event in run["events"]:
            state = run["states"][event["position"]]
            value = energy_of(run, event) if energy_of else 10.0 + event["number"] + run["number"]
            for k, end in enumerate(event["ends_ns"]):
                supply = value - (0.5 * (settle_at - k) if k < settle_at else 0.0)
                lines.append(f"STELA WINDOW run={run['number']} event={event['number']} end={k} end_ns={end} "
                             f"supply_fj={supply} q_v={state['q'] * VDD}")
    return lines + ["STELA END"]


def plan(loads=(0.0005, 0.162)):
    return energy.runs(0.01, list(loads), SETTINGS)


# Windows

@pytest.mark.parametrize("moved, settles", [(0.099, True), (0.101, False)])
def test_window_closes_only_below_the_settle_limit(moved, settles):
    ends = [1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
    supply = [10.0, 10.0 + moved, 10.0 + 2 * moved, 10.0 + 3 * moved, 10.0 + 4 * moved, 10.0 + 5 * moved]
    window = energy.close(ends, supply, [1.8] * 6, 1.8, VDD, 0.0, SETTINGS)
    assert (window is not None) == settles
    if settles:
        assert window.end == 0 and window.supply_fj == 10.0


@pytest.mark.parametrize("offset_v, end", [(0.00179, 0), (0.00181, 1)])
def test_window_waits_for_the_output_rail(offset_v, end):
    levels = [1.8 - offset_v, 1.8, 1.8, 1.8, 1.8, 1.8]
    window = energy.close([1, 2, 3, 4, 5, 6], [5.0] * 6, levels, 1.8, VDD, 0.0, SETTINGS)
    assert window.end == end


def test_leakage_over_a_step_is_taken_out_of_the_settle_test():
    # 100 nW over 0.5 ns is 0.05 fJ: a rise of 0.14 fJ is 0.09 fJ of switching
    window = energy.close([1, 1.5, 2, 2.5, 3, 3.5], [5.0, 5.14, 5.28, 5.42, 5.56, 5.7], [0.0] * 6, 0.0, VDD, 100.0,
                          SETTINGS)
    assert window.end == 0


def test_window_of_wrong_length_or_not_a_number_fails():
    with pytest.raises(EnergyError, match="window ends"):
        energy.close([1, 2, 3], [1, 1, 1], [0, 0, 0], 0, VDD, 0, SETTINGS)
    with pytest.raises(EnergyError, match="not a number"):
        energy.close([1, 2, 3, 4, 5, 6], [1, float("nan"), 1, 1, 1, 1], [0] * 6, 0, VDD, 0, SETTINGS)


# Quiet choice

@pytest.mark.parametrize("first, second", [(19.2, 17.9), (17.9, 19.2)])
def test_quiet_event_is_the_greatest_in_both_orders(first, second):
    name, value, spread = energy.choose({"clock_rise q0": first, "clock_rise q1": second}, "greatest")
    assert value == 19.2
    assert name == ("clock_rise q0" if first > second else "clock_rise q1")
    assert spread == pytest.approx(1.3)


def test_no_or_garbled_candidates_fail():
    with pytest.raises(EnergyError):
        energy.choose({}, "greatest")
    with pytest.raises(EnergyError):
        energy.choose({"a": 1.0, "b": float("nan")}, "greatest")


# Schedules

def test_schedules_label_their_states():
    states = dict(zip([label for _, _, label in energy.QUIET], energy.walk(energy.QUIET)))
    assert {key: states["clock_fall q0"][key] for key in ("clk", "dat", "q", "master")} == \
        {"clk": 0, "dat": 0, "q": 0, "master": 0}
    assert {key: states["opening_rise q0"][key] for key in ("clk", "dat", "q", "master")} == \
        {"clk": 0, "dat": 1, "q": 0, "master": 1}
    assert states["clock_rise q1"]["q"] == 1
    toggles = dict(zip([label for _, _, label in energy.TOGGLE], energy.walk(energy.TOGGLE)))
    assert toggles["output_rise"]["toggled"] == 1 and toggles["output_fall"]["toggled"] == 0


WARM = (("clk", 1, None), ("clk", 0, None), ("clk", 1, None))


@pytest.mark.parametrize("schedule", [
    WARM + (("clk", 0, None), ("clk", 1, "clock_rise q1")),                   # Q is 0
    WARM + (("dat", 1, "data_rise clk0 q0"),),                                # CLK is high
    WARM + (("clk", 0, None), ("dat", 1, None), ("clk", 1, "clock_rise q0")),  # Q rises
    (("clk", 1, None), ("clk", 0, "clock_fall q0")),                          # less than a cycle after the store
    WARM + (("clk", 1, None),),                                               # no edge
    WARM + (("clk", 0, "opening_rise q0"),),                                  # the master stays at 0
    WARM + (("dat", 1, None), ("clk", 0, "clock_fall q0")),                   # the master flips
    WARM + (("dat", 1, None), ("dat", 0, None), ("clk", 0, "clock_fall q0")),  # D moved in the half cycle
    WARM + (("clk", 0, None), ("dat", 1, None), ("clk", 1, None), ("clk", 0, "clock_fall q1")),  # Q toggled
    WARM + (("clk", 0, "closing_rise"),),                                     # Q did not toggle
])
def test_wrong_label_fails(schedule):
    with pytest.raises(EnergyError):
        energy.walk(schedule)


def test_no_other_input_moves_inside_a_window():
    for run in plan():
        edges = sorted(run["clk"][2::4] + run["dat"][2::4])
        for event in run["events"]:
            start, last = event["start_ns"] * 1e-9, event["ends_ns"][-1] * 1e-9
            inside = [t for t in edges if start <= t < last]
            assert len(inside) == 1
        assert run["stop_ns"] > max(e["ends_ns"][-1] for e in run["events"])


# A row from its lines

def test_row_subtracts_leakage_and_picks_the_settled_end():
    planned = plan()
    events = energy.row(window_lines(planned, settle_at=2), planned, VDD, LEAKAGE, PINS, SETTINGS)
    rise = events[1]["output_rise"]
    assert rise["extensions"] == 2
    # state after the rise: CLK high, D high, Q high, 0.08 nW over the window
    assert rise["energy_fj"] == pytest.approx(10.0 + 0 + 1 - 0.08 * rise["window_ns"] * 1e-3)


def test_window_that_does_not_settle_is_a_named_failure():
    planned = plan()
    with pytest.raises(EnergyError, match="did not settle within 4 extensions"):
        energy.row(window_lines(planned, settle_at=6), planned, VDD, LEAKAGE, PINS, SETTINGS)


@pytest.mark.parametrize("edit", ["drop", "garble", "shift", "noend"])
def test_missing_or_garbled_window_line_fails(edit):
    planned = plan()
    lines = window_lines(planned)
    if edit == "drop":
        lines = lines[:5] + lines[6:]
    elif edit == "garble":
        lines[5] = lines[5].replace("supply_fj=", "supply_fj ")
    elif edit == "shift":
        lines[5] = lines[5].replace(f"end_ns={planned[0]['events'][0]['ends_ns'][5]}", "end_ns=0.5")
    else:
        lines = lines[:-1]
    with pytest.raises((EnergyError, ValueError)):
        energy.row(lines, planned, VDD, LEAKAGE, PINS, SETTINGS)


def test_missing_leakage_state_fails():
    planned = plan()
    with pytest.raises(EnergyError, match="no leakage state"):
        energy.row(window_lines(planned), planned, VDD, LEAKAGE[:-1], PINS, SETTINGS)


# Tables

def test_output_energy_is_the_event_less_the_clock_edge_and_half_cv2():
    loads = [0.0005, 0.162]
    planned = plan(loads)
    figures = {"clock_rise q0": 19.0, "clock_rise q1": 18.0, "clock_fall q0": 24.0, "clock_fall q1": 24.5,
               "output_rise": 40.0, "closing_rise": 25.2, "output_fall": 41.0, "closing_fall": 23.9}

    def energy_of(run, event):
        return figures.get(event["label"], 5.0) + (100.0 if run["number"] == 2 and "output" in event["label"] else 0.0)

    zero = [{**entry, "value": 0.0} for entry in LEAKAGE]
    events = energy.row(window_lines(planned, energy_of), planned, VDD, zero, PINS, SETTINGS)
    tables = energy.tables([events], loads, VDD, "greatest")
    assert tables["clock"]["rise_power"] == [19.0] and tables["clock"]["fall_power"] == [24.5]
    # 40 + 25.2 - 19 - 24.5 - 0.5 fF * 1.8 V^2 / 2 = 20.89 fJ; at 162 fF the half is 262.44 fJ
    assert tables["output"]["rise_power"][0] == pytest.approx([20.89, 140.0 + 25.2 - 43.5 - 262.44])
    # the closing edge after Q fell drew less than the quiet fall: a negative share
    assert tables["output"]["fall_power"][0][0] == pytest.approx(41.0 + 23.9 - 43.5 - 0.81)
    assert tables["data"][0]["rise_power"] == [5.0]


def test_data_edge_in_the_high_phase_carries_the_master_flip_at_the_clock_fall():
    loads = [0.0005]
    planned = plan(loads)
    figures = {"clock_fall q0": 24.0, "clock_fall q1": 25.0, "data_rise clk1 q0": -0.3, "data_rise clk1 q1": -0.4,
               "opening_rise q0": 36.0, "data_fall clk1 q1": 5.6, "data_fall clk1 q0": 5.5, "opening_fall q1": 38.0}

    def energy_of(run, event):
        return figures.get(event["label"], 1.0)

    zero = [{**entry, "value": 0.0} for entry in LEAKAGE]
    events = energy.row(window_lines(planned, energy_of), planned, VDD, zero, PINS, SETTINGS)
    tables = energy.tables([events], loads, VDD, "greatest")
    assert tables["clock"]["fall_power"] == [25.0]
    # away from the stored level: the edge plus the opening edge beyond a quiet fall at that level
    assert tables["data"][1]["rise_power"] == [pytest.approx(-0.3 + 36.0 - 24.0)]
    assert tables["data"][1]["fall_power"] == [pytest.approx(5.6 + 38.0 - 25.0)]
    # an edge back to the stored level carries nothing more
    [entry] = [c for c in tables["candidates"][0] if c["event"] == "data_rise clk1"]
    assert entry["candidates"]["data_rise clk1 q1"] == pytest.approx(-0.4)


def test_combined_edge_is_set_against_the_shares_the_tables_add():
    loads = [0.0005]
    planned = plan(loads)
    figures = {"clock_fall q0": 24.0, "clock_fall q1": 25.0, "opening_fall q1": 38.0, "closing_rise": 26.0,
               "combined_fall q1": 38.5}
    zero = [{**entry, "value": 0.0} for entry in LEAKAGE]
    events = energy.row(window_lines(planned, lambda run, event: figures.get(event["label"], 1.0)), planned, VDD,
                        zero, PINS, SETTINGS)
    [combined] = [entry for entry in energy.tables([events], loads, VDD, "greatest")["candidates"][0]
                  if entry["event"] == "combined_fall"]
    # 25 (fall_power) + (26 - 25) closing + (38 - 25) opening
    assert combined == {"event": "combined_fall", "drawn_fj": 38.5, "tables_fj": pytest.approx(39.0)}


def test_missing_opening_or_quiet_fall_fails():
    with pytest.raises(EnergyError, match="no opening_rise q0"):
        energy._deferred("data_rise clk1 q0", {"clock_fall q0": {"energy_fj": 24.0}})
    with pytest.raises(EnergyError, match="no clock_fall q0"):
        energy._deferred("data_rise clk1 q0", {"opening_rise q0": {"energy_fj": 36.0}})


# Settings

@pytest.mark.parametrize("change", [{"quiet": "least"}, {"settle_fj": 0}, {"max_extensions": 4.5}, {"tmax_ps": None}])
def test_garbled_settings_fail(tmp_path, change):
    table = {**SETTINGS, **change}
    text = "[energy]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in table.items()
                                   if value is not None)
    (tmp_path / "spec.toml").write_text(text)
    with pytest.raises(EnergyError):
        energy.load_settings(tmp_path / "spec.toml")

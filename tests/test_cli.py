import pytest

from stela import cli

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

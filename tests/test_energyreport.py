import json

import pytest

from stela.report import energy as energyreport
from stela.report.energy import ReportError


def test_missing_file_or_record_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        energyreport.read(tmp_path / "nocell.json")
    (tmp_path / "cell.json").write_text(json.dumps({"energy": {}, "leakage": []}))
    with pytest.raises(ReportError, match="internal_power"):
        energyreport.read(tmp_path / "cell.json")


def test_leakage_state_missing_in_one_variant_fails():
    measurements = {"extracted": {"leakage": [{"when": "CLK&!D&Q", "value": 0.0101}]},
                    "plain": {"leakage": [{"when": "CLK&D&Q", "value": 0.02}]}}
    with pytest.raises(ReportError, match="CLK&!D&Q"):
        energyreport.leakage_section(measurements)


@pytest.mark.parametrize("five, twenty", [(0.02, -0.34), (-0.02, 0.34)])
def test_step_study_gives_the_worst_difference_either_side(five, twenty):
    base = {(0, "clock_rise q0"): 19.0, (1, "output_rise"): 39.0}
    figures = {1: base, 5: {(0, "clock_rise q0"): 19.0 + five, (1, "output_rise"): 39.0},
               20: {(0, "clock_rise q0"): 19.0, (1, "output_rise"): 39.0 + twenty}}
    lines = energyreport.study_section(0.01, [0.0005, 0.162], figures)
    assert "- 5 ps against 1 ps: worst difference 0.020 fJ." in lines
    assert "- 20 ps against 1 ps: worst difference 0.340 fJ." in lines

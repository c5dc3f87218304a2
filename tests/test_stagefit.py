import math

import pytest

from meas import stagefit
from meas.wrdata import MeasurementError

CASES = "tests/cases"


def points(gains={-1: 1.98, 0: 2.0, 1: 2.02}, vdac=0.5, vos=3e-3):
    inputs = {-1: (-0.46, -0.32, -0.18), 0: (-0.07, 0.01, 0.07), 1: (0.18, 0.32, 0.46)}
    return [(vin, code, gains[code] * vin - code * vdac + vos)
            for code in inputs for vin in inputs[code]]


def test_lines_give_gain_dac_step_and_offset_for_each_decision():
    parameters = stagefit.stage_parameters(stagefit.fit_lines(points()))
    assert parameters["gain_m1"] == pytest.approx(1.98, abs=1e-9)
    assert parameters["gain_0"] == pytest.approx(2.0, abs=1e-9)
    assert parameters["gain_p1"] == pytest.approx(2.02, abs=1e-9)
    assert parameters["vdac_m1"] == pytest.approx(0.5, abs=1e-9)
    assert parameters["vdac_p1"] == pytest.approx(0.5, abs=1e-9)
    assert parameters["vdac_0"] == 0.0
    for decision in ("m1", "0", "p1"):
        assert parameters[f"vos_{decision}"] == pytest.approx(3e-3, abs=1e-12)


def test_unequal_dac_steps_keep_their_decisions():
    data = [(vin, code, residue + (2e-3 if code == 1 else 0.0)) for vin, code, residue in points()]
    parameters = stagefit.stage_parameters(stagefit.fit_lines(data))
    # a larger intercept at D = +1 is a smaller step
    assert parameters["vdac_p1"] == pytest.approx(0.498, abs=1e-9)
    assert parameters["vdac_m1"] == pytest.approx(0.5, abs=1e-9)


def test_decision_with_too_few_inputs_fails():
    data = [point for point in points() if not (point[1] == 0 and point[0] > 0.05)]
    with pytest.raises(MeasurementError, match="decision \\+0"):
        stagefit.fit_lines(data)
    with pytest.raises(MeasurementError):
        stagefit.fit_lines([])


def test_point_off_its_line_fails():
    data = points()
    vin, code, residue = data[4]
    data[4] = (vin, code, residue + 0.02)
    with pytest.raises(MeasurementError, match="off its line"):
        stagefit.fit_lines(data)


def test_summing_node_counts_units_and_other_capacitors():
    with open(f"{CASES}/model_mdac.spice") as handle:
        units, feedback, size, parasitic = stagefit.summing_node(handle.read())
    assert (units, feedback) == (8, 4)
    assert size == pytest.approx((5.72e-6, 5.72e-6))
    assert parasitic == pytest.approx(15e-15, rel=1e-9)


def test_three_unit_cf_is_seen():
    with open(f"{CASES}/model_mdac_three_cf.spice") as handle:
        units, feedback, _, _ = stagefit.summing_node(handle.read())
    assert (units, feedback) == (8, 3)


@pytest.mark.parametrize("name", ["mixed_units", "stray_unit", "unended"])
def test_bad_netlists_fail(name):
    with open(f"{CASES}/model_mdac_{name}.spice") as handle:
        with pytest.raises(MeasurementError):
            stagefit.summing_node(handle.read())


def test_spice_numbers():
    assert stagefit.spice_number("5.72u") == pytest.approx(5.72e-6)
    assert stagefit.spice_number("10f") == pytest.approx(1e-14)
    assert stagefit.spice_number("2e-15") == pytest.approx(2e-15)
    assert stagefit.spice_number("1.5Meg") == pytest.approx(1.5e6)
    assert stagefit.spice_number("3m") == pytest.approx(3e-3)
    for text in ("abc", "1.2.3", "5x"):
        with pytest.raises(MeasurementError):
            stagefit.spice_number(text)


def test_parameter_file_refuses_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "parameters.txt"
    stagefit.write_parameters(path, {"vref": 0.5, "gain_1_0": 2.0}, "case")
    assert path.read_text() == "# case\nvref 0.5\ngain_1_0 2\n"
    with pytest.raises(MeasurementError):
        stagefit.write_parameters(path, {"vref": math.nan}, "case")

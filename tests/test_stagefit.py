import math

import numpy as np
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


PERIOD = 25e-9
GAINS = {-1: 1.97, 0: 2.01, 1: 2.03}
STEPS = {-1: 0.49, 1: 0.505}
OFFSET = 3e-3
INPUTS = [0.46, -0.18, 0.07, -0.46, 0.32, 0.01, -0.32, 0.18, -0.07]


def block_run(inputs, settle=2, common=0.54):
    """Columns of a block run: zero for `settle` cycles, then one marked cycle for each input.

    The stage samples as its phase falls at 12.5 ns of a cycle and the next stage as its own
    falls at 24.7 ns, where the residue is that of GAINS, STEPS and OFFSET. The common mode
    alternates 2 mV either side of `common`, and the reference is 0.5 V.
    """
    cycles = [0.0] * settle + list(inputs)
    time = np.arange(0, len(cycles) * PERIOD + 1e-9, 0.05e-9)
    phase = np.mod(time, PERIOD)
    cycle = np.minimum((time // PERIOD).astype(int), len(cycles) - 1)
    vin = np.array(cycles)[cycle]
    code = np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))
    vres = np.array([GAINS[d] * v - d * STEPS.get(d, 0.0) + OFFSET for v, d in zip(vin, code)])
    columns = [
        vin,
        np.where(phase > 13e-9, vres, 0.0),
        np.full(time.size, 0.5),
        np.where(code == 1, 1.2, 0.0),
        np.where(code >= 0, 1.2, 0.0),
        np.interp(phase, [0, 0.4e-9, 12.2e-9, 12.6e-9, PERIOD], [0, 1.2, 1.2, 0, 0]),
        np.interp(phase, [0, 12.6e-9, 13e-9, 24.6e-9, PERIOD], [0, 0, 1.2, 1.2, 0]),
        (cycle >= settle).astype(float),
        common + np.where(cycle % 2 == 0, 2e-3, -2e-3),
    ]
    return np.column_stack([value for wave in columns for value in (time, wave)])


def test_block_run_gives_each_decision_its_line(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, block_run(INPUTS), fmt="%.9g")
    points, fits, reference, common = stagefit.residue_lines(str(path))
    assert [code for _, code, _ in points] == [1, -1, 0, -1, 1, 0, -1, 1, 0]
    parameters = stagefit.stage_parameters(fits)
    for decision, name in stagefit.DECISIONS.items():
        assert parameters[f"gain_{name}"] == pytest.approx(GAINS[decision], abs=1e-6)
        assert parameters[f"vos_{name}"] == pytest.approx(OFFSET, abs=1e-7)
    assert parameters["vdac_m1"] == pytest.approx(0.49, abs=1e-6)
    assert parameters["vdac_p1"] == pytest.approx(0.505, abs=1e-6)
    assert reference == pytest.approx(0.5, abs=1e-9)
    # nine ends, five on even cycles: 0.54 + 2 mV * (5 - 4) / 9
    assert common == pytest.approx(0.54 + 2e-3 / 9, abs=1e-7)


def test_block_run_that_ends_early_fails(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, block_run(INPUTS[:8]), fmt="%.9g")
    with pytest.raises(MeasurementError, match="8 measured samples"):
        stagefit.residue_lines(str(path))


def test_missing_or_garbled_block_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        stagefit.residue_lines(str(tmp_path / "absent.txt"))
    with pytest.raises(MeasurementError, match="columns"):
        stagefit.residue_lines(f"{CASES}/stagefit_run_garbled.txt")

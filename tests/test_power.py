import numpy as np
import pytest

from meas import power
from meas.wrdata import MeasurementError


def test_average_of_square_wave_over_whole_periods():
    time = np.array([0, 1, 1, 2, 2, 3, 3, 4.0])
    current = np.array([-2, -2, 0, 0, -2, -2, 0, 0.0])
    assert power.average(time, current, 0, 4) == pytest.approx(-1.0)
    assert power.average(time, current, 0, 0.5) == pytest.approx(-2.0)
    assert power.average(time, current, 0.5, 2.5) == pytest.approx(-1.0)


def test_power_sign_and_sum():
    time = np.array([0, 10.0])
    supply = np.full(2, -1e-3)
    sink = np.full(2, 2e-4)
    watts = power.drawn(time, [(1.2, supply), (0.35, sink)], 0, 10)
    assert watts == pytest.approx(1.2e-3 - 0.35 * 2e-4)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError):
        power.average(np.array([0, 1.0]), np.zeros(2), 0.5, 2)

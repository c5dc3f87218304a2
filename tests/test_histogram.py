import numpy as np
import pytest

from meas import histogram
from meas.wrdata import MeasurementError

CASES = "tests/cases"


def sine_codes(transitions, amplitude=1.03, count=65536, cycles=4099):
    """Codes of a coherently sampled sine through a quantizer with the given transition levels."""
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return np.searchsorted(transitions, amplitude * np.sin(phase), side="right")


def uniform(bits=8):
    # full scale -1 to 1, transitions k = 1 .. 2^bits - 1
    return -1 + 2 * np.arange(1, 2 ** bits) / 2 ** bits


def moved(changes):
    """Uniform transitions with some codes widened (+) or narrowed (-) by the given LSB."""
    lsb = 2 / 256
    levels = uniform()
    for code, change in changes.items():
        levels[code:] += change * lsb
    return levels


def test_ideal_quantizer_has_flat_dnl_and_every_code():
    hits = histogram.counts(sine_codes(uniform()))
    assert np.max(np.abs(histogram.dnl(hits))) < 0.02
    assert histogram.missing_codes(hits) == 0


def test_wide_code_reads_positive_and_narrow_negative():
    dnl = histogram.dnl(histogram.counts(sine_codes(moved({60: 0.5, 180: -0.25}))))
    # dnl[k - 1] belongs to code k
    assert dnl[59] == pytest.approx(0.5, abs=0.03)
    assert dnl[179] == pytest.approx(-0.25, abs=0.03)
    assert np.max(np.abs(np.delete(dnl, [59, 179]))) < 0.03


def test_peak_keeps_sign_in_both_orders():
    first = histogram.dnl(histogram.counts(sine_codes(moved({60: 0.6, 180: -0.3}))))
    value, index = histogram.peak(first)
    assert value == pytest.approx(0.6, abs=0.03) and index == 59
    second = histogram.dnl(histogram.counts(sine_codes(moved({60: -0.3, 180: 0.6}))))
    value, index = histogram.peak(second)
    assert value == pytest.approx(0.6, abs=0.03) and index == 179
    assert histogram.peak([0.1, -0.5, 0.3]) == (-0.5, 1)
    assert histogram.peak([-0.1, 0.5, -0.3]) == (0.5, 1)


def test_missing_code_is_counted_and_reads_minus_one():
    levels = uniform()
    levels[100] = levels[99]
    hits = histogram.counts(sine_codes(levels))
    assert histogram.missing_codes(hits) == 1
    assert histogram.dnl(hits)[99] == pytest.approx(-1.0, abs=1e-9)


def test_sine_inside_full_scale_fails():
    with pytest.raises(MeasurementError, match="overranged"):
        histogram.dnl(histogram.counts(sine_codes(uniform(), amplitude=0.97)))


def test_codes_outside_the_range_fail():
    with pytest.raises(MeasurementError):
        histogram.counts([0, 12, 256])
    with pytest.raises(MeasurementError):
        histogram.counts([])
    with pytest.raises(MeasurementError):
        histogram.counts([0.5, 3.0])


def test_code_file_reads_and_bad_files_fail():
    assert list(histogram.read_codes(f"{CASES}/model_codes.txt")) == [12, 200, 7]
    for name in ("garbled", "out_of_range", "negative", "empty", "absent"):
        with pytest.raises(MeasurementError):
            histogram.read_codes(f"{CASES}/model_codes_{name}.txt")

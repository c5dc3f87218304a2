import numpy as np
import pytest

from meas import spectrum
from meas.wrdata import MeasurementError


def quantized_sine(bits, cycles, count, amplitude_fs=0.5 * 10 ** (-1 / 20), phase=0.3):
    n = np.arange(count)
    levels = 2 ** bits
    x = amplitude_fs * np.sin(2 * np.pi * cycles * n / count + phase)
    return np.clip(np.floor((x + 0.5) * levels), 0, levels - 1)


def test_ideal_8bit_quantizer_near_theory():
    # 4096 samples average the quantization noise; 6.02N + 1.76 - 1 dB at -1 dBFS
    codes = quantized_sine(8, 127, 4096)
    result = spectrum.analyse(codes, 127)
    assert result["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 1.0, abs=0.6)
    assert result["enob"] == pytest.approx(7.83, abs=0.1)


def test_known_distortion_sets_sfdr_and_sndr():
    n = np.arange(64)
    fundamental = 100 * np.sin(2 * np.pi * 7 * n / 64)
    third = 1 * np.sin(2 * np.pi * 21 * n / 64)
    result = spectrum.analyse(128 + fundamental + third, 7)
    assert result["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert result["amplitude_lsb"] == pytest.approx(100.0, rel=1e-6)


def test_halved_noise_raises_sndr_by_6db():
    n = np.arange(64)
    sine = 100 * np.sin(2 * np.pi * 7 * n / 64)
    noise = np.random.default_rng(1).normal(size=64)
    first = spectrum.analyse(sine + noise, 7)["sndr_db"]
    second = spectrum.analyse(sine + noise / 2, 7)["sndr_db"]
    assert second - first == pytest.approx(6.02, abs=0.05)


def test_wrong_bin_is_not_the_signal():
    n = np.arange(64)
    codes = 128 + 100 * np.sin(2 * np.pi * 7 * n / 64)
    assert spectrum.analyse(codes, 9)["sndr_db"] < -100


def test_non_coherent_record_fails():
    with pytest.raises(MeasurementError):
        spectrum.analyse(np.arange(64.0), 8)
    with pytest.raises(MeasurementError):
        spectrum.analyse(np.arange(4.0), 1)


def test_sampling_reads_mid_period():
    period = 25e-9
    # output updates at each rising edge, with 0.1 ns transitions
    time, code = [], []
    for k in range(12):
        time += [k * period + 0.1e-9, (k + 1) * period]
        code += [k, k]
    codes = spectrum.sample_codes(np.array(time), np.array(code, float), 2 * period, period, 8)
    assert list(codes) == list(range(2, 10))


def test_sampling_past_the_record_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasurementError):
        spectrum.sample_codes(time, np.zeros(11), 0, 25e-9, 8)


def test_sampling_in_a_transition_fails():
    time = np.array([0, 10e-9, 15e-9, 100e-9])
    code = np.array([0, 0, 1, 1.0])
    with pytest.raises(MeasurementError):
        spectrum.sample_codes(time, code, 0, 25e-9, 1)

"""SNDR, SFDR and ENOB of a coherently sampled sine."""

import numpy as np

from .wrdata import MeasurementError


def sample_codes(time, code, start, period, count):
    """Codes read once per clock period, half a period after each output update."""
    instants = start + (np.arange(count) + 0.5) * period
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")
    codes = np.interp(instants, time, code)
    if np.any(np.abs(codes - np.round(codes)) > 0.05):
        raise MeasurementError("a sampled code is not an integer: the output was caught in a transition")
    return np.round(codes)


def analyse(codes, cycles):
    """Figures of a coherent record of `cycles` input cycles, with no window."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or not 0 < cycles < count // 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not a coherent record")
    if np.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles and {count} samples share a factor, so codes repeat")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    signal = spectrum[cycles]
    others = np.delete(spectrum[1:], cycles - 1)
    noise = others.sum()
    if signal <= 0:
        raise MeasurementError("no signal in the record")
    sndr = 10 * np.log10(signal / noise) if noise > 0 else float("inf")
    spur = others.max()
    sfdr = 10 * np.log10(signal / spur) if spur > 0 else float("inf")
    amplitude = 2 * np.sqrt(signal) / count
    return {
        "sndr_db": sndr,
        "sfdr_db": sfdr,
        "enob": (sndr - 1.76) / 6.02,
        "amplitude_lsb": amplitude,
    }

"""Phase margins, OTA gain and unity-gain frequency from the loop bench's AC files."""

import argparse
import os
import sys

import numpy as np

from meas.wrdata import MeasurementError


def read_complex(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise MeasurementError(f"{path}: expected rows of frequency, real and imaginary part")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def unwrapped_phase(response):
    """Phase in degrees, unwrapped from the lowest frequency.

    A loop whose low-frequency gain is negative (positive feedback) starts at -180 degrees,
    so that its margin comes out negative.
    """
    phase = np.degrees(np.unwrap(np.angle(response)))
    if phase[0] > 90:
        phase -= 360
    return phase


def unity_crossings(frequency, response):
    """Frequencies where the magnitude falls through 1, interpolated on log scales."""
    level = np.log10(np.abs(response))
    index = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if index.size == 0:
        raise MeasurementError("the magnitude never falls through 1")
    logf = np.log10(frequency)
    share = level[index] / (level[index] - level[index + 1])
    return index, share, 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))


def phase_margin(frequency, response):
    """Worst margin in degrees over all falling unity crossings."""
    phase = unwrapped_phase(response)
    index, share, _ = unity_crossings(frequency, response)
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(np.min(180 + crossing_phase))


def unity_gain_frequency(frequency, response):
    return float(unity_crossings(frequency, response)[2][0])


def low_frequency_gain_db(response):
    return float(20 * np.log10(np.abs(response[0])))


def feedback_factor(frequency, response, at=10e6):
    """Magnitude of the summing-node share of the fed-back voltage, at a frequency where the
    capacitors set it and the switches do not."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep does not reach {at:.3g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), np.abs(response)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--prefix", default="loop")
    parser.add_argument("--positions", nargs="+", default=["first", "last"])
    args = parser.parse_args(argv)

    # the deck found its operating point outside the checks, printed 0 for every figure and
    # ran no ac sweep, so its failing figures stand
    outside = os.path.join(args.dir, f"{args.prefix}_outside_checks.txt")
    if os.path.exists(outside):
        print(f"{outside}: operating point outside the deck's checks, no margins taken")
        return 0

    try:
        margins, common, gains, ugfs, betas = [], [], [], [], []
        for position in args.positions:
            def path(kind):
                return os.path.join(args.dir, f"{args.prefix}_{kind}_{position}.txt")

            margins.append(phase_margin(*read_complex(path("dm"))))
            common.append(phase_margin(*read_complex(path("cm"))))
            frequency, gain = read_complex(path("ota"))
            gains.append(low_frequency_gain_db(gain))
            ugfs.append(unity_gain_frequency(frequency, gain))
            betas.append(feedback_factor(*read_complex(path("beta"))))
            print(f"{position}: margin {margins[-1]:.1f} deg, common mode {common[-1]:.1f} deg, "
                  f"gain at zero residue {gains[-1]:.1f} dB, ugf {ugfs[-1] / 1e6:.0f} MHz, "
                  f"beta {betas[-1]:.3f}")
        print(f"pm_deg = {min(margins):.2f}")
        print(f"cm_pm_deg = {min(common):.2f}")
        print(f"ota_gain_zero_db = {min(gains):.2f}")
        print(f"ota_ugf_mhz = {min(ugfs) / 1e6:.1f}")
        print(f"beta = {min(betas):.3f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bias start-up settling time against a reference held in the wanted state."""

import argparse
import os
import sys

import numpy as np

from .wrdata import MeasurementError, read_columns

OUTPUTS = 6
VECTORS = 2 * OUTPUTS + 2
TOLERANCE = 0.05
LEG_FRACTION = 0.02


def split(data):
    """Time, output currents, reference currents and start-up leg current from the startup bench's wrdata file.

    The file holds the six output currents, the reference's six, then the supply currents of both copies.
    The start-up leg current is taken as the extra supply current of the device under test.
    """
    values = data[:, 1::2]
    if values.shape[1] != VECTORS:
        raise MeasurementError(f"expected {VECTORS} vectors, found {values.shape[1]}")
    outputs = np.abs(values[:, :OUTPUTS])
    references = np.abs(values[:, OUTPUTS:2 * OUTPUTS])
    leg = np.abs(values[:, -2]) - np.abs(values[:, -1])
    return data[:, 0], outputs, references, leg


def settle_time(time, outputs, references, leg, tolerance=TOLERANCE, leg_fraction=LEG_FRACTION):
    """Seconds from the first sample after which every output stays within tolerance of its reference.

    The reference of each output is its final value. A run that ends outside the band, or with the
    start-up leg above leg_fraction of the mean reference current, returns the run length.
    """
    time = np.asarray(time, dtype=float)
    outputs = np.asarray(outputs, dtype=float).reshape(len(time), -1)
    references = np.asarray(references, dtype=float).reshape(len(time), -1)
    target = references[-1]
    if outputs.shape != references.shape or len(time) < 2:
        raise MeasurementError("outputs and references do not match the time axis")
    if not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise MeasurementError("the reference is not in a conducting state")
    length = time[-1] - time[0]

    error = np.abs(outputs - target) / target - tolerance
    worst = error.max(axis=1)
    if worst[-1] > 0 or np.asarray(leg, dtype=float)[-1] > leg_fraction * target.mean():
        return length
    outside = np.flatnonzero(worst > 0)
    if outside.size == 0:
        return 0.0

    # crossing between the last sample outside the band and the next, per output
    last = outside[-1]
    crossings = []
    for before, after in zip(error[last], error[last + 1]):
        if before > 0:
            crossings.append(time[last] + (time[last + 1] - time[last]) * before / (before - after))
    return max(crossings) - time[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"))
    args = parser.parse_args(argv)
    try:
        time, outputs, references, leg = split(read_columns(args.file, 2 * VECTORS))
        seconds = settle_time(time, outputs, references, leg)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"final output currents {' '.join(f'{value * 1e6:.3f}' for value in outputs[-1])} uA")
    print(f"reference currents {' '.join(f'{value * 1e6:.3f}' for value in references[-1])} uA")
    print(f"leg_ua = {round(leg[-1] * 1e6, 4) + 0.0:.4f}")
    print(f"settle_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

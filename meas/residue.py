"""Residue error of a 1.5-bit stage, from the residue bench's wrdata file."""

import argparse
import os
import sys

import numpy as np

from meas.wrdata import MeasurementError, read_columns

VREF = 0.5
NAMES = ["vin", "vres", "vref", "hi", "lo", "sample", "next", "mark"]


def falling_edges(time, wave, threshold):
    """Times at which wave falls through threshold, linearly interpolated."""
    above = wave >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def decision(hi, lo):
    if hi:
        return 1
    if lo:
        return 0
    return -1


def residue_errors(data, sample_level=0.75):
    """Return (vin, D, residue, error) for every marked sample.

    data holds the columns of NAMES, each after its own time column. The input is taken
    where the stage's early sampling phase falls through sample_level of its high level, and
    the residue, the reference and the decision where the next stage's early phase falls
    through half of it.
    """
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    high = np.max(wave["sample"])
    if high <= 0:
        raise MeasurementError("the sampling phase never rises")
    logic = 0.5 * high
    samples = falling_edges(time, wave["sample"], sample_level * high)
    ends = falling_edges(time, wave["next"], logic)
    rows = []
    for start in samples:
        if np.interp(start, time, wave["mark"]) < 0.5:
            continue
        later = ends[ends > start]
        if later.size == 0:
            raise MeasurementError(f"no end of amplify after the sample at {start:.4g} s")
        end = later[0]
        vin = np.interp(start, time, wave["vin"])
        vres = np.interp(end, time, wave["vres"])
        vref = np.interp(end, time, wave["vref"])
        hi = np.interp(end, time, wave["hi"]) > logic
        lo = np.interp(end, time, wave["lo"]) > logic
        code = decision(hi, lo)
        rows.append((vin, code, vres, vres - (2 * vin - code * vref)))
    return rows


def worst_percent(rows):
    if not rows:
        raise MeasurementError("no measured sample")
    return max(abs(error) for *_, error in rows) / VREF * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue.txt"))
    parser.add_argument("--points", type=int, default=16, help="least number of measured samples")
    # the nmos top-plate switch opens about 0.45 V above its 0.35 V source, a quarter of the
    # way down the edge, before the comparators strobed by the complement kick the inputs
    parser.add_argument("--sample-level", type=float, default=0.75)
    args = parser.parse_args(argv)
    try:
        rows = residue_errors(read_columns(args.file, 2 * len(NAMES)), args.sample_level)
        if len(rows) < args.points:
            raise MeasurementError(f"{len(rows)} measured samples, {args.points} needed")
        for vin, code, vres, error in rows:
            print(f"vin {vin:+.5f} V  D {code:+d}  residue {vres:+.5f} V  error {error * 1e3:+.3f} mV")
        print(f"error_pct = {worst_percent(rows):.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Residue error of a 1.5-bit stage, from the residue bench's wrdata file."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from meas.wrdata import MeasurementError, read_columns

VREF = 0.5
NAMES = ["vin", "vres", "vref", "hi", "lo", "sample", "next", "mark"]

# Vref is read this long before stage 2's sampling instant, because stage 2's top-plate
# switches return their charge to refn (their vcmi) on that edge and kick it by about 1.7 mV.
QUIET = 0.5e-9

# settling is the residue's movement over this window before stage 2's sampling instant
WINDOW = 1e-9

# The next stage's plates and summing nodes, written by the bench beside the residue. The charge
# left on its array when it starts to sample is thrown onto stage 1's outputs: its 0.4 pF array
# into about 0.78 pF on each output (architecture, Amplify: slew, kick and headroom).
NEXT_NAMES = ["cfp", "cfn", "cap", "can", "cbp", "cbn", "sump", "sumn"]
KICK_SHARE = 0.4 / 0.78

# the leftover is read where the next stage's phase rises through this fraction of its high
# level, before its top-plate switches, which take the pin itself, start to conduct
KICK_LEVEL = 0.25

# inputs closer than this are one measured point
SAME_POINT = 2e-3

# a residue at least this large is an extreme one
EXTREME = 0.9 * VREF


@dataclass
class Sample:
    vin: float
    code: int
    vref: float
    vres: float
    settle: float
    measured: bool
    begin: float = float("nan")

    @property
    def ideal(self):
        return 2 * self.vin - self.code * self.vref

    @property
    def error(self):
        return self.vres - self.ideal


def falling_edges(time, wave, threshold):
    """Times at which wave falls through threshold, linearly interpolated."""
    above = wave >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def rising_edges(time, wave, threshold):
    """Times at which wave rises through threshold, linearly interpolated."""
    return falling_edges(time, -wave, -threshold)


def leftover(data):
    """The next stage's array charge over its capacitance, differential, from its wrdata columns.

    Cf is four units and each Cs half two, so the weights hold at every corner.
    """
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(NEXT_NAMES)}
    bottom = (2 * (wave["cfp"] - wave["cfn"]) + wave["cap"] - wave["can"] + wave["cbp"] - wave["cbn"]) / 4
    return data[:, 0], bottom - (wave["sump"] - wave["sumn"])


def kicks(samples, data):
    """The kick onto stage 1's outputs at the start of each measured sample's amplify phase."""
    time, charge = leftover(data)
    found = []
    for sample in samples:
        if not time[0] <= sample.begin <= time[-1]:
            raise MeasurementError(f"no next-stage level at {sample.begin:.4g} s")
        found.append(KICK_SHARE * abs(float(np.interp(sample.begin, time, charge))))
    return found


def decision(hi, lo):
    if hi:
        return 1
    if lo:
        return 0
    return -1


def residue_errors(data, sample_level=0.75):
    """Every sample of the run in order, measured or not.

    data holds the columns of NAMES, each after its own time column. A sampling instant is
    where an early phase falls through sample_level of its high level: the stage's own phase
    for the input, the next stage's for the residue and the decision.
    """
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    high = np.max(wave["sample"])
    if high <= 0:
        raise MeasurementError("the sampling phase never rises")
    level = sample_level * high
    starts = falling_edges(time, wave["sample"], level)
    ends = falling_edges(time, wave["next"], level)
    rises = rising_edges(time, wave["next"], KICK_LEVEL * high)
    at = lambda name, moment: float(np.interp(moment, time, wave[name]))
    samples = []
    for start in starts:
        measured = at("mark", start) > 0.5
        later = ends[ends > start]
        if later.size == 0:
            if measured:
                raise MeasurementError(f"no end of amplify after the sample at {start:.4g} s")
            continue
        end = later[0]
        if end - WINDOW < time[0] or end - QUIET < start:
            raise MeasurementError(f"amplify after the sample at {start:.4g} s is too short")
        code = decision(at("hi", end) > 0.5 * high, at("lo", end) > 0.5 * high)
        vres = at("vres", end)
        amplify = rises[(rises > start) & (rises < end)]
        if amplify.size == 0 and measured:
            raise MeasurementError(f"no start of amplify after the sample at {start:.4g} s")
        begin = amplify[0] if amplify.size else float("nan")
        samples.append(Sample(at("vin", start), code, at("vref", end - QUIET), vres,
                              vres - at("vres", end - WINDOW), measured, begin))
    return samples


def predecessor_kind(before, sample):
    """How the sample before a measured one prepares it, as words."""
    kinds = []
    if abs(before.ideal) >= EXTREME and np.sign(before.ideal) == -np.sign(sample.ideal):
        kinds.append("opposite extreme")
    if before.code == sample.code:
        kinds.append("same decision")
    return ", ".join(kinds) or "other"


def measured_pairs(samples):
    """(sample before, measured sample) for every measured sample."""
    pairs = []
    for index, sample in enumerate(samples):
        if not sample.measured:
            continue
        if index == 0:
            raise MeasurementError("the first measured sample has no sample before it")
        pairs.append((samples[index - 1], sample))
    if not pairs:
        raise MeasurementError("no measured sample")
    return pairs


def covered_points(pairs):
    """Number of points seen after both an opposite extreme and a same decision, and of all points."""
    points = []
    for before, sample in sorted(pairs, key=lambda pair: pair[1].vin):
        if points and sample.vin - points[-1][-1][1].vin < SAME_POINT:
            points[-1].append((before, sample))
        else:
            points.append([(before, sample)])
    covered = 0
    for point in points:
        kinds = [predecessor_kind(before, sample) for before, sample in point]
        opposite = {index for index, kind in enumerate(kinds) if "opposite extreme" in kind}
        same = {index for index, kind in enumerate(kinds) if "same decision" in kind}
        if opposite and same and len(opposite | same) > 1:
            covered += 1
    return covered, len(points)


def worst_percent(samples):
    return max(abs(sample.error) for sample in samples) / VREF * 100


def worst_settle_mv(samples):
    return max(abs(sample.settle) for sample in samples) * 1e3


def worst_kick_mv(found):
    if not found or not np.all(np.isfinite(found)):
        raise MeasurementError("a measured sample has no kick")
    return max(found) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "residue.txt"))
    parser.add_argument("--next-file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "next.txt"))
    parser.add_argument("--points", type=int, default=16,
                        help="least number of inputs seen after both an opposite extreme and a same decision")
    # the nmos top-plate switches of both stages open about 0.45 V above their 0.35 V source, a
    # quarter of the way down the edge, before the comparators strobed by the complement kick
    parser.add_argument("--sample-level", type=float, default=0.75)
    args = parser.parse_args(argv)
    try:
        pairs = measured_pairs(residue_errors(read_columns(args.file, 2 * len(NAMES)), args.sample_level))
        thrown = kicks([sample for _, sample in pairs], read_columns(args.next_file, 2 * len(NEXT_NAMES)))
        for (before, sample), kick in zip(pairs, thrown):
            print(f"vin {sample.vin:+.5f} V  D {sample.code:+d}  residue {sample.vres:+.5f} V  "
                  f"error {sample.error * 1e3:+.3f} mV  settle {sample.settle * 1e3:+.3f} mV  "
                  f"kick {kick * 1e3:.3f} mV  "
                  f"after vin {before.vin:+.5f} V  D {before.code:+d}  residue {before.vres:+.5f} V  "
                  f"{predecessor_kind(before, sample)}")
        covered, total = covered_points(pairs)
        print(f"points seen after an opposite extreme and after a same decision: {covered} of {total}")
        if covered < args.points:
            raise MeasurementError(f"{covered} points seen after both kinds of sample, {args.points} needed")
        measured = [sample for _, sample in pairs]
        print(f"error_pct = {worst_percent(measured):.4f}")
        print(f"settle_mv = {worst_settle_mv(measured):.4f}")
        print(f"kick_mv = {worst_kick_mv(thrown):.4f}")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

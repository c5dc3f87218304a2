"""Post script of the whole-converter benches: spectrum and power from the run's files."""

import argparse
import os
import sys

from . import power, spectrum
from .wrdata import MeasurementError, read_columns


def figures(folder, clock, samples, cycles, settle, vdd, refp, refn):
    period = 1.0 / clock
    start = settle * period
    stop = start + samples * period

    dout = read_columns(os.path.join(folder, "dout.txt"), 2)
    codes = spectrum.sample_codes(dout[:, 0], dout[:, 1], start, period, samples)
    result = spectrum.analyse(codes, cycles)

    supply = read_columns(os.path.join(folder, "supply.txt"), 6)
    time = supply[:, 0]
    sources = [(vdd, supply[:, 1]), (refp, supply[:, 3]), (refn, supply[:, 5])]
    result["power_mw"] = 1e3 * power.drawn(time, sources, start, stop)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--settle", type=int, required=True, help="clock cycles before the record")
    parser.add_argument("--refp", type=float, default=0.85)
    parser.add_argument("--refn", type=float, default=0.35)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        result = figures(args.folder, args.clock, args.samples, args.cycles, args.settle, vdd, args.refp, args.refn)
    except MeasurementError as error:
        print(f"adc post: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "enob", "power_mw"):
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

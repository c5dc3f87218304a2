"""Spectrum plot of a whole-converter run: python3 -m meas.plot RUN_FOLDER OUT.png [clock samples cycles settle]."""

import os
import sys

import numpy as np

from . import spectrum
from .wrdata import read_columns


def main(argv):
    folder, out = argv[0], argv[1]
    clock, samples, cycles, settle = (float(argv[2]), int(argv[3]), int(argv[4]), int(argv[5])) if len(argv) > 5 \
        else (40e6, 64, 7, 10)
    dout = read_columns(os.path.join(folder, "dout.txt"), 2)
    codes = spectrum.sample_codes(dout[:, 0], dout[:, 1], settle / clock, 1 / clock, samples)
    result = spectrum.analyse(codes, cycles)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-12))
    frequency = np.arange(len(power)) * clock / samples / 1e6
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.stem(frequency[1:], power_db[1:], bottom=-90, basefmt=" ")
    axis.set_ylim(-90, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"SNDR {result['sndr_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB, {samples} samples")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])

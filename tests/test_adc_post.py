import numpy as np
import pytest

from meas import adc
from meas.wrdata import MeasurementError

PERIOD = 25e-9


def write_run(folder, codes, settle, current=-2e-3):
    count = settle + len(codes) + 1
    lines = []
    for k in range(count):
        value = codes[min(k - settle, len(codes) - 1)] if k >= settle else 0
        for t in (k * PERIOD + 0.1e-9, (k + 1) * PERIOD):
            lines.append(f"{t:.6e} {value:.6e}")
    (folder / "dout.txt").write_text("\n".join(lines) + "\n")
    time = np.linspace(0, count * PERIOD, 200)
    rows = [f"{t:.6e} {current:.6e} {t:.6e} {-1e-5:.6e} {t:.6e} {1e-5:.6e}" for t in time]
    (folder / "supply.txt").write_text("\n".join(rows) + "\n")


def test_figures_from_files(tmp_path):
    n = np.arange(64)
    codes = np.round(127.5 + 100 * np.sin(2 * np.pi * 7 * n / 64 + 0.2))
    write_run(tmp_path, codes, settle=10)
    result = adc.figures(tmp_path, 40e6, 64, 7, 10, 1.2, 0.85, 0.35)
    assert result["sndr_db"] == pytest.approx(spectrum_of(codes), abs=1e-6)
    assert result["power_mw"] == pytest.approx(2.4 + 0.85e-2 - 0.35e-2, rel=1e-6)


def spectrum_of(codes):
    from meas import spectrum
    return spectrum.analyse(codes, 7)["sndr_db"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        adc.figures(tmp_path, 40e6, 64, 7, 10, 1.2, 0.85, 0.35)


def test_garbled_file_fails(tmp_path):
    n = np.arange(64)
    write_run(tmp_path, np.round(127.5 + 100 * np.sin(2 * np.pi * 7 * n / 64)), settle=10)
    (tmp_path / "supply.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(MeasurementError):
        adc.figures(tmp_path, 40e6, 64, 7, 10, 1.2, 0.85, 0.35)


def test_main_exits_nonzero_without_files(tmp_path, capsys):
    assert adc.main(["--clock", "40e6", "--samples", "64", "--cycles", "7", "--settle", "10",
                     "--vdd", "1.2", "--folder", str(tmp_path)]) == 1

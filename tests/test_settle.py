import math
import pathlib

import numpy as np
import pytest

from meas import settle
from meas.wrdata import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"


def run(name, capsys):
    status = settle.main(["--file", str(CASES / f"settle_{name}.txt")])
    return status, capsys.readouterr()


def figure(out, name):
    lines = [line for line in out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_rise_settles_at_five_percent(capsys):
    # slowest output starts at 0.7 us with a 0.2 us time constant
    status, printed = run("slow_first", capsys)
    assert status == 0
    assert figure(printed.out, "settle_us") == pytest.approx(0.7 + 0.2 * math.log(20), rel=2e-3)


def test_slowest_output_wins_in_either_order(capsys):
    first = figure(run("slow_first", capsys)[1].out, "settle_us")
    last = figure(run("slow_last", capsys)[1].out, "settle_us")
    assert first == pytest.approx(last, rel=1e-6)
    assert first > 0.5 + 0.2 * math.log(20) + 0.1


def test_overshoot_settles_from_above(capsys):
    # starts at 1.5 times the reference at 0.4 us and decays with 0.3 us
    status, printed = run("from_above", capsys)
    assert status == 0
    assert figure(printed.out, "settle_us") == pytest.approx(0.4 + 0.3 * math.log(10), rel=2e-3)


def test_generator_stuck_at_zero_gives_run_length(capsys):
    status, printed = run("stuck", capsys)
    assert status == 0
    assert figure(printed.out, "settle_us") == pytest.approx(3.0)


def test_conducting_start_up_leg_gives_run_length(capsys):
    # outputs settle as in slow_first, but the supply draws 5 uA more than the reference
    status, printed = run("leg_on", capsys)
    assert status == 0
    assert figure(printed.out, "leg_ua") == pytest.approx(5.0, rel=1e-3)
    assert figure(printed.out, "settle_us") == pytest.approx(3.0)


def test_small_leg_current_is_accepted():
    time = np.linspace(0, 2e-6, 81)
    outputs = np.full((81, 6), 10e-6)
    leg = np.full(81, 0.01 * 10e-6)
    assert settle.settle_time(time, outputs, outputs.copy(), leg) == 0.0
    leg[-1] = 0.03 * 10e-6
    assert settle.settle_time(time, outputs, outputs.copy(), leg) == pytest.approx(2e-6)


def test_late_excursion_counts():
    time = np.linspace(0, 2e-6, 201)
    outputs = np.full((201, 6), 10e-6)
    outputs[:20] = 0
    outputs[100, 3] = 9.0e-6
    seconds = settle.settle_time(time, outputs, np.full_like(outputs, 10e-6), np.zeros(201))
    assert 1.0e-6 < seconds <= 1.01e-6


def test_reference_off_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        settle.settle_time(time, np.zeros((11, 6)), np.zeros((11, 6)), np.zeros(11))


def test_garbled_file_fails(capsys):
    status, printed = run("garbled", capsys)
    assert status != 0
    assert "settle_us" not in printed.out


def test_missing_file_fails(tmp_path, capsys):
    assert settle.main(["--file", str(tmp_path / "startup.txt")]) != 0
    assert "settle_us" not in capsys.readouterr().out


def test_wrong_vector_count_fails(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    rows = (" ".join(f"{t:e} 1e-5" for _ in range(13)) for t in (0, 1e-6, 2e-6))
    path.write_text("\n".join(rows) + "\n")
    assert settle.main(["--file", str(path)]) != 0
    assert "settle_us" not in capsys.readouterr().out

from pathlib import Path

import pytest

from meas import margin
from meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


def loop(name):
    return margin.read_complex(CASES / f"margin_{name}.txt")


@pytest.mark.parametrize("name, expected", [("dm_a", 62.97), ("cm_a", 66.16), ("dm_b", 46.07), ("cm_b", 42.78)])
def test_two_pole_margin(name, expected):
    assert margin.phase_margin(*loop(name)) == pytest.approx(expected, abs=0.3)


def test_gain_and_unity_gain_frequency():
    frequency, response = loop("ota_a")
    assert margin.low_frequency_gain_db(response) == pytest.approx(66.0, abs=0.05)
    assert margin.unity_gain_frequency(frequency, response) == pytest.approx(296.0e6, rel=0.01)


def test_feedback_factor_below_the_switch_pole():
    assert margin.feedback_factor(*loop("beta_a")) == pytest.approx(0.41, abs=0.001)
    with pytest.raises(MeasurementError):
        margin.feedback_factor(*loop("beta_a"), at=1e10)


def test_positive_feedback_gives_negative_margin():
    assert margin.phase_margin(*loop("dm_positive")) < 0


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_worst_of_two_positions(order, capsys):
    assert margin.main(["--dir", str(CASES), "--prefix", "margin", "--positions", *order]) == 0
    out = capsys.readouterr().out
    assert "pm_deg = 46.0" in out or "pm_deg = 46.1" in out
    assert "cm_pm_deg = 42.7" in out or "cm_pm_deg = 42.8" in out
    assert "ota_gain_zero_db = 62.00" in out
    assert "beta = 0.390" in out
    assert "ota_ugf_mhz = 249." in out or "ota_ugf_mhz = 250." in out


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        margin.phase_margin(*loop("dm_flat"))


@pytest.mark.parametrize("name", ["dm_garbled", "dm_absent"])
def test_bad_file_fails(name):
    with pytest.raises(MeasurementError):
        loop(name)


def test_missing_position_fails():
    assert margin.main(["--dir", str(CASES), "--prefix", "margin", "--positions", "a", "absent"]) == 1


def test_outside_checks_leaves_the_deck_figures(tmp_path, capsys):
    (tmp_path / "margin_outside_checks.txt").write_text("outside\n")
    assert margin.main(["--dir", str(tmp_path), "--prefix", "margin"]) == 0
    assert "pm_deg" not in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    assert margin.main(["--dir", str(tmp_path), "--prefix", "margin"]) == 1


def test_missing_feedback_factor_fails(tmp_path):
    for kind in ["dm", "cm", "ota"]:
        (tmp_path / f"margin_{kind}_a.txt").write_text((CASES / f"margin_{kind}_a.txt").read_text())
    assert margin.main(["--dir", str(tmp_path), "--prefix", "margin", "--positions", "a"]) == 1

import re

import pytest

from ngspice_cases import run_deck


def run_case(name):
    result = run_deck(name)
    found = dict(re.findall(r"^(\w+_mv) = (\S+)$", result.stdout, flags=re.M))
    return result.returncode, {name: float(value) for name, value in found.items()}


def test_known_thresholds():
    code, found = run_case("flash_window_known")
    assert code == 0
    assert found["high_mv"] == pytest.approx(25.0, abs=0.01)
    assert found["middle_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["low_mv"] == pytest.approx(-65.0, abs=0.01)
    assert found["high_gap_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["output_cm_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name", ["flash_window_never_high", "flash_window_always_high", "flash_window_no_strobe"])
def test_bad_window_fails(name):
    code, found = run_case(name)
    assert code != 0
    assert "high_mv" not in found or name == "flash_window_always_high"
    assert "low_mv" not in found

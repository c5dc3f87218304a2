"""Known-answer cases of the comparator decision-time measurement (benches/comparator_time.spi)."""

import re

import pytest

from ngspice_cases import run_deck


def run_case(name):
    result = run_deck(f"comparator_time_{name}")
    found = dict(re.findall(r"^(decision_ns|comparator_uw) = (\S+)$", result.stdout, flags=re.M))
    return result.returncode, {key: float(value) for key, value in found.items()}, result.stdout


@pytest.mark.parametrize("name, decision", [("rise_0p3_fall_0p45", 0.45), ("rise_0p5_fall_0p2", 0.50)])
def test_slower_edge_is_the_decision_time(name, decision):
    # unequal rise and fall delays in both orders; the slower one is the figure
    code, found, _ = run_case(name)
    assert code == 0
    assert found["decision_ns"] == pytest.approx(decision, abs=0.002)
    assert found["comparator_uw"] == pytest.approx(60.0, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("stuck_low", "a decision was wrong"),
    ("early", "a decision edge was not found"),
    ("no_dut", None),
])
def test_bad_comparator_fails(name, message):
    code, found, stdout = run_case(name)
    assert code != 0
    assert "decision_ns" not in found
    if message:
        assert f"error: {message}" in stdout

import re

import pytest

from ngspice_cases import run_deck


def run_case(name):
    result = run_deck(name)
    found = re.findall(r"^offset_mv = (\S+)$", result.stdout, flags=re.M)
    return result.returncode, [float(value) for value in found]


@pytest.mark.parametrize(
    "name, expected",
    [("bisect_positive", 13.7), ("bisect_negative", -21.3)],
)
def test_known_threshold(name, expected):
    code, found = run_case(name)
    assert code == 0
    assert len(found) == 1
    assert found[0] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize(
    "name",
    ["bisect_inverted", "bisect_out_of_range", "bisect_missing_node", "bisect_no_bounds"],
)
def test_bad_input_fails(name):
    code, found = run_case(name)
    assert code != 0
    assert found == []

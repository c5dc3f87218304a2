from pathlib import Path

import pytest

from meas import residue
from meas.wrdata import MeasurementError, read_columns

CASES = Path(__file__).parent / "cases"


def rows(name):
    return residue.residue_errors(read_columns(CASES / name, 2 * len(residue.NAMES)))


def test_known_errors_with_each_decision():
    found = rows("residue_known.txt")
    assert [code for _, code, _, _ in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.2, abs=1e-6)
    assert found[1][0] == pytest.approx(-0.3, abs=1e-6)
    assert found[0][3] == pytest.approx(0.6e-3, abs=1e-6)
    assert found[1][3] == pytest.approx(-1.2e-3, abs=1e-6)


def test_worst_in_both_orders(capsys):
    for name in ("residue_known.txt", "residue_swapped.txt"):
        assert residue.main(["--file", str(CASES / name), "--points", "2"]) == 0
        assert "error_pct = 0.2400" in capsys.readouterr().out


def test_decision_levels():
    assert residue.decision(True, True) == 1
    assert residue.decision(False, True) == 0
    assert residue.decision(False, False) == -1


def test_too_few_points_fails():
    assert residue.main(["--file", str(CASES / "residue_known.txt"), "--points", "3"]) == 1


def test_missing_end_of_amplify_fails():
    with pytest.raises(MeasurementError):
        rows("residue_no_end.txt")


@pytest.mark.parametrize("name", ["residue_garbled.txt", "residue_absent.txt"])
def test_bad_file_fails(name):
    assert residue.main(["--file", str(CASES / name), "--points", "2"]) == 1

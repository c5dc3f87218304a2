import pathlib

import pytest

from meas import flow

CASES = pathlib.Path(__file__).parent / "cases"


def run(slack, route, capsys):
    status = flow.main(["--slack", str(CASES / f"flow_slack_{slack}.txt"), "--route", str(CASES / f"flow_route_{route}.json")])
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in figures
            figures[name] = float(value)
    return status, figures, printed.err


def test_worst_of_each_check_from_its_own_corner(capsys):
    # setup is worst at slow, hold at fast
    status, figures, _ = run("known", "known", capsys)
    assert status == 0
    assert figures == {"setup_slack_ns": 5.7, "hold_slack_ns": 0.114, "route_violations": 3}


def test_worst_in_the_other_order_and_negative(capsys):
    # fast comes first and holds the worst setup, slow the worst hold, which is negative
    status, figures, _ = run("swapped", "known", capsys)
    assert status == 0
    assert figures["setup_slack_ns"] == pytest.approx(5.2)
    assert figures["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("slack, route", [("missing_corner", "known"), ("garbled", "known"), ("twice", "known"), ("absent", "known"),
                                          ("known", "missing"), ("known", "garbled"), ("known", "absent")])
def test_incomplete_input_fails(slack, route, capsys):
    status, figures, err = run(slack, route, capsys)
    assert status == 1
    assert figures == {}
    assert err.startswith("error: ")

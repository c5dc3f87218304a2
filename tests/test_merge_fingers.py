from pathlib import Path

import pytest

from tools import merge_fingers
from tools.merge_fingers import NetlistError, merge

CASES = Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] == "X" and fields[5:6] and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


@pytest.fixture
def known():
    return (CASES / "fingers_known.spice").read_text().splitlines()


def test_parallel_fingers_become_one_device(known):
    merged = devices(merge(known))
    assert sorted(merged) == ["X0", "X2", "X3"]
    nodes, parameters = merged["X0"]
    assert nodes == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["w"] == "4u" and parameters["ng"] == "2" and parameters["l"] == "0.13u"


def test_areas_follow_their_net_when_a_finger_is_flipped(known):
    parameters = devices(merge(known))["X0"][1]
    # X1 has b as drain, so its source area (4p) and perimeter (10u) belong to a
    assert parameters["ad"] == "5p" and parameters["pd"] == "14u"
    assert parameters["as"] == "5p" and parameters["ps"] == "14u"


def test_other_lengths_and_lines_are_kept(known):
    merged = merge(known)
    assert devices(merged)["X3"][1]["l"] == "0.5u"
    assert "X4 a b cap_cmim l=5u w=5u" in merged
    assert "Cw0 a b 1.5e-15" in merged
    assert merged[-1] == ".ends cell"


@pytest.mark.parametrize("line", [
    "X9 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u",
    "X9 a g b vss sg13_lv_nmos ad=1q pd=4u as=2p ps=6u w=2u l=0.13u",
    "X9 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u ng=4",
    "X9 a g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u",
])
def test_garbled_device_fails(known, line):
    with pytest.raises(NetlistError):
        merge(known[:-1] + [line] + known[-1:])


def test_missing_ends_fails(known):
    with pytest.raises(NetlistError):
        merge(known[:-1])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1

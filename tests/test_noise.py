import math
from pathlib import Path

import pytest

from meas import noise
from meas.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"

# 2kT/C terms at 27 C: array of 400 fF per side, 230 fF on each summing node
KT = noise.BOLTZMANN * 300.15
ARRAY = 400e-15
PARASITIC = 230e-15


def run(name, capsys):
    status = noise.main(["--file", str(CASES / f"noise_{name}.txt")])
    return status, capsys.readouterr()


def figure(out, name):
    lines = [line for line in out.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def test_top_plate_ktc_with_parasitic():
    variance = noise.top_plate_ktc(27, ARRAY, PARASITIC)
    assert math.sqrt(variance) == pytest.approx(180.65e-6, rel=1e-4)
    assert math.sqrt(noise.top_plate_ktc(27, ARRAY, 0)) == pytest.approx(143.94e-6, rel=1e-4)


def test_ideal_sampling_network_gives_ktc(capsys):
    # noiseless bottom plates: the array voltage is minus the summing-node voltage
    status, printed = run("known", capsys)
    assert status == 0
    assert figure(printed.out, "cp_ff") == pytest.approx(230.0, abs=0.01)
    assert figure(printed.out, "sampling_uv") == pytest.approx(180.65, rel=1e-3)
    assert figure(printed.out, "ktc_uv") == pytest.approx(180.65, rel=1e-3)
    assert figure(printed.out, "amplify_uv") == pytest.approx(100.0, rel=1e-4)
    assert figure(printed.out, "input_uv") == pytest.approx(206.48, rel=1e-3)


def test_missing_parasitic_reads_low():
    # the same network referred without cp gives kT/(C + Cp) alone, 114.7 uV
    summing = math.sqrt(2 * KT / (ARRAY + PARASITIC))
    without = noise.referred_variance(summing, summing, 2 * summing, 0.0)
    with_cp = noise.referred_variance(summing, summing, 2 * summing, PARASITIC / ARRAY)
    assert math.sqrt(without) == pytest.approx(114.70e-6, rel=1e-3)
    assert math.sqrt(with_cp) == pytest.approx(180.65e-6, rel=1e-3)


def test_bottom_plate_noise_adds_once():
    # independent bottom-plate noise of 100 uV beside a 120 uV top plate
    bottom, top, ratio = 100e-6, 120e-6, 0.5
    array = math.hypot(bottom, top)
    difference = math.hypot(bottom, 2 * top)
    variance = noise.referred_variance(array, top, difference, ratio)
    assert variance == pytest.approx(bottom ** 2 + (1 + ratio) ** 2 * top ** 2, rel=1e-9)
    assert variance != pytest.approx(bottom ** 2 + (1 - ratio) ** 2 * top ** 2, rel=1e-2)


def test_parasitic_from_node_and_unit():
    parasitic, array = noise.summing_parasitic(630e-15, 50e-15, 8)
    assert parasitic == pytest.approx(230e-15)
    assert array == pytest.approx(400e-15)


@pytest.mark.parametrize("node, unit, units", [(400e-15, 50e-15, 8), (380e-15, 50e-15, 8), (630e-15, 0.0, 8), (630e-15, 50e-15, 7.5)])
def test_bad_capacitances_fail(node, unit, units):
    with pytest.raises(MeasurementError):
        noise.summing_parasitic(node, unit, units)


@pytest.mark.parametrize("name", ["garbled", "missing_term", "inconsistent", "silent_rppd"])
def test_bad_terms_fail(name, capsys):
    status, printed = run(name, capsys)
    assert status == 1
    assert "input_uv" not in printed.out
    assert printed.err.startswith("error:")


def test_missing_file_fails(tmp_path, capsys):
    assert noise.main(["--file", str(tmp_path / "none.txt")]) == 1
    assert "input_uv" not in capsys.readouterr().out


def test_repeated_term_fails(tmp_path):
    text = (CASES / "noise_known.txt").read_text()
    path = tmp_path / "terms.txt"
    path.write_text(text + "units 8\n")
    with pytest.raises(MeasurementError):
        noise.read_terms(path)


def test_deck_unit_matches_the_mdac_array():
    # the deck's lone unit and unit count must stay those of couvra_mdac's array
    root = Path(__file__).parent.parent
    mdac = [line.split() for line in (root / "spice/couvra_mdac.sp").read_text().splitlines()]
    units = [fields for fields in mdac if len(fields) > 3 and fields[3] == "cap_cmim" and fields[1] == "sump"]
    deck = (root / "benches/noise.sp").read_text().splitlines()
    probe = [line.split() for line in deck if line.startswith("xunit ")]
    assert len(probe) == 1
    assert {tuple(fields[4:6]) for fields in units} == {tuple(probe[0][4:6])}
    assert f".csparam array_units={len(units)}" in deck

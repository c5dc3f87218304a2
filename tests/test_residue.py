from pathlib import Path

import numpy as np
import pytest

from meas import residue
from meas.wrdata import MeasurementError, read_columns

CASES = Path(__file__).parent / "cases"
STEP = 0.05e-9
PERIOD = 25e-9


def rows(name):
    return residue.residue_errors(read_columns(CASES / name, 2 * len(residue.NAMES)))


def run(samples, vref=0.5):
    """Waveforms of a residue run, one 25 ns cycle for each (vin, D, error, settle, measured).

    The next stage's phase falls from 24.6 to 25.0 ns, through its 75 % level at 24.7 ns,
    where the residue is vin's ideal residue plus error after a last nanosecond in which it
    moved by settle. From 24.75 ns on, the residue is kicked by +5 mV and the reference by
    +2 mV, so that a reading at the 50 % level, or of the reference at the edge, is wrong.
    """
    time = np.arange(0, len(samples) * PERIOD + 1e-9, STEP)
    phase = np.mod(time, PERIOD)
    cycle = np.minimum((time // PERIOD).astype(int), len(samples) - 1)

    sample = np.interp(phase, [0, 0.4e-9, 12.2e-9, 12.6e-9, PERIOD], [0, 1.2, 1.2, 0, 0])
    following = np.interp(phase, [0, 12.6e-9, 13e-9, 24.6e-9, PERIOD], [0, 0, 1.2, 1.2, 0])
    vin = np.array([samples[k][0] for k in cycle])
    code = np.array([samples[k][1] for k in cycle])
    hi = np.where(code == 1, 1.2, 0.0)
    lo = np.where(code >= 0, 1.2, 0.0)
    mark = np.array([1.0 if samples[k][4] else 0.0 for k in cycle])

    ideal = np.array([2 * samples[k][0] - samples[k][1] * vref + samples[k][2] for k in cycle])
    settle = np.array([samples[k][3] for k in cycle])
    end = 24.7e-9
    ramp = np.clip((phase - (end - 2e-9)) / 1e-9, 0, 2)
    amplify = ideal - settle * (2 - ramp)
    kick = np.interp(phase, [0, 24.7e-9, 24.75e-9, PERIOD], [0, 0, 1, 1])
    vres = np.where(phase > 13e-9, amplify + 5e-3 * kick, 0.0)
    reference = vref + 2e-3 * np.interp(phase, [0, 24.6e-9, 24.7e-9, PERIOD], [0, 0, 1, 1])

    columns = [vin, vres, reference, hi, lo, sample, following, mark]
    return np.column_stack([value for wave in columns for value in (time, wave)])


def write(path, data):
    np.savetxt(path, data, fmt="%.9g")
    return str(path)


# vin, D, error, settle, measured
SEQUENCE = [
    (0.0, 0, 0.0, 0.0, False),
    (-0.5, -1, 1.0e-3, 0.3e-3, True),
    (0.5, 1, -0.6e-3, -0.1e-3, True),
    (0.2, 1, 0.25e-3, 0.05e-3, True),
    (0.3, 1, -0.4e-3, 0.15e-3, True),
    (0.2, 1, 0.1e-3, -0.2e-3, True),
    (0.06, 0, -0.3e-3, 0.0, True),
]


def test_known_run():
    found = residue.residue_errors(run(SEQUENCE))
    assert len(found) == len(SEQUENCE)
    for sample, (vin, code, error, settle, measured) in zip(found, SEQUENCE):
        assert sample.vin == pytest.approx(vin, abs=1e-9)
        assert sample.code == code
        assert sample.vref == pytest.approx(0.5, abs=1e-9)
        assert sample.error == pytest.approx(error, abs=1e-9)
        assert sample.settle == pytest.approx(settle, abs=1e-9)
        assert sample.measured == measured


def test_decision_sign_of_the_reference():
    found = residue.residue_errors(run(SEQUENCE, vref=0.49))
    assert [sample.error for sample in found] == pytest.approx([step[2] for step in SEQUENCE], abs=1e-9)
    assert found[1].ideal == pytest.approx(-0.51, abs=1e-9)
    assert found[2].ideal == pytest.approx(0.51, abs=1e-9)


def test_half_level_reads_the_kick():
    found = residue.residue_errors(run(SEQUENCE), sample_level=0.5)
    assert found[1].vres - found[1].ideal == pytest.approx(6e-3, abs=1e-4)


def test_predecessor_kinds_and_coverage():
    pairs = residue.measured_pairs(residue.residue_errors(run(SEQUENCE)))
    kinds = [residue.predecessor_kind(before, sample) for before, sample in pairs]
    assert kinds == ["other", "opposite extreme", "opposite extreme, same decision",
                     "same decision", "same decision", "other"]
    assert residue.covered_points(pairs) == (1, 5)


def test_same_sign_extreme_is_not_opposite():
    pairs = residue.measured_pairs(residue.residue_errors(run([
        (0.0, 0, 0.0, 0.0, False),
        (0.5, 1, 0.0, 0.0, True),
        (0.4, 1, 0.0, 0.0, True),
        (-0.5, -1, 0.0, 0.0, True),
        (0.4, 1, 0.0, 0.0, True),
    ])))
    kinds = [residue.predecessor_kind(before, sample) for before, sample in pairs]
    assert kinds == ["other", "same decision", "other", "opposite extreme"]
    assert residue.covered_points(pairs) == (1, 3)


def test_one_predecessor_does_not_count_twice():
    pairs = residue.measured_pairs(residue.residue_errors(run([
        (0.0, 0, 0.0, 0.0, False),
        (0.5, 1, 0.0, 0.0, False),
        (0.2, 1, 0.0, 0.0, True),
    ])))
    assert residue.predecessor_kind(*pairs[0]) == "opposite extreme, same decision"
    assert residue.covered_points(pairs) == (0, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    steps = [(0.0, 0, 0.0, 0.0, False), (0.2, 1, 1.0e-3, 0.3e-3, True), (-0.2, -1, -1.3e-3, -0.1e-3, True)]
    samples = [sample for sample in residue.residue_errors(run(steps[:1] + steps[1:][::order])) if sample.measured]
    assert residue.worst_percent(samples) == pytest.approx(0.26, abs=1e-6)
    assert residue.worst_settle_mv(samples) == pytest.approx(0.3, abs=1e-6)


def test_main_prints_each_point_and_the_figures(tmp_path, capsys):
    data = run(SEQUENCE)
    path = write(tmp_path / "residue.txt", data)
    following = write(tmp_path / "next.txt", next_stage([(0.0, 0.0, 0.0, 0.0)] * 3 + [(0.0, 0.0, 0.0, -0.039)] * 4, data[:, 0]))
    assert residue.main(["--file", path, "--next-file", following, "--points", "1"]) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert len([line for line in lines if line.startswith("vin ")]) == 6
    assert not [line for line in lines if "=" in line and not line.startswith(("error_pct", "settle_mv", "kick_mv"))]
    assert "error_pct = 0.2000" in out
    assert "settle_mv = 0.3000" in out
    assert "kick_mv = 20.0000" in out
    assert "kick 0.000 mV" in out and "kick 20.000 mV" in out
    assert "after vin +0.50000 V  D +1" in out


def test_too_few_covered_points_fails(tmp_path):
    path = write(tmp_path / "residue.txt", run(SEQUENCE))
    assert residue.main(["--file", path, "--points", "2"]) == 1


def test_first_measured_sample_needs_a_predecessor(tmp_path):
    steps = [(0.2, 1, 0.0, 0.0, True), (0.3, 1, 0.0, 0.0, True)]
    with pytest.raises(MeasurementError):
        residue.measured_pairs(residue.residue_errors(run(steps)))
    assert residue.main(["--file", write(tmp_path / "residue.txt", run(steps)), "--points", "0"]) == 1


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "residue.txt", run(SEQUENCE)[:, :-2])
    assert residue.main(["--file", path, "--points", "0"]) == 1


def test_known_case_file():
    found = [sample for sample in rows("residue_known.txt") if sample.measured]
    assert [sample.code for sample in found] == [1, -1]
    assert found[0].vin == pytest.approx(0.2, abs=1e-6)
    assert found[1].vin == pytest.approx(-0.3, abs=1e-6)
    assert found[0].error == pytest.approx(0.6e-3, abs=1e-6)
    assert found[1].error == pytest.approx(-1.2e-3, abs=1e-6)


@pytest.mark.parametrize("name", ["residue_known.txt", "residue_swapped.txt"])
def test_worst_of_the_case_files_in_both_orders(name):
    found = [sample for sample in rows(name) if sample.measured]
    assert residue.worst_percent(found) == pytest.approx(0.24, abs=1e-4)


def test_decision_levels():
    assert residue.decision(True, True) == 1
    assert residue.decision(False, True) == 0
    assert residue.decision(False, False) == -1


def test_missing_end_of_amplify_fails():
    with pytest.raises(MeasurementError):
        rows("residue_no_end.txt")


@pytest.mark.parametrize("name", ["residue_garbled.txt", "residue_absent.txt"])
def test_bad_file_fails(name):
    assert residue.main(["--file", str(CASES / name), "--points", "0"]) == 1


def next_stage(levels, time):
    """Next-stage wrdata columns: per 25 ns cycle, the cf, first and second cs half and summing
    node differences, about 0.6 V on the plates and 0.33 V on the summing nodes."""
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    columns = []
    for index, centre in enumerate([0.6, 0.6, 0.6, 0.33]):
        difference = np.array([levels[k][index] for k in cycle])
        columns += [centre + difference / 2, centre - difference / 2]
    return np.column_stack([value for wave in columns for value in (time, wave)])


def test_kick_from_the_next_stage_array():
    data = run(SEQUENCE)
    # array over capacitance: (2 cf + cs halves)/4 less the summing nodes, 40 mV, then -30 mV
    levels = [(0.0, 0.0, 0.0, 0.0), (0.1, 0.04, 0.0, 0.02), (-0.02, 0.0, -0.04, 0.01)] + [(0.0, 0.0, 0.0, 0.0)] * 4
    found = residue.kicks(residue.residue_errors(data)[1:3], next_stage(levels, data[:, 0]))
    assert found == pytest.approx([0.040 * 0.4 / 0.78, 0.030 * 0.4 / 0.78], abs=1e-9)


def test_kick_is_read_before_the_top_plate_switches():
    # the next stage's phase passes a quarter of its level at 12.7 ns; a step at 12.8 ns is too late
    data = run(SEQUENCE)
    time = data[:, 0]
    columns = next_stage([(0.0, 0.0, 0.0, 0.0)] * len(SEQUENCE), time)
    columns[:, 13] += np.where(np.mod(time, PERIOD) >= 12.8e-9, 0.1, 0.0)
    assert residue.kicks(residue.residue_errors(data)[1:2], columns) == pytest.approx([0.0], abs=1e-9)


@pytest.mark.parametrize("name, kicks", [("residue_next.txt", [0.040, 0.030]),
                                         ("residue_next_swapped.txt", [0.030, 0.040])])
def test_kick_case_files_in_both_orders(name, kicks):
    measured = [sample for sample in rows("residue_known.txt") if sample.measured]
    found = residue.kicks(measured, read_columns(CASES / name, 2 * len(residue.NEXT_NAMES)))
    assert found == pytest.approx([kick * 0.4 / 0.78 for kick in kicks], abs=1e-9)
    assert residue.worst_kick_mv(found) == pytest.approx(40 * 0.4 / 0.78, abs=1e-6)


@pytest.mark.parametrize("name", ["residue_next_garbled.txt", "residue_next_absent.txt"])
def test_bad_next_stage_file_fails(name):
    with pytest.raises(MeasurementError):
        read_columns(CASES / name, 2 * len(residue.NEXT_NAMES))


def test_next_stage_file_that_ends_early_fails():
    measured = [sample for sample in rows("residue_known.txt") if sample.measured]
    short = read_columns(CASES / "residue_next_short.txt", 2 * len(residue.NEXT_NAMES))
    with pytest.raises(MeasurementError, match="no next-stage level"):
        residue.kicks(measured, short)


def test_main_without_the_next_stage_file_fails(tmp_path, capsys):
    path = write(tmp_path / "residue.txt", run(SEQUENCE))
    assert residue.main(["--file", path, "--next-file", str(tmp_path / "next.txt"), "--points", "1"]) == 1
    assert "next.txt" in capsys.readouterr().err


def test_measured_sample_without_a_start_of_amplify_fails():
    data = run(SEQUENCE)
    phase = np.mod(data[:, 0], PERIOD)
    # the next stage's phase rises again as soon as it has fallen, so no rise follows a sample
    data[:, 13] = np.interp(phase, [0, 0.4e-9, 24.6e-9, 25.0e-9], [0, 1.2, 1.2, 0])
    with pytest.raises(MeasurementError, match="start of amplify"):
        residue.residue_errors(data)


def test_worst_kick_without_kicks_fails():
    with pytest.raises(MeasurementError):
        residue.worst_kick_mv([])
    with pytest.raises(MeasurementError):
        residue.worst_kick_mv([0.01, float("nan")])

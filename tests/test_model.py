import subprocess

import numpy as np
import pytest

from meas import spectrum, stagefit
from model import bench

SOURCES = ["model/couvra_pipeline.sv", "model/couvra_model_tb.sv", "rtl/couvra_correction.sv"]
AMPLITUDE = 0.5 * 10 ** (-1 / 20)


def ideal(**changes):
    values = {"vref": 0.5}
    for stage in range(1, 7):
        for decision, step in (("m1", 0.5), ("0", 0.0), ("p1", 0.5)):
            values[f"gain_{stage}_{decision}"] = 2.0
            values[f"vdac_{stage}_{decision}"] = step
            values[f"vos_{stage}_{decision}"] = 0.0
        values[f"thhi_{stage}"] = 0.125
        values[f"thlo_{stage}"] = -0.125
        values[f"noise_{stage}"] = 0.0
    values.update(flash_1=-0.25, flash_2=0.0, flash_3=0.25)
    values.update(changes)
    return values


def run(folder, text, samples=64, cycles=7, seed=1):
    parameters = folder / "parameters.txt"
    parameters.write_text(text)
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", f'-DMODEL_PARAMS="{parameters}"', f"-DMODEL_SEED={seed}", "-s",
                    "couvra_model_tb", "-o", str(binary)] + SOURCES, check=True)
    output = folder / "codes.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), "+clock=40e6", f"+samples={samples}", f"+cycles={cycles}",
                          f"+amplitude={AMPLITUDE}", "+phase=17", "+settle=10", f"+out={output}"],
                         capture_output=True, text=True)
    return ran, output


def written(folder, values):
    path = folder / "written.txt"
    stagefit.write_parameters(path, values, "case")
    return path.read_text()


def quantized(shift=0.0):
    # stage 1 samples as CLK falls, 5.5 periods before the first code read
    moments = (5.5 + np.arange(64)) / 40e6
    vin = AMPLITUDE * np.sin(2 * np.pi * 7 / 64 * 40e6 * moments + np.radians(17)) + shift
    return np.clip(np.floor((vin + 0.5) * 256), 0, 255)


def test_ideal_parameters_give_the_ideal_quantizer(tmp_path):
    ran, output = run(tmp_path, written(tmp_path, ideal()))
    assert ran.returncode == 0, ran.stderr
    assert np.array_equal(np.loadtxt(output), quantized())


def test_stage_offset_moves_codes_by_half_of_it(tmp_path):
    # +7.8125 mV at stage 1's output is +3.906 mV, one LSB, at the input
    changes = {f"vos_1_{decision}": 7.8125e-3 for decision in ("m1", "0", "p1")}
    ran, output = run(tmp_path, written(tmp_path, ideal(**changes)))
    assert ran.returncode == 0, ran.stderr
    assert np.array_equal(np.loadtxt(output), quantized(3.90625e-3 + 1e-9))


def reference(values, vin):
    """The pipeline's equations, sample by sample."""
    codes = []
    for level in vin:
        code = 0
        for stage in range(1, 7):
            index = int(level > values[f"thhi_{stage}"]) + int(level > values[f"thlo_{stage}"])
            name = ("m1", "0", "p1")[index]
            code += index << (7 - stage)
            level = (values[f"gain_{stage}_{name}"] * level - (index - 1) * values[f"vdac_{stage}_{name}"]
                     + values[f"vos_{stage}_{name}"])
        codes.append(code + sum(int(level > values[f"flash_{k}"]) for k in (1, 2, 3)))
    return np.array(codes)


def test_unequal_parameters_follow_the_equations(tmp_path):
    # every stage, decision and threshold gets its own value, so that a swapped index shows
    changes = {}
    for stage in range(1, 7):
        for offset, name in enumerate(("m1", "0", "p1")):
            changes[f"gain_{stage}_{name}"] = 1.96 + 0.02 * offset + 0.003 * stage
            changes[f"vos_{stage}_{name}"] = (offset - 1) * 2e-3 + 1e-3 * stage
            if name != "0":
                changes[f"vdac_{stage}_{name}"] = 0.49 + 0.01 * offset + 0.001 * stage
        changes[f"thhi_{stage}"] = 0.125 + 0.01 * stage
        changes[f"thlo_{stage}"] = -0.125 + 0.007 * stage
    changes.update(flash_1=-0.23, flash_2=0.02, flash_3=0.27)
    values = ideal(**changes)
    ran, output = run(tmp_path, written(tmp_path, values))
    assert ran.returncode == 0, ran.stderr
    moments = (5.5 + np.arange(64)) / 40e6
    vin = AMPLITUDE * np.sin(2 * np.pi * 7 / 64 * 40e6 * moments + np.radians(17))
    expected = reference(values, vin)
    assert not np.array_equal(expected, quantized())
    assert np.array_equal(np.loadtxt(output), expected)


def test_redundancy_absorbs_a_threshold_error(tmp_path):
    ran, output = run(tmp_path, written(tmp_path, ideal(thhi_1=0.175, thlo_2=-0.08)))
    assert ran.returncode == 0, ran.stderr
    assert np.array_equal(np.loadtxt(output), quantized())


def test_sampled_noise_is_input_referred_and_seeded(tmp_path):
    # 2 mV rms beside 1.128 mV of quantization noise under a 0.315 V rms sine gives 42.7 dB
    text = written(tmp_path, ideal(noise_1=2e-3))
    ran, output = run(tmp_path, text, samples=4096, cycles=1021)
    assert ran.returncode == 0, ran.stderr
    first = np.loadtxt(output)
    assert spectrum.analyse(first, 1021)["sndr_db"] == pytest.approx(42.7, abs=0.7)
    ran, output = run(tmp_path, text, samples=4096, cycles=1021)
    assert np.array_equal(np.loadtxt(output), first)
    ran, output = run(tmp_path, text, samples=4096, cycles=1021, seed=2)
    assert not np.array_equal(np.loadtxt(output), first)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("noise_3 0\n", ""),
    lambda text: text + "bogus 1\n",
    lambda text: text.replace("gain_2_0 2\n", "gain_2_0 2x\n"),
    lambda text: text.replace("gain_2_0 2\n", "gain_2_0 2 3\n"),
    lambda text: text + "flash_1 -0.25\n",
])
def test_bad_parameter_file_is_fatal(tmp_path, edit):
    ran, _ = run(tmp_path, edit(written(tmp_path, ideal())))
    assert ran.returncode != 0
    assert "FATAL" in ran.stdout + ran.stderr


def test_mismatch_header_swaps_both_mos_sections():
    header = ("* typ\n.lib /kit/models/cornerMOSlv.lib mos_tt\n"
              ".lib /kit/models/cornerMOShv.lib mos_tt\n.lib /kit/models/cornerCAP.lib cap_typ\n")
    swapped = bench.mismatch_header(header)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in swapped
    assert "cornerMOShv.lib mos_tt_mismatch\n" in swapped
    assert "cornerCAP.lib cap_typ\n" in swapped
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(swapped)
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* no corner\n")


def lines(gain, step, offset):
    return {f"{kind}_{name}": value for kind, value in (("gain", gain), ("vdac", step), ("vos", offset))
            for name in ("m1", "0", "p1")}


def test_thresholds_go_to_their_stages_and_flash_comparators():
    stage = lines(2.0, 0.5, 0.0)
    thresholds = [(index + 1) / 1000 for index in range(15)]
    values = bench.parameters(stage, stage, 0.5, thresholds, 1e-4)
    assert (values["thhi_1"], values["thlo_1"]) == (0.001, 0.002)
    assert (values["thhi_6"], values["thlo_6"]) == (0.011, 0.012)
    assert (values["flash_1"], values["flash_2"], values["flash_3"]) == (0.013, 0.014, 0.015)
    assert values["noise_4"] == 1e-4 and len(values) == 76


@pytest.mark.parametrize("first, later", [(lines(1.99, 0.498, -1e-4), lines(1.97, 0.495, 2e-4)),
                                          (lines(1.97, 0.495, 2e-4), lines(1.99, 0.498, -1e-4))])
def test_stage_1_keeps_its_own_lines_and_stage_2_serves_the_rest(first, later):
    values = bench.parameters(first, later, 0.5, [0.0] * 15, 0.0)
    for name in ("m1", "0", "p1"):
        assert [values[f"gain_{stage}_{name}"] for stage in range(1, 7)] == [first["gain_m1"]] + [later["gain_m1"]] * 5
        assert [values[f"vos_{stage}_{name}"] for stage in range(1, 7)] == [first["vos_0"]] + [later["vos_0"]] * 5
        assert [values[f"vdac_{stage}_{name}"] for stage in range(1, 7)] == [first["vdac_p1"]] + [later["vdac_p1"]] * 5


def test_comparator_deck_order_matches_the_bench():
    with open("benches/model_comparators.sp") as handle:
        deck = handle.read()
    pairs = {"s1_hi": "k5 k3", "s1_lo": "k3 k5", "flash_t0": "k1 k5", "flash_t1": "k3 k3", "flash_t2": "k5 k1"}
    pairs.update({f"s{stage}_hi": "k4 k2" for stage in range(2, 7)})
    pairs.update({f"s{stage}_lo": "k2 k4" for stage in range(2, 7)})
    for number, name in enumerate(bench.COMPARATORS, 1):
        assert f"x{number} ip{number} in{number} {pairs[name]} clk q{number}" in deck


def strobed(folder, decision_time):
    """Every change of hi, lo and t after the first two strobes, as {time: (hi, lo, t)}."""
    binary = folder / "decision.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", f"-DDECISION_TIME={decision_time}", "-s", "decision_time_tb",
                    "-o", str(binary), "model/couvra_pipeline.sv", "tests/cases/decision_time_tb.sv"], check=True)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    changes = {}
    for fields in (line.split() for line in ran.stdout.splitlines()):
        if len(fields) == 4 and fields[0][0].isdigit():
            changes[round(float(fields[0]), 3)] = tuple(fields[1:])
    return ran, changes


@pytest.mark.parametrize("decision_time", [0.355, 0.71])
def test_comparators_are_unknown_until_their_decision_time(tmp_path, decision_time):
    # vin 0.3 V: stage 1 decides +1 as CLK falls at 12.5 ns, stage 2 0 on its 0.1 V as CLK rises at 25 ns
    ran, changes = strobed(tmp_path, decision_time)
    assert ran.returncode == 0, ran.stderr
    decided = round(12.5 + decision_time, 3)
    assert [moment for moment in changes if 12.5 <= moment <= 25 + decision_time] == [12.5, decided, 25.0,
                                                                                      round(25 + decision_time, 3)]
    assert changes[12.5][0][-1] == "x" and changes[12.5][2] == "xxx"
    assert changes[decided][0][-1] == "1" and changes[decided][1][-1] == "1" and changes[decided][2] == "001"
    assert changes[25.0][0][-2] == "x" and changes[25.0][1][-2] == "x"
    later = changes[round(25 + decision_time, 3)]
    assert later[0][-2] == "0" and later[1][-2] == "1"


def test_negative_decision_time_is_fatal(tmp_path):
    ran, _ = strobed(tmp_path, -0.1)
    assert ran.returncode != 0
    assert "FATAL" in ran.stdout + ran.stderr

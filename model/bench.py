"""Command bench of the real-number model: block runs at this corner, then the model in Icarus."""

import math
import os
import re
import resource
import subprocess
import sys

from meas import histogram, noise, spectrum, stagefit
from meas.wrdata import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK = 40e6
INPUT_COMMON_MODE = 0.6

# comparators of the threshold deck, in its order
COMPARATORS = ["s1_hi", "s1_lo"] + [f"s{stage}_{side}" for stage in range(2, 7) for side in ("hi", "lo")] \
    + ["flash_t0", "flash_t1", "flash_t2"]

# records of the model: (samples, input cycles, peak amplitude in V, phase in degrees)
# The histogram's sine is 3 % over the full scale, and 4099 cycles in 2^16 samples put one
# sample on every phase step of 2 pi / 2^16. The SNDR record is the adc bench's stimulus.
HISTOGRAM = (65536, 4099, 0.515, 0.0)
SNDR = (64, 7, 0.5 * 10 ** (-1 / 20), 17.0)
SFDR = (4096, 2047, 0.5 * 10 ** (-1 / 20), 0.0)
SETTLE = 10

# comparator decision time at 1 mV overdrive in ns (make comparator-time), fixed because the
# model's codes do not depend on it while it stays under half a clock period
DECISION_TIME = {"typ": 0.355, "ss_hot": 0.580, "ss_cold": 0.633, "ff_cold": 0.239, "ff_hot": 0.352}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spiceinit(header, folder):
    """ngspice's start-up file for the kit's compiled models, found beside the header's MOS library."""
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib\s+\S+", header, re.MULTILINE)
    if not match:
        raise BenchError("the header names no cornerMOSlv.lib")
    models = os.path.join(match.group(1), "osdi")
    try:
        compiled = sorted(name for name in os.listdir(models) if name.endswith(".osdi"))
    except OSError as error:
        raise BenchError(f"no compiled models: {error}") from error
    if not compiled:
        raise BenchError(f"no .osdi file in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in compiled]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def mismatch_header(header):
    """The header with the kit's MOS mismatch sections in place of the plain corner ones."""
    pattern = re.compile(r"^(\.lib\s+\S+/cornerMOS(?:lv|hv)\.lib\s+)(mos_\w+?)\s*$", re.MULTILINE)
    found = pattern.findall(header)
    if len(found) != 2 or any(section.endswith("_mismatch") for _, section in found):
        raise BenchError("the header does not hold exactly one plain lv and one hv MOS corner")
    return pattern.sub(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", header)


def child_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_deck(folder, name, lines, outputs):
    """Writes and runs one deck in the run's folder; its log is NAME.log."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    before = child_cpu()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    print(f"{name}: {child_cpu() - before:.1f} CPU s")
    with open(log) as handle:
        text = handle.read()
    # a singular matrix in the first operating point that gmin stepping then solves is no failure
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|timestep too small|aborted", line, re.IGNORECASE)]
    if status != 0 or problems:
        raise BenchError(f"{name} failed (exit {status}): {problems[:3]}; see {log}")
    for output in outputs:
        if not os.path.exists(os.path.join(folder, output)):
            raise BenchError(f"{name} wrote no {output}; see {log}")
    return text


def residue_lines(folder, header, netlist, deck, title):
    """One block run's lines for each decision, its reference and its output common mode."""
    run_deck(folder, deck, [
        f"couvra model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/couvra_stage.sp",
        f".include {ROOT}/benches/{deck}.sp",
    ], [f"{deck}.txt"])
    return stagefit.residue_lines(os.path.join(folder, f"{deck}.txt"))


def comparator_thresholds(folder, name, header, netlist, stage_common, unit):
    text = run_deck(folder, name, [
        "couvra model: comparator thresholds in their converter positions",
        f".include {header}",
        f".include {netlist}",
        f".param cm_input={INPUT_COMMON_MODE} cm_stage={stage_common:.6f}",
        f".param unit_w={unit[0]:.6g} unit_l={unit[1]:.6g}",
        f".include {ROOT}/benches/model_comparators.sp",
    ], [])
    thresholds = {}
    for match in re.finditer(r"^threshold (\S+) (\S+)$", text, re.MULTILINE):
        index = round(float(match.group(1)))
        if not 1 <= index <= len(COMPARATORS) or index in thresholds:
            raise MeasurementError(f"{name}: threshold {index} out of place")
        thresholds[index] = float(match.group(2))
    if sorted(thresholds) != list(range(1, len(COMPARATORS) + 1)):
        raise MeasurementError(f"{name}: {len(thresholds)} thresholds of {len(COMPARATORS)}")
    unit_match = re.search(r"^unit (\S+)$", text, re.MULTILINE)
    if not unit_match:
        raise MeasurementError(f"{name}: no unit capacitance")
    unit_f = float(unit_match.group(1))
    if not 10e-15 < unit_f < 200e-15:
        raise MeasurementError(f"{name}: unit capacitance {unit_f} F")
    return [thresholds[index] for index in range(1, len(COMPARATORS) + 1)], unit_f


def parameters(first, later, vref, thresholds, sampled):
    """The model's values: stage 1 from its own lines, stages 2 to 6 from those of stage 2."""
    values = {"vref": vref}
    for number in range(1, 7):
        stage = first if number == 1 else later
        for decision in ("m1", "0", "p1"):
            for kind in ("gain", "vdac", "vos"):
                values[f"{kind}_{number}_{decision}"] = stage[f"{kind}_{decision}"]
    for number in range(1, 7):
        values[f"thhi_{number}"] = thresholds[COMPARATORS.index(f"s{number}_hi")]
        values[f"thlo_{number}"] = thresholds[COMPARATORS.index(f"s{number}_lo")]
    for number in range(1, 4):
        values[f"flash_{number}"] = thresholds[COMPARATORS.index(f"flash_t{number - 1}")]
    for number in range(1, 7):
        values[f"noise_{number}"] = sampled
    return values


def run_model(folder, parameter_file, decision_time):
    """Compiles the model with this corner's parameters and returns the three records' codes."""
    binary = os.path.join(folder, "model.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("model/couvra_pipeline.sv", "model/couvra_model_tb.sv", "rtl/couvra_correction.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", f'-DMODEL_PARAMS="{parameter_file}"',
                               f"-DMODEL_DECISION_TIME={decision_time:g}",
                               "-s", "couvra_model_tb", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")
    records = {}
    for name, (samples, cycles, amplitude, phase) in (("histogram", HISTOGRAM), ("sndr", SNDR), ("sfdr", SFDR)):
        output = os.path.join(folder, f"model_{name}.txt")
        if os.path.exists(output):
            os.remove(output)
        ran = subprocess.run(["vvp", "-n", binary, f"+clock={CLOCK:g}", f"+samples={samples}",
                              f"+cycles={cycles}", f"+amplitude={amplitude:.9g}", f"+phase={phase:g}",
                              f"+settle={SETTLE}", f"+out={output}"], capture_output=True, text=True)
        log = ran.stdout + ran.stderr
        if ran.returncode != 0 or re.search(r"error|fatal|warning", log, re.IGNORECASE):
            raise BenchError(f"vvp {name}: {log.strip()[-400:]}")
        codes = histogram.read_codes(output)
        if codes.size != samples:
            raise MeasurementError(f"{name}: {codes.size} codes of {samples}")
        records[name] = codes
    return records


def main():
    folder = environment("SIGNOFF_DIR")
    header_path = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    celsius = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    if corner not in DECISION_TIME:
        raise BenchError(f"no comparator decision time for corner {corner}")
    with open(header_path) as handle:
        header = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    spiceinit(header, folder)
    mismatch_path = os.path.join(folder, "header_mismatch.spice")
    with open(mismatch_path, "w") as handle:
        handle.write(mismatch_header(header))

    units, feedback, unit_size, parasitic = stagefit.summing_node(netlist)
    points, fits, vref, stage_common = residue_lines(
        folder, header_path, netlist_path, "model_residue", "stage 1 residue lines with stage 2 as load")
    later_points, later_fits, later_vref, later_common = residue_lines(
        folder, header_path, netlist_path, "model_residue_stage2",
        "stage 2 residue lines from k3 with stage 3 as load")
    stage = stagefit.stage_parameters(fits)
    later = stagefit.stage_parameters(later_fits)
    nominal, unit_f = comparator_thresholds(folder, "model_thresholds", header_path, netlist_path,
                                            stage_common, unit_size)
    with_mismatch, _ = comparator_thresholds(folder, "model_offsets", mismatch_path, netlist_path,
                                             stage_common, unit_size)

    # sampled top-plate noise, an estimate: the array from its units, cp from the netlist's
    # capacitors on the summing node, which leave out the devices' own capacitance
    array = units * unit_f
    sampled = math.sqrt(noise.top_plate_ktc(celsius, array, parasitic))

    values = parameters(stage, later, vref, with_mismatch, sampled)
    parameter_file = os.path.join(folder, "model_parameters.txt")
    stagefit.write_parameters(parameter_file, values,
                              f"written by model/bench.py at corner {corner}")
    records = run_model(folder, parameter_file, DECISION_TIME[corner])

    hits = histogram.counts(records["histogram"])
    worst, index = histogram.peak(histogram.dnl(hits))
    sndr = spectrum.analyse(records["sndr"], SNDR[1])
    sfdr = spectrum.analyse(records["sfdr"], SFDR[1])

    for label, measured in (("stage 1", points), ("stage 2", later_points)):
        for vin, code, vres in measured:
            print(f"{label}: vin {vin:+.5f} V  D {code:+d}  residue {vres:+.5f} V")
    print(f"worst DNL {worst:+.3f} LSB at code {index + 1}; "
          f"{units} units on each summing node, {feedback} of them cf, {unit_f * 1e15:.2f} fF each")
    print(f"dnl_lsb = {abs(worst):.4f}")
    print(f"missing_codes = {histogram.missing_codes(hits)}")
    print(f"sndr_db = {sndr['sndr_db']:.3f}")
    print(f"sfdr_db = {sfdr['sfdr_db']:.3f}")
    # stage 1's lines keep their plain names, and those used for stages 2 to 6 carry s2_
    for prefix, line_values, lines, reference, common in (("", stage, fits, vref, stage_common),
                                                         ("s2_", later, later_fits, later_vref, later_common)):
        for decision in ("m1", "0", "p1"):
            print(f"{prefix}gain_{decision} = {line_values[f'gain_{decision}']:.5f}")
            print(f"{prefix}vdac_{decision}_v = {line_values[f'vdac_{decision}']:.6f}")
            print(f"{prefix}line_{decision}_mv = {lines[{'m1': -1, '0': 0, 'p1': 1}[decision]][2] * 1e3:.4f}")
        print(f"{prefix}vos_mv = {line_values['vos_0'] * 1e3:.4f}")
        print(f"{prefix}vref_v = {reference:.6f}")
        print(f"{prefix}output_common_v = {common:.5f}")
    for name, typical, own in zip(COMPARATORS, nominal, with_mismatch):
        print(f"threshold_{name}_mv = {own * 1e3:.3f}")
        print(f"offset_{name}_mv = {(own - typical) * 1e3:.3f}")
    for position in ("s1_hi", "s1_lo", "s2_hi", "s2_lo", "flash_t0", "flash_t1", "flash_t2"):
        print(f"nominal_{position}_mv = {nominal[COMPARATORS.index(position)] * 1e3:.3f}")
    print(f"cp_ff = {parasitic * 1e15:.2f}")
    print(f"noise_uv = {sampled * 1e6:.2f}")
    print(f"decision_ns = {DECISION_TIME[corner]:.3f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(own.ru_utime + own.ru_stime + child_cpu()) / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

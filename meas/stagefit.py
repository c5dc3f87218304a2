"""Parameters of the pipeline model from block runs: residue lines, thresholds and sampled noise."""

import math
import re

import numpy as np

from . import residue
from .wrdata import MeasurementError, read_columns

DECISIONS = {-1: "m1", 0: "0", 1: "p1"}

# a residue point this far off its decision's line means the run or the line is wrong; the
# worst stage-1 residue error allowed is 2 mV
LINE_TOLERANCE = 5e-3


def fit_lines(points, least=3, tolerance=LINE_TOLERANCE):
    """Least-squares line residue = gain * vin + intercept for each decision.

    points are (vin, decision, residue) in volts. Returns {decision: (gain, intercept, worst
    distance from the line)}. Every decision needs `least` inputs at least 2 mV apart.
    """
    fits = {}
    for decision in DECISIONS:
        chosen = [(vin, residue) for vin, code, residue in points if code == decision]
        inputs = sorted(vin for vin, _ in chosen)
        distinct = 1 + sum(1 for a, b in zip(inputs, inputs[1:]) if b - a > 2e-3) if inputs else 0
        if distinct < least:
            raise MeasurementError(f"decision {decision:+d} has {distinct} distinct inputs, {least} needed")
        vin, residue = np.array(chosen).T
        gain, intercept = np.polyfit(vin, residue, 1)
        worst = float(np.max(np.abs(residue - (gain * vin + intercept))))
        if not (math.isfinite(gain) and math.isfinite(intercept)):
            raise MeasurementError(f"decision {decision:+d}: no finite line")
        if worst > tolerance:
            raise MeasurementError(f"decision {decision:+d}: a point lies {worst * 1e3:.2f} mV off its line")
        fits[decision] = (float(gain), float(intercept), worst)
    return fits


def residue_lines(path, count=9):
    """Measured points, their lines, the reference and the output common mode of one block run.

    The file holds residue.NAMES and then the output common mode, each after its own time
    column. Returns ((vin, decision, residue) of each measured sample, the fit_lines result,
    the mean reference, the mean common mode where the next stage samples).
    """
    data = read_columns(path, 2 * (len(residue.NAMES) + 1))
    measured = [sample for sample in residue.residue_errors(data) if sample.measured]
    if len(measured) != count:
        raise MeasurementError(f"{path}: {len(measured)} measured samples, {count} expected")
    points = [(sample.vin, sample.code, sample.vres) for sample in measured]
    fits = fit_lines(points)

    # common mode at the ends of amplify after the mark
    time = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(residue.NAMES + ["common"])}
    level = 0.75 * np.max(columns["sample"])
    ends = residue.falling_edges(time, columns["next"], level)
    ends = ends[np.interp(ends, time, columns["mark"]) > 0.5]
    if ends.size < count:
        raise MeasurementError(f"{path}: {ends.size} ends of amplify after the mark, {count} expected")
    common = float(np.mean(np.interp(ends, time, columns["common"])))
    reference = float(np.mean([sample.vref for sample in measured]))
    return points, fits, reference, common


def stage_parameters(fits):
    """gain, vdac and vos of each decision from the lines, residue = gain * vin - D * vdac + vos.

    The amplifier's offset is the intercept at D = 0 and is shared by all decisions, so the
    other intercepts give the DAC steps.
    """
    if set(fits) != set(DECISIONS):
        raise MeasurementError("a decision has no line")
    offset = fits[0][1]
    parameters = {}
    for decision, name in DECISIONS.items():
        gain, intercept, _ = fits[decision]
        parameters[f"gain_{name}"] = gain
        parameters[f"vdac_{name}"] = 0.0 if decision == 0 else (offset - intercept) / decision
        parameters[f"vos_{name}"] = offset
    return parameters


_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = _VALUE.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a spice number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def subcircuit(netlist, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or lines:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise MeasurementError(f"no complete subcircuit {name} in the netlist")


def summing_node(netlist, cell="couvra_mdac", node="sump", plates=("cfp", "cap", "cbp"),
                 feedback=("cfp",), unit="cap_cmim"):
    """Array units on one summing node and its other capacitors.

    Returns (array units, of which feedback units, their (w, l) in metres, parasitic farads),
    where the parasitic sums every plain capacitor from the node to a net other than its own
    array plates.
    """
    total = feedback_units = 0
    sizes = set()
    parasitic = 0.0
    for line in subcircuit(netlist, cell):
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and unit in words:
            at = words.index(unit)
            nets = words[1:at]
            if node not in nets:
                continue
            if len(nets) != 2:
                raise MeasurementError(f"{words[0]}: a {unit} has two terminals")
            plate = nets[1] if nets[0] == node else nets[0]
            if plate not in plates:
                raise MeasurementError(f"{words[0]}: a unit joins {node} to {plate}, not to a plate")
            keys = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
            if "w" not in keys or "l" not in keys:
                raise MeasurementError(f"{words[0]}: no w and l")
            sizes.add((spice_number(keys["w"]), spice_number(keys["l"])))
            total += 1
            feedback_units += plate in feedback
        elif name.startswith("c") and len(words) >= 4 and node in words[1:3]:
            other = words[2] if words[1] == node else words[1]
            if other not in plates:
                parasitic += spice_number(words[3])
    if total == 0 or feedback_units == 0:
        raise MeasurementError(f"no {unit} units on {node} of {cell}, or none on the feedback plate")
    if len(sizes) != 1:
        raise MeasurementError(f"the units on {node} differ in size: {sorted(sizes)}")
    return total, feedback_units, sizes.pop(), parasitic


def write_parameters(path, values, comment):
    """The model's parameter file: one 'name value' line each, with a comment line first."""
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in values.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            handle.write(f"{name} {value:.9g}\n")

"""Stage 1 thermal noise referred to the input, a .noise estimate, from the noise bench's terms."""

import argparse
import math
import os
import sys

from .wrdata import MeasurementError, read_text

BOLTZMANN = 1.380649e-23
STAGE_GAIN = 2

# the bench's 10 kohm rppd check gives about 13 nV/rtHz when the kit's resistors are noisy
RPPD_FLOOR_NV = 5

TERMS = {
    "temperature_c": "bench temperature",
    "units": "capacitor units per side, cs and cf together",
    "unit_f": "capacitance of one unit",
    "node_f": "capacitance of one summing node while sampling, array included",
    "array_v": "rms voltage across the array (bottom plates less top plate), differential, sampling",
    "summing_v": "rms summing-node voltage, differential, sampling",
    "difference_v": "rms of the array voltage less the summing-node voltage, sampling",
    "amplify_v": "rms voltage at the stage 1 outputs, amplify",
    "rppd_nv": "rppd check resistor noise at 1 kHz, nV/rtHz",
}


def read_terms(path):
    """The bench's terms as a dict, one 'name value' pair a line, every name of TERMS exactly once."""
    text = read_text(path)
    terms = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected a name and a value, found {line!r}")
        name, value = fields
        if name not in TERMS:
            raise MeasurementError(f"{path}:{number}: unknown term {name}")
        if name in terms:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            terms[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not math.isfinite(terms[name]):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return terms


def summing_parasitic(node, unit, units):
    """Summing-node parasitic per side and the array capacitance cs + cf, in farads."""
    if unit <= 0 or units < 1 or units != int(units):
        raise MeasurementError(f"bad array: {units} units of {unit} F")
    array = units * unit
    if node <= array:
        raise MeasurementError(f"summing node {node} F is not above the array's {array} F")
    return node - array, array


def referred_variance(array_v, summing_v, difference_v, ratio):
    """Variance of the sampled charge over cs + cf, in V^2.

    The charge held on the summing node is (cs + cf)(vb - vs) - cp vs, so the input sees the
    array voltage less cp / (cs + cf) of the summing-node voltage. The correlation of the two
    comes from the noise of their difference.
    """
    array, summing, difference = array_v ** 2, summing_v ** 2, difference_v ** 2
    covariance = (array + summing - difference) / 2
    if covariance ** 2 > array * summing * (1 + 1e-6):
        raise MeasurementError("the array, summing-node and difference noise do not fit together")
    variance = array + ratio ** 2 * summing - 2 * ratio * covariance
    if variance <= 0:
        raise MeasurementError("the referred sampling noise is not positive")
    return variance


def top_plate_ktc(temperature_c, array, parasitic):
    """Differential sampled kT/C of the top plate with its parasitic, 2kT(cs + cf + cp)/(cs + cf)^2, in V^2."""
    return 2 * BOLTZMANN * (temperature_c + 273.15) * (array + parasitic) / array ** 2


def estimate(terms):
    """Figures in uV and fF from the bench's terms."""
    if terms["rppd_nv"] < RPPD_FLOOR_NV:
        raise MeasurementError(f"rppd check shows {terms['rppd_nv']} nV/rtHz, no thermal noise")
    for name in ("array_v", "summing_v", "difference_v", "amplify_v"):
        if terms[name] <= 0:
            raise MeasurementError(f"{name} is not positive")
    parasitic, array = summing_parasitic(terms["node_f"], terms["unit_f"], terms["units"])
    sampling = referred_variance(terms["array_v"], terms["summing_v"], terms["difference_v"], parasitic / array)
    amplify = (terms["amplify_v"] / STAGE_GAIN) ** 2
    return {
        "cp_ff": parasitic * 1e15,
        "array_ff": array * 1e15,
        "ktc_uv": 1e6 * math.sqrt(top_plate_ktc(terms["temperature_c"], array, parasitic)),
        "sampling_uv": 1e6 * math.sqrt(sampling),
        "amplify_uv": 1e6 * math.sqrt(amplify),
        "input_uv": 1e6 * math.sqrt(sampling + amplify),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt"))
    args = parser.parse_args(argv)
    try:
        figures = estimate(read_terms(args.file))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f".noise estimate, input referred: sampling {figures['sampling_uv']:.3f} uV "
          f"with cp {figures['cp_ff']:.1f} fF per side against {figures['array_ff']:.1f} fF of array "
          f"(top-plate kT/C alone {figures['ktc_uv']:.3f} uV), amplify {figures['amplify_uv']:.3f} uV")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

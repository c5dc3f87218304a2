"""Merge the fingers that Magic writes as separate MOS devices back into one device each.

Magic's extraction of the drawn MDAC lists every finger of a multi-finger transistor as its own
device, which made the whole-converter benches about three times slower than the schematic.
Fingers in parallel (same model, length, gate and bulk, the same two diffusion nets in either
order) become one device with the summed width, ng set to their count and the junction areas
and perimeters summed on each net. Every other line, the capacitors included, is kept as is.
"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def mos_line(fields):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS device line."""
    name, drain, gate, source, bulk, model, *rest = fields
    parameters = {}
    for field in rest:
        key, sep, text = field.partition("=")
        if not sep:
            raise NetlistError(f"{name}: cannot read {field!r}")
        parameters[key] = text
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in parameters:
            raise NetlistError(f"{name}: no {key}")
    if "ng" in parameters and parameters["ng"] != "1":
        raise NetlistError(f"{name}: already has ng={parameters['ng']}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """The netlist lines with parallel fingers merged, in the order of each group's first finger."""
    out = []
    groups = OrderedDict()
    inside = False
    for raw in lines:
        fields = raw.split()
        if fields and fields[0].lower() == ".subckt":
            inside = True
        if fields and fields[0].lower() == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key, fingers in groups.items():
                out.append(merged_line(key, fingers))
            groups.clear()
            inside = False
        if inside and fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = mos_line(fields)
            first, second = sorted((drain, source))
            key = (model, parameters["l"], gate, bulk, first, second)
            groups.setdefault(key, []).append((name, drain, source, parameters))
            continue
        if raw.startswith("+"):
            raise NetlistError("continuation lines are not read")
        out.append(raw.rstrip("\n"))
    if inside:
        raise NetlistError("no .ends")
    return out


def merged_line(key, fingers):
    model, length, gate, bulk, first, second = key
    name, drain, source, _ = fingers[0]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    width = 0.0
    extra = {}
    for _, finger_drain, finger_source, parameters in fingers:
        width += value(parameters["w"])
        area[finger_drain] += value(parameters["ad"])
        area[finger_source] += value(parameters["as"])
        perimeter[finger_drain] += value(parameters["pd"])
        perimeter[finger_source] += value(parameters["ps"])
        for key_name, text in parameters.items():
            if key_name not in ("w", "l", "as", "ad", "ps", "pd"):
                if extra.setdefault(key_name, text) != text:
                    raise NetlistError(f"{name}: fingers differ in {key_name}")
    if drain == source:
        raise NetlistError(f"{name}: drain and source on one net")
    words = [name, drain, gate, source, bulk, model,
             f"w={width * 1e6:.6g}u", f"l={length}", f"ng={len(fingers)}",
             f"ad={area[drain] * 1e12:.6g}p", f"as={area[source] * 1e12:.6g}p",
             f"pd={perimeter[drain] * 1e6:.6g}u", f"ps={perimeter[source] * 1e6:.6g}u"]
    words += [f"{key_name}={text}" for key_name, text in extra.items()]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if line.split()[5:6] and line.split()[5] in MOS_MODELS)
    with open(args.target, "w") as handle:
        handle.write(f"* written by tools/merge_fingers.py from {args.source}: "
                     f"{before} fingers merged into {after} devices\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.target}: {before} fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

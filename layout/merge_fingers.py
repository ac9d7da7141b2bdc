#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    joins parallel fingers of an extracted netlist
# ==============================================================================
"""Join the parallel fingers of Magic's flat extraction into one device each.

Usage: merge_fingers.py EXTRACTED MERGED

Magic writes every finger of a multi-finger MOSFET as its own device, so the
extracted comparator holds 114 transistors where the schematic holds 42, and
ngspice spends most of a bench evaluating them. Fingers that share gate, bulk,
length and model and join the same pair of nets are summed into one device of
the total width, with the summed junction areas and perimeters. One device of
the total area takes one mismatch draw of that area, as the fingers' draws
average to. Devices and resistors whose terminals are all one net (the shorted
dummies) are dropped. Every capacitor and every other line is kept as Magic
wrote it.
"""

import re
import sys
from collections import OrderedDict

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    fields = line.split()
    nets, parameters, model = [], OrderedDict(), None
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            parameters[key.lower()] = text
        elif model is None and field.startswith("sky130_fd_pr__"):
            model = field
        else:
            nets.append(field)
    return fields[0], nets, model, parameters


def merge(text):
    output, groups = [], OrderedDict()
    dropped = 0
    for line in logical_lines(text):
        if not line.startswith(("X", "x")):
            output.append(("line", line))
            continue
        name, nets, model, parameters = parse_device(line)
        if model is None:
            output.append(("line", line))
            continue
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if "fet" not in model or len(nets) != 4:
            output.append(("line", line))
            continue

        # drain and source in a fixed order, with their areas to match
        drain, gate, source, bulk = nets
        parameters = {key: value(text) for key, text in parameters.items()}
        if drain > source:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters.get("as", 0.0), parameters.get("ad", 0.0)
            parameters["pd"], parameters["ps"] = parameters.get("ps", 0.0), parameters.get("pd", 0.0)
        extra = tuple(sorted((key, text) for key, text in parameters.items()
                             if key not in SUMMED))
        key = (model, drain, gate, source, bulk, extra)
        if key not in groups:
            groups[key] = {"name": name, "sums": {k: 0.0 for k in SUMMED}, "count": 0}
            output.append(("device", key))
        group = groups[key]
        group["count"] += 1
        for k in SUMMED:
            group["sums"][k] += parameters.get(k, 0.0)

    lines = []
    for kind, item in output:
        if kind == "line":
            lines.append(item)
            continue
        model, drain, gate, source, bulk, extra = item
        group = groups[item]
        sums = group["sums"]
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"{k}={sums[k]:.6g}" for k in ("ad", "pd", "as", "ps")]
        words += [f"w={sums['w']:.6g}"] + [f"{k}={v:.6g}" for k, v in extra]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", len(groups), dropped


def main(arguments):
    if len(arguments) != 2:
        sys.exit(__doc__.strip().splitlines()[2])
    source, target = arguments
    with open(source) as handle:
        text = handle.read()
    merged, devices, dropped = merge(text)
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by layout/merge_fingers.py from {source}\n")
        handle.write(merged)
    print(f"merge_fingers: {devices} transistors after merging, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main(sys.argv[1:])

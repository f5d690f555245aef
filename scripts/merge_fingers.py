#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py  parallel transistor fingers of an extraction as one device
# ============================================================================
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

usage: merge_fingers.py EXTRACTED.spice OUTPUT.spice

Magic writes every finger of a drawn transistor as a device of its own, so
int1's 77 devices become about 370, which triples the cost of the
whole-converter runs. Fingers with the same model, gate, bulk, length and
pair of channel nodes are written as one device with their summed width,
nf equal to their count, and the junction areas and perimeters that they
put on each node. Every other line, the parasitic capacitors among them, is
kept as it is.
"""

import argparse
import sys
from pathlib import Path

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
GEOMETRY = ("ad", "as", "pd", "ps", "w", "l")


class MergeError(Exception):
    pass


def parse_device(line):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a MOSFET
    line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unexpected word '{word}' in: {line}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"'{word}' is not a number in: {line}") from None
    missing = [key for key in GEOMETRY if key not in parameters]
    if missing:
        raise MergeError(f"{words[0]} lacks {', '.join(missing)}")
    unknown = set(parameters) - set(GEOMETRY) - {"nf", "m"}
    if unknown:
        raise MergeError(f"{words[0]} has parameters {', '.join(sorted(unknown))} that a merge would lose")
    if parameters.get("m", 1) != 1:
        raise MergeError(f"{words[0]} carries m, which a merge would lose")
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            continue
        name, drain, gate, source, bulk, model, parameters = device
        channel = tuple(sorted((drain, source)))
        key = (model, gate, bulk, parameters["l"], channel)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append(device)

    merged_lines = {}
    for index, key in order:
        devices = groups[key]
        model, gate, bulk, length, _channel = key
        name, drain, _gate, source, _bulk, _model, _parameters = devices[0]
        area, perimeter = {}, {}
        for _name, finger_drain, _g, finger_source, _b, _m, parameters in devices:
            for node, area_key, perimeter_key in ((finger_drain, "ad", "pd"), (finger_source, "as", "ps")):
                area[node] = area.get(node, 0.0) + parameters[area_key]
                perimeter[node] = perimeter.get(node, 0.0) + parameters[perimeter_key]
        width = sum(parameters["w"] for *_rest, parameters in devices)
        fingers = sum(parameters.get("nf", 1) for *_rest, parameters in devices)
        if drain == source:
            area_drain = area_source = area[drain] / 2
            perimeter_drain = perimeter_source = perimeter[drain] / 2
        else:
            area_drain, area_source = area[drain], area[source]
            perimeter_drain, perimeter_source = perimeter[drain], perimeter[source]
        merged_lines[index] = (f"{name} {drain} {gate} {source} {bulk} {model} "
                               f"ad={area_drain:.6g} pd={perimeter_drain:.6g} as={area_source:.6g} "
                               f"ps={perimeter_source:.6g} w={width:.6g} l={length:.6g} nf={fingers:g}")

    output = []
    for index, line in enumerate(lines):
        if index in merged_lines:
            output.append(merged_lines[index])
        elif parse_device(line) is None:
            output.append(line)
    before = sum(len(devices) for devices in groups.values())
    return "\n".join(output) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.extracted.read_text())
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/merge_fingers.py from {args.extracted.name}: "
              f"{before} transistor fingers as {after} devices\n")
    args.output.write_text(header + text)
    print(f"{args.output}: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())

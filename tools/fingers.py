#!/usr/bin/env python3
# ============================================================================
# fingers.py   Merge the extracted core's parallel fingers
# ============================================================================
# Writes build/extracted/lna_core_fingers.spice from Magic's extraction. Every
# finger of a multi-finger transistor comes out as its own device, which made
# a closed-loop transient of the channel eight times slower than on the
# schematic. Fingers of one model and size that share gate, body and the pair
# of diffusion nets become one device with nf, their summed width and the
# junction areas and perimeters that each net carries. Every other line is
# copied unchanged.

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def parameters(text, line):
    found = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"a transistor parameter without a value: {line}")
        try:
            found[key.lower()] = number(value)
        except ValueError as error:
            raise NetlistError(f"a transistor parameter that is not a number: {line}") from error
    for key in ("w", "l") + JUNCTIONS:
        if key not in found:
            raise NetlistError(f"a transistor without {key}: {line}")
    if found.get("nf", 1) != 1 or found.get("m", 1) != 1 or found.get("mult", 1) != 1:
        raise NetlistError(f"a transistor that is already multiplied: {line}")
    return found


def merge(text):
    """The netlist with parallel fingers merged, transistors placed where their first finger stood."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    groups = defaultdict(list)
    order = []
    for index, line in enumerate(lines):
        match = TRANSISTOR.match(line)
        if not match:
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest, line)
        key = (model.lower(), gate, body, frozenset((drain, source)), values["w"], values["l"])
        if key not in groups:
            order.append((index, key))
        groups[key].append((drain, source, values))

    merged = {}
    for index, key in order:
        fingers = groups[key]
        drain, source, _ = fingers[0]
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger_drain, finger_source, values in fingers:
            area[finger_drain] += values["ad"]
            perimeter[finger_drain] += values["pd"]
            area[finger_source] += values["as"]
            perimeter[finger_source] += values["ps"]
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
        model, gate, body, _, width, length = key
        name = TRANSISTOR.match(lines[index])[1]
        merged[index] = (f"{name} {drain} {gate} {source} {body} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                         f"as={area[source]:.6g} ps={perimeter[source]:.6g} w={width * len(fingers):.6g} "
                         f"l={length:.6g} nf={len(fingers)}")

    kept = []
    for index, line in enumerate(lines):
        if index in merged:
            kept.append(merged[index])
        elif not TRANSISTOR.match(line):
            kept.append(line)
    if not merged:
        raise NetlistError("the netlist holds no transistor")
    return "\n".join(kept) + "\n", len(merged), sum(len(fingers) for fingers in groups.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("extracted")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    text, devices, fingers = merge(Path(arguments.extracted).read_text())
    header = f"* merged from {arguments.extracted} by tools/fingers.py: {fingers} fingers into {devices} transistors\n"
    Path(arguments.output).write_text(header + text)
    print(f"{fingers} fingers into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())

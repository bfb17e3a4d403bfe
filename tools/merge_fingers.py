#!/usr/bin/env python3
"""Parallel fingers of an extraction merged into multi-finger devices"""
import argparse
import collections
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.rstrip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_mos(line):
    """Name, nodes (d g s b), model and parameters of a MOSFET line, or None for any other line"""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise MergeError(f"unexpected word '{word}' in: {line}")
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"parameter {key} is not a number in: {line}") from None
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise MergeError(f"no {key} in: {line}")
    if "nf" in params or "m" in params:
        raise MergeError(f"already a multi-finger or multiplied device: {line}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """Netlist text with every group of equal parallel fingers written as one device with nf"""
    lines = logical_lines(text)
    groups = collections.OrderedDict()
    first_line = {}
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        name, (drain, gate, source, bulk), model, params = device
        if drain == source:
            continue
        key = (model, gate, bulk, tuple(sorted((drain, source))), params["l"], params["w"])
        groups.setdefault(key, []).append((index, name, drain, source, params))
        first_line.setdefault(key, index)

    # write each group at the place of its first finger
    replace, drop = {}, set()
    for key, fingers in groups.items():
        model, gate, bulk, (node_a, node_b), length, width = key
        area = collections.Counter()
        perimeter = collections.Counter()
        for _, _, drain, source, params in fingers:
            area[drain] += params["ad"]
            perimeter[drain] += params["pd"]
            area[source] += params["as"]
            perimeter[source] += params["ps"]
        name = fingers[0][1]
        count = len(fingers)
        replace[first_line[key]] = (
            f"{name} {node_a} {gate} {node_b} {bulk} {model} w={width * count:.6g} l={length:.6g} nf={count} "
            f"ad={area[node_a]:.6g} as={area[node_b]:.6g} pd={perimeter[node_a]:.6g} ps={perimeter[node_b]:.6g}")
        drop.update(index for index, *_ in fingers[1:])

    # drop the extractor's label, since the configuration labels this netlist as the project's own
    out = []
    for index, line in enumerate(lines):
        if index in drop or re.fullmatch(r"\*\s*\w+\s*,\s*extracted by .*", line.strip(), re.I):
            continue
        out.append(replace.get(index, line))
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(out) + "\n", before, len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of a Magic extraction")
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        with open(args.source) as handle:
            text = handle.read()
        if ".subckt" not in text.lower():
            raise MergeError(f"{args.source} holds no .subckt")
        merged, before, after = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: {before} fingers into {after} devices, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

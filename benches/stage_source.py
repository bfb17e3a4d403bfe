#!/usr/bin/env python3
"""Source of the CTLE stage in a simulated netlist"""
import argparse
import os
import re
import sys
import tomllib
from decimal import Decimal

CELL = "ctle_stage"
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$", re.I)
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*$", re.I)


class SourceError(Exception):
    pass


def number(word):
    """A SPICE number as an exact decimal, so that sums of fF come out exactly"""
    match = VALUE.match(word.strip("'{}"))
    if not match:
        raise SourceError(f"capacitor value '{word}' is not a number")
    return Decimal(match[1]).scaleb(SCALES.get(match[2].lower(), 0))


def read_netlist(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None


def find_cell(text, cell=CELL):
    """Header comment and logical lines of the first definition of the cell"""
    lines = text.splitlines()

    # find the first definition, which is the one ngspice keeps
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise SourceError(f"no .subckt {cell} in the netlist")

    # take the comment block just above it, and its extraction label if it has one
    # signoff writes '* CELL, extracted by the project' and then '* CELL' above a netlist of the
    # project's own, and the label alone above Magic's.
    block = []
    for line in reversed(lines[:start]):
        if not line.strip():
            continue
        if not line.lstrip().startswith("*"):
            break
        block.append(line.strip())
    labels = [line for line in block if re.fullmatch(rf"\*\s*{re.escape(cell)}\s*,\s*extracted by .+", line, re.I)]
    header = labels[0] if labels else (block[0] if block else "")

    # join continuations up to .ends
    body = []
    for line in lines[start:]:
        stripped = line.split(";")[0].strip()
        if stripped.startswith("+") and body:
            body[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            body.append(stripped)
        if stripped.lower().startswith(".ends"):
            break
    else:
        raise SourceError(f".subckt {cell} has no .ends")
    return header, body


def elements(body):
    """(name, nodes and parameters) of every element line inside the cell"""
    return [(line.split()[0], line.split()[1:]) for line in body[1:-1] if not line.startswith(".")]


def nodes(name, words):
    plain = [word for word in words if "=" not in word]
    kind = name[0].lower()
    if kind == "x":
        return plain[:-1]
    if kind == "m":
        return plain[:4]
    if kind == "q":
        return plain[:3]
    return plain[:2]


def capacitors(body):
    found = []
    for name, words in elements(body):
        if name[0].lower() != "c":
            continue
        if len(words) < 3:
            raise SourceError(f"capacitor line '{name} {' '.join(words)}' is too short")
        value = words[2].split("=", 1)[1] if words[2].lower().startswith("c=") else words[2]
        count = Decimal(1)
        for word in words[3:]:
            key, _, setting = word.partition("=")
            if key.lower() == "m":
                count = number(setting)
            elif key.lower() not in ("tc1", "tc2", "temp", "dtemp"):
                raise SourceError(f"capacitor line '{name} {' '.join(words)}' has a term that is not understood: {word}")
        found.append((name, words[0].lower(), words[1].lower(), number(value) * count))
    return found


def kit_devices(body):
    return [name for name, words in elements(body) if name[0].lower() == "x" and any(KIT_DEVICE.match(word) for word in words)]


def source(text, cell=CELL):
    """'extracted by Magic' or 'extracted by the project'. Raise for the schematic or an unknown source."""
    header, body = find_cell(text, cell)

    # The header is signoff's own label. It writes '* CELL' above a schematic and
    # '* CELL, extracted by ...' above an extraction.
    marker = re.fullmatch(rf"\*\s*{re.escape(cell)}\s*,\s*(extracted by .+?)\s*", header, re.I)
    if re.fullmatch(rf"\*\s*{re.escape(cell)}\s*", header, re.I):
        raise SourceError(f"{cell} is the schematic, not the extraction")
    if not marker:
        shown = f"'{header}'" if header else "none"
        raise SourceError(f"{cell} has no signoff header above its .subckt (found {shown}), so its source is unknown")

    # check that the body looks like an extraction too
    if not capacitors(body):
        raise SourceError(f"{cell} is labelled '{marker[1]}' but holds no parasitic capacitor")
    if not kit_devices(body):
        raise SourceError(f"{cell} is labelled '{marker[1]}' but holds no kit device")
    return marker[1]


def net_capacitance_ff(text, net, cell=CELL):
    """Every capacitor of the cell with the net on either end, to ground or coupling, in fF"""
    _, body = find_cell(text, cell)
    wanted = net.lower()
    nets = {word.lower() for word in body[0].split()[2:] if "=" not in word}
    for name, words in elements(body):
        nets.update(word.lower() for word in nodes(name, words))
    if wanted not in nets:
        raise SourceError(f"no net {net} in {cell}")
    total = sum(value for _, first, second, value in capacitors(body) if wanted in (first, second) and first != second)
    return float(Decimal(total).scaleb(15))


def drawn_netlists(root):
    """Netlist and label of every drawn cell of signoff/rx.toml, as signoff would simulate them"""
    with open(os.path.join(root, "signoff", "rx.toml"), "rb") as handle:
        config = tomllib.load(handle)
    found = {}
    for cell in config.get("cell", []):
        if not cell.get("layout"):
            continue
        path = cell.get("extracted", "")
        for name, value in config.get("vars", {}).items():
            path = path.replace(f"${name}", value)
        if path:
            found[cell["name"]] = (os.path.join(root, path), f"* {cell['name']}, extracted by the project")
        else:
            found[cell["name"]] = (os.path.join(root, "build", "extracted", f"{cell['name']}.spice"), "")
    return found


def main():
    parser = argparse.ArgumentParser(description="Tell whether the CTLE stage in a netlist is the extraction")
    parser.add_argument("netlist", help="cells.spice of a deck run, or $SIGNOFF_NETLIST")
    parser.add_argument("--net", action="append", default=[], help="print the extracted capacitance on this net")
    arguments = parser.parse_args()

    try:
        text = read_netlist(arguments.netlist)
        found = source(text)
        print(f"stage_source: {CELL} in {arguments.netlist} is the extraction ({found})")
        for net in arguments.net:
            print(f"{CELL}_{net}_extracted_ff = {net_capacitance_ff(text, net):.6g}")
    except SourceError as error:
        print(f"stage_source: {arguments.netlist}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Transistor-only check of the lane's netlist"""
import re
import sys

KIT = re.compile(r"^sky130_fd_pr__\w+$")


def logical_lines(text):
    """Join continuation lines and drop comments, inline ones too"""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(";")[0].strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def problems(text):
    """Elements that are not kit devices, subcircuits or wire capacitors named CW"""
    found, subckts, instances = [], set(), []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckts.add(words[1].lower())
            continue
        if head.startswith("."):
            continue
        kind = head[0]
        if kind == "x":
            model = next((word for word in reversed(words[1:]) if "=" not in word), "")
            instances.append((line, model.lower()))
        elif kind == "r" and len(words) >= 4 and KIT.match(words[3]):
            continue
        elif head.startswith("cw") and len(words) == 4:
            # Wire capacitors are named CW, the schematic's estimates and Magic's extracted ones alike.
            continue
        else:
            found.append(line)
    for line, model in instances:
        if model not in subckts and not KIT.match(model):
            found.append(line)
    if not subckts:
        found.append("(no .subckt in the netlist)")
    return found


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: netlist_guard.py NETLIST ...")
    text = ""
    for path in sys.argv[1:]:
        with open(path) as handle:
            text += handle.read() + "\n"
    found = problems(text)
    for line in found:
        print(f"netlist_guard: not a kit device or wire estimate: {line}", file=sys.stderr)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()

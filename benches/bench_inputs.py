#!/usr/bin/env python3
"""Inputs that the transistor benches read"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class InputError(Exception):
    pass


def channel_delay(name):
    """Absolute delay of a channel in s, from the channel tool's summary"""
    path = os.path.join(ROOT, "build", "channel", "channels.txt")
    if not os.path.exists(path):
        raise InputError(f"{path} is missing; run make channels")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] == name.removeprefix("chan_"):
                return float(fields[2]) * 1e-9
    raise InputError(f"no channel {name} in {path}")


def subckt_ports(path, name):
    """Port list of a subcircuit, parameters left out"""
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise InputError(f"{path} has no .subckt {name} line")
    return [port for port in match.group(1).split() if "=" not in port]

#!/usr/bin/env python3
"""Registered analog outputs and synchronised resets"""
import argparse
import json
import re
import sys

ANALOG_OUTPUTS = ("pi_therm", "pi_si", "pi_sq", "ctle_long", "rs1", "rs2", "cs1", "cs2",
                  "cal", "trim_d0", "trim_d1", "trim_e0", "trim_e1")
RESET = "rst_n"

GATES = {
    "$_BUF_", "$_NOT_", "$_AND_", "$_NAND_", "$_OR_", "$_NOR_", "$_XOR_", "$_XNOR_",
    "$_ANDNOT_", "$_ORNOT_", "$_MUX_", "$_NMUX_", "$_MUX4_", "$_MUX8_", "$_MUX16_",
    "$_AOI3_", "$_OAI3_", "$_AOI4_", "$_OAI4_",
}
FLOP = re.compile(r"^\$_(DFF|DFFE|DFFSR|DFFSRE|SDFF|SDFFE|SDFFCE|ALDFF|ALDFFE)_([NP])[NP01]*_$")
ASYNC_PINS = {
    "DFF": ("R",), "DFFE": ("R",), "DFFSR": ("S", "R"), "DFFSRE": ("S", "R"),
    "ALDFF": ("L",), "ALDFFE": ("L",),
}
SYNC_STAGE = re.compile(r"^\$_DFF_[NP]N0_$")


class NetlistError(Exception):
    pass


def say(text):
    print(f"netlist_rules: {text}", flush=True)


def load_top(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
        modules = design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} has no modules")
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0")]
    if len(tops) != 1:
        raise NetlistError(f"{path} has {len(tops)} top modules, expected exactly one")
    return tops[0], modules[tops[0]]


class Netlist:
    def __init__(self, module):
        self.ports = module.get("ports", {})
        self.cells = module.get("cells", {})
        self.names = {}
        self.drivers = {}
        self.flops = {}

        # name each bit after its shortest public net
        ranked = sorted(module.get("netnames", {}).items(),
                        key=lambda item: (item[1].get("hide_name", 0), item[0].count("."), item[0]))
        for name, net in reversed(ranked):
            offset = net.get("offset", 0)
            for index, bit in enumerate(net["bits"]):
                if isinstance(bit, int):
                    self.names[bit] = f"{name}[{offset + index}]" if len(net["bits"]) > 1 else name

        # sort cells into gates and flops
        for cell_name, cell in self.cells.items():
            kind = cell["type"]
            match = FLOP.match(kind)
            if match:
                self.flops[cell_name] = (match.group(1), match.group(2))
            elif kind not in GATES:
                raise NetlistError(f"cell {cell_name} of type {kind} is neither a generic gate "
                                   "nor a flop (is the design flattened and mapped?)")
            for pin, direction in cell["port_directions"].items():
                if direction == "output":
                    for bit in cell["connections"][pin]:
                        self.drivers[bit] = (cell_name, pin)

        # add the inputs as drivers of their own bits
        for port_name, port in self.ports.items():
            if port["direction"] == "input":
                for bit in port["bits"]:
                    self.drivers[bit] = (None, port_name)

    def pin(self, cell_name, pin):
        return self.cells[cell_name]["connections"][pin][0]

    def flop_name(self, cell_name):
        return self.names.get(self.pin(cell_name, "Q"), cell_name)

    def source(self, cell_name):
        src = self.cells[cell_name].get("attributes", {}).get("src", "")
        return f" at {src.split('|')[0].rsplit('.', 1)[0]}" if src else ""

    def describe(self, bit):
        """What drives a bit, in words"""
        if isinstance(bit, str):
            return f"constant {bit}"
        if bit not in self.drivers:
            return "nothing"
        cell_name, pin = self.drivers[bit]
        if cell_name is None:
            return f"input {self.names.get(bit, pin)}"
        if cell_name in self.flops:
            return f"flop {self.flop_name(cell_name)}"
        return f"gate {self.cells[cell_name]['type']}{self.source(cell_name)}"

    def clock(self, cell_name):
        """Root net of a flop's clock and the edge it uses there"""
        bit = self.pin(cell_name, "C")
        rising = self.flops[cell_name][1] == "P"
        seen = set()
        while bit in self.drivers and self.drivers[bit][0] is not None:
            if bit in seen:
                raise NetlistError(f"the clock of {self.flop_name(cell_name)} runs in a loop")
            seen.add(bit)
            driver, _ = self.drivers[bit]
            kind = self.cells[driver]["type"]
            if kind not in ("$_NOT_", "$_BUF_"):
                break
            rising ^= kind == "$_NOT_"
            bit = self.pin(driver, "A")
        return self.names.get(bit, str(bit)), "rising" if rising else "falling"


def check_outputs(netlist):
    """Offending analog output bits"""
    offences = []
    for name in ANALOG_OUTPUTS:
        port = netlist.ports.get(name)
        if port is None or port["direction"] != "output":
            offences.append(f"output {name} not found")
            continue
        for index, bit in enumerate(port["bits"]):
            label = f"{name}[{index}]" if len(port["bits"]) > 1 else name
            if bit in ("0", "1"):
                say(f"output {label} is tied to {bit}")
                continue
            driver = netlist.drivers.get(bit)
            if driver and driver[0] in netlist.flops and driver[1] == "Q":
                continue
            offences.append(f"output {label} offends: driven by {netlist.describe(bit)}, not a flop")
    return offences


def find_synchronisers(netlist, reset_bit):
    """Two-stage synchronisers as (domain, edge, first stage, second stage)"""
    stages = {}
    for cell_name in netlist.flops:
        cell = netlist.cells[cell_name]
        if SYNC_STAGE.match(cell["type"]) and netlist.pin(cell_name, "R") == reset_bit:
            stages[netlist.pin(cell_name, "Q")] = cell_name
    found = []
    for second in stages.values():
        first = netlist.drivers.get(netlist.pin(second, "D"), (None, None))[0]
        if first in stages.values() and netlist.pin(first, "D") == "1":
            found.append((*netlist.clock(second), first, second))
    return found


def check_resets(netlist):
    """Offending flops, and the synchronisers that serve each domain"""
    reset_port = netlist.ports.get(RESET)
    if reset_port is None or reset_port["direction"] != "input" or len(reset_port["bits"]) != 1:
        raise NetlistError(f"no one-bit input {RESET}")
    reset_bit = reset_port["bits"][0]
    offences = []

    # take each domain's edges from every flop outside a synchroniser
    synchronisers = find_synchronisers(netlist, reset_bit)
    in_synchroniser = {cell for sync in synchronisers for cell in sync[2:]}
    edges = {}
    for cell_name in netlist.flops:
        if cell_name not in in_synchroniser:
            domain, edge = netlist.clock(cell_name)
            counts = edges.setdefault(domain, {})
            counts[edge] = counts.get(edge, 0) + 1

    # keep the synchronisers on the edge that clocks most of their domain's flops
    # The flops on the other edge then leave reset half a cycle after the release, which the
    # flow's recovery and removal checks time. A tie is served on the falling edge.
    served = {}
    accepted = set()
    for domain, edge, first, second in synchronisers:
        used = edges.get(domain, {edge: 1})
        wanted = max(sorted(used), key=lambda name: (used[name], name == "falling"))
        name = f"{netlist.flop_name(first)} -> {netlist.flop_name(second)}"
        if netlist.clock(first) != (domain, edge):
            say(f"synchroniser {name} refused: its stages are on different clocks or edges")
        elif edge != wanted:
            say(f"synchroniser {name} refused: on the {edge} edge of {domain}, "
                f"which is served on the {wanted} edge")
        else:
            say(f"synchroniser {name} serves {domain} on the {edge} edge")
            served.setdefault(netlist.pin(second, "Q"), domain)
            accepted.update((first, second))
    if not served:
        offences.append("no synchroniser found")

    # check every other asynchronous pin against its own domain's synchroniser
    for cell_name, (kind, _) in sorted(netlist.flops.items(), key=lambda item: netlist.flop_name(item[0])):
        if cell_name in accepted:
            continue
        domain, edge = netlist.clock(cell_name)
        for pin in ASYNC_PINS.get(kind, ()):
            if pin not in netlist.cells[cell_name]["connections"]:
                continue
            bit = netlist.pin(cell_name, pin)
            if served.get(bit) == domain:
                continue
            driver = f"the {served[bit]} synchroniser" if bit in served else netlist.describe(bit)
            if bit == reset_bit:
                driver = f"{RESET} directly"
            offences.append(f"flop {netlist.flop_name(cell_name)} ({domain} {edge}) offends: "
                            f"pin {pin} driven by {driver}, not by the {domain} synchroniser")
    return offences, edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON of the flattened design in generic cells")
    args = parser.parse_args()

    try:
        say(f"reading {args.netlist}")
        top, module = load_top(args.netlist)
        netlist = Netlist(module)
        if not netlist.flops:
            raise NetlistError(f"{top} has no flop")
        say(f"{top}: {len(netlist.flops)} flops")
        output_offences = check_outputs(netlist)
        reset_offences, edges = check_resets(netlist)
    except NetlistError as error:
        say(f"error: {error}")
        return 1
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        say(f"error: garbled netlist, {type(error).__name__} {error}")
        return 1

    # list the clocks and every offence
    for domain, used in sorted(edges.items()):
        say(f"clock {domain}: {' and '.join(sorted(used))} edge{'s' if len(used) > 1 else ''}")
    for line in output_offences + reset_offences:
        say(line)
    say(f"analog outputs: {len(output_offences)} offences")
    say(f"asynchronous resets: {len(reset_offences)} offences")
    if output_offences or reset_offences:
        say("rules broken")
        return 1
    say("rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())

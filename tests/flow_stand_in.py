#!/usr/bin/env python3
"""A stand-in netlist with the ports of rtl/rx_logic.sv, for reading the flow's SDC in OpenSTA

A sky130 flop on ck4's falling edge takes each din and ein bit, a ck8 flop takes every other input
bit, and a ck8 flop drives every output bit, on the falling edge for the lines that the loop steps
there. rst_n reaches a two-flop synchroniser in each domain, which resets the other flops.
usage: flow_stand_in.py OUT.v
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    text = open(os.path.join(ROOT, "rtl", "rx_logic.sv")).read()
    ports = re.findall(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", text, re.M)
    if not ports:
        sys.exit("flow_stand_in: no ports found in rtl/rx_logic.sv")
    declarations, cells, wires = [], [], []
    wires += ["  wire ck4_first, ck4_reset, ck8_first, ck8_reset;"]
    cells += ["  sky130_fd_sc_hd__dfrtn_1 s1 (.CLK_N(ck4), .D(1'b1), .RESET_B(rst_n), .Q(ck4_first));",
              "  sky130_fd_sc_hd__dfrtn_1 s2 (.CLK_N(ck4), .D(ck4_first), .RESET_B(rst_n), .Q(ck4_reset));",
              "  sky130_fd_sc_hd__dfrtp_1 s3 (.CLK(ck8), .D(1'b1), .RESET_B(rst_n), .Q(ck8_first));",
              "  sky130_fd_sc_hd__dfrtp_1 s4 (.CLK(ck8), .D(ck8_first), .RESET_B(rst_n), .Q(ck8_reset));"]
    falling = ("pi_therm", "pi_si", "pi_sq", "pi_code")
    for direction, high, name in ports:
        declarations.append(f"  {direction} {'[' + high + ':0] ' if high else ''}{name};")
        if name in ("ck4", "ck8", "rst_n"):
            continue
        for bit in range(int(high) + 1 if high else 1):
            signal = f"{name}[{bit}]" if high else name
            n = len(cells) + 1
            if direction == "input" and name in ("din", "ein"):
                wires.append(f"  wire q{n};")
                cells.append(f"  sky130_fd_sc_hd__dfrtn_1 f{n} (.CLK_N(ck4), .D({signal}), .RESET_B(ck4_reset), .Q(q{n}));")
            elif direction == "input":
                wires.append(f"  wire q{n};")
                cells.append(f"  sky130_fd_sc_hd__dfrtp_1 f{n} (.CLK(ck8), .D({signal}), .RESET_B(ck8_reset), .Q(q{n}));")
            elif name in falling:
                cells.append(f"  sky130_fd_sc_hd__dfrtn_1 f{n} (.CLK_N(ck8), .D(reg_write), .RESET_B(ck8_reset), .Q({signal}));")
            else:
                cells.append(f"  sky130_fd_sc_hd__dfrtp_1 f{n} (.CLK(ck8), .D(reg_write), .RESET_B(ck8_reset), .Q({signal}));")
    names = ", ".join(name for _, _, name in ports)
    with open(sys.argv[1], "w") as handle:
        handle.write(f"module rx_logic ({names});\n" + "\n".join(declarations + wires + cells) + "\nendmodule\n")


if __name__ == "__main__":
    main()

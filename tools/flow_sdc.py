#!/usr/bin/env python3
"""Write the logic's SDC for the flow from the clock timing table

The table is flow/clock_timing.csv, written by make clock-timing. The SDC takes from it, over every
corner in the table, the least and the greatest of each figure:
  - ck4 and ck8 carry the divider's insertion delays from its input clock as early and late source
    latencies, rising and falling;
  - din and ein carry the demultiplexer outputs' least and greatest delay from ck4's rise as their
    min and max input delays;
  - the clock ports and din and ein get the greatest 20-80 % transition measured on those nets;
  - ck4 and ck8 carry the PI's step and INL as setup uncertainty.
The table is refused when any file it was measured from has changed since (its sources_sha256).
"""
import argparse
import csv
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import clock_timing  # noqa: E402

# The divided clocks come from the interpolated clock, so a code step moves their next edge. The
# logic steps the PI by one code (15.625 ps) at most, and the interpolator may lie a further 15
# degrees of the 1 GHz clock (41.667 ps, its INL bound in the specification) from where the step
# should put it.
PI_STEP_NS = 1.0 / 64
PI_INL_NS = 15.0 / 360
PI_UNCERTAINTY_NS = PI_STEP_NS + PI_INL_NS

FIGURES = ["ck4_rise_latency", "ck4_fall_latency", "ck8_rise_latency", "ck8_fall_latency", "q_delay",
           "ck4_rise_transition", "ck4_fall_transition", "ck8_rise_transition", "ck8_fall_transition",
           "q_transition"]


class TableError(Exception):
    pass


def read_table(path, root=clock_timing.ROOT, check_sources=True):
    """Least and greatest of each figure over the table's corners, and the corners"""
    if not os.path.exists(path):
        raise TableError(f"{path} is missing; run make clock-timing")
    digest, rows = None, []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for line in lines:
        if line.startswith("# sources_sha256 "):
            digest = line.split()[2]
    if digest is None:
        raise TableError(f"{path} records no sources_sha256")
    if check_sources and digest != clock_timing.sources_digest(root):
        raise TableError(f"{path} is stale: a file it was measured from has changed "
                         f"({' '.join(clock_timing.SOURCES)}); run make clock-timing")
    body = [line for line in lines if line and not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != ["corner", "figure", "least_ns", "greatest_ns", "edges"]:
        raise TableError(f"{path} has columns {reader.fieldnames}")
    for number, row in enumerate(reader, start=2):
        try:
            least, greatest, edges = float(row["least_ns"]), float(row["greatest_ns"]), int(row["edges"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {number} of the table is not numbers: {row}") from None
        if not 0 <= least <= greatest or edges < 1:
            raise TableError(f"{path}: row {number} is out of order or empty: {row}")
        rows.append((row["corner"], row["figure"], least, greatest))

    corners = sorted({corner for corner, *_ in rows})
    for corner in clock_timing.CORNERS:
        if corner not in corners:
            raise TableError(f"{path} has no rows at {corner}")
    span = {}
    for figure in FIGURES:
        found = {corner: (least, greatest) for corner, name, least, greatest in rows if name == figure}
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise TableError(f"{path} has no {figure} at {', '.join(missing)}")
        span[figure] = (min(v[0] for v in found.values()), max(v[1] for v in found.values()))
    return span, corners


def sdc_text(span, corners, table):
    def lat(figure):
        return span[f"{figure}_latency"]

    ck4_rise, ck4_fall, ck8_rise, ck8_fall = lat("ck4_rise"), lat("ck4_fall"), lat("ck8_rise"), lat("ck8_fall")
    q_least, q_greatest = span["q_delay"]
    clock_slew = max(span[f"{c}_{e}_transition"][1] for c in ("ck4", "ck8") for e in ("rise", "fall"))
    q_slew = span["q_transition"][1]
    f = "{:.4f}".format
    return f"""\
# SDC of rx_logic for the stock OpenROAD flow, written by tools/flow_sdc.py from {table}
# (make clock-timing) over the corners {', '.join(corners)}. Do not edit: change the generator.
# Times in ns.

# The flow sources this file again after the clock tree (flow/post_cts.tcl), with clock_tree_built set.
if {{![info exists ::clock_tree_built]}} {{
  set ::clock_tree_built 0
}}

# ck4: 250 MHz from the lane's divider. Its ideal rising edges stand for the rises of the divider's
# input clock (dck) that the divider turns into ck4 edges.
create_clock -name ck4 -period 4.0 -waveform {{0.0 2.0}} [get_ports ck4]

# ck8: 125 MHz from the same counter. Each of its edges falls on a falling edge of ck4 (the counter's
# bits change together), so it is declared from ck4 with both edges on ck4's falling edges.
# The ports have no path between them, so OpenSTA warns STA-1062 and takes ck8's source latency
# from the set_clock_latency below alone.
create_generated_clock -name ck8 -source [get_ports ck4] -edges {{2 4 6}} [get_ports ck8]

# divider insertion delays from dck's rise to each port, least and greatest over the corners
set_clock_latency -source -rise -early {f(ck4_rise[0])} [get_clocks ck4]
set_clock_latency -source -rise -late {f(ck4_rise[1])} [get_clocks ck4]
set_clock_latency -source -fall -early {f(ck4_fall[0])} [get_clocks ck4]
set_clock_latency -source -fall -late {f(ck4_fall[1])} [get_clocks ck4]
set_clock_latency -source -rise -early {f(ck8_rise[0])} [get_clocks ck8]
set_clock_latency -source -rise -late {f(ck8_rise[1])} [get_clocks ck8]
set_clock_latency -source -fall -early {f(ck8_fall[0])} [get_clocks ck8]
set_clock_latency -source -fall -late {f(ck8_fall[1])} [get_clocks ck8]

# the divider's output edges, 20-80 %, greatest over the corners
set_input_transition {f(clock_slew)} [get_ports {{ck4 ck8}}]

# A PI step of one code (0.0156) plus the PI's INL bound of 15 degrees at 1 GHz (0.0417) can shorten
# a cycle of ck4 and ck8, which the divider makes from the stepped clock. It is taken for setup
# alone: every hold check but the pair's compares an edge with itself, and the pair loads 4 ns after
# the ck8 edge that its hold is checked against.
set_clock_uncertainty -setup {f(PI_UNCERTAINTY_NS)} [get_clocks {{ck4 ck8}}]

if {{$::clock_tree_built}} {{
  set_propagated_clock [all_clocks]
}}

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# din and ein: the demultiplexer outputs change {f(q_least)} to {f(q_greatest)} ns after ck4 rises at the
# divider's output (ck4 rise to q, least and greatest over the corners), with their greatest transition
set demux_inputs [get_ports {{din[*] ein[*]}}]
set_input_delay -clock ck4 -min {f(q_least)} $demux_inputs
set_input_delay -clock ck4 -max {f(q_greatest)} $demux_inputs
set_input_transition {f(q_slew)} $demux_inputs

# Budgets of the other ports, all on ck8, the clock of the register bus and of every output:
# - register bus (reg_write, reg_addr, reg_wdata): driven by a ck8 flop of the bus host, valid from
#   0.5 ns (its clock to output) to 2.0 ns (a quarter of the period) after ck8 rises;
# - outputs: the receivers need them 2.0 ns before the next edge of ck8 of the kind that launched
#   them and no earlier than that edge (hold 0 ns). The loop steps the interpolator lines and the PI
#   code on the falling edge, and every other output changes on the rising edge;
# - inputs are driven by a sky130 buffer of drive 4, and each output sees 10 fF.
set bus_inputs [get_ports {{reg_write reg_addr[*] reg_wdata[*] rst_n}}]
set_input_delay -clock ck8 -min 0.5 $bus_inputs
set_input_delay -clock ck8 -max 2.0 $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $bus_inputs
set falling_outputs [get_ports {{pi_therm[*] pi_si pi_sq pi_code[*]}}]
set rising_outputs [get_ports {{reg_rdata[*] word[*] boost[*] ctle_long rs1[*] rs2[*] cs1[*] cs2[*] cal trim_d0[*] trim_d1[*]
  trim_e0[*] trim_e1[*] prbs_lock trained timeout}}]
set_output_delay -clock ck8 -min 0.0 $rising_outputs
set_output_delay -clock ck8 -max 2.0 $rising_outputs
set_output_delay -clock ck8 -clock_fall -min 0.0 $falling_outputs
set_output_delay -clock ck8 -clock_fall -max 2.0 $falling_outputs
set_load 0.010 [all_outputs]

# rst_n reaches only the first stages of the two reset synchronisers, which take it asynchronously.
# The recovery and removal checks that count start at the synchronisers' outputs.
set_false_path -from [get_ports rst_n]

# Every path from ck4 to ck8 starts at the gearbox's pair, which loads only on the falling edges of
# ck4 at which ck8 falls, 4 ns before ck8 rises. It never changes on a falling edge of ck4 that
# coincides with a rising edge of ck8, so hold is checked against the ck8 edge a period earlier.
set_multicycle_path -hold 1 -from [get_clocks ck4] -to [get_clocks ck8]
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--table", default=os.path.join(clock_timing.ROOT, "flow", "clock_timing.csv"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        span, corners = read_table(args.table)
    except (TableError, clock_timing.TimingError) as error:
        sys.exit(f"flow_sdc: {error}")
    table = os.path.relpath(os.path.abspath(args.table), clock_timing.ROOT)
    with open(args.out, "w") as handle:
        handle.write(sdc_text(span, corners, table))
    print(f"flow_sdc: wrote {args.out}")


if __name__ == "__main__":
    main()

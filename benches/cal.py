#!/usr/bin/env python3
"""Calibration residual bench"""
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench_inputs  # noqa: E402
import codes  # noqa: E402
import netlist_guard  # noqa: E402

UI = 500e-12
TX_START = 2e-9
PERIODS = 2
PATTERN_UI = 127
# The trained settings of tt in the sign-off run of 0843df9. Calibration must hold at any
# setting, so one fixed setting a line is enough.
BOOST = {"long": 16, "short": 5}
SETTLE = 10e-9
STEP = 20e-12
MEASURE = os.path.join(ROOT, "build", "bin", "rxmeasure")
SLICER_PORTS = ["inp", "inn", "clk", "q", "qb"] + [f"trim_{bit}" for bit in range(6)] + ["vdd", "vss"]
# data and edge clocks as the lane's clock buffers give them, delays in ps
CLOCKS = {"dck": 0, "eck": 250, "dckb": 500, "eckb": 750}


def say(text):
    print(f"cal: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(text)
    sys.exit(1)


def channel_delay(name):
    try:
        return bench_inputs.channel_delay(name)
    except bench_inputs.InputError as error:
        fail(str(error))


def subckt_ports(path, name):
    try:
        return bench_inputs.subckt_ports(path, name)
    except bench_inputs.InputError as error:
        fail(str(error))


def ctle_levels(boost, ports):
    """Level of every control port of the CTLE with cal high"""
    row = codes.ctle_bits(boost)
    levels = {"long": int(row["long"]), "cal": 1}
    for bank in ("rs1", "cs1", "rs2", "cs2"):
        width = sum(1 for port in ports if re.fullmatch(rf"{bank}_\d+", port))
        if width == 0:
            fail(f"spice/ctle.sp has no {bank} bank ports")
        levels.update(codes.bank_levels(bank, row[bank], width))
    for port in ("long", "cal"):
        if port not in ports:
            fail(f"spice/ctle.sp has no {port} port")
    return levels


def transmitter(bits, invert):
    command = [MEASURE, "pwl", "--bits", str(bits), "--ui", str(UI), "--edge", "20e-12",
               "--one", "1.3", "--zero", "0.5", "--idle", "0.9", "--start", str(TX_START)]
    if invert:
        command.append("--invert")
    points = subprocess.run(command, check=True, capture_output=True, text=True).stdout.split()
    return "\n+ ".join(" ".join(points[index:index + 16]) for index in range(0, len(points), 16))


def write_deck(path, line, bits, stop, vdd):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ports = subckt_ports(os.path.join(ROOT, "spice", "ctle.sp"), "ctle")
    levels = ctle_levels(BOOST[line], ports)
    nets = {"inp": "inp", "inn": "inn", "outp": "slp", "outn": "sln", "ibias1": "ib_ctle1",
            "ibias2": "ib_ctle2", "vdd": "vdd", "vss": "0"}
    unknown = [port for port in ports if port not in nets and port not in levels]
    if unknown:
        fail(f"spice/ctle.sp ports with no bench connection: {' '.join(unknown)}")
    slicer = subckt_ports(netlist, "slicer")
    if slicer != SLICER_PORTS:
        fail(f"the slicer's ports are {' '.join(slicer)}, the deck expects {' '.join(SLICER_PORTS)}")

    lines = [f"amity-rx calibration residual, {line} line at boost {BOOST[line]}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/spice/ctle.sp",
             f".include {ROOT}/build/channel/chan_{line}.sp",
             "",
             "* supply and reference",
             "Vdd vdd 0 {vdd}",
             "Iref vdd iref 50u",
             "",
             "* transmitter behind 50 ohm, idle at zero differential before the data",
             f"Vtxp txp 0 pwl(\n+ {transmitter(bits, False)})",
             f"Vtxn txn 0 pwl(\n+ {transmitter(bits, True)})",
             "Rtxp txp chp 50",
             "Rtxn txn chn 50",
             f"Xchannel chp chn padp padn 0 chan_{line}",
             "",
             "* pads, termination and bias",
             "Xpadp padp padp_core vdd 0 rx_pad",
             "Xpadn padn padn_core vdd 0 rx_pad",
             "Xterm padp_core padn_core inp inn vcm vdd 0 rx_term",
             "Xbias iref vcm ib_ctle1 ib_ctle2 ib_pid ib_pie ib_clkin vdd 0 bias",
             "",
             "* stand-ins for the bias diodes of the clock blocks",
             "XLPID ib_pid ib_pid 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2",
             "XLPIE ib_pie ib_pie 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2",
             "XLCLK ib_clkin ib_clkin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "",
             "* equaliser in calibration",
             "Xctle " + " ".join(nets.get(port, port) for port in ports) + " ctle"]
    lines += [f"Vc_{port} {port} 0 {vdd if level else 0}" for port, level in levels.items()]
    lines += ["",
              "* slicer input bus, as in the lane",
              "CWSLP slp 0 15f",
              "CWSLN sln 0 15f",
              "",
              "* four slicers on bench clocks through 50 ohm, trim at code 0"]
    for name, delay in CLOCKS.items():
        lines.append(f"V{name} {name}_src 0 pulse(0 {{vdd}} {delay}p 20p 20p 480p 1n)")
        lines.append(f"R{name} {name}_src {name} 50")
        lines.append(f"X{name} slp sln {name} q_{name} qb_{name} 0 0 0 0 0 0 vdd 0 slicer")

    # Start the bias loop near its design point, as the lane bench does.
    lines += ["",
              "* bias loop's design point as a starting guess",
              f".nodeset v(xbias.vrep)={11 / 15 * vdd:.3f} v(xbias.mirror)={vdd - 0.75:.3f}"
              f" v(xbias.pgate)={vdd - 0.73:.3f} v(xbias.ngate)=1.0 v(xbias.tail)=0.58 v(iref)=0.78 v(vcm)=1.17",
              "",
              ".options method=gear klu bypass=1",
              f".tran {STEP:.3g} {stop:.6g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(slp) v(sln)",
              "run",
              "rusage all",
              "let slp = v(slp)",
              "let sln = v(sln)",
              f"wrdata {line}.txt slp sln",
              "quit",
              ".endc",
              ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def last_time(path):
    with open(path, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        rows = handle.read().decode(errors="replace").split("\n")
    for row in reversed(rows):
        fields = row.split()
        if fields:
            try:
                return float(fields[0])
            except ValueError:
                break
    fail(f"{path} holds no time rows")


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set (run through signoff)")
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    say(f"{os.environ.get('SIGNOFF_CORNER', 'no corner')}: cal high, long line at boost {BOOST['long']}, "
        f"short line at boost {BOOST['short']}")

    # refuse any element that is not a kit device
    paths = [os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice", "ctle.sp")]
    found = netlist_guard.problems("\n".join(open(path).read() for path in paths))
    for line in found:
        say(f"not a kit device or wire estimate: {line}")
    if found:
        fail("the netlist holds elements that are not transistors or kit parts")

    # match signoff's ngspice settings
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # write both decks and run them side by side
    runs, starts = {}, {}
    for line in ("long", "short"):
        starts[line] = TX_START + channel_delay(line) + SETTLE
        stop = starts[line] + PERIODS * PATTERN_UI * UI
        bits = math.ceil((stop - TX_START) / UI) + 1
        write_deck(os.path.join(workdir, f"{line}.sp"), line, bits, stop, vdd)
        wave = os.path.join(workdir, f"{line}.txt")
        if os.path.exists(wave):
            os.remove(wave)
        say(f"{line}: {bits} UI of PRBS7, measuring from {starts[line] * 1e9:.2f} ns to {stop * 1e9:.2f} ns")
        log = open(os.path.join(workdir, f"{line}.log"), "w")
        runs[line] = (subprocess.Popen(["ngspice", "-b", f"{line}.sp"], cwd=workdir, stdout=log, stderr=log),
                      stop, time.monotonic())
    cpu = {}
    for line, (process, stop, begun) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu[line] = usage.ru_utime + usage.ru_stime
        say(f"{line}: ngspice exit {process.returncode}, {cpu[line]:.1f} CPU s, {time.monotonic() - begun:.1f} s")
        wave = os.path.join(workdir, f"{line}.txt")
        if process.returncode != 0 or not os.path.exists(wave):
            fail(f"ngspice failed on the {line} line; see {workdir}/{line}.log")
        end = last_time(wave)
        if end < stop * (1 - 1e-6):
            fail(f"the {line} transient ended at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")

    # measure both lines
    command = [sys.executable, os.path.join(ROOT, "benches", "cal_residual.py"), "--ui", str(UI),
               "--periods", str(PERIODS), "--instants", "4"]
    for line in runs:
        command += ["--line", line, os.path.join(workdir, f"{line}.txt"), f"{starts[line]:.9g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"cal_residual.py failed with exit {result.returncode}")
    sys.stdout.write(result.stdout)
    for line in runs:
        print(f"cal_{line}_boost = {BOOST[line]}")
        print(f"cal_{line}_cpu_s = {cpu[line]:.1f}")
    print(f"cal_cpu_s = {sum(cpu.values()):.1f}")


if __name__ == "__main__":
    main()

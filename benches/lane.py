#!/usr/bin/env python3
"""Whole-lane transistor bench"""
import argparse
import os
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_inputs  # noqa: E402
import codes  # noqa: E402
import netlist_guard  # noqa: E402
import stage_source  # noqa: E402

ROOT = codes.ROOT
UI = 500e-12
TX_START = 2e-9
# UI a mode, each leaving at least 32 demux words (256 bits) after its channel's flight and settling
BITS = {"long": 304, "short": 288}
MEASURE = os.path.join(ROOT, "build", "bin", "rxmeasure")


# two lanes can share one log, so each line names its mode once main knows it
label = "lane"


def say(text):
    print(f"{label}: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(text)
    sys.exit(1)


def channel_delay(name):
    """Absolute delay of a channel from the channel tool's summary"""
    try:
        return bench_inputs.channel_delay(name)
    except bench_inputs.InputError as error:
        fail(str(error))


def lane_ports():
    """Port list of rx_lane, read from its subcircuit line"""
    try:
        return bench_inputs.subckt_ports(os.path.join(ROOT, "spice", "rx_lane.sp"), "rx_lane")
    except bench_inputs.InputError as error:
        fail(str(error))


def control_levels(boost, code):
    """Static control levels for every control port of the lane"""
    levels = {}
    therm, sign_i, sign_q = codes.pi_decode(code)
    levels.update({f"t_{j}": bit for j, bit in enumerate(therm)})
    levels["si"], levels["sq"] = sign_i, sign_q
    row = codes.ctle_bits(boost)
    levels["long"] = int(row["long"])
    # calibration is off for every lane run
    levels["cal"] = 0

    # hold every slicer's trim at code 0 until the lane runs at the codes of a calibration on the model
    levels.update({f"{slicer}_{bit}": 0 for slicer in ("trd0", "trd1", "tre0", "tre1") for bit in range(6)})
    return levels, row


# Solver settings and step cap of each attempt. The kit's pd2nw pad diode can stop a run with
# "Timestep too small" (tt short mode, boost 5, code 6, at 6.5 ns), and a shunt of 1e12 ohm on
# every node, 1 pA at 1 V, carried the same deck past that point, so a run that stops early is
# repeated with it, then with the trapezoidal rule, and last with the 10 ps cap that the lane
# used before the 20 ps cap, which carried the tt long-mode run past 0.05 ns where the first
# three stopped.
ATTEMPTS = [("method=gear klu bypass=1", "20p"), ("method=gear klu bypass=1 rshunt=1e12", "20p"),
            ("method=trap klu bypass=1 rshunt=1e12", "20p"), ("method=gear klu bypass=1", "10p")]


def write_deck(path, args, ports, levels, row, channel, corner_vdd, options=ATTEMPTS[0][0], step=ATTEMPTS[0][1]):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")

    # bank ports are named rs1_0, cs2_1 and so on
    for port in ports:
        match = re.fullmatch(r"(rs1|cs1|rs2|cs2)_(\d+)", port)
        if match:
            width = 1 + max(int(re.fullmatch(r".*_(\d+)", other).group(1))
                            for other in ports if other.startswith(match.group(1) + "_"))
            levels.update(codes.bank_levels(match.group(1), row[match.group(1)], width))

    stop = TX_START + BITS[args.mode] * UI
    pwl = {}
    for side, invert in (("p", False), ("n", True)):
        command = [MEASURE, "pwl", "--bits", str(BITS[args.mode]), "--ui", str(UI), "--edge", "20e-12",
                   "--one", "1.3", "--zero", "0.5", "--idle", "0.9", "--start", str(TX_START)]
        if invert:
            command.append("--invert")
        points = subprocess.run(command, check=True, capture_output=True, text=True).stdout.split()
        pairs = [" ".join(points[index:index + 16]) for index in range(0, len(points), 16)]
        pwl[side] = "\n+ ".join(pairs)

    lines = [f"amity-rx lane, {args.mode} mode, boost {args.boost}, PI code {args.code}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT}/spice/ctle.sp",
             f".include {ROOT}/spice/rx_lane.sp",
             f".include {ROOT}/build/channel/{channel}.sp",
             "",
             "* supply and reference",
             "Vdd vdd 0 {vdd}",
             "Iref vdd iref 50u",
             "",
             "* transmitter behind 50 ohm, line idle at zero differential before the data",
             f"Vtxp txp 0 pwl(\n+ {pwl['p']})",
             f"Vtxn txn 0 pwl(\n+ {pwl['n']})",
             "Rtxp txp chp 50",
             "Rtxn txn chn 50",
             f"Xchannel chp chn padp padn 0 {channel}",
             "",
             "* bench clock phases through 50 ohm"]
    for phase in (0, 90, 180, 270):
        delay = phase / 360 * 1e-9
        lines.append(f"Vi{phase} src{phase} 0 pulse(0 {{vdd}} {delay:.4g} 20p 20p 480p 1n)")
        lines.append(f"Ri{phase} src{phase} i{phase} 50")

    lines += ["", "* static control levels"]
    driven = {"padp", "padn", "i0", "i90", "i180", "i270", "iref", "vdd", "vss", "ck4", "ck8"}
    driven |= {f"{stream}{k}" for stream in "de" for k in range(8)}
    floating = [port for port in ports if port not in levels and port not in driven]
    if floating:
        fail(f"rx_lane ports with no bench connection: {' '.join(floating)}")
    nets = []
    for port in ports:
        if port in levels:
            lines.append(f"Vc_{port} {port} 0 {corner_vdd if levels[port] else 0}")
        nets.append("0" if port == "vss" else port)
    lines += ["", "Xlane " + " ".join(nets) + " rx_lane", ""]

    # Start the bias loop near its design point. At ff and -40 C Newton's method from zero
    # failed, and gmin stepping then settled on a state with the CTLE tails off (replica at
    # 33 mV, slicer inputs at vdd) that took 20 ns of the run to leave.
    lines += ["* bias loop's design point as a starting guess",
              f".nodeset v(xlane.xbias.vrep)={11 / 15 * corner_vdd:.3f} v(xlane.xbias.mirror)={corner_vdd - 0.75:.3f}"
              f" v(xlane.xbias.pgate)={corner_vdd - 0.73:.3f} v(xlane.xbias.ngate)=1.0"
              " v(xlane.xbias.tail)=0.58 v(iref)=0.78 v(xlane.vcm)=1.17", ""]

    observed = ["slp", "sln", "dck", "dckb", "eck", "eckb", "ck4"]
    outputs = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)]
    lets = [f"let {name} = v(xlane.{name})" for name in observed if name not in ports]
    lets += [f"let {name} = v({name})" for name in observed + outputs if name in ports]
    saved = [f"v(xlane.{name})" for name in observed if name not in ports]
    saved += [name for name in observed + outputs if name in ports]

    # Cap the step at 20 ps and leave edges to the error control, since a 2 ps cap took twice as long.
    # Bypass skips transistors whose terminals have not moved, which cut the run by a third. A looser
    # reltol was faster but once lost convergence at a pad diode.
    lines += [f".options {options}",
              f".tran {step} {stop:.6g}",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved) + " vdd#branch",
              "run",
              "rusage all",
              *lets,
              "let ivdd = -i(vdd)",
              "wrdata lane.txt " + " ".join(observed + outputs) + " ivdd",
              "quit",
              ".endc",
              ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return stop


def check_transistors():
    """Every element of the lane must be a kit device, a subcircuit or a wire capacitor named CW"""
    paths = [os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice", "ctle.sp"),
             os.path.join(ROOT, "spice", "rx_lane.sp")]
    text = "\n".join(open(path).read() for path in paths)
    found = netlist_guard.problems(text)
    for line in found:
        say(f"not a kit device or wire estimate: {line}")
    if found:
        fail("the lane netlist holds elements that are not transistors or kit parts")


def last_time(wave):
    """Time of the last row of a wrdata file"""
    with open(wave, "rb") as handle:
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
    fail(f"{wave} holds no time rows")


def worst_offset(*offsets):
    """The offset farthest from the eye centre, with its sign"""
    values = [float(offset) for offset in offsets]
    if not values or any(value != value for value in values):
        raise ValueError(f"no sampling offsets to compare: {offsets}")
    return max(values, key=abs)


def measure(subcommand, options):
    result = subprocess.run([MEASURE, subcommand, *options], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        fail(f"rxmeasure {subcommand} failed with exit {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if _:
            figures[name.strip()] = value.strip()
    return figures


def standalone(corner, workdir, seed=None):
    """Header and cell netlist for a design run outside signoff, with mismatch when given a seed"""
    os.makedirs(workdir, exist_ok=True)
    header = os.path.join(workdir, "header.spice")
    with open(header, "w") as handle:
        subprocess.run([os.path.join(ROOT, "tools", "corner_header.sh"), corner, *([str(seed)] if seed else [])],
                       check=True, stdout=handle)
    # take the cells of the lane bench from the sign-off configuration
    with open(os.path.join(ROOT, "signoff", "rx.toml"), "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    cells = next(bench["cell"] for bench in benches if bench["name"] == "lane")
    drawn = stage_source.drawn_netlists(ROOT)

    # use the extraction of every drawn cell, labelled as signoff labels it
    netlist = os.path.join(workdir, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in cells:
            path, label = os.path.join(ROOT, "spice", f"{cell}.sp"), ""
            if cell in drawn:
                path, label = drawn[cell]
                if not os.path.exists(path):
                    fail(f"{cell} is drawn but {path} is missing; run make extract")
            handle.write((label + "\n" if label else "") + open(path).read() + "\n")
    vdd = re.search(r"\.param vdd=([0-9.]+)", open(header).read()).group(1)
    os.environ.update(SIGNOFF_HEADER=os.path.abspath(header), SIGNOFF_NETLIST=os.path.abspath(netlist),
                      SIGNOFF_DIR=os.path.abspath(workdir), SIGNOFF_VDD=vdd, SIGNOFF_CORNER=corner)
    if seed:
        os.environ["SIGNOFF_SEED"] = str(seed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["long", "short"])
    parser.add_argument("--boost", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--corner", help="run outside signoff at this corner, for design sweeps")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args()
    global label
    label = f"lane {args.mode}"
    if args.corner:
        standalone(args.corner, args.workdir or f"build/sweep/{args.corner}")

    channel = "chan_long" if args.mode == "long" else "chan_short"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    say(f"{os.environ.get('SIGNOFF_CORNER', 'no corner')}: {args.mode} mode, boost {args.boost}, PI code {args.code}")

    # refuse any stand-in in the blocks or the top, and a schematic CTLE stage
    check_transistors()
    try:
        stage = stage_source.source(open(os.environ["SIGNOFF_NETLIST"]).read())
    except (OSError, stage_source.SourceError) as error:
        fail(f"{error}; the eye rows are judged on the extracted CTLE stage only")
    say(f"ctle_stage {stage}")

    # write and run the deck
    ports = lane_ports()
    levels, row = control_levels(args.boost, args.code)
    if int(row["long"]) != (args.mode == "long"):
        fail(f"boost {args.boost} is not a {args.mode}-mode setting")
    deck = os.path.join(workdir, "lane.sp")
    # match signoff's ngspice settings, since the kit's models need hsa compatibility
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    wave = os.path.join(workdir, "lane.txt")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for attempt, (options, step) in enumerate(ATTEMPTS, start=1):
        stop = write_deck(deck, args, ports, levels, row, channel, vdd, options, step)
        say(f"simulating {BITS[args.mode]} UI in ngspice, attempt {attempt} with .options {options} and a {step}s cap")
        if os.path.exists(wave):
            os.remove(wave)
        run = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "lane.sp"], cwd=workdir)
        if run.returncode != 0 or not os.path.exists(wave):
            fail(f"ngspice failed (exit {run.returncode}); see {workdir}/ngspice.log")

        # refuse a transient that stopped early, since ngspice still exits 0 and writes what it has
        end = last_time(wave)
        if end >= stop * (1 - 1e-6):
            break
        log = open(os.path.join(workdir, "ngspice.log"), errors="replace").read()
        say(f"the transient ended at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        if "Timestep too small" not in log or attempt == len(ATTEMPTS):
            fail(f"the transient ended at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns; see {workdir}/ngspice.log")
        os.rename(os.path.join(workdir, "ngspice.log"), os.path.join(workdir, f"ngspice_attempt{attempt}.log"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    say(f"transient took {cpu:.0f} CPU s in {attempt} attempts")

    # measure from the end of the channel flight and settling
    flight = channel_delay(channel)
    settle = TX_START + flight + 5e-9
    say(f"channel delay {flight * 1e9:.2f} ns, measuring from {settle * 1e9:.1f} ns")
    bits = measure("bits", ["--wave", wave, "--clock", "ck4", "--delay", "2e-9", "--threshold", str(vdd / 2),
                            "--data", ",".join(f"d{k}" for k in range(8)),
                            "--edge", ",".join(f"e{k}" for k in range(8)),
                            "--from", str(settle + 4e-9)])

    # hand the logic every word from the data's arrival at the pads, so its checker locks early
    measure("bits", ["--wave", wave, "--clock", "ck4", "--delay", "2e-9", "--threshold", str(vdd / 2),
                     "--data", ",".join(f"d{k}" for k in range(8)), "--edge", ",".join(f"e{k}" for k in range(8)),
                     "--from", str(TX_START + flight), "--words", os.path.join(workdir, "lane_words.txt")])
    eye = measure("eye", ["--wave", wave, "--pos", "slp", "--neg", "sln", "--ui", str(UI),
                          "--start", str(TX_START), "--from", str(settle), "--to", str(stop - UI),
                          "--clock", "dck", "--clock", "dckb", "--threshold", str(vdd / 2)])
    energy = measure("energy", ["--wave", wave, "--current", "ivdd", "--vdd", str(vdd),
                                "--from", str(settle), "--to", str(stop - UI), "--bitrate", "2e9"])

    # print the figures
    for name in ("bit_errors", "bits_checked", "data_errors", "edge_errors", "edge_checked", "latency_bits"):
        print(f"{name} = {bits[name]}")
    if bits.get("aligned", "1") != "1":
        say("the demultiplexed stream could not be aligned to the PRBS7 that was sent")
    print(f"eye_height_mv = {eye['eye_height_mv']}")
    print(f"eye_width_ui = {eye['eye_width_ui']}")
    for name in ("eye_centre_ui", "delay_ui", "sample_offset_ui_dck", "sample_offset_ui_dckb"):
        print(f"{name} = {eye[name]}")
    print(f"eye_from_s = {settle:.6g}")
    print(f"eye_to_s = {stop - UI:.6g}")
    print(f"energy_pj_per_bit = {energy['energy_pj_per_bit']}")
    print(f"supply_current_ma = {energy['current_ma']}")
    print(f"boost_setting = {args.boost}")
    print(f"pi_code = {args.code}")
    print(f"transient_cpu_s = {cpu:.1f}")
    checked = int(bits["bits_checked"])
    if checked <= 0:
        fail("the checker compared no bit, so the transient's cost per bit is unknown")
    print(f"transient_cpu_s_per_bit = {cpu / checked:.2f}")
    print(f"transient_attempts = {attempt}")


if __name__ == "__main__":
    main()

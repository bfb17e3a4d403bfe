#!/usr/bin/env python3
"""Clock and input timing of the logic, measured on the divider and demultiplexers

Runs benches/clock_timing.sp at each corner through tools/corner_header.sh, one ngspice (one
thread) per corner, and writes a table of the divider's insertion delays from its input clock
(dck) to ck4 and ck8, the delay from ck4's rising edge to the demultiplexer outputs that become
rx_logic's din and ein, and the transition times of those nets. tools/flow_sdc.py writes the
flow's SDC from that table.

Every figure comes from crossings found in the waveforms that ngspice wrote. A crossing that is
expected and missing, an edge that does not belong to a dck edge, a clock that does not keep its
period, or an output that changes outside the half period after a ck4 edge stops the run.
"""
import argparse
import concurrent.futures
import hashlib
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "clock_timing.sp")
HEADER = os.path.join(ROOT, "tools", "corner_header.sh")

# the flow's table is measured at the locked corners and at the slow corner at -40 C
CORNERS = ["tt_027C_1v80", "ss_100C_1v71", "ff_n40C_1v89", "ss_n40C_1v71"]

# files whose change makes the table stale; tools/flow_sdc.py compares them
SOURCES = ["benches/clock_timing.sp", "spice/divider.sp", "spice/demux.sp", "tools/corner_header.sh",
           "tools/clock_timing.py"]

OUTPUTS = [f"{stream}_{bit}" for stream in ("sd0", "sd1", "se0", "se1") for bit in range(4)]

# the demultiplexers' words are defined after the third ck4 edge of a run that starts from its
# operating point, so edges and outputs before this time are not measured
SETTLE = 8e-9
CK4_PERIOD = 4e-9
CK8_PERIOD = 8e-9
DCK_PERIOD = 1e-9


class TimingError(Exception):
    pass


def sources_digest(root=ROOT):
    """One SHA-256 over the files that the table is measured from, in a fixed order"""
    digest = hashlib.sha256()
    for name in SOURCES:
        path = os.path.join(root, name)
        if not os.path.exists(path):
            raise TimingError(f"{name} is missing")
        digest.update(name.encode() + b"\0")
        with open(path, "rb") as handle:
            digest.update(handle.read())
        digest.update(b"\0")
    return digest.hexdigest()


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    if not os.path.exists(path):
        raise TimingError(f"{path} is missing: ngspice wrote no waveforms")
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise TimingError(f"{path} has no header of vector names")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise TimingError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TimingError(f"{path} line {number} is not numbers") from None
            for name, value in zip(names, values):
                columns[name].append(value)
    if len(columns["time"]) < 100:
        raise TimingError(f"{path} holds only {len(columns['time'])} time points")
    return {re.sub(r"^v\((.*)\)$", r"\1", name): values for name, values in columns.items()}


def crossings(time, values, level):
    """Times and directions (+1 rising, -1 falling) at which values cross level, interpolated"""
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            t = time[k - 1] + (time[k] - time[k - 1]) * (0 - a) / (b - a)
            found.append((t, 1 if b >= 0 else -1))
    return found


def transition(time, values, t50, direction, vdd, span=0.5e-9):
    """20 to 80 % transition time of the edge whose 50 % crossing is at t50"""
    low = [t for t, d in crossings(time, values, 0.2 * vdd) if d == direction and abs(t - t50) < span]
    high = [t for t, d in crossings(time, values, 0.8 * vdd) if d == direction and abs(t - t50) < span]
    first, last = (low, high) if direction > 0 else (high, low)
    before = [t for t in first if t <= t50]
    after = [t for t in last if t >= t50]
    if not before or not after:
        raise TimingError(f"no 20 and 80 % crossings around the edge at {t50 * 1e9:.3f} ns")
    return after[0] - before[-1]


def clock_edges(waves, name, direction, half):
    edges = [t for t, d in crossings(waves["time"], waves[name], half) if d == direction and t >= SETTLE]
    if len(edges) < 3:
        raise TimingError(f"{name} has {len(edges)} {'rising' if direction > 0 else 'falling'} edges after "
                          f"{SETTLE * 1e9:.0f} ns, too few to measure")
    return edges


def check_period(edges, period, label):
    for a, b in zip(edges, edges[1:]):
        if abs(b - a - period) > 0.01e-9:
            raise TimingError(f"{label} edges at {a * 1e9:.3f} and {b * 1e9:.3f} ns are not {period * 1e9:.0f} ns apart")


def latency(edge, dck_rises, label):
    """Delay from the last dck rise before edge, which must be a clear fraction of its period"""
    before = [t for t in dck_rises if t < edge]
    if not before:
        raise TimingError(f"{label} edge at {edge * 1e9:.3f} ns has no dck rise before it")
    delay = edge - before[-1]
    if not 0.1e-9 < delay < 0.95e-9:
        raise TimingError(f"{label} edge at {edge * 1e9:.3f} ns lies {delay * 1e12:.0f} ps after a dck rise, "
                          "too near a dck edge to tell which one it follows")
    return delay, len(before) - 1


def measure(waves, vdd):
    """Figures of one corner: each a list of values in seconds, with its name"""
    time = waves["time"]
    half = vdd / 2
    missing = [name for name in ["dck", "ck4", "ck8", *OUTPUTS] if name not in waves]
    if missing:
        raise TimingError(f"the waveforms lack {', '.join(missing)}")

    dck_rises = [t for t, d in crossings(time, waves["dck"], half) if d > 0]
    check_period(dck_rises, DCK_PERIOD, "dck")
    figures = {}

    # insertion delays of ck4 and ck8, each from the dck rise that it follows
    edges = {}
    for name, period in (("ck4", CK4_PERIOD), ("ck8", CK8_PERIOD)):
        for direction, word in ((1, "rise"), (-1, "fall")):
            found = clock_edges(waves, name, direction, half)
            check_period(found, period, f"{name} {word}")
            delays = [latency(t, dck_rises, f"{name} {word}") for t in found]
            edges[(name, word)] = [(t, index) for t, (_, index) in zip(found, delays)]
            figures[f"{name}_{word}_latency"] = [d for d, _ in delays]
            figures[f"{name}_{word}_transition"] = [transition(time, waves[name], t, direction, vdd) for t in found]

    # ck8 is declared as generated from ck4 with its edges on ck4's falling edges: every ck8 edge must
    # follow the same dck edge as a falling edge of ck4
    ck4_falls = {index for _, index in edges[("ck4", "fall")]}
    for word in ("rise", "fall"):
        for t, index in edges[("ck8", word)]:
            if index not in ck4_falls:
                raise TimingError(f"ck8 {word} at {t * 1e9:.3f} ns does not follow the dck edge of a ck4 fall")

    # demultiplexer outputs: each change lies within half a period after a ck4 rise, once per output
    ck4_rises = [t for t, _ in edges[("ck4", "rise")]]
    delays, slews = [], []
    for name in OUTPUTS:
        seen = {1: 0, -1: 0}
        windows = {}
        for t, direction in crossings(time, waves[name], half):
            if t < ck4_rises[0]:
                continue
            owner = [r for r in ck4_rises if 0 < t - r < CK4_PERIOD / 2]
            if not owner:
                raise TimingError(f"{name} changes at {t * 1e9:.3f} ns, not within 2 ns after a ck4 rise")
            if owner[0] in windows:
                raise TimingError(f"{name} changes twice after the ck4 rise at {owner[0] * 1e9:.3f} ns (a glitch)")
            windows[owner[0]] = t
            seen[direction] += 1
            delays.append(t - owner[0])
            slews.append(transition(time, waves[name], t, direction, vdd))
        if not seen[1] or not seen[-1]:
            raise TimingError(f"{name} made {seen[1]} rising and {seen[-1]} falling changes after the first "
                              "measured ck4 rise; both are needed")
    figures["q_delay"] = delays
    figures["q_transition"] = slews
    return figures


def corner_vdd(header):
    match = re.search(r"^\.param vdd=([0-9.]+)", header, re.M)
    if not match:
        raise TimingError("the corner header sets no vdd")
    return float(match.group(1))


def run_corner(corner, folder):
    """ngspice at one corner in its own folder; returns the figures"""
    os.makedirs(folder, exist_ok=True)
    header = subprocess.run([HEADER, corner], capture_output=True, text=True)
    if header.returncode != 0:
        raise TimingError(f"{corner}: tools/corner_header.sh failed: {header.stderr.strip()}")
    with open(os.path.join(folder, "corner.spice"), "w") as handle:
        handle.write(header.stdout)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
    waves = os.path.join(folder, "clock_timing.txt")
    if os.path.exists(waves):
        os.remove(waves)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = open(os.path.join(folder, "ngspice.log"), errors="replace").read()
    if status != 0:
        raise TimingError(f"{corner}: ngspice exited {status} (see {folder}/ngspice.log)")
    for pattern in (r"^Error", r"doAnalyses: ", r"simulation\(s\) aborted", r"Timestep too small"):
        if re.search(pattern, text, re.M):
            raise TimingError(f"{corner}: ngspice reported '{pattern}' (see {folder}/ngspice.log)")
    try:
        return measure(read_waves(waves), corner_vdd(header.stdout))
    except TimingError as error:
        raise TimingError(f"{corner}: {error}") from None


def write_table(path, results, digest):
    lines = [
        "# Written by make clock-timing: tools/clock_timing.py ran benches/clock_timing.sp at each corner.",
        "# Do not edit. tools/flow_sdc.py writes the flow's SDC from this table and refuses it once any",
        "# of these files has changed since: " + " ".join(SOURCES),
        f"# sources_sha256 {digest}",
        "# Times in ns: latency from the dck rise, q_delay from the ck4 rise, transitions 20 to 80 %.",
        "corner,figure,least_ns,greatest_ns,edges",
    ]
    for corner, figures in results.items():
        for name, values in figures.items():
            lines.append(f"{corner},{name},{min(values) * 1e9:.4f},{max(values) * 1e9:.4f},{len(values)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--workdir", required=True, help="folder for one run folder per corner")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--waves", help="only measure this wrdata file (with --vdd) and print the figures")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()

    try:
        if args.waves:
            if args.vdd is None:
                raise TimingError("--waves needs --vdd")
            for name, values in measure(read_waves(args.waves), args.vdd).items():
                print(f"{name} = {min(values) * 1e9:.4f} {max(values) * 1e9:.4f} ({len(values)})")
            return
        digest = sources_digest()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {corner: pool.submit(run_corner, corner, os.path.join(args.workdir, corner))
                       for corner in args.corners}
            results = {corner: future.result() for corner, future in futures.items()}
        if sources_digest() != digest:
            raise TimingError("a source file changed while the bench ran")
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        write_table(args.out, results, digest)
    except TimingError as error:
        sys.exit(f"clock_timing: {error}")
    print(f"clock_timing: wrote {args.out}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Block benches at crossed corners"""
import argparse
import concurrent.futures
import os
import re
import shutil
import statistics
import subprocess
import sys
import threading
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stage_source  # noqa: E402

# Crossings of process, temperature, supply and passives that the locked corners never reach.
# The names are read by tools/corner_header.sh.
CROSSINGS = [
    ("ss_n40C_1v71", "ss", -40, 1.71, "high"),
    ("ff_100C_1v71", "ff", 100, 1.71, "low"),
    ("ss_100C_1v71_rlow", "ss", 100, 1.71, "low"),
    ("ff_n40C_1v89_rhigh", "ff", -40, 1.89, "high"),
    ("ss_n40C_1v71_rlow", "ss", -40, 1.71, "low"),
]

# Benches in the order they are queued, the longest first.
# demux_setup and demux_hold run benches/demux_timing.sp with every slicer output
# launched at the design's slowest (450 ps) and fastest (100 ps) resolution.
# The trained lane (characterisation and code memory, training and tracking on the model, both
# modes on transistors, the model's eyes beside them and the checker) runs only at the two crossings that the locked
# corners are furthest from, since each run costs about as much as every block bench together.
LANE_CROSSINGS = ["ss_n40C_1v71", "ff_100C_1v71"]
BENCHES = {
    "lane": {"command": "python3 benches/link.py", "cells": "library", "crossings": LANE_CROSSINGS},
    "pi": {"command": "bash benches/pi.sh", "cells": ["bias", "clk_in", "pi", "clkbuf"]},
    "slicer_offset": {"deck": "benches/slicer_offset.sp", "samples": 40},
    "demux_setup": {"deck": "benches/demux_timing.sp", "params": {"tres_d": "450p", "tres_e": "450p"}},
    "demux_hold": {"deck": "benches/demux_timing.sp", "params": {"tres_d": "100p", "tres_e": "100p"}},
    "term": {"deck": "benches/term.sp"},
    "ctle": {"deck": "benches/ctle.sp"},
    "op": {"deck": "benches/op.sp"},
    "slicer": {"deck": "benches/slicer.sp"},
}
TABLE_ORDER = ["term", "ctle", "op", "slicer", "slicer_offset", "pi", "demux_setup", "demux_hold", "lane"]

# The ctle deck prints its bank figures under neutral names, and its post script gives them the
# rows' names only after checking that the stage is the extraction. This tool runs the extraction
# itself and no post script, so it reads the deck's own names.
STAND_INS = {"ctle.boost_low_db": "ctle.boost_low_bank_db",
             "ctle.boost_high_db": "ctle.boost_high_bank_db"}

# In sign-off the interpolator rows read the lane bench, which takes them from its own
# characterisation's clock-path sweep. Here the lane runs at two crossings only, and the pi bench
# runs that sweep at every crossing, so its figures stand in for them. The lane's other rows from
# the model (tracking, bathtub) and its code memory are judged on the lane at its two crossings.
SWEEP_STAND_INS = {
    "lane.pi_inl_deg": "pi.pi_inl_deg",
    "lane.pi_rising_steps": "pi.pi_rising_steps",
    "lane.pi_spacing_error_deg": "pi.pi_spacing_error_deg",
    "lane.clkbuf_inl_deg": "pi.clkbuf_inl_deg",
    "lane.clkbuf_rising_steps": "pi.clkbuf_rising_steps",
    "lane.clkbuf_spacing_error_deg": "pi.clkbuf_spacing_error_deg",
    "lane.pi_swing_mv": "pi.pi_swing_mv",
    "lane.pi_output_cm_low_v": "pi.pi_output_cm_low_v",
    "lane.pi_output_cm_high_v": "pi.pi_output_cm_high_v",
    "lane.pi_supply_ma": "pi.pi_supply_ma",
}

# The demultiplexer has no sign-off row. Its bench compares five words at tt_027C_1v80.
DEMUX_ROWS = [("errors_sd0", None, 0), ("errors_sd1", None, 0), ("errors_se0", None, 0),
              ("errors_se1", None, 0), ("words_checked", 5, None)]

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
SPICE_ERROR = re.compile(r"\berror\b", re.I)
printing = threading.Lock()


def say(text):
    with printing:
        print(f"crossed: {text}", flush=True)


def rows_of(bench):
    """Sign-off rows mirrored by a bench, as (figure, rows, min, max, statistic)"""
    if bench.startswith("demux_"):
        return [(name, "none (own)", low, high, None) for name, low, high in DEMUX_ROWS]
    rows = []
    for path in ("signoff/rx.limits.toml", "signoff/rx.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    grouped = {}
    for row in rows:
        figure = STAND_INS.get(row["figure"], row["figure"])
        figure = SWEEP_STAND_INS.get(figure, figure)
        name, _, printed = figure.partition(".")
        if name != bench or row.get("stretch"):
            continue
        key = (printed, row.get("min"), row.get("max"), row.get("statistic"))
        grouped.setdefault(key, []).append(row["name"])
    return [(printed, ", ".join(names), low, high, stat) for (printed, low, high, stat), names in grouped.items()]


def check_judged(benches):
    """Stop before any run if a bench would be judged on no row"""
    idle = [bench for bench in benches if not rows_of(bench)]
    if idle:
        sys.exit(f"crossed: no sign-off row reads bench {', '.join(idle)}, so its runs would judge nothing")


def library_cells():
    with open(os.path.join(ROOT, "signoff", "rx.toml"), "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def write_cells(path, cells):
    """Schematic cells, and the extraction of each drawn one"""
    drawn = stage_source.drawn_netlists(ROOT)
    with open(path, "w") as handle:
        for cell in cells:
            source, label = os.path.join(ROOT, "spice", f"{cell}.sp"), ""
            if cell in drawn:
                source, label = drawn[cell]
                if not os.path.exists(source):
                    raise FileNotFoundError(f"{cell} is drawn but {source} is missing; run make extract")
            handle.write((label + "\n" if label else "") + open(source).read() + "\n")


def header_text(corner, seed, mismatch):
    """Model header of a crossed corner with signoff's seed and mismatch lines"""
    text = subprocess.run([os.path.join(ROOT, "tools", "corner_header.sh"), corner],
                          check=True, capture_output=True, text=True).stdout
    if mismatch:
        text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return text.replace("\n.temp ", f"\n.option seed={seed}\n.temp ", 1)


def deck_text(deck, header, params):
    """Bench deck with the header and cells in place of its own includes"""
    cells = set(library_cells())
    lines = open(os.path.join(ROOT, deck)).read().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            stem = os.path.splitext(os.path.basename(target))[0]

            # drop the deck's own models and leaf cells, which the header and cells.spice give
            if target == "corner.spice" or stem in cells:
                continue
            for base in (ROOT, os.path.dirname(os.path.join(ROOT, deck))):
                if os.path.exists(os.path.join(base, target)):
                    line = f".include {os.path.normpath(os.path.join(base, target))}"
                    break
        if words and words[0].lower() == ".param" and "=" in line:
            name = line.split(None, 1)[1].split("=")[0].strip()
            if name in params:
                line = f".param {name}={params[name]}"
                params = {key: value for key, value in params.items() if key != name}
        body.append(line)
    if params:
        raise ValueError(f"{deck} has no .param line for {', '.join(params)}")
    return "\n".join([lines[0], header.rstrip("\n"), ".include cells.spice"] + body) + "\n"


def run_child(command, cwd, env, stdout_path, stderr_path=None):
    """Run one process to its end, with the CPU seconds of it and its children"""
    with open(stdout_path, "w") as out, open(stderr_path or os.devnull, "w") as err:
        child = subprocess.Popen(command, cwd=cwd, env=env, stdout=out,
                                 stderr=err if stderr_path else subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


def figures_in(path):
    found = {}
    for line in open(path, errors="replace"):
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run_one(bench, corner, seed, folder):
    """One run of a bench at a corner, as (figures, error, CPU seconds)"""
    spec = BENCHES[bench]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    mismatch = "samples" in spec
    header = header_text(corner, seed, mismatch)

    # run a command bench the way signoff does, from the root with its variables set
    if "command" in spec:
        header_path = os.path.join(folder, "header.spice")
        netlist_path = os.path.join(folder, "cells.spice")
        with open(header_path, "w") as handle:
            handle.write(header)
        write_cells(netlist_path, library_cells() if spec["cells"] == "library" else spec["cells"])
        _, process, temp, vdd, _ = next(c for c in CROSSINGS if c[0] == corner)
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header_path, SIGNOFF_NETLIST=netlist_path,
                   SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd),
                   SIGNOFF_TEMP=str(temp), SIGNOFF_SEED=str(seed))
        out, log = os.path.join(folder, "command.out"), os.path.join(folder, "command.log")
        code, cpu = run_child(["bash", "-e", "-o", "pipefail", "-c", spec["command"]], ROOT, env, out, log)
        if code != 0:
            tail = open(log, errors="replace").read().strip().splitlines()[-1:] or ["no message"]
            return figures_in(out), f"exit {code}: {tail[0]}", cpu
        return figures_in(out), None, cpu

    # build the deck and run it in its folder
    write_cells(os.path.join(folder, "cells.spice"), library_cells())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck_text(spec["deck"], header, dict(spec.get("params", {}))))
    log = os.path.join(folder, "run.log")
    code, cpu = run_child(["ngspice", "-b", "run.sp"], folder, None, log)
    errors = [line.strip() for line in open(log, errors="replace") if SPICE_ERROR.search(line)]
    if code != 0:
        return figures_in(log), f"ngspice exit {code}", cpu
    if errors:
        return figures_in(log), f"ngspice: {errors[0]}", cpu
    return figures_in(log), None, cpu


def crossings_of(bench):
    """Crossings at which a bench runs"""
    return [c[0] for c in CROSSINGS if c[0] in BENCHES[bench].get("crossings", [c[0]])]


def judge(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high, stat):
    prefix = "mean ± 3σ " if stat == "3sigma" else ""
    if low is not None and high is not None:
        return f"{prefix}{low:g} to {high:g}"
    return f"{prefix}≥ {low:g}" if low is not None else f"{prefix}≤ {high:g}"


def cell_for(printed, low, high, stat, runs):
    """Figure, limit check and text of one row at one crossing"""
    broken = [error for _, error, _ in runs if error]
    if broken:
        return False, "run failed (" + broken[0][:60].replace("|", "/") + ")"
    if stat == "3sigma":
        values = []
        for figures, _, _ in runs:
            if printed not in figures:
                return False, f"no {printed} in a sample"
            values.append(figures[printed][-1])
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        lower, upper = mean - 3 * sigma, mean + 3 * sigma
        met = judge(lower, low, high) and judge(upper, low, high)
        return met, f"{lower:.2f} / {upper:.2f} (σ {sigma:.2f})"
    figures = runs[0][0]
    if printed not in figures:
        return False, f"no {printed} printed"
    values = figures[printed]
    worst = [v for v in values if not judge(v, low, high)]
    shown = worst[0] if worst else values[-1]
    return not worst, f"{shown:.4g}"


def lane_lines(lane_runs):
    """Every figure that the lane bench printed at the crossings it ran at"""
    corners = list(lane_runs)
    lines = ["", "## Trained lane", "",
             "The lane bench ran at " + " and ".join(corners) + " as it does in sign-off. It characterises the "
             "blocks on the schematic with the extracted CTLE stage and measures the interpolators' code memory, "
             "trains and tracks the lane on the link model, runs the long-mode and short-mode transistor lanes at the trained codes, feeds their words through the "
             "logic's checker and measures the model's eye on the same bits. The figures that a sign-off row reads "
             "are judged in the table above. Every figure that the bench printed is listed below, as printed by "
             "that run.", ""]
    for corner, (_, error, _) in lane_runs.items():
        if error:
            lines.append(f"The run at {corner} failed ({error}), so its column shows what it printed before it stopped.")
    names = []
    for figures, _, _ in lane_runs.values():
        names += [name for name in figures if name not in names]
    lines += ["| Figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        cells = [f"{lane_runs[c][0][name][-1]:.6g}" if name in lane_runs[c][0] else "not printed" for c in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def write_table(path, results, cpu, samples, commit, wall, jobs, lane_runs):
    """Markdown table of every row at every crossing"""
    lines = [
        "# Block benches and the trained lane at crossed corners",
        "",
        "This file is generated by `make crossed` (tools/crossed.py). Each figure comes from the schematic "
        "with the drawn CTLE stage extracted from its layout (capacitance only), "
        f"in that target's run of the tree at commit {commit}.",
        "",
        "The locked corners pair slow MOS with hot, low supply and high passives, and fast MOS with cold, "
        "high supply and low passives. The crossings below reach the other ends of the same ranges. "
        "The name of each is read by tools/corner_header.sh, where a `_rlow` or `_rhigh` suffix moves the "
        "kit's resistor and capacitor corners together away from the process.",
        "",
        "| Crossing | MOS | Temperature (°C) | Supply (V) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for name, process, temp, vdd, passives in CROSSINGS:
        lines.append(f"| {name} | {process} | {temp} | {vdd} | {passives} |")
    lines += [
        "",
        "Each figure is held to the limit of the sign-off row it mirrors, with these exceptions. "
        f"The slicer offset is the mean ± 3σ of {samples} mismatch samples (seeds 1 to {samples}), and every "
        "other run uses seed 1. The demultiplexer benches have no sign-off row, so every stream must be "
        "error-free over at least the five words that the bench compares at tt_027C_1v80. The interpolator "
        "rows, which the lane bench prints in sign-off from its characterisation's clock-path sweep, are "
        "judged here on the figures of the pi bench's sweep at every crossing. The lane bench runs at "
        + " and ".join(LANE_CROSSINGS) + " only. There it is judged on the rows of its transistor lanes, on "
        "its agreement rows, which compare the transistor lane with the link model, on the model's tracking "
        "and bathtub rows and on the interpolators' code memory. Stretch rows gate nothing and are not judged, "
        "and their figures are listed with the lane's other figures. A run that crashes or prints no figure "
        "counts as missed.",
        "",
        "| Bench | Figure | Rows | Limit | " + " | ".join(c[0] for c in CROSSINGS) + " |",
        "|---|---|---|---|" + "---|" * len(CROSSINGS),
    ]
    missed = 0
    total = 0
    for bench in TABLE_ORDER:
        if bench not in results:
            continue
        for printed, names, low, high, stat in rows_of(bench):
            cells = []
            for corner, *_ in CROSSINGS:
                if corner not in results[bench]:
                    cells.append("not run")
                    continue
                met, text = results[bench][corner][(printed, low, high, stat)]
                total += 1
                missed += not met
                cells.append(f"{text}, {'met' if met else '**missed**'}")
            lines.append(f"| {bench} | {printed} | {names} | {limit_text(low, high, stat)} | " + " | ".join(cells) + " |")
    lines += [
        "",
        f"Of {total} checks, {total - missed} were met and {missed} missed.",
    ]
    if lane_runs:
        lines += lane_lines(lane_runs)
    lines += [
        "",
        "## Run time",
        "",
        "| Bench | " + " | ".join(c[0] for c in CROSSINGS) + " |",
        "|---|" + "---|" * len(CROSSINGS),
    ]
    for bench in TABLE_ORDER:
        if bench in results:
            lines.append(f"| {bench} | " + " | ".join(f"{cpu[bench][c[0]]:.0f}" if c[0] in cpu[bench] else "not run"
                                                  for c in CROSSINGS) + " |")
    whole = sum(sum(row.values()) for row in cpu.values())
    lines += [
        "",
        f"The table above gives the CPU seconds of each bench's processes. They add up to {whole / 60:.1f} CPU "
        f"minutes, and the runs took {wall / 60:.1f} minutes of wall time at {jobs} jobs.",
        "",
        "Each run's deck and log are kept in build/crossed/run/CROSSING/BENCH. To rerun one bench at one "
        "crossing while you look into a figure, give it its own folder, for example "
        "`python3 tools/crossed.py --corners ss_100C_1v71_rlow --benches op --out build/crossed/op_check`.",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossed/run")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corners", help="comma-separated subset of the crossings, for diagnosis")
    parser.add_argument("--benches", help="comma-separated subset of the benches, for diagnosis")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for a deck's .param line")
    parser.add_argument("--table", help="write the results table here (every crossing and bench only)")
    args = parser.parse_args()
    out = os.path.abspath(args.out)

    # pick the crossings and benches
    global CROSSINGS
    if args.corners:
        wanted = args.corners.split(",")
        unknown = [name for name in wanted if name not in [c[0] for c in CROSSINGS]]
        if unknown:
            sys.exit(f"crossed: unknown crossing {', '.join(unknown)}")
        CROSSINGS = [c for c in CROSSINGS if c[0] in wanted]
    if args.benches:
        unknown = [name for name in args.benches.split(",") if name not in BENCHES]
        if unknown:
            sys.exit(f"crossed: unknown bench {', '.join(unknown)}")
    benches = [b for b in BENCHES if not args.benches or b in args.benches.split(",")]
    check_judged(benches)
    if args.table and (args.corners or args.benches or args.param):
        sys.exit("crossed: the table needs every crossing and bench at their own settings")
    for setting in args.param:
        name, _, value = setting.partition("=")
        for bench in benches:
            BENCHES[bench].setdefault("params", {})[name] = value

    # empty the run folder, so no file of an earlier run is read
    shutil.rmtree(out, ignore_errors=True)

    # queue every run in a fixed order
    jobs = []
    for bench in benches:
        for corner in crossings_of(bench):
            count = args.samples if "samples" in BENCHES[bench] else 1
            for seed in range(1, count + 1):
                folder = os.path.join(out, corner, bench, f"sample_{seed}" if count > 1 else "")
                jobs.append((bench, corner, seed, folder))
    say(f"{len(jobs)} runs of {len(benches)} benches at {len(CROSSINGS)} crossings, {args.jobs} at a time")

    outcomes = {}
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, *job): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            bench, corner, seed, folder = futures[future]
            try:
                outcome = future.result()
            except Exception as problem:
                outcome = ({}, f"{type(problem).__name__}: {problem}", 0.0)
            outcomes[(bench, corner, seed)] = outcome
            status = f"failed, {outcome[1]}" if outcome[1] else "done"
            say(f"[{done}/{len(jobs)}] {bench} at {corner}, seed {seed}: {status} ({outcome[2]:.0f} CPU s)")

    wall = time.monotonic() - start

    # judge every row at every crossing
    results = {}
    cpu = {}
    failed = 0
    for bench in benches:
        results[bench] = {}
        cpu[bench] = {}
        for corner in crossings_of(bench):
            runs = [value for key, value in sorted(outcomes.items()) if key[0] == bench and key[1] == corner]
            cpu[bench][corner] = sum(run[2] for run in runs)
            results[bench][corner] = {}
            for printed, names, low, high, stat in rows_of(bench):
                met, text = cell_for(printed, low, high, stat, runs)
                results[bench][corner][(printed, low, high, stat)] = (met, text)
                failed += not met
                say(f"{bench} {printed} at {corner}: {text}, limit {limit_text(low, high, stat)}, "
                    f"{'met' if met else 'MISSED'}")

    if args.table:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip() or "unknown"
        dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches", "signoff"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        if dirty:
            commit += " with local changes to spice, benches or signoff"
        lane_runs = {corner: outcomes[("lane", corner, 1)] for corner in crossings_of("lane") if "lane" in benches}
        write_table(os.path.join(ROOT, args.table), results, cpu, args.samples, commit, wall, args.jobs, lane_runs)
        say(f"wrote {args.table}")
    whole = sum(run[2] for run in outcomes.values())
    say(f"{failed} checks missed, {whole / 60:.1f} CPU minutes in the runs")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

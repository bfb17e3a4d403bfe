#!/usr/bin/env python3
"""Where the lane transient's time goes"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import types

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import lane  # noqa: E402
from netlist_guard import logical_lines  # noqa: E402
import transient_cost  # noqa: E402

# blocks of rx_lane, their instances, and the nets that something else in the lane needs from them
BLOCKS = (
    ("pads", ("xpadp", "xpadn"), ("padp_core", "padn_core")),
    ("termination", ("xterm",), ("inp", "inn")),
    ("bias", ("xbias",), ("vcm", "ib_ctle1", "ib_ctle2", "ib_pid", "ib_pie", "ib_clkin")),
    ("ctle", ("xctle",), ("slp", "sln")),
    ("slicers", ("xsd0", "xsd1", "xse0", "xse1"), ("qd0", "qd1", "qe0", "qe1")),
    ("clk_in", ("xclkin",), ("ip", "in", "qp", "qn")),
    ("pi_data", ("xpid",), ("pdp", "pdn")),
    ("pi_edge", ("xpie",), ("pep", "pen")),
    ("clkbuf_data", ("xcbd",), ("dck", "dckb")),
    ("clkbuf_edge", ("xcbe",), ("eck", "eckb")),
    ("divider", ("xdivd", "xloade"), ("ck1", "ck1b", "ck4")),
    ("demux", ("xdmd0", "xdmd1", "xdme0", "xdme1"), ()),
)
BASELINE = "baseline"
BASELINE_EVERY = 1
# every bias port of the lane carries 50 uA, iref from the bench and each ib_ net from the bias block
BIAS_CURRENT = 50e-6
# gate capacitance a um of width: two thirds of the channel (8.3 fF/um2 at 4.15 nm of oxide) and both overlaps
OXIDE_F_PER_UM2 = 8.3e-15
OVERLAP_F_PER_UM = 0.3e-15
START_MARK = "profile: window start"
END_MARK = "profile: window end"


class Failure(Exception):
    pass


def say(text):
    print(f"lane_profile: {text}", file=sys.stderr, flush=True)


def read_subckts(text):
    """Subcircuits of a netlist: lower-case name to (ports, element lines)"""
    subckts, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            subckts[current][1].append(line)
    return subckts


def split_element(line):
    """Name, nets, model and lower-case parameters of an X element"""
    tokens = line.split()
    positional = [token.lower() for token in tokens[1:] if "=" not in token]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            parameters[key.lower()] = value
    if not positional:
        raise Failure(f"cannot read '{line}'")
    return tokens[0].lower(), positional[:-1], positional[-1], parameters


def number(text):
    """A SPICE number with its scale suffix"""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise Failure(f"cannot read the number '{text}'")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def devices(subckts, model, nets, path):
    """Kit devices below one instance: (path, model, nets, parameters), the nets in the caller's names"""
    ports, elements = subckts[model]
    if len(ports) != len(nets):
        raise Failure(f"{path} gives {len(nets)} nets to {model}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    found = []
    for line in elements:
        if line[0].lower() != "x":
            continue
        name, inner, child, parameters = split_element(line)
        local = [mapping.get(net, f"{path}.{net}") for net in inner]
        if child in subckts:
            found += devices(subckts, child, local, f"{path}.{name}")
        else:
            found.append((f"{path}.{name}", child, local, parameters))
    return found


def is_transistor(model):
    return "fet" in model


def microns(text):
    """A width or length in um, whether written in um or in metres"""
    value = number(text)
    return value * 1e6 if value < 1e-3 else value


def gate_capacitance(parameters):
    """Estimated gate capacitance of one transistor in F"""
    width, length = microns(parameters["w"]), microns(parameters["l"])
    multiplier = number(parameters.get("m", "1"))
    return multiplier * width * (2 / 3 * OXIDE_F_PER_UM2 * length + 2 * OVERLAP_F_PER_UM)


def instances(top_lines):
    """Instances of the top subcircuit: lower-case name to (nets, model)"""
    found = {}
    for line in top_lines:
        if line[0].lower() == "x":
            name, nets, model, _ = split_element(line)
            found[name] = (nets, model)
    return found


def block_devices(subckts, top, names):
    """Kit devices of some instances of the top subcircuit"""
    placed = instances(subckts[top][1])
    missing = [name for name in names if name not in placed]
    if missing:
        raise Failure(f"{top} has no instance {' '.join(missing)}")
    found = []
    for name in names:
        nets, model = placed[name]
        if model not in subckts:
            raise Failure(f"{name} is a {model}, which no netlist defines")
        found += devices(subckts, model, nets, name)
    return found


def gate_loads(found, nets):
    """Gate capacitance that the devices present on each of the nets, in F"""
    loads = {net: 0.0 for net in nets}
    for _, model, pins, parameters in found:
        if is_transistor(model) and len(pins) == 4 and pins[1] in loads:
            loads[pins[1]] += gate_capacitance(parameters)
    return loads


def read_waves(path):
    """Columns of a wrdata file with one time scale and vector names, by name"""
    with open(path) as handle:
        names = handle.readline().split()
        if len(names) < 2 or re.fullmatch(r"[-+0-9.eE]+", names[0]):
            raise Failure(f"{path} does not begin with a row of vector names")
        names[0] = "time"
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise Failure(f"{path}: a row has {len(fields)} values for {len(names)} names")
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if len(columns["time"]) < 2:
        raise Failure(f"{path} holds fewer than two rows")
    return columns


def tag_of(text):
    return re.sub(r"\W", "_", text)


def stand_in(block, found, nets, outputs, static, waves):
    """Netlist lines that take the place of a block: its gate loads, and sources for what others need"""
    lines = [f"* stand-in for {block}"]
    loads = gate_loads(found, nets)
    for net in nets:
        if net in static or net in outputs:
            continue
        tag = tag_of(f"{block}_{net}")
        if loads[net] > 0:
            lines.append(f"Cload_{tag} {net} vss {loads[net] * 1e15:.4g}f")
        if net == "iref" or net.startswith("ib_"):
            level = sum(waves[net]) / len(waves[net])
            lines.append(f"Rsink_{tag} {net} vss {level / BIAS_CURRENT:.6g}")
        else:
            lines.append(f"Rkeep_{tag} {net} vss 1e9")
    for net in outputs:
        if net not in waves:
            raise Failure(f"the baseline recorded no {net}")
        pairs = [f"{time:.6g},{value:.5g}" for time, value in zip(waves["time"], waves[net])]
        body = ",\n+ ".join(", ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
        lines.append(f"Breplay_{tag_of(net)} {net} vss v=pwl(time,\n+ {body})")
    return lines


def lane_copy(text, top, removed, extra):
    """The top subcircuit's text with some instances taken out and extra lines put before its .ends"""
    out, inside, skipping = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == top:
            inside = True
        elif inside and tokens and tokens[0].lower() == ".ends":
            out += extra
            inside = False
        if inside and line.startswith("+") and skipping:
            continue
        skipping = inside and bool(tokens) and tokens[0].lower() in removed
        if not skipping:
            out.append(raw)
    return "\n".join(out) + "\n"


def keep_nodesets(line, removed, outputs):
    """A .nodeset line without the nodes that a copy takes out or drives"""
    terms = re.findall(r"v\(([^)]+)\)=(\S+)", line)
    kept = [f"v({node})={value}" for node, value in terms
            if not any(node.startswith(f"xlane.{name}.") for name in removed)
            and node not in {f"xlane.{net}" for net in outputs}]
    return ".nodeset " + " ".join(kept) if kept else ""


def window_deck(base, rx_copy, start, end, vectors, removed=(), outputs=()):
    """The lane bench's deck, stopped at the window's end, with rusage at both ends of the window

    vectors maps the name written for each boundary net to its vector. The breakpoint at the start
    is deleted before the run resumes, since it would otherwise stop it again at every later step.
    """
    rx_lane = os.path.join(ROOT, "spice", "rx_lane.sp")
    lines, control = [], False
    for line in base.splitlines():
        if line.startswith(".control"):
            control = True
            lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "save " + " ".join(vectors.values()),
                      f"stop when time > {start:.6g}", "run",
                      f"echo {START_MARK}", "rusage all", "delete all", "resume",
                      f"echo {END_MARK}", "rusage all",
                      *[f"let {name} = {vector}" for name, vector in vectors.items()],
                      "wrdata boundary.txt " + " ".join(vectors), "quit", ".endc"]
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.strip() == f".include {rx_lane}":
            lines.append(f".include {rx_copy}")
        elif line.startswith(".tran "):
            lines.append(f".tran 10p {end:.6g}")
        elif line.startswith(".nodeset"):
            lines.append(keep_nodesets(line, removed, outputs))
        else:
            lines.append(line)
    if not any(line == f".include {rx_copy}" for line in lines):
        raise Failure(f"the lane deck does not include {rx_lane}")
    return "\n".join(lines) + "\n"


def rusage_blocks(text):
    """The 'name = value' figures after each of the two window marks of an ngspice log"""
    blocks = {}
    for mark in (START_MARK, END_MARK):
        if text.count(mark) != 1:
            raise Failure(f"the log holds the mark '{mark}' {text.count(mark)} times")
    start, end = text.index(START_MARK), text.index(END_MARK)
    if end < start:
        raise Failure("the window's end comes before its start in the log")
    for mark, body in ((START_MARK, text[start:end]), (END_MARK, text[end:])):
        figures = {}
        for line in body.splitlines()[1:]:
            name, equals, value = line.partition(" = ")
            if equals:
                figures.setdefault(name.strip(), value.strip())
        blocks[mark] = figures
    return blocks[START_MARK], blocks[END_MARK]


# figures of the window, each the first name that rusage printed
WINDOW_FIGURES = (("cpu_s", ("Transient analysis time", "Total analysis time (seconds)")),
                  ("iterations", ("Transient iterations",)),
                  ("points", ("Transient timepoints", "Accepted timepoints")),
                  ("rejected", ("Rejected timepoints",)),
                  ("load_s", ("Transient load time", "Matrix load time")))


def window_figures(text):
    """CPU seconds, Newton iterations, time points and rejections of the window alone"""
    before, after = rusage_blocks(text)
    figures = {}
    for figure, names in WINDOW_FIGURES:
        name = next((name for name in names if name in before and name in after), None)
        if name is None:
            raise Failure(f"rusage printed none of {', '.join(names)} at both ends of the window")
        try:
            first, last = (float(text.split()[0]) for text in (before[name], after[name]))
        except (ValueError, IndexError):
            raise Failure(f"cannot read {name} = {before[name]} and {after[name]}") from None
        figures[figure] = last - first
        if figures[figure] < 0:
            raise Failure(f"{name} fell from {first} to {last} over the window")
    if not figures["cpu_s"] > 0:
        raise Failure("the window took no CPU time")
    return figures


def shares(baseline_cpu, copies):
    """Each block's share of the baseline window: the CPU time that its stand-in saved"""
    if not baseline_cpu > 0:
        raise Failure(f"baseline window of {baseline_cpu} CPU s")
    return {block: (baseline_cpu - cpu) / baseline_cpu for block, cpu in copies.items()}


def chosen_copies(asked):
    """Copies to run, each one block or several joined by + and replaced together"""
    known = {name: (names, outputs) for name, names, outputs in BLOCKS}
    copies = []
    for item in asked:
        parts = item.split("+")
        unknown = [part for part in parts if part not in known]
        if unknown:
            raise Failure(f"no block {' '.join(unknown)}")
        names = tuple(name for part in parts for name in known[part][0])
        outputs = tuple(net for part in parts for net in known[part][1])
        copies.append((item, names, outputs))
    return copies


def neighbour_baselines(order, cpu):
    """Mean of the baseline runs just before and just after each copy, in the order they ran

    The same baseline deck has taken from 32 to 54 CPU s on one pinned core within 20 minutes,
    so each copy is compared with the baselines run beside it rather than with one mean.
    """
    reference = {}
    for index, name in enumerate(order):
        if name.startswith(BASELINE):
            continue
        before = [cpu[other] for other in order[:index] if other.startswith(BASELINE)][-1:]
        after = [cpu[other] for other in order[index + 1:] if other.startswith(BASELINE)][:1]
        if not before or not after:
            raise Failure(f"{name} has no baseline run on both sides")
        reference[name] = (before[0] + after[0]) / 2
    return reference


def run_window(folder, deck_text, end):
    """Window figures of one deck, run in its own folder, refusing a transient that stopped early"""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with open(os.path.join(folder, "lane.sp"), "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "lane.sp"], cwd=folder)
    log = os.path.join(folder, "ngspice.log")
    if result.returncode != 0:
        raise Failure(f"ngspice exit {result.returncode}; see {log}")
    figures = window_figures(open(log, errors="replace").read())
    reached = read_waves(os.path.join(folder, "boundary.txt"))["time"][-1]
    if reached < end * (1 - 1e-6):
        raise Failure(f"the transient stopped at {reached * 1e9:.3f} ns of {end * 1e9:.3f} ns; see {log}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="lane transient window with one block at a time replaced")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--out", required=True, help="run folder, emptied first")
    parser.add_argument("--window", type=float, default=20e-9, help="seconds after the data reaches the pads")
    parser.add_argument("--core", type=int, help="core of the caller's affinity (default the lowest)")
    parser.add_argument("--blocks", help="comma-separated blocks to replace, or blocks joined by + (default all)")
    args = parser.parse_args()

    # pin to one core, and lay out the corner's header and cells
    core = transient_cost.pick_core(os.sched_getaffinity(0), args.core)
    os.sched_setaffinity(0, {core})
    if os.path.exists(args.out):
        shutil.rmtree(args.out)
    out = os.path.abspath(args.out)
    lane.standalone(args.corner, out)
    boost, code = transient_cost.sweep_codes(transient_cost.CODES)
    start = lane.TX_START + lane.channel_delay("chan_long")
    end = start + args.window
    say(f"{args.corner}, long mode, boost {boost}, PI code {code}, on core {core}, "
        f"window {start * 1e9:.2f} to {end * 1e9:.2f} ns")

    # write the lane bench's own deck once
    ports = lane.lane_ports()
    levels, row = lane.control_levels(boost, code)
    bench = types.SimpleNamespace(mode="long", boost=boost, code=code)
    lane.write_deck(os.path.join(out, "bench.sp"), bench, ports, levels, row, "chan_long",
                    float(os.environ["SIGNOFF_VDD"]))
    base = open(os.path.join(out, "bench.sp")).read()

    # read the lane's netlists and count each block's transistors
    rx_text = open(os.path.join(ROOT, "spice", "rx_lane.sp")).read()
    netlists = [os.environ["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice", "ctle.sp"),
                os.path.join(ROOT, "spice", "rx_lane.sp")]
    subckts = read_subckts("\n".join(open(path).read() for path in netlists))
    placed = instances(subckts["rx_lane"][1])
    chosen = chosen_copies(args.blocks.split(",") if args.blocks else [block for block, _, _ in BLOCKS])
    found = {block: block_devices(subckts, "rx_lane", names) for block, names, _ in BLOCKS}
    covered = {name for _, names, _ in BLOCKS for name in names}
    if set(placed) - covered:
        raise Failure(f"rx_lane instances in no block: {' '.join(sorted(set(placed) - covered))}")
    counts = {block: sum(is_transistor(model) for _, model, _, _ in devices) for block, devices in found.items()}
    say(f"{sum(counts.values())} transistors in rx_lane: "
        + ", ".join(f"{block} {count}" for block, count in counts.items()))
    for block, _, _ in chosen:
        found[block] = [device for part in block.split("+") for device in found[part]]
        counts[block] = sum(counts[part] for part in block.split("+"))

    # record every boundary net in the baseline, and save the same vectors in every copy
    static = {"vdd", "vss"} | set(levels) | {port for port in ports if re.fullmatch(r"(rs|cs)\d_\d+", port)}
    boundary = sorted({net for _, _, outputs in BLOCKS for net in outputs} | {"iref"})
    vectors = {f"net_{tag_of(net)}": f"v({net})" if net in ports else f"v(xlane.{net})" for net in boundary}
    rx_lane_path = os.path.join(ROOT, "spice", "rx_lane.sp")
    results, failures = {}, {}
    baseline_deck = window_deck(base, rx_lane_path, start, end, vectors)
    say("running the baseline")
    results[BASELINE] = run_window(os.path.join(out, BASELINE), baseline_deck, end)
    columns = read_waves(os.path.join(out, BASELINE, "boundary.txt"))
    waves = {"time": columns["time"]}
    waves.update({net: columns[f"net_{tag_of(net)}"] for net in boundary})

    # replace one block at a time, and rerun the baseline after every few to follow the core's speed
    order = [BASELINE]
    for index, (block, names, outputs) in enumerate(chosen, start=1):
        folder = os.path.join(out, tag_of(block))
        os.makedirs(folder, exist_ok=True)
        nets = sorted({net for name in names for net in placed[name][0]})
        extra = stand_in(block, found[block], nets, outputs, static, waves)
        copy = os.path.join(folder, "rx_lane.sp")
        with open(copy, "w") as handle:
            handle.write(lane_copy(rx_text, "rx_lane", set(names), extra))
        say(f"running without {block} ({counts[block]} transistors)")
        try:
            results[block] = run_window(folder, window_deck(base, copy, start, end, vectors, names, outputs), end)
        except Failure as error:
            failures[block] = str(error)
            say(f"{block} failed: {error}")
        order.append(block)
        if index % BASELINE_EVERY == 0 or index == len(chosen):
            name = f"{BASELINE}_{index}"
            say(f"running the baseline again ({name})")
            results[name] = run_window(os.path.join(out, name), baseline_deck, end)
            order.append(name)

    # tabulate each copy against the baselines beside it
    baselines = [results[name]["cpu_s"] for name in order if name.startswith(BASELINE)]
    say(f"baselines {', '.join(f'{cpu:.1f}' for cpu in baselines)} CPU s")
    ran = [name for name in order if name in results]
    reference = neighbour_baselines(ran, {name: results[name]["cpu_s"] for name in ran})
    saved = {block: shares(reference[block], {block: results[block]["cpu_s"]})[block] for block in reference}
    lines = ["| Copy | Transistors taken out | Window CPU s | Baselines beside it (mean CPU s) | Share "
             "| Newton iterations | Time points (rejected) |",
             "|---|---|---|---|---|---|---|"]
    for name in order:
        if name in failures:
            lines.append(f"| {name} | {counts[name]} | failed: {failures[name]} | | | | |")
            continue
        figures = results[name]
        share = f"{100 * saved[name]:.1f} %" if name in saved else ""
        removed = str(counts[name]) if name in counts else "0"
        beside = f"{reference[name]:.1f}" if name in reference else ""
        lines.append(f"| {name} | {removed} | {figures['cpu_s']:.1f} | {beside} | {share} | "
                     f"{figures['iterations']:.0f} | {figures['points']:.0f} ({figures['rejected']:.0f}) |")
    table = "\n".join(lines) + "\n"
    with open(os.path.join(out, "profile.md"), "w") as handle:
        handle.write(table)
    sys.stdout.write(table)
    if failures:
        raise Failure(f"{len(failures)} copies failed: {', '.join(failures)}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, transient_cost.Failure) as error:
        say(f"FAILED: {error}")
        sys.exit(1)

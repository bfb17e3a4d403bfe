#!/usr/bin/env python3
"""Block characterisation for the link model"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

# keep the run's only output in the folder it is given
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import char_measure as measure  # noqa: E402
import codes  # noqa: E402
import pi_figures  # noqa: E402
import pi_memory  # noqa: E402
import stage_source  # noqa: E402
from char_measure import MeasureError  # noqa: E402

ROOT = codes.ROOT
PERIOD = 1000.0
CODES = 64
CODE_STEP = PERIOD / CODES
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
SLICERS = (("sd0", "dck"), ("sd1", "dckb"), ("se0", "eck"), ("se1", "eckb"))
AC_POINTS = 1024
AC_STEP = 15.625e6
SHORT_TOP, LONG_TOP = 15, 31
CLOCK_LEAD = 300.0
CLOCK_TOLERANCE = 0.0005
STEP_LOW, STEP_HIGH = 1.0, 28.0
TURN_LIMIT = 12.0
# code with eight cells on I and eight on Q, where the interpolator swing is least
HALF_STEERING = 8


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


class Failure(Exception):
    pass


class Corner:
    """Models, cells and supply of the corner under test"""

    def __init__(self):
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not path:
                raise Failure(f"{name} is not set (run through signoff or give --corner)")
            if not os.path.isfile(path) or os.path.getsize(path) == 0:
                raise Failure(f"{name} names {path}, which is missing or empty")
        header = open(self.header).read()
        match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
        if not match:
            raise Failure(f"{self.header} sets no .param vdd")
        self.vdd = float(match.group(1))
        match = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", header, re.M | re.I)
        self.temp = float(match.group(1)) if match else None
        first = header.lstrip().splitlines()[0].lstrip("* ").strip() if header.strip() else ""
        self.name = os.environ.get("SIGNOFF_CORNER") or first or "unknown"

        # refuse a cell netlist that lacks a block the decks need
        cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", open(self.netlist).read(), re.M | re.I))
        missing = [cell for cell in ("rx_pad", "rx_term", "bias", "ctle_stage", "slicer", "clk_in",
                                     "pi", "clkbuf", "divider", "demux") if cell not in cells]
        if missing:
            raise Failure(f"{self.netlist} lacks the cells {' '.join(missing)}")

    def includes(self):
        return [f".include {self.header}", f".include {self.netlist}"]


class Run:
    """One ngspice batch run in its own folder"""

    def __init__(self, folder, name, deck):
        self.folder, self.name, self.deck = folder, name, deck
        self.cpu = 0.0
        self.process = None

    def path(self, file):
        return os.path.join(self.folder, file)

    def write(self):
        os.makedirs(self.folder, exist_ok=True)
        with open(self.path(".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(self.path(f"{self.name}.sp"), "w") as handle:
            handle.write(self.deck)

    def start(self):
        self.write()
        self.process = subprocess.Popen(["ngspice", "-b", "-o", f"{self.name}.log", f"{self.name}.sp"],
                                        cwd=self.folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def run_all(runs, jobs):
    """Run every deck, at most jobs at once, and fail if any ngspice run fails"""
    waiting = list(runs)
    active = {}
    failed = []
    while waiting or active:
        while waiting and len(active) < jobs:
            run = waiting.pop(0)
            say(f"simulating {run.name}")
            run.start()
            active[run.process.pid] = run
        pid, status, usage = os.wait4(-1, 0)
        run = active.pop(pid, None)
        if run is None:
            continue
        run.process.returncode = os.waitstatus_to_exitcode(status)
        run.cpu = usage.ru_utime + usage.ru_stime
        say(f"{run.name} done in {run.cpu:.1f} s of CPU")
        if run.process.returncode != 0:
            failed.append(f"{run.name} (exit {run.process.returncode}, see {run.path(run.name + '.log')})")
        else:
            problem = spice_errors(run.path(f"{run.name}.log"))
            if problem:
                failed.append(f"{run.name}: {problem}")
    if failed:
        raise Failure("ngspice failed: " + "; ".join(failed))


def spice_errors(log):
    """First line of an ngspice log that reports an error, if any"""
    if not os.path.exists(log):
        return "no log"
    for line in open(log, errors="replace"):
        lowered = line.lower()
        if lowered.startswith("error") or "no such vector" in lowered or "timestep too small" in lowered \
                or "singular matrix" in lowered or "simulation(s) aborted" in lowered:
            return line.strip()
    return None


# equaliser


def ctle_ports():
    """Port list of the two-stage CTLE, read from its subcircuit line"""
    text = open(os.path.join(ROOT, "spice", "ctle.sp")).read().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+ctle\s+(.*)$", text, re.M | re.I)
    if not match:
        raise Failure("spice/ctle.sp has no .subckt ctle line")
    return match.group(1).split()


def ctle_levels(boost):
    """Level (0 or 1) of every control port of the CTLE at one boost setting"""
    row = codes.ctle_bits(boost)
    ports = ctle_ports()
    levels = {"long": int(row["long"]), "cal": 0}
    for bank in ("rs1", "cs1", "rs2", "cs2"):
        width = sum(1 for port in ports if re.fullmatch(rf"{bank}_\d+", port))
        if width == 0:
            raise Failure(f"spice/ctle.sp has no {bank} bank ports")
        levels.update(codes.bank_levels(bank, row[bank], width))
    unknown = [port for port in ports if port not in levels and port not in
               ("inp", "inn", "outp", "outn", "ibias1", "ibias2", "vdd", "vss")]
    if unknown:
        raise Failure(f"spice/ctle.sp ports with no bench connection: {' '.join(unknown)}")
    return levels


def bias_deck(corner):
    ports = ctle_ports()
    nets = {"inp": "vcm", "inn": "vcm", "outp": "slp", "outn": "sln",
            "ibias1": "ib_load1", "ibias2": "ib_load2", "vdd": "vdd", "vss": "0"}
    levels = ctle_levels(LONG_TOP)
    lines = [f"Bias operating point, {corner.name}", *corner.includes(),
             f".include {ROOT}/spice/ctle.sp", "",
             "* supply and reference",
             "Vdd vdd 0 {vdd}",
             "Iref vdd iref 50u",
             "Xbias iref vcm ib_ctle1 ib_ctle2 ib_pid ib_pie ib_clkin vdd 0 bias",
             "",
             "* the CTLE in long mode as the load, inputs at vcm",
             "Vsense1 ib_ctle1 ib_load1 0",
             "Vsense2 ib_ctle2 ib_load2 0",
             "Xctle " + " ".join(nets.get(port, port) for port in ports) + " ctle",
             *[f"Vc_{port} {port} 0 {corner.vdd * level:g}" for port, level in levels.items()],
             "",
             "* stand-ins for the bias diodes of the clock blocks, sized as theirs",
             "XLPID ib_pid ib_pid 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2",
             "XLPIE ib_pie ib_pie 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2",
             "XLCLK ib_clkin ib_clkin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "",
             ".control",
             "op",
             "let bias_ctle1_ua = i(vsense1) * 1e6",
             "let bias_ctle2_ua = i(vsense2) * 1e6",
             "let bias_vcm_v = v(vcm)",
             "let bias_cm_out_v = (v(slp) + v(sln)) / 2",
             'echo "bias_ctle1_ua = $&bias_ctle1_ua"',
             'echo "bias_ctle2_ua = $&bias_ctle2_ua"',
             'echo "bias_vcm_v = $&bias_vcm_v"',
             'echo "bias_cm_out_v = $&bias_cm_out_v"',
             "quit",
             ".endc",
             ".end", ""]
    return "\n".join(lines)


BIAS_FIGURES = ("bias_ctle1_ua", "bias_ctle2_ua", "bias_vcm_v", "bias_cm_out_v")


def bias_sources(bias):
    # In hsa mode the bias block sends every operating point and sweep point into gmin
    # stepping, which made the DC sweep 15 times slower, so its own operating point stands in.
    return ["* bias block replaced by its operating point",
            f"Ibias1 vdd ib_ctle1 {bias['bias_ctle1_ua']:.6g}u",
            f"Ibias2 vdd ib_ctle2 {bias['bias_ctle2_ua']:.6g}u",
            f"Vvcm vcm 0 {bias['bias_vcm_v']:.6g}"]


def ctle_block(corner, boost, bias):
    """CTLE with its bias, control sources and the four slicers as its load"""
    ports = ctle_ports()
    levels = ctle_levels(boost)
    nets = {"inp": "inp", "inn": "inn", "outp": "slp", "outn": "sln",
            "ibias1": "ib_ctle1", "ibias2": "ib_ctle2", "vdd": "vdd", "vss": "0"}
    lines = [f".include {ROOT}/spice/ctle.sp", "",
             "* supply",
             "Vdd vdd 0 {vdd}",
             *bias_sources(bias),
             "",
             "* equaliser",
             "Xctle " + " ".join(nets.get(port, port) for port in ports) + " ctle",
             "",
             "* control levels of the first setting"]
    lines += [f"Vc_{port} {port} 0 {corner.vdd * level:g}" for port, level in levels.items()]
    lines += ["",
              "* four slicers in precharge and the bus wire, as in the lane",
              "Vclk clksrc 0 0",
              "Rclk clksrc clk 50",
              *[f"X{name} slp sln clk q{name} qb{name} 0 0 0 0 0 0 vdd 0 slicer" for name, _ in SLICERS],
              "CWSLP slp 0 15f",
              "CWSLN sln 0 15f"]
    return lines


def alter_controls(corner, boost):
    return [f"alter vc_{port} dc = {corner.vdd * level:g}" for port, level in ctle_levels(boost).items()]


def ac_deck(corner, bias):
    ports = list(ctle_levels(0))
    lines = [f"CTLE and termination AC over every boost setting, {corner.name}", *corner.includes(),
             *ctle_block(corner, 0, bias), "",
             "* pads and termination, driven as the transmitter does",
             "Xpadp padp padp_core vdd 0 rx_pad",
             "Xpadn padn padn_core vdd 0 rx_pad",
             "Xterm padp_core padn_core inp inn vcm vdd 0 rx_term",
             "Vtxp txp 0 dc 0.9 ac 0.5",
             "Vtxn txn 0 dc 0.9 ac 0.5 180",
             "Rtxp txp padp 50",
             "Rtxn txn padn 50",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for boost in range(32):
        lines += ["", f"* setting {boost}", *alter_controls(corner, boost)]

        # Read the control sources back rather than running op, because ac solves its own
        # operating point and a second one doubled the gmin stepping at ff.
        lines += [f"let op_{port} = @vc_{port}[dc]" for port in ports]
        lines += ["echo op_check " + str(boost) + " " + " ".join(f"$&op_{port}" for port in ports),
                  f"ac lin {AC_POINTS} {AC_STEP:g} {AC_POINTS * AC_STEP:g}",
                  "let h = (v(slp) - v(sln)) / (v(padp) - v(padn))",
                  "let z = (v(padp) - v(padn)) * 50 / (v(txp) - v(padp))",
                  "let h_re = real(h)",
                  "let h_im = imag(h)",
                  "let z_re = real(z)",
                  "let z_im = imag(z)",
                  f"wrdata ac_{boost:02d}.txt h_re h_im z_re z_im",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


DC_LEVELS = 161
DC_HOLD = 3000


def dc_deck(corner, bias):
    # A DC sweep failed plain Newton at every point at ff and -40 C and fell back to source
    # stepping (435 s of CPU), so the input steps through its levels in a transient instead.
    points = []
    for level in range(DC_LEVELS):
        volts = -0.8 + 0.01 * level
        points += [f"{level * DC_HOLD + 50}p {volts:.3f}", f"{(level + 1) * DC_HOLD}p {volts:.3f}"]
    lines = [f"CTLE large-signal DC transfer, {corner.name}", *corner.includes(),
             *ctle_block(corner, SHORT_TOP, bias), "",
             "* differential staircase around vcm behind the coupling capacitors",
             f"Vdiff dif 0 pwl(0 -0.8 {' '.join(points)})",
             "Ep inp vcm dif 0 0.5",
             "En inn vcm dif 0 -0.5",
             "",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for mode, boost in ((0, SHORT_TOP), (1, LONG_TOP)):
        lines += ["", f"* mode {mode}, setting {boost}", *alter_controls(corner, boost),
                  f"tran 100p {DC_LEVELS * DC_HOLD}p 0 500p",
                  "let vin = v(inp) - v(inn)",
                  "let vout = v(slp) - v(sln)",
                  f"wrdata dc_{mode}.txt vin vout",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def dc_table(run):
    """Output at the end of each level of the staircase"""
    table = {}
    for mode in (0, 1):
        times, vin, vout = measure.read_columns(run.path(f"dc_{mode}.txt"), ["time", "vin", "vout"])
        times = [t * 1e12 for t in times]
        if times[-1] < DC_LEVELS * DC_HOLD - 1:
            raise MeasureError(f"dc_{mode}.txt stops at {times[-1]:.0f} ps")
        rows = []
        for level in range(DC_LEVELS):
            instant = (level + 1) * DC_HOLD - 1
            rows.append((measure.sample(times, vin, instant), measure.sample(times, vout, instant)))
            if abs(rows[-1][0] - (-0.8 + 0.01 * level)) > 1e-4:
                raise MeasureError(f"dc_{mode}.txt: input {rows[-1][0]:.4f} V at level {level}")
        table[mode] = rows
    return table


# clock path


CODE_PINS = [f"t_{j}" for j in range(16)] + ["si", "sq"]


def code_sources(schedule, suffix=""):
    """PWL sources of the PI code pins, for a schedule of (ps, code) that starts at 0"""
    decode = [codes.pi_decode(code) for code in range(CODES)]

    def level(pin, code):
        therm, sign_i, sign_q = decode[code]
        return sign_i if pin == "si" else sign_q if pin == "sq" else therm[int(pin[2:])]

    lines = []
    for pin in CODE_PINS:
        before = level(pin, schedule[0][1])
        points = [f"0 {{vdd*{before}}}"]
        for t, code in schedule[1:]:
            now = level(pin, code)
            if now != before:
                points.append(f"{t}p {{vdd*{before}}} {t + 50}p {{vdd*{now}}}")
                before = now
        lines.append(f"V{pin}{suffix} {pin}{suffix} vss pwl({' '.join(points)})")
    return lines


class Sweep:
    """Timing of the 64-code sweep, in ps, after pi.sh"""
    step = 1550
    settle = 20000
    lead = 500
    quadrant_extra = 500
    source_delay = 500
    reference = 510

    def __init__(self):
        self.begin, self.window = [], []
        t = self.settle
        for code in range(CODES + 2):
            extra = self.quadrant_extra if code % 16 == 0 else 0
            self.begin.append(t)
            self.window.append(t + extra + self.lead)
            t += self.step + extra
        self.stop = self.begin[CODES + 1] + 1100


def sweep_deck(corner):
    sweep = Sweep()
    lines = [f"Clock path sweep over 64 codes, {corner.name}", *corner.includes(), "",
             "* supply and reference",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             "Iref vdd iref 50u",
             "Xbias iref vcm ib_ctle ib_ctle2 ib_pid ib_pie ib_clkin vdd vss bias",
             "",
             "* bench phases through 50 ohm, all low at the operating point",
             ]
    for phase in (0, 90, 180, 270):
        delay = sweep.source_delay + phase / 360 * PERIOD
        lines.append(f"Vi{phase} s{phase} vss pulse(0 {{vdd}} {delay:g}p 20p 20p 480p 1n)")
        lines.append(f"Ri{phase} s{phase} i{phase} 50")
    lines += ["Xclkin i0 i90 i180 i270 ip in qp qn ib_clkin vdd vss clk_in", "",
              "* code controls"]
    lines += code_sources([(0, 0)] + [(sweep.begin[code], code % CODES) for code in range(1, CODES + 1)])
    therm = " ".join(f"t_{j}" for j in range(16))
    half, full = sweep.window[HALF_STEERING], sweep.window[0]
    lines += ["",
              "* both interpolators on their own supply branches, and the clock buffers",
              "Vpidata vdd vdd_pid 0",
              "Vpiedge vdd vdd_pie 0",
              f"Xpidata ip in qp qn {therm} si sq pdp pdn ib_pid vdd_pid vss pi",
              f"Xpiedge qp qn in ip {therm} si sq pep pen ib_pie vdd_pie vss pi",
              "Xcbdata pdp pdn dck dckb vdd vss clkbuf",
              "Xcbedge pep pen eck eckb vdd vss clkbuf",
              "",
              "* slicer and divider loads lumped, as in the pi bench",
              *[f"Cl{node} {node} vss 32f" for node in ("dck", "dckb", "eck", "eckb")],
              "",
              "* Bypass devices whose terminals did not move, which saves about 15% of the sweep and moves",
              "* the crossings by up to 1.1 ps. KLU took 240 CPU s at tt where Sparse took 425, and moved the",
              "* crossings by up to 0.4 ps; it was slower on the slicer and memory decks, which keep Sparse.",
              ".option method=trap bypass=1 klu",
              ".save v(pdp) v(pdn) v(pep) v(pen) v(dck) v(dckb) v(eck) v(eckb) vpidata#branch vpiedge#branch",
              ".control",
              f"tran 20p {sweep.stop}p",
              "",
              "* swing at half steering, common mode at full steering, supply over the sweep",
              f"meas tran swing_data_v pp v(pdp) from={half}p to={half + PERIOD:g}p",
              f"meas tran swing_edge_v pp v(pep) from={half}p to={half + PERIOD:g}p",
              f"meas tran cm_data_v avg v(pdp) from={full}p to={full + PERIOD:g}p",
              f"meas tran cm_edge_v avg v(pep) from={full}p to={full + PERIOD:g}p",
              f"meas tran supply_data_a avg i(vpidata) from={sweep.settle}p to={sweep.stop}p",
              f"meas tran supply_edge_a avg i(vpiedge) from={sweep.settle}p to={sweep.stop}p",
              "",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata sweep.txt v(pdp) v(pdn) v(pep) v(pen) v(dck) v(dckb) v(eck) v(eckb)",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


class Memory:
    """Code schedules of the memory decks in ps, and the window in which each case is read"""
    phases_on = 1350
    start = 2000
    word = 8000

    read = 1010

    # Step 5.5 ns after the phases come on, as the previous deck did. A step at the same point of
    # the period 2.5 ns after them read 0.76 ps at the buffers at tt instead of 0.57 ps, because
    # their coupled inputs were still settling from the start.
    step_at = 6850

    # room after a turn's window for the buffer's delay, 550 ps at ss
    buffer_delay = 700

    # Each case ends on the first code that passes current through the sign select it changed,
    # because a code whose side of that select is empty cannot show the select's memory.
    cases = {"up_sq": ("turn", "data", list(range(56, CODES)) + [0, 1]),
             "up_si": ("turn", "edge", list(range(8, 16)) + [16, 17]),
             "down_sq": ("step", "data", [0, CODES - 1]),
             "down_si": ("step", "edge", [48, 47])}

    def __init__(self):
        sweep = Sweep()
        self.decks, self.windows, self.stops = {}, {}, {}
        for case, (deck, side, sequence) in self.cases.items():
            try:
                select, index = pi_memory.sign_load(sequence)
            except MeasureError as error:
                raise Failure(f"memory case {case}: {error}") from None
            if index != len(sequence) - 1:
                raise Failure(f"memory case {case} loads the new {select} at code {sequence[index]}, "
                              f"not at its last code {sequence[-1]}")

            # step at the sweep's pace, with its longer hold at each quadrant's first code
            schedule = [(0, sequence[0])]
            t = self.start if deck == "turn" else self.step_at
            for code in sequence[1:]:
                schedule.append((t, code))
                t += sweep.step + (sweep.quadrant_extra if code % 16 == 0 else 0)
            last = schedule[-1][0]
            if deck == "turn":
                begin = last + (sweep.quadrant_extra if sequence[-1] % 16 == 0 else 0) + sweep.lead
                self.windows[case] = (begin, begin + self.read)
                stop = begin + self.read + self.buffer_delay + 90
            else:
                self.windows[case] = (last + sweep.lead, last + self.word)
                stop = last + self.word + 100

            # the case on one interpolator of the case copy, its last code held in the reference copy
            copies = self.decks.setdefault(deck, {"case": {}, "reference": {}})
            if side in copies["case"]:
                raise Failure(f"memory case {case} shares the {side} interpolator of the {deck} deck")
            copies["case"][side] = schedule
            copies["reference"][side] = [(0, sequence[-1])]
            self.stops[deck] = max(self.stops.get(deck, 0), stop)
        for deck, copies in self.decks.items():
            if set(copies["case"]) != set(MEMORY_SIDES):
                raise Failure(f"the {deck} memory deck leaves an interpolator without a case")


MEMORY_CLOCKS = {"pd": ("pdp", "pdn"), "pe": ("pep", "pen")}
MEMORY_BUFFERS = ("dck", "dckb", "eck", "eckb")
MEMORY_SIDES = {"data": ("pd_rise", "pd_fall", "dck", "dckb"), "edge": ("pe_rise", "pe_fall", "eck", "eckb")}
MEMORY_DRIVERS = {"dck": "pd_rise", "dckb": "pd_fall", "eck": "pe_rise", "eckb": "pe_fall"}
MEMORY_NETS = ("pdp", "pdn", "pep", "pen", *MEMORY_BUFFERS)


def memory_deck(corner, deck):
    plan = Memory()
    copies = plan.decks[deck]
    lines = [f"Interpolator code memory, {deck} cases, {corner.name}", *corner.includes(), "",
             "* supply",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             "",
             "* bench phases from mid-rail, so that every coupled node starts at its running mean",
             f"Venv env vss pwl(0 0 {plan.phases_on}p 0 {plan.phases_on + 20}p 1)"]
    for phase in (0, 90, 180, 270):
        delay = Sweep.source_delay + phase / 360 * PERIOD
        lines += [f"Vraw{phase} raw{phase} vss pulse(0 {{vdd}} {delay:g}p 20p 20p 480p 1n)",
                  f"Bi{phase} s{phase} vss v = {{vdd/2}} + (v(raw{phase}) - {{vdd/2}}) * v(env)"]

    # one clock path a copy, each interpolator on its own code controls
    saved = []
    for copy, sides in copies.items():
        listed = ", ".join(f"{side} {' '.join(str(code) for _, code in schedule)}" for side, schedule in sides.items())
        lines += ["", f"* {copy} copy: {listed}",
                  f"Iref_{copy} vdd iref_{copy} 50u",
                  f"Xbias_{copy} iref_{copy} vcm_{copy} ibc1_{copy} ibc2_{copy} ibd_{copy} ibe_{copy} ibk_{copy} "
                  "vdd vss bias"]
        lines += [f"Ri{phase}_{copy} s{phase} i{phase}_{copy} 50" for phase in (0, 90, 180, 270)]
        lines.append(f"Xclkin_{copy} i0_{copy} i90_{copy} i180_{copy} i270_{copy} "
                     f"ip_{copy} in_{copy} qp_{copy} qn_{copy} ibk_{copy} vdd vss clk_in")
        pins = {}
        for side, schedule in sides.items():
            lines += code_sources(schedule, f"_{side}_{copy}")
            pins[side] = " ".join(f"{pin}_{side}_{copy}" for pin in CODE_PINS)
        nets = {name: f"{name}_{copy}" for name in MEMORY_NETS}
        lines += [f"Xpidata_{copy} ip_{copy} in_{copy} qp_{copy} qn_{copy} {pins['data']} "
                  f"{nets['pdp']} {nets['pdn']} ibd_{copy} vdd vss pi",
                  f"Xpiedge_{copy} qp_{copy} qn_{copy} in_{copy} ip_{copy} {pins['edge']} "
                  f"{nets['pep']} {nets['pen']} ibe_{copy} vdd vss pi",
                  f"Xcbdata_{copy} {nets['pdp']} {nets['pdn']} {nets['dck']} {nets['dckb']} vdd vss clkbuf",
                  f"Xcbedge_{copy} {nets['pep']} {nets['pen']} {nets['eck']} {nets['eckb']} vdd vss clkbuf",
                  *[f"Cl{node}_{copy} {node}_{copy} vss 32f" for node in MEMORY_BUFFERS]]
        saved += [f"v({net})" for net in nets.values()]
    lines += ["",
              "* No device bypass and a 5 ps step, since the sweep's bypass and 20 ps step move its",
              "* crossings by up to 1.8 ps, near the size of what is measured here.",
              ".option method=trap bypass=0",
              f".save {' '.join(saved)}",
              ".control",
              f"tran 5p {plan.stops[deck]}p 0 5p",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata memory_{deck}.txt {' '.join(saved)}",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def memory_runs(work, corner):
    return {deck: Run(os.path.join(work, f"memory_{deck}"), f"memory_{deck}", memory_deck(corner, deck))
            for deck in Memory().decks}


def memory_crossings(run, deck, corner):
    """Crossings of each clock of each copy of one deck: both interpolator outputs and the four buffer outputs"""
    plan = Memory()
    copies = plan.decks[deck]
    names = ["time"] + [f"v({net}_{copy})" for copy in copies for net in MEMORY_NETS]
    columns = dict(zip(names, measure.read_columns(run.path(f"memory_{deck}.txt"), names)))
    times = [t * 1e12 for t in columns["time"]]
    if times[-1] < plan.stops[deck] - 1:
        raise Failure(f"the {deck} memory deck stopped at {times[-1]:.0f} ps, short of {plan.stops[deck]} ps")
    found = {}
    for copy in copies:
        clocks = {}
        for pair, (plus, minus) in MEMORY_CLOCKS.items():
            difference = [p - n for p, n in zip(columns[f"v({plus}_{copy})"], columns[f"v({minus}_{copy})"])]
            clocks[f"{pair}_rise"] = measure.crossings(times, difference, 0.0, 1)
            clocks[f"{pair}_fall"] = measure.crossings(times, difference, 0.0, -1)
        for node in MEMORY_BUFFERS:
            clocks[node] = measure.crossings(times, columns[f"v({node}_{copy})"], corner.vdd / 2, 1)
        found[copy] = clocks
    return found


def memory_figures(runs, corner):
    """Lateness in ps of each case's last code against the same code held from its operating point,
    at the outputs of the interpolator that carries the case and of its clock buffer"""
    plan = Memory()
    crossings = {deck: memory_crossings(runs[deck], deck, corner) for deck in plan.decks}
    cases = {}
    for case, (deck, side, _) in plan.cases.items():
        found = crossings[deck]
        cases[case] = {}
        for clock in MEMORY_SIDES[side]:
            start, stop = plan.windows[case]
            try:
                # Open a buffer's window at the first interpolator crossing that drives it in the
                # case's window, because the buffer's delay would otherwise let in a crossing that
                # left the interpolator while it was still settling from the step.
                if clock in MEMORY_DRIVERS:
                    start, stop = pi_memory.driven_window(found["case"][MEMORY_DRIVERS[clock]], start, stop,
                                                          deck == "turn")
                shifts = pi_memory.shift(found["case"][clock], found["reference"][clock], start, stop, PERIOD)
            except MeasureError as error:
                raise Failure(f"memory of {case} at {clock}: {error}") from None

            # a turn is read at its first crossing, as the sweep reads it, and a step over its word
            cases[case][clock] = shifts[0] if deck == "turn" else pi_memory.worst(shifts)
    return cases


def memory_summary(cases):
    """Summary lines of the memory decks: each case at both places, and the worst at the buffer outputs"""
    lines = []
    buffers = {}
    for case, clocks in cases.items():
        buffers[case] = {clock: value for clock, value in clocks.items() if clock in MEMORY_BUFFERS}
        outputs = [value for clock, value in clocks.items() if clock not in MEMORY_BUFFERS]
        lines += [(f"memory_{case}_pi_ps", f"{pi_memory.worst(outputs):.2f}"),
                  (f"memory_{case}_buffer_ps", f"{pi_memory.worst(list(buffers[case].values())):.2f}")]
    value, case, clock = pi_memory.memory(buffers)
    lines += [("pi_memory_ps", f"{value:.2f}"), ("pi_memory_at", f"{case}_{clock}")]
    return lines


def phase_rows(data, edge, reference):
    """Rows of code, data and edge phase in ps after the reference edge, within one period"""
    if len(data) != CODES or len(edge) != CODES:
        raise MeasureError(f"phase tables need {CODES} codes, not {len(data)} and {len(edge)}")
    return [(str(code), f"{(d - reference) % PERIOD:.3f}", f"{(e - reference) % PERIOD:.3f}")
            for code, (d, e) in enumerate(zip(data, edge))]


CLOCK_WAVES = {"sd0": ("v(dck)", "pd", 1), "sd1": ("v(dckb)", "pd", -1),
               "se0": ("v(eck)", "pe", 1), "se1": ("v(eckb)", "pe", -1)}


def clock_path(run, corner, low, high):
    """Rising crossing of each slicer clock at every code, absolute and unwrapped, in ps after i0"""
    sweep = Sweep()
    names = ["time", "v(pdp)", "v(pdn)", "v(pep)", "v(pen)", "v(dck)", "v(dckb)", "v(eck)", "v(eckb)"]
    columns = dict(zip(names, measure.read_columns(run.path("sweep.txt"), names)))
    times = [t * 1e12 for t in columns["time"]]
    differences = {"pd": [p - n for p, n in zip(columns["v(pdp)"], columns["v(pdn)"])],
                   "pe": [p - n for p, n in zip(columns["v(pep)"], columns["v(pen)"])]}
    if times[-1] < sweep.stop - 1:
        raise Failure(f"the sweep stopped at {times[-1]:.0f} ps, short of {sweep.stop} ps")

    result = {"delay": {}, "pi": {}, "edge": {}, "raw": {}, "turn": {}}
    for slicer, (clock, pair, direction) in CLOCK_WAVES.items():
        interpolator = measure.crossings(times, differences[pair], 0.0, direction)
        buffer = measure.crossings(times, columns[clock], corner.vdd / 2, 1)
        pi_times, buffer_times = [], []
        for code in range(CODES + 1):
            try:
                start = measure.first_after(interpolator, sweep.window[code], sweep.window[code] + 1010)
                edge = measure.first_after(buffer, start, start + PERIOD)
            except MeasureError as error:
                raise Failure(f"{slicer} at code {code}: {error}") from None
            pi_times.append(start)
            buffer_times.append(edge)

        # code 0 again after the turn, against the settled code 0 at the start
        turn = (buffer_times.pop() - buffer_times[0] + PERIOD / 2) % PERIOD - PERIOD / 2
        if abs(turn) > TURN_LIMIT:
            raise Failure(f"{slicer}: code 0 came {turn:.1f} ps later after the turn than at the start")
        result["turn"][slicer] = turn
        pi_times.pop()
        result["pi"][slicer] = pi_times
        result["raw"][slicer] = buffer_times
        result["delay"][slicer] = [edge - start for start, edge in zip(pi_times, buffer_times)]

        # keep one period of the clock around its code-0 edge for the slicer runs
        edge = buffer_times[0]
        result["edge"][slicer] = [(step * 5.0, measure.sample(times, columns[clock], edge - CLOCK_LEAD + step * 5.0))
                                  for step in range(int(PERIOD / 5) + 1)]

    # place code 0 by the causal chain: i0 to each interpolator crossing, then the buffer's delay
    def place(instant, floor):
        return floor + (instant - floor) % PERIOD

    reference = sweep.reference
    start = {"sd0": place(result["pi"]["sd0"][0] - reference, 0.0)}
    start["sd1"] = place(result["pi"]["sd1"][0] - reference, start["sd0"])
    start["se0"] = place(result["pi"]["se0"][0] - reference, start["sd0"])
    start["se1"] = place(result["pi"]["se1"][0] - reference, start["se0"])
    tables = {}
    for slicer in start:
        phases = [(edge - reference) % PERIOD for edge in result["raw"][slicer]]
        first = start[slicer] + result["delay"][slicer][0]
        try:
            tables[slicer] = measure.unwrap(phases, first, CODE_STEP, low, high, PERIOD)
        except MeasureError as error:
            raise Failure(f"clock of {slicer}: {error}") from None
    result["tables"] = tables
    return result


class Aperture:
    """Data-step schedule of the slicer runs, in ps"""
    amplitude = 0.1
    first_cycle = 2
    earliest = -6.0
    latest = 60.0
    step = 2.0
    edges = (CLOCK_LEAD, CLOCK_LEAD + PERIOD / 2)
    search_span = 0.5
    search_steps = 13

    def __init__(self):
        count = int(round((self.latest - self.earliest) / self.step)) + 1
        self.offsets = [self.earliest + k * self.step for k in range(count)]
        self.stop = (self.first_cycle + count + 1) * PERIOD


def periodic_pwl(points, delay):
    """One period of samples as a repeating source, moved later by delay ps"""
    spacing = points[1][0] - points[0][0]
    values = [value for _, value in points[:-1]]
    shift = int(round(delay / spacing)) % len(values)
    values = values[len(values) - shift:] + values[:len(values) - shift]
    values.append(values[0])

    # A PWL corner is a breakpoint, and 5 ps corners held the step at 5 ps for the whole run,
    # so only the corners needed to rebuild the wave within CLOCK_TOLERANCE are kept.
    corners = measure.thin([(k * spacing, value) for k, value in enumerate(values)], CLOCK_TOLERANCE)
    text = " ".join(f"{t:g}p {value:.5g}" for t, value in corners)
    return f"pwl({text}) r=0"


def slicer_deck(corner, bias, pair, edges):
    """Two slicers on one clock buffer's outputs, the offset search and then the data-step sweep"""
    plan = Aperture()
    first, second = pair

    # step the data across each clock edge, later by one step a cycle
    half = plan.amplitude / 2
    points = [(0.0, 0.0), (plan.first_cycle * PERIOD - 400, 0.0), (plan.first_cycle * PERIOD - 380, -half)]
    level = -half
    for k, offset in enumerate(plan.offsets):
        for edge in plan.edges:
            instant = (plan.first_cycle + k) * PERIOD + edge + offset
            points += [(instant - 10, level), (instant + 10, -level)]
            level = -level
    data = " ".join(f"{t:g}p {v:g}" for t, v in points)
    negative = " ".join(f"{t:g}p {-v:g}" for t, v in points)

    lines = [f"Slicer offset and aperture, {first} and {second}, {corner.name}", *corner.includes(),
             "",
             "* supply",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             *bias_sources(bias),
             "",
             "* data around vcm through 50 ohm into a CTLE stage, with a static part for the search",
             f"Vdatap datap offp pwl({data})",
             f"Vdatan datan offn pwl({negative})",
             "Voffp offp vcm dc 0",
             "Voffn offn vcm dc 0",
             "Rdatap datap ctlep 50",
             "Rdatan datan ctlen 50",
             "Xstage ctlep ctlen slp sln vdd vss vss vss vss vss vss ib_ctle1 vdd vss ctle_stage",
             "CWSLP slp vss 15f",
             "CWSLN sln vss 15f",
             "",
             "* clock buffer outputs as measured in the sweep, each held low while the other is searched",
             f"Vwavea wavea vss {periodic_pwl(edges[first], plan.edges[0] - CLOCK_LEAD)}",
             f"Vwaveb waveb vss {periodic_pwl(edges[second], plan.edges[1] - CLOCK_LEAD)}",
             "Vena ena vss dc 1",
             "Venb enb vss dc 1",
             "Bclka clka vss v = v(wavea) * v(ena)",
             "Bclkb clkb vss v = v(waveb) * v(enb)",
             "",
             "* slicers under test, and the other two held in precharge",
             f"X{first} slp sln clka qa qba vss vss vss vss vss vss vdd vss slicer",
             f"X{second} slp sln clkb qb qbb vss vss vss vss vss vss vdd vss slicer",
             "Xidle1 slp sln vss qi1 qbi1 vss vss vss vss vss vss vdd vss slicer",
             "Xidle2 slp sln vss qi2 qbi2 vss vss vss vss vss vss vdd vss slicer",
             "",
             "* demultiplexer sampling flops as the latch load, clocks held low",
             "Xsamplea qa vss sa vdd vss demux_sample",
             "Xsampleb qb vss sb vdd vss demux_sample",
             "CWQA qa vss 3f",
             "CWQB qb vss 3f",
             "",
             f".save v(slp) v(sln) v(clka) v(clkb) v(qa) v(qb) v(x{first}.outp) v(x{first}.outn) "
             f"v(x{second}.outp) v(x{second}.outn)",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "setplot const",
             *[f"let {name} = 0" for name in ("low", "high", "middle", "sidep", "siden", "round",
                                              "found0", "found1", "centre")]]

    # search each slicer's offset on a static input before the steps begin
    for index, (name, edge, other) in enumerate(zip(pair, plan.edges, ("enb", "ena"))):
        lines += ["", f"* offset of {name}",
                  f"alter v{other} dc = 0",
                  f"let const.low = {-plan.search_span}",
                  f"let const.high = {plan.search_span}",
                  "let const.round = 0",
                  f"while const.round < {plan.search_steps}",
                  "  let const.middle = (const.low + const.high) / 2",
                  "  let const.sidep = const.middle / 2",
                  "  let const.siden = -const.middle / 2",
                  "  alter voffp dc = $&const.sidep",
                  "  alter voffn dc = $&const.siden",
                  f"  tran 2p {edge + 500:g}p 0 10p",
                  "  let pins = v(slp) - v(sln)",
                  f"  let split = v(x{name}.outp) - v(x{name}.outn)",
                  "  let pin = pins[0]",
                  f"  meas tran decision find split at={edge + 450:g}p",
                  f'  echo "search {name} $&const.round $&const.middle $&pin $&decision"',
                  "  if decision > 0",
                  "    let const.high = const.middle",
                  "  else",
                  "    let const.low = const.middle",
                  "  end",
                  "  let const.round = const.round + 1",
                  "  destroy all",
                  "end",
                  f"let const.found{index} = const.middle",
                  f"alter v{other} dc = 1"]

    # Centre the steps on the pair's threshold, since a slicer with a large offset would
    # otherwise never flip within the steps' swing.
    lines += ["", "* sweep the data steps across both clock edges, about the pair's threshold",
              "let const.centre = (const.found0 + const.found1) / 2",
              "let const.sidep = const.centre / 2",
              "let const.siden = -const.centre / 2",
              "alter voffp dc = $&const.sidep",
              "alter voffn dc = $&const.siden",
              'echo "centre $&const.centre"',
              f"tran 2p {plan.stop:g}p 0 10p",
              "let pins = v(slp) - v(sln)",
              "wrdata aperture.txt pins v(clka) v(clkb) v(qa) v(qb)",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# Trim codes swept on sd0 and se0, each standing for the other slicer on its clock buffer. Code 0 is
# searched as the offset is, and every other code over +-64 mV about it at the stage input in 10
# halvings (0.125 mV), so a slicer with a large offset still gives its shifts.
TRIM_CODES = (-31, -16, -8, -4, 0, 4, 8, 16, 31)
TRIM_SWEPT = {"sd0": ("sd0", "sd1"), "se0": ("se0", "se1")}
TRIM_SPAN = 0.064
TRIM_STEPS = 10


def trim_search(code):
    """Half-width of the search (V) and its halvings at one code"""
    return (Aperture.search_span, Aperture.search_steps) if code == 0 else (TRIM_SPAN, TRIM_STEPS)


def trim_deck(corner, bias, name, edges):
    """One slicer with its trim ports driven, its threshold searched at each code of TRIM_CODES"""
    plan = Aperture()
    edge = plan.edges[0]
    lines = [f"Slicer trim sweep, {name}, {corner.name}", *corner.includes(),
             "",
             "* supply",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             *bias_sources(bias),
             "",
             "* static input around vcm through 50 ohm into a CTLE stage",
             "Vinp ctlesp vcm dc 0",
             "Vinn ctlesn vcm dc 0",
             "Rinp ctlesp ctlep 50",
             "Rinn ctlesn ctlen 50",
             "Xstage ctlep ctlen slp sln vdd vss vss vss vss vss vss ib_ctle1 vdd vss ctle_stage",
             "CWSLP slp vss 15f",
             "CWSLN sln vss 15f",
             "",
             "* clock buffer output as measured in the sweep",
             f"Vclk clk vss {periodic_pwl(edges[name], edge - CLOCK_LEAD)}",
             "",
             "* trim ports of the slicer under test",
             *[f"Vtrim{bit} trim{bit} vss dc 0" for bit in range(6)],
             "",
             "* Leave out the three idle slicers of the offset decks, which took 78% of the run's CPU time.",
             "* Without them the shift at +-31 came out 0.4 to 0.6 mV (1.2%) larger at tt.",
             f"X{name} slp sln clk q qb {' '.join(f'trim{bit}' for bit in range(6))} vdd vss slicer",
             "",
             "* demultiplexer sampling flop as the latch load, clock held low",
             "Xsample q vss s vdd vss demux_sample",
             "CWQ q vss 3f",
             "",
             f".save v(slp) v(sln) v(x{name}.outp) v(x{name}.outn)",
             ".control",
             "setplot const",
             *[f"let {variable} = 0" for variable in ("low", "high", "middle", "sidep", "siden", "round", "centre")]]
    for code in sorted(TRIM_CODES, key=abs):
        span, steps = trim_search(code)
        lines += ["", f"* code {code:+d}"]
        lines += [f"alter vtrim{bit} dc = {corner.vdd * level:g}" for bit, level in enumerate(codes.trim_bits(code))]
        lines += [f"let const.low = const.centre - {span}",
                  f"let const.high = const.centre + {span}",
                  "let const.round = 0",
                  f"while const.round < {steps}",
                  "  let const.middle = (const.low + const.high) / 2",
                  "  let const.sidep = const.middle / 2",
                  "  let const.siden = -const.middle / 2",
                  "  alter vinp dc = $&const.sidep",
                  "  alter vinn dc = $&const.siden",
                  f"  tran 2p {edge + 500:g}p 0 10p",
                  "  let pins = v(slp) - v(sln)",
                  f"  let split = v(x{name}.outp) - v(x{name}.outn)",
                  "  let pin = pins[0]",
                  f"  meas tran decision find split at={edge + 450:g}p",
                  f'  echo "trim {name} {code} $&const.round $&const.middle $&pin $&decision"',
                  "  if decision > 0",
                  "    let const.high = const.middle",
                  "  else",
                  "    let const.low = const.middle",
                  "  end",
                  "  let const.round = const.round + 1",
                  "  destroy all",
                  "end"]
        if code == 0:
            lines.append("let const.centre = const.middle")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def trim_thresholds(log, name):
    """Threshold at the slicer pins (V) of each swept code, from the echo lines of the log"""
    if not os.path.isfile(log):
        raise MeasureError(f"{log} is missing")
    rows = {}
    for line in open(log, errors="replace"):
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "trim" and fields[1] == name:
            try:
                if len(fields) != 7:
                    raise ValueError
                code, step = int(fields[2]), int(float(fields[3]))
                pin, decision = float(fields[5]), float(fields[6])
            except ValueError:
                raise MeasureError(f"{log}: garbled trim line '{line.strip()}'") from None
            rows.setdefault(code, []).append((step, pin, decision))
    thresholds = {}
    for code in TRIM_CODES:
        found = rows.get(code, [])
        steps = trim_search(code)[1]
        if [step for step, _, _ in found] != list(range(steps)):
            raise MeasureError(f"{log}: the trim search of {name} at code {code} gave {len(found)} of "
                               f"{steps} steps")
        thresholds[code], _ = measure.flip([pin for _, pin, _ in found], [decision < 0 for _, _, decision in found])
    extra = sorted(set(rows) - set(TRIM_CODES))
    if extra:
        raise MeasureError(f"{log}: trim searches at codes {extra} that the sweep does not hold")
    return thresholds


def trim_shifts(thresholds):
    """Shift of each code's threshold from code 0, refusing a sweep whose threshold does not rise with the code"""
    if 0 not in thresholds or -31 not in thresholds or 31 not in thresholds:
        raise MeasureError("the trim sweep lacks code 0, -31 or +31")
    codes_swept = sorted(thresholds)
    for low, high in zip(codes_swept, codes_swept[1:]):
        if not thresholds[high] > thresholds[low]:
            raise MeasureError(f"the threshold at code {high:+d} ({thresholds[high] * 1e3:.2f} mV) does not lie "
                               f"above that at code {low:+d} ({thresholds[low] * 1e3:.2f} mV)")
    return {code: thresholds[code] - thresholds[0] for code in codes_swept}


def search_rows(log, name):
    """Offset search steps of one slicer from the echo lines of the log"""
    rows = []
    for line in open(log, errors="replace"):
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "search" and fields[1] == name:
            if len(fields) != 6:
                raise MeasureError(f"{log}: garbled search line '{line.strip()}'")
            try:
                rows.append([float(field) for field in fields[2:]])
            except ValueError:
                raise MeasureError(f"{log}: garbled search line '{line.strip()}'") from None
    if [int(row[0]) for row in rows] != list(range(Aperture.search_steps)):
        raise MeasureError(f"{log}: the offset search of {name} gave {len(rows)} of "
                           f"{Aperture.search_steps} steps")
    return rows


def slicer_figures(run, pair, corner):
    """Offset (mV at the pins) and aperture (ps after the clock's 50% rise) of both slicers of a run"""
    plan = Aperture()
    names = ["time", "pins", "v(clka)", "v(clkb)", "v(qa)", "v(qb)"]
    columns = dict(zip(names, measure.read_columns(run.path("aperture.txt"), names)))
    times = [t * 1e12 for t in columns["time"]]
    half = corner.vdd / 2
    figures = {}

    # offsets of both slicers, whose mean the data steps were centred on
    offsets = {}
    for name in pair:
        try:
            rows = search_rows(run.path(f"{run.name}.log"), name)
            offsets[name] = measure.flip([row[2] for row in rows], [row[3] < 0 for row in rows])
        except MeasureError as error:
            raise Failure(f"slicer {name}: {error}") from None
    centre = (offsets[pair[0]][0] + offsets[pair[1]][0]) / 2
    spread = abs(offsets[pair[0]][0] - offsets[pair[1]][0])
    if spread > plan.amplitude / 4:
        raise Failure(f"slicers {pair[0]} and {pair[1]}: offsets {spread * 1e3:.1f} mV apart, beyond the data "
                      "steps' reach about their mean")

    # the first slicer sees rising steps and the second falling ones
    for name, edge, clock, latch, direction in ((pair[0], plan.edges[0], "v(clka)", "v(qa)", 1),
                                                 (pair[1], plan.edges[1], "v(clkb)", "v(qb)", -1)):
        offset, offset_bracket = offsets[name]
        try:
            rises = measure.crossings(times, columns[clock], half, 1)
            steps = measure.crossings(times, columns["pins"], centre, direction)
            delays, taken = [], []
            for cycle, shift in enumerate(plan.offsets):
                nominal = (plan.first_cycle + cycle) * PERIOD + edge
                clock_edge = measure.first_after(rises, nominal - 100, nominal + 100)
                step = measure.first_after(steps, nominal + shift - 50, nominal + shift + 150)
                decision = measure.sample(times, columns[latch], clock_edge + 900) > half
                delays.append(step - clock_edge)
                taken.append(decision == (direction > 0))
            aperture, aperture_bracket = measure.flip(delays, taken)
        except MeasureError as error:
            raise Failure(f"slicer {name}: {error}") from None
        figures[name] = {"offset_mv": offset * 1e3, "offset_bracket_mv": offset_bracket * 1e3,
                         "aperture_ps": aperture, "aperture_bracket_ps": aperture_bracket}
    return figures


def ac_tables(run, corner):
    """H and Zin of every boost setting, after checking that each setting applied its own control levels"""
    ports = list(ctle_levels(0))
    checked = {}
    for line in open(run.path(f"{run.name}.log"), errors="replace"):
        fields = line.split()
        if fields and fields[0] == "op_check":
            try:
                if len(fields) != len(ports) + 2:
                    raise ValueError
                checked[int(fields[1])] = [float(field) for field in fields[2:]]
            except ValueError:
                raise MeasureError(f"garbled operating point line '{line.strip()}'") from None
    for boost in range(32):
        if boost not in checked:
            raise MeasureError(f"no operating point was reported for boost setting {boost}")
        levels = ctle_levels(boost)
        for port, value in zip(ports, checked[boost]):
            if abs(value - corner.vdd * levels[port]) > 1e-3:
                raise MeasureError(f"boost setting {boost}: {port} sat at {value} V in its operating point")

    response, impedance = {}, {}
    for boost in range(32):
        columns = measure.read_columns(run.path(f"ac_{boost:02d}.txt"), ["frequency", "h_re", "h_im", "z_re", "z_im"])
        frequencies = columns[0]
        if len(frequencies) != AC_POINTS or any(abs(f - (k + 1) * AC_STEP) > 1.0 for k, f in enumerate(frequencies)):
            raise MeasureError(f"ac_{boost:02d}.txt is not on the {AC_POINTS}-point grid of {AC_STEP:g} Hz")
        response[boost] = list(zip(columns[1], columns[2]))
        impedance[boost] = list(zip(columns[3], columns[4]))
        if boost and response[boost] == response[boost - 1]:
            raise MeasureError(f"boost settings {boost - 1} and {boost} gave the same response")
    return response, impedance


def decibels(pair):
    return 20 * math.log10(math.hypot(*pair))


def netlist_source(netlist):
    """Where the cells came from, for the table headers and the summary"""
    try:
        stage = stage_source.source(open(netlist).read())
        return f"ctle_stage {stage}, other blocks schematic with estimated wire loads"
    except (OSError, stage_source.SourceError):
        return "schematic with estimated wire loads"


def write_table(path, corner, lines, columns, rows):
    with open(path, "w") as handle:
        handle.write(f"# amity-rx characterisation, {corner.name}, {netlist_source(corner.netlist)}\n")
        for line in lines:
            handle.write(f"# {line}\n")
        handle.write(f"# columns: {columns}\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


def write_summary(out, summary):
    with open(os.path.join(out, "summary.txt"), "w") as handle:
        for name, value in summary:
            handle.write(f"{name} = {value}\n")
    for name, value in summary:
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="characterise the lane's blocks for the link model")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--corner", help="make the header and cells for this corner, outside signoff")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--memory", action="store_true", help="measure the interpolators' code memory too")
    parser.add_argument("--memory-only", action="store_true", help="measure the interpolators' code memory alone")
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    if args.corner:
        import lane
        try:
            lane.standalone(args.corner, os.path.join(out, "corner"))
        except subprocess.CalledProcessError:
            raise Failure(f"no model header for corner {args.corner}") from None
    corner = Corner()
    say(f"{corner.name}: vdd {corner.vdd} V, writing into {out}")
    work = os.path.join(out, "run")
    cpu = {}
    summary = [("corner", corner.name), ("vdd_v", f"{corner.vdd:g}"),
               ("temp_c", f"{corner.temp:g}" if corner.temp is not None else "unknown"),
               ("source", netlist_source(corner.netlist))]

    # the code memory alone, for the lane bench
    if args.memory_only:
        memory = memory_runs(work, corner)
        run_all(list(memory.values()), args.jobs)
        summary += memory_summary(memory_figures(memory, corner))
        summary += [(f"cpu_s_{run.name}", f"{run.cpu:.1f}") for run in memory.values()]
        summary.append(("cpu_s_memory", f"{sum(run.cpu for run in memory.values()):.1f}"))
        write_summary(out, summary)
        return

    # operating point of the bias block
    started = time.process_time()
    bias_run = Run(os.path.join(work, "bias"), "bias", bias_deck(corner))
    run_all([bias_run], args.jobs)
    bias = measure.read_figures(bias_run.path("bias.log"), BIAS_FIGURES)
    cpu["bias"] = bias_run.cpu
    summary += [(name, f"{value:.6g}") for name, value in bias.items()]

    # equaliser and clock path
    ac_run = Run(os.path.join(work, "ctle_ac"), "ctle_ac", ac_deck(corner, bias))
    dc_run = Run(os.path.join(work, "ctle_dc"), "ctle_dc", dc_deck(corner, bias))
    sweep_run = Run(os.path.join(work, "sweep"), "sweep", sweep_deck(corner))
    memory = memory_runs(work, corner) if args.memory else {}
    run_all([sweep_run, *memory.values(), ac_run, dc_run], args.jobs)
    cpu.update(ctle_ac=ac_run.cpu, ctle_dc=dc_run.cpu, clock_path=sweep_run.cpu)
    if memory:
        cpu["memory"] = sum(run.cpu for run in memory.values())

    say("reading the AC responses")
    response, impedance = ac_tables(ac_run, corner)
    rows = [(str(boost), f"{(k + 1) * AC_STEP:.6e}", f"{re:.6e}", f"{im:.6e}")
            for boost in range(32) for k, (re, im) in enumerate(response[boost])]
    write_table(os.path.join(out, "ctle_ac.txt"), corner,
                ["H = v(slp,sln) / v(padp,padn): pads, rx_term, both CTLE stages (bypass in short mode), "
                 "four slicers in precharge",
                 f"every boost setting 0..31 on f = k * {AC_STEP:g} Hz, k = 1..{AC_POINTS}"],
                "boost freq_hz re im", rows)
    spread = max(abs(complex(*impedance[boost][k]) - complex(*impedance[LONG_TOP][k]))
                 for boost in range(32) for k in range(AC_POINTS))
    rows = [(f"{(k + 1) * AC_STEP:.6e}", f"{re:.6e}", f"{im:.6e}") for k, (re, im) in enumerate(impedance[LONG_TOP])]
    write_table(os.path.join(out, "term_zin.txt"), corner,
                ["differential input impedance at the pads in ohm, pads, rx_term and the CTLE behind it",
                 f"at boost setting {LONG_TOP}, within {spread:.3g} ohm of every other setting"],
                "freq_hz re im", rows)
    gigahertz = int(round(1e9 / AC_STEP)) - 1
    for boost in (0, SHORT_TOP, SHORT_TOP + 1, LONG_TOP):
        low = decibels(response[boost][0])
        summary += [(f"gain_db_b{boost}", f"{low:.3f}"),
                    (f"boost_db_b{boost}", f"{decibels(response[boost][gigahertz]) - low:.3f}")]
    summary += [("zin_ohm_1ghz", f"{abs(complex(*impedance[LONG_TOP][gigahertz])):.2f}"),
                ("zin_spread_ohm", f"{spread:.3g}")]

    say("reading the DC transfer")
    transfer = dc_table(dc_run)
    rows = [(str(mode), f"{vin * 1e3:.1f}", f"{vout * 1e3:.3f}") for mode in (0, 1) for vin, vout in transfer[mode]]
    write_table(os.path.join(out, "ctle_dc.txt"), corner,
                ["differential DC transfer from the CTLE input, behind the coupling capacitors, to the slicer inputs",
                 f"mode 0 short (setting {SHORT_TOP}), mode 1 long (setting {LONG_TOP})"],
                "mode vin_mv vout_mv", rows)
    for mode in (0, 1):
        summary.append((f"dc_out_mv_at_800mv_mode{mode}", f"{transfer[mode][-1][1] * 1e3:.1f}"))

    say("reading the clock path")
    clocks = clock_path(sweep_run, corner, STEP_LOW, STEP_HIGH)
    for name, source, note in (("pi_phases.txt", "pi", "rising crossing of each interpolator's differential output"),
                               ("clkbuf_phases.txt", "raw", "rising crossing of dck and eck through vdd/2")):
        write_table(os.path.join(out, name), corner,
                    [f"{note}, ps after the 50% point of bench phase i0, modulo {PERIOD:g} ps",
                     "data interpolator (sd0 clock) and edge interpolator (se0 clock), as the pi bench measures them"],
                    "code data_ps edge_ps",
                    phase_rows(clocks[source]["sd0"], clocks[source]["se0"], Sweep.reference))
    levels = pi_figures.figures(measure.read_figures(sweep_run.path("sweep.log"), pi_figures.MEASURES))
    summary += [tuple(line.split(" = ")) for line in pi_figures.printed(levels)]
    if memory:
        say("reading the code memory")
        summary += memory_summary(memory_figures(memory, corner))

    # offsets and apertures, data pair and edge pair, and the trim sweeps
    slicer_runs = [Run(os.path.join(work, f"slicer_{pair[0]}_{pair[1]}"), f"slicer_{pair[0]}_{pair[1]}",
                       slicer_deck(corner, bias, pair, clocks["edge"])) for pair in (("sd0", "sd1"), ("se0", "se1"))]
    trim_runs = {name: Run(os.path.join(work, f"trim_{name}"), f"trim_{name}",
                           trim_deck(corner, bias, name, clocks["edge"])) for name in TRIM_SWEPT}
    run_all(slicer_runs + list(trim_runs.values()), args.jobs)
    cpu["slicers"] = sum(run.cpu for run in slicer_runs)
    cpu["trim"] = sum(run.cpu for run in trim_runs.values())
    slicers = {}
    for run, pair in zip(slicer_runs, (("sd0", "sd1"), ("se0", "se1"))):
        slicers.update(slicer_figures(run, pair, corner))
    rows = [(str(index), f"{slicers[name]['offset_mv']:.3f}", f"{slicers[name]['aperture_ps']:.2f}")
            for index, (name, _) in enumerate(SLICERS)]
    write_table(os.path.join(out, "slicers.txt"), corner,
                ["0 sd0 (dck), 1 sd1 (dckb), 2 se0 (eck), 3 se1 (eckb)",
                 "offset_mv: input at the slicer pins at which the decision flips, no mismatch",
                 "aperture_ps: effective sampling instant after the 50% rising crossing of the slicer clock"],
                "slicer offset_mv aperture_ps", rows)
    for name, figures in slicers.items():
        summary += [(f"offset_mv_{name}", f"{figures['offset_mv']:.3f}"),
                    (f"aperture_ps_{name}", f"{figures['aperture_ps']:.2f}"),
                    (f"aperture_bracket_ps_{name}", f"{figures['aperture_bracket_ps']:.2f}")]

    # trim shifts, swept on one slicer of each clock pair
    shifts = {}
    for name, run in trim_runs.items():
        try:
            swept = trim_shifts(trim_thresholds(run.path(f"{run.name}.log"), name))
        except MeasureError as error:
            raise Failure(f"trim of {name}: {error}") from None
        for slicer in TRIM_SWEPT[name]:
            shifts[slicer] = swept
        summary += [(f"trim_low_mv_{name}", f"{swept[-31] * 1e3:.3f}"), (f"trim_high_mv_{name}", f"{swept[31] * 1e3:.3f}")]
    rows = [(str(index), str(code), f"{shifts[name][code] * 1e3:.3f}")
            for index, (name, _) in enumerate(SLICERS) for code in TRIM_CODES]
    write_table(os.path.join(out, "trim.txt"), corner,
                ["0 sd0 (dck), 1 sd1 (dckb), 2 se0 (eck), 3 se1 (eckb)",
                 "shift_mv: threshold at the slicer pins at the signed trim code less that at code 0",
                 "swept on sd0 and se0, and sd1 and se1 take the sweep of the slicer on their clock buffer"],
                "slicer code shift_mv", rows)

    # sampling instants
    instants = {name: [t + slicers[name]["aperture_ps"] for t in clocks["tables"][name]] for name, _ in SLICERS}
    rows = [(str(code), *[f"{instants[name][code]:.2f}" for name, _ in SLICERS]) for code in range(CODES)]
    write_table(os.path.join(out, "sample_instants.txt"), corner,
                ["ps after the 50% point of the rising edge of bench phase i0 (10 ps after t = 0 in the lane bench)",
                 "through clk_in, both PIs, clkbuf with 32 fF on each clock and each slicer's aperture",
                 "absolute and unwrapped, code c + 64 is code c plus 1000 ps"],
                "code t_sd0 t_sd1 t_se0 t_se1", rows)
    for name, _ in SLICERS:
        steps = [b - a for a, b in zip(instants[name], instants[name][1:] + [instants[name][0] + PERIOD])]
        summary += [(f"step_min_ps_{name}", f"{min(steps):.2f}"), (f"step_max_ps_{name}", f"{max(steps):.2f}"),
                    (f"clkbuf_delay_ps_{name}", f"{sum(clocks['delay'][name]) / CODES:.1f}")]
    for name in ("sd1", "se0", "se1"):
        spacing = sum(b - a for a, b in zip(instants["sd0"], instants[name])) / CODES
        summary.append((f"mean_{name}_minus_sd0_ps", f"{spacing:.2f}"))
    summary += [(f"turn_error_ps_{name}", f"{clocks['turn'][name]:.2f}") for name, _ in SLICERS]
    summary += [("t_sd0_code0_ps", f"{instants['sd0'][0]:.2f}"), ("step_bound_ps", f"{STEP_LOW:g} {STEP_HIGH:g}")]

    # runtime of each step
    cpu["python"] = time.process_time() - started
    for name, seconds in cpu.items():
        summary.append((f"cpu_s_{name}", f"{seconds:.1f}"))
    summary.append(("cpu_s_total", f"{sum(cpu.values()):.1f}"))
    write_summary(out, summary)
    say(f"tables written to {out}")


if __name__ == "__main__":
    try:
        main()
    except (Failure, MeasureError) as error:
        say(f"FAILED: {error}")
        sys.exit(1)

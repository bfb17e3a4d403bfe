#!/usr/bin/env python3
"""Known answers for the characterisation's measurements"""
import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
import char_measure as measure  # noqa: E402
import characterise  # noqa: E402
from char_measure import MeasureError  # noqa: E402

failures = 0
work = tempfile.mkdtemp(prefix="char_cases_")


def report(name, passed, detail=""):
    global failures
    if passed:
        print(f"PASS {name}", flush=True)
    else:
        print(f"FAIL {name}: {detail}", flush=True)
        failures += 1


def expect(name, got, want, tolerance):
    report(name, got is not None and abs(got - want) <= tolerance, f"got {got}, want {want} within {tolerance}")


def refused(name, action, fragment=""):
    """The case passes when action raises a measurement error that names fragment"""
    try:
        action()
    except (MeasureError, characterise.Failure) as error:
        report(name, fragment in str(error), f"refused with '{error}', which lacks '{fragment}'")
        return
    report(name, False, "accepted")


def write(name, text):
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


# ---------------------------------------------------------------- unwrapping
print("measure_cases: unwrapping", flush=True)

# a column with a ripple that crosses the period between codes 7 and 8
truth = [890.0 + 15.625 * code + 3.0 * math.sin(code / 3.0) for code in range(64)]
phases = [t % 1000.0 for t in truth]
table = measure.unwrap(phases, truth[0], 15.625, 3.0, 28.0, 1000.0)
report("unwrap_known_wrap", max(abs(a - b) for a, b in zip(table, truth)) < 1e-9 and table[63] > 1000.0,
       f"last {table[63]}, want {truth[63]}")

# the same column taken one period later keeps its shape
table = measure.unwrap(phases, truth[0] + 1000.0, 15.625, 3.0, 28.0, 1000.0)
expect("unwrap_later_period", table[40] - truth[40], 1000.0, 1e-9)

# a column that steps back by 2 ps at code 20
backwards = [890.0 + 15.625 * code - (17.625 if code >= 20 else 0.0) for code in range(64)]
refused("unwrap_backwards", lambda: measure.unwrap([t % 1000 for t in backwards], backwards[0],
                                                   15.625, 3.0, 28.0, 1000.0), "code 19 to 20")

# a code that lands 20 ps late and one that lands half a period late
late = [890.0 + 15.625 * code + (20.0 if code == 33 else 0.0) for code in range(64)]
refused("unwrap_step_too_large", lambda: measure.unwrap([t % 1000 for t in late], late[0],
                                                        15.625, 3.0, 28.0, 1000.0), "code 32 to 33")
swapped = [890.0 + 15.625 * code + (500.0 if code == 10 else 0.0) for code in range(64)]
refused("unwrap_half_period", lambda: measure.unwrap([t % 1000 for t in swapped], swapped[0],
                                                     15.625, 3.0, 28.0, 1000.0), "code 9 to 10")

# a turn that closes short: code 63 to code 0 + 1000 is 1 ps
short = [890.0 + 15.875 * code for code in range(64)]
refused("unwrap_closing_step", lambda: measure.unwrap([t % 1000 for t in short], short[0],
                                                      15.625, 3.0, 28.0, 1000.0), "code 63 to 64")
refused("unwrap_start_not_a_copy", lambda: measure.unwrap(phases, truth[0] + 250.0, 15.625, 3.0, 28.0, 1000.0),
        "not a copy")

# ---------------------------------------------------------------- phase tables
print("measure_cases: phase tables", flush=True)

# codes one step apart from 600 ps after the reference, the edge clock a quarter period later
data = [510.0 + 600.0 + code * 15.625 for code in range(64)]
edge = [t + 250.0 for t in data]
rows = characterise.phase_rows(data, edge, 510.0)
report("phase_known", rows[0] == ("0", "600.000", "850.000") and rows[10] == ("10", "756.250", "6.250"),
       f"got {rows[0]} and {rows[10]}")
report("phase_columns_kept", all(float(e) != float(d) for _, d, e in rows[:5]), "data and edge columns alike")

# an instant before the reference edge wraps into the period
rows = characterise.phase_rows([500.0] * 64, [1510.0] * 64, 510.0)
report("phase_wraps_below", rows[0][1:] == ("990.000", "0.000"), f"got {rows[0]}")
refused("phase_short_table", lambda: characterise.phase_rows(data[:63], edge, 510.0), "64 codes")

# ---------------------------------------------------------------- crossings
print("measure_cases: crossing pick", flush=True)

# a 1 ns sine sampled every 7 ps, rising through 0.5 at 100 ps and falling at 600 ps
times = [7.0 * k for k in range(430)]
wave = [0.5 + 0.4 * math.sin(2 * math.pi * (t - 100.0) / 1000.0) for t in times]
rising = measure.crossings(times, wave, 0.5, 1)
falling = measure.crossings(times, wave, 0.5, -1)
expect("crossing_rising", rising[0], 100.0, 0.1)
expect("crossing_falling", falling[0], 600.0, 0.1)
expect("crossing_second_rising", rising[1], 1100.0, 0.1)
report("crossing_counts", len(rising) == 3 and len(falling) == 3, f"{len(rising)} rising, {len(falling)} falling")

# a rising pick from 300 ps must skip the falling edge at 600 ps
expect("crossing_swapped_edge", measure.first_after(rising, 300.0), 1100.0, 0.1)
refused("crossing_none_in_window", lambda: measure.first_after(rising, 200.0, 1000.0), "no crossing")

# a ramp that only touches the level does not cross it
report("crossing_touch", measure.crossings([0, 1, 2], [0.0, 0.5, 0.0], 0.5, 1) == [], "a touch counted")
expect("sample_midpoint", measure.sample([0.0, 10.0], [1.0, 2.0], 2.5), 1.25, 1e-12)
refused("sample_outside", lambda: measure.sample([0.0, 10.0], [1.0, 2.0], 11.0), "outside")

# ---------------------------------------------------------------- flip search
print("measure_cases: flip search", flush=True)

# the new level is taken up to 30 ps and missed from 32 ps
delays = [-6.0 + 2.0 * k for k in range(34)]
taken = [delay <= 30.0 for delay in delays]
flip, bracket = measure.flip(delays, taken)
expect("flip_known", flip, 31.0, 1e-9)
expect("flip_bracket", bracket, 2.0, 1e-9)
flip, _ = measure.flip(delays[::-1], taken[::-1])
expect("flip_reverse_order", flip, 31.0, 1e-9)

# uneven delays in shuffled order
pairs = [(13.0, True), (40.0, False), (-2.0, True), (25.5, True), (27.0, False), (33.0, False)]
flip, _ = measure.flip([p[0] for p in pairs], [p[1] for p in pairs])
expect("flip_uneven", flip, 26.25, 1e-9)

refused("flip_wrong_way", lambda: measure.flip(delays, [not t for t in taken]), "wrong way")
refused("flip_never", lambda: measure.flip(delays, [True] * len(delays)), "does not flip")
glitch = list(taken)
glitch[5] = False
refused("flip_twice", lambda: measure.flip(delays, glitch), "more than once")
refused("flip_lengths", lambda: measure.flip(delays, taken[:-1]), "length")

# ---------------------------------------------------------------- ngspice output
print("measure_cases: ngspice output", flush=True)

good = write("good.txt", " time v(a) v(b)\n 0 1 2\n 1e-12 1.5 2.5\n")
columns = measure.read_columns(good, ["time", "v(b)"])
report("read_columns", columns == [[0.0, 1e-12], [2.0, 2.5]], f"got {columns}")
refused("read_missing_file", lambda: measure.read_columns(os.path.join(work, "none.txt"), ["time"]), "cannot read")
refused("read_empty", lambda: measure.read_columns(write("empty.txt", ""), ["time"]), "no data")
refused("read_header_only", lambda: measure.read_columns(write("header.txt", " time v(a)\n"), ["time"]), "no data")
refused("read_missing_vector", lambda: measure.read_columns(good, ["time", "v(c)"]), "lacks v(c)")
refused("read_short_line", lambda: measure.read_columns(write("short.txt", " time v(a)\n 0 1\n 1e-12\n"),
                                                        ["time", "v(a)"]), "line 3")
refused("read_garbled", lambda: measure.read_columns(write("garbled.txt", " time v(a)\n 0 1\n 1e-12 1.2.3\n"),
                                                     ["time", "v(a)"]), "not numeric")
refused("read_nan", lambda: measure.read_columns(write("nan.txt", " time v(a)\n 0 nan\n"), ["time", "v(a)"]),
        "not finite")

log = write("figures.log", "noise\nbias_vcm_v = 1.149\nbias_ctle1_ua = 51.4 uA\n")
figures = measure.read_figures(log, ["bias_vcm_v", "bias_ctle1_ua"])
report("read_figures", figures == {"bias_vcm_v": 1.149, "bias_ctle1_ua": 51.4}, f"got {figures}")
refused("figure_missing", lambda: measure.read_figures(log, ["bias_vcm_v", "bias_cm_out_v"]), "bias_cm_out_v")
refused("figure_garbled", lambda: measure.read_figures(write("bad.log", "bias_vcm_v = high\n"), ["bias_vcm_v"]),
        "high")
refused("figure_twice", lambda: measure.read_figures(write("twice.log", "a = 1\na = 2\n"), ["a"]), "twice")

# an offset search that stopped early, and a garbled search line
plan = characterise.Aperture
lines = "".join(f"search sd0 {k} 0.001 0.0011 -1.5\n" for k in range(plan.search_steps - 1))
refused("search_short", lambda: characterise.search_rows(write("short_search.log", lines), "sd0"),
        f"{plan.search_steps - 1} of {plan.search_steps}")
refused("search_garbled", lambda: characterise.search_rows(write("garbled_search.log", "search sd0 0 x 1 2\n"),
                                                           "sd0"), "garbled")

# an AC run whose last setting reported no operating point
folder = os.path.join(work, "ctle_ac")
os.makedirs(folder)
run = characterise.Run(folder, "ctle_ac", "")


class Typical:
    vdd = 1.8


levels = [characterise.ctle_levels(boost) for boost in range(32)]
with open(run.path("ctle_ac.log"), "w") as handle:
    for boost in range(31):
        values = [f"{1.8 * level:g}" for level in levels[boost].values()]
        handle.write(f"op_check {boost} {' '.join(values)}\n")
refused("ac_missing_operating_point", lambda: characterise.ac_tables(run, Typical()), "setting 31")

# a setting whose control level was not applied
with open(run.path("ctle_ac.log"), "w") as handle:
    for boost in range(32):
        values = [f"{1.8 * level:g}" for level in levels[boost].values()]
        if boost == 12:
            values[0] = "1.8"
        handle.write(f"op_check {boost} {' '.join(values)}\n")
refused("ac_stale_control", lambda: characterise.ac_tables(run, Typical()), "boost setting 12")

# a control readback line with one field too many
with open(run.path("ctle_ac.log"), "w") as handle:
    for boost in range(32):
        values = [f"{1.8 * level:g}" for level in levels[boost].values()]
        handle.write(f"op_check {boost} {' '.join(values)}{' 1.3' if boost == 5 else ''}\n")
refused("ac_garbled_readback", lambda: characterise.ac_tables(run, Typical()), "garbled")

# a staircase whose output settles to 1.2 times the input on each level, and one cut short
folder = os.path.join(work, "ctle_dc")
os.makedirs(folder)
run = characterise.Run(folder, "ctle_dc", "")
hold = characterise.DC_HOLD
for mode in (0, 1):
    levels = characterise.DC_LEVELS if mode == 0 else 100
    with open(os.path.join(folder, f"dc_{mode}.txt"), "w") as handle:
        handle.write(" time vin vout\n")
        for k in range(levels * 30 + 1):
            t = k * hold / 30
            level = min(max(math.ceil(t / hold) - 1, 0), characterise.DC_LEVELS - 1)
            vin = -0.8 + 0.01 * level
            handle.write(f" {t * 1e-12:.6e} {vin:.6f} {1.2 * vin + 0.05 * math.exp(-(t - level * hold) / 200):.9f}\n")
refused("dc_short_staircase", lambda: characterise.dc_table(run), "dc_1.txt stops")
os.rename(os.path.join(folder, "dc_0.txt"), os.path.join(folder, "dc_1.txt"))
os.link(os.path.join(folder, "dc_1.txt"), os.path.join(folder, "dc_0.txt"))
table = characterise.dc_table(run)
error = max(abs(vout - 1.2 * vin) for vin, vout in table[0])
report("dc_staircase_levels", len(table[0]) == 161 and error < 1e-6 and abs(table[0][0][0] + 0.8) < 1e-9,
       f"{len(table[0])} levels, off by up to {error:.2g} V")


# ---------------------------------------------------------------- clock path
print("measure_cases: clock path on a synthetic sweep", flush=True)

# interpolators 200 ps after i0 plus 15.625 ps a code, clock buffers 420 ps after their crossings
sweep = characterise.Sweep()
ripple = [2.0 * math.sin(code * 0.7) for code in range(65)]


def write_sweep(folder, turn):
    """Waveforms of a sweep whose code 0 comes turn ps later after the turn"""

    def phase_at(t):
        code = max(c for c in range(65) if sweep.begin[c] <= t) if t >= sweep.begin[0] else 0
        return 15.625 * (code % 64) + ripple[code % 64] + (turn if code == 64 else 0.0)

    def pair(t, lag):
        return math.sin(2 * math.pi * (t - sweep.reference - 200.0 - lag - phase_at(t)) / 1000.0)

    def clock(t, lag):
        return 0.9 * (1 + math.tanh(pair(t - 420.0, lag) / 0.05))

    os.makedirs(folder)
    with open(os.path.join(folder, "sweep.txt"), "w") as handle:
        handle.write(" time v(pdp) v(pdn) v(pep) v(pen) v(dck) v(dckb) v(eck) v(eckb)\n")
        for k in range(int(sweep.stop / 2) + 2):
            t = 2.0 * k
            pd, pe = pair(t, 0.0), pair(t, 250.0)
            handle.write(f" {t * 1e-12:.6e} {1.4 + 0.2 * pd:.6f} {1.4 - 0.2 * pd:.6f} {1.4 + 0.2 * pe:.6f} "
                         f"{1.4 - 0.2 * pe:.6f} {clock(t, 0.0):.6f} {clock(t, 500.0):.6f} {clock(t, 250.0):.6f} "
                         f"{clock(t, 750.0):.6f}\n")


folder = os.path.join(work, "sweep")
write_sweep(folder, 6.0)
run = characterise.Run(folder, "sweep", "")
clocks = characterise.clock_path(run, Typical(), 3.0, 28.0)
for name, lag in (("sd0", 0.0), ("sd1", 500.0), ("se0", 250.0), ("se1", 750.0)):
    want = [620.0 + lag + 15.625 * code + ripple[code] for code in range(64)]
    error = max(abs(a - b) for a, b in zip(clocks["tables"][name], want))
    report(f"clock_path_{name}", error < 0.5, f"off by up to {error:.2f} ps")
expect("clock_path_buffer_delay", sum(clocks["delay"]["sd1"]) / 64, 420.0, 0.5)
expect("clock_path_turn", clocks["turn"]["se1"], 6.0, 0.5)

# code 0 that comes 20 ps late after the turn
folder = os.path.join(work, "sweep_turn")
write_sweep(folder, 20.0)
refused("clock_path_turn_too_late", lambda: characterise.clock_path(characterise.Run(folder, "sweep", ""),
                                                                    Typical(), 3.0, 28.0), "20.0 ps later")

# the same sweep cut short of its last code
lines = open(os.path.join(work, "sweep", "sweep.txt")).read().splitlines()
short = os.path.join(work, "sweep_short")
os.makedirs(short)
write(os.path.join(short, "sweep.txt"), "\n".join(lines[:len(lines) - 1000]) + "\n")
refused("clock_path_cut_short", lambda: characterise.clock_path(characterise.Run(short, "sweep", ""), Typical(),
                                                                 3.0, 28.0), "stopped")

# ---------------------------------------------------------------- clock wave thinning
print("measure_cases: clock wave thinning", flush=True)

# a flat top, a 40 ps ramp and a flat bottom sampled every 5 ps keep only their four corners
ramp = [(5.0 * k, min(max(1.8 - 0.045 * (5.0 * k - 100.0), 0.0), 1.8)) for k in range(61)]
corners = measure.thin(ramp, 1e-4)
want = [(0.0, 1.8), (100.0, 1.8), (140.0, 0.0), (300.0, 0.0)]
report("thin_corners", len(corners) == 4 and all(a[0] == b[0] and abs(a[1] - b[1]) < 1e-9
                                                 for a, b in zip(corners, want)), f"got {corners}")

# a sine rebuilt from the kept samples stays within the tolerance everywhere, a falling one too
for name, sign in (("thin_sine_rising", 1), ("thin_sine_falling", -1)):
    wave = [(5.0 * k, 0.9 + sign * 0.9 * math.sin(2 * math.pi * k / 200)) for k in range(201)]
    corners = measure.thin(wave, 5e-4)
    times = [t for t, _ in corners]
    error = max(abs(measure.sample(times, [v for _, v in corners], t) - v) for t, v in wave)
    report(name, error <= 5e-4 and 10 < len(corners) < 150 and corners[-1] == wave[-1],
           f"{len(corners)} corners, off by up to {error:.2g} V")

# a step between two samples must survive thinning at any tolerance below its height
step = [(0.0, 0.0), (5.0, 0.0), (10.0, 1.0), (15.0, 1.0)]
expect("thin_keeps_step", measure.sample(*zip(*measure.thin(step, 0.4)), 5.0), 0.0, 1e-12)

refused("thin_unsorted", lambda: measure.thin([(0.0, 0.0), (10.0, 1.0), (5.0, 0.5)], 1e-3), "must rise")
refused("thin_one_sample", lambda: measure.thin([(0.0, 0.0)], 1e-3), "two samples")
refused("thin_no_tolerance", lambda: measure.thin(step, 0.0), "not positive")

# a clock that rises through 0.9 V at 300 ps and falls at 800 ps, moved 300 ps later
clock = [(5.0 * k, 0.9 * (1 + math.tanh((abs(5.0 * k - 550.0) - 250.0) / -15.0))) for k in range(201)]
text = characterise.periodic_pwl(clock, 300.0)
values = [float(field.rstrip("p")) for field in text[len("pwl("):text.index(")")].split()]
times, levels = values[0::2], values[1::2]
expect("periodic_pwl_rise", measure.first_after(measure.crossings(times, levels, 0.9, 1), 0.0), 600.0, 0.1)
expect("periodic_pwl_fall", measure.first_after(measure.crossings(times, levels, 0.9, -1), 0.0), 100.0, 0.1)
report("periodic_pwl_thinned", len(times) < 120 and times[-1] == 1000.0 and levels[-1] == levels[0],
       f"{len(times)} corners, last at {times[-1]} ps")

# ---------------------------------------------------------------- trim sweep
print("measure_cases: trim sweep", flush=True)


def trim_log(name, thresholds, short=0, extra=""):
    """Echo lines of a trim deck whose search at each code converges on the given threshold (V),
    code 0 first and the others about it"""
    lines = []
    centre = 0.0
    for code in sorted(characterise.TRIM_CODES, key=abs):
        span, steps = characterise.trim_search(code)
        low, high = centre - span, centre + span
        for step in range(steps - (short if code == 8 else 0)):
            middle = (low + high) / 2
            pin = 1.1 * middle
            decision = 1.7 if pin > thresholds[code] else -1.6
            lines.append(f"trim {name} {code} {step} {middle:.9g} {pin:.9g} {decision}")
            if decision > 0:
                high = middle
            else:
                low = middle
        if code == 0:
            centre = middle
    return write(f"trim_{name}.log", "\n".join(lines) + "\n" + extra)


# a step of 1.6 mV a code about an offset of +3 mV, found within the search's resolution
truth = {code: 3e-3 + 1.6e-3 * code for code in characterise.TRIM_CODES}
found = characterise.trim_thresholds(trim_log("sd0", truth), "sd0")
resolution = 1.1 * 2 * characterise.TRIM_SPAN / 2 ** characterise.TRIM_STEPS
report("trim_threshold_known", all(abs(found[code] - truth[code]) <= resolution for code in truth),
       f"{ {code: round(value * 1e3, 3) for code, value in found.items()} }")
shifts = characterise.trim_shifts(found)
expect("trim_shift_plus_31", shifts[31], 49.6e-3, 2 * resolution)
expect("trim_shift_minus_31", shifts[-31], -49.6e-3, 2 * resolution)
expect("trim_shift_code_0", shifts[0], 0.0, 0.0)
expect("trim_shift_plus_8", shifts[8], 12.8e-3, 2 * resolution)

# a sweep whose threshold falls with the code, a missing step, a garbled line and a missing code
refused("trim_falling", lambda: characterise.trim_shifts({code: -value for code, value in truth.items()}),
        "does not lie above")
refused("trim_short", lambda: characterise.trim_thresholds(trim_log("se0", truth, short=1), "se0"), "9 of")

# a slicer 170 mV off still gives its shifts, since the codes are searched about code 0
far = {code: -0.17 + 1.6e-3 * code for code in characterise.TRIM_CODES}
shifts = characterise.trim_shifts(characterise.trim_thresholds(trim_log("far", far), "far"))
expect("trim_far_offset_plus_31", shifts[31], 49.6e-3, 2 * resolution)
expect("trim_far_offset_minus_16", shifts[-16], -25.6e-3, 2 * resolution)
refused("trim_garbled", lambda: characterise.trim_thresholds(trim_log("sd1", truth, extra="trim sd1 4 3 x y z\n"), "sd1"),
        "garbled")
refused("trim_no_zero", lambda: characterise.trim_shifts({code: value for code, value in truth.items() if code}),
        "lacks code 0")
refused("trim_other_slicer", lambda: characterise.trim_thresholds(trim_log("sd0", truth), "se1"), "0 of")
refused("trim_missing_log", lambda: characterise.trim_thresholds(os.path.join(work, "no.log"), "sd0"), "missing")

# ---------------------------------------------------------------- simulator runs
print("measure_cases: failed simulator runs", flush=True)

# stand in for ngspice with scripts that fail in two ways
tools = os.path.join(work, "bin")
os.makedirs(tools)
path = os.environ["PATH"]
for name, body, fragment in (("exit", "exit 3", "exit 3"),
                             ("error", 'echo "Error: no such vector v(x)" > "$3"', "no such vector"),
                             ("silent", "exit 0", "no log")):
    script = write(os.path.join("bin", "ngspice"), f"#!/bin/sh\n{body}\n")
    os.chmod(script, 0o755)
    os.environ["PATH"] = tools + os.pathsep + path
    run = characterise.Run(os.path.join(work, f"run_{name}"), "deck", "title\n.end\n")
    refused(f"ngspice_{name}", lambda: characterise.run_all([run], 1), fragment)
    os.environ["PATH"] = path

shutil.rmtree(work)
print(f"measure_cases: {failures} failures", flush=True)
sys.exit(1 if failures else 0)

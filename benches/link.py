#!/usr/bin/env python3
"""Characterisation, link model and transistor lane"""
import argparse
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402
import pi_figures  # noqa: E402

MODEL = os.path.join(ROOT, "build", "bin", "rxmodel")
MODES = ("long", "short")


def say(text):
    print(f"link: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(text)
    sys.exit(1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures_of(name, text):
    figures = {}
    for line in text.splitlines():
        name_part, equals, value = line.partition("=")
        if equals:
            figures[name_part.strip()] = value.strip()
    if not figures:
        fail(f"{name} printed no figures")
    return figures


class Step:
    """One child process, its log relayed as it runs, its figures read when it ends"""

    def __init__(self, name, command, folder, env=None):
        say(f"{name}: {' '.join(command)}")
        self.name = name
        self.start = time.monotonic()
        os.makedirs(folder, exist_ok=True)
        self.output = os.path.join(folder, f"{name.replace(' ', '_')}.out")
        with open(self.output, "w") as handle:
            self.process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=handle)

    def wait(self):
        """Exit code of the step, once it has ended"""
        if self.process.returncode is None:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = usage.ru_utime + usage.ru_stime
            say(f"{self.name}: exit {self.process.returncode}, {self.cpu:.1f} CPU s, "
                f"{time.monotonic() - self.start:.1f} s")
        return self.process.returncode

    def finish(self):
        """Figures and CPU seconds of the step, failing the bench if it failed"""
        code = self.wait()
        text = open(self.output, errors="replace").read()
        if code != 0:
            sys.stderr.write(text)
            fail(f"{self.name} failed with exit {code}")
        return figures_of(self.name, text), self.cpu


def step(name, command, folder):
    """Run one step to its end and return its figures and CPU seconds"""
    return Step(name, command, folder).finish()


def agreement_pct(model_value, transistor_value):
    """Model's error against the transistors, as a percentage of the transistor figure"""
    model_value, transistor_value = float(model_value), float(transistor_value)
    if not transistor_value > 0 or model_value != model_value:
        raise ValueError(f"cannot compare a model figure {model_value} with a transistor figure {transistor_value}")
    return 100 * abs(model_value - transistor_value) / transistor_value


def sampling_offset(clock_offset_ui, aperture_ps):
    """A data slicer's sampling instant against the eye centre, from its clock edge's offset and aperture"""
    offset = float(clock_offset_ui) + float(aperture_ps) * 1e-12 / lane.UI
    if offset != offset:
        raise ValueError(f"no sampling offset from {clock_offset_ui} UI and {aperture_ps} ps")
    return (offset + 0.5) % 1.0 - 0.5


def slicer_apertures(path):
    """Aperture of each slicer in ps, by slicer number, from the characterisation"""
    apertures = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: '{line.strip()}' is not 'slicer offset_mv aperture_ps'")
            apertures[int(fields[0])] = float(fields[2])
    if sorted(apertures) != [0, 1, 2, 3] or any(not value == value for value in apertures.values()):
        raise ValueError(f"{path} does not give the apertures of slicers 0 to 3")
    return apertures


def lane_carried_data(figures):
    """True when the checker locked on the transistor words and the words matched the PRBS7 sent"""
    needed = ("bit_errors", "checker_errors", "checker_bits", "checker_lost_lock")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ValueError(f"lane figures lack {' '.join(missing)}")
    return (float(figures["bit_errors"]) == 0 and float(figures["checker_errors"]) == 0
            and float(figures["checker_bits"]) > 0 and float(figures["checker_lost_lock"]) == 0)


def interpolator_figures(tables):
    """Linearity and spacing at the interpolator and clock buffer outputs, from the clock-path sweep"""
    figures = {}
    for prefix, table in (("pi_", "pi_phases.txt"), ("clkbuf_", "clkbuf_phases.txt")):
        found, _ = step(f"{prefix}linearity", [lane.MEASURE, "pi", "--phases", os.path.join(tables, table)], tables)
        figures.update({prefix + name: value for name, value in found.items()})
    return figures


def memory_command(workdir):
    """Command of the interpolators' code memory, which runs apart from the characterisation, beside it"""
    return ["python3", os.path.join(ROOT, "benches", "characterise.py"),
            "--out", os.path.join(workdir, "memory"), "--memory-only"]


def joined(parts):
    """The figures of every (source, figures) part in one table, failing on a name printed twice"""
    printed, sources = {}, {}
    for source, figures in parts:
        repeated = [name for name in figures if name in printed]
        if repeated:
            fail(f"{source} and {sources[repeated[0]]} both print {', '.join(repeated)}")
        printed.update(figures)
        sources.update({name: source for name in figures})
    return printed


TRIM_SLICERS = ("sd0", "sd1", "se0", "se1")


def trim_codes(model):
    """Signed trim codes of the model's calibration with the systematic offsets alone, sd0 to se1"""
    found = []
    for slicer in TRIM_SLICERS:
        text = model.get(f"trim_code_{slicer}")
        try:
            code = float(text)
        except (TypeError, ValueError):
            raise ValueError(f"the model printed no usable trim_code_{slicer} ({text})") from None
        if code != int(code) or not -31 <= code <= 31:
            raise ValueError(f"trim_code_{slicer} = {text} is not a code from -31 to +31")
        found.append(int(code))
    return found


def start_lane(mode, model, workdir):
    """The transistor lane of one mode at the model's trained codes and trim codes, started in its own folder"""
    if model.get(f"trained_{mode}") != "1":
        fail(f"the logic did not train on the model in {mode} mode, so the lane has no codes to run")
    try:
        trims = trim_codes(model)
    except ValueError as error:
        fail(str(error))
    folder = os.path.join(workdir, mode)
    command = ["python3", os.path.join(ROOT, "benches", "lane.py"), mode,
               "--boost", model[f"trained_boost_{mode}"], "--code", model[f"trained_code_{mode}"],
               "--trim", *[str(trim) for trim in trims]]
    return Step(f"{mode} lane", command, folder, env=dict(os.environ, SIGNOFF_DIR=folder))


def trained_lane(mode, model, lane_figures, lane_cpu, tables, workdir):
    """A finished lane's figures, its words through the logic, and the model's eye beside its own"""
    folder = os.path.join(workdir, mode)
    boost = model[f"trained_boost_{mode}"]
    figures = {"trained_boost": boost, "trained_code": model[f"trained_code_{mode}"]}
    figures.update(lane_figures)
    figures["lane_cpu_s"] = f"{lane_cpu:.1f}"

    # feed the transistor words through the Verilated gearbox and checker
    checker, _ = step(f"{mode} checker", [MODEL, "words", "--in", os.path.join(folder, "lane_words.txt")], folder)
    figures.update(checker)

    # measure the model's noiseless eye on the same bits and window
    wave = os.path.join(folder, "model_wave.txt")
    step(f"{mode} model wave", [MODEL, "wave", "--char", tables, "--channel", mode, "--boost", boost,
                                "--bits", str(lane.BITS[mode]), "--out", wave], folder)
    eye, _ = step(f"{mode} model eye", [lane.MEASURE, "eye", "--wave", wave, "--pos", "vd", "--ui", str(lane.UI),
                                        "--start", str(lane.TX_START), "--from", lane_figures["eye_from_s"],
                                        "--to", lane_figures["eye_to_s"]], folder)
    apertures = slicer_apertures(os.path.join(tables, "slicers.txt"))
    figures["slicer_aperture_ps"] = f"{max(apertures[0], apertures[1]):.2f}"
    offset = lane.worst_offset(sampling_offset(lane_figures["sample_offset_ui_dck"], apertures[0]),
                               sampling_offset(lane_figures["sample_offset_ui_dckb"], apertures[1]))
    figures["sample_offset_ui"] = f"{offset:.4f}"
    figures["model_eye_height_mv"] = eye["eye_height_mv"]
    figures["model_eye_width_ui"] = eye["eye_width_ui"]
    figures["model_height_error_pct"] = f"{agreement_pct(eye['eye_height_mv'], lane_figures['eye_height_mv']):.2f}"
    figures["model_width_error_pct"] = f"{agreement_pct(eye['eye_width_ui'], lane_figures['eye_width_ui']):.2f}"
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args()
    if args.corner:
        lane.standalone(args.corner, args.workdir or f"build/link/{args.corner}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"{name} must be set (run through signoff, or give --corner)")
    if not os.access(MODEL, os.X_OK):
        fail(f"{MODEL} is not built; run make")
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")

    # characterise the blocks at this corner in this run folder
    tables = os.path.join(workdir, "char")
    memory = Step("memory", memory_command(workdir), workdir)
    char, char_cpu = step("characterise", ["python3", os.path.join(ROOT, "benches", "characterise.py"),
                                           "--out", tables], workdir)
    parts = []
    # the interpolator rows, from the characterisation's clock-path sweep and the memory deck
    interpolators = interpolator_figures(tables)
    interpolators.update({name: char[name] for name in pi_figures.FIGURES})
    found, memory_cpu = memory.finish()
    if "pi_memory_ps" not in found:
        fail("the memory deck gave no pi_memory_ps")
    interpolators["pi_memory_ps"] = found["pi_memory_ps"]
    interpolators["memory_cpu_s"] = f"{memory_cpu:.1f}"
    parts.append(("the interpolators", interpolators))

    # train and track on the model
    model_out = os.path.join(workdir, "model")
    model, _ = step("model", [MODEL, "model", "--char", tables, "--out", model_out], workdir)
    say(f"{corner}: model trained long boost {model.get('trained_boost_long')} code "
        f"{model.get('trained_code_long')}, short boost {model.get('trained_boost_short')} code "
        f"{model.get('trained_code_short')}, trim codes "
        f"{' '.join(str(model.get('trim_code_' + slicer)) for slicer in TRIM_SLICERS)}")
    parts.append(("the model", model))

    # run both transistor lanes side by side, each in its own folder
    lanes = {mode: start_lane(mode, model, workdir) for mode in MODES}
    broken = [f"{mode} lane (exit {run.wait()})" for mode, run in lanes.items() if run.wait() != 0]
    if broken:
        fail(f"{' and '.join(broken)} failed; see the run folders under {workdir}")
    results = {}
    for mode, run in lanes.items():
        results[mode] = trained_lane(mode, model, *run.finish(), tables, workdir)
        parts.append((f"the {mode} lane", {("" if mode == "long" else f"{mode}_") + name: value
                                           for name, value in results[mode].items()}))

    # rxmodel prints model_cpu_s itself
    parts.append(("the bench", {"characterise_cpu_s": f"{char_cpu:.1f}", "bench_cpu_s": f"{children_cpu():.1f}"}))
    printed = joined(parts)
    for name, value in printed.items():
        print(f"{name} = {value}")

    # outside signoff, end with the product checker's verdict on the transistor words of both modes
    if args.corner:
        dirty = [mode for mode in MODES if not lane_carried_data(results[mode])]
        if dirty:
            fail(f"{corner}: the lane did not carry the PRBS7 cleanly in {' and '.join(dirty)} mode "
                 "(see the figures above)")
        say(f"{corner}: the checker locked on the transistor words of both modes and counted no error")


if __name__ == "__main__":
    main()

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

MODEL = os.path.join(ROOT, "build", "bin", "rxmodel")


def say(text):
    print(f"link: {text}", file=sys.stderr, flush=True)


def fail(text):
    say(text)
    sys.exit(1)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step(name, command, cwd=ROOT):
    """Run one step, relay its log, and return its figures and CPU seconds"""
    say(f"{name}: {' '.join(command)}")
    before = children_cpu()
    start = time.monotonic()
    run = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    cpu = children_cpu() - before
    say(f"{name}: exit {run.returncode}, {cpu:.1f} CPU s, {time.monotonic() - start:.1f} s")
    if run.returncode != 0:
        sys.stderr.write(run.stdout)
        fail(f"{name} failed with exit {run.returncode}")
    figures = {}
    for line in run.stdout.splitlines():
        name_part, equals, value = line.partition("=")
        if equals:
            figures[name_part.strip()] = value.strip()
    if not figures:
        fail(f"{name} printed no figures")
    return figures, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["model", "long", "short"])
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

    # characterise the blocks at this corner
    tables = os.path.join(workdir, "char")
    _, char_cpu = step("characterise", ["python3", os.path.join(ROOT, "benches", "characterise.py"),
                                        "--out", tables])

    # train and track on the model
    model_out = os.path.join(workdir, "model")
    model, model_cpu = step("model", [MODEL, "model", "--char", tables, "--out", model_out])
    say(f"{corner}: model trained long boost {model.get('trained_boost_long')} code "
        f"{model.get('trained_code_long')}, short boost {model.get('trained_boost_short')} code "
        f"{model.get('trained_code_short')}")

    if args.mode == "model":
        for name, value in model.items():
            print(f"{name} = {value}")
    else:
        # the transistor lane still runs the recorded typical-corner codes
        for name in ("trained", "trained_boost", "trained_code"):
            key = f"{name}_{args.mode}"
            if key in model:
                print(f"model_{key} = {model[key]}")
        figures, lane_cpu = step("lane", ["python3", os.path.join(ROOT, "benches", "lane.py"), args.mode])
        for name, value in figures.items():
            print(f"{name} = {value}")
        print(f"lane_cpu_s = {lane_cpu:.1f}")

    print(f"characterise_cpu_s = {char_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"bench_cpu_s = {children_cpu():.1f}")


if __name__ == "__main__":
    main()

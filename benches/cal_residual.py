#!/usr/bin/env python3
"""Calibration residual at the slicer inputs"""
import argparse
import math
import sys

PATTERN_UI = 127


class WaveError(Exception):
    pass


def say(text):
    print(f"cal_residual: {text}", file=sys.stderr, flush=True)


def read_wave(path, positive, negative):
    """Time, differential and common mode from an ngspice wrdata file with vector names"""
    try:
        handle = open(path)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    with handle:
        header = handle.readline().split()
        if not header:
            raise WaveError(f"{path} is empty")
        for name in (positive, negative):
            if name not in header:
                raise WaveError(f"{path} has no column {name} (columns: {' '.join(header)})")
        plus, minus = header.index(positive), header.index(negative)
        times, differential, common = [], [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
            try:
                time, high, low = float(fields[0]), float(fields[plus]), float(fields[minus])
            except ValueError:
                raise WaveError(f"{path} line {number} is not numeric: {line.strip()}")
            if not all(math.isfinite(value) for value in (time, high, low)):
                raise WaveError(f"{path} line {number} is not finite: {line.strip()}")
            if times and time < times[-1]:
                raise WaveError(f"{path} line {number} goes back in time")
            times.append(time)
            differential.append(high - low)
            common.append((high + low) / 2)
    if len(times) < 2:
        raise WaveError(f"{path} holds fewer than two rows")
    return times, differential, common


def value_at(times, values, moment, hint=0):
    """Linear interpolation at one moment, with the index to start the next search from"""
    index = hint
    while index + 1 < len(times) and times[index + 1] < moment:
        index += 1
    left, right = times[index], times[index + 1]
    if right == left:
        return values[index + 1], index
    share = (moment - left) / (right - left)
    return values[index] + share * (values[index + 1] - values[index]), index


def integrals(times, values, start, stop):
    """Integrals of the piecewise-linear wave and of its square over start to stop"""
    linear = square = 0.0
    for index in range(len(times) - 1):
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right <= left:
            continue
        first, _ = value_at(times, values, left, index)
        last, _ = value_at(times, values, right, index)
        width = right - left
        linear += width * (first + last) / 2
        square += width * (first * first + first * last + last * last) / 3
    return linear, square


def residual(times, differential, common, start, ui, periods, instants):
    """Mean differential at each instant, rms differential and mean common mode over whole periods"""
    if not ui > 0 or periods < 1 or instants < 1:
        raise WaveError("the UI must be positive, and periods and instants at least 1")
    steps = periods * PATTERN_UI
    stop = start + steps * ui
    if start < times[0] or stop > times[-1]:
        raise WaveError(f"the wave spans {times[0]:.6g} to {times[-1]:.6g} s, "
                        f"the window {start:.6g} to {stop:.6g} s")

    # sample each instant once a UI
    means = []
    for instant in range(instants):
        total, hint = 0.0, 0
        for step in range(steps):
            value, hint = value_at(times, differential, start + (step + instant / instants) * ui, hint)
            total += value
        means.append(total / steps)

    # average the whole window
    _, square = integrals(times, differential, start, stop)
    level, _ = integrals(times, common, start, stop)
    return {"means": means, "rms": math.sqrt(square / (stop - start)), "common": level / (stop - start)}


def worst(lines):
    """Largest absolute mean and largest rms over every line, and the lowest and highest common mode"""
    if not lines:
        raise WaveError("no line to compare")
    return {"mean": max(abs(mean) for line in lines for mean in line["means"]),
            "rms": max(line["rms"] for line in lines),
            "common_low": min(line["common"] for line in lines),
            "common_high": max(line["common"] for line in lines)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--line", nargs=3, action="append", required=True, metavar=("NAME", "WAVE", "START"),
                        help="a line's name, its wrdata file and the start of its window in seconds")
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--instants", type=int, default=4)
    parser.add_argument("--pos", default="slp")
    parser.add_argument("--neg", default="sln")
    args = parser.parse_args()

    # measure each line
    results = []
    try:
        for name, path, start in args.line:
            try:
                start = float(start)
            except ValueError:
                raise WaveError(f"start {start} of line {name} is not a number")
            say(f"{name}: {args.periods} periods of {PATTERN_UI} UI from {start:.6g} s in {path}")
            line = residual(*read_wave(path, args.pos, args.neg), start, args.ui, args.periods, args.instants)
            for instant, mean in enumerate(line["means"]):
                print(f"cal_{name}_mean_mv_{instant} = {mean * 1e3:.6g}")
            print(f"cal_{name}_rms_mv = {line['rms'] * 1e3:.6g}")
            print(f"cal_{name}_cm_v = {line['common']:.6g}")
            results.append(line)
        figures = worst(results)
    except WaveError as error:
        say(str(error))
        sys.exit(1)

    # print the worst over the lines
    print(f"cal_residual_mean_mv = {figures['mean'] * 1e3:.6g}")
    print(f"cal_residual_rms_mv = {figures['rms'] * 1e3:.6g}")
    print(f"cal_cm_low_v = {figures['common_low']:.6g}")
    print(f"cal_cm_high_v = {figures['common_high']:.6g}")


if __name__ == "__main__":
    main()

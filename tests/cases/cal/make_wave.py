#!/usr/bin/env python3
"""Slicer input wave with a known residual"""
import argparse
import math

parser = argparse.ArgumentParser()
parser.add_argument("path")
parser.add_argument("--start", type=float, default=20e-9)
parser.add_argument("--ui", type=float, default=500e-12)
parser.add_argument("--span", type=int, default=254, help="UI of wave after the start")
parser.add_argument("--offset", type=float, default=0.0, help="mean differential in mV")
parser.add_argument("--ripple", type=float, default=0.0, help="mV of sine over one UI, peaking a quarter UI in")
parser.add_argument("--slow", type=float, default=0.0, help="mV of sine over 127 UI")
parser.add_argument("--cm", type=float, default=1.3)
parser.add_argument("--outside", type=float, default=100.0, help="differential in mV before and after the span")
parser.add_argument("--columns", default="time slp sln")
args = parser.parse_args()

# sample 200 points a UI, from one UI before the start to one UI after the span
step = args.ui / 200
first, last = -200, 200 * (args.span + 1)
names = args.columns.split()
with open(args.path, "w") as handle:
    handle.write(" ".join(names) + "\n")
    for index in range(first, last + 1):
        time = args.start + index * step
        phase = index * step / args.ui
        if 0 <= index <= 200 * args.span:
            differential = (args.offset + args.ripple * math.sin(2 * math.pi * phase)
                            + args.slow * math.sin(2 * math.pi * phase / 127)) * 1e-3
        else:
            differential = args.outside * 1e-3
        common = args.cm + 0.02 * math.sin(math.pi * phase)
        values = {"time": time, "slp": common + differential / 2, "sln": common - differential / 2}
        handle.write(" ".join(f"{values[name]:.12e}" for name in names) + "\n")

#!/usr/bin/env python3
"""Eye diagram of a lane run"""
import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="wrdata file of the lane bench (lane.txt)")
    parser.add_argument("png")
    parser.add_argument("--from", dest="start", type=float, required=True, help="first time shown, s")
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    # read the differential slicer input
    with open(args.wave) as handle:
        names = handle.readline().split()
    if "slp" not in names or "sln" not in names:
        sys.exit(f"plot_eye: {args.wave} has no slp and sln columns")
    data = np.loadtxt(args.wave, skiprows=1, usecols=(0, names.index("slp"), names.index("sln")))
    time, diff = data[:, 0], (data[:, 1] - data[:, 2]) * 1e3
    keep = time >= args.start
    time, diff = time[keep], diff[keep]
    if time.size < 100:
        sys.exit("plot_eye: too few samples after --from")

    # fold on two UI and draw each trace
    span = 2 * args.ui
    phase = (time - args.start) % span
    breaks = np.where(np.diff(phase) < 0)[0] + 1
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    for segment_time, segment_value in zip(np.split(phase, breaks), np.split(diff, breaks)):
        axes.plot(segment_time * 1e12, segment_value, color="tab:blue", linewidth=0.5)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(args.title, fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)

    # reduce to a small palette to keep the committed file small
    image = Image.open(args.png).convert("RGB").quantize(colors=32)
    image.save(args.png, optimize=True)


if __name__ == "__main__":
    main()

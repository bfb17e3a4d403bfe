#!/usr/bin/env python3
"""Bathtub and training trace of the model in a lane bench run"""

import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET_DECADES = 12
LOWEST_DECADES = 40
CODES = 64


def say(text):
    print(f"plot_margin: {text}", file=sys.stderr, flush=True)


def read_csv(path, columns):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks the columns {' '.join(missing)}")
    table = {name: [float(row[name]) for row in rows] for name in columns}
    if any(math.isnan(value) for values in table.values() for value in values):
        raise ValueError(f"{path} holds a value that is not a number")
    return table


def read_figures(path, names):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, equals, value = line.partition("=")
            if equals:
                figures[name.strip()] = value.strip()
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path} lacks {' '.join(missing)}")
    values = {name: float(figures[name]) for name in names}
    if any(math.isnan(value) for value in values.values()):
        raise ValueError(f"{path} gives a figure that is not a number")
    return values


def run_corner(run):
    first = (run / "header.spice").read_text().splitlines()[0]
    match = re.fullmatch(r"\*\s*(\w+_\d+C_\dv\d+)\s*", first)
    if not match:
        raise ValueError(f"{run / 'header.spice'} does not name a corner on its first line")
    return match.group(1)


def head_commit():
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with local changes" if changed else "")


def narrowest_run(run):
    log = run / "command.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("rxmodel: narrowest bathtub in "):
                return line.split(" in ", 1)[1].strip()
    return None


def unwrap(codes):
    unwrapped = [codes[0]]
    for code in codes[1:]:
        step = (code - unwrapped[-1]) % CODES
        if step >= CODES // 2:
            step -= CODES
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def save(figure, path):
    figure.savefig(path, dpi=90)
    plt.close(figure)

    # Reduce to a small palette to keep the committed file small.
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)
    say(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_bathtub(run, out, caption):
    scan = read_csv(run / "model" / "bathtub.csv", ("offset_ui", "decades"))
    edges = read_figures(run / "model.out", ("bathtub_ui", "bathtub_left_ui", "bathtub_right_ui"))
    name = narrowest_run(run)

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(scan["offset_ui"], [-value for value in scan["decades"]], "o-", ms=3, color="tab:blue",
              label="estimated error rate")
    axes.axhline(-TARGET_DECADES, color="tab:red", lw=1, ls="--", label="1e-12")
    for edge in (edges["bathtub_left_ui"], edges["bathtub_right_ui"]):
        axes.axvline(edge, color="tab:green", lw=1)
    axes.annotate("", xy=(edges["bathtub_left_ui"], -TARGET_DECADES - 4),
                  xytext=(edges["bathtub_right_ui"], -TARGET_DECADES - 4),
                  arrowprops={"arrowstyle": "<->", "color": "tab:green"})
    axes.text(0.5 * (edges["bathtub_left_ui"] + edges["bathtub_right_ui"]), -TARGET_DECADES - 7,
              f"{edges['bathtub_ui']:.3f} UI open at 1e-12", ha="center", va="top", fontsize=8, color="tab:green")
    axes.set_xlim(-0.52, 0.52)
    axes.set_ylim(-LOWEST_DECADES, 1)
    axes.set_xlabel("forced offset of the data samples from the tracking point (UI)")
    axes.set_ylabel(f"log10 estimated error rate (below {-LOWEST_DECADES} not shown)")
    axes.set_title("Bathtub, narrowest tracking run" + (f" ({name})" if name else ""), fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out)


def plot_training(run, out, caption):
    trace = read_csv(run / "model" / "training_long.csv",
                     ("word", "boost", "pi_code", "prbs_lock", "trained", "timeout"))
    codes = [int(value) for value in trace["pi_code"]]
    if any(code < 0 or code >= CODES for code in codes):
        raise ValueError("training_long.csv holds a PI code outside 0 to 63")

    figure, (phase, boost, flags) = plt.subplots(3, 1, figsize=(7, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    phase.plot(trace["word"], unwrap(codes), lw=0.6, color="tab:gray")
    phase.set_ylabel("PI code, unwrapped")
    phase.set_title("Training from reset, long channel", fontsize=9)
    phase.grid(alpha=0.3)
    boost.step(trace["word"], trace["boost"], where="post", lw=1.2, color="tab:blue")
    boost.set_ylabel("boost setting")
    boost.grid(alpha=0.3)
    for row, name in enumerate(("prbs_lock", "trained", "timeout")):
        flags.step(trace["word"], [value * 0.8 + 1.2 * row for value in trace[name]], where="post", lw=1)
    flags.set_yticks([0.4, 1.6, 2.8], ["prbs_lock", "trained", "timeout"], fontsize=7)
    flags.set_xlabel("word (8 ns) from the release of reset")
    flags.grid(alpha=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the lane bench's run folder under build/signoff (holds model.out and model/)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"), help="folder for the PNG files")
    parser.add_argument("--commit", help="commit of the run (default: the work tree's HEAD)")
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # name the run in every caption
    corner = run_corner(run)
    commit = args.commit or head_commit()
    caption = (f"model in the lane bench, {corner}, commit {commit}\n"
               "blocks characterised on the schematic with the extracted CTLE stage, link on the model")
    say(f"drawing {run} ({corner}, commit {commit})")

    plot_bathtub(run, out / "model_margin_scan.png", caption)
    plot_training(run, out / "model_training_long.png", caption)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        say(f"FAILED: {error}")
        sys.exit(1)

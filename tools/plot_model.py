#!/usr/bin/env python3
"""Link model plots: training trace and margin scan"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TARGET_DECADES = 12


def say(text):
    print(f"plot_model: {text}", file=sys.stderr, flush=True)


def read_csv(path, columns):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} has no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks the columns {' '.join(missing)}")
    return {name: [float(row[name]) for row in rows] for name in columns}


def plot_training(run, out, title):
    trace = read_csv(run / "training_long.csv", ("word", "boost", "pi_code", "prbs_lock", "trained", "timeout"))
    figure, (settings, flags) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                              gridspec_kw={"height_ratios": [3, 1]})
    settings.plot(trace["word"], trace["pi_code"], lw=0.5, color="tab:gray", label="PI code")
    settings.step(trace["word"], trace["boost"], where="post", lw=1.5, color="tab:blue", label="boost setting")
    settings.set_ylabel("setting or code")
    settings.set_ylim(-1, 64)
    settings.legend(loc="upper left", fontsize=8)
    settings.set_title(title, fontsize=9)
    settings.grid(alpha=0.3)
    for offset, name in enumerate(("prbs_lock", "trained", "timeout")):
        flags.step(trace["word"], [value * 0.8 + 1.2 * offset for value in trace[name]], where="post", lw=1)
    flags.set_yticks([0.4, 1.6, 2.8], ["prbs_lock", "trained", "timeout"], fontsize=8)
    flags.set_xlabel("word (8 ns) from the release of reset")
    flags.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    say(f"wrote {out}")


def plot_scan(run, out, title):
    scan = read_csv(run / "margin_scan.csv", ("offset_ui", "decades"))
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    axes.plot(scan["offset_ui"], scan["decades"], "o-", color="tab:blue")
    axes.axhline(TARGET_DECADES, color="tab:red", lw=1, ls="--", label="1e-12")
    axes.set_xlabel("forced offset of the data samples (UI)")
    axes.set_ylabel("-log10 estimated error rate")
    axes.set_yscale("log")
    axes.set_ylim(bottom=5)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    say(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of rxmodel model")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--corner", default="tt_027C_1v80")
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_training(run, out / "model_training_long.png",
                  f"Training from reset, long channel, {args.corner}, model")
    plot_scan(run, out / "model_margin_scan.png",
              f"Margin scan, worst of eight tracking runs, {args.corner}, model")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        say(f"FAILED: {error}")
        sys.exit(1)

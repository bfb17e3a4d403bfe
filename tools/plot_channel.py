#!/usr/bin/env python3
"""Channel loss plot"""

import argparse
import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CHANNELS = ("short", "long")
TOP_HZ = 3e9

DECK = """Differential S21 of chan_{name}
.include {subckt}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn 0 chan_{name}
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
set wr_singlescale
ac lin 301 1e6 {top:g}
let sdd21_db = db(2*(v(outp)-v(outn)))
wrdata {table} sdd21_db
.endc
.end
"""


def read_columns(path, count):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if line:
            rows.append([float(x) for x in line[:count]])
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than 3 rows")
    return rows


def ladder_response(folder, name, work):
    subckt = (folder / f"chan_{name}.sp").resolve()
    table = work / f"ac_{name}.txt"
    deck = work / f"ac_{name}.sp"
    deck.write_text(DECK.format(name=name, subckt=subckt, top=TOP_HZ, table=table))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if run.returncode != 0 or not table.exists():
        raise RuntimeError(f"ngspice failed on chan_{name}:\n{run.stdout[-800:]}{run.stderr[-800:]}")
    return read_columns(table, 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/channel")
    parser.add_argument("output", nargs="?", default="doc/plots/channel_loss.png")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    colours = {"short": "tab:blue", "long": "tab:red"}
    with tempfile.TemporaryDirectory() as temp:
        for name in CHANNELS:
            # read the analytic line
            print(f"reading s21_{name}.txt")
            exact = [r for r in read_columns(folder / f"s21_{name}.txt", 2) if r[0] <= TOP_HZ]
            ax.plot([r[0] / 1e9 for r in exact], [r[1] for r in exact], color=colours[name],
                    lw=1.5, label=f"{name}, analytic line")

            # simulate the ladder
            print(f"running ngspice AC on chan_{name}")
            ladder = ladder_response(folder, name, pathlib.Path(temp))
            ax.plot([r[0] / 1e9 for r in ladder[::10]], [r[1] for r in ladder[::10]], "o",
                    color=colours[name], ms=3.5, mfc="none", label=f"{name}, ngspice ladder")

    ax.axvline(1.0, color="0.6", lw=0.8, ls=":")
    ax.set_xlim(0, TOP_HZ / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Differential |S21| (dB)")
    ax.set_title("Stripline channels, 4 dB and 14 dB at 1 GHz", fontsize=10)
    ax.grid(True, lw=0.4, alpha=0.6)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(args.output, dpi=100)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        sys.exit(1)

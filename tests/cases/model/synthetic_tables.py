#!/usr/bin/env python3
"""Synthetic characterisation tables for the link model's tests"""
import cmath
import math
import os
import sys

GRID_STEP = 15.625e6
GRID_POINTS = 1024
COUPLING_CORNER = 0.8e6
ZERO = 350e6
OUTPUT_POLE = 2.2e9
STAGE_DELAY = 40e-12
STAGE_GAIN = 2.0          # gm RD, the gain above the zero
PAD_CAPACITANCE = 110e-15  # differential


TRIM_CODES = (-31, -16, -8, -4, 0, 4, 8, 16, 31)
TRIM_STEPS = (1.6, 1.6, 1.5, 1.5)   # mV a code
TRIM_BEND = 0.1                     # mV at code 31 beyond the straight line


def trim_shift_mv(step, code):
    return step * code + TRIM_BEND * code * abs(code) / 31


def stage(f, peaking):
    """One degenerated stage: DC gain gm RD / peaking, zero, two poles and a delay"""
    s = 2j * math.pi * f
    wz = 2 * math.pi * ZERO
    wp1 = wz * peaking
    wp2 = 2 * math.pi * OUTPUT_POLE
    return (STAGE_GAIN / peaking * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))
            * cmath.exp(-s * STAGE_DELAY))


def peaking(boost):
    if boost < 16:
        return 1.0 + 2.0 * boost / 15
    return 1.5 + 1.7 * (boost - 16) / 15


def ctle(f, boost):
    s = 2j * math.pi * f
    coupling = s / (s + 2 * math.pi * COUPLING_CORNER)
    if boost < 16:
        return coupling * stage(f, peaking(boost)) * 0.9
    return coupling * stage(f, peaking(boost)) ** 2


def dc_gain(boost):
    return abs(ctle(1e3, boost) / (2j * math.pi * 1e3 / (2 * math.pi * COUPLING_CORNER)))


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write("# corner synthetic\n")
        handle.write(f"# {header}\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")
    print(f"synthetic_tables: wrote {path}", file=sys.stderr)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: synthetic_tables.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    grid = [k * GRID_STEP for k in range(1, GRID_POINTS + 1)]

    # write CTLE and pad responses
    rows = []
    for boost in range(32):
        for f in grid:
            h = ctle(f, boost)
            rows.append((str(boost), f"{f:.6e}", f"{h.real:.9e}", f"{h.imag:.9e}"))
    write(os.path.join(folder, "ctle_ac.txt"), "boost freq_hz re im", rows)
    rows = []
    for f in grid:
        z = 100.0 / (1 + 2j * math.pi * f * 100.0 * PAD_CAPACITANCE)
        rows.append((f"{f:.6e}", f"{z.real:.9e}", f"{z.imag:.9e}"))
    write(os.path.join(folder, "term_zin.txt"), "freq_hz re im", rows)

    # write the large-signal curves
    rows = []
    for mode, boost in ((1, 31), (0, 15)):
        gain = dc_gain(boost)
        for step in range(-80, 81):
            vin = 10.0 * step
            rows.append((str(mode), f"{vin:.1f}", f"{450.0 * math.tanh(gain * vin / 450.0):.6f}"))
    write(os.path.join(folder, "ctle_dc.txt"), "mode vin_mv vout_mv", rows)

    # write slicers and sampling instants
    write(os.path.join(folder, "slicers.txt"), "slicer offset_mv aperture_ps",
          [("0", "1.5", "25.0"), ("1", "-2.0", "25.0"), ("2", "0.8", "25.0"), ("3", "-1.2", "25.0")])

    # write a trim sweep that bends away from a straight line, so interpolation shows
    rows = []
    for slicer, step in enumerate(TRIM_STEPS):
        for code in TRIM_CODES:
            rows.append((str(slicer), str(code), f"{trim_shift_mv(step, code):.6f}"))
    write(os.path.join(folder, "trim.txt"), "slicer code shift_mv", rows)

    rows = []
    for code in range(64):
        sd0 = 160.0 + 15.625 * code + 3.0 * math.sin(2 * math.pi * code / 16)
        rows.append((str(code), f"{sd0:.3f}", f"{sd0 + 517.0:.3f}", f"{sd0 + 251.0:.3f}",
                     f"{sd0 + 767.0:.3f}"))
    write(os.path.join(folder, "sample_instants.txt"), "code t_sd0 t_sd1 t_se0 t_se1", rows)
    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write("corner = synthetic\n")


if __name__ == "__main__":
    main()

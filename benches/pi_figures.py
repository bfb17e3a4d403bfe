#!/usr/bin/env python3
"""Interpolator swing, common mode and supply"""
import math
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import char_measure as measure  # noqa: E402
from char_measure import MeasureError  # noqa: E402

# ngspice measures of both interpolators, in volts and amperes
# The swing is taken at half steering (code 8), where the vector sum of the I and Q
# currents, and with it the swing, is least.
MEASURES = ("swing_data_v", "swing_edge_v", "cm_data_v", "cm_edge_v", "supply_data_a", "supply_edge_a")
FIGURES = ("pi_swing_mv", "pi_output_cm_low_v", "pi_output_cm_high_v", "pi_supply_ma")


def figures(measures):
    """Worse of the data and edge interpolators for each figure"""
    missing = [name for name in MEASURES if name not in measures]
    if missing:
        raise MeasureError(f"interpolator measures lack {' '.join(missing)}")
    values = {name: float(measures[name]) for name in MEASURES}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"interpolator measures {' '.join(bad)} are not finite")

    # a peak-to-peak swing is never negative, and supply current flows into the cells
    for name in ("swing_data_v", "swing_edge_v"):
        if values[name] < 0:
            raise MeasureError(f"{name} is {values[name]:g}, below zero")
    for name in ("supply_data_a", "supply_edge_a"):
        if values[name] <= 0:
            raise MeasureError(f"{name} is {values[name]:g}; the supply branch is reversed or open")

    swings = (values["swing_data_v"], values["swing_edge_v"])
    levels = (values["cm_data_v"], values["cm_edge_v"])
    supplies = (values["supply_data_a"], values["supply_edge_a"])
    return dict(zip(FIGURES, (min(swings) * 1e3, min(levels), max(levels), max(supplies) * 1e3)))


def printed(result):
    return [f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.3f}"
            for name, value in result.items()]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: pi_figures.py NGSPICE_LOG")
    try:
        result = figures(measure.read_figures(sys.argv[1], MEASURES))
    except MeasureError as error:
        sys.exit(f"pi_figures: {error}")
    print("\n".join(printed(result)))


if __name__ == "__main__":
    main()

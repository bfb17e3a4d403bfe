#!/usr/bin/env python3
"""Interpolator code memory"""
import math
import os
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codes  # noqa: E402
from char_measure import MeasureError  # noqa: E402


def sign_load(sequence):
    """Sign select that a code sequence changed last, and the index of the first later code whose
    cells pass current through it

    si steers the I side, which holds every cell whose thermometer line is low, and sq the Q side,
    which holds the others, as the logic's decode drives the interpolator's ports.
    """
    decoded = [codes.pi_decode(code) for code in sequence]
    changed = None
    for index, (before, after) in enumerate(zip(decoded, decoded[1:]), start=1):
        selects = [name for name, k in (("si", 1), ("sq", 2)) if before[k] != after[k]]
        if len(selects) > 1:
            raise MeasureError(f"codes {sequence[index - 1]} to {sequence[index]} change both sign selects")
        if selects:
            changed = (selects[0], index)
    if changed is None:
        raise MeasureError(f"codes {' '.join(map(str, sequence))} change no sign select")
    select, index = changed
    side = 0 if select == "si" else 1
    for later in range(index, len(sequence)):
        if side in decoded[later][0]:
            return select, later
    raise MeasureError(f"codes {' '.join(map(str, sequence))} never pass current through the new {select}")


def shift(test, reference, start, stop, period):
    """Signed lateness in ps of each test crossing in [start, stop) against the reference clock

    Each test crossing is matched to the nearest reference crossing, which must lie within a
    quarter period, so a crossing taken from the wrong edge or the wrong period fails.
    """
    if not stop > start:
        raise MeasureError(f"the window {start:g} to {stop:g} ps is empty")
    if any(not math.isfinite(t) for t in list(test) + list(reference)):
        raise MeasureError("a crossing is not finite")
    chosen = [t for t in test if start <= t < stop]
    if not chosen:
        raise MeasureError(f"no test crossing between {start:g} and {stop:g} ps")
    shifts = []
    for instant in chosen:
        nearest = min(reference, key=lambda r: abs(r - instant), default=None)
        if nearest is None or abs(instant - nearest) > period / 4:
            raise MeasureError(f"no reference crossing within {period / 4:g} ps of {instant:.1f} ps")
        shifts.append(instant - nearest)
    return shifts


def driven_window(drivers, start, stop, moves):
    """Window of a buffer clock whose crossings follow the driver crossings after start by the
    buffer's delay: it opens at the first driver crossing in [start, stop), and moves with it
    when moves is set, else keeps its end"""
    chosen = [t for t in drivers if start <= t < stop]
    if not chosen:
        raise MeasureError(f"no driving crossing between {start:g} and {stop:g} ps")
    return chosen[0], chosen[0] + (stop - start) if moves else stop


def worst(shifts):
    """The shift of largest size, keeping its sign"""
    if not shifts:
        raise MeasureError("no shifts to compare")
    return max(shifts, key=abs)


def memory(cases):
    """Worst shift over every case and clock, from {case: {clock: shift}}, with where it was found"""
    found = [(value, case, clock) for case, clocks in cases.items() for clock, value in clocks.items()]
    if not found:
        raise MeasureError("no memory cases")
    bad = [f"{case} {clock}" for value, case, clock in found if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"memory of {', '.join(bad)} is not finite")
    value, case, clock = max(found, key=lambda row: abs(row[0]))
    return abs(value), case, clock

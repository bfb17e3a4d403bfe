#!/usr/bin/env python3
"""Measurements of the block characterisation"""
import math


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale"""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")

    # find each wanted vector in the header
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)} (has {' '.join(lines[0])})")
    index = [header.index(name.lower()) for name in names]

    columns = [[] for _ in names]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(fields[position]) for position in index]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return columns


def read_figures(path, names):
    """name = value lines of an ngspice log, each name exactly once and numeric"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in names:
            if name in found:
                raise MeasureError(f"{path} gives {name} twice")
            try:
                found[name] = float(value.split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path} gives {name} as '{value.strip()}'") from None
            if not math.isfinite(found[name]):
                raise MeasureError(f"{path} gives {name} as {value.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {' '.join(missing)}")
    return found


def crossings(times, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation

    Samples that sit exactly on the level belong to neither side, so a waveform that only
    touches the level does not cross it.
    """
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    found = []
    last = None
    for k, value in enumerate(values):
        deviation = (value - level) * direction
        if deviation == 0:
            continue
        if last is not None:
            before = (values[last] - level) * direction
            if before < 0 < deviation:
                if last == k - 1:
                    found.append(times[last] + before / (before - deviation) * (times[k] - times[last]))
                else:
                    found.append(times[last + 1])
        last = k
    return found


def first_after(instants, start, stop=math.inf):
    """First instant in [start, stop), or an error"""
    for instant in instants:
        if start <= instant < stop:
            return instant
    raise MeasureError(f"no crossing between {start:.6g} and {stop:.6g}")


def unwrap(phases, start, step, low, high, period):
    """Absolute instants from phases known modulo period, each code stepping within [low, high]

    The first entry is placed at start, and each later one at the copy nearest the last one plus
    step. The step from the last entry to start + period closes the turn and is checked too.
    """
    if not phases:
        raise MeasureError("no phases to unwrap")
    if abs(math.remainder(start - phases[0], period)) > 1e-9 * period:
        raise MeasureError(f"start {start} is not a copy of the first phase {phases[0]}")
    table = [start]
    for code, phase in enumerate(phases[1:], start=1):
        target = table[-1] + step
        table.append(target + math.remainder(phase - target, period))
    closing = table + [start + period]
    for code in range(1, len(closing)):
        difference = closing[code] - closing[code - 1]
        if not low <= difference <= high:
            raise MeasureError(f"step from code {code - 1} to {code} is {difference:.2f}, "
                               f"outside {low:.2f} to {high:.2f}")
    return table


def flip(delays, outcomes):
    """Delay at which a decision flips, from (delay, outcome) pairs in any order

    outcome is True where the decision took the new level. The new level must be taken below
    the flip and missed above it, so one step past the boundary in either direction fails.
    """
    if len(delays) != len(outcomes):
        raise MeasureError("delays and outcomes differ in length")
    pairs = sorted(zip(delays, outcomes))
    taken = [delay for delay, outcome in pairs if outcome]
    missed = [delay for delay, outcome in pairs if not outcome]
    if not taken or not missed:
        raise MeasureError(f"the decision does not flip over {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")
    if min(taken) > max(missed):
        raise MeasureError(f"the decision flips the wrong way, missed up to {max(missed):.4g} "
                           f"and taken from {min(taken):.4g}")
    if max(taken) > min(missed):
        raise MeasureError(f"the decision flips more than once, taken at {max(taken):.4g} "
                           f"and missed at {min(missed):.4g}")
    return (max(taken) + min(missed)) / 2, min(missed) - max(taken)


def sample(times, values, instant):
    """Value at instant by linear interpolation"""
    if not times or not times[0] <= instant <= times[-1]:
        raise MeasureError(f"{instant * 1e12:.1f} ps lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    fraction = (instant - times[low]) / span if span > 0 else 0.0
    return values[low] + fraction * (values[high] - values[low])


def thin(points, tolerance):
    """Fewest of the (time, value) samples that rebuild every sample within tolerance by linear interpolation"""
    if len(points) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasureError("sample times must rise")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} is not positive")

    def close(first, last):
        (t0, v0), (t1, v1) = points[first], points[last]
        return all(abs(v0 + (v1 - v0) * (t - t0) / (t1 - t0) - v) <= tolerance for t, v in points[first + 1:last])

    kept = [points[0]]
    anchor = 0
    while anchor < len(points) - 1:

        # stretch each segment while the samples it skips stay within tolerance
        end = anchor + 1
        while end + 1 < len(points) and close(anchor, end + 1):
            end += 1
        kept.append(points[end])
        anchor = end
    return kept

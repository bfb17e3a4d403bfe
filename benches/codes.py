#!/usr/bin/env python3
"""Control codes for the lane benches"""
import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def pi_decode(code):
    """PI code to thermometer and signs, as the logic's pi_decode does"""
    if not 0 <= code <= 63:
        raise ValueError(f"PI code {code} is outside 0..63")
    quadrant, step = code >> 4, code & 15

    # cells below the step move to the quadrant's far pair
    if quadrant in (0, 2):
        therm = [1 if j < step else 0 for j in range(16)]
    else:
        therm = [0 if j < step else 1 for j in range(16)]
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    return therm, sign_i, sign_q


def trim_bits(code):
    """Signed trim code to the levels of trim_0 to trim_5, trim_5 high for a negative code"""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -31..+31")
    return [(abs(code) >> bit) & 1 for bit in range(5)] + [1 if code < 0 else 0]


def ctle_bits(boost, path=os.path.join(ROOT, "spice", "ctle_map.csv")):
    """Bank bits of both stages for boost setting b, from the published map"""
    if not 0 <= boost <= 31:
        raise ValueError(f"boost {boost} is outside 0..31")
    with open(path) as handle:
        rows = [line for line in handle if line.strip() and not line.startswith("#")]
    for row in csv.DictReader(rows):
        if int(row["b"]) == boost:
            return {key: row[key].strip() for key in row}
    raise ValueError(f"boost {boost} is missing from {path}")


def bank_levels(prefix, value, width):
    """Bank code, an integer as the map writes it, as named port levels, bit 0 first"""
    number = int(value)
    if not 0 <= number < 1 << width:
        raise ValueError(f"bank code {value} does not fit {width} bits of {prefix}")
    return {f"{prefix}_{bit}": (number >> bit) & 1 for bit in range(width)}


if __name__ == "__main__":
    # print one code's controls, or with --table the levels of t_0..t_15, si and sq for every code
    if sys.argv[1:] == ["--table"]:
        for code in range(64):
            therm, sign_i, sign_q = pi_decode(code)
            print(code, *therm, sign_i, sign_q)
    else:
        therm, sign_i, sign_q = pi_decode(int(sys.argv[1]))
        print("t =", "".join(str(bit) for bit in therm), "si =", sign_i, "sq =", sign_q)

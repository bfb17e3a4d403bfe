#!/usr/bin/env bash
# Known answers for the interpolator's swing, common mode and supply figures
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

echo "test_pi_figures: worse of the two interpolators"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import pi_figures
from char_measure import MeasureError

base = {"swing_data_v": 0.26, "swing_edge_v": 0.30, "cm_data_v": 1.40, "cm_edge_v": 1.45,
        "supply_data_a": 2.0e-3, "supply_edge_a": 2.1e-3}
swapped = {"swing_data_v": 0.30, "swing_edge_v": 0.26, "cm_data_v": 1.45, "cm_edge_v": 1.40,
           "supply_data_a": 2.1e-3, "supply_edge_a": 2.0e-3}
failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


# the smaller swing, both common modes and the larger current, in either order
for label, measures in (("data_first", base), ("edge_first", swapped)):
    got = pi_figures.figures(measures)
    want = {"pi_swing_mv": 260.0, "pi_output_cm_low_v": 1.40, "pi_output_cm_high_v": 1.45, "pi_supply_ma": 2.1}
    good = all(abs(got[key] - value) < 1e-9 for key, value in want.items()) and set(got) == set(want)
    check(f"worse_{label}", good, f"got {got}")

# a factor of two in the swing shows as a factor of two
half = dict(base, swing_data_v=0.13)
check("swing_scales", abs(pi_figures.figures(half)["pi_swing_mv"] - 130.0) < 1e-9)


def refused(name, measures, fragment):
    try:
        pi_figures.figures(measures)
    except MeasureError as error:
        check(name, fragment in str(error), f"refused with '{error}', which lacks '{fragment}'")
        return
    check(name, False, "accepted")


refused("refuses_missing", {k: v for k, v in base.items() if k != "cm_edge_v"}, "cm_edge_v")
refused("refuses_nan", dict(base, swing_edge_v=float("nan")), "not finite")
refused("refuses_reversed_supply", dict(base, supply_edge_a=-2.0e-3), "reversed")
refused("refuses_negative_swing", dict(base, swing_data_v=-0.1), "below zero")
sys.exit(1 if failed else 0)
PY

# the command line reads an ngspice log and fails on a garbled or missing one
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
echo "test_pi_figures: log files"
cp tests/cases/pi/measures.log "$work/good.log"
if out=$(python3 benches/pi_figures.py "$work/good.log" 2>&1) \
    && grep -qx 'pi_swing_mv = 254.000' <<< "$out" && grep -qx 'pi_supply_ma = 2.013' <<< "$out" \
    && grep -qx 'pi_output_cm_low_v = 1.3870' <<< "$out" && grep -qx 'pi_output_cm_high_v = 1.3910' <<< "$out"; then
  pass log_known_answer
else
  fail log_known_answer "printed: $out"
fi
sed 's/^swing_edge_v.*/swing_edge_v = failed/' "$work/good.log" > "$work/garbled.log"
if python3 benches/pi_figures.py "$work/garbled.log" > /dev/null 2>&1; then
  fail log_refuses_garbled "exited 0"
else
  pass log_refuses_garbled
fi
if python3 benches/pi_figures.py "$work/none.log" > /dev/null 2>&1; then
  fail log_refuses_missing "exited 0"
else
  pass log_refuses_missing
fi

# linearity at both outputs from the characterisation's phase tables, each under its own prefix
echo "test_pi_figures: linearity tables"
python3 - "$work" <<'PY' || failures=$((failures + 1))
import os
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import link

folder = sys.argv[1]
failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


# ideal interpolator outputs, and buffer outputs with code 20 of the data clock 10 ps late
def write(name, late):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("# columns: code data_ps edge_ps\n")
        for code in range(64):
            data = (600.0 + code * 15.625 + (late if code == 20 else 0.0)) % 1000
            handle.write(f"{code} {data:.3f} {(600.0 + code * 15.625 + 250.0) % 1000:.3f}\n")


write("pi_phases.txt", 0.0)
write("clkbuf_phases.txt", 10.0)
found = link.interpolator_figures(folder)
check("linearity_prefixes", float(found["pi_inl_deg"]) < 0.01 and 3.4 < float(found["clkbuf_inl_deg"]) < 3.7,
      f"pi_inl_deg {found.get('pi_inl_deg')}, clkbuf_inl_deg {found.get('clkbuf_inl_deg')}")
check("linearity_steps", found["pi_rising_steps"] == "64" and found["clkbuf_rising_steps"] == "64",
      f"{found.get('pi_rising_steps')} and {found.get('clkbuf_rising_steps')}")
check("linearity_spacing", float(found["pi_spacing_error_deg"]) < 0.01, found.get("pi_spacing_error_deg"))

# a missing table stops the bench
os.remove(os.path.join(folder, "clkbuf_phases.txt"))
try:
    link.interpolator_figures(folder)
    check("linearity_missing_table", False, "accepted")
except SystemExit as stop:
    check("linearity_missing_table", stop.code != 0, f"exit {stop.code}")
sys.exit(1 if failed else 0)
PY

echo "test_pi_figures: $failures failures"
[ "$failures" -eq 0 ]

#!/usr/bin/env bash
# Corner names and crossed-corner judging
set -uo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
source tests/lib.sh

# check the lines that set one corner
expect_header() {
  local corner=$1 fet=$2 passives=$3 rescap=$4 temp=$5 vdd=$6 text missing=""
  if ! text=$(tools/corner_header.sh "$corner" 2>&1); then
    fail "header_$corner" "refused: $text"
    return
  fi
  for line in "^\* $corner\$" "parameters_fet_$fet.spice" "parameters_res_$passives.spice" \
              "parameters_cap_$passives.spice" "corners/$fet.spice" "rescap/$rescap.spice" \
              "rescap/${rescap}__lin.spice" "^\.temp $temp\$" "^\.param vdd=$vdd\$"; do
    grep -q -- "$line" <<< "$text" || missing="$missing '$line'"
  done
  if [ -z "$missing" ]; then pass "header_$corner"; else fail "header_$corner" "missing$missing"; fi
}

echo "checking the locked and crossed corner names"
expect_header tt_027C_1v80 tt nom res_typical__cap_typical 27 1.8
expect_header ss_100C_1v71 ss high res_high__cap_high 100 1.71
expect_header ff_n40C_1v89 ff low res_low__cap_low -40 1.89
expect_header ss_n40C_1v71 ss high res_high__cap_high -40 1.71
expect_header ff_100C_1v71 ff low res_low__cap_low 100 1.71
expect_header ss_100C_1v71_rlow ss low res_low__cap_low 100 1.71
expect_header ff_n40C_1v89_rhigh ff high res_high__cap_high -40 1.89

# refuse names outside the specification's ranges or of no known form
for corner in ss_125C_1v71 ff_n55C_1v89 tt_027C_1v60 tt_027C_1v98 sf_027C_1v80 ss_100C_1v71_rmid tt; do
  if tools/corner_header.sh "$corner" > /dev/null 2>&1; then
    fail "header_refuses_$corner" "gave a header"
  else
    pass "header_refuses_$corner"
  fi
done

# a command bench run outside signoff refuses a corner with no model header
scratch=$(mktemp -d)
if python3 tools/at_corner.py nokit "$scratch/run" bash -c true > "$scratch/out" 2>&1; then
  fail at_corner_refuses_nokit "ran the command"
elif grep -q "no model header for corner nokit" "$scratch/out"; then
  pass at_corner_refuses_nokit
else
  fail at_corner_refuses_nokit "$(tail -1 "$scratch/out")"
fi
rm -rf "$scratch"

# judge made-up outcomes: a crash, a missing figure, a failed limit and a sample set
echo "checking how tools/crossed.py judges runs"
python3 - <<'EOF' || failures=$((failures + 1))
import sys
sys.path.insert(0, "tools")
import crossed

cases = [
    ("crash_missed", crossed.cell_for("resolve_ps", None, 400, None, [({}, "ngspice exit 1", 0)]), False),
    ("error_missed", crossed.cell_for("resolve_ps", None, 400, None, [({"resolve_ps": [200.0]}, "ngspice: Error", 0)]), False),
    ("no_figure_missed", crossed.cell_for("resolve_ps", None, 400, None, [({"other": [1.0]}, None, 0)]), False),
    ("over_limit_missed", crossed.cell_for("resolve_ps", None, 400, None, [({"resolve_ps": [401.0]}, None, 0)]), False),
    ("any_value_missed", crossed.cell_for("errors_sd0", None, 0, None, [({"errors_sd0": [0.0, 1.0]}, None, 0)]), False),
    ("within_limit_met", crossed.cell_for("resolve_ps", None, 400, None, [({"resolve_ps": [399.0]}, None, 0)]), True),
    ("samples_met", crossed.cell_for("offset_mv", -36, 36, "3sigma", [({"offset_mv": [v]}, None, 0) for v in (-5.0, 0.0, 5.0)]), True),
    ("samples_wide_missed", crossed.cell_for("offset_mv", -36, 36, "3sigma", [({"offset_mv": [v]}, None, 0) for v in (-20.0, 0.0, 20.0)]), False),
    ("sample_lost_missed", crossed.cell_for("offset_mv", -36, 36, "3sigma", [({"offset_mv": [1.0]}, None, 0), ({}, None, 0)]), False),
]
failed = 0
for name, (met, text), want in cases:
    if met == want:
        print(f"PASS judge_{name}: {text}")
    else:
        print(f"FAIL judge_{name}: {'met' if met else 'missed'} ({text}), expected {'met' if want else 'missed'}")
        failed += 1

# build a deck and check what it keeps
text = crossed.deck_text("benches/demux_timing.sp", "* header\n.temp 27\n", {"tres_d": "100p"})
checks = [
    ("deck_drops_own_models", ".include corner.spice" not in text),
    ("deck_drops_leaf_cells", "spice/demux.sp" not in text and "spice/divider.sp" not in text),
    ("deck_includes_cells", ".include cells.spice" in text),
    ("deck_sets_param", ".param tres_d=100p" in text and ".param tres_d=450p" not in text),
]
try:
    crossed.deck_text("benches/term.sp", "* header\n", {"no_such_param": "1"})
    checks.append(("deck_refuses_unknown_param", False))
except ValueError:
    checks.append(("deck_refuses_unknown_param", True))
for name, good in checks:
    print(f"{'PASS' if good else 'FAIL'} {name}{'' if good else ': not as expected'}")
    failed += not good
sys.exit(1 if failed else 0)
EOF

# read the interpolator rows from the pi sweep, and the lane's model and memory rows from the lane
echo "checking which rows the pi sweep stands in for"
python3 - <<'EOF' || failures=$((failures + 1))
import sys
import tomllib
sys.path.insert(0, "tools")
import crossed

rows = []
for path in ("signoff/rx.limits.toml", "signoff/rx.toml"):
    with open(path, "rb") as handle:
        rows += tomllib.load(handle).get("spec", [])
limits = {row["figure"]: (row["name"], row.get("min"), row.get("max")) for row in rows}

# give each moved row's figure, row name and printed name, with the limits that the row sets
moved = [
    ("lane.pi_inl_deg", "pi_inl", "pi_inl_deg"),
    ("lane.pi_rising_steps", "pi_monotonic", "pi_rising_steps"),
    ("lane.pi_spacing_error_deg", "pi_spacing", "pi_spacing_error_deg"),
    ("lane.clkbuf_inl_deg", "clkbuf_inl", "clkbuf_inl_deg"),
    ("lane.clkbuf_rising_steps", "clkbuf_monotonic", "clkbuf_rising_steps"),
    ("lane.clkbuf_spacing_error_deg", "clkbuf_spacing", "clkbuf_spacing_error_deg"),
    ("lane.pi_swing_mv", "pi_swing", "pi_swing_mv"),
    ("lane.pi_output_cm_low_v", "pi_cm_low", "pi_output_cm_low_v"),
    ("lane.pi_output_cm_high_v", "pi_cm_high", "pi_output_cm_high_v"),
    ("lane.pi_supply_ma", "pi_supply", "pi_supply_ma"),
]
got = {printed: (names, low, high) for printed, names, low, high, _ in crossed.rows_of("pi")}
failed = 0
for figure, name, printed in moved:
    want = limits.get(figure)
    good = want is not None and want[0] == name and got.get(printed) == want
    print(f"PASS pi_row_{printed}" if good else f"FAIL pi_row_{printed}: got {got.get(printed)}, row {want}")
    failed += not good
extra = sorted(set(got) - {printed for _, _, printed in moved})
print("PASS pi_rows_no_extra" if not extra else f"FAIL pi_rows_no_extra: also {extra}")
failed += bool(extra)

# judge the model's rows and the code memory, which the lane prints, on the lane at its crossings,
# and leave the stretch row and the logic bench's tracking row at tt out
lane = {printed: (names, low, high) for printed, names, low, high, _ in crossed.rows_of("lane")}
for figure, name, printed in [("lane.ber_decades", "tracking", "ber_decades"),
                              ("lane.bathtub_ui", "bathtub", "bathtub_ui"),
                              ("lane.pi_memory_ps", "pi_memory", "pi_memory_ps")]:
    want = limits.get(figure)
    good = want is not None and want[0] == name and lane.get(printed) == want and figure not in crossed.SWEEP_STAND_INS
    print(f"PASS lane_row_{printed}" if good else f"FAIL lane_row_{printed}: got {lane.get(printed)}, row {want}")
    failed += not good
good = "lane.eye_snr_long" in limits and "eye_snr_long" not in lane
print("PASS lane_stretch_eye_snr_not_judged" if good else "FAIL lane_stretch_eye_snr_not_judged: judged or not a row")
failed += not good
judged = {name for bench in crossed.BENCHES for _, names, *_ in crossed.rows_of(bench) for name in names.split(", ")}
model_rows = sorted(row["name"] for row in rows if row["figure"].startswith("logic.model_"))
good = model_rows == ["tracking_typical"] and "tracking_typical" not in judged
print("PASS model_rows_not_judged" if good else f"FAIL model_rows_not_judged: model rows {model_rows}")
failed += not good
stale = sorted(figure for figure in crossed.SWEEP_STAND_INS if figure not in limits)
print("PASS stand_ins_name_rows" if not stale else f"FAIL stand_ins_name_rows: no row reads {stale}")
failed += bool(stale)
sys.exit(1 if failed else 0)
EOF

# run the trained lane at its two crossings only, and list every figure it printed
echo "checking the trained lane at the crossings"
python3 - <<'EOF' || failures=$((failures + 1))
import os
import sys
import tempfile
sys.path.insert(0, "tools")
import crossed

failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


check("lane_two_crossings", crossed.crossings_of("lane") == ["ss_n40C_1v71", "ff_100C_1v71"], crossed.crossings_of("lane"))
check("blocks_every_crossing", crossed.crossings_of("op") == [c[0] for c in crossed.CROSSINGS], crossed.crossings_of("op"))
printed = {row[0] for row in crossed.rows_of("lane")}
want = {"bit_errors", "short_bit_errors", "sample_offset_ui", "model_height_error_pct"}
check("lane_stretch_not_judged", "short_energy_pj_per_bit" not in printed, sorted(printed))
check("lane_rows_read", want <= printed, sorted(want - printed))

# judge made-up lane runs, one clean and one that stopped, and write the table
runs = {"ss_n40C_1v71": ({"bit_errors": [0.0], "trained_code": [16.0]}, None, 60.0),
        "ff_100C_1v71": ({"bit_errors": [3.0]}, "exit 1: long lane failed", 30.0)}
results = {"lane": {}}
cpu = {"lane": {}}
for corner, run in runs.items():
    cpu["lane"][corner] = run[2]
    results["lane"][corner] = {(p, lo, hi, st): crossed.cell_for(p, lo, hi, st, [run])
                               for p, _, lo, hi, st in crossed.rows_of("lane")}
with tempfile.TemporaryDirectory() as work:
    path = os.path.join(work, "table.md")
    missed = crossed.write_table(path, results, cpu, 40, "abc1234", 60.0, 3, runs)
    text = open(path).read()
bit_row = next(line for line in text.splitlines() if line.startswith("| lane | bit_errors |"))
cells = [cell.strip() for cell in bit_row.strip("|").split("|")][4:]
order = [c[0] for c in crossed.CROSSINGS]
check("lane_met_where_clean", cells[order.index("ss_n40C_1v71")].endswith(", met"), cells)
check("lane_missed_where_stopped", "**missed**" in cells[order.index("ff_100C_1v71")], cells)
check("lane_not_run_elsewhere", cells[order.index("ss_100C_1v71_rlow")] == "not run", cells)
check("lane_misses_counted", missed == 2 * len(crossed.rows_of("lane")) - 1, f"{missed} missed")
figure_row = next((line for line in text.splitlines() if line.startswith("| trained_code |")), "")
check("lane_every_figure_listed", figure_row.replace(" ", "") == "|trained_code|16|notprinted|", figure_row)
check("lane_failure_stated", "The run at ff_100C_1v71 failed (exit 1: long lane failed)" in text)
sys.exit(1 if failed else 0)
EOF

# refuse a bench that no row reads, before any run
echo "checking that a bench judged on no row stops the tool"
python3 - <<'EOF' || failures=$((failures + 1))
import os
import subprocess
import sys
import tempfile
sys.path.insert(0, "tools")
import crossed

failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


def stop_text(benches):
    try:
        crossed.check_judged(benches)
    except SystemExit as stop:
        return str(stop)
    return None


check("every_bench_judged", stop_text(list(crossed.BENCHES)) is None, stop_text(list(crossed.BENCHES)))
text = stop_text(["pi", "orphan"])
check("orphan_refused", text is not None and "bench orphan," in text, f"message {text!r}")

# add a bench to the tool's table and see that the tool stops before it makes the run folder
# Each run only makes its folder, so a tool that failed to stop would start no simulation.
script = ("import os, sys; sys.path.insert(0, 'tools'); import crossed; "
          "crossed.BENCHES['orphan'] = {'deck': 'benches/term.sp'}; "
          "crossed.run_one = lambda bench, corner, seed, folder: (os.makedirs(folder, exist_ok=True), ({}, None, 0.0))[1]; "
          "crossed.main()")
with tempfile.TemporaryDirectory() as work:
    out = os.path.join(work, "run")
    for name, command in (("orphan_stops_tool", [sys.executable, "-B", "-c", script]),
                          ("unknown_bench_refused", [sys.executable, "-B", "tools/crossed.py"])):
        bench = "orphan" if name == "orphan_stops_tool" else "nobench"
        run = subprocess.run(command + ["--benches", bench, "--out", out], capture_output=True, text=True)
        made = os.path.exists(out)
        check(name, run.returncode != 0 and bench in run.stderr and not made,
              f"exit {run.returncode}, stderr {run.stderr.strip()!r}, run folder {'made' if made else 'absent'}")
sys.exit(1 if failed else 0)
EOF

echo "test_crossed.sh: $failures failures"
[ "$failures" -eq 0 ]

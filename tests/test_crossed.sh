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

echo "test_crossed.sh: $failures failures"
[ "$failures" -eq 0 ]

#!/usr/bin/env bash
# Known answers for the CTLE saturation margins
set -uo pipefail
cd "$(dirname "$0")/.."

corner=tt_027C_1v80
deck=benches/op.sp
standin=tests/cases/ctle_standin.sp
margin_tolerance_mv=0.5
level_tolerance_v=0.001
separation_mv=20
source tests/lib.sh

# check the inputs
require_inputs margin_inputs tools/corner_header.sh "$deck" "$standin" spice/bias.sp spice/slicer.sp spice/ctle_stage.sp
if ! grep -q '^\.include spice/ctle.sp' "$deck"; then
  fail margin_inputs "$deck does not include spice/ctle.sp, so the stand-in has no place"
  exit 1
fi

spice_workdir margin_inputs "$corner"

# place the stage's own pair and tail devices in the stand-in
# They sit on the stand-in's ideal nodes, so they read the true vdsat there
# without changing any voltage the bench probes.
pair_line=$(grep -E '^XMINP outn inp srcp ' spice/ctle_stage.sp)
tail_line=$(grep -E '^XMTAILP srcp tgate vss ' spice/ctle_stage.sp)
if [ "$(grep -c . <<< "$pair_line")" -ne 1 ] || [ "$(grep -c . <<< "$tail_line")" -ne 1 ]; then
  fail margin_inputs "no single XMINP and XMTAILP in spice/ctle_stage.sp"
  exit 1
fi
awk -v pair="$pair_line" -v tail="$tail_line" '
  /^\.ends standin_stage/ { print pair; print tail }
  { print }' "$standin" > "$work/standin.sp"

# write the bench copy with one set of stand-in levels
bench_copy() {
  local name=$1 standin_file=$2 levels=$3
  {
    head -1 "$deck"
    cat "$work/header.sp"
    echo ".include $PWD/spice/bias.sp"
    echo ".include $PWD/spice/slicer.sp"
    echo ".param $levels"
    tail -n +2 "$deck" | sed "s|^\.include spice/ctle.sp|.include $standin_file|"
  } > "$work/$name.sp"
}

# write the reference run: the same circuit, read straight from the stage devices
reference_copy() {
  local name=$1
  sed '/^\.control/,$d' "$work/$name.sp" > "$work/$name.reference.sp"
  cat >> "$work/$name.reference.sp" <<'EOF'
.control
set num_threads=1
foreach swing 0 0.2 -0.2
  alter vsigp dc = $swing
  let level = -1 * $swing
  alter vsign dc = $&level
  op
  let pair1 = 1e3 * (v(xctle.mid_n) - v(xctle.xs1.srcp) - @m.xctle.xs1.xminp.msky130_fd_pr__nfet_01v8[vdsat])
  let pair2 = 1e3 * (v(outn) - v(xctle.xs2.srcp) - @m.xctle.xs2.xminp.msky130_fd_pr__nfet_01v8[vdsat])
  let tail1 = 1e3 * (v(xctle.xs1.srcp) - @m.xctle.xs1.xmtailp.msky130_fd_pr__nfet_01v8[vdsat])
  let tail2 = 1e3 * (v(xctle.xs2.srcp) - @m.xctle.xs2.xmtailp.msky130_fd_pr__nfet_01v8[vdsat])
  echo "reference $swing $&pair1 $&pair2 $&tail1 $&tail2"
  destroy all
end
.endc
.end
EOF
}

run() { (cd "$work" && ngspice -b "$1" > "$1.log" 2>&1); }
errors_in() { grep -i -m 1 'error' "$1"; }
figure() { awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2"; }
numeric() { [[ "$1" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; }

# find each worst in the reference rows
# A line holds the figure, its value, where it lies and the runner-up.
worst_of() {
  awk '$1 == "reference" {
    swing = $2 + 0
    for (k = 0; k < 4; k++) {
      value = $(3 + k); stage = k % 2 + 1
      if (k < 2) group = (swing == 0) ? "" : "pair_margin_mv"
      else group = (swing == 0) ? "tail_margin_mv" : "tail_margin_peak_mv"
      if (group == "") continue
      place = sprintf("stage_%d_at_%+.1f_V", stage, swing)
      if (!(group in best) || value < best[group]) {
        if (group in best) second[group] = best[group]
        best[group] = value; where[group] = place
      } else if (!(group in second) || value < second[group]) second[group] = value
    }
  }
  END { for (group in best) printf "%s %s %s %s\n", group, best[group], where[group], second[group] }' "$1"
}

# run one set of levels and compare each figure with the reference
check_case() {
  local name=$1 levels=$2 s1_cm=$3 s2_cm=$4 designed=$5
  echo "running $deck on the stand-in ($name)"
  bench_copy "$name" standin.sp "$levels"
  reference_copy "$name"
  if ! run "$name.sp" || [ -n "$(errors_in "$work/$name.sp.log")" ]; then
    fail "margin_$name" "bench run failed: $(errors_in "$work/$name.sp.log")"
    return
  fi
  echo "running the reference for $name"
  if ! run "$name.reference.sp" || [ -n "$(errors_in "$work/$name.reference.sp.log")" ]; then
    fail "margin_$name" "reference run failed: $(errors_in "$work/$name.reference.sp.log")"
    return
  fi
  if [ "$(grep -c '^reference ' "$work/$name.reference.sp.log")" -ne 3 ]; then
    fail "margin_$name" "reference printed $(grep -c '^reference ' "$work/$name.reference.sp.log") of 3 rows"
    return
  fi
  grep '^reference ' "$work/$name.reference.sp.log" | sed 's/^/  /'

  # confirm that the case puts each worst where intended
  local figure_name want place runner got
  while read -r figure_name want place runner; do
    place=${place//_/ }
    if ! grep -qF "$figure_name=$place" <<< "$designed"; then
      fail "margin_${name}_$figure_name" "worst lies at $place, the case needs it elsewhere ($designed)"
      continue
    fi
    if awk -v a="$want" -v b="$runner" -v s="$separation_mv" 'BEGIN { exit !(b - a < s) }'; then
      fail "margin_${name}_$figure_name" "worst $want and runner-up $runner are closer than $separation_mv mV"
      continue
    fi
    got=$(figure "$figure_name" "$work/$name.sp.log")
    if ! numeric "$got"; then
      fail "margin_${name}_$figure_name" "not printed as a number (got '$got')"
    elif awk -v g="$got" -v w="$want" -v t="$margin_tolerance_mv" 'BEGIN { exit !((g - w) <= t && (w - g) <= t) }'; then
      pass "margin_${name}_$figure_name: $got mV, expected $want from $place"
    else
      fail "margin_${name}_$figure_name" "$got mV, expected $want +- $margin_tolerance_mv from $place"
    fi
  done < <(worst_of "$work/$name.reference.sp.log")

  # check the output common modes against the set levels
  for pair in "cm_out1_v $s1_cm" "cm_out2_v $s2_cm"; do
    set -- $pair
    got=$(figure "$1" "$work/$name.sp.log")
    if numeric "$got" && awk -v g="$got" -v w="$2" -v t="$level_tolerance_v" 'BEGIN { exit !((g - w) <= t && (w - g) <= t) }'; then
      pass "margin_${name}_$1: $got V, expected $2"
    else
      fail "margin_${name}_$1" "got '$got' V, expected $2 +- $level_tolerance_v"
    fi
  done
}

# make stage 1 worst, the pair at the positive peak and the tail at the negative one
check_case stage1_positive \
  "s1_cm=1.30 s1_gain=0.5 s1_source=0.30 s1_follow=0.1 s1_gate=0.70 s2_cm=1.60 s2_gain=0.4 s2_source=0.45 s2_follow=0.05 s2_gate=0.75" \
  1.30 1.60 \
  "pair_margin_mv=stage 1 at +0.2 V tail_margin_mv=stage 1 at +0.0 V tail_margin_peak_mv=stage 1 at -0.2 V"

# make stage 2 worst, the pair at the negative peak and the tail at the positive one
# A negative follow moves the source against the input, which reverses both peaks.
check_case stage2_negative \
  "s1_cm=1.60 s1_gain=0.5 s1_source=0.45 s1_follow=-0.4 s1_gate=0.75 s2_cm=1.25 s2_gain=0.5 s2_source=0.35 s2_follow=-1.0 s2_gate=0.70" \
  1.60 1.25 \
  "pair_margin_mv=stage 2 at -0.2 V tail_margin_mv=stage 2 at +0.0 V tail_margin_peak_mv=stage 2 at +0.2 V"

# remove a probed node, which must void the run
name=missing_tail_gate
echo "running $deck on a stand-in without tgate"
sed 's/tgate/tail_gate/g' "$work/standin.sp" > "$work/standin_missing.sp"
bench_copy "$name" standin_missing.sp \
  "s1_cm=1.30 s1_gain=0.5 s1_source=0.30 s1_follow=0.1 s1_gate=0.70 s2_cm=1.60 s2_gain=0.4 s2_source=0.45 s2_follow=0.05 s2_gate=0.75"
run "$name.sp"
code=$?
if [ "$code" -ne 0 ] || [ -n "$(errors_in "$work/$name.sp.log")" ]; then
  pass "margin_$name: ngspice reported $(errors_in "$work/$name.sp.log")"
else
  fail "margin_$name" "the bench ran without an error and printed $(grep -m 1 '^tail_margin_mv' "$work/$name.sp.log")"
fi

echo "test_op_margins.sh: $failures failures"
[ "$failures" -eq 0 ]

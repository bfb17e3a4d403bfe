#!/usr/bin/env bash
# Known answers for the calibration residual
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh
script=benches/cal_residual.py
maker=tests/cases/cal/make_wave.py
start=20e-9
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# compare a figure with its known value within an absolute tolerance
check() {
    local name=$1 file=$2 key=$3 want=$4 tolerance=$5 got
    got=$(figure "$key" "$file")
    if [ -z "$got" ]; then
        fail "$name" "$key not printed"
    elif awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { exit !((g - w) <= t && (w - g) <= t) }'; then
        pass "$name: $key = $got"
    else
        fail "$name" "$key = $got, expected $want +- $tolerance"
    fi
}

# run the script and expect it to fail with a word in its message
expect_failure() {
    local name=$1 word=$2
    shift 2
    if python3 "$script" "$@" > "$work/$name.out" 2> "$work/$name.err"; then
        fail "$name" "accepted: $(head -1 "$work/$name.out")"
    elif ! grep -qi -- "$word" "$work/$name.err"; then
        fail "$name" "message lacks '$word': $(tail -1 "$work/$name.err")"
    else
        pass "$name: $(tail -1 "$work/$name.err")"
    fi
}

for file in "$script" "$maker"; do
    if [ ! -s "$file" ]; then
        fail cal_inputs "missing $file"
        exit 1
    fi
done

# write the waves
echo "test_cal_residual: writing the known waves"
python3 "$maker" "$work/a.txt" --offset 0.3 --ripple 0.2 --slow 20 --cm 1.25
python3 "$maker" "$work/b.txt" --offset -0.1 --ripple 0.6 --slow 10 --cm 1.35
python3 "$maker" "$work/swapped.txt" --offset 0.3 --ripple 0.2 --slow 20 --cm 1.25 --columns "time sln slp"
python3 "$maker" "$work/short.txt" --offset 0.3 --span 200

# check each instant, the rms and the common mode of one line
# The slow sine spans 127 UI, so a window of anything but whole periods moves every mean by far more
# than the tolerance, and a window a UI off reaches the 100 mV outside the span.
echo "test_cal_residual: one line"
python3 "$script" --line a "$work/a.txt" "$start" > "$work/a.out" || fail cal_one_line "exit $?"
check cal_instant_0 "$work/a.out" cal_a_mean_mv_0 0.3 0.002
check cal_instant_1 "$work/a.out" cal_a_mean_mv_1 0.5 0.002
check cal_instant_2 "$work/a.out" cal_a_mean_mv_2 0.3 0.002
check cal_instant_3 "$work/a.out" cal_a_mean_mv_3 0.1 0.002
check cal_rms "$work/a.out" cal_a_rms_mv 14.146 0.01
check cal_common_mode "$work/a.out" cal_a_cm_v 1.25 0.0001
check cal_worst_mean "$work/a.out" cal_residual_mean_mv 0.5 0.002

# read columns by name, and flip the sign with the inputs
echo "test_cal_residual: column order and sign"
python3 "$script" --line a "$work/swapped.txt" "$start" > "$work/swapped.out" || fail cal_column_order "exit $?"
check cal_column_order "$work/swapped.out" cal_a_mean_mv_1 0.5 0.002
python3 "$script" --pos sln --neg slp --line a "$work/a.txt" "$start" > "$work/sign.out" || fail cal_sign "exit $?"
check cal_sign_instant_1 "$work/sign.out" cal_a_mean_mv_1 -0.5 0.002
check cal_sign_instant_3 "$work/sign.out" cal_a_mean_mv_3 -0.1 0.002
check cal_sign_worst "$work/sign.out" cal_residual_mean_mv 0.5 0.002

# take each worst from its own line, in both orders
# Line b has the larger mean (0.7 mV at the third instant, negative) and line a the larger rms.
echo "test_cal_residual: two lines in both orders"
for order in "a b" "b a"; do
    arguments=()
    for line in $order; do
        arguments+=(--line "$line" "$work/$line.txt" "$start")
    done
    label=${order// /_}
    python3 "$script" "${arguments[@]}" > "$work/$label.out" || fail "cal_order_$label" "exit $?"
    check "cal_order_${label}_line_b" "$work/$label.out" cal_b_mean_mv_3 -0.7 0.002
    check "cal_order_${label}_mean" "$work/$label.out" cal_residual_mean_mv 0.7 0.002
    check "cal_order_${label}_rms" "$work/$label.out" cal_residual_rms_mv 14.146 0.01
    check "cal_order_${label}_cm_low" "$work/$label.out" cal_cm_low_v 1.25 0.0001
    check "cal_order_${label}_cm_high" "$work/$label.out" cal_cm_high_v 1.35 0.0001
done

# refuse missing and garbled inputs
echo "test_cal_residual: bad inputs"
expect_failure cal_missing_file "cannot read" --line a "$work/none.txt" "$start"
: > "$work/empty.txt"
expect_failure cal_empty_file "empty" --line a "$work/empty.txt" "$start"
sed '1s/sln/vx/' "$work/a.txt" > "$work/no_column.txt"
expect_failure cal_missing_column "no column sln" --line a "$work/no_column.txt" "$start"
sed '5000s/.*/2.1e-08 1.3 garbled/' "$work/a.txt" > "$work/garbled.txt"
expect_failure cal_garbled_row "not numeric" --line a "$work/garbled.txt" "$start"
sed '5000s/^\S*/1e-08/' "$work/a.txt" > "$work/backwards.txt"
expect_failure cal_time_backwards "back in time" --line a "$work/backwards.txt" "$start"
sed '5000s/\S*$//' "$work/a.txt" > "$work/short_row.txt"
expect_failure cal_short_row "fields" --line a "$work/short_row.txt" "$start"
expect_failure cal_wave_too_short "window" --line a "$work/short.txt" "$start"
expect_failure cal_start_not_number "not a number" --line a "$work/a.txt" twenty

# refuse to run the bench outside signoff, on a slicer without trim ports or on a stand-in
echo "test_cal_residual: bench refusals"
bench_refuses() {
    local name=$1 word=$2 netlist=$3
    mkdir -p "$work/$name"
    if SIGNOFF_HEADER="$work/header.sp" SIGNOFF_NETLIST="$netlist" SIGNOFF_DIR="$work/$name" SIGNOFF_VDD=1.8 \
            python3 benches/cal.py > "$work/$name.out" 2> "$work/$name.err"; then
        fail "$name" "the bench ran: $(head -1 "$work/$name.out")"
    elif ! grep -qi -- "$word" "$work/$name.err"; then
        fail "$name" "message lacks '$word': $(tail -1 "$work/$name.err")"
    elif ls "$work/$name"/*.txt > /dev/null 2>&1; then
        fail "$name" "a simulation ran before the refusal"
    else
        pass "$name: $(tail -1 "$work/$name.err")"
    fi
}
echo "* header" > "$work/header.sp"
device="XM1 q inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"
{ cat spice/ctle_stage.sp; printf '.subckt slicer inp inn clk q qb vdd vss\n%s\n.ends slicer\n' "$device"; } \
    > "$work/old_slicer.spice"
{ cat spice/ctle_stage.sp; printf '.subckt slicer inp inn clk q qb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vdd vss\n%s\n.ends slicer\n' "$device"; } \
    > "$work/trimmed.spice"
printf '.subckt standin a b\nRstand a b 1k\n.ends standin\n' >> "$work/trimmed.spice"
if env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST python3 benches/cal.py > "$work/unset.out" 2> "$work/unset.err"; then
    fail cal_bench_outside_signoff "the bench ran without SIGNOFF_HEADER"
elif grep -q "is not set" "$work/unset.err"; then
    pass "cal_bench_outside_signoff: $(tail -1 "$work/unset.err")"
else
    fail cal_bench_outside_signoff "message: $(tail -1 "$work/unset.err")"
fi
bench_refuses cal_bench_untrimmed_slicer "the slicer's ports" "$work/old_slicer.spice"
bench_refuses cal_bench_stand_in "not a kit device" "$work/trimmed.spice"

echo "test_cal_residual.sh: $failures failures"
[ "$failures" -eq 0 ]

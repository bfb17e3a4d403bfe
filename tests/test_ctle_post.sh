#!/usr/bin/env bash
# Tests of the CTLE post script and the stage source check
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh
cases=tests/cases/ctle
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run a command and compare its exit status, and a word of its message when it fails
expect_exit() {
    local name=$1 want=$2 word=$3
    shift 3
    "$@" > "$work/$name.out" 2> "$work/$name.err"
    local got=$?
    if [ "$want" -eq 0 ] && [ "$got" -ne 0 ]; then
        fail "$name" "exit $got: $(head -1 "$work/$name.err")"
    elif [ "$want" -ne 0 ] && [ "$got" -eq 0 ]; then
        fail "$name" "accepted: $(head -1 "$work/$name.out")"
    elif [ -n "$word" ] && ! grep -qi -- "$word" "$work/$name.err"; then
        fail "$name" "message lacks '$word': $(head -1 "$work/$name.err")"
    else
        pass "$name"
    fi
}

# make a run folder from a netlist and a log, either of which may be left out
run_folder() {
    local name=$1 cells=$2 log=$3
    mkdir -p "$work/$name"
    [ -n "$cells" ] && cp "$cells" "$work/$name/cells.spice"
    [ -n "$log" ] && cp "$log" "$work/$name/run.log"
    echo "$work/$name"
}

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# compare a printed figure with a value, exactly or within a relative tolerance
check_figure() {
    local name=$1 file=$2 key=$3 want=$4 tolerance=${5:-0}
    local got
    got=$(figure "$key" "$file")
    if [ -z "$got" ]; then
        fail "$name" "$key not printed"
    elif [ "$tolerance" = 0 ] && [ "$got" = "$want" ]; then
        pass "$name: $key = $got"
    elif [ "$tolerance" != 0 ] && awk -v got="$got" -v want="$want" -v tolerance="$tolerance" \
            'BEGIN { error = (got - want) / want; exit !(error <= tolerance && -error <= tolerance) }'; then
        pass "$name: $key = $got, expected $want"
    else
        fail "$name" "$key = $got, expected $want"
    fi
}

# check the inputs
for file in "$cases/schematic_cells.spice" "$cases/extracted_cells.spice" "$cases/run.log"; do
    if [ ! -s "$file" ]; then
        fail ctle_post_inputs "missing $file"
        exit 1
    fi
done

echo "test_ctle_post: stage source"
expect_exit source_schematic 1 "schematic" python3 benches/stage_source.py "$cases/schematic_cells.spice"
sed '/^CW/d' "$cases/schematic_cells.spice" > "$work/schematic_without_estimates.spice"
expect_exit source_schematic_without_estimates 1 "schematic" python3 benches/stage_source.py "$work/schematic_without_estimates.spice"
expect_exit source_extracted 0 "" python3 benches/stage_source.py "$cases/extracted_cells.spice" --net outp --net outn
check_figure source_outp_capacitance "$work/source_extracted.out" ctle_stage_outp_extracted_ff 5.5
check_figure source_outn_capacitance "$work/source_extracted.out" ctle_stage_outn_extracted_ff 3.5
expect_exit source_missing_file 1 "cannot read" python3 benches/stage_source.py "$work/none.spice"
expect_exit source_absent_net 1 "no net mid_p" python3 benches/stage_source.py "$cases/extracted_cells.spice" --net mid_p
printf '* The cells of bench ctle\n* bias\n.subckt bias iref vss\nXM1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bias\n' > "$work/no_stage.spice"
expect_exit source_no_stage 1 "no .subckt ctle_stage" python3 benches/stage_source.py "$work/no_stage.spice"
sed '/^\* ctle_stage, extracted by Magic$/d' "$cases/extracted_cells.spice" > "$work/no_header.spice"
expect_exit source_no_header 1 "source is unknown" python3 benches/stage_source.py "$work/no_header.spice"
sed '/^Cw/,/^+/d' "$cases/extracted_cells.spice" > "$work/no_capacitor.spice"
expect_exit source_labelled_without_capacitors 1 "no parasitic capacitor" python3 benches/stage_source.py "$work/no_capacitor.spice"

echo "test_ctle_post: post script on good runs"
folder=$(run_folder extracted "$cases/extracted_cells.spice" "$cases/run.log")
expect_exit post_extracted 0 "" python3 benches/ctle_post.py "$folder"
out="$work/post_extracted.out"
check_figure post_boost_low_unchanged "$out" boost_low_db -3.15111
check_figure post_boost_high_unchanged "$out" boost_high_db 18.539
check_figure post_outp_extracted "$out" ctle_stage_outp_extracted_ff 5.5
check_figure post_outp_estimate "$out" ctle_stage_outp_estimate_ff 5
check_figure post_stage1_node "$out" s1_cp_hand_extracted_ff 96.5
check_figure post_stage2_node "$out" s2_cp_hand_extracted_ff 114.5
check_figure post_stage1_pole "$out" s1_pole2_hand_extracted_ghz "$(awk 'BEGIN { print 3.38354 * 97 / 96.5 }')" 1e-5
check_figure post_stage2_pole "$out" s2_pole2_hand_extracted_ghz "$(awk 'BEGIN { print 2.85394 * 115 / 114.5 }')" 1e-5
if grep -q '^| Boost at 1 GHz (dB) | 10.22 | 10.23 | 9.176 |$' "$folder/ctle_report.md"; then
    pass "post_report: stage 1 boost row in ctle_report.md"
else
    fail post_report "no stage 1 boost row as expected in $folder/ctle_report.md"
fi
SIGNOFF_DIR="$folder" python3 benches/ctle_post.py > "$work/environment.out" 2>&1
check_figure post_reads_signoff_dir "$work/environment.out" boost_high_db 18.539

echo "test_ctle_post: post script on runs that must fail"
folder=$(run_folder schematic "$cases/schematic_cells.spice" "$cases/run.log")
expect_exit post_schematic 1 "is the schematic, not the extraction" python3 benches/ctle_post.py "$folder"
folder=$(run_folder no_cells "" "$cases/run.log")
expect_exit post_missing_netlist 1 "cannot read the netlist" python3 benches/ctle_post.py "$folder"
folder=$(run_folder no_log "$cases/extracted_cells.spice" "")
expect_exit post_missing_log 1 "cannot read the log" python3 benches/ctle_post.py "$folder"
folder=$(run_folder truncated "$cases/extracted_cells.spice" "")
sed '/^boost_high_bank_db/,$d' "$cases/run.log" > "$folder/run.log"
expect_exit post_truncated_log 1 "boost_high_bank_db is not printed" python3 benches/ctle_post.py "$folder"
folder=$(run_folder not_a_number "$cases/extracted_cells.spice" "")
sed 's/^boost_low_bank_db = .*/boost_low_bank_db = nan/' "$cases/run.log" > "$folder/run.log"
expect_exit post_log_not_a_number 1 "not a number" python3 benches/ctle_post.py "$folder"
folder=$(run_folder doubled "$cases/extracted_cells.spice" "")
cat "$cases/run.log" "$cases/run.log" > "$folder/run.log"
expect_exit post_doubled_log 1 "printed 2 times" python3 benches/ctle_post.py "$folder"
folder=$(run_folder hand_boost_off "$cases/extracted_cells.spice" "")
sed 's/^s2_boost_hand_db = .*/s2_boost_hand_db = 11.5/' "$cases/run.log" > "$folder/run.log"
expect_exit post_hand_boost_disagrees 1 "s2_boost_hand_db" python3 benches/ctle_post.py "$folder"
expect_exit post_no_folder 1 "SIGNOFF_DIR" env -u SIGNOFF_DIR python3 benches/ctle_post.py

echo "test_ctle_post: deck and configurations"
if grep -qE '^echo "boost_(low|high)_db' benches/ctle.sp; then
    fail deck_prints_no_row_figure "benches/ctle.sp prints a row figure itself"
elif [ "$(grep -cE '^echo "boost_(low|high)_bank_db = ' benches/ctle.sp)" -ne 2 ]; then
    fail deck_prints_no_row_figure "benches/ctle.sp does not print both bank figures"
else
    pass "deck_prints_no_row_figure: the deck prints the bank figures, the post the row figures"
fi
if python3 - <<'EOF' 2> "$work/config.err"
import tomllib
for path in ("signoff/rx.toml", "signoff/ctle.toml"):
    with open(path, "rb") as handle:
        benches = [bench for bench in tomllib.load(handle)["bench"] if bench["name"] == "ctle"]
    assert len(benches) == 1, f"{path} has {len(benches)} ctle benches"
    bench = benches[0]
    assert bench.get("deck") == "benches/ctle.sp", f"{path}: deck is {bench.get('deck')}"
    assert bench.get("post") == "python3 benches/ctle_post.py", f"{path}: post is {bench.get('post')}"
EOF
then
    pass "configurations_run_the_post: rx.toml and ctle.toml"
else
    fail configurations_run_the_post "$(tail -1 "$work/config.err")"
fi

echo "test_ctle_post: $failures failures"
[ "$failures" -eq 0 ]

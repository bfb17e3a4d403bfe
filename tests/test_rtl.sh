#!/usr/bin/env bash
# Unit benches of the lane logic and its reset test
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

cases=tests/cases/rtl
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Check the tools and build the tables
for tool in iverilog vvp python3; do
  command -v "$tool" > /dev/null || { fail "rtl_tools" "$tool not found"; exit 1; }
done
echo "test_rtl: generating tables"
if ! python3 tools/gen_tables.py --out "$work/gen" > "$work/gen.log" 2>&1; then
  fail "rtl_gen_tables" "$(tail -1 "$work/gen.log")"
  exit 1
fi
pass "rtl_gen_tables"

# Compile one bench with the logic and run it; its cases print their own lines
run_bench() {
  local bench=$1
  shift
  echo "test_rtl: $bench"
  if ! iverilog -g2012 -I "$cases" -o "$work/$bench.vvp" -s "$bench" -c "$work/gen/rx_logic.f" \
      "$cases/$bench.sv" > "$work/$bench.compile" 2>&1; then
    fail "${bench}_compile" "$(grep -m1 -i error "$work/$bench.compile")"
    return
  fi
  vvp -n "$work/$bench.vvp" "$@" > "$work/$bench.log" 2>&1
  local code=$?
  grep -E '^(PASS|FAIL) ' "$work/$bench.log"
  if [ "$code" -ne 0 ] || ! grep -q "^$bench finished" "$work/$bench.log"; then
    fail "${bench}_run" "exit $code before the end of the bench"
  fi
}

# The generated tables against benches/codes.py and spice/ctle_map.csv, as binary lines
python3 benches/codes.py --table | awk '{ line = ""; for (k = 17; k >= 2; k--) line = line $k; print line $18 $19 }' \
  > "$work/pi.txt"
awk -F, '/^[0-9]/ {
  line = $2
  split("2 4 2 4", widths, " ")
  for (k = 3; k <= 6; k++) { field = ""; value = $k; for (b = 0; b < widths[k - 2]; b++) { field = value % 2 field; value = int(value / 2) } line = line field }
  print line }' spice/ctle_map.csv > "$work/ctle.txt"
if [ "$(wc -l < "$work/pi.txt")" = 64 ] && [ "$(wc -l < "$work/ctle.txt")" = 32 ]; then
  run_bench tables_tb "+pi=$work/pi.txt" "+ctle=$work/ctle.txt"
else
  fail "tables_sources" "expected 64 PI codes and 32 boost rows from the sources"
fi

# The generator must refuse a broken layout or boost table
echo "test_rtl: generator inputs"
sed 's/^edge    15      15     16$/edge    15      14     16/' rtl/word_layout.txt > "$work/layout_bad.txt"
grep -v '^edge     3 ' rtl/word_layout.txt > "$work/layout_short.txt"
sed 's/^17,1,0,9,0,0$/17,1,0,19,0,0/' spice/ctle_map.csv > "$work/ctle_bad.csv"
grep -v '^20,' spice/ctle_map.csv > "$work/ctle_short.csv"
refuse() {
  local name=$1
  shift
  if python3 tools/gen_tables.py --out "$work/refused" "$@" > /dev/null 2>&1; then
    fail "$name" "gen_tables.py accepted it"
  elif [ -e "$work/refused" ]; then
    fail "$name" "gen_tables.py wrote files before refusing"
  else
    pass "$name"
  fi
}
refuse "gen_refuses_edge_not_adjacent" --layout "$work/layout_bad.txt"
refuse "gen_refuses_missing_edge" --layout "$work/layout_short.txt"
refuse "gen_refuses_missing_layout" --layout "$work/none.txt"
refuse "gen_refuses_bank_too_wide" --ctle-map "$work/ctle_bad.csv"
refuse "gen_refuses_missing_boost_row" --ctle-map "$work/ctle_short.csv"

run_bench gearbox_tb

# The generator's order against rxmeasure's
if [ -x build/bin/rxmeasure ] && build/bin/rxmeasure prbs --bits 320 > "$work/prbs.txt" 2> /dev/null; then
  run_bench prbs_gen_tb "+expected=$work/prbs.txt"
else
  fail "prbs_gen_matches_rxmeasure" "build/bin/rxmeasure prbs did not run"
fi

run_bench prbs_chk_tb
run_bench cdr_tb
run_bench train_tb
run_bench cal_tb
run_bench logic_tb

# The reset test, on the logic and on a copy with one output left out of reset
echo "test_rtl: reset test"
if bash benches/reset_test.sh > "$work/reset.log" 2> "$work/reset.err"; then
  unknown=$(sed -n 's/^reset_unknown_outputs = //p' "$work/reset.log")
  checked=$(sed -n 's/^reset_outputs_checked = //p' "$work/reset.log")
  [ "$unknown" = 0 ] && pass "reset_test_all_outputs_defined" \
    || fail "reset_test_all_outputs_defined" "$unknown unknown outputs"
  [ "$checked" = 102 ] && pass "reset_test_checks_every_output_bit" \
    || fail "reset_test_checks_every_output_bit" "$checked bits checked, 102 expected"
else
  fail "reset_test_runs" "$(tail -1 "$work/reset.err")"
fi

copy=$work/unreset
mkdir -p "$copy/rtl" "$copy/benches" "$copy/tools" "$copy/spice"
cp rtl/*.sv rtl/word_layout.txt "$copy/rtl/"
cp benches/reset_test.sh benches/reset_test.sv benches/codes.py "$copy/benches/"
cp tools/gen_tables.py "$copy/tools/"
cp spice/ctle_map.csv "$copy/spice/"
sed -i "s/^      boost     <= '0;/      boost     <= boost;/" "$copy/rtl/rx_logic.sv"
if [ "$(diff rtl/rx_logic.sv "$copy/rtl/rx_logic.sv" | grep -c '^>')" != 1 ]; then
  fail "reset_test_finds_unreset_output" "the boost reset line was not found in rtl/rx_logic.sv"
elif bash "$copy/benches/reset_test.sh" > "$work/unreset.log" 2> "$work/unreset.err"; then
  unknown=$(sed -n 's/^reset_unknown_outputs = //p' "$work/unreset.log")
  [ -n "$unknown" ] && [ "$unknown" -gt 0 ] && pass "reset_test_finds_unreset_output" \
    || fail "reset_test_finds_unreset_output" "reported ${unknown:-nothing} unknown outputs with boost left unreset"
else
  fail "reset_test_finds_unreset_output" "$(tail -1 "$work/unreset.err")"
fi

# A logic that does not compile must make the reset test fail
echo "module broken (" >> "$copy/rtl/rx_logic.sv"
if bash "$copy/benches/reset_test.sh" > /dev/null 2>&1; then
  fail "reset_test_fails_on_broken_logic" "exit 0 on logic that does not compile"
else
  pass "reset_test_fails_on_broken_logic"
fi

[ "$failures" -eq 0 ]

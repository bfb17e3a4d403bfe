#!/usr/bin/env bash
# Known answers for the CTLE boost sweep
set -uo pipefail
cd "$(dirname "$0")/.."

deck=benches/ctle.sp
map=spice/ctle_map.csv
table_file=build/gen/ctle_map.inc
boost_tolerance_db=0.1
source tests/lib.sh

# check the inputs
if [ ! -s "$table_file" ]; then
  fail boost_inputs "missing $table_file (make gen writes it from $map)"
  exit 1
fi
require_inputs boost_inputs "$deck" "$map" "$table_file"
spice_workdir boost_inputs

# check that the bench takes its table from the generated file alone
table_includes=$(grep -c "^\.include $table_file\$" "$deck")
if [ "$table_includes" -ne 1 ]; then
  fail boost_table_source "expected one '.include $table_file' in $deck, found $table_includes"
elif grep -q '^compose tab_' "$deck"; then
  fail boost_table_source "$deck holds a copy of the boost table in compose lines"
else
  pass "boost_table_source: $deck reads $table_file"
fi

# compare the generated table with the map, column by column
map_columns=$(awk -F, '/^[0-9]/ { for (k = 2; k <= 6; k++) column[k] = column[k] " " $k + 0 }
  END { split("long rs1 cs1 rs2 cs2", names, " ")
        for (k = 2; k <= 6; k++) print names[k - 1] column[k] }' "$map")
table_columns=$(awk '$1 == "compose" && $3 == "values" { name = $2; sub("^tab_", "", name); line = name
  for (i = 4; i <= NF; i++) line = line " " $i; print line }' "$table_file")
if [ "$map_columns" = "$table_columns" ]; then
  pass "boost_table_matches_map: $table_file holds the columns of $map"
else
  fail boost_table_matches_map "$table_file differs from $map; run make gen"
fi

# copy the stimulus, the control sources and the sweep, with the table at an absolute path
grep -E '^(VDD|VSIG[PN]|RSIG[PN]|VLONG|VRS[12][0-9]|VCS[12][0-9]) ' "$deck" > "$work/sources.sp"
sed -n '/^\.control/,/boost_order_faults =/p' "$deck" | sed "s|^\.include $table_file\$|.include $PWD/$table_file|" > "$work/sweep.sp"
source_count=$(wc -l < "$work/sources.sp")
if [ "$source_count" -ne 18 ]; then
  fail boost_inputs "expected 18 stimulus and control lines in $deck, found $source_count"
  exit 1
fi
if ! grep -q '^\.control' "$work/sweep.sp" || ! grep -q 'boost_order_faults =' "$work/sweep.sp"; then
  fail boost_inputs "no sweep from .control to boost_order_faults in $deck"
  exit 1
fi

# read the boost table
table() { awk -v name="tab_$1" '$1 == "compose" && $2 == name && $3 == "values" { for (i = 4; i <= NF; i++) printf "%s ", $i }' "$table_file"; }
table_long=$(table long)
table_cs1=$(table cs1)
table_cs2=$(table cs2)
for name in long cs1 cs2; do
  entries=$(table "$name" | wc -w)
  if [ "$entries" -ne 32 ]; then
    fail boost_inputs "tab_$name has $entries entries, expected 32"
    exit 1
  fi
done

# write a lead network on each side
# Each bank capacitor is switched by a conductance that the control bit scales
# (100 S when set, 0 when clear). Ideal switches are not used, because ngspice
# keeps a switch in its first state through alter and ac. With invert=1 the
# conductances follow the complement of each bit, so the boost falls as the
# code rises and the long bit adds RL when it is clear.
network() {
  local invert=$1 unit_first=$2 unit_second=$3
  local scale long_scale="v(long) / 1.8"
  [ "$invert" -eq 1 ] && long_scale="(1 - v(long) / 1.8)"
  echo "Vcm vcm 0 0.9"
  for side in p n; do
    echo "R1$side in$side out$side 1k"
    echo "R2$side out$side vcm 1k"
    echo "RL$side long$side vcm 1k"
    echo "BL$side out$side long$side I = 100 * $long_scale * (v(out$side) - v(long$side))"
    for stage in 1 2; do
      if [ "$stage" -eq 1 ]; then unit=$unit_first; else unit=$unit_second; fi
      [ "$unit" = 0 ] && continue
      for bit in 0 1 2 3; do
        if [ "$invert" -eq 1 ]; then scale="(1 - v(cs${stage}_$bit) / 1.8)"; else scale="v(cs${stage}_$bit) / 1.8"; fi
        echo "C$stage$bit$side in$side c$stage$bit$side $(((1 << bit) * unit))f"
        echo "R$stage$bit$side c$stage$bit$side out$side 1e12"
        echo "B$stage$bit$side c$stage$bit$side out$side I = 100 * $scale * (v(c$stage$bit$side) - v(out$side))"
      done
    done
  done
}

# compute the boost and DC gain of each setting by hand
expected() {
  local invert=$1 unit_first=$2 unit_second=$3
  awk -v invert="$invert" -v cu1="${unit_first}e-15" -v cu2="${unit_second}e-15" \
      -v long_list="$table_long" -v first_list="$table_cs1" -v second_list="$table_cs2" 'BEGIN {
    split(long_list, long_mode); split(first_list, first); split(second_list, second)
    pi = 3.14159265358979; omega = 2 * pi * 1e9; r1 = 1000
    for (b = 1; b <= 32; b++) {
      code1 = invert ? 15 - first[b] : first[b]
      code2 = invert ? 15 - second[b] : second[b]
      c = cu1 * code1 + cu2 * code2
      r2 = (long_mode[b] != invert) ? 500 : 1000
      rp = r1 * r2 / (r1 + r2)
      boost = 10 * log((1 + (omega * r1 * c) ^ 2) / (1 + (omega * rp * c) ^ 2)) / log(10)
      dc = 20 * log(r2 / (r1 + r2)) / log(10)
      printf "%d %.6f %.6f\n", b - 1, boost, dc
    }
  }'
}

# summarize the figures that the sweep must print
# Order faults follow the sweep rule: a setting that does not beat the one
# before it by 0.1 dB counts once.
summary() {
  awk 'NR == 1 { low = $2; high = $2; dc_low = $3; dc_high = $3; last = -1e3 }
       { if ($2 < low) { low = $2; dc_low = $3 }
         if ($2 > high) { high = $2; dc_high = $3 }
         if ($2 < last + 0.1) faults++
         last = $2 }
       END { printf "boost_low_bank_db %.6f\nboost_high_bank_db %.6f\n", low, high
             printf "dc_gain_low_db %.6f\ndc_gain_high_db %.6f\nboost_order_faults %d\n", dc_low, dc_high, faults }' "$1"
}

figure() { awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$2"; }
numeric() { [[ "$1" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; }
close_to() { awk -v got="$1" -v want="$2" -v tolerance="$3" 'BEGIN { exit !((got - want) <= tolerance && (want - got) <= tolerance) }'; }

run_sweep() {
  local name=$1
  {
    echo "Boost sweep on a known network ($name)"
    echo ".param vdd=1.8"
    cat "$work/sources.sp" "$work/$name.net" "$work/sweep.sp"
    echo ".endc"
    echo ".end"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# run one network and compare every figure
check_case() {
  local name=$1 invert=$2 unit_first=$3 unit_second=$4
  echo "running the sweep on the $name network"
  network "$invert" "$unit_first" "$unit_second" > "$work/$name.net"
  expected "$invert" "$unit_first" "$unit_second" > "$work/$name.expected"
  summary "$work/$name.expected" > "$work/$name.summary"
  if ! run_sweep "$name"; then
    fail "boost_$name" "ngspice exited non-zero"
    tail -5 "$work/$name.log"
    return
  fi
  if grep -qi 'error' "$work/$name.log"; then
    fail "boost_$name" "ngspice reported $(grep -i -m 1 'error' "$work/$name.log")"
    return
  fi

  # compare each setting's row
  local row_misses worst_row
  row_misses=$(awk -v tolerance="$boost_tolerance_db" '
    FNR == NR { boost[$1] = $2; dc[$1] = $3; next }
    $1 == "setting" { b = $2; sub(":", "", b); seen[b] = 1
                      error = ($5 - dc[b]) ^ 2 > ($8 - boost[b]) ^ 2 ? $5 - dc[b] : $8 - boost[b]
                      if (error < 0) error = -error
                      if (error > worst) worst = error
                      if (error > tolerance)
                        printf "setting %s: dc gain %s and boost %s dB, expected %.3f and %.3f; ", b, $5, $8, dc[b], boost[b] }
    END { for (b = 0; b < 32; b++) if (!(b in seen)) printf "setting %d not printed; ", b
          printf "\n%.4f\n", worst }' \
    "$work/$name.expected" "$work/$name.log")
  worst_row=$(tail -1 <<< "$row_misses")
  row_misses=$(head -1 <<< "$row_misses")
  if [ -n "$row_misses" ]; then
    fail "boost_${name}_settings" "$row_misses"
  else
    pass "boost_${name}_settings: all 32 settings within $boost_tolerance_db dB (worst $worst_row dB)"
  fi

  # compare the bank figures
  local key want got tolerance
  while read -r key want; do
    got=$(figure "$key" "$work/$name.log")
    if [ "$key" = boost_order_faults ]; then tolerance=0; else tolerance=$boost_tolerance_db; fi
    if ! numeric "$got"; then
      fail "boost_${name}_$key" "not printed as a number (got '$got')"
    elif close_to "$got" "$want" "$tolerance"; then
      pass "boost_${name}_$key: $got, expected $want"
    else
      fail "boost_${name}_$key" "$got, expected $want +- $tolerance"
    fi
  done < "$work/$name.summary"
}

# run banks that rise and fall with the code
# The least and greatest boost then lie at opposite ends of the table.
check_case rising 0 100 50
check_case falling 1 100 50

# check a flat network, 0 dB at every setting
check_case flat 0 0 0

# drop an output node, which must fail
echo "running the sweep with outn missing"
network 0 100 50 | sed 's/outn/output_n/g' > "$work/missing.net"
run_sweep missing
code=$?
if [ "$code" -ne 0 ] || grep -qi 'error' "$work/missing.log"; then
  pass "boost_missing_output: ngspice reported an error"
else
  fail "boost_missing_output" "the sweep ran without an error ($(grep -m 1 'boost_high_bank_db' "$work/missing.log"))"
fi

echo "test_ctle_boost.sh: $failures failures"
[ "$failures" -eq 0 ]

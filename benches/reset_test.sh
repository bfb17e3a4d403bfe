#!/usr/bin/env bash
# Icarus reset test of the lane logic
set -uo pipefail
cd "$(dirname "$0")/.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

stop() {
  echo "reset_test: $1" >&2
  exit 1
}

# Build the logic with its tables
echo "reset_test: generating tables" >&2
python3 tools/gen_tables.py --out "$work/gen" > "$work/gen.log" 2>&1 || stop "table generation failed: $(tail -1 "$work/gen.log")"
echo "reset_test: compiling rx_logic with iverilog -g2012" >&2
iverilog -g2012 -o "$work/reset.vvp" -s reset_bench -c "$work/gen/rx_logic.f" benches/reset_test.sv \
  > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; stop "iverilog failed"; }

# Run with every input low, then high, and merge the unknown bits
combined=""
checked=""
for level in 0 1; do
  echo "reset_test: running with all inputs at $level" >&2
  vvp -n "$work/reset.vvp" "+inputs=$level" > "$work/run$level.log" 2>&1 || { cat "$work/run$level.log" >&2; stop "vvp failed"; }
  mask=$(sed -n 's/^unknown_mask = \([01]*\)$/\1/p' "$work/run$level.log")
  bits=$(sed -n 's/^checked_bits = \([0-9]*\)$/\1/p' "$work/run$level.log")
  [ -n "$mask" ] && [ -n "$bits" ] && [ "${#mask}" -eq "$bits" ] || stop "no result from the run with inputs at $level"
  [ -z "$checked" ] || [ "$checked" -eq "$bits" ] || stop "the two runs checked different outputs"
  checked=$bits
  if [ -z "$combined" ]; then
    combined=$mask
  else
    merged=""
    for ((index = 0; index < bits; index++)); do
      if [ "${combined:index:1}" = 1 ] || [ "${mask:index:1}" = 1 ]; then merged+=1; else merged+=0; fi
    done
    combined=$merged
  fi
  echo "reset_test: $(grep '^unknown_bits' "$work/run$level.log") with inputs at $level" >&2
done

unknown=$(tr -cd 1 <<< "$combined" | wc -c)
echo "reset_unknown_outputs = $unknown"
echo "reset_outputs_checked = $checked"

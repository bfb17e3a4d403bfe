#!/usr/bin/env bash
# Logic bench around the link model
set -uo pipefail
cd "$(dirname "$0")/.."

stop() {
  echo "logic: $1" >&2
  exit 1
}

# Check the inputs and tools
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR; do
  [ -n "${!name:-}" ] || stop "$name must be set (run through signoff)"
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
  [ -s "$file" ] || stop "$file is missing or empty"
done
model=build/bin/rxmodel
[ -x "$model" ] || stop "$model is not built; run make"
for tool in python3 iverilog vvp; do
  command -v "$tool" > /dev/null || stop "$tool not found"
done
mkdir -p "$SIGNOFF_DIR" || stop "cannot make $SIGNOFF_DIR"

# Run one step, passing its log through and keeping its figures in NAME.out
TIMEFORMAT='%U %S'
cpu=0
step() {
  local name=$1 status
  shift
  echo "logic: $name: $*" >&2
  { time "$@" > "$SIGNOFF_DIR/$name.out" 2>&3; } 3>&2 2> "$SIGNOFF_DIR/$name.time"
  status=$?
  cpu=$(awk '{ printf "%.1f", $1 + $2 }' "$SIGNOFF_DIR/$name.time")
  echo "logic: $name: exit $status, $cpu CPU s" >&2
  [ "$status" -eq 0 ] || stop "$name failed with exit $status"
}

# Print the figures of a step, refusing a line that is not one
relay() {
  local name=$1 line
  shift
  while IFS= read -r line; do
    [[ "$line" =~ ^[A-Za-z0-9_.]+\ =\ -?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || stop "$name printed '$line'"
    echo "$line"
  done < "$SIGNOFF_DIR/$name.out"
}

# Require each named figure
require() {
  local name=$1 figure
  shift
  for figure in "$@"; do
    grep -q "^$figure = " "$SIGNOFF_DIR/$name.out" || stop "$name printed no $figure"
  done
}

# Icarus reset test
step reset_test bash benches/reset_test.sh
require reset_test reset_unknown_outputs reset_outputs_checked
relay reset_test
reset_cpu=$cpu

# Characterisation at the corner signoff gives, in this run folder
step characterise python3 benches/characterise.py --out "$SIGNOFF_DIR/char"
[ -s "$SIGNOFF_DIR/char/sample_instants.txt" ] || stop "the characterisation wrote no sample_instants.txt"
char_cpu=$cpu

# Cases around the model
step rxmodel "$model" logic --char "$SIGNOFF_DIR/char" --out "$SIGNOFF_DIR/logic"
require rxmodel failures cases timeout_flagged
relay rxmodel
logic_cpu=$cpu

# Training and tracking on the model at this corner, its figures under model_
step tracking "$model" model --char "$SIGNOFF_DIR/char" --out "$SIGNOFF_DIR/model"
require tracking ber_decades bathtub_ui
relay tracking | sed -e "s/^model_cpu_s = /tracking_cpu_s = /;t" -e "s/^/model_/" || stop "the tracking figures could not be relayed"
tracking_cpu=$cpu
echo "reset_test_cpu_s = $reset_cpu"
echo "characterise_cpu_s = $char_cpu"
awk -v a="$reset_cpu" -v b="$char_cpu" -v c="$logic_cpu" -v d="$tracking_cpu" \
  'BEGIN { printf "bench_cpu_s = %.1f\n", a + b + c + d }'

#!/usr/bin/env bash
# Refusals of the logic bench script
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf '* header\n' > "$work/header.sp"
printf '* cells\n' > "$work/cells.sp"

# pass case LABEL when the script fails and names the cause
expect_refusal() {
  local label=$1 cause=$2
  shift 2
  if env "$@" bash benches/logic.sh > "$work/out" 2> "$work/log"; then
    fail "$label" "the script passed"
  elif ! grep -q "$cause" "$work/log"; then
    fail "$label" "no '$cause' in: $(tail -1 "$work/log")"
  elif [ -s "$work/out" ]; then
    fail "$label" "printed figures: $(head -1 "$work/out")"
  else
    pass "$label"
  fi
}

echo "test_logic_bench: refusals before any step"
expect_refusal logic_sh_no_dir "SIGNOFF_DIR must be set" -u SIGNOFF_DIR \
  SIGNOFF_HEADER="$work/header.sp" SIGNOFF_NETLIST="$work/cells.sp"
expect_refusal logic_sh_no_header "SIGNOFF_HEADER must be set" -u SIGNOFF_HEADER \
  SIGNOFF_NETLIST="$work/cells.sp" SIGNOFF_DIR="$work/run"
expect_refusal logic_sh_empty_netlist "is missing or empty" SIGNOFF_HEADER="$work/header.sp" \
  SIGNOFF_NETLIST="$work/none.sp" SIGNOFF_DIR="$work/run"

# hide iverilog behind a PATH that holds only the other tools
mkdir "$work/bin"
for tool in python3 vvp bash env dirname; do
  ln -s "$(command -v "$tool")" "$work/bin/$tool"
done
expect_refusal logic_sh_no_iverilog "iverilog not found" PATH="$work/bin" \
  SIGNOFF_HEADER="$work/header.sp" SIGNOFF_NETLIST="$work/cells.sp" SIGNOFF_DIR="$work/run"

echo "test_logic_bench: $failures failures"
[ "$failures" -eq 0 ]

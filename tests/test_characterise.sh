#!/usr/bin/env bash
# Known answers for the block characterisation
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

# measurement functions on synthetic data
echo "test_characterise: measurement cases"
python3 tests/cases/char/measure_cases.py || failures=$((failures + 1))

# refuse to run without a corner, before any simulation
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# expect the script to stop with a message that names the cause
refuses() {
  local name=$1 fragment=$2
  shift 2
  if "$@" > "$work/out.txt" 2>&1; then
    fail "$name" "exited 0"
  elif ! grep -q "$fragment" "$work/out.txt"; then
    fail "$name" "no '$fragment' in: $(tail -1 "$work/out.txt")"
  else
    pass "$name"
  fi
}

echo "test_characterise: inputs refused"
refuses script_no_header "SIGNOFF_HEADER is not set" \
  env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST python3 benches/characterise.py --out "$work/none"
printf '* nokit\n.temp 27\n' > "$work/header.spice"
printf '.subckt slicer inp inn clk q qb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vdd vss\n.ends slicer\n' > "$work/cells.spice"
refuses script_no_vdd "sets no .param vdd" \
  env SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" \
  python3 benches/characterise.py --out "$work/novdd"
printf '.param vdd=1.8\n' >> "$work/header.spice"
refuses script_missing_cells "lacks the cells rx_pad" \
  env SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" \
  python3 benches/characterise.py --out "$work/nocells"
refuses script_missing_netlist "missing or empty" \
  env SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/none.spice" \
  python3 benches/characterise.py --out "$work/nonetlist"
refuses script_wrong_kit "no model header for corner nokit" \
  python3 benches/characterise.py --out "$work/nokit" --corner nokit

echo "test_characterise: $failures failures"
[ "$failures" -eq 0 ]

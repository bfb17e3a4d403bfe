#!/usr/bin/env bash
# Flow bench: rx_logic through the stock OpenROAD flow in this run's own folder, then its figures
# from the flow's reports
set -uo pipefail
cd "$(dirname "$0")/.."

stop() {
  echo "flow bench: $1" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || stop "SIGNOFF_DIR must be set (run through signoff)"
mkdir -p "$SIGNOFF_DIR" || stop "cannot make $SIGNOFF_DIR"
run=$SIGNOFF_DIR/flow

# a fresh flow in this run's folder, never an earlier run from build/
/usr/bin/time -f '%U %S' -o "$SIGNOFF_DIR/flow.time" bash tools/flow.sh "$run" >&2 || stop "tools/flow.sh failed"

# the figures, each from the flow's own reports of this run
/usr/bin/time -f '%U %S' -o "$SIGNOFF_DIR/report.time" python3 tools/flow_report.py "$run" > "$SIGNOFF_DIR/figures.out" \
  || stop "the flow's reports could not be read"
while IFS= read -r line; do
  [[ "$line" =~ ^[a-z0-9_]+\ =\ -?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || stop "tools/flow_report.py printed '$line'"
  echo "$line"
done < "$SIGNOFF_DIR/figures.out"

# the bench's own CPU time, for the ledger
awk '{ cpu += $1 + $2 } END { printf "bench_cpu_s = %.1f\n", cpu }' "$SIGNOFF_DIR/flow.time" "$SIGNOFF_DIR/report.time"

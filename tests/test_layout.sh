#!/usr/bin/env bash
# CTLE stage layout script tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "test_layout: writing the stage"
if python3 layout/ctle_stage.py "$work/ctle_stage.gds" > "$work/out.txt" 2>&1; then
    pass layout_writes
else
    fail layout_writes "$(cat "$work/out.txt")"
fi

echo "test_layout: every port labelled in the top cell"
python3 - "$work/ctle_stage.gds" > "$work/labels.txt" 2>&1 <<'PY'
import re, sys
import gdstk
library = gdstk.read_gds(sys.argv[1])
tops = library.top_level()
if len(tops) != 1 or tops[0].name != "ctle_stage":
    sys.exit(f"top cells {[cell.name for cell in tops]}")
ports = open("spice/ctle_stage.sp").read().split(".subckt ctle_stage", 1)[1].splitlines()[0].split()
metal = {68, 69, 70, 71}
labels = {label.text for label in tops[0].labels if label.layer in metal}
missing = [port for port in ports if port not in labels]
print("missing:", " ".join(missing) if missing else "none")
PY
if grep -q '^missing: none$' "$work/labels.txt"; then
    pass layout_port_labels
else
    fail layout_port_labels "$(cat "$work/labels.txt")"
fi

echo "test_layout: an unwritable path fails"
if python3 layout/ctle_stage.py /proc/nowhere/ctle_stage.gds > /dev/null 2>&1; then
    fail layout_bad_path "wrote to /proc/nowhere"
else
    pass layout_bad_path
fi

[ "$failures" -eq 0 ]

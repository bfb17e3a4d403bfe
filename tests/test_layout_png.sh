#!/usr/bin/env bash
# Layout snapshot tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh
python=${PYTHON_EXE:-python3}

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# write a tiny layout with poly and met1
echo "test_layout_png: writing a two-layer test cell"
if ! "$python" - "$work/tiny.gds" <<'EOF'
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
poly = layout.layer(66, 20)
met1 = layout.layer(68, 20)
top.shapes(poly).insert(db.Box(0, 0, 150, 2000))
top.shapes(met1).insert(db.Box(-500, 2200, 1500, 2500))
top.shapes(met1).insert(db.Box(-500, -500, 1500, -200))
layout.write(sys.argv[1])
EOF
then
    fail png_setup "could not write the test GDS with klayout.db"
    exit 1
fi

echo "test_layout_png: drawing the cell"
if out=$("$python" tools/layout_png.py "$work/tiny.gds" "$work/tiny.png" --width 400 2>&1); then
    size=$(stat -c %s "$work/tiny.png" 2>/dev/null || echo 0)
    if [ "$size" -gt 1000 ] && [ "$size" -lt 300000 ]; then
        pass "png_written: $size bytes"
    else
        fail png_written "image is $size bytes"
    fi
    if grep -q 'cell tiny is 2.000 x 3.000 um' <<< "$out"; then
        pass png_cell_size
    else
        fail png_cell_size "no size line in: $out"
    fi
else
    fail png_written "script failed: $out"
fi

echo "test_layout_png: bad inputs"
if "$python" tools/layout_png.py "$work/absent.gds" "$work/absent.png" > /dev/null 2>&1; then
    fail png_missing_file "accepted a missing GDS"
else
    pass png_missing_file
fi
if "$python" tools/layout_png.py "$work/tiny.gds" "$work/wrong.png" --cell nosuchcell > /dev/null 2>&1; then
    fail png_wrong_cell "accepted an unknown cell"
else
    pass png_wrong_cell
fi
echo "not a layout" > "$work/garbled.gds"
if "$python" tools/layout_png.py "$work/garbled.gds" "$work/garbled.png" > /dev/null 2>&1; then
    fail png_garbled_file "accepted a garbled GDS"
else
    pass png_garbled_file
fi

[ "$failures" -eq 0 ]

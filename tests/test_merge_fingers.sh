#!/usr/bin/env bash
# Finger merge tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cases=tests/cases/merge

echo "test_merge_fingers: three fingers in both orientations"
python3 tools/merge_fingers.py "$cases/fingers.spice" "$work/out.spice" > /dev/null 2>&1
merged=$(grep '^X1 ' "$work/out.spice")
if [ "$merged" = "X1 a g b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=8 as=9 pd=14 ps=15" ]; then
    pass merge_known_answer
else
    fail merge_known_answer "got '$merged'"
fi
if grep -q '^X2 \|^X3 ' "$work/out.spice"; then fail merge_drops_fingers "X2 or X3 kept"; else pass merge_drops_fingers; fi

echo "test_merge_fingers: other gates, other widths and other elements"
if grep -q '^X4 a h b vss .* nf=1 ' "$work/out.spice" && grep -q '^X5 a g b vss .* w=3 .* nf=1 ' "$work/out.spice"; then
    pass merge_keeps_apart
else
    fail merge_keeps_apart "$(grep '^X[45] ' "$work/out.spice")"
fi
if grep -q '^C1 a vss 1e-15$' "$work/out.spice" && grep -q '^X6 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85$' "$work/out.spice"; then
    pass merge_passes_others
else
    fail merge_passes_others "capacitor or MIM changed"
fi
if grep -q 'extracted by' "$work/out.spice"; then fail merge_drops_label "Magic's label kept"; else pass merge_drops_label; fi

echo "test_merge_fingers: inputs that must fail"
sed 's/ ad=1 pd=3 as=2 ps=4 w=2 l=0.15$/ pd=3 as=2 ps=4 w=2 l=0.15/' "$cases/fingers.spice" > "$work/no_ad.spice"
sed 's/^X1 \(.*\) l=0.15$/X1 \1 l=0.15 nf=2/' "$cases/fingers.spice" > "$work/nf.spice"
sed 's/ w=2 l=0.15$/ w=wide l=0.15/' "$cases/fingers.spice" > "$work/garbled.spice"
grep -v '^\.subckt\|^\.ends' "$cases/fingers.spice" > "$work/no_subckt.spice"
for name in no_ad nf garbled no_subckt missing; do
    if python3 tools/merge_fingers.py "$work/$name.spice" "$work/$name.out" > /dev/null 2>&1; then
        fail "merge_refuses_$name" "exit 0"
    else
        pass "merge_refuses_$name"
    fi
done

[ "$failures" -eq 0 ]

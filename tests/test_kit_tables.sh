#!/usr/bin/env bash
# Tests of the gm/ID interpolation
set -uo pipefail

here=$(cd "$(dirname "$0")/../tables" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    local name=$1 got=$2 want=$3 tolerance=$4
    if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { exit !(g != "" && (g - w) <= t && (w - g) <= t) }'; then
        echo "PASS $name = $got"
    else
        echo "FAIL $name: got $got, expected $want"
        failures=$((failures + 1))
    fi
}

# write a square-law device: Id = K (Vgs - Vt)^2, gds = Id/10, Cgg = 10 fF
square_law() {
    local sign=$1
    awk -v s="$sign" 'BEGIN {
        print " v-sweep id gm gds cgg vth vdsat"
        k = 1e-3; vt = 0.403
        for (i = 0; i <= 180; i++) {
            v = i * 0.01; ov = v > vt ? v - vt : 0
            id = k * ov * ov; gm = 2 * k * ov
            printf "%e %e %e %e %e %e %e\n", s * v, s * id, gm, id / 10, 10e-15, s * vt, s * ov
        }
    }'
}

row_at() { awk -v step="$1" '$3 == step' "$2"; }

# known answer at gm/ID = 10, where Vov = 0.2 V and Id = 40 uA in 5 um
for sign in 1 -1; do
    echo "square law, sign $sign"
    square_law "$sign" > "$work/device.dat"
    awk -v corner=test -v length_um=0.15 -v width=5 -f "$here/gmid.awk" "$work/device.dat" > "$work/table.txt" \
        || { echo "FAIL gmid_good_input: gmid.awk rejected a good input"; failures=$((failures + 1)); continue; }
    row=$(row_at 10 "$work/table.txt")
    set -- $row
    check "id_w_uA_per_um" "${4:-}" 8.0 0.1
    check "vgs_V" "${5:-}" 0.603 0.002
    check "vov_V" "${6:-}" 0.200 0.002
    check "gm_ro" "${8:-}" 100 2
    check "ft_GHz" "${9:-}" 6.37 0.1
    check "cgg_w_fF_per_um" "${10:-}" 2.0 0.01
done

# reject a missing file, a garbled line and a truncated sweep
expect_failure() {
    local name=$1 file=$2
    if awk -v corner=test -v length_um=0.15 -v width=5 -f "$here/gmid.awk" "$file" > /dev/null 2>&1; then
        echo "FAIL $name: accepted"
        failures=$((failures + 1))
    else
        echo "PASS $name is rejected"
    fi
}
square_law 1 > "$work/good.dat"
expect_failure "missing file" "$work/absent.dat"
sed '50s/.*/1.0e-01 nan 2.0e-04/' "$work/good.dat" > "$work/garbled.dat"
expect_failure "garbled line" "$work/garbled.dat"
head -5 "$work/good.dat" > "$work/short.dat"
expect_failure "truncated sweep" "$work/short.dat"
: > "$work/empty.dat"
expect_failure "empty file" "$work/empty.dat"

echo "test_gmid.sh: $failures failures"
[ "$failures" -eq 0 ]

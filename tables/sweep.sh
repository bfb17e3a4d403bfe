#!/usr/bin/env bash
# Kit tables: gm/ID and FO4 delay at each corner
set -euo pipefail

out=${1:?usage: sweep.sh OUTPUT_DIR}
here=$(cd "$(dirname "$0")" && pwd)
repo=$(dirname "$here")
corners=(tt_027C_1v80 ss_100C_1v71 ff_n40C_1v89)
devices=(nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt)
width=5

fail() { echo "sweep.sh: $*" >&2; exit 1; }

lengths_of() {
    case $1 in
        *_lvt) echo "0p35 0p50 1p00" ;;
        *) echo "0p15 0p35 0p50 1p00" ;;
    esac
}

command -v ngspice > /dev/null || fail "ngspice is not on PATH"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# run both decks at every corner
for corner in "${corners[@]}"; do
    run="$out/run/$corner"
    rm -rf "$run"
    mkdir -p "$run"
    "$repo/tools/corner_header.sh" "$corner" > "$run/corner.sp"

    echo "sweep.sh: $corner gm/ID sweep"
    (cd "$run" && ngspice -b "$here/gmid.sp" > gmid.log 2>&1) \
        || fail "ngspice failed on gmid.sp at $corner (see $run/gmid.log)"
    if grep -qiE "^ *error|no such vector|not available" "$run/gmid.log"; then
        fail "gmid.sp reported an error at $corner (see $run/gmid.log)"
    fi

    echo "sweep.sh: $corner FO4 delay"
    (cd "$run" && ngspice -b "$here/fo4.sp" > fo4.log 2>&1) \
        || fail "ngspice failed on fo4.sp at $corner (see $run/fo4.log)"
done

# gather one gm/ID table per device
for device in "${devices[@]}"; do
    table="$out/gmid_$device.txt"
    {
        echo "# sky130_fd_pr__$device, W = $width um, nf = 1, |Vds| = 0.6 V, Vsb = 0"
        echo "# corner L_um gm_id_per_V id_w_uA_per_um vgs_V vov_V vdsat_V gm_ro ft_GHz cgg_w_fF_per_um"
    } > "$table"
    for corner in "${corners[@]}"; do
        for len in $(lengths_of "$device"); do
            data="$out/run/$corner/${device}_$len.dat"
            [ -s "$data" ] || fail "missing sweep output $data"
            awk -v corner="$corner" -v length_um="${len/p/.}" -v width="$width" \
                -f "$here/gmid.awk" "$data" >> "$table"
        done
    done
    echo "sweep.sh: wrote $table"
done

# gather the FO4 delays
fo4="$out/fo4.txt"
{
    echo "# FO4 delay of the third stage of a x1, x4, x16, x64, x256 inverter chain, nfet 0.42 um, pfet 0.84 um"
    echo "# corner devices L_um tphl_ps tplh_ps mean_ps"
} > "$fo4"
for corner in "${corners[@]}"; do
    log="$out/run/$corner/fo4.log"
    for flavour in std lvt; do
        fall=$(awk -v name="${flavour}_tphl" '$1 == name && $2 == "=" { print $3; exit }' "$log")
        rise=$(awk -v name="${flavour}_tplh" '$1 == name && $2 == "=" { print $3; exit }' "$log")
        [[ $fall =~ ^[0-9.]+e[-+][0-9]+$ && $rise =~ ^[0-9.]+e[-+][0-9]+$ ]] \
            || fail "FO4 measure ${flavour} missing or failed at $corner (see $log)"
        case $flavour in
            std) devices_name="nfet_01v8/pfet_01v8"; len=0.15 ;;
            lvt) devices_name="nfet_01v8_lvt/pfet_01v8_lvt"; len=0.35 ;;
        esac
        awk -v c="$corner" -v d="$devices_name" -v l="$len" -v f="$fall" -v r="$rise" \
            'BEGIN { printf "%-14s %-28s %5.2f %7.1f %7.1f %7.1f\n", c, d, l, f * 1e12, r * 1e12, (f + r) * 0.5e12 }' >> "$fo4"
    done
done
echo "sweep.sh: wrote $fo4"

# write the summary for sizing comments
bash "$here/summary.sh" "$out" > "$repo/doc/kit_tables.md"
echo "sweep.sh: wrote doc/kit_tables.md"

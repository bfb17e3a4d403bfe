#!/usr/bin/env bash
# Phase interpolator sweep over 64 codes
set -euo pipefail

root=$(pwd)
rxmeasure="$root/build/bin/rxmeasure"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
corner=${SIGNOFF_CORNER:-unknown}

# check the inputs before spending CPU time
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -s "$file" ] || { echo "pi.sh: $file is missing or empty" >&2; exit 1; }
done
for cell in bias clk_in pi clkbuf slicer divider ctle_stage; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" \
        || { echo "pi.sh: cell $cell is not in $SIGNOFF_NETLIST" >&2; exit 1; }
done
[ -x "$rxmeasure" ] || { echo "pi.sh: $rxmeasure is not built" >&2; exit 1; }

cd "$SIGNOFF_DIR"
deck=pi_sweep.sp
log=pi_sweep.log
table=pi_phases.txt
buffer_table=clkbuf_phases.txt

# Timing in ps. Code 0 holds for the first 6 ns while the bias and clk_in settle.
# Code c then holds from settle + c*step, and its window opens on the first i0 edge
# at least 810 ps after the change and closes 170 ps before the next one.
codes=64
step=2000
settle=5700
lead=810
tstop=$((settle + codes * step))

# count the cells on Q and find the two signs of code c
q_cells() {
    local q=$(($1 >> 4)) k=$(($1 & 15))
    if [ $((q % 2)) -eq 0 ]; then echo "$k"; else echo $((16 - k)); fi
}
sign_i() { local q=$(($1 >> 4)); [ "$q" -eq 1 ] || [ "$q" -eq 2 ] && echo 1 || echo 0; }
sign_q() { local q=$(($1 >> 4)); [ "$q" -ge 2 ] && echo 1 || echo 0; }

# give the level of one control pin at code c
level() {
    local pin=$1 c=$2
    case "$pin" in
        si) sign_i "$c" ;;
        sq) sign_q "$c" ;;
        t_*) [ "${pin#t_}" -lt "$(q_cells "$c")" ] && echo 1 || echo 0 ;;
    esac
}

# step one control pin through the codes
control_source() {
    local pin=$1 c now before points
    before=$(level "$pin" 0)
    points="0 {vdd*$before}"
    for ((c = 1; c < codes; c++)); do
        now=$(level "$pin" "$c")
        if [ "$now" != "$before" ]; then
            local t=$((settle + c * step))
            points+=" ${t}p {vdd*$before} $((t + 50))p {vdd*$now}"
            before=$now
        fi
    done
    echo "V$pin $pin vss pwl($points)"
}

echo "pi.sh: writing the $codes-code deck for $corner" >&2
thermometer=$(for j in $(seq 0 15); do printf 't_%d ' "$j"; done)
{
    echo "Phase interpolator sweep, $corner"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo
    echo "* supplies, each block on its own branch"
    echo "Vdd vdd 0 {vdd}"
    echo "Vss vss 0 0"
    echo "Vclkin vdd vdd_clkin 0"
    echo "Vpidata vdd vdd_pid 0"
    echo "Vpiedge vdd vdd_pie 0"
    echo
    echo "* reference current and bias"
    echo "Iref vdd iref 50u"
    echo "Xbias iref vcm ib_ctle ib_ctle2 ib_pid ib_pie ib_clkin ib_cbd ib_cbe vdd vss bias"
    echo
    echo "* bench phases, 1 GHz through 50 ohm"
    echo "* All four start low, so the operating point leaves both interpolator outputs at"
    echo "* their common mode and the clock buffers' coupling capacitors start near balance."
    echo "Vi0 s0 vss pulse(0 {vdd} 500p 20p 20p 480p 1n)"
    echo "Vi90 s90 vss pulse(0 {vdd} 750p 20p 20p 480p 1n)"
    echo "Vi180 s180 vss pulse(0 {vdd} 1000p 20p 20p 480p 1n)"
    echo "Vi270 s270 vss pulse(0 {vdd} 1250p 20p 20p 480p 1n)"
    echo "Ri0 s0 i0 50"
    echo "Ri90 s90 i90 50"
    echo "Ri180 s180 i180 50"
    echo "Ri270 s270 i270 50"
    echo "Xclkin i0 i90 i180 i270 ip in qp qn ib_clkin vdd_clkin vss clk_in"
    echo
    echo "* code controls"
    for pin in $thermometer si sq; do control_source "$pin"; done
    echo
    echo "* data and edge interpolators"
    echo "Xpidata ip in qp qn $thermometer si sq pdp pdn ib_pid vdd_pid vss pi"
    echo "Xpiedge qp qn in ip $thermometer si sq pep pen ib_pie vdd_pie vss pi"
    echo
    echo "* clock buffers, each loaded by two slicers and a divider"
    echo "Xcbdata pdp pdn dck dckb vdd vss clkbuf"
    echo "Xcbedge pep pen eck eckb vdd vss clkbuf"
    echo "Xdivdata dck dckb dck2 dck4 dck8 dck1 dck1b vdd vss divider"
    echo "Xdivedge eck eckb eck2 eck4 eck8 eck1 eck1b vdd vss divider"
    echo "Xsd0 sp sn dck qd0 qbd0 vdd vss slicer"
    echo "Xsd1 sp sn dckb qd1 qbd1 vdd vss slicer"
    echo "Xse0 sp sn eck qe0 qbe0 vdd vss slicer"
    echo "Xse1 sp sn eckb qe1 qbe1 vdd vss slicer"
    echo
    echo "* slicer inputs from a CTLE stage, 50 mV held across its input"
    echo "Vstimp stimp vcm 25m"
    echo "Vstimn stimn vcm -25m"
    echo "Rstimp stimp ctlep 50"
    echo "Rstimn stimn ctlen 50"
    echo "Xctle ctlep ctlen sp sn vdd 0 0 0 0 0 0 ib_ctle vdd vss ctle_stage"
    echo
    echo "* wire estimate"
    for node in qd0 qbd0 qd1 qbd1 qe0 qbe0 qe1 qbe1; do echo "Cw$node $node vss 3f"; done
    echo
    echo "* crossing of each clock after the i0 edge, per code"
    echo "* The rows take the interpolator outputs. The clock buffer outputs are listed"
    echo "* apart, because the buffer's delay follows the interpolator swing."
    for ((c = 0; c < codes; c++)); do
        from=$((settle + c * step + lead))
        to=$((from + 1020))
        for pair in "dt:pdp:pdn" "et:pep:pen"; do
            IFS=: read -r name plus minus <<< "$pair"
            echo ".meas tran $name$c when v($plus)=v($minus) rise=1 from=${from}p to=${to}p"
        done
        echo ".meas tran bdt$c when v(dck)='vdd/2' rise=1 from=${from}p to=${to}p"
        echo ".meas tran bet$c when v(eck)='vdd/2' rise=1 from=${from}p to=${to}p"
        for name in dt et bdt bet; do
            echo ".meas tran ${name/t/p}$c param='($name$c-${from}p)*1e12-1000*floor(($name$c-${from}p)*1e9)'"
        done
    done
    echo
    echo "* supply currents over the sweep, swing at full and half steering"
    echo ".meas tran data_supply avg i(Vpidata) from=${settle}p to=${tstop}p"
    echo ".meas tran edge_supply avg i(Vpiedge) from=${settle}p to=${tstop}p"
    echo ".meas tran clkin_supply avg i(Vclkin) from=${settle}p to=${tstop}p"
    echo ".meas tran swing_full pp v(pdp) from=$((settle + lead))p to=$((settle + lead + 1000))p"
    echo ".meas tran swing_half pp v(pdp) from=$((settle + 8 * step + lead))p to=$((settle + 8 * step + lead + 1000))p"
    echo ".meas tran out_cm avg v(pdp) from=$((settle + lead))p to=$((settle + lead + 1000))p"
    echo ".meas tran clkin_swing pp v(ip) from=$((settle + lead))p to=$((settle + lead + 1000))p"
    echo ".meas tran clkin_cm avg v(ip) from=$((settle + lead))p to=$((settle + lead + 1000))p"
    echo
    echo ".option method=trap"
    echo ".tran 5p ${tstop}p"
    echo ".end"
} > "$deck"

echo "pi.sh: simulating $((tstop / 1000)) ns" >&2
if ! ngspice -b "$deck" > "$log" 2> pi_sweep.err; then
    tail -20 pi_sweep.err >&2
    echo "pi.sh: ngspice failed at $corner" >&2
    exit 1
fi

# read one measure, empty if it failed
value() { awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$log"; }

echo "pi.sh: collecting the phase tables" >&2
: > "$table"
: > "$buffer_table"
for ((c = 0; c < codes; c++)); do
    row=()
    for name in dp ep bdp bep; do
        figure=$(value "$name$c")
        if ! [[ "$figure" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
            echo "pi.sh: measure $name$c found no crossing" >&2
            exit 1
        fi
        row+=("$figure")
    done
    echo "$c ${row[0]} ${row[1]}" >> "$table"
    echo "$c ${row[2]} ${row[3]}" >> "$buffer_table"
done
paste "$table" "$buffer_table" >&2

# print the figures of the sweep
for name in data_supply edge_supply clkin_supply swing_full swing_half out_cm clkin_swing clkin_cm; do
    figure=$(value "$name")
    [[ "$figure" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] \
        || { echo "pi.sh: measure $name failed" >&2; exit 1; }
    declare "m_$name=$figure"
done
awk -v d="$m_data_supply" -v e="$m_edge_supply" -v c="$m_clkin_supply" \
    -v f="$m_swing_full" -v h="$m_swing_half" -v m="$m_out_cm" -v s="$m_clkin_swing" \
    -v k="$m_clkin_cm" 'BEGIN {
    printf "pi_data_ma = %.3f\n", d * 1e3
    printf "pi_edge_ma = %.3f\n", e * 1e3
    printf "clk_in_ma = %.3f\n", c * 1e3
    printf "swing_full_mv = %.1f\n", f * 1e3
    printf "swing_half_mv = %.1f\n", h * 1e3
    printf "output_cm_v = %.3f\n", m
    printf "clk_in_swing_mv = %.1f\n", s * 1e3
    printf "clk_in_cm_v = %.3f\n", k
}'

echo "pi.sh: rxmeasure pi --phases $table" >&2
"$rxmeasure" pi --phases "$table"

# report the buffer outputs under their own names
echo "pi.sh: rxmeasure pi --phases $buffer_table" >&2
buffer_figures=$("$rxmeasure" pi --phases "$buffer_table")
sed 's/^/clkbuf_/' <<< "$buffer_figures"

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
for cell in bias clk_in pi clkbuf; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" \
        || { echo "pi.sh: cell $cell is not in $SIGNOFF_NETLIST" >&2; exit 1; }
done
[ -x "$rxmeasure" ] || { echo "pi.sh: $rxmeasure is not built" >&2; exit 1; }

cd "$SIGNOFF_DIR"
deck=pi_sweep.sp
log=pi_sweep.log
table=pi_phases.txt
buffer_table=clkbuf_phases.txt

# Timing in ps. Code 0 holds through the start-up of the bias and clk_in, and each code
# then holds for one step. Its window is one period long and opens lead ps after the
# change. Phases are taken from the i0 edge at 510 ps modulo 1 ns, so a window need not
# start on an i0 edge.
codes=64
step=1550
settle=5000
lead=500
reference=510

# Hold the first code of each quadrant longer, because flipping a sign select moves the
# interpolator output by up to 5 ps for about 600 ps.
quadrant_extra=500

# find when each code starts and when its window opens
begin=()
window=()
t=$settle
for ((c = 0; c <= codes; c++)); do
    extra=$((c % 16 == 0 ? quadrant_extra : 0))
    begin[c]=$t
    window[c]=$((t + extra + lead))
    t=$((t + step + extra))
done

# run on past the last code, because its buffer edges lag by up to 600 ps
tstop=$((begin[codes] + 1100))

# read every code's control levels from the lane's own decode
mapfile -t decode < <(python3 "$root/benches/codes.py" --table)
[ "${#decode[@]}" -eq 64 ] || { echo "pi.sh: benches/codes.py gave ${#decode[@]} codes, not 64" >&2; exit 1; }

# give the level of one control pin at code c
level() {
    local pin=$1 c=$2 fields
    read -r -a fields <<< "${decode[c]}"
    case "$pin" in
        t_*) echo "${fields[$((1 + ${pin#t_}))]}" ;;
        si) echo "${fields[17]}" ;;
        sq) echo "${fields[18]}" ;;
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
            local t=${begin[c]}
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
    echo "Xbias iref vcm ib_ctle ib_ctle2 ib_pid ib_pie ib_clkin vdd vss bias"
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
    echo "* clock buffers, each its own supply branch"
    echo "Vcbdata vdd vdd_cbd 0"
    echo "Vcbedge vdd vdd_cbe 0"
    echo "Xcbdata pdp pdn dck dckb vdd_cbd vss clkbuf"
    echo "Xcbedge pep pen eck eckb vdd_cbe vss clkbuf"
    echo
    echo "* lumped load of two slicer clk inputs and one divider input on each phase"
    echo "* The real cells draw 31 to 32 fF of charge per volt on a rising edge at all three"
    echo "* corners, and the buffer delay with this load is within 2 ps of theirs."
    for node in dck dckb eck eckb; do echo "Cl$node $node vss 32f"; done
    echo
    echo "* supply currents over the sweep"
    echo ".meas tran supply_data_a avg i(Vpidata) from=${settle}p to=${tstop}p"
    echo ".meas tran supply_edge_a avg i(Vpiedge) from=${settle}p to=${tstop}p"
    echo ".meas tran clkin_supply avg i(Vclkin) from=${settle}p to=${tstop}p"
    echo ".meas tran cbdata_supply avg i(Vcbdata) from=${settle}p to=${tstop}p"
    echo ".meas tran cbedge_supply avg i(Vcbedge) from=${settle}p to=${tstop}p"
    echo
    echo "* interpolator swing at half steering (code 8) and common mode at full steering (code 0)"
    full=${window[0]}
    half=${window[8]}
    echo ".meas tran swing_data_v pp v(pdp) from=${half}p to=$((half + 1000))p"
    echo ".meas tran swing_edge_v pp v(pep) from=${half}p to=$((half + 1000))p"
    echo ".meas tran cm_data_v avg v(pdp) from=${full}p to=$((full + 1000))p"
    echo ".meas tran cm_edge_v avg v(pep) from=${full}p to=$((full + 1000))p"
    echo ".meas tran swing_full pp v(pdp) from=${full}p to=$((full + 1000))p"
    echo
    echo "* clk_in output at full steering"
    echo ".meas tran clkin_swing pp v(ip) from=${full}p to=$((full + 1000))p"
    echo ".meas tran clkin_cm avg v(ip) from=${full}p to=$((full + 1000))p"
    echo
    echo ".option method=trap"
    echo ".tran 5p ${tstop}p"
    echo
    echo "* crossings of each clock per code"
    echo "* A buffer edge lags its interpolator crossing by the buffer delay, so the first two"
    echo "* edges after the window opens are kept and the one after that crossing is used."
    for ((c = 0; c < codes; c++)); do
        from=${window[c]}
        to=$((from + 1010))
        echo ".meas tran dt$c when v(pdp)=v(pdn) rise=1 from=${from}p to=${to}p"
        echo ".meas tran et$c when v(pep)=v(pen) rise=1 from=${from}p to=${to}p"
        for edge in 1 2; do
            echo ".meas tran bdt${c}_$edge when v(dck)='vdd/2' rise=$edge from=${from}p to=$((from + 2100))p"
            echo ".meas tran bet${c}_$edge when v(eck)='vdd/2' rise=$edge from=${from}p to=$((from + 2100))p"
        done
    done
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

# read one crossing time, and stop the bench if it is missing
crossing() {
    local figure
    figure=$(value "$1")
    [[ "$figure" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] \
        || { echo "pi.sh: measure $1 found no crossing" >&2; return 1; }
    echo "$figure"
}

# phase and edge-pick helpers
source "$root/benches/pi_phase.sh"

echo "pi.sh: collecting the phase tables" >&2
: > "$table"
: > "$buffer_table"
for ((c = 0; c < codes; c++)); do
    data=$(crossing "dt$c")
    edge=$(crossing "et$c")
    first=$(crossing "bdt${c}_1")
    second=$(crossing "bdt${c}_2")
    data_buffer=$(after "$data" "$first" "$second") \
        || { echo "pi.sh: no data buffer edge follows code $c's crossing" >&2; exit 1; }
    first=$(crossing "bet${c}_1")
    second=$(crossing "bet${c}_2")
    edge_buffer=$(after "$edge" "$first" "$second") \
        || { echo "pi.sh: no edge buffer edge follows code $c's crossing" >&2; exit 1; }
    echo "$c $(phase "$data" "$reference") $(phase "$edge" "$reference")" >> "$table"
    echo "$c $(phase "$data_buffer" "$reference") $(phase "$edge_buffer" "$reference")" >> "$buffer_table"
done
paste "$table" "$buffer_table" >&2

# print the figures of the sweep
for name in clkin_supply cbdata_supply cbedge_supply swing_full clkin_swing clkin_cm; do
    figure=$(value "$name")
    [[ "$figure" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] \
        || { echo "pi.sh: measure $name failed" >&2; exit 1; }
    declare "m_$name=$figure"
done
awk -v c="$m_clkin_supply" -v bd="$m_cbdata_supply" -v be="$m_cbedge_supply" \
    -v f="$m_swing_full" -v s="$m_clkin_swing" -v k="$m_clkin_cm" 'BEGIN {
    printf "clk_in_ma = %.3f\n", c * 1e3
    printf "clkbuf_data_ma = %.3f\n", bd * 1e3
    printf "clkbuf_edge_ma = %.3f\n", be * 1e3
    printf "swing_full_mv = %.1f\n", f * 1e3
    printf "clk_in_swing_mv = %.1f\n", s * 1e3
    printf "clk_in_cm_v = %.3f\n", k
}'

echo "pi.sh: interpolator swing, common mode and supply" >&2
python3 "$root/benches/pi_figures.py" "$log" \
    || { echo "pi.sh: benches/pi_figures.py refused the measures in $log" >&2; exit 1; }

# report both tables under the names of their outputs
echo "pi.sh: rxmeasure pi --phases $table" >&2
interpolator_figures=$("$rxmeasure" pi --phases "$table")
sed 's/^/pi_/' <<< "$interpolator_figures"
echo "pi.sh: rxmeasure pi --phases $buffer_table" >&2
buffer_figures=$("$rxmeasure" pi --phases "$buffer_table")
sed 's/^/clkbuf_/' <<< "$buffer_figures"

# report the CPU time of the bench's own processes (times must run in this shell, not a pipe)
times > pi_times.txt
awk 'NR == 2 {
    total = 0
    for (field = 1; field <= 2; field++) {
        split($field, part, "m")
        total += part[1] * 60 + part[2]
    }
    printf "bench_cpu_s = %.1f\n", total
}' pi_times.txt

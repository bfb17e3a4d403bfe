#!/usr/bin/env bash
# The flow's SDC from the clock timing table (tools/flow_sdc.py), and the table's measures on
# made-up waveforms (tools/clock_timing.py)
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "test_flow_sdc: the SDC from the committed table"
if python3 tools/flow_sdc.py --out "$work/rx_logic.sdc" > /dev/null 2> "$work/err"; then
    # least and greatest over the corners, as the table gives them
    want=$(python3 - <<'PY'
import csv
rows = [r for r in csv.DictReader(l for l in open("flow/clock_timing.csv") if not l.startswith("#"))]
def span(name):
    chosen = [r for r in rows if r["figure"] == name]
    return min(float(r["least_ns"]) for r in chosen), max(float(r["greatest_ns"]) for r in chosen)
q = span("q_delay")
r = span("ck4_rise_latency")
print(f"{q[0]:.4f} {q[1]:.4f} {r[0]:.4f} {r[1]:.4f}")
PY
)
    read -r qmin qmax rmin rmax <<< "$want"
    if grep -qx "set_input_delay -clock ck4 -min $qmin \$demux_inputs" "$work/rx_logic.sdc" \
        && grep -qx "set_input_delay -clock ck4 -max $qmax \$demux_inputs" "$work/rx_logic.sdc" \
        && grep -qx "set_clock_latency -source -rise -early $rmin \[get_clocks ck4\]" "$work/rx_logic.sdc" \
        && grep -qx "set_clock_latency -source -rise -late $rmax \[get_clocks ck4\]" "$work/rx_logic.sdc" \
        && grep -qx "create_generated_clock -name ck8 -source \[get_ports ck4\] -edges {2 4 6} \[get_ports ck8\]" "$work/rx_logic.sdc" \
        && grep -qx "set_timing_derate -early 0.95" "$work/rx_logic.sdc" && grep -qx "set_timing_derate -late 1.05" "$work/rx_logic.sdc"; then
        pass flow_sdc_from_table
    else
        fail flow_sdc_from_table "the SDC does not carry the table's spans ($want)"
    fi
else
    fail flow_sdc_from_table "$(cat "$work/err")"
fi

# The PI's step and INL as setup uncertainty on both clocks: 1/64 + 15/360 ns
want=$(python3 -c 'print(f"{1 / 64 + 15 / 360:.4f}")')
if [ "$want" = 0.0573 ] && grep -qx "set_clock_uncertainty -setup $want \[get_clocks {ck4 ck8}\]" "$work/rx_logic.sdc" \
    && [ "$(grep -c '^set_clock_uncertainty' "$work/rx_logic.sdc")" = 1 ]; then
    pass flow_sdc_pi_uncertainty
else
    fail flow_sdc_pi_uncertainty "no one line 'set_clock_uncertainty -setup $want' on ck4 and ck8: $(grep uncertainty "$work/rx_logic.sdc")"
fi

# The loop's lines are timed from the falling edge, rst_n only reaches the synchronisers, and the
# pair's hold is taken a ck8 period earlier
if [ -s "$work/rx_logic.sdc" ] \
    && grep -q '^set falling_outputs \[get_ports {pi_therm\[\*\] pi_si pi_sq pi_code\[\*\]}\]$' "$work/rx_logic.sdc" \
    && grep -qx 'set_output_delay -clock ck8 -clock_fall -max 2.0 $falling_outputs' "$work/rx_logic.sdc" \
    && grep -qx 'set_false_path -from \[get_ports rst_n\]' "$work/rx_logic.sdc" \
    && grep -qx 'set_multicycle_path -hold 1 -from \[get_clocks ck4\] -to \[get_clocks ck8\]' "$work/rx_logic.sdc"; then
    pass flow_sdc_exceptions
else
    fail flow_sdc_exceptions "the falling-edge outputs, the reset's false path or the pair's hold are missing"
fi

# OpenSTA reads it with no error and finds every port constrained, on a stand-in with the logic's ports
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
if command -v sta > /dev/null && [ -s "$lib" ] && python3 tests/flow_stand_in.py "$work/stand_in.v"; then
    cat > "$work/read.tcl" <<EOF
read_liberty $lib
read_verilog $work/stand_in.v
link_design rx_logic
read_sdc $work/rx_logic.sdc
check_setup -verbose
report_clock_properties
EOF
    sta -no_splash -exit "$work/read.tcl" > "$work/sta.log" 2>&1
    if grep -qi "error" "$work/sta.log" || grep -v STA-1062 "$work/sta.log" | grep -qi "warning"; then
        fail flow_sdc_reads "$(grep -i 'error\|warning' "$work/sta.log" | head -3)"
    elif grep -q "^ck8 .*8.00 .*2.00 .*6.00 (generated)" "$work/sta.log"; then
        pass flow_sdc_reads
    else
        fail flow_sdc_reads "ck8 is not 8 ns with edges at 2 and 6 ns: $(cat "$work/sta.log")"
    fi
else
    fail flow_sdc_reads "no sta, no $lib, or no stand-in netlist"
fi

echo "test_flow_sdc: tables that must be refused"
refused() {
    local name=$1 fragment=$2
    if python3 tools/flow_sdc.py --table "$work/table.csv" --out "$work/x.sdc" > /dev/null 2> "$work/err"; then
        fail "$name" "wrote an SDC"
    elif ! grep -qF -- "$fragment" "$work/err"; then
        fail "$name" "failed without '$fragment': $(cat "$work/err")"
    else
        pass "$name"
    fi
}
sed 's/^# sources_sha256 .*/# sources_sha256 0000/' flow/clock_timing.csv > "$work/table.csv"
refused flow_sdc_stale "is stale"
grep -v '^ss_n40C_1v71,' flow/clock_timing.csv > "$work/table.csv"
refused flow_sdc_missing_corner "no rows at ss_n40C_1v71"
grep -v '^ff_n40C_1v89,q_delay,' flow/clock_timing.csv > "$work/table.csv"
refused flow_sdc_missing_figure "no q_delay at ff_n40C_1v89"
sed 's/^tt_027C_1v80,q_delay,0\.[0-9]*,/tt_027C_1v80,q_delay,fast,/' flow/clock_timing.csv > "$work/table.csv"
refused flow_sdc_garbled_row "is not numbers"

echo "test_flow_sdc: measures on made-up waveforms"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "tools")
import clock_timing as ct

VDD, STEP, EDGE = 1.8, 5e-12, 40e-12
N = int(40e-9 / STEP)
time = [k * STEP for k in range(N)]


def square(edges, start_high=False):
    """A waveform switching at the given times, with linear edges of EDGE"""
    values, level, pending = [], start_high, sorted(edges)
    for t in time:
        while pending and t >= pending[0] + EDGE:
            level = not level
            pending.pop(0)
        if pending and t >= pending[0]:
            frac = (t - pending[0]) / EDGE
            values.append(VDD * (frac if not level else 1 - frac))
        else:
            values.append(VDD if level else 0.0)
    return values


def waves(ck4_rise=0.55e-9, ck4_fall=0.50e-9, ck8_shift=0.48e-9, q_delay=0.13e-9, quiet=None, ck8_off=0.0):
    dck = [1e-9 + k * 1e-9 for k in range(39)] + [1.5e-9 + k * 1e-9 for k in range(39)]
    # ck4 rises after dck edges 0, 4, 8, ... and falls after 2, 6, ...; ck8 rises with every other ck4 fall
    rises = [1e-9 + 4e-9 * k + ck4_rise for k in range(10)]
    falls = [3e-9 + 4e-9 * k + ck4_fall for k in range(10)]
    ck8 = [3e-9 + 4e-9 * k + ck8_shift + ck8_off for k in range(10)]
    w = {"time": time, "dck": square(dck), "ck4": square(rises + falls), "ck8": square(ck8)}
    for n, name in enumerate(ct.OUTPUTS):
        # each output toggles after alternate ck4 rises, starting at a different word
        changes = [r + q_delay + 1e-12 * n for k, r in enumerate(rises) if (k + n) % 2 == 0 and r > 2e-9]
        w[name] = [0.0] * N if name == quiet else square(changes)
    return w


failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


figures = ct.measure(waves(), VDD)
lat = figures["ck4_rise_latency"]
q = figures["q_delay"]
check("clock_timing_latency", all(abs(v - 0.55e-9) < 1e-12 for v in lat), f"ck4 rise latency {lat}")
check("clock_timing_q_delay", abs(min(q) - 0.13e-9) < 1e-12 and abs(max(q) - 0.145e-9) < 1e-12,
      f"q delay {min(q)} to {max(q)}")


def refused(name, w, fragment):
    try:
        ct.measure(w, VDD)
    except ct.TimingError as error:
        check(name, fragment in str(error), f"refused with '{error}'")
        return
    check(name, False, "measured")


refused("clock_timing_quiet_output", waves(quiet="se1_2"), "se1_2 made 0 rising and 0 falling")
refused("clock_timing_ck8_off_ck4", waves(ck8_off=1e-9), "does not follow the dck edge of a ck4 fall")
refused("clock_timing_late_output", waves(q_delay=2.3e-9), "not within 2 ns after a ck4 rise")
w = waves()
del w["ck8"]
refused("clock_timing_missing_wave", w, "the waveforms lack ck8")
sys.exit(1 if failed else 0)
PY

[ "$failures" -eq 0 ]

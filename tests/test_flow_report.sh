#!/usr/bin/env bash
# Known answers for the flow bench's report parser (tools/flow_report.py), from the snippets in
# tests/cases/flow
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

cases=tests/cases/flow
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# lay out a run folder as tools/flow.sh leaves it, with the slow and fast corner reports given
make_run() {
    local slow=$1 fast=$2 base=$work/run/orfs
    rm -rf "$work/run"
    mkdir -p "$base/reports/sky130hd/rx_logic/base" "$base/logs/sky130hd/rx_logic/base"
    cp "$cases/5_route_drc.rpt" "$cases/drt_antennas.log" "$cases/6_finish.rpt" "$base/reports/sky130hd/rx_logic/base/"
    cp "$cases/5_2_route.log" "$cases/6_report.log" "$cases/6_report.json" "$base/logs/sky130hd/rx_logic/base/"
    cp "$cases/$slow" "$work/run/corner_slow.rpt"
    cp "$cases/$fast" "$work/run/corner_fast.rpt"
    cp "$cases/flow_time.txt" "$work/run/"
}

run_report() {
    python3 tools/flow_report.py "$work/run" > "$work/out" 2> "$work/err"
}

# expect figure NAME = VALUE in the last output
expect() {
    grep -qx "$1 = $2" "$work/out"
}

# a run that must fail with a message holding FRAGMENT
refused() {
    local name=$1 fragment=$2
    if run_report; then
        fail "$name" "read the reports: $(tr '\n' ' ' < "$work/out")"
    elif ! grep -qF -- "$fragment" "$work/err"; then
        fail "$name" "failed without '$fragment': $(cat "$work/err")"
    else
        pass "$name"
    fi
}

echo "test_flow_report: a known run, the worst path first at slow and last at fast"
make_run corner_worst_first.rpt corner_worst_last.rpt
if ! run_report; then
    fail flow_report_known_run "$(cat "$work/err")"
else
    missing=""
    for pair in "route_violations 2" "antenna_violations 1" \
        "setup_slack_slow_ns -13.4298" "hold_slack_slow_ns 0.1191" \
        "recovery_slack_slow_ns 0.4645" "removal_slack_slow_ns 0.0861" \
        "setup_slack_fast_ns -13.4298" "hold_slack_fast_ns 0.1191" \
        "recovery_slack_fast_ns 0.4645" "removal_slack_fast_ns 0.0861" \
        "demux_setup_slack_slow_ns 0.4712" "demux_hold_slack_slow_ns 1.2731" \
        "demux_setup_slack_fast_ns 0.4712" "demux_hold_slack_fast_ns 1.2731" \
        "cell_count 7132" "area_um2 58977" "power_slow_mw 84.8" "power_fast_mw 125" \
        "max_slew_violations 3" "max_cap_violations 1" "max_fanout_violations 2" \
        "flow_cpu_s 1727.4" "flow_wall_s 971.7"; do
        read -r name value <<< "$pair"
        expect "$name" "$value" || missing="$missing $name=$value"
    done
    if [ -z "$missing" ] && [ "$(wc -l < "$work/out")" -eq 23 ]; then
        pass flow_report_known_run
    else
        fail flow_report_known_run "missing or wrong:$missing; got $(tr '\n' ' ' < "$work/out")"
    fi
fi

# the worst is picked in either order, and stays negative
make_run corner_worst_last.rpt corner_worst_first.rpt
if run_report && expect setup_slack_slow_ns -13.4298 && expect setup_slack_fast_ns -13.4298 \
    && expect removal_slack_slow_ns 0.0861 && expect recovery_slack_fast_ns 0.4645 \
    && expect demux_setup_slack_slow_ns 0.4712 && expect demux_hold_slack_slow_ns 1.2731; then
    pass flow_report_worst_both_orders
else
    fail flow_report_worst_both_orders "$(cat "$work/out" "$work/err" | tr '\n' ' ')"
fi

echo "test_flow_report: reports that must fail"
make_run corner_sign.rpt corner_worst_first.rpt
refused flow_report_sign "marked VIOLATED"
make_run corner_worst_first.rpt corner_garbled.rpt
refused flow_report_garbled_slack "can't read the slack line"
make_run corner_no_min.rpt corner_worst_first.rpt
refused flow_report_missing_section "no section 'min paths'"
make_run corner_no_recovery.rpt corner_worst_first.rpt
refused flow_report_no_recovery "no recovery check"
make_run corner_worst_mismatch.rpt corner_worst_first.rpt
refused flow_report_worst_mismatch "is not the worst path read"
make_run corner_demux_stray.rpt corner_worst_first.rpt
refused flow_report_demux_stray "a path starts at reg_write"
make_run corner_unconstrained.rpt corner_worst_first.rpt
refused flow_report_unconstrained "check_setup reports"
make_run corner_worst_first.rpt corner_worst_first.rpt
rm "$work/run/corner_fast.rpt"
refused flow_report_missing_corner "corner_fast.rpt is missing"
make_run corner_worst_first.rpt corner_worst_first.rpt
rm "$work/run/orfs/reports/sky130hd/rx_logic/base/6_finish.rpt"
refused flow_report_missing_report "6_finish.rpt is missing"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i '$d' "$work/run/orfs/reports/sky130hd/rx_logic/base/5_route_drc.rpt"
sed -i '$d' "$work/run/orfs/reports/sky130hd/rx_logic/base/5_route_drc.rpt"
sed -i '$d' "$work/run/orfs/reports/sky130hd/rx_logic/base/5_route_drc.rpt"
refused flow_report_route_count "lists 1 violations but"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i 's/^Total                  6.50e-02   5.99e-02   6.13e-08   1.25e-01 100.0%/Total  6.50e-02 5.99e-02 n\/a 1.25e-01 100.0%/' \
    "$work/run/orfs/reports/sky130hd/rx_logic/base/6_finish.rpt"
refused flow_report_garbled_power "corner fast of report_power has no readable Total line"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i 's/^  Inverter .*/  Inverter   two hundred   760.73/' "$work/run/orfs/logs/sky130hd/rx_logic/base/6_report.log"
refused flow_report_garbled_cells "can't read the cell type line"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i '/ANT-0002/d' "$work/run/orfs/logs/sky130hd/rx_logic/base/5_2_route.log"
refused flow_report_no_antenna_check "prints no antenna net violations"
metrics=$work/run/orfs/logs/sky130hd/rx_logic/base/6_report.json
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i '/"finish__timing__drv__max_cap"/d' "$metrics"
refused flow_report_no_cap_count "has no finish__timing__drv__max_cap"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i 's/"finish__timing__drv__max_fanout": 2/"finish__timing__drv__max_fanout": "N\/A"/' "$metrics"
refused flow_report_garbled_fanout_count "finish__timing__drv__max_fanout is 'N/A', not a count"
make_run corner_worst_first.rpt corner_worst_first.rpt
sed -i 's/"finish__timing__drv__max_slew": 3/"finish__timing__drv__max_slew": 3.5/' "$metrics"
refused flow_report_fractional_slew_count "finish__timing__drv__max_slew is 3.5, not a count"
make_run corner_worst_first.rpt corner_worst_first.rpt
head -c 60 "$metrics" > "$metrics.cut" && mv "$metrics.cut" "$metrics"
refused flow_report_cut_metrics "6_report.json is not JSON"
make_run corner_worst_first.rpt corner_worst_first.rpt
rm "$metrics"
refused flow_report_no_metrics "6_report.json is missing"

[ "$failures" -eq 0 ]

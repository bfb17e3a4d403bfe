#!/usr/bin/env bash
# Tests of the lane's transistor-only netlist check
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# run the guard on a small netlist and compare its verdict
expect() {
    local name=$1 want=$2 text=$3
    printf '%s\n' "$text" > "$work/$name.sp"
    python3 benches/netlist_guard.py "$work/$name.sp" 2> "$work/$name.log"
    local got=$?
    if [ "$got" -eq "$want" ]; then pass "$name"; else fail "$name" "exit $got, want $want: $(head -1 "$work/$name.log")"; fi
}

echo "test_netlist_guard: the project's blocks"
cat spice/*.sp > "$work/blocks.sp"
if python3 benches/netlist_guard.py "$work/blocks.sp" 2> "$work/blocks.log"; then pass blocks_are_transistors
else fail blocks_are_transistors "$(head -1 "$work/blocks.log")"; fi

echo "test_netlist_guard: planted elements"
good='.subckt cell a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* wire estimate
CW1 y vss 5f
CW2 a vss 5f
RM a b sky130_fd_pr__res_generic_m4 w=1 l=1
.ends'
expect kit_cell 0 "$good"
expect behavioural_source 1 "$good
.subckt bad a y vdd vss
B1 y 0 v = v(a) > 0.9 ? 1.8 : 0
.ends"
expect ideal_switch 1 "$good
.subckt bad a y vdd vss
S1 a y ctl 0 swmod
.ends"
expect controlled_source 1 "$good
.subckt bad a y vdd vss
E1 y 0 a 0 10
.ends"
expect wire_estimate_without_comments 0 ".subckt cell a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
CW1 y vss 5f
.ends"
expect unmarked_capacitor 1 "$good
.subckt bad a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

C1 y vss 50f
.ends"
expect ideal_resistor 1 "$good
.subckt bad a y vdd vss
R1 a y 50
.ends"
expect unknown_subcircuit 1 "$good
.subckt bad a y vdd vss
X1 a y ideal_amp
.ends"
expect empty_netlist 1 ""
if python3 benches/netlist_guard.py "$work/none.sp" 2> /dev/null; then fail missing_input "accepted"; else pass missing_input; fi

echo "test_netlist_guard: $failures failures"
[ "$failures" -eq 0 ]

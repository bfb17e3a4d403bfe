#!/usr/bin/env bash
# rx_logic through the stock OpenROAD flow for sky130hd, then its timing at each library corner alone
# usage: tools/flow.sh RUN_FOLDER  
# Writes RUN_FOLDER/gen (generated sources), RUN_FOLDER/rx_logic.sdc, RUN_FOLDER/orfs (the flow's
# WORK_HOME: logs, reports, results), RUN_FOLDER/corner_{slow,fast}.rpt and RUN_FOLDER/flow_time.txt.
# Every stage starts afresh: the folders that it writes are emptied first.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD

stop() {
  echo "flow: $1" >&2
  exit 1
}

[ $# -eq 1 ] || stop "usage: tools/flow.sh RUN_FOLDER"
mkdir -p "$1" || stop "cannot make $1"
run=$(cd "$1" && pwd)

# tools and kit
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must be set}"
[ -f "$FLOW_HOME/Makefile" ] || stop "no Makefile in FLOW_HOME=$FLOW_HOME"
flow_home=$(cd "$FLOW_HOME" && pwd)
[[ "$run/" != "$flow_home"/* ]] || stop "the run folder $run lies inside FLOW_HOME"
for tool in make yosys openroad python3 /usr/bin/time; do
  command -v "$tool" > /dev/null || stop "$tool not found"
done
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=([slow]=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib [fast]=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib)
for corner in slow fast; do
  [ -s "${corner_lib[$corner]}" ] || stop "${corner_lib[$corner]} is missing"
done

# empty what this script writes, so that nothing of an earlier run is taken
rm -rf "$run/gen" "$run/orfs" "$run/rx_logic.sdc" "$run/corner_slow.rpt" "$run/corner_fast.rpt" "$run/flow_time.txt"

# sources and constraints of this run
python3 tools/gen_tables.py --out "$run/gen" > "$run/gen.log" 2>&1 || { cat "$run/gen.log" >&2; stop "tools/gen_tables.py failed"; }
python3 tools/flow_sdc.py --table flow/clock_timing.csv --out "$run/rx_logic.sdc" || stop "no SDC"

# Run the stock flow on one thread. It gives the same result as two, and the threads' waiting cost
# about 20 CPU seconds in placement and the clock tree, where CPU time counts on the shared CI cores.
export RX_ROOT=$root RX_FLOW_GEN=$run/gen RX_FLOW_SDC=$run/rx_logic.sdc
export TMPDIR=/tmp
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" NUM_CORES=1)
echo "flow: ${orfs[*]} synth floorplan place cts route finish" >&2
start=$(date +%s.%N)
/usr/bin/time -f '%U %S %e' -o "$run/orfs_time.txt" "${orfs[@]}" synth floorplan place cts route finish \
  > "$run/orfs.log" 2>&1
status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$run/orfs.log" >&2
  stop "the flow failed with exit $status (log: $run/orfs.log)"
fi

# timing at each library corner alone
results=$run/orfs/results/sky130hd/rx_logic/base
for corner in slow fast; do
  RX_CORNER=$corner RX_CORNER_LIB=${corner_lib[$corner]} RX_FLOW_RESULTS=$results RX_REPORT=$run/corner_$corner.rpt \
    /usr/bin/time -f '%U %S %e' -o "$run/corner_${corner}_time.txt" \
    openroad -no_splash -exit flow/report_corner.tcl > "$run/corner_$corner.log" 2>&1 \
    || { tail -n 20 "$run/corner_$corner.log" >&2; stop "the $corner corner's timing report failed"; }
done

# CPU and wall time of the flow and the two reports
awk -v start="$start" -v end="$(date +%s.%N)" '{ cpu += $1 + $2 } END {
  printf "flow_cpu_s = %.1f\nflow_wall_s = %.1f\n", cpu, end - start }' \
  "$run/orfs_time.txt" "$run/corner_slow_time.txt" "$run/corner_fast_time.txt" > "$run/flow_time.txt"
cat "$run/flow_time.txt" >&2
echo "flow: done in $run" >&2

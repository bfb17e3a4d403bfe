#!/usr/bin/env bash
# Bench input readers
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "checking the subcircuit ports and channel delays that benches/bench_inputs.py reads"
WORK="$work" python3 - <<'PY' || failures=$((failures + 1))
import os
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402
import bench_inputs

work = os.environ["WORK"]


def refuses(name, call):
    try:
        call()
    except bench_inputs.InputError as error:
        check(name, True)
        return
    check(name, False, "accepted")


# write a netlist with a continued port line and a parameter
netlist = os.path.join(work, "cell.sp")
with open(netlist, "w") as handle:
    handle.write("* cell\n.subckt other a b\n.ends other\n.SUBCKT cell inp inn\n+ out vdd vss w=2\nM1 out inp vss vss n\n.ends cell\n")
check("ports_joined", bench_inputs.subckt_ports(netlist, "cell") == ["inp", "inn", "out", "vdd", "vss"],
      str(bench_inputs.subckt_ports(netlist, "cell")))
check("ports_of_named_cell", bench_inputs.subckt_ports(netlist, "other") == ["a", "b"])
refuses("missing_subckt_refused", lambda: bench_inputs.subckt_ports(netlist, "slicer"))

# point the channel reader at a summary of two lines
bench_inputs.ROOT = work
os.makedirs(os.path.join(work, "build", "channel"))
summary = os.path.join(work, "build", "channel", "channels.txt")
refuses("missing_summary_refused", lambda: bench_inputs.channel_delay("long"))
with open(summary, "w") as handle:
    handle.write("short 3.1 0.412\nlong 14.0 1.250\n")
check("long_delay", abs(bench_inputs.channel_delay("long") - 1.25e-9) < 1e-15, str(bench_inputs.channel_delay("long")))
check("prefixed_name", abs(bench_inputs.channel_delay("chan_short") - 0.412e-9) < 1e-15)
refuses("unknown_channel_refused", lambda: bench_inputs.channel_delay("longer"))
finish()
PY

echo "test_bench_inputs: $failures failures"
[ "$failures" -eq 0 ]

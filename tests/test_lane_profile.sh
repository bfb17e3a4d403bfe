#!/usr/bin/env bash
# Lane transient profile
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

echo "checking the netlist reading, stand-ins and rusage window of tools/lane_profile.py"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "tools")
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402
import lane_profile

cases = "tests/cases/profile"
text = open(f"{cases}/lane.sp").read()
subckts = lane_profile.read_subckts(text)


def refuses(name, call):
    try:
        call()
        check(name, False, "accepted")
    except lane_profile.Failure:
        check(name, True)


# five transistors and a diode in each pair, the continuation line read as part of its instance
second = lane_profile.block_devices(subckts, "top", ["xsecond"])
both = lane_profile.block_devices(subckts, "top", ["xfirst", "xsecond"])
check("transistors_counted", sum(lane_profile.is_transistor(model) for _, model, _, _ in second) == 5
      and sum(lane_profile.is_transistor(model) for _, model, _, _ in both) == 10, second)
check("continuation_nets", lane_profile.instances(subckts["top"][1])["xsecond"][0]
      == ["mid", "out", "ib_pair", "vdd", "vss"])
check("inner_nets_named", any(pins[1] == "xsecond.mid" for _, _, pins, _ in second), second)
refuses("unknown_instance_refused", lambda: lane_profile.block_devices(subckts, "top", ["xthird"]))

# gate loads: 3 um at 0.15 um on mid, and two 4 um devices at 1 um on ib_pair
loads = lane_profile.gate_loads(second, ["mid", "ib_pair", "out"])
expected_mid = 3 * (2 / 3 * 8.3e-15 * 0.15 + 0.6e-15)
expected_ib = 2 * 4 * (2 / 3 * 8.3e-15 * 1 + 0.6e-15)
check("gate_load_inverter", abs(loads["mid"] - expected_mid) < 1e-18, loads)
check("gate_load_multiplied", abs(loads["ib_pair"] - expected_ib) < 1e-18, loads)
check("no_gate_on_output", loads["out"] == 0, loads)
check("metres_read_as_microns", abs(lane_profile.microns("1.5e-07") - 0.15) < 1e-12
      and lane_profile.microns("0.15") == 0.15)
refuses("garbled_width_refused", lambda: lane_profile.number("wide"))

# the stand-in loads the input, sinks the bias current and replays the output
waves = {"time": [0.0, 1e-9, 2e-9], "ib_pair": [0.8, 0.8, 0.8], "out": [1.8, 0.9, 0.0]}
lines = lane_profile.stand_in("second", second, ["ib_pair", "mid", "out", "vdd", "vss"], ["out"], {"vdd", "vss"},
                              waves)
check("stand_in_load", "Cload_second_mid mid vss 4.29f" in lines, lines)
check("stand_in_sink", "Rsink_second_ib_pair ib_pair vss 16000" in lines, lines)
check("stand_in_replay", "Breplay_out out vss v=pwl(time,\n+ 0,1.8, 1e-09,0.9, 2e-09,0)" in lines, lines)
long_waves = {"time": [index * 1e-9 for index in range(9)], "out": [0.5] * 9, "ib_pair": [0.8] * 9}
replay = lane_profile.stand_in("second", second, ["out"], ["out"], set(), long_waves)[-1]
check("stand_in_rows_joined", replay.count(",") == 2 * 9 - 1 + 1 and ",\n+ 8e-09,0.5)" in replay, replay)
check("stand_in_leaves_supplies", not any(" vdd " in line.split("=")[0] for line in lines[1:]), lines)
refuses("unrecorded_output_refused", lambda: lane_profile.stand_in("second", second, ["mid", "ib_pair", "q"], ["q"],
                                                                    set(), waves))

# the copy drops the instance and its continuation, and adds the stand-in before .ends
copy = lane_profile.lane_copy(text, "top", {"xsecond"}, ["* stand-in", "Rx mid vss 1e9"])
check("copy_drops_instance", "Xsecond" not in copy and "+ vdd vss pair" not in copy, copy)
check("copy_keeps_rest", "Xfirst in mid ib_pair vdd vss pair" in copy and "CWT mid vss 3f" in copy
      and "XA a mid vdd vss inv" in copy, copy)
check("copy_stand_in_placed", copy.index("Rx mid vss 1e9") < copy.index(".ends top")
      and copy.index("Rx mid vss 1e9") > copy.index("CWT"), copy)

# starting guesses inside a removed instance, or on a replayed net, are dropped
line = ".nodeset v(xlane.xbias.vrep)=1.32 v(iref)=0.78 v(xlane.vcm)=1.17"
check("nodeset_filtered", lane_profile.keep_nodesets(line, ["xbias"], ["vcm"]) == ".nodeset v(iref)=0.78",
      lane_profile.keep_nodesets(line, ["xbias"], ["vcm"]))
check("nodeset_kept", lane_profile.keep_nodesets(line, ["xctle"], ["slp"]) == line)

# the window is the difference of the two rusage reports
log = open(f"{cases}/rusage.log").read()
figures = lane_profile.window_figures(log)
check("window_known", figures == {"cpu_s": 60.0, "iterations": 9000, "points": 1800, "rejected": 40,
                                  "load_s": 42.5}, figures)
swapped = log.replace("profile: window start", "MARK").replace("profile: window end", "profile: window start") \
    .replace("MARK", "profile: window end")
refuses("swapped_marks_refused", lambda: lane_profile.window_figures(swapped))
refuses("missing_end_refused", lambda: lane_profile.window_figures(log.split("profile: window end")[0]))
refuses("garbled_cpu_refused", lambda: lane_profile.window_figures(log.replace("= 100.000", "= many")))
refuses("missing_iterations_refused", lambda: lane_profile.window_figures(
    log.replace("Transient iterations", "Other iterations")))

# a block's share is the time its stand-in saved, negative when the copy took longer
saved = lane_profile.shares(100.0, {"fast": 60.0, "slow": 110.0})
check("share_known", abs(saved["fast"] - 0.4) < 1e-12, saved)
check("share_sign", abs(saved["slow"] + 0.1) < 1e-12, saved)
refuses("no_baseline_refused", lambda: lane_profile.shares(0.0, {"fast": 1.0}))

# each copy is held against the baseline runs on either side of it, not their overall mean
order = ["baseline", "fast", "baseline_1", "slow", "baseline_2"]
cpu = {"baseline": 50.0, "fast": 30.0, "baseline_1": 40.0, "slow": 36.0, "baseline_2": 30.0}
beside = lane_profile.neighbour_baselines(order, cpu)
check("neighbours_known", beside == {"fast": 45.0, "slow": 35.0}, beside)
refuses("copy_without_later_baseline_refused", lambda: lane_profile.neighbour_baselines(
    ["baseline", "fast"], {"baseline": 50.0, "fast": 30.0}))
# blocks joined by + are replaced in one copy
copies = lane_profile.chosen_copies(["demux", "pi_data+pi_edge"])
check("copies_joined", copies[1] == ("pi_data+pi_edge", ("xpid", "xpie"), ("pdp", "pdn", "pep", "pen"))
      and copies[0][0] == "demux", copies)
refuses("unknown_block_refused", lambda: lane_profile.chosen_copies(["pi_data+mixer"]))
finish()
PY

echo "test_lane_profile.sh: $failures failures"
[ "$failures" -eq 0 ]

#!/usr/bin/env bash
# Known answers for the interpolator's code memory
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

echo "test_pi_memory: crossing arithmetic"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import pi_memory
from char_measure import MeasureError

failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


def refused(name, action, fragment):
    try:
        action()
    except MeasureError as error:
        check(name, fragment in str(error), f"refused with '{error}', which lacks '{fragment}'")
        return
    check(name, False, "accepted")


reference = [510.0 + 1000.0 * k for k in range(20)]

# a clock 3 ps late in the window reads +3, one 3 ps early reads -3, and twice as late reads twice
late = [t + 3.0 for t in reference]
got = pi_memory.shift(late, reference, 4000, 7000, 1000.0)
check("shift_known_answer", got == [3.0, 3.0, 3.0], f"got {got}")
got = pi_memory.shift([t - 3.0 for t in reference], reference, 4000, 7000, 1000.0)
check("shift_sign", got == [-3.0, -3.0, -3.0], f"got {got}")
got = pi_memory.shift([t + 6.0 for t in reference], reference, 4000, 7000, 1000.0)
check("shift_doubles", got == [6.0, 6.0, 6.0], f"got {got}")

# the worst keeps its sign and does not depend on order
check("worst_negative", pi_memory.worst([1.0, -4.0, 2.0]) == -4.0)
check("worst_swapped", pi_memory.worst([2.0, -4.0, 1.0][::-1]) == -4.0 and pi_memory.worst([-1.0, 4.0]) == 4.0)
cases = {"turn": {"pd_rise": 1.5, "pe_fall": -2.5}, "word": {"pd_rise": 0.5, "pe_fall": 2.0}}
check("memory_worst", pi_memory.memory(cases) == (2.5, "turn", "pe_fall"), f"got {pi_memory.memory(cases)}")
swapped = {"word": {"pe_fall": -2.5, "pd_rise": 0.5}, "turn": {"pe_fall": 2.0, "pd_rise": 1.5}}
check("memory_worst_swapped", pi_memory.memory(swapped) == (2.5, "word", "pe_fall"), f"got {pi_memory.memory(swapped)}")

# a crossing from the wrong edge or period, an empty window and bad values fail
refused("refuses_wrong_edge", lambda: pi_memory.shift([t + 400.0 for t in reference], reference, 4000, 7000,
                                                       1000.0), "no reference crossing")
refused("refuses_no_reference", lambda: pi_memory.shift(late, [], 4000, 7000, 1000.0), "no reference crossing")
refused("refuses_empty_window", lambda: pi_memory.shift(late, reference, 4600, 5400, 1000.0), "no test crossing")
refused("refuses_reversed_window", lambda: pi_memory.shift(late, reference, 7000, 4000, 1000.0), "empty")
refused("refuses_nan", lambda: pi_memory.shift(late[:5] + [float("nan")], reference, 4000, 7000, 1000.0),
        "not finite")
refused("refuses_no_shifts", lambda: pi_memory.worst([]), "no shifts")
refused("refuses_no_cases", lambda: pi_memory.memory({}), "no memory cases")
refused("refuses_nan_case", lambda: pi_memory.memory({"turn": {"dck": float("nan")}}), "not finite")
sys.exit(1 if failed else 0)
PY

# the deck's crossings, read from a written file with known delays at every clock of every copy
echo "test_pi_memory: memory deck output"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
python3 - "$work" <<'PY' || failures=$((failures + 1))
import math
import os
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import characterise
from char_measure import MeasureError

folder = sys.argv[1]
plan = characterise.Memory()
failed = 0


def check(name, good, detail=""):
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


class Run:
    def path(self, file):
        return os.path.join(folder, file)


class Corner:
    vdd = 1.8


NETS = ("pdp", "pdn", "pep", "pen", "dck", "dckb", "eck", "eckb")


def wave(net, t, delay):
    """Interpolator outputs as sines about 1.4 V and buffer outputs as steep tanh edges, edge 250 ps later"""
    shift = 250.0 if net in ("pep", "pen", "eck", "eckb") else 0.0
    angle = 2 * math.pi * (t - 510.0 - shift - delay) / 1000.0
    sign = -1.0 if net in ("pdn", "pen", "dckb", "eckb") else 1.0
    if net.startswith("p"):
        return 1.4 + 0.13 * sign * math.sin(angle)
    return 0.9 + 0.9 * math.tanh(8 * sign * math.sin(angle))


def write(delays, name="memory.txt"):
    columns = [f"v({net}_{copy})" for copy in plan.copies for net in NETS]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for step in range(plan.stop // 2 + 2):
            t = step * 2.0
            values = [wave(net, t, delays[copy]) for copy in plan.copies for net in NETS]
            handle.write(" ".join(f"{value:.9e}" for value in [t * 1e-12, *values]) + "\n")


def figures(delays):
    write(delays)
    return dict(characterise.memory_summary(characterise.memory_figures(Run(), Corner())))


# a late turn, an early word, and the same two swapped
got = figures({"settled": 0.0, "turn": 3.0, "word": -1.5})
check("deck_known_answer", abs(float(got["memory_turn_buffer_ps"]) - 3.0) < 0.05
      and abs(float(got["memory_word_buffer_ps"]) + 1.5) < 0.05 and abs(float(got["pi_memory_ps"]) - 3.0) < 0.05
      and got["pi_memory_at"].startswith("turn_"), f"got {got}")
check("deck_pi_outputs", abs(float(got["memory_turn_pi_ps"]) - 3.0) < 0.05
      and abs(float(got["memory_word_pi_ps"]) + 1.5) < 0.05, f"got {got}")
got = figures({"settled": 0.0, "turn": -1.5, "word": 3.0})
check("deck_swapped", abs(float(got["pi_memory_ps"]) - 3.0) < 0.05 and got["pi_memory_at"].startswith("word_")
      and abs(float(got["memory_turn_buffer_ps"]) + 1.5) < 0.05, f"got {got}")
got = figures({"settled": 0.0, "turn": -6.0, "word": 1.0})
check("deck_doubles_and_sign", abs(float(got["pi_memory_ps"]) - 6.0) < 0.05
      and abs(float(got["memory_turn_buffer_ps"]) + 6.0) < 0.05, f"got {got}")

# a missing file, a garbled line, a short run and a clock from the wrong edge fail
for name, action in (("deck_refuses_missing", lambda: os.remove(Run().path("memory.txt"))),
                     ("deck_refuses_garbled", lambda: open(Run().path("memory.txt"), "a").write("1e-8 nan x\n"))):
    write({"settled": 0.0, "turn": 1.0, "word": 1.0})
    action()
    try:
        characterise.memory_figures(Run(), Corner())
        check(name, False, "accepted")
    except (MeasureError, characterise.Failure) as error:
        check(name, True)
write({"settled": 0.0, "turn": 1.0, "word": 1.0})
lines = open(Run().path("memory.txt")).read().splitlines()
open(Run().path("memory.txt"), "w").write("\n".join(lines[:len(lines) // 2]) + "\n")
try:
    characterise.memory_figures(Run(), Corner())
    check("deck_refuses_short", False, "accepted")
except characterise.Failure as error:
    check("deck_refuses_short", "short of" in str(error), str(error))
write({"settled": 0.0, "turn": 400.0, "word": 1.0})
try:
    characterise.memory_figures(Run(), Corner())
    check("deck_refuses_wrong_edge", False, "accepted")
except characterise.Failure as error:
    check("deck_refuses_wrong_edge", "no reference crossing" in str(error), str(error))
sys.exit(1 if failed else 0)
PY

# only the lane bench runs the memory deck, since the model bench runs at tt for the tracking row alone
echo "test_pi_memory: bench modes"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import link

model = link.memory_command("model", "run")
lane = link.memory_command("lane", "run")
good = lane is not None and lane[-1] == "--memory-only" and model is None
print("PASS memory_in_lane_mode_only" if good else f"FAIL memory_in_lane_mode_only: {lane} and {model}")
sys.exit(0 if good else 1)
PY

echo "test_pi_memory: $failures failures"
[ "$failures" -eq 0 ]

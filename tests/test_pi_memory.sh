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

sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402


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

# a buffer's window opens at the first driving crossing in the window, and moves with it for a turn
drivers = [510.0 + 1000.0 * k for k in range(20)]
got = pi_memory.driven_window(drivers, 4000, 7000, False)
check("driven_keeps_end", got == (4510.0, 7000), f"got {got}")
got = pi_memory.driven_window(drivers, 4000, 5010, True)
check("driven_moves", got == (4510.0, 5520.0), f"got {got}")
refused("refuses_no_driver", lambda: pi_memory.driven_window(drivers, 4600, 5400, False), "no driving crossing")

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
finish()
PY

# the cases and their schedules, from the logic's decode of each code
echo "test_pi_memory: case schedules"
python3 - <<'PY' || failures=$((failures + 1))
import re
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import characterise
import codes
import pi_memory
from char_measure import MeasureError

sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402


def refused(name, sequence, fragment):
    try:
        got = pi_memory.sign_load(sequence)
    except MeasureError as error:
        check(name, fragment in str(error), f"refused with '{error}', which lacks '{fragment}'")
        return
    check(name, False, f"accepted as {got}")


# the first code with current through a new sign, in both directions, for both signs
check("load_up_sq", pi_memory.sign_load([62, 63, 0, 1]) == ("sq", 3))
check("load_up_si", pi_memory.sign_load([14, 15, 16, 17]) == ("si", 3))
check("load_down_sq", pi_memory.sign_load([1, 0, 63]) == ("sq", 2))
check("load_down_si", pi_memory.sign_load([49, 48, 47]) == ("si", 2))
check("load_up_sq_quadrant_2", pi_memory.sign_load([31, 32, 33]) == ("sq", 2))
check("load_later_step", pi_memory.sign_load([63, 0, 1, 2]) == ("sq", 2))
refused("refuses_empty_side", [62, 63, 0], "never pass current through the new sq")
refused("refuses_no_sign_change", [3, 4, 5], "change no sign select")
refused("refuses_two_signs", [47, 0], "change both sign selects")

# every case ends on the code stated, and that code is the first to load the sign it changed
plan = characterise.Memory()
stated = {"up_sq": ("turn", "data", 56, 1, "sq"), "up_si": ("turn", "edge", 8, 17, "si"),
          "down_sq": ("step", "data", 0, 63, "sq"), "down_si": ("step", "edge", 48, 47, "si")}
check("cases_stated", set(plan.cases) == set(stated), f"got {sorted(plan.cases)}")
for case, (deck, side, first, last, select) in stated.items():
    schedule = plan.decks[deck]["case"][side]
    sequence = [code for _, code in schedule]
    check(f"{case}_codes", plan.cases[case][:2] == (deck, side) and schedule[0] == (0, first)
          and sequence[-1] == last, f"got {plan.cases[case][:2]} {schedule}")
    check(f"{case}_loads_last", pi_memory.sign_load(sequence) == (select, len(sequence) - 1))
    check(f"{case}_reference_holds", plan.decks[deck]["reference"][side] == [(0, last)],
          f"got {plan.decks[deck]['reference'][side]}")
    start, stop = plan.windows[case]
    check(f"{case}_window", schedule[-1][0] < start < stop <= plan.stops[deck], f"got {plan.windows[case]}")

# the turns keep the sweep's pace and the steps hold one word
times = [t for t, _ in plan.decks["turn"]["case"]["data"]]
gaps = [b - a for a, b in zip(times[1:], times[2:])]
check("turn_pace", gaps == [1550] * 7 + [2050], f"got {gaps}")
check("turn_read_after_lead", plan.windows["up_sq"][0] - times[-1] == 500, f"got {plan.windows['up_sq']}")
step = plan.decks["step"]["case"]["data"][-1][0]
check("step_word", plan.windows["down_sq"] == (step + 500, step + 8000), f"got {plan.windows['down_sq']}")


class Corner:
    name = "known"
    vdd = 1.8

    def includes(self):
        return []


# read each copy's code controls back from the deck text, at the end of the run
levels = {(*codes.pi_decode(code)[0], *codes.pi_decode(code)[1:]): code for code in range(64)}
for deck in plan.decks:
    text = characterise.memory_deck(Corner(), deck)
    for copy, sides in plan.decks[deck].items():
        for side, schedule in sides.items():
            initial, final, moves = [], [], 0
            for pin in characterise.CODE_PINS:
                match = re.search(rf"^V{pin}_{side}_{copy} \S+ vss pwl\((.*)\)$", text, re.M)
                values = re.findall(r"\{vdd\*(\d)\}", match.group(1)) if match else []
                initial.append(int(values[0]) if values else -1)
                final.append(int(values[-1]) if values else -1)
                moves += len(values) > 1
            code = (levels.get(tuple(initial)), levels.get(tuple(final)))
            check(f"deck_{deck}_{copy}_{side}_codes", code == (schedule[0][1], schedule[-1][1]), f"got {code}")
            if copy == "reference":
                check(f"deck_{deck}_{copy}_{side}_holds", moves == 0, f"{moves} pins move")
        # each interpolator on its own controls, the edge one with its inputs turned by 90 degrees
        wiring = {"data": f"ip_{copy} in_{copy} qp_{copy} qn_{copy} t_0_data_{copy} ",
                  "edge": f"qp_{copy} qn_{copy} in_{copy} ip_{copy} t_0_edge_{copy} "}
        check(f"deck_{deck}_{copy}_wiring", all(re.search(rf"^Xpi{side}_{copy} {nets}", text, re.M)
                                                for side, nets in wiring.items()))
    check(f"deck_{deck}_no_bypass", ".option method=trap bypass=0" in text
          and f"tran 5p {plan.stops[deck]}p 0 5p" in text)
finish()
PY

# the decks' crossings, read from written files with known delays at every clock of every copy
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
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402


class Run:
    def __init__(self, deck):
        self.deck = deck

    def path(self, file):
        return os.path.join(folder, file)


class Corner:
    vdd = 1.8


NETS = ("pdp", "pdn", "pep", "pen", "dck", "dckb", "eck", "eckb")
BUFFERS = ("dck", "dckb", "eck", "eckb")
BUFFER_DELAY = 400.0
RUNS = {deck: Run(deck) for deck in plan.decks}


def wave(net, t, delay):
    """Interpolator outputs as sines about 1.4 V, the edge one 250 ps later, and buffer outputs as
    steep tanh edges a buffer delay after the interpolator that drives them"""
    shift = 250.0 if net in ("pep", "pen", "eck", "eckb") else 0.0
    shift += BUFFER_DELAY if net in BUFFERS else 0.0
    angle = 2 * math.pi * (t - 510.0 - shift - delay) / 1000.0
    sign = -1.0 if net in ("pdn", "pen", "dckb", "eckb") else 1.0
    if net.startswith("p"):
        return 1.4 + 0.13 * sign * math.sin(angle)
    return 0.9 + 0.9 * math.tanh(8 * sign * math.sin(angle))


def delay_of(deck, copy, net, t, delays, extra):
    """Delay of one net: its case's delay in the case copy, plus any extra (deck, nets, from, to, ps)
    whose span holds the instant at which the driving interpolator crossed"""
    if copy != "case":
        return 0.0
    side = "edge" if net in ("pep", "pen", "eck", "eckb") else "data"
    case = next(name for name, (d, s, _) in plan.cases.items() if (d, s) == (deck, side))
    source = t - BUFFER_DELAY if net in BUFFERS else t
    value = delays[case]
    for where, nets, after, before, ps in extra:
        if where == deck and net in nets and after <= source < before:
            value += ps
    return value


def write(delays, extra=(), flat=()):
    for deck, copies in plan.decks.items():
        columns = [f"v({net}_{copy})" for copy in copies for net in NETS]
        with open(os.path.join(folder, f"memory_{deck}.txt"), "w") as handle:
            handle.write(" ".join(["time", *columns]) + "\n")
            for step in range(plan.stops[deck] // 2 + 2):
                t = step * 2.0
                values = [0.0 if (deck, copy, net) in flat else
                          wave(net, t, delay_of(deck, copy, net, t, delays, extra)) for copy in copies for net in NETS]
                handle.write(" ".join(f"{value:.9e}" for value in [t * 1e-12, *values]) + "\n")


def figures(delays, extra=()):
    write(delays, extra)
    return {name: value for name, value in characterise.memory_summary(characterise.memory_figures(RUNS, Corner()))}


def near(got, name, want):
    return abs(float(got[name]) - want) < 0.05


# unequal delays on the four cases, then the same in other orders, a factor of 2 and both signs
delays = {"up_sq": 3.0, "up_si": -1.5, "down_sq": 0.5, "down_si": 2.0}
got = figures(delays)
check("deck_known_answer", all(near(got, f"memory_{case}_buffer_ps", value) for case, value in delays.items())
      and near(got, "pi_memory_ps", 3.0) and got["pi_memory_at"] in ("up_sq_dck", "up_sq_dckb"), f"got {got}")
check("deck_pi_outputs", all(near(got, f"memory_{case}_pi_ps", value) for case, value in delays.items()), f"got {got}")
got = figures({"up_sq": 2.0, "up_si": -1.5, "down_sq": 0.5, "down_si": -3.0})
check("deck_worst_last", near(got, "pi_memory_ps", 3.0) and got["pi_memory_at"] in ("down_si_eck", "down_si_eckb")
      and near(got, "memory_down_si_buffer_ps", -3.0), f"got {got}")
got = figures({"up_sq": 0.5, "up_si": -6.0, "down_sq": 1.0, "down_si": 2.0})
check("deck_doubles_and_sign", near(got, "pi_memory_ps", 6.0) and near(got, "memory_up_si_buffer_ps", -6.0)
      and got["pi_memory_at"].startswith("up_si_"), f"got {got}")

# a word is read at its worst crossing, a turn at its first crossing after the sweep's lead
quiet = {"up_sq": 0.0, "up_si": 0.0, "down_sq": 0.0, "down_si": 0.0}
got = figures(quiet, [("step", ("dckb",), 11000.0, 1e9, -2.5)])
check("deck_word_worst", near(got, "memory_down_sq_buffer_ps", -2.5) and got["pi_memory_at"] == "down_sq_dckb"
      and near(got, "memory_down_sq_pi_ps", 0.0), f"got {got}")
got = figures(quiet, [("turn", ("eck",), 0.0, 1e9, 4.0), ("turn", ("eck",), plan.windows["up_si"][0], 1e9, -3.0)])
check("deck_turn_window", near(got, "memory_up_si_buffer_ps", 1.0) and near(got, "pi_memory_ps", 1.0), f"got {got}")

# a turn takes its first crossing even when a second one in its window is worse
got = figures(dict(quiet, up_sq=-105.0), [("turn", ("pdp", "pdn"), plan.windows["up_sq"][0] + 600, 1e9, -3.0)])
check("deck_turn_first", near(got, "memory_up_sq_pi_ps", -105.0), f"got {got}")

# a buffer crossing is read after the interpolator crossing of its own polarity
first = plan.windows["down_sq"][0]
got = figures(quiet, [("step", ("dck",), first, first + 500, -2.0)])
check("deck_buffer_polarity", near(got, "memory_down_sq_buffer_ps", -2.0) and got["pi_memory_at"] == "down_sq_dck",
      f"got {got}")

# a buffer crossing driven by an interpolator crossing inside the step's lead is not read
step = plan.decks["step"]["case"]["data"][-1][0]
settling = [("step", ("pdp", "pdn", "dck", "dckb"), step, plan.windows["down_sq"][0], 5.0)]
got = figures(quiet, settling)
check("deck_buffer_after_lead", near(got, "memory_down_sq_buffer_ps", 0.0) and near(got, "pi_memory_ps", 0.0),
      f"got {got}")
got = figures(quiet, settling + [("step", ("pdp", "pdn", "dck", "dckb"), plan.windows["down_sq"][0], 1e9, 1.5)])
check("deck_buffer_in_window", near(got, "memory_down_sq_buffer_ps", 1.5) and near(got, "memory_down_sq_pi_ps", 1.5),
      f"got {got}")

# a missing or short file, a garbled line, a clock that never crosses and one from the wrong edge fail
def refused(name, fragment, action=None, **kwargs):
    write({"up_sq": 1.0, "up_si": 1.0, "down_sq": 1.0, "down_si": 1.0}, **kwargs)
    if action:
        action()
    try:
        characterise.memory_figures(RUNS, Corner())
        check(name, False, "accepted")
    except (MeasureError, characterise.Failure) as error:
        check(name, fragment in str(error), f"refused with '{error}', which lacks '{fragment}'")


def shorten():
    path = os.path.join(folder, "memory_turn.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:len(lines) // 2]) + "\n")


refused("deck_refuses_missing", "memory_step.txt", lambda: os.remove(os.path.join(folder, "memory_step.txt")))
refused("deck_refuses_garbled", "", lambda: open(os.path.join(folder, "memory_turn.txt"), "a").write("1e-8 nan x\n"))
refused("deck_refuses_short", "short of", shorten)
refused("deck_refuses_no_crossing", "no test crossing", flat=[("turn", "case", "eckb")])
refused("deck_refuses_no_reference", "no reference crossing", flat=[("step", "reference", "dck")])
write({"up_sq": 0.0, "up_si": 0.0, "down_sq": 400.0, "down_si": 0.0})
try:
    characterise.memory_figures(RUNS, Corner())
    check("deck_refuses_wrong_edge", False, "accepted")
except characterise.Failure as error:
    check("deck_refuses_wrong_edge", "down_sq" in str(error) and "no reference crossing" in str(error), str(error))
finish()
PY

# the lane bench runs the memory deck apart from its characterisation
echo "test_pi_memory: memory command"
python3 - <<'PY' || failures=$((failures + 1))
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
import link

command = link.memory_command("run")
good = command[-1] == "--memory-only" and command[-2] == "run/memory"
print("PASS memory_apart_from_characterisation" if good else f"FAIL memory_apart_from_characterisation: {command}")
sys.exit(0 if good else 1)
PY

echo "test_pi_memory: $failures failures"
[ "$failures" -eq 0 ]

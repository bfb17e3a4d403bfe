#!/usr/bin/env bash
# Interpolator spacing over mismatch samples
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

echo "checking tools/corner_header.sh with a seed"
header=$(tools/corner_header.sh tt_027C_1v80 7)
if grep -q '^\.param MC_MM_SWITCH=1$' <<< "$header" && grep -q '^\.option seed=7$' <<< "$header"; then
  pass header_seed_turns_on_mismatch
else
  fail header_seed_turns_on_mismatch "$(grep -E 'MC_MM|seed' <<< "$header")"
fi
header=$(tools/corner_header.sh tt_027C_1v80)
if grep -q '^\.param MC_MM_SWITCH=0$' <<< "$header" && ! grep -q 'seed' <<< "$header"; then
  pass header_without_seed_has_no_mismatch
else
  fail header_without_seed_has_no_mismatch "$(grep -E 'MC_MM|seed' <<< "$header")"
fi
for seed in x 0 -3; do
  if tools/corner_header.sh tt_027C_1v80 "$seed" > /dev/null 2>&1; then
    fail "header_refuses_seed_$seed" "accepted"
  else
    pass "header_refuses_seed_$seed"
  fi
done

echo "checking the statistics and the record of tools/pi_mismatch.py"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
WORK="$work" python3 - <<'PY' || failures=$((failures + 1))
import math
import os
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, "tools")
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402
import pi_mismatch

work = os.environ["WORK"]


def refuses(name, call):
    try:
        call()
        check(name, False, "accepted")
    except pi_mismatch.Failure:
        check(name, True)


# known answer, and the largest in both orders
mean, sigma, worst = pi_mismatch.statistics([1.0, 2.0, 3.0, 4.0])
check("statistics_known", abs(mean - 2.5) < 1e-12 and abs(sigma - math.sqrt(5 / 3)) < 1e-12 and worst == 4.0,
      (mean, sigma, worst))
check("largest_either_order", pi_mismatch.statistics([4.0, 1.0])[2] == 4.0
      and pi_mismatch.statistics([1.0, 4.0])[2] == 4.0)
refuses("one_sample_refused", lambda: pi_mismatch.statistics([1.0]))
refuses("nan_refused", lambda: pi_mismatch.statistics([1.0, float("nan")]))

# figures as rxmeasure prints them, and garbled lines
check("figures_read", pi_mismatch.read_figures("inl_deg = 1.5\nspacing_error_deg = 3.6\n")
      == {"inl_deg": 1.5, "spacing_error_deg": 3.6})
refuses("garbled_value_refused", lambda: pi_mismatch.read_figures("inl_deg = lots\n"))
refuses("garbled_line_refused", lambda: pi_mismatch.read_figures("inl_deg 1.5\n"))


# two samples: exact quadrature, and the edge interpolator 10 ps late (3.6 degrees)
def table(folder, name, offset):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("# columns: code data_ps edge_ps\n")
        for code in range(64):
            data = code * 15.625
            handle.write(f"{code} {data:.3f} {(data + offset) % 1000:.3f}\n")


for seed, offset in ((1, 250.0), (2, 260.0)):
    folder = os.path.join(work, f"sample_{seed}")
    table(folder, "pi_phases.txt", offset)
    table(folder, "clkbuf_phases.txt", 250.0)
text = pi_mismatch.record("tt_027C_1v80", [1, 2], work, {}, "abc1234")
row = next(line for line in text.splitlines() if line.startswith("| PI spacing error"))
check("record_spacing", row == "| PI spacing error (°) | 1.800 | 2.546 | 3.600 |", row)
check("record_counts", "2 of 2 samples ran." in text, text)
check("record_rows", "| 2 | 3.600 | 0.000 |" in text, text)

# a failed sample is listed, and the statistics need two samples that ran
text = None
try:
    text = pi_mismatch.record("tt_027C_1v80", [1, 2, 3], work, {3: "ngspice exit 1"}, "abc1234")
except pi_mismatch.Failure as error:
    check("failed_sample_listed", False, str(error))
if text is not None:
    check("failed_sample_listed", "| 3 | failed: ngspice exit 1 |" in text and "2 of 3 samples ran." in text, text)
# a sweep that never ran, failed or logged an error is not measured
class Process:
    def __init__(self, code):
        self.returncode = code


class FakeRun:
    def __init__(self, process, log):
        self.process, self.name = process, "sweep"
        with open(os.path.join(work, "sweep.log"), "w") as handle:
            handle.write(log)

    def path(self, name):
        return os.path.join(work, name)


check("clean_sweep_measured", pi_mismatch.sweep_problem(FakeRun(Process(0), "ok\n")) is None)
check("unrun_sweep_refused", pi_mismatch.sweep_problem(FakeRun(None, "ok\n")) is not None)
check("failed_sweep_refused", "exit 1" in (pi_mismatch.sweep_problem(FakeRun(Process(1), "ok\n")) or ""))
check("logged_error_refused", pi_mismatch.sweep_problem(FakeRun(Process(0), "Error: singular matrix\n"))
      is not None)
refuses("missing_table_refused", lambda: pi_mismatch.record("tt_027C_1v80", [1, 4], work, {}, "abc1234"))
finish()
PY

echo "test_pi_mismatch.sh: $failures failures"

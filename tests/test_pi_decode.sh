#!/usr/bin/env bash
# Tests of the PI code decode shared by the pi and lane benches
set -uo pipefail
cd "$(dirname "$0")/.."
echo "test_pi_decode: checking 64 codes"
python3 - <<'PYTHON'
import sys
sys.path.insert(0, "benches")
import codes

failures = 0
def report(name, passed, detail=""):
    global failures
    print(f"PASS {name}" if passed else f"FAIL {name}: {detail}")
    failures += 0 if passed else 1

table = [codes.pi_decode(code) for code in range(64)]

# quadrant ends and a mid-quadrant code
report("code_0_all_on_i", table[0] == ([0] * 16, 0, 0), str(table[0]))
report("code_16_all_on_q", table[16] == ([1] * 16, 1, 0), str(table[16]))
report("code_32_all_on_minus_i", table[32] == ([0] * 16, 1, 1), str(table[32]))
report("code_48_all_on_minus_q", table[48] == ([1] * 16, 0, 1), str(table[48]))
report("code_8_half_on_q", sum(table[8][0]) == 8, str(table[8]))

# one cell a step, and a sign only where its pair is empty on one side of the step
steps, signs = [], []
for code in range(64):
    (therm_a, si_a, sq_a), (therm_b, si_b, sq_b) = table[code], table[(code + 1) % 64]
    moved = sum(a != b for a, b in zip(therm_a, therm_b))
    if moved != 1:
        steps.append(f"{code}->{(code + 1) % 64} moves {moved}")
    # a pair is empty when every cell is on the other side (t high for I, t low for Q)
    if si_a != si_b and not (all(therm_a) or all(therm_b)):
        signs.append(f"si at {code}")
    if sq_a != sq_b and not (not any(therm_a) or not any(therm_b)):
        signs.append(f"sq at {code}")
report("one_cell_per_step", not steps, ", ".join(steps))
report("sign_changes_only_on_empty_pair", not signs, ", ".join(signs))

# codes outside the range must fail
for bad in (-1, 64):
    try:
        codes.pi_decode(bad)
        report(f"code_{bad}_refused", False, "accepted")
    except ValueError:
        report(f"code_{bad}_refused", True)
sys.exit(1 if failures else 0)
PYTHON

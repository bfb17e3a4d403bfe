#!/usr/bin/env bash
# Tests of the pi bench's phase arithmetic
set -uo pipefail
cd "$(dirname "$0")/.."
source benches/pi_phase.sh
failures=0

check() {
    local name=$1 got=$2 want=$3
    if [ "$got" = "$want" ]; then echo "PASS $name"; else echo "FAIL $name: got '$got', want '$want'"; failures=$((failures + 1)); fi
}

check_fails() {
    local name=$1; shift
    if "$@" > /dev/null 2>&1; then echo "FAIL $name: accepted"; failures=$((failures + 1)); else echo "PASS $name"; fi
}

echo "test_pi_phase: phase wrap"
check phase_inside "$(phase 12.25e-9 500)" "750.000"
check phase_before_reference "$(phase 0.05e-9 100.5)" "949.500"
check phase_above_period "$(phase 13.6004e-9 600)" "0.400"
check phase_factor "$(phase 12.2e-9 0)" "200.000"
check_fails phase_missing_time phase "" 100

echo "test_pi_phase: buffer edge after the crossing"
check after_first_follows "$(after 1.0e-9 1.2e-9 2.2e-9)" "1.2e-9"
check after_first_precedes "$(after 1.3e-9 1.2e-9 2.2e-9)" "2.2e-9"
check after_mixed_exponents "$(after 9.9e-10 1.0e-9 2.0e-9)" "1.0e-9"
check_fails after_none_follows after 3.0e-9 1.2e-9 2.2e-9
check_fails after_missing_edge after 1.0e-9 1.2e-9 ""

echo "test_pi_phase: $failures failures"
[ "$failures" -eq 0 ]

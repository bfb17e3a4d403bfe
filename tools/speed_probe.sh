#!/usr/bin/env bash
# Speed probe
set -euo pipefail
out=${1:?usage: speed_probe.sh OUT_FILE}

# take the first CPU that this process may run on
core=$(python3 -c 'import os; print(min(os.sched_getaffinity(0)))')

# time a fixed loop alone on that CPU
TIMEFORMAT=%R
seconds=$( { time taskset -c "$core" python3 -c '
total = 0
for index in range(20_000_000):
    total += index % 7
assert total == 59_999_997
' ; } 2>&1 )
[[ "$seconds" =~ ^[0-9]+\.[0-9]+$ ]] || { echo "speed probe: the loop failed: $seconds" >&2; exit 1; }
mkdir -p "$(dirname "$out")"
echo "$seconds" > "$out"
echo "speed probe: the fixed loop took $seconds s on CPU $core"

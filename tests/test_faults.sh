#!/usr/bin/env bash
# Planted faults of the sign-off configuration against the tree
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

# list each fault's name and patch
faults=$(python3 - <<'PY'
import tomllib
with open("signoff/rx.toml", "rb") as handle:
    config = tomllib.load(handle)
for fault in config.get("fault", []):
    print(fault["name"], fault["patch"])
PY
) || { fail "faults_listed" "signoff/rx.toml could not be read"; exit 1; }
[ -n "$faults" ] || { fail "faults_listed" "signoff/rx.toml plants no fault"; exit 1; }

# Check that each patch still applies, because sign-off plants it in a copy of this tree
echo "test_faults: patches against the tree"
while read -r name patch; do
    if [ ! -s "$patch" ]; then
        fail "fault_${name}_applies" "$patch is missing"
    elif git apply --check "$patch" 2> /dev/null; then
        pass "fault_${name}_applies"
    else
        fail "fault_${name}_applies" "$patch does not apply to the tree"
    fi
done <<< "$faults"

exit $((failures > 0))

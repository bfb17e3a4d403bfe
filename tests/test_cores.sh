#!/usr/bin/env bash
# Core count tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# lay out a status file and no cgroup files
reset_files() {
    rm -rf "$work/v1" && mkdir -p "$work/v1"
    rm -f "$work/cpu.max"
    printf 'Name:\tbash\nCpus_allowed:\tff\nCpus_allowed_list:\t%s\nMems_allowed_list:\t0\n' "${1:-0-7}" > "$work/status"
}

v2() { echo "$1" > "$work/cpu.max"; }
v1() { echo "$1" > "$work/v1/cpu.cfs_quota_us"; echo "$2" > "$work/v1/cpu.cfs_period_us"; }
cores() { bash tools/cpu_cores.sh "$work/status" "$work/cpu.max" "$work/v1/cpu.cfs_quota_us" "$work/v1/cpu.cfs_period_us" 2> "$work/err"; }

# case NAME EXPECTED: the script must print exactly EXPECTED and exit 0
expect() {
    local name=$1 expected=$2 out code
    out=$(cores); code=$?
    if [ "$code" -eq 0 ] && [ "$out" = "$expected" ]; then
        pass "$name"
    else
        fail "$name" "expected '$expected', got '$out' (exit $code): $(tr '\n' ' ' < "$work/err")"
    fi
}

# case NAME: the script must fail
refuse() {
    local name=$1 out
    if out=$(cores); then
        fail "$name" "accepted it and printed '$out'"
    elif ! grep -q '^cpu_cores.sh: ' "$work/err"; then
        fail "$name" "failed without saying why: $(tr '\n' ' ' < "$work/err")"
    else
        pass "$name"
    fi
}

echo "test_cores: cgroup v2"
reset_files; v2 "max 100000"; expect cores_v2_no_quota "8"
reset_files; v2 "200000 100000"; expect cores_v2_two "2 0,1"
reset_files; v2 "150000 100000"; expect cores_v2_rounds_down "1 0"
reset_files; v2 "50000 100000"; expect cores_v2_at_least_one "1 0"
reset_files 0-3; v2 "1600000 100000"; expect cores_v2_above_affinity "4"
reset_files 0-3; v2 "400000 100000"; expect cores_v2_equal_affinity "4"

echo "test_cores: cgroup v1"
reset_files; v1 -1 100000; expect cores_v1_no_quota "8"
reset_files; v1 300000 100000; expect cores_v1_three "3 0,1,2"
reset_files 0-1; v1 300000 100000; expect cores_v1_above_affinity "2"

echo "test_cores: both versions, either smaller"
reset_files; v2 "200000 100000"; v1 300000 100000; expect cores_v2_smaller "2 0,1"
reset_files; v2 "500000 100000"; v1 300000 100000; expect cores_v1_smaller "3 0,1,2"
reset_files; v2 "max 100000"; v1 300000 100000; expect cores_v1_only_quota "3 0,1,2"

echo "test_cores: affinity lists"
reset_files "2,4-6,9"; v2 "200000 100000"; expect cores_first_of_affinity "2 2,4"
reset_files "3"; expect cores_single_cpu "1"
reset_files "0-1"; v2 "0150000 100000"; expect cores_leading_zero "1 0"

echo "test_cores: missing files"
reset_files; expect cores_no_cgroup_files "8"
reset_files; echo 300000 > "$work/v1/cpu.cfs_quota_us"; refuse cores_v1_without_period
reset_files; echo 100000 > "$work/v1/cpu.cfs_period_us"; refuse cores_v1_without_quota
reset_files; rm "$work/status"; refuse cores_no_status

echo "test_cores: garbled files"
while IFS=: read -r label text; do
    reset_files; v2 "$text"; refuse "cores_v2_$label"
done <<'END'
bare_max:max
word_quota:fast 100000
no_period:100000
empty:
zero_quota:0 100000
zero_period:100000 0
third_field:200000 100000 1
negative_quota:-1 100000
float_quota:2e5 100000
END
reset_files; printf '200000 100000\nmax 100000\n' > "$work/cpu.max"; refuse cores_v2_two_lines
while IFS=: read -r label text; do
    reset_files; v1 "$text" 100000; refuse "cores_v1_$label"
done <<'END'
negative_quota:-2
empty_quota:
max_quota:max
float_quota:1.5e5
zero_quota:0
END
reset_files; v1 300000 "never"; refuse cores_v1_garbled_period
reset_files "0-x"; refuse cores_garbled_affinity
reset_files "5-2"; refuse cores_reversed_affinity
reset_files; sed -i '/Cpus_allowed_list/d' "$work/status"; refuse cores_no_affinity_line
if bash tools/cpu_cores.sh "$work/status" "$work/cpu.max" > /dev/null 2>&1; then
    fail cores_too_few_arguments "ran with two arguments"
else
    pass cores_too_few_arguments
fi

echo "test_cores: this process pinned to one CPU"
first=$(awk '/^Cpus_allowed_list:/ { split($2, list, /[-,]/); print list[1] }' /proc/self/status)
out=$(taskset -c "$first" bash tools/cpu_cores.sh /proc/self/status "$work/none" "$work/none" "$work/none" 2> "$work/err")
if [ "$out" = 1 ] && grep -q "^cores: affinity $first (1 CPU)$" "$work/err"; then
    pass cores_real_affinity
else
    fail cores_real_affinity "taskset -c $first gave '$out': $(tr '\n' ' ' < "$work/err")"
fi

[ "$failures" -eq 0 ]

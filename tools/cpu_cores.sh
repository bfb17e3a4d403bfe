#!/usr/bin/env bash
# Cores that a run may use
set -euo pipefail
usage="usage: cpu_cores.sh STATUS CPU_MAX CFS_QUOTA CFS_PERIOD (for example /proc/self/status /sys/fs/cgroup/cpu.max /sys/fs/cgroup/cpu/cpu.cfs_quota_us /sys/fs/cgroup/cpu/cpu.cfs_period_us)"
[ "$#" -eq 4 ] || { echo "$usage" >&2; exit 2; }
status_file=$1 cpu_max=$2 cfs_quota=$3 cfs_period=$4

die() { echo "cpu_cores.sh: $*" >&2; exit 1; }
report() { echo "cores: $*" >&2; }

# read a file of exactly one line
one_line() {
    local file=$1 text
    [ -r "$file" ] || die "cannot read $file"
    text=$(< "$file")
    [[ -n "$text" && "$text" != *$'\n'* ]] || die "$file does not hold exactly one line"
    printf '%s' "$text"
}

# check a count of microseconds and print it in decimal
count() {
    local value=$1 file=$2
    [[ "$value" =~ ^[0-9]{1,15}$ ]] && [ "$((10#$value))" -gt 0 ] || die "$file: '$value' is not a positive count"
    echo "$((10#$value))"
}

# expand the affinity list, such as 0-3,6
[ -r "$status_file" ] || die "cannot read $status_file"
affinity=""
while IFS=$' \t' read -r key value; do
    if [ "$key" = "Cpus_allowed_list:" ]; then affinity=$value; break; fi
done < "$status_file"
[ -n "$affinity" ] || die "$status_file has no Cpus_allowed_list line"
[[ "$affinity" =~ ^[0-9]+(-[0-9]+)?(,[0-9]+(-[0-9]+)?)*$ ]] || die "$status_file: garbled CPU list '$affinity'"
cpus=()
IFS=, read -ra ranges <<< "$affinity"
for range in "${ranges[@]}"; do
    first=$((10#${range%-*})) last=$((10#${range#*-}))
    [ "$first" -le "$last" ] || die "$status_file: reversed range $range"
    for ((cpu = first; cpu <= last; cpu++)); do cpus+=("$cpu"); done
done
if [ "${#cpus[@]}" -eq 1 ]; then unit=CPU; else unit=CPUs; fi
report "affinity $affinity (${#cpus[@]} $unit)"

# cgroup v2 quota
# The root cgroup and a cgroup without the cpu controller have no cpu.max, and
# neither limits the run, so a missing cpu.max means no v2 quota.
quotas=()
if [ -e "$cpu_max" ]; then
    line=$(one_line "$cpu_max")
    read -r quota period extra <<< "$line"
    [ -z "${extra:-}" ] && [ -n "${period:-}" ] || die "$cpu_max: expected 'QUOTA PERIOD' or 'max PERIOD'"
    period=$(count "$period" "$cpu_max")
    if [ "$quota" = max ]; then
        report "cgroup v2 quota none ($cpu_max)"
    else
        quota=$(count "$quota" "$cpu_max")
        quotas+=("$quota $period")
        report "cgroup v2 quota $((quota / period)).$(printf '%02d' $((quota * 100 / period % 100))) cores ($cpu_max)"
    fi
else
    report "cgroup v2 quota none (no $cpu_max)"
fi

# cgroup v1 quota
# The cpu controller always gives both files, so one without the other is a wrong path.
if [ -e "$cfs_quota" ] || [ -e "$cfs_period" ]; then
    [ -e "$cfs_quota" ] || die "$cfs_period exists but $cfs_quota does not"
    [ -e "$cfs_period" ] || die "$cfs_quota exists but $cfs_period does not"
    quota=$(one_line "$cfs_quota")
    period=$(one_line "$cfs_period")
    period=$(count "$period" "$cfs_period")
    if [ "$quota" = -1 ]; then
        report "cgroup v1 quota none ($cfs_quota)"
    else
        quota=$(count "$quota" "$cfs_quota")
        quotas+=("$quota $period")
        report "cgroup v1 quota $((quota / period)).$(printf '%02d' $((quota * 100 / period % 100))) cores ($cfs_quota)"
    fi
else
    report "cgroup v1 quota none (no $cfs_quota)"
fi

# take the fewest cores, rounding a quota down but to at least one
cores=${#cpus[@]}
for pair in "${quotas[@]}"; do
    read -r quota period <<< "$pair"
    allowed=$((quota / period))
    if [ "$allowed" -lt 1 ]; then allowed=1; fi
    if [ "$allowed" -lt "$cores" ]; then cores=$allowed; fi
done
report "using $cores"

# print the count, then the CPUs to pin to when the quota allows fewer than the affinity holds
if [ "$cores" -lt "${#cpus[@]}" ]; then
    pin=$(IFS=,; echo "${cpus[*]:0:cores}")
    echo "$cores $pin"
else
    echo "$cores"
fi

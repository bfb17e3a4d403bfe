#!/usr/bin/env bash
# Build packages
set -euo pipefail
usage="usage: setup.sh [--check] LIST (--check reports what is missing and installs nothing)"

check_only=0
if [ "${1:-}" = --check ]; then check_only=1; shift; fi
[ "$#" -eq 1 ] || { echo "$usage" >&2; exit 2; }
list=$1

die() { echo "setup: $*" >&2; exit 1; }

# read the list
[ -r "$list" ] || die "cannot read $list"
debian=() pypi_names=() pypi_versions=() pypi_modules=()
number=0
while IFS= read -r line || [ -n "$line" ]; do
    number=$((number + 1))
    [[ "$line" =~ ^[[:space:]]*(#.*)?$ ]] && continue
    read -ra fields <<< "$line"
    case "${fields[0]}" in
        debian)
            [ "${#fields[@]}" -eq 2 ] && [[ "${fields[1]}" =~ ^[a-z0-9][a-z0-9+.-]+$ ]] \
                || die "$list:$number: expected 'debian NAME', got '$line'"
            debian+=("${fields[1]}") ;;
        pypi)
            [[ "${#fields[@]}" -eq 2 || "${#fields[@]}" -eq 3 ]] \
                && [[ "${fields[1]}" =~ ^([A-Za-z0-9][A-Za-z0-9._-]*)==([0-9][0-9A-Za-z.+!]*)$ ]] \
                || die "$list:$number: expected 'pypi NAME==VERSION [MODULE]', got '$line'"
            pypi_names+=("${BASH_REMATCH[1]}")
            pypi_versions+=("${BASH_REMATCH[2]}")
            module=${fields[2]:-${BASH_REMATCH[1]}}
            [[ "$module" =~ ^[A-Za-z_][A-Za-z0-9_]*(\.[A-Za-z_][A-Za-z0-9_]*)*$ ]] \
                || die "$list:$number: '$module' is not a Python module name"
            pypi_modules+=("$module") ;;
        *)
            die "$list:$number: unknown kind '${fields[0]}' (debian or pypi)" ;;
    esac
done < "$list"
total=$((${#debian[@]} + ${#pypi_names[@]}))
[ "$total" -gt 0 ] || die "$list names no package"

# find the Debian packages that dpkg does not list as installed
missing_debian=()
if [ "${#debian[@]}" -gt 0 ]; then
    command -v dpkg-query > /dev/null || die "dpkg-query not found, so the Debian packages of $list cannot be checked"
    for name in "${debian[@]}"; do
        status=$(dpkg-query -W -f='${Status}\n' "$name" 2> /dev/null) || true
        if ! grep -qx 'install ok installed' <<< "$status"; then
            echo "setup: missing Debian package $name"
            missing_debian+=("$name")
        fi
    done
fi

# find the PyPI packages that python3 cannot import at their version
missing_pypi=()
for index in "${!pypi_names[@]}"; do
    spec="${pypi_names[index]}==${pypi_versions[index]}"
    if command -v python3 > /dev/null; then
        why=$(python3 - "${pypi_modules[index]}" "${pypi_names[index]}" "${pypi_versions[index]}" 2>&1 <<'PY'
import importlib
import importlib.metadata
import sys

module, name, version = sys.argv[1:]
try:
    importlib.import_module(module)
except Exception as error:
    sys.exit(f"cannot import {module}: {error}")
try:
    found = importlib.metadata.version(name)
except importlib.metadata.PackageNotFoundError:
    sys.exit(f"{module} imports but {name} is not an installed distribution")
if found != version:
    sys.exit(f"version {found} is installed")
PY
        ) && continue
    else
        why="no python3"
    fi
    echo "setup: missing PyPI package $spec (${why:-python3 failed})"
    missing_pypi+=("$spec")
done

if [ "$((${#missing_debian[@]} + ${#missing_pypi[@]}))" -eq 0 ]; then
    if [ "$total" -eq 1 ]; then unit=package; else unit=packages; fi
    echo "setup: all $total $unit of $list present, nothing to install"
    exit 0
fi
[ "$check_only" -eq 0 ] || exit 1

# install the Debian packages first, since python3 is one of them
if [ "${#missing_debian[@]}" -gt 0 ]; then
    command -v apt-get > /dev/null || die "no apt-get to install ${missing_debian[*]}"
    [ "$(id -u)" -eq 0 ] || die "apt-get needs root: run 'sudo apt-get install ${missing_debian[*]}' or make setup as root"
    echo "setup: installing ${missing_debian[*]} with apt-get"
    apt-get update -qq > /dev/null || die "apt-get update failed"
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_debian[@]}" > /dev/null \
        || die "apt-get install ${missing_debian[*]} failed"
fi

# install the PyPI packages at their pinned versions
if [ "${#missing_pypi[@]}" -gt 0 ]; then
    python3 -m pip --version > /dev/null 2>&1 || die "python3 has no pip to install ${missing_pypi[*]}"
    echo "setup: installing ${missing_pypi[*]} with pip"
    python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore "${missing_pypi[@]}" \
        || die "pip install ${missing_pypi[*]} failed"
fi

# check again in a fresh process
bash "$0" --check "$list" || die "packages are still missing after the install"

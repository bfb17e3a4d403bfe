#!/usr/bin/env bash
# Project test runner
set -uo pipefail
cd "$(dirname "$0")/.."

misses_file=tests/known_misses.txt
passed=0
failed=0
listed=0
declare -a failures=()

# read listed misses: first word is the case name
declare -A known=()
if [ -f "$misses_file" ]; then
  while read -r name _; do
    [[ -z "$name" || "$name" == \#* ]] && continue
    known[$name]=1
  done < "$misses_file"
fi

# score one test's output and exit code
score() {
  local label=$1 log=$2 code=$3 cases=0
  while IFS= read -r line; do
    case "$line" in
      PASS\ *) passed=$((passed + 1)); cases=$((cases + 1)) ;;
      FAIL\ *)
        cases=$((cases + 1))
        name=${line#FAIL }; name=${name%%:*}
        if [ -n "${known[$name]:-}" ]; then
          listed=$((listed + 1)); echo "  listed miss: $line"
        else
          failed=$((failed + 1)); failures+=("$label: $line")
        fi ;;
    esac
  done < "$log"
  if [ "$cases" -eq 0 ]; then
    failed=$((failed + 1)); failures+=("$label: ran no case (exit $code)")
  elif [ "$code" -ne 0 ] && ! grep -q '^FAIL ' "$log"; then
    failed=$((failed + 1)); failures+=("$label: exit $code with no failed case")
  fi
}

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# run compiled tests, then scripted ones
for test in build/bin/test_* tests/test_*.sh; do
  [ -e "$test" ] || continue
  label=$(basename "$test")
  echo "== $label"
  if [[ "$test" == *.sh ]]; then bash "$test" > "$tmp/log" 2>&1; else "$test" > "$tmp/log" 2>&1; fi
  code=$?
  cat "$tmp/log"
  score "$label" "$tmp/log" "$code"
done

if [ "${#failures[@]}" -gt 0 ]; then
  echo "Failures:"
  printf '  %s\n' "${failures[@]}"
fi
echo "Listed misses: $listed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]

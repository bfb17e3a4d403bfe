#!/usr/bin/env bash
# Transistor words through the logic, and the lane's agreement figures
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

model=build/bin/rxmodel
measure=build/bin/rxmeasure
for file in "$model" "$measure"; do
    [ -x "$file" ] || { fail transistor_check_inputs "missing $file"; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# write PRBS7 bits as half-words, d0 first, with edges equal to the data
half_words() {
    awk -v flip="${1:-0}" -v reverse="${2:-0}" '
        { bit[NR - 1] = $1 }
        END {
            for (w = 0; (w + 1) * 8 <= NR; ++w) {
                data = ""
                for (k = 0; k < 8; ++k) {
                    n = w * 8 + (reverse ? 7 - k : k)
                    b = bit[n]
                    if (n + 1 == flip) b = 1 - b
                    data = data b
                }
                printf "%.4g %s %s\n", 1e-8 + w * 4e-9, data, data
            }
        }'
}
"$measure" prbs --bits 400 > "$work/bits.txt"

# check one stream, then one of its figures
words() {
    "$model" words --in "$work/$1.txt" > "$work/$1.out" 2> "$work/$1.err"
}
expect_figure() {
    local case_name=$1 stream=$2 name=$3 want=$4
    if [ "$(figure "$name" "$work/$stream.out")" = "$want" ]; then
        pass "$case_name"
    else
        fail "$case_name" "$(tr '\n' ' ' < "$work/$stream.out")"
    fi
}

echo "test_transistor_check: clean PRBS7"
half_words < "$work/bits.txt" > "$work/clean.txt"
words clean
# 25 words, of which the checker needs 8 clean ones and two clocks to lock
bits=$(figure checker_bits "$work/clean.out")
if [ "$(figure checker_errors "$work/clean.out")" = 0 ] && [ "${bits:-0}" -ge 224 ] && [ "${bits:-0}" -le 256 ] \
   && [ "$(figure checker_lost_lock "$work/clean.out")" = 0 ]; then
    pass words_clean_stream_locks
else
    fail words_clean_stream_locks "$(tr '\n' ' ' < "$work/clean.out")"
fi

echo "test_transistor_check: one flipped bit, reversed columns and a dead lane"
half_words 300 < "$work/bits.txt" > "$work/flipped.txt"
half_words 398 < "$work/bits.txt" > "$work/flipped_last.txt"
half_words 0 1 < "$work/bits.txt" > "$work/reversed.txt"
awk '{ print 0 }' "$work/bits.txt" | half_words > "$work/dead.txt"
for stream in flipped flipped_last reversed dead; do
    words "$stream"
done
expect_figure words_one_error_counted_once flipped checker_errors 1
expect_figure words_error_in_last_word_counted flipped_last checker_errors 1
expect_figure words_reversed_columns_never_lock reversed checker_bits 0
expect_figure words_dead_lane_never_locks dead checker_bits 0

echo "test_transistor_check: refused inputs"
refused() {
    local name=$1
    shift
    "$@" > /dev/null 2>&1
    local status=$?
    if [ "$status" = 2 ]; then pass "$name"; else fail "$name" "exit $status"; fi
}
refused words_missing_file "$model" words --in "$work/no_such_file.txt"
{ head -5 "$work/clean.txt"; echo "2.1e-08 0110x001 01100001"; } > "$work/garbled.txt"
refused words_garbled_sample "$model" words --in "$work/garbled.txt"
{ head -5 "$work/clean.txt"; echo "2.1e-08 0110001 01100001"; } > "$work/short.txt"
refused words_short_column "$model" words --in "$work/short.txt"
: > "$work/empty.txt"
refused words_empty_file "$model" words --in "$work/empty.txt"
refused wave_bad_boost "$model" wave --char build/model/synthetic --channel long --boost 32 --bits 10 --out "$work/w.txt"
refused wave_bad_channel "$model" wave --char build/model/synthetic --channel beyond --boost 3 --bits 10 --out "$work/w.txt"
refused wave_missing_tables "$model" wave --char "$work/none" --channel short --boost 3 --bits 10 --out "$work/w.txt"

echo "test_transistor_check: agreement and offset figures"
python3 tests/cases/lane/agreement_cases.py || failures=$((failures + 1))

exit $((failures > 0))

#!/usr/bin/env bash
# Model bench outcome tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

model=build/bin/rxmodel
tables=build/model/synthetic
for file in "$model" "$tables/slicers.txt"; do
    [ -e "$file" ] || { fail model_outcome_inputs "missing $file"; exit 1; }
done
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# give every slicer an offset far beyond the eye, so no setting can train
echo "test_model_outcome: slicers 400 mV off"
cp -r "$tables" "$work/dead"
awk '/^#/ { print; next } { print $1, 400, $3 }' "$tables/slicers.txt" > "$work/dead/slicers.txt"
"$model" model --char "$work/dead" --out "$work/dead_out" --words 256 > "$work/dead.out" 2> "$work/dead.err"
status=$?
figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
if [ "$status" -eq 0 ]; then pass untrained_lane_is_a_result; else fail untrained_lane_is_a_result "exit $status"; fi
if [ "$(figure trained_long "$work/dead.out")" = 0 ] && [ "$(figure trained_short "$work/dead.out")" = 0 ]; then
    pass untrained_lane_flags
else
    fail untrained_lane_flags "trained_long $(figure trained_long "$work/dead.out"), trained_short $(figure trained_short "$work/dead.out")"
fi
if [ "$(figure ber_decades "$work/dead.out")" = 0 ] && [ "$(figure failed_runs "$work/dead.out")" = 8 ]; then
    pass untrained_lane_counts_zero_decades
else
    fail untrained_lane_counts_zero_decades "ber_decades $(figure ber_decades "$work/dead.out"), failed_runs $(figure failed_runs "$work/dead.out")"
fi

if [ "$(figure bathtub_trimmed_ui "$work/dead.out")" = 0 ]; then
    pass untrained_lane_closes_trimmed_bathtub
else
    fail untrained_lane_closes_trimmed_bathtub "bathtub_trimmed_ui $(figure bathtub_trimmed_ui "$work/dead.out")"
fi

# a garbled slicer table must stop the command
echo "test_model_outcome: garbled slicer table"
cp -r "$tables" "$work/garbled"
sed -i 's/^1 .*/1 fast 25.0/' "$work/garbled/slicers.txt"
"$model" model --char "$work/garbled" --out "$work/garbled_out" --words 256 > "$work/garbled.out" 2>&1
status=$?
if [ "$status" -eq 2 ] && ! grep -q '^ber_decades' "$work/garbled.out"; then
    pass garbled_table_stops
else
    fail garbled_table_stops "exit $status"
fi

# a garbled or missing trim sweep must stop the command
for kind in garbled missing; do
    echo "test_model_outcome: $kind trim table"
    cp -r "$tables" "$work/trim_$kind"
    if [ "$kind" = garbled ]; then
        sed -i 's/^2 8 .*/2 8 steep/' "$work/trim_$kind/trim.txt"
    else
        rm "$work/trim_$kind/trim.txt"
    fi
    "$model" model --char "$work/trim_$kind" --out "$work/trim_${kind}_out" --words 256 > "$work/trim_$kind.out" 2>&1
    status=$?
    if [ "$status" -eq 2 ] && ! grep -q '^ber_decades' "$work/trim_$kind.out" && grep -q 'trim.txt' "$work/trim_$kind.out"; then
        pass "${kind}_trim_table_stops"
    else
        fail "${kind}_trim_table_stops" "exit $status"
    fi
done

[ "$failures" -eq 0 ]

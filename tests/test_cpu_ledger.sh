#!/usr/bin/env bash
# CPU ledger tests
set -u
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# lay out a run with two command benches and known times
make_run() {
    rm -rf "$work/run" && mkdir -p "$work/run/spec/lane/tt" "$work/run/spec/model/ss" "$work/run/spec/term/tt"
    printf 'x = 1\ncharacterise_cpu_s = 150.0\nbench_cpu_s = 600.0\n' > "$work/run/spec/lane/tt/command.log"
    printf 'bench_cpu_s = 120.0\nother = 2\n' > "$work/run/spec/model/ss/command.log"
    printf 'return_loss_db = 25\n' > "$work/run/spec/term/tt/command.log"
    echo "100.0 20.0 50.0" > "$work/test.txt"
    echo "900.0 60.0 300.0" > "$work/signoff.txt"
    echo "50.0 10.0 40.0" > "$work/ctle.txt"
    echo "1.5" > "$work/probe_start.txt"
    echo "2.5" > "$work/probe_end.txt"
}

run_ledger() {
    python3 tools/cpu_ledger.py --run "$work/run" --test-time "$work/test.txt" --signoff-time "$work/signoff.txt" \
        --ctle-time "$work/ctle.txt" --probe-start "$work/probe_start.txt" --probe-end "$work/probe_end.txt"
}

echo "test_cpu_ledger: known run"
make_run
out=$(run_ledger 2>&1)
if grep -q '^| spec/lane/tt | 10.0 | 2.5 | 5.0 |$' <<< "$out" && grep -q '^| spec/model/ss | 2.0 |  | 1.0 |$' <<< "$out" \
    && grep -q 'the rest of the run) | 4.0 |  | 2.0 |$' <<< "$out" && grep -q '^| project tests.* | 2.0 |  | 1.0 |$' <<< "$out" \
    && grep -q '^| drawn CTLE stage.* | 1.0 |  | 0.5 |$' <<< "$out" && grep -q 'together | 19.0 |  | 9.5 |$' <<< "$out" \
    && grep -q '1.500 s at the start and 2.500 s at the end' <<< "$out"; then
    pass ledger_known_run
else
    fail ledger_known_run "unexpected table: $out"
fi
if grep -q 'term' <<< "$out"; then
    fail ledger_skips_decks "a bench with no bench_cpu_s was listed"
else
    pass ledger_skips_decks
fi

echo "test_cpu_ledger: benches that outrun the total"
make_run
echo "500.0 0.0 300.0" > "$work/signoff.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_refuses_overrun "accepted benches above the total"; else pass ledger_refuses_overrun; fi

echo "test_cpu_ledger: missing and garbled inputs"
make_run
rm "$work/signoff.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_missing_time "ran with no sign-off time"; else pass ledger_missing_time; fi
make_run
rm "$work/ctle.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_missing_ctle_time "ran with no CTLE sign-off time"; else pass ledger_missing_ctle_time; fi
make_run
echo "garbled" > "$work/test.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_garbled_time "read a garbled time"; else pass ledger_garbled_time; fi
make_run
printf 'bench_cpu_s = fast\n' > "$work/run/spec/lane/tt/command.log"
if run_ledger > /dev/null 2>&1; then fail ledger_garbled_figure "read a garbled figure"; else pass ledger_garbled_figure; fi
make_run
printf 'characterise_cpu_s = slow\nbench_cpu_s = 600.0\n' > "$work/run/spec/lane/tt/command.log"
if run_ledger > /dev/null 2>&1; then fail ledger_garbled_characterisation "read a garbled characterisation time"; else pass ledger_garbled_characterisation; fi
make_run
rm "$work/probe_end.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_missing_probe "ran with no end probe"; else pass ledger_missing_probe; fi
make_run
echo "fast" > "$work/probe_start.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_garbled_probe "read a garbled probe"; else pass ledger_garbled_probe; fi
make_run
echo "0" > "$work/probe_start.txt"
if run_ledger > /dev/null 2>&1; then fail ledger_zero_probe "read a zero probe"; else pass ledger_zero_probe; fi
make_run
rm -rf "$work/run"
if run_ledger > /dev/null 2>&1; then fail ledger_missing_run "ran with no run folder"; else pass ledger_missing_run; fi

[ "$failures" -eq 0 ]

#!/usr/bin/env python3
"""CPU ledger of a sign-off run"""
import argparse
import os
import re
import sys

FIGURE = re.compile(r"^(bench_cpu_s|characterise_cpu_s)\s*=\s*(\S+)\s*$")


class LedgerError(Exception):
    pass


def read_time(path):
    """User plus system seconds and wall seconds from a /usr/bin/time -f '%U %S %e' file"""
    if not os.path.exists(path):
        raise LedgerError(f"{path} is missing")
    lines = [line for line in open(path) if line.strip()]
    if not lines:
        raise LedgerError(f"{path} is empty")
    fields = lines[-1].split()
    try:
        user, system, wall = (float(field) for field in fields)
    except ValueError:
        raise LedgerError(f"{path}: garbled line '{lines[-1].strip()}'") from None
    return user + system, wall


def read_probe(path):
    """Seconds of the speed probe's loop from its one-line file"""
    if not os.path.exists(path):
        raise LedgerError(f"{path} is missing")
    lines = [line.strip() for line in open(path) if line.strip()]
    try:
        seconds = float(lines[-1]) if len(lines) == 1 else None
    except ValueError:
        seconds = None
    if seconds is None or seconds <= 0:
        raise LedgerError(f"{path}: expected one positive number of seconds")
    return seconds


def bench_times(run_folder):
    """bench_cpu_s and characterise_cpu_s (or None) of every command bench run under the folder, keyed by its path"""
    if not os.path.isdir(run_folder):
        raise LedgerError(f"{run_folder} is missing")
    found = {}
    for folder, _, files in os.walk(run_folder):
        if "command.log" not in files:
            continue
        values = {}
        for line in open(os.path.join(folder, "command.log"), errors="replace"):
            match = FIGURE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise LedgerError(f"{folder}/command.log: garbled '{line.strip()}'") from None
        if "bench_cpu_s" in values:
            found[os.path.relpath(folder, run_folder)] = (values["bench_cpu_s"], values.get("characterise_cpu_s"))
    return found


def ledger(run_folder, test_time, signoff_time, ctle_time):
    """Rows of (label, CPU seconds) and the run's totals"""
    test_cpu, _ = read_time(test_time)
    ctle_cpu, _ = read_time(ctle_time)
    signoff_cpu, signoff_wall = read_time(signoff_time)
    benches = bench_times(run_folder)
    if not benches:
        raise LedgerError(f"no command bench under {run_folder} printed bench_cpu_s")
    counted = sum(total for total, _ in benches.values())
    if counted > signoff_cpu * 1.05:
        raise LedgerError(f"the benches add up to {counted:.0f} s, more than the run's {signoff_cpu:.0f} s")
    rows = [(path, total, char) for path, (total, char) in sorted(benches.items())]
    rows.append(("decks, builds in faults and signoff itself (the rest of the run)", signoff_cpu - counted, None))
    return rows, test_cpu, ctle_cpu, signoff_cpu, signoff_wall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/rx")
    parser.add_argument("--test-time", default="build/cpu/test.txt")
    parser.add_argument("--signoff-time", default="build/cpu/signoff.txt")
    parser.add_argument("--ctle-time", default="build/cpu/signoff_ctle.txt")
    parser.add_argument("--probe-start", default="build/cpu/probe_start.txt")
    parser.add_argument("--probe-end", default="build/cpu/probe_end.txt")
    args = parser.parse_args()
    try:
        rows, test_cpu, ctle_cpu, signoff_cpu, signoff_wall = ledger(args.run, args.test_time, args.signoff_time,
                                                                     args.ctle_time)
        start, end = read_probe(args.probe_start), read_probe(args.probe_end)
    except LedgerError as error:
        print(f"cpu_ledger: {error}", file=sys.stderr)
        return 1

    # print the ledger as a table, each part also per second of the probe's mean
    probe = (start + end) / 2
    print(f"Speed probe: {start:.3f} s at the start and {end:.3f} s at the end of the run (mean {probe:.3f} s).")
    print()
    print("| Part | CPU minutes | of which characterisation | CPU minutes per probe second |")
    print("|---|---|---|---|")

    def row(label, seconds, char=None):
        own = "" if char is None else f"{char / 60:.1f}"
        print(f"| {label} | {seconds / 60:.1f} | {own} | {seconds / 60 / probe:.1f} |")

    row("project tests and their builds (`make test`)", test_cpu)
    row("drawn CTLE stage (`signoff run signoff/ctle.toml`)", ctle_cpu)
    for label, seconds, char in rows:
        row(label, seconds, char)
    row(f"whole `signoff run` ({signoff_wall / 60:.1f} minutes of wall time)", signoff_cpu)
    row("tests and both sign-off runs together", test_cpu + ctle_cpu + signoff_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())

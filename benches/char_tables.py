#!/usr/bin/env python3
"""Shared characterisation tables"""
import argparse
import fcntl
import hashlib
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHARACTERISE = os.path.join(ROOT, "benches", "characterise.py")
CORNER_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")
KEPT = 12


class Failure(Exception):
    pass


def say(text):
    print(f"char_tables: {text}", file=sys.stderr, flush=True)


def sources():
    """Every Python source of the benches, since the characterisation imports several of them"""
    folder = os.path.join(ROOT, "benches")
    return sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".py"))


def key_of(header, netlist, arguments, environment, source_files):
    """Digest of everything that the tables depend on"""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label} {len(data)}\n".encode())
        digest.update(data)

    # leave out comment lines, since signoff titles each bench's netlist with the bench's name
    included = []
    for label, path in (("header", header), ("netlist", netlist)):
        try:
            with open(path, "rb") as handle:
                lines = [line for line in handle.read().splitlines(True) if not line.startswith(b"*")]
        except OSError as error:
            raise Failure(f"cannot read the {label} {path}: {error.strerror}") from None
        add(label, b"".join(lines))
        included += [line.split()[1].strip(b"'\"").decode() for line in lines
                     if line.split()[:1] and line.split()[0].lower() in (b".include", b".lib")]

    # Stamp the kit's model files and the simulator by size and time, since the header names
    # them by path only and an updated kit or ngspice must not reuse older tables.
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise Failure("ngspice not found")
    for path in included + [simulator]:
        try:
            status = os.stat(path)
        except OSError as error:
            raise Failure(f"cannot read {path}: {error.strerror}") from None
        add("stamp", f"{path} {status.st_size} {status.st_mtime_ns}".encode())
    for path in source_files:
        with open(path, "rb") as handle:
            add(os.path.basename(path), handle.read())
    add("arguments", "\0".join(arguments).encode())
    add("environment", "\0".join(f"{name}={environment.get(name, '')}" for name in CORNER_VARIABLES).encode())
    return digest.hexdigest()[:24]


def prune(cache, keep):
    """Remove all but the newest finished entries"""
    entries = [os.path.join(cache, name) for name in os.listdir(cache)
               if os.path.exists(os.path.join(cache, name, "done"))]
    entries.sort(key=lambda path: os.path.getmtime(os.path.join(path, "done")), reverse=True)
    for path in entries[keep:]:
        shutil.rmtree(path, ignore_errors=True)


def shared(cache, key, out, make):
    """Copy the tables of key into out, making them first unless an earlier run finished them.

    make(folder) writes the tables into folder and returns the text that it printed. The
    entry counts only once its done file exists, so an entry of a run that stopped is made again.
    Returns (printed text, whether this call made the tables).
    """
    os.makedirs(cache, exist_ok=True)
    entry = os.path.join(cache, key)
    with open(os.path.join(cache, f"{key}.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        made = not os.path.exists(os.path.join(entry, "done"))
        if made:
            shutil.rmtree(entry, ignore_errors=True)
            os.makedirs(entry)
            printed = make(os.path.join(entry, "tables"))
            with open(os.path.join(entry, "printed.txt"), "w") as handle:
                handle.write(printed)
            with open(os.path.join(entry, "done"), "w") as handle:
                handle.write(f"made for {out}\n")
        with open(os.path.join(entry, "printed.txt")) as handle:
            printed = handle.read()
        if os.path.exists(out):
            shutil.rmtree(out)
        shutil.copytree(os.path.join(entry, "tables"), out, symlinks=True)
    return printed, made


def run_characterise(arguments):
    """A make function that runs the characterisation into a folder"""
    def make(folder):
        result = subprocess.run([sys.executable, CHARACTERISE, "--out", folder, *arguments],
                                cwd=ROOT, stdout=subprocess.PIPE, text=True)
        if result.returncode != 0:
            raise Failure(f"the characterisation failed with exit {result.returncode}")
        return result.stdout
    return make


def main():
    parser = argparse.ArgumentParser(description="characterisation tables of a corner, made once per set of inputs")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("--cache", default=os.environ.get("CHAR_CACHE", os.path.join(ROOT, "build", "char_cache")))
    parser.add_argument("rest", nargs=argparse.REMAINDER, help="further arguments of characterise.py, after --")
    args = parser.parse_args()
    rest = args.rest[1:] if args.rest[:1] == ["--"] else args.rest
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise Failure(f"{name} must be set (run through signoff)")

    # make or reuse the tables, then print what the characterisation printed
    key = key_of(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], rest, os.environ, sources())
    printed, made = shared(args.cache, key, os.path.abspath(args.out), run_characterise(rest))
    say(f"{'made' if made else 'reused'} the tables of {key} into {args.out}")
    sys.stdout.write(printed)
    print(f"characterise_reused = {0 if made else 1}")
    prune(args.cache, KEPT)


if __name__ == "__main__":
    try:
        main()
    except Failure as error:
        say(f"FAILED: {error}")
        sys.exit(1)

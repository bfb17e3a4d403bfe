#!/usr/bin/env bash
# Shared characterisation tables
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

echo "checking the key and the shared entries of benches/char_tables.py"
python3 - <<'EOF' || failures=$((failures + 1))
import multiprocessing
import os
import sys
import tempfile
import time
sys.path.insert(0, "benches")
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402
import char_tables



def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def slow_make(counter):
    def make(folder):
        with open(counter, "a") as handle:
            handle.write("made\n")
        time.sleep(0.5)
        os.makedirs(folder)
        write(os.path.join(folder, "slicers.txt"), "0 1.5 20\n")
        return "offset_mv_sd0 = 1.5\n"
    return make


def share_in_child(cache, out, counter):
    char_tables.shared(cache, "k1", out, slow_make(counter))


work = tempfile.mkdtemp()
header, netlist, source = (os.path.join(work, name) for name in ("header.spice", "cells.spice", "source.py"))
write(header, "* tt_027C_1v80\n.temp 27\n.param vdd=1.8\n")
write(netlist, "* The cells of bench model\n.subckt pi a b\n.ends\n")
write(source, "STEP = 1\n")
environment = {"SIGNOFF_CORNER": "tt_027C_1v80", "SIGNOFF_VDD": "1.8"}
base = char_tables.key_of(header, netlist, [], environment, [source])

# change each input once and see the key follow, or not for a comment line
write(netlist, "* The cells of bench lane\n.subckt pi a b\n.ends\n")
check("key_ignores_netlist_title", char_tables.key_of(header, netlist, [], environment, [source]) == base)
write(netlist, "* The cells of bench lane\n.subckt pi a c\n.ends\n")
check("key_follows_netlist", char_tables.key_of(header, netlist, [], environment, [source]) != base)
write(netlist, "* The cells of bench model\n.subckt pi a b\n.ends\n")
write(header, "* tt_027C_1v80\n.temp 27\n.param vdd=1.71\n")
check("key_follows_header", char_tables.key_of(header, netlist, [], environment, [source]) != base)
write(header, "* tt_027C_1v80\n.temp 27\n.param vdd=1.8\n")
write(source, "STEP = 2\n")
check("key_follows_source", char_tables.key_of(header, netlist, [], environment, [source]) != base)
write(source, "STEP = 1\n")
check("key_follows_arguments", char_tables.key_of(header, netlist, ["--memory"], environment, [source]) != base)
check("key_follows_corner", char_tables.key_of(header, netlist, [], dict(environment, SIGNOFF_VDD="1.71"),
                                               [source]) != base)
check("key_back_to_base", char_tables.key_of(header, netlist, [], environment, [source]) == base)
# follow a model file that the header includes, which the header names by path only
models = os.path.join(work, "models.spice")
write(models, ".param a=1\n")
write(header, f"* tt_027C_1v80\n.include {models}\n.temp 27\n.param vdd=1.8\n")
included = char_tables.key_of(header, netlist, [], environment, [source])
write(models, ".param a=2 b=3\n")
check("key_follows_included_models", char_tables.key_of(header, netlist, [], environment, [source]) != included)
os.remove(models)
try:
    char_tables.key_of(header, netlist, [], environment, [source])
    check("missing_included_models_fail", False, "gave a key")
except char_tables.Failure as error:
    check("missing_included_models_fail", "models.spice" in str(error), str(error))
write(header, "* tt_027C_1v80\n.temp 27\n.param vdd=1.8\n")
try:
    char_tables.key_of(os.path.join(work, "missing.spice"), netlist, [], environment, [source])
    check("missing_header_fails", False, "gave a key")
except char_tables.Failure:
    check("missing_header_fails", True)

# make once, then reuse, with the same tables and printed text in both folders
cache, counter = os.path.join(work, "cache"), os.path.join(work, "counter")
first, made_first = char_tables.shared(cache, "k1", os.path.join(work, "a"), slow_make(counter))
second, made_second = char_tables.shared(cache, "k1", os.path.join(work, "b"), slow_make(counter))
copied = open(os.path.join(work, "b", "slicers.txt")).read()
check("made_then_reused", made_first and not made_second, (made_first, made_second))
check("reuse_same_output", first == second == "offset_mv_sd0 = 1.5\n" and copied == "0 1.5 20\n", (first, second, copied))
check("made_once", open(counter).read().count("made") == 1, open(counter).read())


# leave no entry behind a make that fails, and make it again next time
def broken(folder):
    os.makedirs(folder)
    raise char_tables.Failure("the characterisation failed with exit 1")


try:
    char_tables.shared(cache, "k2", os.path.join(work, "c"), broken)
    check("failed_make_raises", False, "returned")
except char_tables.Failure:
    check("failed_make_raises", True)
_, made = char_tables.shared(cache, "k2", os.path.join(work, "c"), slow_make(counter))
check("failed_entry_made_again", made)

# treat an entry without its done file as unfinished
os.remove(os.path.join(cache, "k2", "done"))
write(os.path.join(cache, "k2", "tables", "slicers.txt"), "garbled\n")
_, made = char_tables.shared(cache, "k2", os.path.join(work, "d"), slow_make(counter))
check("unfinished_entry_made_again", made and open(os.path.join(work, "d", "slicers.txt")).read() == "0 1.5 20\n")

# let two benches ask for the same tables at once, and make them only once
os.remove(counter)
children = [multiprocessing.Process(target=share_in_child, args=(os.path.join(work, "cache2"), os.path.join(work, f"p{i}"),
                                                                  counter)) for i in range(2)]
for child in children:
    child.start()
for child in children:
    child.join()
both = all(os.path.exists(os.path.join(work, f"p{i}", "slicers.txt")) for i in range(2))
check("concurrent_made_once", both and open(counter).read().count("made") == 1, open(counter).read())

# keep the newest entries only
for index in range(4):
    char_tables.shared(os.path.join(work, "cache3"), f"k{index}", os.path.join(work, "e"), slow_make(counter))
    time.sleep(0.02)
char_tables.prune(os.path.join(work, "cache3"), 2)
left = sorted(name for name in os.listdir(os.path.join(work, "cache3")) if not name.endswith(".lock"))
check("prune_keeps_newest", left == ["k2", "k3"], left)
finish()
EOF

# refuse to run outside signoff
if out=$(env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST python3 benches/char_tables.py --out "$(mktemp -d)/char" 2>&1); then
  fail char_tables_needs_signoff "ran without SIGNOFF_HEADER"
elif grep -q "SIGNOFF_HEADER must be set" <<< "$out"; then
  pass char_tables_needs_signoff
else
  fail char_tables_needs_signoff "$out"
fi

echo "test_char_tables.sh: $failures failures"
[ "$failures" -eq 0 ]

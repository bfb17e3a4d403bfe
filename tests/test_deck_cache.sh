#!/usr/bin/env bash
# Deck cache of the characterisation: the key, reuse, failures and two benches at once
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# a stand-in simulator that counts its runs, writes a result from the deck, and fails on request
mkdir -p "$work/bin"
cat > "$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
log=$3 deck=$4
echo "$PWD" >> "$DECK_TEST_COUNTER"
sleep 0.3
grep -q FAILME "$deck" && exit 1
if grep -q ERRME "$deck"; then echo "Error: no such device" > "$log"; else echo "ok" > "$log"; fi
md5sum "$deck" > result.txt
EOF
chmod +x "$work/bin/ngspice"

echo "checking benches/deck_cache.py and the characterisation's use of it"
PATH="$work/bin:$PATH" DECK_TEST_COUNTER="$work/counter" WORK="$work" python3 - <<'EOF' || failures=$((failures + 1))
import multiprocessing
import os
import shutil
import sys
import time
sys.dont_write_bytecode = True
sys.path.insert(0, "benches")
sys.path.insert(0, "tests")
from checks import check, finish  # noqa: E402
import characterise
import deck_cache

work = os.environ["WORK"]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


simulator = shutil.which("ngspice")
models = os.path.join(work, "kit", "models.spice")
header = os.path.join(work, "a", "header.spice")
cells = os.path.join(work, "a", "cells.spice")
write(models, ".model n nmos\n")
write(header, f"* tt_027C_1v80\n.param vdd=1.8\n.lib {models} tt\n")
CELLS = """* The cells of bench model
.subckt pi a b
Xcell a b pi_cell
.ends
.subckt pi_cell a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
.ends
.subckt slicer a b
XM2 a b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.35
.ends
"""
write(cells, CELLS)
deck = f"Clock path\n.include {header}\n.include {cells}\nXpi x y pi\n.end\n"


def key(text=deck, init=characterise.SPICEINIT):
    return deck_cache.deck_key(text, init, simulator, work)


base = key()
check("key_repeats", key() == base)

# a subcircuit that the deck never reaches leaves the key, one that it reaches deeply does not
write(cells, CELLS.replace("w=8 l=0.35", "w=4 l=0.35"))
check("key_ignores_unreached_subckt", key() == base)
write(cells, CELLS.replace("+ l=0.15", "+ l=0.18"))
check("key_follows_reached_subckt", key() != base)
write(cells, CELLS.replace("* The cells of bench model", "* The cells of bench lane"))
check("key_ignores_comment_lines", key() == base)
write(cells, CELLS + ".param extra=1\n")
check("key_follows_loose_line", key() != base)
write(cells, CELLS)

# the same files under another path, as in a fault's copy of the project, give the same key
header2, cells2 = os.path.join(work, "copy", "header.spice"), os.path.join(work, "copy", "cells.spice")
os.makedirs(os.path.dirname(header2))
shutil.copy(header, header2)
shutil.copy(cells, cells2)
check("key_ignores_include_path", key(deck.replace(header, header2).replace(cells, cells2)) == base)

# the deck's lines, the corner's header, the model files, the library section and the settings count
check("key_follows_deck_line", key(deck.replace("Xpi x y pi", "Xpi x z pi")) != base)
write(header, f"* tt_027C_1v80\n.param vdd=1.71\n.lib {models} tt\n")
check("key_follows_header", key() != base)
write(header, f"* tt_027C_1v80\n.param vdd=1.8\n.lib {models} ss\n")
check("key_follows_library_section", key() != base)
write(header, f"* tt_027C_1v80\n.param vdd=1.8\n.lib {models} tt\n")
check("key_back_to_base", key() == base)
write(models, ".model n nmos level=54\n")
check("key_follows_model_file", key() != base)
base = key()
check("key_follows_spiceinit", key(init=characterise.SPICEINIT + "set noaskquit\n") != base)

# a missing or garbled input fails
for name, text in (("missing_include_fails", deck.replace(cells, os.path.join(work, "none.spice"))),):
    try:
        key(text)
        check(name, False, "gave a key")
    except deck_cache.CacheError as error:
        check(name, "none.spice" in str(error), str(error))
try:
    key(deck.replace("Xpi x y pi", "Vpwl x 0 pwl file=codes.txt"))
    check("file_source_fails", False, "gave a key")
except deck_cache.CacheError as error:
    check("file_source_fails", "codes.txt" in str(error), str(error))
write(cells, CELLS.replace(".ends\n.subckt slicer", ".subckt slicer", 1).rsplit(".ends", 1)[0])
try:
    key()
    check("unclosed_subckt_fails", False, "gave a key")
except deck_cache.CacheError as error:
    check("unclosed_subckt_fails", "no .ends" in str(error), str(error))
write(cells, CELLS)


def runs_made():
    path = os.environ["DECK_TEST_COUNTER"]
    return len(open(path).read().splitlines()) if os.path.exists(path) else 0


cache = os.path.join(work, "cache")
# simulate once, then copy the result into a second folder without simulating
first = characterise.Run(os.path.join(work, "r1"), "sweep", deck)
characterise.run_all([first], 1, cache)
second = characterise.Run(os.path.join(work, "r2"), "sweep", deck)
characterise.run_all([second], 1, cache)
result = [open(os.path.join(work, folder, "result.txt")).read() for folder in ("r1", "r2")]
check("simulated_once", runs_made() == 1 and not first.reused and second.reused, (runs_made(), first.reused, second.reused))
check("reuse_copies_results", result[0] == result[1] and os.path.exists(os.path.join(work, "r2", "sweep.sp")), result)
check("reuse_costs_nothing", second.cpu == 0.0 and characterise.REUSED == ["sweep"], (second.cpu, characterise.REUSED))

# a changed deck is simulated again
characterise.run_all([characterise.Run(os.path.join(work, "r3"), "sweep", deck + "* end\nCx x 0 1f\n")], 1, cache)
check("changed_deck_simulated", runs_made() == 2, runs_made())

# a failed run or an error in the log is never kept, so the next run simulates again
for name, marker in (("failed_run_not_kept", "FAILME"), ("error_in_log_not_kept", "ERRME")):
    bad = deck + f"* {marker}\nCm{marker} x 0 1f\n"
    before = runs_made()
    for attempt in range(2):
        try:
            characterise.run_all([characterise.Run(os.path.join(work, f"{marker}{attempt}"), "bad", bad)], 1, cache)
            check(f"{name}_raises", False, "returned")
        except characterise.Failure:
            pass
    check(name, runs_made() == before + 2, runs_made() - before)


# two benches that ask for the same deck at once simulate it once
def child(index):
    characterise.run_all([characterise.Run(os.path.join(work, f"c{index}"), "memory", deck + "Cc x 0 2f\n")], 1,
                         os.path.join(work, "cache2"))


before = runs_made()
children = [multiprocessing.Process(target=child, args=(index,)) for index in range(2)]
for process in children:
    process.start()
for process in children:
    process.join()
both = all(os.path.exists(os.path.join(work, f"c{index}", "result.txt")) for index in range(2))
check("concurrent_simulated_once", both and runs_made() == before + 1, (both, runs_made() - before))

# keep the newest entries only
for index in range(4):
    characterise.run_all([characterise.Run(os.path.join(work, f"k{index}"), "k", deck + f"Ck x 0 {index + 3}f\n")], 1,
                         os.path.join(work, "cache3"))
    time.sleep(0.02)
deck_cache.prune(os.path.join(work, "cache3"), 2)
left = [name for name in os.listdir(os.path.join(work, "cache3")) if not name.endswith(".lock")]
check("prune_keeps_two", len(left) == 2, left)
finish()
EOF

echo "test_deck_cache.sh: $failures failures"

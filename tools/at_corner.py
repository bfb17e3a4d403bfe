#!/usr/bin/env python3
"""Command bench at one corner outside signoff"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane  # noqa: E402


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: at_corner.py CORNER FOLDER COMMAND [ARGUMENT ...]")
    corner, folder, *command = sys.argv[1:]

    # write the corner's header and cells as signoff would, and set its variables
    try:
        lane.standalone(corner, folder)
    except subprocess.CalledProcessError:
        sys.exit(f"at_corner: no model header for corner {corner}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    print(f"at_corner: running {' '.join(command)} at {corner} in {folder}", file=sys.stderr, flush=True)
    os.chdir(ROOT)
    os.execvp(command[0], command)


if __name__ == "__main__":
    main()

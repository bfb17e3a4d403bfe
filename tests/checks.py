"""Case lines for the Python parts of the shell tests"""
import sys

failed = 0


def check(name, good, detail=""):
    """Print one case as PASS or FAIL and count the failures"""
    global failed
    print(f"PASS {name}" if good else f"FAIL {name}: {detail}")
    failed += not good


def finish():
    sys.exit(1 if failed else 0)

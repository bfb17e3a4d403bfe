# Block benches at crossed corners, outside CI

CROSSED_JOBS ?= 3

.PHONY: crossed

# every block bench at every crossing, then the table of doc/records
crossed: setup .WAIT all
	@mkdir -p build/cpu
	/usr/bin/time -f '%U %S %e' -o build/cpu/crossed.txt \
	  python3 tools/crossed.py --jobs $(CROSSED_JOBS) --out build/crossed/run --table doc/records/crossed_corners.md

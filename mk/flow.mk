# The logic through the stock OpenROAD flow (doc/flow.md)

.PHONY: clock-timing

# the divider's insertion delays and the demultiplexer outputs' delays from ck4 at each corner,
# written to the committed table that the flow's SDC is generated from
clock-timing:
	python3 tools/clock_timing.py --out flow/clock_timing.csv --workdir build/clock_timing --jobs 2

# The logic through the stock OpenROAD flow (doc/flow.md)

.PHONY: clock-timing flow

# the divider's insertion delays and the demultiplexer outputs' delays from ck4 at each corner,
# written to the committed table that the flow's SDC is generated from
clock-timing:
	python3 tools/clock_timing.py --out flow/clock_timing.csv --workdir build/clock_timing --jobs 2

# rx_logic through ORFS for sky130hd at the slow and fast libraries, in build/flow
FLOW_RUN ?= build/flow
flow:
	bash tools/flow.sh $(FLOW_RUN)

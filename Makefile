# amity-rx build and benches

SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CORNER ?= tt_027C_1v80
BIN := build/bin

TOOLS := rxmeasure channel
TOOL_BINS := $(addprefix $(BIN)/,$(TOOLS))
TEST_BINS := $(addprefix $(BIN)/test_,$(TOOLS))

.PHONY: all tools tables channels test lane benches clean \
        term ctle op slicer slicer_offset slicer_trim cal logic

all: tools channels tables extract

# packages of packages.txt, installed where missing
# The user targets below run it first. Plain make all and make test leave it out, so they
# also work where the packages came by other means.
.PHONY: setup
setup:
	bash tools/setup.sh packages.txt

# drawn CTLE stage and its extraction
# Magic extracts each finger as a device of its own. The merged netlist, with the same
# capacitors, is the one that the configurations simulate, at about half the CPU time.
.PHONY: layout extract layout-png
layout: build/gds/ctle_stage.gds
build/gds/ctle_stage.gds: layout/ctle_stage.py
	python3 layout/ctle_stage.py $@

extract: build/pex/ctle_stage.spice
build/pex/ctle_stage.spice: build/gds/ctle_stage.gds tools/merge_fingers.py spice/ctle_stage.sp
	$(SIGNOFF) extract signoff/rx.toml ctle_stage -D stage_netlist=
	@mkdir -p build/pex
	python3 tools/merge_fingers.py build/extracted/ctle_stage.spice $@

layout-png: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} tools/layout_png.py \
	  build/gds/ctle_stage.gds doc/plots/ctle_stage_layout.png --width 600

# C++ tools, each from tools/NAME with its main in main.cpp
tools: $(TOOL_BINS)

$(BIN)/%: tools/%/*.cpp $(wildcard tools/%/*.h) build/gen/word_layout.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/$* -Ibuild/gen -o $@ $(wildcard tools/$*/*.cpp)

# unit tests link every source of the tool but its main
.SECONDEXPANSION:
$(BIN)/test_%: tests/test_%.cpp tests/check.h $$(wildcard tools/$$*/*.cpp) $$(wildcard tools/$$*/*.h) build/gen/word_layout.h
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Itools/$* -Ibuild/gen -o $@ $< $(filter-out tools/$*/main.cpp,$(wildcard tools/$*/*.cpp))

# kit tables: gm/ID and FO4 delay swept from the PDK
tables: build/tables/.done
build/tables/.done: $(wildcard tables/*)
	bash tables/sweep.sh build/tables
	@touch $@

# channel subcircuits and responses
channels: build/channel/.done
build/channel/.done: $(BIN)/channel
	$(BIN)/channel build/channel
	@touch $@

# project tests, then nothing else
test: tools channels $(TEST_BINS)
	@mkdir -p build/cpu
	/usr/bin/time -f '%U %S %e' -o build/cpu/test.txt bash tests/run_all.sh

# one bench at one corner while designing
term ctle op slicer slicer_offset slicer_trim cal logic: setup .WAIT all
	$(SIGNOFF) sim signoff/rx.toml $@ --corner $(CORNER)

# the trained lane in both modes at one corner, ending non-zero unless the logic's checker
# passed the transistor words of both
lane: setup .WAIT all
	python3 benches/link.py --corner $(CORNER) --workdir build/link/$(CORNER)

clean:
	rm -rf build

# the README's test command: project tests, then the whole sign-off run
.PHONY: check signoff
check: setup .WAIT test signoff

signoff: all
	@echo "== pending rows"
	@grep -vE '^\s*(#|$$)' signoff/pending
	@mkdir -p build/cpu
	/usr/bin/time -f '%U %S %e' -o build/cpu/signoff_ctle.txt $(SIGNOFF) run signoff/ctle.toml
	/usr/bin/time -f '%U %S %e' -o build/cpu/signoff.txt $(SIGNOFF) run signoff/rx.toml

# CPU time of the last test and sign-off run, by bench
.PHONY: ledger
ledger:
	python3 tools/cpu_ledger.py

# logic, characterisation and link model
include $(wildcard mk/*.mk)

# typical-corner choice of boost and PI code for the transistor lane (about 10 lane runs)
.PHONY: lane-sweep
lane-sweep: tools channels
	bash benches/lane_sweep.sh

# committed plots: channel loss, and the typical long-channel eye of the sweep's confirmation run
.PHONY: plots eye-plot
plots: channels
	python3 tools/plot_channel.py
	python3 tools/plot_eye.py build/sweep/$$(awk -F, '$$1 == "long" { print "long_b" $$2 "_c" $$3 }' benches/lane_codes.csv)/lane.txt \
	  doc/plots/eye_long_tt.png \
	  --from 20e-9 --title "Long channel, long mode, tt_027C_1v80, schematic"

# slow-corner long-channel eye at the trained codes, from the run of make lane CORNER=ss_100C_1v71
EYE_RUN := build/link/ss_100C_1v71/long
eye-plot:
	python3 tools/plot_eye.py $(EYE_RUN)/lane.txt doc/plots/eye_long_ss.png --from 20e-9 \
	  --title "ss_100C_1v71, long channel, trained $$(sed -n '1s/.*mode, //p' $(EYE_RUN)/lane.sp), extracted CTLE stage"

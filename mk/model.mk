# Link model around the Verilated logic

MODEL_OBJ := build/model/obj
MODEL_SYNTHETIC := build/model/synthetic
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)

MODEL_ANALOG := model/tables.cpp model/ctle.cpp model/pulse.cpp model/channel_path.cpp \
                model/receiver.cpp model/stimulus.cpp model/sampling.cpp model/error_rate.cpp
MODEL_SHARED := tools/channel/stripline.cpp tools/channel/ladder.cpp tools/channel/response.cpp \
                tools/channel/fft.cpp tools/channel/channels.cpp tools/rxmeasure/prbs.cpp
MODEL_INCLUDES := -Imodel -Itools/channel -Itools/rxmeasure
MODEL_LIBS := $(MODEL_OBJ)/libVrx_logic.a $(MODEL_OBJ)/libverilated.a

.PHONY: rxmodel margin-plots

all: $(BIN)/rxmodel
test: $(BIN)/test_model $(BIN)/rxmodel $(MODEL_SYNTHETIC)/.done
rxmodel: $(BIN)/rxmodel

# verilate the logic into a library
$(MODEL_OBJ)/libVrx_logic.a: build/gen/.done $(wildcard rtl/*.sv)
	@test -n "$(VERILATOR_ROOT)" || { echo "model: verilator not found"; exit 1; }
	@mkdir -p $(MODEL_OBJ)
	verilator --cc -f build/gen/rx_logic.f --top-module rx_logic -Mdir $(MODEL_OBJ) \
	  --build --build-jobs 2 -O3
$(MODEL_OBJ)/libverilated.a: $(MODEL_OBJ)/libVrx_logic.a

$(BIN)/rxmodel: $(wildcard model/*.cpp model/*.h) $(MODEL_SHARED) $(MODEL_LIBS) build/gen/.done
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Ibuild/gen -I$(MODEL_OBJ) -isystem $(VERILATOR_ROOT)/include \
	  -isystem $(VERILATOR_ROOT)/include/vltstd -o $@ $(wildcard model/*.cpp) $(MODEL_SHARED) $(MODEL_LIBS) -pthread

# unit tests need no logic
$(BIN)/test_model: tests/test_model.cpp tests/check.h $(MODEL_ANALOG) $(wildcard model/*.h) $(MODEL_SHARED) \
                   tools/channel/compare.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(MODEL_INCLUDES) -Itests -o $@ tests/test_model.cpp $(MODEL_ANALOG) $(MODEL_SHARED) \
	  tools/channel/compare.cpp

# tables with known shapes for the tests
$(MODEL_SYNTHETIC)/.done: tests/cases/model/synthetic_tables.py
	python3 $< $(MODEL_SYNTHETIC)
	@touch $@

# bathtub and training plots of the model in a lane bench run, outside CI since they need matplotlib
# SIGNOFF_RUN is the bench's own folder, such as build/signoff/rx.sim.lane/spec/lane/ss_100C_1v71.
PLOT_PYTHON ?= python3
margin-plots:
	@test -n "$(SIGNOFF_RUN)" || { echo "margin-plots: set SIGNOFF_RUN to the lane bench's run folder"; exit 1; }
	$(PLOT_PYTHON) tools/plot_margin.py $(SIGNOFF_RUN) $(if $(COMMIT),--commit $(COMMIT))

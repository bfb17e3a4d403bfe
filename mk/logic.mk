# Logic bench around the link model

test: $(BIN)/test_logic_bench

# the checks are header-only, so the test needs no Verilated logic
$(BIN)/test_logic_bench: tests/test_logic_bench.cpp tests/check.h model/logic_bench.h tools/rxmeasure/prbs.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imodel -Itools/rxmeasure -Itests -o $@ tests/test_logic_bench.cpp tools/rxmeasure/prbs.cpp

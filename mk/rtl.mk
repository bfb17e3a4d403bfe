# Lane logic: generated tables, lint, synthesis check and unit benches

GEN := build/gen
RTL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_SYNTH := build/synth

.PHONY: gen lint synth

all: gen
test: gen

# tables and word layout from their one definition each
gen: $(GEN)/.done
$(GEN)/.done: tools/gen_tables.py benches/codes.py spice/ctle_map.csv rtl/word_layout.txt $(wildcard rtl/*.sv)
	python3 tools/gen_tables.py --out $(GEN)
	@touch $@
$(GEN)/word_layout.h $(GEN)/rx_logic.f: $(GEN)/.done

lint: $(GEN)/.done
	verilator --lint-only -Wall --top-module rx_logic -f $(GEN)/rx_logic.f
	@echo "lint: rx_logic clean"

# map to sky130hd and refuse latches and undriven or multiply driven nets
# The netlist rules read the generic netlist written before mapping, because there every
# flop is a single cell whose clock, reset and data pins have fixed names. It is written from
# a copy, because write_json sorts the design and the mapping then comes out different.
RTL_SYNTH_SCRIPT := \
  read_liberty -lib $(RTL_LIB); \
  read_slang -f $(GEN)/rx_logic.f --top rx_logic; \
  hierarchy -check -top rx_logic; \
  synth -flatten -top rx_logic; \
  select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_*; \
  design -push-copy; write_json -noscopeinfo $(RTL_SYNTH)/generic.json; design -pop; \
  dfflibmap -liberty $(RTL_LIB); \
  abc -liberty $(RTL_LIB) -dont_use *lpflow* -dont_use *probe*; \
  opt_clean -purge; \
  select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr*; \
  check -assert -noinit; \
  tee -q -o $(RTL_SYNTH)/stat.txt stat -liberty $(RTL_LIB); \
  write_verilog -noattr $(RTL_SYNTH)/rx_logic.v

synth: $(GEN)/.done
	@mkdir -p $(RTL_SYNTH)
	@test -s "$(RTL_LIB)" || { echo "synth: liberty file $(RTL_LIB) not found"; exit 1; }
	yosys -q -l $(RTL_SYNTH)/yosys.log -p '$(RTL_SYNTH_SCRIPT)'
	@awk '/cells$$/ && !done { print "synth_cells = " $$1; done = 1 }' $(RTL_SYNTH)/stat.txt
	python3 tools/netlist_rules.py $(RTL_SYNTH)/generic.json

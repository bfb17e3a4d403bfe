# rx_logic through the stock OpenROAD flow for sky130hd
# tools/flow.sh sets RX_FLOW_GEN (the generated sources), RX_FLOW_SDC (the SDC that tools/flow_sdc.py
# wrote) and RX_ROOT, and passes WORK_HOME outside $(FLOW_HOME).

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM = sky130hd

# the package and the generated tables first, as in build/gen/rx_logic.f
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RX_FLOW_GEN)/word_layout_pkg.sv $(RX_FLOW_GEN)/pi_decode.sv $(RX_FLOW_GEN)/ctle_map.sv \
  $(sort $(wildcard $(RX_ROOT)/rtl/*.sv))
export SDC_FILE = $(RX_FLOW_SDC)

# Synthesis without Yosys's own abc pass in synth; the flow's abc maps the logic. The mapped netlist
# had -14.4 ns of setup slack at the slow corner before placement, against -19.8 ns without -noabc
# (the machine's notes put that down to adders mapped as ripple chains).
export SYNTH_ARGS = -noabc

# Map adders through the Kogge-Stone carry and abc rather than the kit's full-adder cells, whose
# carry takes 1.3 ns a stage at the slow library and which made the vote's tree miss by 2.7 ns.
export ADDER_MAP_FILE =

# Keep the loop's step candidates a module of their own. Flattened, abc shares one adder behind
# the vote's select, and the half word between the vote and the step then holds an add. Each
# candidate, the drift terms, the vote's tree, the training's shift-add steps and the offset
# calibration are kept too, because abc maps an add no faster than the deepest path beside it,
# and at the slow library that left the loop's adds a few hundred ps over their word.
export SYNTH_KEEP_MODULES = loop_candidates$$rx_logic.cdr.candidates \
  phase_candidate$$rx_logic.cdr.candidates.hold phase_candidate$$rx_logic.cdr.candidates.up \
  phase_candidate$$rx_logic.cdr.candidates.down drift_terms$$rx_logic.cdr.candidates.drifts \
  train_product$$rx_logic.sequencer.run_product train_product$$rx_logic.sequencer.single_product \
  cdr_vote$$rx_logic.cdr.vote offset_cal$$rx_logic.calibration

# Let the repair size across cell footprints, which the platform forbids. Without it the logic with
# the offset calibration met setup at the slow library but left 2 slew and 1 capacitance violations.
override export MATCH_CELL_FOOTPRINT = 0

# Repair setup to a margin, so the routed slack at the slow library is not left at zero. On the
# last versions of the logic one trial at 0.3 ns missed it by 0.28 ns, and three at 0.6 ns met it.
export SETUP_SLACK_MARGIN = 0.6

# the slow and fast libraries of the specification's corners; the kit's nearest outside the supply range
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30

# Keep the pins off the right edge. A met4 ground stripe falls within a micron of it at this size,
# and its via stack's met3 pads broke the spacing to 20 met3 pins there in detailed route.
export PLACE_PINS_ARGS = -exclude right:*
export PLACE_DENSITY = 0.45

# repair hold with a margin, so that the routed slack stays above zero at the fast library
export HOLD_SLACK_MARGIN = 0.1

# After the tree, flow/post_cts.tcl reads the SDC again with clock_tree_built set, so that the clocks
# are propagated through the built tree, and repairs timing then, in place of the flow's own repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RX_ROOT)/flow/post_cts.tcl

# Repair again on global-route parasitics. With the offset calibration the repair after the tree
# alone left setup at the slow library 0.025 ns short, and the second repair met it.
export SKIP_INCREMENTAL_REPAIR = 0

# Skip the stages' metric reports, about 20 CPU seconds that leave the result unchanged, and keep
# the final report's (PRE_FINAL_REPORT_TCL), which holds the figures that the flow bench reads.
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(RX_ROOT)/flow/final_metrics.tcl

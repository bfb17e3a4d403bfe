# After the clock tree (POST_CTS_TCL): read the SDC again with the tree built, so that clocks are
# propagated, then repair timing and legalise, as the flow would have done without SKIP_CTS_REPAIR_TIMING.
# SDC_FILE is unset at this stage, so tools/flow.sh passes the SDC as RX_FLOW_SDC.
set ::clock_tree_built 1
source $::env(RX_FLOW_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

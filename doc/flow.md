# Logic flow

`rx_logic` goes through the stock OpenROAD-flow-scripts (ORFS) flow for sky130hd, from the RTL in `rtl/` to a routed block with its GDS, and is then timed at each library corner alone. The flow bench of `signoff/rx.toml` runs the same script in its own run folder and prints the figures that the flow rows judge.

## Running it

| Command | What it does |
|---|---|
| `make flow` | `tools/flow.sh build/flow` (or `FLOW_RUN=DIR`): writes the generated sources and the SDC into the run folder, runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow/orfs NUM_CORES=1 synth floorplan place cts route finish`, then `flow/report_corner.tcl` at each corner, and prints `flow_cpu_s` and `flow_wall_s` |
| `python3 tools/flow_report.py build/flow` | Prints the bench's figures from that run's reports, and its worst setup paths on standard error |
| `signoff sim signoff/rx.toml flow --corner tt_027C_1v80` | The flow bench: the same script in `$SIGNOFF_DIR/flow`, never an earlier run from `build/`, and the rows judged |
| `make clock-timing` | Measures the divider and demultiplexer again and rewrites `flow/clock_timing.csv` (below) |

The flow needs `$FLOW_HOME` (ORFS's `flow` folder) and `$PDK_ROOT`, and writes only into the run folder, which must lie outside `$FLOW_HOME`. Each run empties the folders it writes first. The flow's own `make lvs` is left out, as it fails as installed; nothing of the flow's GDS is judged yet.

| File | Role |
|---|---|
| `flow/config.mk` | The ORFS design configuration |
| `flow/post_cts.tcl` | POST_CTS_TCL: reads the SDC again with the tree built, repairs timing and legalises |
| `flow/final_metrics.tcl` | PRE_FINAL_REPORT_TCL: turns the metric reports back on for the final report, whose power and area the flow bench reads |
| `flow/report_corner.tcl` | Times the routed block at one library corner alone |
| `flow/clock_timing.csv` | The divider's and demultiplexer's delays at four corners, written by `make clock-timing` |
| `tools/clock_timing.py`, `benches/clock_timing.sp` | The bench that writes that table |
| `tools/flow_sdc.py` | Writes the SDC from the table |
| `tools/flow.sh` | The flow script |
| `tools/flow_report.py` | Reads the figures from the flow's reports |
| `benches/flow.sh` | The signoff bench around the last two |

## Corners

The flow runs with `CORNERS = slow fast`: `SLOW_LIB_FILES` is `sky130_fd_sc_hd__ss_n40C_1v60.lib` and `FAST_LIB_FILES` is `sky130_fd_sc_hd__ff_n40C_1v95.lib`, from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. They are the kit's nearest libraries outside the specification's supply range of 1.71 to 1.89 V, and at 1.60 V the cold end is the slower one. The flow repairs setup and hold at both in one session, hold with `HOLD_SLACK_MARGIN = 0.1` ns. Synthesis maps to the flow's typical library.

In a session with both corners a generated clock's latency mixes them, so the slack is judged afterwards by `flow/report_corner.tcl` in one `openroad` session for each corner, with that corner's library alone, the flow's final database (`6_final.odb`), its extracted parasitics (`6_final.spef`, one RC corner) and the run's SDC read with the tree built.

## Constraints

`tools/flow_sdc.py` writes the SDC into the run folder from `flow/clock_timing.csv`, taking the least and the greatest of each figure over the table's four corners. The table is measured by `benches/clock_timing.sp`: the divider and the four demultiplexers of `rx_lane`, driven as in `benches/demux_timing.sp` (dck and dckb through 50 ohm with 20 ps edges and two slicer clock inputs on each phase), with 5 fF on each demultiplexer output and 10 fF on ck4 and ck8 for the logic's pins and wire. ngspice writes the waveforms, and `tools/clock_timing.py` finds every crossing at vdd/2 itself. A crossing that it expects and does not find stops the run, and so does a ck4 or ck8 edge that does not follow a clear dck rise, a clock that does not keep its period, a ck8 edge that does not come with a ck4 fall, an output that changes outside the 2 ns after a ck4 rise or twice in them, and an output that did not both rise and fall. The table records a digest of the files it was measured from, and the SDC generator refuses it once any of them has changed: run `make clock-timing` and commit the table.

The values that come from the table are not repeated here. The SDC in the run folder (`build/flow/rx_logic.sdc` after `make flow`) gives them, and `python3 tools/flow_sdc.py --out FILE` writes it alone.

| Constraint | Value (ns) | From |
|---|---|---|
| ck4 | period 4.0, rising at 0, falling at 2 | the divider's 250 MHz; its ideal edges stand for the dck rises that make them |
| ck8 | generated from ck4 with `-edges {2 4 6}`: period 8, rising at 2, falling at 6 | every ck8 edge comes with a ck4 fall, from the same dck rise (checked by the bench) |
| ck4 and ck8 source latency, rise and fall | early and late from the table | dck rise to each edge, least and greatest over the corners |
| ck4, ck8 input transition | from the table | greatest 20-80 % edge of either |
| ck4, ck8 setup uncertainty | 0.0573 | one PI code (15.625 ps) plus the PI's INL bound of 15° at 1 GHz (41.7 ps), because both clocks are divided from the interpolated clock and a code step shortens their cycle |
| din, ein input delay on ck4 | min and max from the table | ck4 rise to the demultiplexer outputs, least and greatest over the outputs, both edges and the corners |
| din, ein input transition | from the table | greatest 20-80 % edge of the outputs |
| derate | early 0.95, late 1.05 | on cells and nets |
| reg_write, reg_addr, reg_wdata input delay on ck8 | min 0.5, max 2.0 | budget: a ck8 flop of the bus host, its clock to output at least, a quarter of the period at most |
| rst_n | false path | it reaches only the first stages of the two reset synchronisers, which take it asynchronously; recovery and removal are timed from the synchronisers' outputs |
| inputs' driver | sky130_fd_sc_hd__buf_4 | budget |
| pi_therm, pi_si, pi_sq, pi_code, output delay on ck8's falling edge | min 0.0, max 2.0 | budget: the loop steps them on the falling edge, and they must settle 2 ns before the next one |
| every other output (`cal` and the trim codes included), output delay on ck8 | min 0.0, max 2.0 | budget: the receiver needs the value 2 ns before the next ck8 rise and holds 0 ns |
| hold from ck4 to ck8 | one ck8 period earlier | every such path starts at the gearbox's pair, which loads only on the falling edges of ck4 at which ck8 falls, so it never changes on the falling edge of ck4 that comes with a ck8 rise |
| every output, load | 10 fF | budget |

The logic moves the PI code by one code a word at most ("Lane logic registers", section CDR loop), so a step shortens a cycle of ck4 or ck8 by 15.625 ps at most, and the interpolator may add its INL to that. The uncertainty is set for setup alone. Every hold check but the pair's compares an edge with itself, and the pair loads 4 ns after the ck8 edge that its hold is checked against.

OpenSTA warns STA-1062 (no path from ck4 to the ck8 port) and takes ck8's source latency from `set_clock_latency` alone, which is what the table gives. Taking the least and the greatest over the corners mixes the ff corner's early edge with the ss corner's late one, about 0.3 ns more skew between ck4 and ck8 than either corner has; the flow's slack carries that pessimism, and so do the hold fixes that it makes.

The flow's stock repair after the clock tree is off (`SKIP_CTS_REPAIR_TIMING = 1`). `flow/post_cts.tcl` sets `clock_tree_built`, sources the SDC again (passed as `RX_FLOW_SDC`, since `SDC_FILE` is unset by then), so that the clocks are propagated through the built tree, and then runs `repair_timing_helper`, `detailed_placement` and `check_placement`.

## Other settings

`SYNTH_ARGS = -noabc` leaves the mapping to the flow's own abc: the mapped netlist had −14.4 ns of setup slack at the slow corner before placement, against −19.8 ns with Yosys's abc pass in synth. `ADDER_MAP_FILE` is empty, so adders are mapped through the Kogge-Stone carry and abc rather than the kit's full-adder cells, whose carry takes 1.3 ns a stage at the slow library. `SYNTH_KEEP_MODULES` keeps `loop_candidates` a module of its own, because flattened, abc shares one adder behind the vote's select and the half word between the vote and the loop's step then holds an add. `CORE_UTILIZATION = 30` and `PLACE_DENSITY = 0.45` start detailed route from fewer violations. Detailed route finds its own pin access, since the access that global route stores misses the antenna diodes that its repair inserts (note "Flow run time"). The flow runs on one thread, skips the second repair on global-route parasitics (`SKIP_INCREMENTAL_REPAIR = 1`) and writes the metric reports of the final report alone (`SKIP_REPORT_METRICS = 1`, with `flow/final_metrics.tcl` turning them on again there), which together cut its CPU time by about a quarter with every flow row still met. A run whose detailed route ends on an antenna violation inserts a diode and routes again with fresh pin access, about 195 CPU seconds more.

## Figures

The flow bench prints each figure as `name = value`, from the reports of its own run. A report or section that is missing, or a line that `tools/flow_report.py` cannot read, fails the bench.

| Figure | Unit | From |
|---|---|---|
| route_violations | | detailed route's DRC report `5_route_drc.rpt`, one entry a violation, which must equal the last count in its log `5_2_route.log` |
| antenna_violations | nets | the last antenna check in `5_2_route.log`; its report `drt_antennas.log` lists only violators and must exist |
| setup_slack_slow_ns, setup_slack_fast_ns | ns | `corner_slow.rpt`, `corner_fast.rpt`: the worst max path that is not a recovery check |
| hold_slack_slow_ns, hold_slack_fast_ns | ns | the worst min path that is not a removal check |
| recovery_slack_slow_ns, recovery_slack_fast_ns | ns | the worst recovery check of the asynchronous reset |
| removal_slack_slow_ns, removal_slack_fast_ns | ns | the worst removal check |
| demux_setup_slack_{slow,fast}_ns, demux_hold_slack_{slow,fast}_ns | ns | the worst setup and hold of the paths from din and ein into the gearbox (S1's crossing) |
| cell_count, area_um2 | , um² | `6_report.log`: the cell type report less the fill cells, and the design area (taps included) |
| power_slow_mw, power_fast_mw | mW | `6_finish.rpt`, total of each corner's report_power |
| max_slew_violations, max_cap_violations, max_fanout_violations | | `6_report.json`, the final report's `finish__timing__drv__max_slew`, `finish__timing__drv__max_cap` and `finish__timing__drv__max_fanout`, each counted over both library corners, which that report's session loads |
| flow_cpu_s, flow_wall_s | s | `flow_time.txt`, written by `tools/flow.sh` |

Each corner report must also hold OpenSTA's own worst slack, equal to the worst path read, and a `check_setup -verbose` section with nothing in it. The power is OpenSTA's estimate at its default activity (every input toggling a tenth of the clock rate, propagated through the logic), not from a simulation of the lane, so it says little about the power in use.

The rows on these figures: the six locked flow rows (`signoff/rx.limits.toml`) and the project's rows on reset recovery and removal, on the demultiplexer crossing and on the slew, capacitance and fanout violations, each held at 0 (`signoff/rx.toml`), all at tt_027C_1v80 alone, since the flow has its own corners. A key missing from `6_report.json`, or a value that is not a count, fails the bench.

## The last run

The flow bench of the clean-clone `.ci/run` of commit 0843df9, pinned to two cores beside the lane benches, gave these figures from the registered logic, with the input delays of the demultiplexer on slower clocks:

| Figure | slow (ss_n40C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | 0.1575 ns | 1.3028 ns |
| hold slack | 0.3227 ns | 0.1774 ns |
| recovery slack | 1.2724 ns | 1.8053 ns |
| removal slack | 0.1563 ns | 0.1309 ns |
| demux crossing, setup | 0.5876 ns | 1.3028 ns |
| demux crossing, hold | 1.0906 ns | 1.5856 ns |
| power (default activity) | 20.9 mW | 31.0 mW |

No route or antenna violation, and 8,301 cells (taps included, fill left out) in 61,788 µm² of design area. Detailed route ran once, since its check found no antenna violation to repair. The flow took 911.2 CPU seconds (15.2 CPU minutes) and 19.1 minutes of wall time on the two cores that it shared with the lane benches, which misses the budget of 15 CPU minutes by 11 CPU seconds on cores whose fixed loop took 1.84 to 2.74 s. The same commit's run in an earlier session, with the loop at 1.49 to 1.74 s, took 794.0 CPU seconds (13.2 CPU minutes) for the same figures (note "Flow run time"). The clean-clone runs of 29a5d41 and 5786124, with the demultiplexer's earlier delays, gave the same slack as each other to the last digit, and so did a run of `tools/flow.sh` alone on two cores on the first of those trees, so the flow repeats itself on this machine.

At the slow library the worst setup paths after the flow's repairs were the frequency's add after the integral gain (0.16 ns), the register read from `reg_addr` to `reg_rdata` (0.20 ns) and the gearbox's ck8 sample into its load flag (0.21 ns, half a ck4 period). The note "Loop latency of the registered logic" gives why the logic was registered as it was, and the note "Flow run time" the trials that led to the flow's settings.

## The logic with the offset calibration

The flow bench on commit fa816c8 (`signoff sim signoff/rx.toml flow --corner tt_027C_1v80`), with the offset calibration, the one-code step and the PI's setup uncertainty, misses setup at the slow library, and every other flow row is met:

| Figure | slow (ss_n40C_1v60) | fast (ff_n40C_1v95) |
|---|---|---|
| setup slack | −0.5259 ns | 1.2452 ns |
| hold slack | 0.3345 ns | 0.1723 ns |
| recovery slack | 1.2253 ns | 1.7527 ns |
| removal slack | 0.1183 ns | 0.1130 ns |
| demux crossing, setup | 0.6762 ns | 1.2452 ns |
| demux crossing, hold | 1.0707 ns | 1.5810 ns |
| power (default activity) | 26.4 mW | 39.0 mW |

No route, antenna, slew, capacitance or fanout violation, and 9,965 cells in 74,050 µm² of design area. The flow took 1,401 CPU seconds. The worst setup paths at the slow library were the CDR's vote into its step selects (−0.53 ns), the sequencer's add into `run_late_scaled` (−0.48 ns) and the register read into `reg_rdata[15]` (−0.47 ns). The miss stands in `signoff/pending`. The note "Flow setup with the offset calibration" gives the two attempts, and two later trials on uncommitted trees that brought the miss to −0.4391 and −0.2165 ns but were not taken.


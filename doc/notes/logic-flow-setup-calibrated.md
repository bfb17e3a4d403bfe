# Flow setup with the offset calibration

## Failure

With the offset calibration, the one-code step and the PI's setup uncertainty of 0.0573 ns on ck4 and ck8, the flow bench missed setup at the slow library (ss_n40C_1v60), where the clean-clone run of 0843df9 had 0.1575 ns. Every other flow row was met, with no slew, capacitance or fanout violation at either corner.

| Attempt | Commit | Setup, slow | Worst paths at the slow library | Cells, area |
|---|---|---|---|---|
| Calibration as first built | d40cbe1 | −0.6134 ns | the CDR's vote from `late_pairs` into `step_up`, `voted_up` and `step_hold` (−0.61 to −0.55 ns), then `reg_addr` into `reg_rdata[15]` (−0.044 ns) | 9,801, 73,344 µm² |
| Vote as one tree of early less late, no range flags in the TRIM registers | fa816c8 | −0.5259 ns | the vote into `step_hold` (−0.526 ns), the sequencer's `run_sum` into `run_late_scaled` (−0.480 ns), `out_of_range` into `reg_rdata[15]` (−0.473 ns) | 9,965, 74,050 µm² |

Both runs are `signoff sim signoff/rx.toml flow --corner tt_027C_1v80`. An earlier run on c611fb4 was stopped before its end when the fault in the calibration's restart was found.

Two more trials were run on the tree of 0e9cd16, whose logic is that of fa816c8, with uncommitted changes, each with the same command in its own copy of the tree, both at the same time and each pinned to one core (`taskset -c 2` and `taskset -c 3`):

1. `offset_cal` kept as a module of its own (`offset_cal$$rx_logic.calibration` added to `SYNTH_KEEP_MODULES`), and cal_range in STATUS taken from a flop of its own in `rx_regs`, set from the OR of `out_of_range` one ck8 cycle later.
2. The same, and the repair free to size across cell footprints. The sky130hd platform sets `MATCH_CELL_FOOTPRINT = 1`, which a design configuration can only undo with `override export MATCH_CELL_FOOTPRINT = 0`.

| Trial | Setup, slow | Worst paths at the slow library | Cells, area | Power, slow and fast | CPU |
|---|---|---|---|---|---|
| 1, keep and flop | −0.4391 ns | the vote from `early_pairs` into `step_down` (−0.439 ns), `step_hold` (−0.299 ns) and `voted_up` (−0.187 ns) | 10,030, 74,933 µm² | 27.8 mW, 41.1 mW | 1,598 s |
| 2, keep, flop and sizing across footprints | −0.2165 ns | the vote from `early_pairs` into `step_down` (−0.217 ns) and `step_up` (−0.142 ns), `step_up` into `frequency[19]` (−0.178 ns) | 9,991, 74,882 µm² | 27.9 mW, 41.2 mW | 1,253 s |

Every other flow row was met in both trials, with no route, antenna, slew, capacitance or fanout violation. Trial 1's detailed route found 2 antenna violations and ran again after the diodes, which is part of its extra CPU time.

| Slack (ns), slow and fast library | fa816c8 | Trial 1 | Trial 2 |
|---|---|---|---|
| hold | 0.3345, 0.1723 | 0.3868, 0.1763 | 0.3284, 0.1772 |
| recovery | 1.2253, 1.7527 | 1.2028, 1.7468 | 1.2035, 1.7475 |
| removal | 0.1183, 0.1130 | 0.1410, 0.1199 | 0.1501, 0.1265 |
| demultiplexer crossing, setup | 0.6762, 1.2452 | 0.6376, 1.2663 | 0.6002, 1.2507 |
| demultiplexer crossing, hold | 1.0707, 1.5810 | 1.0691, 1.5822 | 1.0754, 1.5838 |
| setup, fast | 1.2452 | 1.2663 | 1.2507 |

In both trials the synthesised netlist (`1_2_yosys.v`) holds the module `offset_cal$rx_logic.calibration`, and the synthesis log shows abc mapping it alone. The RTL change passed `make test` (1,058 checks, `tests/test_rtl.sh` with the reset test and the netlist rules among them).

Neither trial was taken. Both still miss, and trial 2, the better one, raises the area by 832 µm² and the power at default activity by 1.5 mW (slow) against the run of fa816c8, and lowers the slow library's hold slack from 0.3345 to 0.3284 ns and the crossing's setup slack from 0.6762 to 0.6002 ns.

## Analysis

The uncertainty costs 0.057 ns, a small part of the loss. The sequencer's add into `run_late_scaled` did not change, and the register read gained only the TRIM registers and cal_range, yet the register read went from 0.20 ns in the run of 0843df9 to −0.47 ns, and the sequencer's add, which was not among that run's five worst paths, to −0.48 ns. The add is a ripple chain of `maj3_1` cells at about 1 ns a stage at the slow library. The repair after the tree (`repair_timing` to a 0.6 ns margin) started from 143 and 193 endpoints below the margin, and in the first attempt stopped after 947 iterations with the vote still 0.93 ns short of the margin, so the other paths kept their small cells. The design grew by about a fifth with the calibration's 170 flops and the repair's buffers, which also lengthens the wires of the die at 30 % utilisation.

The one-tree vote took 0.09 ns back on the vote's path and gave the same decisions in `cdr_tb` and in every logic bench figure. The range flags left the TRIM registers so that bit 15 of the read has fewer sources, and that path still missed by 0.47 ns, now from `out_of_range` through the OR that forms cal_range.

With `offset_cal` kept apart and cal_range from its own flop, the sequencer's add into `run_late_scaled` and the read into `reg_rdata[15]` left the five worst paths in both trials, which supports the view that the calibration's flattened logic had set abc's depth for them. What is left is the CDR's vote from `early_pairs` into its step flops, which is flattened in `cdr_bb`, and the adds behind `step_up`. Sizing across footprints took 0.22 ns more off the vote than the keep alone did. The repair after the tree still ended with about 105 endpoints below its margin in both trials.

## Not tried

Keeping the vote as a module of its own in synthesis, and the second repair on global-route parasitics (`SKIP_INCREMENTAL_REPAIR = 0`) on top of trial 2. Each costs a flow run of about 21 to 27 CPU minutes.

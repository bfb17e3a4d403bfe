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

## Later trials

Seven more trials ran with the same command, each in its own copy of the tree and pinned to one core, four at a time and then three. Trials 3 to 6 started from the tree of 0c0a9c9 and trials 7 to 9 from that of cff6d69, with uncommitted changes. Trial 8 is commit 8185cb5. Every trial keeps `offset_cal` whole, takes cal_range from its own flop and, unless it says otherwise, lets the repair size across footprints, as trial 2 did.

3. The vote's tree as a module of its own (`cdr_vote`), kept whole in synthesis.
4. Trial 3, and the second repair on global-route parasitics (`SKIP_INCREMENTAL_REPAIR = 0`).
5. Trial 3, with each pair of edges registered as its early less late vote (3 bits, −2 to 2) in place of its early and late counts, so the tree starts one add later.
6. Trial 3 without sizing across footprints.
7. Trial 5, and three repairs of the paths that it left: the manual walk decodes the code and both its neighbours beside the distance to MANUAL_CODE, so only a select follows the distance, the frequency holds through a select flop of its own (`step_keep`) in place of the OR of two, and the training compares its two cross products a byte at a time into flops and decides from the bytes a word later.
8. Trial 7, and the second repair on global-route parasitics.
9. Trial 7 without sizing across footprints.

| Trial | Setup, slow | Worst paths at the slow library | Cells, area | Power, slow and fast | CPU |
|---|---|---|---|---|---|
| 3 | −1.1368 ns | the vote from `late_pairs` into `step_hold` (−1.137 ns), `step_up` (−1.019 ns) and `step_down` (−0.858 ns) | 10,073, 75,290 µm² | 29.3 mW, 43.3 mW | 1,491 s |
| 4 | −1.1009 ns | the same three (−1.101, −1.055, −0.854 ns) | 10,143, 76,321 µm² | 29.7 mW, 43.9 mW | 1,476 s |
| 5 | −0.5382 ns | the training's compare of `single_late_share` into `runs_not_late` (−0.538 ns), `step_up` into `phase[13]` (−0.247 ns), the manual walk from `phase[13]` into `therm[1]` (−0.185 ns) | 9,909, 74,045 µm² | 28.0 mW, 41.5 mW | 1,259 s |
| 6 | −0.9765 ns | the vote from `late_pairs` into `step_hold` (−0.977 ns), `step_up` (−0.930 ns) and `step_down` (−0.862 ns) | 10,073, 75,277 µm² | 28.9 mW, 42.8 mW | 1,333 s |
| 7 | −0.0246 ns | the register read from `reg_addr[2]` into `reg_rdata[8]` (−0.025 ns) and `reg_rdata[5]` (0.091 ns), `step_hold` into `phase[12]` (0.127 ns) | 9,855, 73,722 µm² | 25.6 mW, 37.9 mW | 1,351 s |
| 8 | 0.0083 ns | `reg_addr[2]` into `reg_rdata[8]` (0.008 ns), `step_hold` into `therm[12]` (0.021 ns), `reg_addr[2]` into `reg_rdata[5]` (0.032 ns) | 9,927, 75,053 µm² | 26.2 mW, 38.8 mW | 1,362 s |
| 9 | 0.0186 ns | `gearbox.data[4]` into `single_early_pairs[3]` (0.019 ns), `reg_addr[0]` into `reg_rdata[13]` (0.028 ns), `integral_gain[0]` into `frequency[13]` (0.028 ns) | 9,834, 73,478 µm² | 25.7 mW, 38.1 mW | 1,298 s |

Every run routed with no route or antenna violation. Trial 9 left 2 max slew and 1 max capacitance violations, so it misses those rows. Every other flow row was met in every trial.

| Slack (ns), slow and fast library | Trial 3 | Trial 4 | Trial 5 | Trial 6 | Trial 7 | Trial 8 | Trial 9 |
|---|---|---|---|---|---|---|---|
| hold | 0.2563, 0.1768 | 0.2572, 0.1768 | 0.3682, 0.1678 | 0.3518, 0.1828 | 0.3635, 0.1819 | 0.3693, 0.1791 | 0.3019, 0.1790 |
| recovery | 1.2145, 1.7506 | 1.2159, 1.7512 | 0.9846, 1.6841 | 1.2089, 1.7497 | 0.9908, 1.6840 | 0.9792, 1.6808 | 1.1876, 1.7431 |
| removal | 0.1783, 0.1531 | 0.1746, 0.1521 | 0.3355, 0.1725 | 0.1220, 0.1146 | 0.3416, 0.1805 | 0.3570, 0.1849 | 0.1600, 0.1293 |
| demultiplexer crossing, setup | 0.6146, 1.2838 | 0.6181, 1.2857 | 0.6062, 1.2417 | 0.6834, 1.2832 | 0.6095, 1.2815 | 0.6115, 1.2823 | 0.6645, 1.2571 |
| demultiplexer crossing, hold | 1.1170, 1.5947 | 1.0951, 1.5889 | 1.0746, 1.5845 | 1.0741, 1.5838 | 1.1149, 1.5920 | 1.1008, 1.5906 | 1.0756, 1.5835 |
| setup, fast | 1.2838 | 1.2857 | 1.2417 | 1.2832 | 1.2815 | 1.2823 | 1.2571 |

Keeping the tree whole with 2-bit pair counts made the vote worse, not better. abc mapped the module alone into `xnor3` and `maj3` cells of about 1 ns each at the slow library, and the repair did not undo them. Registering each pair's vote took one add and half the inputs off the tree, and the vote left the worst paths. What was left was a 32-bit compare that abc had mapped as a ripple of `maj3` cells, the manual walk's subtract, step and decode in series, and the half-word selects. The byte compare and the parallel decode removed the first two, and the second repair on global-route parasitics gave the last 0.033 ns. Sizing across footprints is still needed, because without it the repair leaves slew and capacitance violations.

The changes keep the loop's latency at 2.5 words. Each pair's vote is formed in the same 4 ns after the pair's load as its two counts were, and the manual walk, the frequency's select and the training's compare give the same result on the same cycle as before. `cdr_tb` gave the same lines with the pair votes as without them, and `cdr_tb`, `train_tb` and `logic_tb` passed on trial 7's logic.

Trial 8's logic then failed three checks of the logic bench, because the flop that it added in `rx_regs` set cal_range one word after `cal` fell (note "cal_range one word late"). The fix moved that flop into `offset_cal`, set with the range flags, and commit cff5643 passed `make test` (1,164 checks) and the logic bench with every row met. Its flow run (trial 10, the same command on core 3) missed again:

| Trial | Setup, slow | Worst paths at the slow library | Cells, area | Power, slow and fast | CPU |
|---|---|---|---|---|---|
| 10, cff5643 | −0.1359 ns | the half-word select from `step_up` into `phase[12]` (−0.136 ns), `phase[15]` (−0.052 ns) and `phase[13]` (−0.042 ns) | 9,889, 74,336 µm² | 27.5 mW, 40.7 mW | 1,382 s |

Its other slacks (ns, slow and fast library) were hold 0.3422 and 0.1802, recovery 1.2213 and 1.7504, removal 0.1545 and 0.1308, crossing setup 0.6326 and 1.2926, crossing hold 1.1064 and 1.5876, and setup at the fast library 1.2926, with no route, antenna, slew, capacitance or fanout violation.

## Outcome

Setup at the slow library is not met with a logic that passes its benches. Trial 8 met it by 0.0083 ns, but its cal_range was late, and the correction moved the loop's half-word selects by about 0.15 ns in the next run, so at this margin the result turns on the placement. The logic of cff5643 and its settings are kept on the branch `calib_best`, and the take-back stays out of main. The half-word paths from the step selects into `phase` and `therm` are now the limit. They carry about 0.3 ns of the SDC's mixed-corner clock latency, and their select flops drive 56 AND-OR terms each. Copies of the select flops for the phase, the lines and the frequency, kept apart in synthesis, are the next change to try, and each try costs a flow run of about 23 CPU minutes.

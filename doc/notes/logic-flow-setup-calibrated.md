# Flow setup with the offset calibration

## Failure

With the offset calibration, the one-code step and the PI's setup uncertainty of 0.0573 ns on ck4 and ck8, the flow bench missed setup at the slow library (ss_n40C_1v60), where the clean-clone run of 0843df9 had 0.1575 ns. Every other flow row was met, with no slew, capacitance or fanout violation at either corner.

| Attempt | Commit | Setup, slow | Worst paths at the slow library | Cells, area |
|---|---|---|---|---|
| Calibration as first built | d40cbe1 | −0.6134 ns | the CDR's vote from `late_pairs` into `step_up`, `voted_up` and `step_hold` (−0.61 to −0.55 ns), then `reg_addr` into `reg_rdata[15]` (−0.044 ns) | 9,801, 73,344 µm² |
| Vote as one tree of early less late, no range flags in the TRIM registers | fa816c8 | −0.5259 ns | the vote into `step_hold` (−0.526 ns), the sequencer's `run_sum` into `run_late_scaled` (−0.480 ns), `out_of_range` into `reg_rdata[15]` (−0.473 ns) | 9,965, 74,050 µm² |

Both runs are `signoff sim signoff/rx.toml flow --corner tt_027C_1v80`. An earlier run on c611fb4 was stopped before its end when the fault in the calibration's restart was found.

## Analysis

The uncertainty costs 0.057 ns, a small part of the loss. The sequencer's add into `run_late_scaled` did not change, and the register read gained only the TRIM registers and cal_range, yet the register read went from 0.20 ns in the run of 0843df9 to −0.47 ns, and the sequencer's add, which was not among that run's five worst paths, to −0.48 ns. The add is a ripple chain of `maj3_1` cells at about 1 ns a stage at the slow library. The repair after the tree (`repair_timing` to a 0.6 ns margin) started from 143 and 193 endpoints below the margin, and in the first attempt stopped after 947 iterations with the vote still 0.93 ns short of the margin, so the other paths kept their small cells. The design grew by about a fifth with the calibration's 170 flops and the repair's buffers, which also lengthens the wires of the die at 30 % utilisation.

The one-tree vote took 0.09 ns back on the vote's path and gave the same decisions in `cdr_tb` and in every logic bench figure. The range flags left the TRIM registers so that bit 15 of the read has fewer sources, and that path still missed by 0.47 ns, now from `out_of_range` through the OR that forms cal_range.

## Not tried

Keeping `offset_cal` and the vote as modules of their own in synthesis, cal_range from a flop of its own, a repair without `-match_cell_footprint`, and the second repair on global-route parasitics (`SKIP_INCREMENTAL_REPAIR = 0`). Each costs a flow run of about 23 CPU minutes.

# Flow run time

The flow's share of CI is 15 CPU minutes (architecture, Budgets). Every figure below was taken with `taskset -c 5,6`, `NUM_CORES=2`, on the RTL of bc4c704, whose setup misses by about 13 ns at the slow library, and from the logs' own "CPU time" lines (user and system).

## First run: 28.8 CPU minutes

The first complete run (CORE_UTILIZATION 40, the platform's PLACE_DENSITY of 0.60) took 1727 CPU seconds and 16.2 minutes of wall time:

| Step | CPU s | Where it went |
|---|---|---|
| synthesis, floorplan, placement | about 100 | |
| clock tree | 153 | repair_timing after the tree, 77 s of wall time, almost all on setup paths that cannot close |
| global route | 490 | pin_access 278 (4:38), repair_timing about 150 |
| detailed route | 930 | pin access again 320 (5:20), routing 592 in five iterations from 2,251 violations |
| final report, GDS, the two corner reports | about 55 | |

The kit's cells need about 280 CPU seconds of pin access on this machine for 238 unique placements of 139 masters, one thread or two alike (4:37 on one thread in a separate trial), and the stock flow runs it twice: global route calls `pin_access` before routing, and detailed route finds the same access points again.

## Attempts

1. A looser placement (CORE_UTILIZATION 30, PLACE_DENSITY 0.45) started detailed route from 2,024 violations instead of 2,251 and saved about 50 CPU seconds there; the whole run took 1698 CPU seconds. Kept, for the smaller start.
2. TNS_END_PERCENT of 20 (repair only the worst fifth of the violating endpoints) did not shorten the repairs: repair_timing after the tree took 91 s of wall time instead of 77, because the time goes into the worst path, which is always repaired. Taken back.
3. Detailed route with `-no_pin_access` (through DETAILED_ROUTE_ARGS, with the stock arguments kept), so that it takes the access points that global route stored. On the global route of attempt 1 it gave the same number of violations at every iteration (2,024, 901, 928, 100, 2, 2, 0), ended with none, and took 542 CPU seconds instead of 880. Kept.

4. Attempt 3 was taken back on the registered RTL. Global route's antenna repair inserted a diode (ANTENNA_1) on `reg_wdata[15]`, detailed route took the access points stored before it, and stopped with `[ERROR DRT-0218] Guide is not connected to design for net reg_wdata[15]` after 4.1 minutes of wall time. The stored access cannot follow cells that the repairs after global route insert, so detailed route finds its own access again.

## What remains

With attempt 3, on the RTL of bc4c704, the run took 1419 CPU seconds (23.7 CPU minutes) and 13.6 minutes of wall time in `make flow`, and 1370 CPU seconds in the flow bench: synthesis 17, floorplan 32, placement 78, clock tree 203, global route 536 (pin access about 275, repair_timing about 220), detailed route 491, the rest 60. About 6 CPU minutes are the two repair_timing calls after the tree and after global route on setup paths that miss by 13 ns; they should shrink once the registered RTL lands. SKIP_INCREMENTAL_REPAIR = 1 would drop the second one and about 2.5 CPU minutes, but it would also drop the repair on global-route parasitics that the RTL of bc4c704 might have needed, so it stayed on then. The registered logic closes without it (attempt 5). The remaining pin access (about 4.6 CPU minutes) and detailed routing (8.2) are the kit's cost on this machine. The 15 CPU minutes of the budget are not met.

## Trials on the registered logic

Each trial below is `tools/flow.sh` pinned to two cores on the registered RTL of its moment, with the slow library's worst setup slack from `flow/report_corner.tcl`. The worst path moved from one version of the logic to the next, because abc maps an add no faster than the deepest path beside it (note "Loop latency of the registered logic").

| Logic and settings | Setup at ss_n40C_1v60 (ns) | Worst path | CPU s |
|---|---|---|---|
| loop with 24-bit frequency, no setup margin | +0.057 | register read `reg_addr` to `reg_rdata` | 1257 |
| 20-bit frequency, no setup margin | −0.26 | phase candidate to the PI lines | 1130 |
| kept candidates and drift terms, margin 0.3 ns | −0.28 | vote to the frequency, in the half word | 1216 |
| the same, margin 0.6 ns | +0.068 | vote to the frequency, in the half word | 976 |
| one-hot selects registered with the vote, margin 0.6 ns (taken) | +0.20 | none below 0.2 ns | 1023 |
| the same with the frequency a word later, margin 0.6 ns | +0.082 | register read | 1152 |

The taken logic met every flow row with no route or antenna violation. Its figures in sign-off come from the flow bench of the clean-clone run ("Logic flow", section The last run).

## Run-time attempts on the registered logic

Each attempt below is one run of `tools/flow.sh` pinned to two cores, side by side with the unchanged flow, on the RTL of 9b046e9. The unchanged flow is `tools/flow.sh` of 9b046e9 on cores 2 and 3, and the candidate ran at the same time on cores 6 and 7 with the settings kept before it plus its own change. CPU seconds are the run's `flow_cpu_s`, and a step's CPU is the user and system time at the end of its log in `orfs/logs/sky130hd/rx_logic/base`. The slacks and violations are those that `tools/flow_report.py` reads from each run's routed and extracted layout. In every pair the unchanged flow gave the slacks, cells and area of the last run in "Logic flow" (section The last run) to the last digit.

5. `SKIP_INCREMENTAL_REPAIR = 1` drops the repair on global-route parasitics. Global route took 167.0 CPU seconds instead of 204.0, and the slow library's setup slack fell from 0.2069 to 0.1575 ns. Most of the rest of the saving came from detailed route, 550.2 CPU seconds against 764.7. The unchanged flow found one antenna violation after detailed route, inserted a diode and called `detailed_route` again, which found every pin's access afresh (151 CPU seconds) before it routed the one net (43 CPU seconds). The candidate's layout had no antenna violation after detailed route, so it skipped that pass. Kept, since every row is met. Note that whether the check after detailed route finds a violation depends on the routing, and any change of the logic can bring that pass back, so only the 37 CPU seconds of global route are sure.
6. `NUM_CORES=1` in `tools/flow.sh`, in place of 2. The result was the same as attempt 5's to the last digit. The second thread cost CPU time in the steps that are mostly serial: floorplan 4.9 CPU seconds against 6.5 in attempt 5, global placement 13.3 against 21.4, clock tree 16.8 against 25.6 and the final report 11.7 against 13.1. Global and detailed route, where the two threads work in parallel, took the same CPU time on one (168.6 and 553.8 CPU seconds). The wall time rose from 484 to 819 seconds. Kept, since CPU time is what the shared CI cores pay for.
7. `GPL_TIMING_DRIVEN = 0` and `GPL_ROUTABILITY_DRIVEN = 0` cut global placement from 13.3 to 5.2 CPU seconds. Without timing-driven placement (which also removes the synthesis buffers first) the repair after the tree found 487 violating endpoints instead of 79 and ended at −0.63 ns, and detailed route started from 3,098 violations instead of 2,735 and took 664.1 CPU seconds. The slow library's setup slack was −0.8636 ns. Taken back.
8. `SKIP_REPORT_METRICS = 1`, with `flow/final_metrics.tcl` (PRE_FINAL_REPORT_TCL) turning the final report's metrics on again, because the flow bench reads its power and design area. The stages' metric reports are read by nothing else, and the placement and clock tree databases came out identical with and without them in a separate run of those stages. Floorplan took 3.5 CPU seconds against 4.9 in attempt 6, the three placement steps 17.0 against 24.0, the clock tree 12.9 against 16.8 and global route 163.8 against 168.6. The result was the same as attempt 5's to the last digit. Kept.
9. `GPL_ROUTABILITY_DRIVEN = 0`, with timing-driven placement kept, cut global placement from 11.9 to 10.5 CPU seconds. Detailed route started from 3,036 violations instead of 2,735, and the check after it found an antenna violation twice, so it inserted two diodes and routed twice more, each time after a whole pin access of about 150 CPU seconds. Detailed route took 1188.7 CPU seconds. The removal slack at the slow library fell to 0.0998 ns. Taken back.
10. `SKIP_LAST_GASP = 1` acts on the repair after the tree, since the floorplan's repair skips that phase already. The clock tree database was identical to attempt 8's, and so was every figure, so the phase changed nothing on this logic. The clock tree took 12.1 CPU seconds against 12.9, and the whole run 775.5 against 1067.1 for the unchanged flow beside it, the same ratio as attempt 8 (0.73 and 0.72). Taken back, because it saved nothing that could be measured and would drop a repair that later logic may need.
11. `REMOVE_ABC_BUFFERS = 1` removes the synthesis buffers at the floorplan in place of the floorplan's repair, which this version of the flow marks as deprecated. Floorplan took 1.1 CPU seconds against 3.2 in attempt 10 and the clock tree 9.1 against 12.1, and every row was met. Detailed route started from 2,756 violations, and the check after it found three antenna violations, so it inserted three diodes and routed again after a whole pin access. Detailed route took 776.2 CPU seconds and the run 1020.5. Taken back, for a deprecated setting that saves about 5 CPU seconds.

| Attempt | Candidate CPU s | Unchanged CPU s | Candidate wall s | Unchanged wall s |
|---|---|---|---|---|
| 5 | 837.6 | 1087.7 | 484 | 613 |
| 6 | 819.7 | 1111.9 | 819 | 628 |
| 7 | 929.0 | 1100.8 | 929 | 623 |
| 8 | 800.9 | 1115.0 | 800 | 629 |
| 9 | 1438.1 | 1095.4 | 1438 | 620 |
| 10 | 775.5 | 1067.1 | 775 | 602 |
| 11 | 1020.5 | 1112.7 | 1030 | 638 |

| Attempt | Setup slow, fast (ns) | Hold slow, fast (ns) | Recovery slow, fast (ns) | Removal slow, fast (ns) | Crossing setup slow, fast (ns) | Crossing hold slow, fast (ns) | Route, antenna violations |
|---|---|---|---|---|---|---|---|
| unchanged flow | 0.2069, 1.3482 | 0.3265, 0.1771 | 1.2724, 1.8052 | 0.1568, 0.1313 | 0.6978, 1.3482 | 1.0770, 1.5805 | 0, 0 |
| 5, 6, 8 and 10 | 0.1575, 1.3028 | 0.3227, 0.1774 | 1.2724, 1.8053 | 0.1563, 0.1309 | 0.5876, 1.3028 | 1.0906, 1.5856 | 0, 0 |
| 7 | −0.8636, 1.2641 | 0.2710, 0.1775 | 0.7857, 1.6773 | 0.1910, 0.1070 | 0.6815, 1.2641 | 1.0745, 1.5821 | 0, 0 |
| 9 | 0.2272, 1.3076 | 0.2384, 0.1749 | 1.2760, 1.8075 | 0.0998, 0.0999 | 0.5961, 1.3076 | 1.0773, 1.5811 | 0, 0 |
| 11 | 0.2194, 1.3411 | 0.2808, 0.1601 | 1.2788, 1.8093 | 0.1670, 0.1447 | 0.7026, 1.3411 | 1.0711, 1.5828 | 0, 0 |

The kept settings (attempts 5, 6 and 8) took 776 to 801 CPU seconds (about 13 CPU minutes), inside the budget of 15 CPU minutes, against 1067 to 1115 for the unchanged flow beside them. The flow bench (`signoff sim signoff/rx.toml flow --corner tt_027C_1v80`) on the head with those settings, pinned to two cores with no unchanged flow beside it, took 827.3 CPU seconds, gave the figures of attempt 5 to the last digit and met every flow row. That figure holds only while detailed route ends without an antenna violation. Each pass of the antenna repair after detailed route costs about 195 CPU seconds, most of it a whole pin access, and it came and went with small changes of placement in attempts 5, 9 and 11. With one such pass the kept settings would take about 1000 CPU seconds and miss the budget. The stock flow offers no setting that makes detailed route reuse the access points of global route once the antenna repair of global route has inserted diodes (attempt 4), and none that gives the antenna repair of global route a margin.

Two more costs were measured and left alone. The final report's images take about 2.6 of its 12 CPU seconds, and only a hook that ends the session early would skip them. `DETAILED_ROUTE_END_ITERATION` was not tried, because the router stops by itself at zero violations after five or six iterations, and the last two cost under 20 CPU seconds.


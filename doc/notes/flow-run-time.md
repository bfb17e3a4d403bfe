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

With attempt 3, on the RTL of bc4c704, the run took 1419 CPU seconds (23.7 CPU minutes) and 13.6 minutes of wall time in `make flow`, and 1370 CPU seconds in the flow bench: synthesis 17, floorplan 32, placement 78, clock tree 203, global route 536 (pin access about 275, repair_timing about 220), detailed route 491, the rest 60. About 6 CPU minutes are the two repair_timing calls after the tree and after global route on setup paths that miss by 13 ns; they should shrink once the registered RTL lands. SKIP_INCREMENTAL_REPAIR = 1 would drop the second one and about 2.5 CPU minutes today, but it would also drop the repair on global-route parasitics that the registered RTL may need to close, so it stays on. The remaining pin access (about 4.6 CPU minutes) and detailed routing (8.2) are the kit's cost on this machine. The 15 CPU minutes of the budget are not met.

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

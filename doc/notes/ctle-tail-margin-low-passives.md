# CTLE tail margin with low-resistance passives

The thinnest margin of the crossed corners is the CTLE tail margin at ss MOS, 100 °C and 1.71 V with the kit's resistors and capacitors at their low corner (ss_100C_1v71_rlow). It read 155.5 mV against the 150 mV of the ctle_tail_margin row on the schematic, where the locked ss_100C_1v71 corner gives 170.1 mV. With the drawn stage extracted (the `make crossed` run of doc/records/crossed_corners.md) it reads 152.3 mV, and `signoff sim signoff/rx.toml op` on the same extraction gives 167.1 mV at the locked ss_100C_1v71 corner. The row was met, so the design is unchanged. Sign-off can't reach this crossing, because it can't move the kit's passive corner away from the process, so only `make crossed` watches it.

The bias holds a fixed voltage across its replica of load units, so the tail current follows 1/R of the high-resistance poly. Operating points of the op bench on the schematic (build/crossed/diag, first stage, P side) show how the margin is lost:

| Corner | Tail current (mA) | Tail Vdsat (mV) | Tail drain (mV) | Margin (mV) |
|---|---|---|---|---|
| ss_100C_1v71 | 0.774 | 122.4 | 292.5 | 170.1 |
| ss_100C_1v71_rlow | 1.009 | 135.0 | 290.5 | 155.5 |
| ff_100C_1v71 | 1.039 | 133.4 | 319.6 | 186.3 |

The stage output common mode stays in its window, because the load drop does not move. The extra current raises the tail's Vdsat by 13 mV. The input pair's Vgs also rises by 25 mV, which cancels the 23 mV that vcm gains, so the tail drain does not move up to make room.

If a later change takes more than about 5 mV from this margin, one more load unit in the bias's vcm replica (13 in place of 12) is the first thing to try. In a trial of the op bench alone on a copy of the cells (build/crossed/diag, schematic), it raised vcm by 24 mV and the tail margin by 19.5 mV at ss_100C_1v71_rlow (to 175.0 mV) and by 20 mV at ss_100C_1v71, while the output common mode moved by less than 1 mV and the pair margin did not fall. Its effect on the termination, the boost range and the lane was not run.

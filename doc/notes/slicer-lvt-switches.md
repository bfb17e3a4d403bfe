# Slicer lvt switches

The specification names nfet_01v8_lvt in the slicers and the clock path. The slicer's input pair and cross-coupled nfets were lvt already, but the clocked tail (XM7), the nfets of the output inverters (XM12, XM14, XM16, XM18) and those of the NAND latch (XM22, XM23, XM26, XM27) were nfet_01v8. They are now nfet_01v8_lvt with the same widths and lengths. The pfets are unchanged.

## Length of the switches

The kit's continuous models bin nfet_01v8_lvt from 0.15 µm (the first bin spans 0.15 to 0.18 µm, for widths from 0.42 µm), while pfet_01v8_lvt starts at 0.35 µm. The lvt rows of "Kit tables" start at 0.35 µm because of the pfet, so no project table covers nfet_01v8_lvt at 0.15 µm, and the figures below come from simulation. The switches stay at 0.15 µm. A tail at 0.35 µm would have needed about twice the width for the same current (20.7 against 41.0 µA/µm at a gm/ID of 8, lvt at 0.35 µm against svt at 0.15 µm), which puts about 4.7 times the gate area on clk. At equal current density lvt needs about 0.10 V less Vgs than svt (both at 0.35 µm), so the tail turns on earlier in the clk edge.

## Slicer benches

Every figure in this section is from `signoff sim signoff/rx.toml slicer` and `signoff sim signoff/rx.toml slicer_offset` at each corner, on the schematic of the slicer and bias (and of the demultiplexer in the slicer bench) with the extracted CTLE stage. "Before" is the unchanged tree of commit 2abe2be and "after" is this change, both run the same way.

| Corner | resolve_ps before | resolve_ps after | Clock to q before (ps) | Clock to q after (ps) |
|---|---|---|---|---|
| tt_027C_1v80 | 200.2 | 197.9 | 317.5 | 296.3 |
| ss_100C_1v71 | 270.1 | 267.4 | 424.6 | 396.1 |
| ff_n40C_1v89 | 145.1 | 143.1 | 239.5 | 224.4 |

The offset is the mean plus and minus 3σ of 40 mismatch samples.

| Corner | Mean, σ before (mV) | Mean ± 3σ before (mV) | Mean, σ after (mV) | Mean ± 3σ after (mV) |
|---|---|---|---|---|
| tt_027C_1v80 | 0.31, 6.14 | −18.11 to 18.74 | 2.08, 5.76 | −15.20 to 19.35 |
| ss_100C_1v71 | 0.27, 6.08 | −17.96 to 18.50 | 1.90, 5.65 | −15.06 to 18.86 |
| ff_n40C_1v89 | 0.36, 6.24 | −18.37 to 19.09 | 2.26, 5.91 | −15.47 to 19.99 |

The mean moved by about 1.7 mV at every corner, against a standard error of 1.3 mV for the difference of two independent means of 40 samples. It is a different draw and not a systematic shift. With the seed unchanged, the per-sample offsets before and after differ by 9.1 mV rms at tt and 8.9 mV at ss, about √2 times σ, so the kit's random draws fall on the devices differently once nine devices change model. The slicer's offset without mismatch stayed at 0.205 mV (model bench below), the tail weighs less than 0.001 on the offset ("Slicer offset"), and the buffer and latch nfets sit behind the inverters. The worst figure, 19.99 mV at ff, is inside the 24 mV design target.

## Clock load, precharge and hysteresis

These figures come from the slicer bench's own deck of each run above, rerun with `ngspice -b` outside signoff (with `set ngbehavior=hsa`) and extra measures added. That deck is not part of the project. The clk charge is the charge drawn from the clock source over the rising edge of the third decision, divided by vdd. The precharge level is read on the StrongARM outputs at the next rising edge, and the overshoot is the peak of either output above vdd in the following low phase. The hysteresis check drives ±2 mV at the pins (a tenth of the bench's trim) on alternate clocks.

| Corner | clk charge / vdd (fF) | Precharge below vdd (mV) | Overshoot (mV) | Tail peak current (mA) | ±2 mV resolved in (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 before | 18.43 | under 0.1 | 69.9 | 2.19 | 289, 283 |
| tt_027C_1v80 after | 18.47 | under 0.1 | 70.6 | 2.28 | 287, 281 |
| ss_100C_1v71 before | 18.32 | under 0.1 | 45.6 | 1.65 | 391, 387 |
| ss_100C_1v71 after | 18.39 | under 0.1 | 46.4 | 1.79 | 388, 384 |
| ff_n40C_1v89 before | 18.57 | under 0.1 | 93.5 | 2.81 | 209, 203 |
| ff_n40C_1v89 after | 18.57 | under 0.1 | 94.3 | 2.83 | 207, 201 |

The clk load grew by 0.07 fF at most, so the clock buffer sees the same load. q followed the ±2 mV input on every clock at all three corners before and after, so the lvt buffers added no hysteresis. The old comment on the tail gave 0.7 mA of peak current at tt, which does not match the 2.19 mA measured on the unchanged tail, and was dropped.

On the rising clk edge both outputs also rise 0.22 to 0.24 V above vdd, before and after this change (231.0 and 230.6 mV at tt). "Slicer precharge" covers only the overshoot at the start of precharge.

## Model bench

Both runs are `signoff sim signoff/rx.toml model --corner tt_027C_1v80`, on block tables characterised from the schematic with the extracted CTLE stage, on the same two trees as above.

| Figure | Before | After |
|---|---|---|
| Slicer offsets without mismatch, sd0, sd1, se0, se1 (mV) | 0.205 each | 0.205 each |
| Apertures, sd0, sd1, se0, se1 (ps) | 34.24, 34.21, 34.21, 34.19 | 28.28, 28.27, 28.24, 28.24 |
| Clock buffer delay (ps) | 420.3 | 420.3 |
| sd0 sampling instant at code 0 (ps) | 724.47 | 718.52 |
| Long channel: boost, code, words to train | 16, 52, 11,570 | 16, 53, 11,570 |
| Short channel: boost, code, words to train | 5, 6, 4,371 | 5, 7, 4,371 |
| ber_decades (long, short) | 720.2, 1198 | 694.7, 1157 |
| Eye SNR, long | 23.73 | 23.70 |
| Deviation (UI) | 0.104 | 0.110 |
| Scan at −0.15 and +0.15 UI (decades) | 126.6, 168.7 | 132.0, 161.3 |

The aperture is 5.9 ps shorter because the lvt tail turns on lower in the clk edge, and the clock buffer's delay did not move. One code is 15.6 ps, and the trained code of both channels moved up by one. Every row of the bench was met in both runs, tracking_typical with 694.7 decades against its 12.

## Not run

The lane bench, the model bench at ss and ff, the logic bench and `make crossed` were not rerun. The lane's sampling offset rows use the characterised aperture, which moved by 5.9 ps, so they should be read again in the next sign-off run.

## Clock-path bias devices

The clock buffer, the clock input buffer and the divider switch only nfet_01v8_lvt. The nfet_01v8 left there carry a DC current and never switch.

| Block | Device | Role | Reason for nfet_01v8 |
|---|---|---|---|
| clkbuf | XMREF | Diode of the tail mirror, fed from vdd through a res_high_po | Its gate and drain sit at a DC level, and it must be the same device as the tails it mirrors. |
| clkbuf | XMT1, XMT2, XMT3 | Tails of the three limiting stages, 190 µA at tt | They are current sources biased from nref, and near their 16 µA/µm at 1 µm svt gives a gm·ro of 58.4 against 45.3 for lvt (gm/ID of 5 in `build/tables/gmid_nfet_01v8.txt` and `gmid_nfet_01v8_lvt.txt`), so the tail current moves less with the pair switching above it. |
| clk_in | XMB | Diode of the 50 µA bias mirror | Its gate and drain sit at a DC level, and it must be the same device as the tails it mirrors. |
| clk_in | XMTI, XMTQ | 0.5 mA tails of the I and Q buffers | They are current sources under fully switched lvt pairs, and near their 25 µA/µm at 1 µm svt gives a gm·ro of 39.3 against 32.9 for lvt (gm/ID of 4 in the same tables). |

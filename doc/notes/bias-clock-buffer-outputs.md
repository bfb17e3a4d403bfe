# Unused bias outputs for the clock buffers

## Symptom

The bias block sourced two outputs, ib_cbd and ib_cbe, through PMOS mirrors (XMOUTCBD and XMOUTCBE). In the lane both drains were open, because `clkbuf` has no bias port. The ctle and op benches hung a diode on each of them, so their figures counted a load that the lane does not have.

## Cause

The bias block was given outputs for the clock buffers before the buffers were written. The buffer that was built never took a bias port, and its limiting stages now set their tails from their own (vdd − Vgs)/R reference, so the two outputs were left without a load.

## Fix

Both outputs and their mirrors are removed from `bias`, and every instantiation now has seven ports before vdd and vss. The diode loads XLCBD and XLCBE are removed from the ctle and op benches. The bias block's other outputs do not move, because each mirror copies the same gate voltage and the removed drains carried no current in the lane.

Results on the schematic at tt_027C_1v80, before and after the change:

| Figure | Before | After |
|---|---|---|
| cm_out1_v (V) | 1.31956 | 1.31956 |
| cm_out2_v (V) | 1.30415 | 1.30415 |
| vcm_v (V) | 1.14924 | 1.14924 |
| pair_margin_mv | 335.309 | 335.309 |
| tail_margin_mv | 209.833 | 209.833 |
| tail_margin_peak_mv | 92.7554 | 92.7554 |

The ctle bench prints the same boost and DC gain at every setting at tt and ss. At ff they move by at most 0.0001 dB.

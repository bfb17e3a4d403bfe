# Slicer offset

The design target for the untrimmed offset is 24 mV at 3σ, a third inside the specification's 36 mV. The kit gives a Vt mismatch of 5.46 mV·µm for nfet_01v8_lvt and 10.9 mV·µm for pfet_01v8_lvt (per device, divided by √(WL)). You can find each device's weight on the input offset by putting a 10 mV source in series with its gate in the slicer_offset deck at tt with mismatch off and reading the shift in offset_mv.

| Device | Size (µm) | Weight | Input σ (mV) |
|---|---|---|---|
| Input pair M1, M2 | 8/0.35 | 1.0 | 4.7 |
| Latch nfets M3, M4 | 8/0.35 | 0.6 | 2.8 |
| Latch pfets M5, M6 | 3/0.35 | 0.03 | 0.4 |
| Tail, precharge and equaliser | | below 0.001 | |

These contributions sum in quadrature to 5.5 mV, or 16.5 mV at 3σ.

## Results

Each figure is from 40 mismatch samples on the schematic, and the 3σ figure is the mean's magnitude plus 3σ.

| Corner | Mean (mV) | σ (mV) | 3σ figure (mV) |
|---|---|---|---|
| tt_027C_1v80 | 1.2 | 5.9 | 19.0 |
| ss_100C_1v71 | 1.2 | 5.8 | 18.6 |

## First latch sizing

The first version had 3/0.35 latch nfets, whose pair σ of 7.5 mV put about as much offset at the input as the input pair did. Forty samples at tt gave σ = 7.9 mV and a 3σ figure of 23.8 mV, right at the target. The latch nfets are now 8/0.35, which brings their pair σ to 4.6 mV. The input capacitance did not change, because only the input pair loads the CTLE.

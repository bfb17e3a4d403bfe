# CTLE hand figures against the extracted stage

The ctle bench sets each stage's hand-calculated zero, poles, peaking and boost at 1 GHz beside the AC result, and its post script recomputes the second pole on the extracted output node (`ctle_report.md` in each run folder). At the top setting, on the extracted stage at ss_100C_1v71 (`signoff run signoff/ctle.toml` in the clean-clone run of commit fc1c9a0, fingers merged), the hand figures miss by more than 1 dB in two places.

| Stage 1, ss_100C_1v71 | Hand, estimated node | Hand, extracted node | AC |
|---|---|---|---|
| Output node (fF) | 97 | 102.3 | |
| Second pole (GHz) | 2.895 | 2.747 | |
| Peaking (dB) | 11.97 | 11.97 | 9.46 |
| Boost at 1 GHz (dB) | 10.50 | 10.45 | 9.30 |

Stage 2 at the same corner gives 10.33 dB of hand boost against 10.03 dB in AC, inside 1 dB.

## Peaking

The hand peaking is 1 + gm·Rs/2, the ratio of the first pole to the zero. The stage reaches it only if the second pole lies far above the first. Here the second pole sits about five times above the first, so the highest gain stops 2.5 dB short of the ratio in stage 1 and 2.0 dB short in stage 2. This is a limit of the figure, not of the design, and the boost at 1 GHz is the figure that the rows judge.

## Boost at 1 GHz in stage 1

With the hand zero and first pole, a second pole at 1.44 GHz gives the AC boost of stage 1. With the same load resistor (567 Ω at ss) that is an output node of about 194 fF, twice the hand budget. The extraction adds only 5.3 fF to the budget, so the wiring is not the cause. The budget counts 37 fF for the gate of stage 2's pair at DC. It leaves out the Miller multiplication of that pair's gate-drain capacitance by stage 2's gain, which is above 3 near 1 GHz at the top setting, and this is the likeliest part of the gap. The same fit gives stage 2 an output node of 146 fF against its budget of 120 fF, where the slicers' inputs carry no gain behind them. The split of the gap between the Miller term and the other capacitances was not simulated.

The rows are met on the extracted stage at ss (19.32 dB against at least 12 dB, and −3.42 dB against at most 3 dB), so the design is unchanged. If the top boost ever runs short, the first stage's output node is the place to look, before the zero or the degeneration.

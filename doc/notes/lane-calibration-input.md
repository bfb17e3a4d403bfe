# Lane calibration input

While `cal` is high, both CTLE stages keep their loads but lose their tails, and a cascoded mirror in the `ctle` parent sinks the stage 2 load current. The slicer inputs then sit within 10 mV of the long-mode common mode, with no path from the pads to them but device overlap. The devices sit in `spice/ctle.sp`, and the drawn `ctle_stage` is unchanged.

| Part | With cal low | With cal high |
|---|---|---|
| Stage 1 | Running, enable tied high | Tail off (`ibias1` pulled to vss), loads on, so `mid_p` and `mid_n` rest at vdd |
| Stage 2 | Enabled in long mode | Enabled, so its loads are on, and its tail off (its bias input pulled to vss) |
| Bypass gates | Closed in short mode | Open in both modes |
| Calibration mirror | Off, its cascodes' gates at vss | `ibias2` steered into its diode, 1:21 into each output through a cascode |

Because the calibration path does not depend on `long`, calibration behaves the same in both modes. The lane bench, the op, ctle and term benches and the characterisation tie `cal` to vss.

## Why both tails are off

Every pair that is turned off still couples its gates to its drains through the gate-drain overlap, 11.8 fF for each stage's pair. The ways that were weighed differ in which swing reaches which overlap.

- With stage 2's pair off and stage 1 running, stage 1's 600 mV steps pass through stage 2's overlap into its 500 Ω loads as pulses of 25 to 35 mV at the slicer inputs ("Design review", H7).
- With stage 1's tail off and stage 2 running, the pad edges pass through stage 1's overlap onto `mid_p` and `mid_n`, and stage 2 then amplifies them by its boost.
- With both tails off, the pad edges reach `mid_p` and `mid_n` through stage 1's overlap and only a small part of that passes through stage 2's overlap to the slicer inputs. Neither pair amplifies.

The third way is the one built. The coupled pulses are the derivative of a periodic signal, so they average to zero over whole PRBS7 periods and appear only in the rms. With the slicer clocks held low, the deck below gives a mean of at most 0.004 mV and an rms of 0.09 to 0.46 mV at every corner.

In calibration, stage 2's pair sits with its gates at vdd and its sources floating near the outputs, so it conducts nothing. The current-carrying devices are the calibration tails and cascodes. At the operating point with the line idle their saturation margins are at least 137 mV (tails) and 566 mV (cascodes) at ss_100C_1v71, from an operating-point deck on the schematic stage that is not kept in the project.

## Effect with cal low

The cascodes' drains add about 1 fF to each slicer input by estimate from the kit's junction and overlap figures, and the lvt switch in series with stage 2's bias input drops 10 to 14 mV, which takes about 0.1 % from stage 2's current. Any current path to the outputs loads them, and the figures below show how far these two move the block benches. In a ctle run at tt_027C_1v80 on a copy without the cascodes, the boost moved by 0.0014 dB in long mode and not at all in short mode, so the cascodes account for nearly all of the change. The term bench printed the same figures as before.

| Figure | tt_027C_1v80 before | after | ss_100C_1v71 before | after |
|---|---|---|---|---|
| cm_out2_v (V) | 1.30013 | 1.30064 | 1.23456 | 1.23522 |
| pair_margin_mv | 334.269 | 334.754 | 301.611 | 302.271 |
| tail_margin_mv | 208.615 | 208.615 | 168.623 | 168.623 |
| boost_low_bank_db | −3.0214 | −3.0397 | −3.4390 | −3.4605 |
| boost_high_bank_db | 18.7135 | 18.7016 | 19.3100 | 19.2925 |
| dc_gain_high_db | 1.7810 | 1.7799 | 1.8552 | 1.8532 |

These come from `signoff sim signoff/rx.toml op` and `ctle` on commit 9dd3fd4 (before) and on the tree of commit b8feb53 (after), schematic with the extracted CTLE stage. Every boost setting moved by 0.012 to 0.022 dB.

## Residual with cal high

The cal bench (`benches/cal.py`) runs the pads, termination, bias and CTLE with `cal` high on the long line at boost 16 and on the short line at boost 5, the settings that the logic trained to at tt in the sign-off run of 0843df9. Each deck starts from the operating point with the line idle, sends PRBS7 from 2 ns, and measures from 10 ns after the data reaches the pads over two PRBS7 periods. The four slicers are clocked at 1 GHz through 50 Ω at the data and edge phases. `benches/cal_residual.py` takes the mean differential at four instants 0.25 UI apart in each UI, the rms differential and the mean common mode.

| Corner | Mean (mV) | Rms (mV) | Common mode (V) | CPU s |
|---|---|---|---|---|
| tt_027C_1v80 | 2.321 | 2.711 | 1.2934 to 1.2935 | 65.9 |
| ss_100C_1v71 | 0.286 | 2.783 | 1.2381 | 78.6 |
| ff_n40C_1v89 | 4.926 | 3.087 | 1.3549 to 1.3551 | 67.7 |

These come from `signoff sim signoff/rx.toml cal --corner CORNER` on commit cce1712, schematic with the extracted CTLE stage. The slicer netlist carried the six trim ports of the trimmed slicer on its `.subckt` line, tied to vss by the deck, since the deck is written for that slicer. The rms and common-mode rows are met at every corner. The mean row is missed at tt and ff, as described below, and stays in `signoff/pending`.

## Slicer kickback at zero input

With zero differential at their inputs the slicers do not resolve within their clock phase. In a 60 ns run of the long-line deck at tt with a 5 ps step cap that saved the slicers' internal nodes, each StrongARM's internal nodes parted by 0.1 to 0.2 V over about 200 ps before precharge, and that difference kicked back through the input pair's overlap as a differential of ±5 mV at the slicer inputs. Nothing in the deck decides the slicers at random, so the pattern of their drifts repeats every UI and does not average out at a fixed instant. With the slicer clocks held low the mean falls to 0.004 mV at every corner. With the line idle and `cal` low, the same deck shows the same ±5 mV pattern, so it belongs to the slicers and not to the calibration path.

The pattern is decided by the simulator's rounding. At tt with the step cap at 10 ps in place of 20 ps, the four long-line means changed from 0.41, −2.03, −2.14 and 2.32 mV to −1.96, 2.19, 0.36 and −1.48 mV, while the rms moved from 2.69 to 2.74 mV and the common mode by 0.1 mV. With the clocks held low, the same change of step cap moved the largest mean from 0.003 to 0.004 mV and the rms from 0.321 to 0.322 mV, so the calibration path itself is resolved at 20 ps. At ss the pad edges decide the slicers instead, and the mean stays small. In silicon the input noise would decide each near-balanced slicer at random, and its kickback would then average out, but the deck holds no noise.

One attempt was made in the CTLE. A 20 µm lvt PMOS across the slicer inputs, on only in calibration, left the mean at 2.52 mV at tt and would have loaded each input with about 9 fF in normal operation, by estimate, so it was not kept. A fix belongs to the slicer's kickback or to a bench that decides the slicers, and neither is part of this change.

## Failures met

- The first series switch in stage 2's bias input was a 2 µm svt NMOS. At ss −40 °C its source sits at 0.75 V, where body effect leaves it nearly off, so the bias output was pushed to 1.58 V and stage 2's current fell by about a quarter (`op` at ss_100C_1v71 −40 °C gave cm_out2_v 1.386 V against 1.265 V). It is now an 8 µm lvt device, which drops 14 mV.
- Cascodes of 4 µm svt moved every boost setting by 0.017 to 0.027 dB at tt. Two fingers of 3 µm lvt in all, sharing one drain, brought this to 0.012 to 0.018 dB.
- Cascodes of 2 µm lvt left the calibration tails in triode at ss (margin −19 mV) and the common mode at 1.43 V at ff. At 3 µm with the mirror at 1:21 the margin is 137 mV and the common mode lies within 10 mV of long mode.

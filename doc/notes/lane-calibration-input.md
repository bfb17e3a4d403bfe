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
| tt_027C_1v80 | 1.331 | 2.710 | 1.2936 | 191.4 |
| ss_100C_1v71 | 0.154 | 2.773 | 1.2380 to 1.2382 | 187.4 |
| ff_n40C_1v89 | 3.920 | 2.784 | 1.3548 | 196.9 |

These come from `taskset -c 4 signoff sim signoff/rx.toml cal --corner CORNER` on commit 6fd92c1, schematic with the extracted CTLE stage, with both decks of a corner on one core. On commit cce1712, before the trim DAC's devices were added to the slicer's internal nodes, the same bench gave 2.321, 0.286 and 4.926 mV. The rms and common-mode rows are met at every corner. The mean row is missed at tt and ff, as described below, and stays in `signoff/pending`.

## Slicer kickback at zero input

With zero differential at their inputs the slicers do not resolve within their clock phase. In a 60 ns run of the long-line deck at tt with a 5 ps step cap that saved the slicers' internal nodes, each StrongARM's internal nodes parted by 0.1 to 0.2 V over about 200 ps before precharge, and that difference kicked back through the input pair's overlap as a differential of ±5 mV at the slicer inputs. With the slicer clocks held low the mean falls to 0.004 mV at every corner. With the line idle and `cal` low, the same deck shows the same ±5 mV pattern, so it belongs to the slicers and not to the calibration path.

The kickback returns its charge every cycle, so its mean over continuous time is zero. The row, however, samples one phase of the UI 254 times, and a pattern that repeats every UI gives its own value at that phase however many periods are averaged. Only a sign that changes at random from cycle to cycle averages out, and then only as 1/√254. To see the whole pattern rather than four points of it, fold the differential at the UI and take the largest mean over every phase. At tt on 6fd92c1 that is 2.49 mV on the long line, against 1.33 mV at the row's instants.

The pattern is decided by the simulator's rounding. At tt with the step cap at 10 ps in place of 20 ps, the four long-line means changed from 0.41, −2.03, −2.14 and 2.32 mV to −1.96, 2.19, 0.36 and −1.48 mV, while the rms moved from 2.69 to 2.74 mV and the common mode by 0.1 mV. With the clocks held low, the same change of step cap moved the largest mean from 0.003 to 0.004 mV and the rms from 0.321 to 0.322 mV, so the calibration path itself is resolved at 20 ps. At ss the pad edges decide the slicers instead, and the mean stays small. Adding the trim DAC's devices moved the tt figure from 2.32 to 1.33 mV with nothing changed on the calibration path, so one run of this deck cannot judge a change that moves the mean by less than about a factor of 2.

## What sets the mean

Each slicer input sees the two 500 Ω loads of stage 2 (1 kΩ differential) and about 120 fF (four slicers, the 15 fF wire, stage 2's drains and the bypass gates), so the node's time constant is about 60 ps. A ±2.5 mV excursion on 120 fF is about 0.3 fC, which matches the input pair's overlap (about 2.4 fF for 8 µm) times the 0.1 to 0.2 V on the internal nodes. Four slicers kick every nanosecond, and each one starts to evaluate as its complement (`dck` and `dckb`, `eck` and `eckb`) returns to precharge, so the kickback of one slicer reaches the next inside its integration window.

Once the node is clamped, the kickback current lasts longer than the time constant and the residual follows the differential resistance. Two runs with an ideal resistor across the slicer inputs, kept out of the project because the resistor is no kit device, show how far the resistance must fall.

| Resistor across the inputs | Corner | Mean (mV) | Largest folded mean (mV) |
|---|---|---|---|
| none | tt_027C_1v80 | 1.331 | 2.49 |
| 350 Ω | tt_027C_1v80 | 0.584 | 0.93 |
| none | ff_n40C_1v89 | 3.920 | not computed |
| 150 Ω | ff_n40C_1v89 | 0.918 | 1.09 |

A mean of 0.5 mV at ff therefore needs the inputs joined by less than about 100 Ω in calibration, or the slicers' differential kickback cut about eightfold at the present 1 kΩ. An lvt PMOS at the inputs' common mode, with its gate at vss, gives 640 Ω at tt, 860 Ω at ss and 460 Ω at ff for each 10 µm (`op` on single devices with the kit's corner models, not kept). The 20 µm device of attempt 1 gave about 320 Ω at tt, close to the 350 Ω run above. Its 2.52 mV at tt was a single run on cce1712, within the spread that the trim DAC alone caused, so it shows that attempt 1 did not meet the row but not that it lowered nothing.

## Attempts on the mean

Every attempt was run with `taskset -c 4 signoff sim signoff/rx.toml cal --corner CORNER` (or on core 5), schematic with the extracted CTLE stage. The figure is the row's, the largest absolute mean over both lines and four instants.

| Attempt | Change | tt_027C_1v80 (mV) | ss_100C_1v71 (mV) | ff_n40C_1v89 (mV) | CPU s |
|---|---|---|---|---|---|
| none | commit 6fd92c1 | 1.331 | 0.154 | 3.920 | 187 to 197 |
| 1 | 20 µm lvt PMOS across the inputs, on commit cce1712 | 2.52 | not run | not run | not recorded |
| 2 | seeded slicer noise of 0.15 mV in the bench | 1.371 | 0.254 | 1.778 | 230 to 273 |
| 3 | 40 µm lvt PMOS across the inputs | 0.259 | 0.092 | 0.510 | 195 to 213 |
| 4 | attempt 3 with the noise of attempt 2 | not run | not run | 0.469 | 226 |
| 5 | 60 µm lvt PMOS across the inputs | 0.110 | 0.024 | 0.379 | 197 to 269 |

Attempts 2 to 4 ran on the tree of 6fd92c1 with the change in place, and attempt 5 on the tree of commit 66e5cc7. None is kept.

### Attempt 2, noise that decides the slicers

In silicon the slicers' own noise would decide a slicer at its trip point, so the bench was given a seeded noise source in series with each slicer input (behind the measured nodes `slp` and `sln`, seed 1). Each source held one Gaussian value for a whole clock cycle and stepped to the next in the middle of the precharge phase, which is how a comparator's input-referred noise acts on its decisions. The figure was derived from the input pair. Its thermal noise, integrated with the signal over the evaluation phase, refers to the input as σ² = 4kTγ / ∫gm dt. With γ = 2/3 and the integral taken over the whole high phase, which gives a lower bound, a single slicer at zero input from 500 Ω and 100 fF gave 0.225 mV at tt, 0.259 mV at ss and 0.177 mV at ff. Over the first 60 ps alone with γ = 1 it gave 0.39, 0.52 and 0.31 mV. The bench used 0.15 mV, below every lower bound, because less noise can only leave the slicers less random.

The noise did not average the kickback out. Decided slicers resolve fully and kick harder, and the short line at tt went from 0.35 to 0.86 mV in a first run at 0.2 mV. At every phase the sampled differential kept one sign in up to 78 % of the UI, which is far beyond what 254 random draws give. At ff with the clamp of attempt 3, the folded pattern with the noise (attempt 4) is the mirror image of the pattern without it, 0.52 against 0.54 mV at its largest. The slicers lock into one of two patterns through each other's kickback, and noise of the size derived from the devices only chooses which. A noise large enough to break the lock would exceed what the devices give, so this is no fix.

### Attempts 3 to 5, a clamp in the CTLE

Two lvt PMOS halves across `outp` and `outn`, drain and source swapped so that both outputs see the same junction, gated by `calb`. In calibration they join the slicer inputs through 77 to 143 Ω (60 µm) at the three corners. Attempt 5 meets the row at every corner, with these costs in normal operation.

| Figure | Corner | Before | With 60 µm |
|---|---|---|---|
| boost_high_bank_db | tt_027C_1v80 | 18.702 | 18.511 |
| boost_low_bank_db | tt_027C_1v80 | −3.039 | −3.358 |
| boost_high_bank_db | ss_100C_1v71 | 19.293 | 19.017 |
| boost_low_bank_db | ss_100C_1v71 | −3.460 | −3.844 |
| boost_high_bank_db | ff_n40C_1v89 | 18.509 | 18.367 |
| boost_low_bank_db | ff_n40C_1v89 | −2.552 | −2.804 |

These come from `signoff sim signoff/rx.toml ctle --corner CORNER` on the trees of 6fd92c1 and 66e5cc7. The DC gains, `cm_out2_v`, `pair_margin_mv` and `tail_margin_mv` from `ctle` and `op` did not change in the printed digits at any of the three corners, and every locked row stayed met. With 40 µm the tt boost moved by 0.13 dB (high bank) and 0.21 dB (low bank).

The clamp is not kept for two reasons. It adds about 27 fF to each slicer input in normal operation by the estimate of attempt 1, which moves every boost setting by 0.14 to 0.38 dB, fifteen times what the calibration cascodes cost, and the lane and its characterisation have not been run with it. Its margin is also thin. At ff the largest folded mean over every phase is 0.50 mV with 60 µm against 0.54 mV with 40 µm, so the 0.38 mV at the row's instants depends on where the instants fall on the locked pattern. A fix that holds belongs to the slicers' differential kickback, for example by neutralising the input pair's overlap ("Kickback noise reduction techniques for CMOS latched comparators", IEEE Transactions on Circuits and Systems II, 2006), and it would move every slicer row and the lane bench.

## Failures met

- The first series switch in stage 2's bias input was a 2 µm svt NMOS. At ss −40 °C its source sits at 0.75 V, where body effect leaves it nearly off, so the bias output was pushed to 1.58 V and stage 2's current fell by about a quarter (`op` at ss_100C_1v71 −40 °C gave cm_out2_v 1.386 V against 1.265 V). It is now an 8 µm lvt device, which drops 14 mV.
- Cascodes of 4 µm svt moved every boost setting by 0.017 to 0.027 dB at tt. Two fingers of 3 µm lvt in all, sharing one drain, brought this to 0.012 to 0.018 dB.
- Cascodes of 2 µm lvt left the calibration tails in triode at ss (margin −19 mV) and the common mode at 1.43 V at ff. At 3 µm with the mirror at 1:21 the margin is 137 mV and the common mode lies within 10 mV of long mode.

# Sign-off results

Every figure here comes from the sign-off run inside the clean-clone `.ci/run` of commit 0843df9, pinned to two cores with an empty HOME, unless its paragraph names another run. The CTLE stage is the only block drawn. Every bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The model's figures come from the link model on block tables that each bench characterised in its own run folder at its corner.

The run ended `SIGNOFF PASS`, with 63 of 63 spec items passed, and all three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone also ended `SIGNOFF PASS`. The README gives the worst figure of every row. signoff words every status as "on the schematic", because most blocks are, so the README's statuses name the real source.

## Transistor lane

The table gives the lane bench of the same run at every corner in both modes, each mode at the codes that the logic trained to on the model at that corner. The eye is measured differentially at the slicer inputs against the PRBS7 that was sent, its height at the middle of its opening and its width at zero. The transistor eye comes from the schematic with the extracted CTLE stage, and the model's eye from the link model's noiseless slicer input on the same bits over the same window, at the same boost setting. The errors are given as a share of the transistor figure. The sampling offset is the worse data slicer's instant (its clock's 50 % crossing plus its characterised aperture) from the centre of the transistor eye, negative when early. The checker columns count the errors and the compared bits of the Verilated gearbox and PRBS7 checker on the transistor words.

| Mode | Corner | Boost, code (model) | Bit errors | Bits | Checker errors | Checker bits | Eye height (mV) | Eye width (UI) | Model height (mV) | Model width (UI) | Height error (%) | Width error (%) | Sampling offset (UI) | pJ/bit | Transient attempts |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long | tt_027C_1v80 | 16, 53 | 0 | 256 | 0 | 112 | 580 | 0.92 | 642 | 0.92 | 10.61 | 0.54 | −0.0402 | 11.53 | 1 |
| long | ss_100C_1v71 | 16, 43 | 0 | 264 | 0 | 112 | 772 | 0.90 | 827 | 0.90 | 7.05 | 0.16 | −0.0495 | 9.11 | 1 |
| long | ff_n40C_1v89 | 18, 59 | 0 | 256 | 0 | 112 | 568 | 0.91 | 600 | 0.92 | 5.60 | 1.22 | −0.0465 | 14.76 | 1 |
| short | tt_027C_1v80 | 5, 7 | 0 | 256 | 0 | 112 | 658 | 0.97 | 745 | 0.97 | 13.27 | 0.59 | −0.0180 | 9.75 | 1 |
| short | ss_100C_1v71 | 4, 62 | 0 | 264 | 0 | 128 | 659 | 0.96 | 776 | 0.97 | 17.79 | 0.42 | −0.0280 | 7.75 | 1 |
| short | ff_n40C_1v89 | 6, 46 | 0 | 264 | 0 | 128 | 644 | 0.97 | 689 | 0.97 | 6.92 | 0.21 | −0.0259 | 12.42 | 1 |

Every code that the logic trained on the model samples the transistor eye early, by 0.0180 to 0.0495 UI, because the model's eye lies earlier than the transistor eye (note "Sampling instant of the trained lane"). The model's eye is taller than the transistor eye by 5.60 to 17.79 % (17.79 % at ss in short mode), and the widths agree within 1.22 %. Every run counted no bit error, and the Verilated checker locked on every transistor run's words and counted no error. Every transient finished in its first attempt. The README's ledger and "Run time" give their CPU time.

The extracted stage spans −3.44 to 19.31 dB of boost at 1 GHz at ss (`ctle` bench of the same run).

The plot shows the long-channel eye at ss at the trained boost 16 and code 43, drawn with `tools/plot_eye.py` from the waveform of the lane bench at ss_100C_1v71 in the same run (schematic with the extracted CTLE stage).

![Long-channel eye at ss with the trained codes](plots/eye_long_ss.png)

## Model

The lane bench of the same run trains each channel from reset on the link model with the Verilated logic, then tracks +200 and −200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz over 1,048,576 bits on each channel with each offset direction (+36 and −36 mV added to every slicer's measured offset). The error rates are estimates that assume 2 mV rms of input noise and 5 ps rms of random jitter. The trained code is the median of the dithering code over the 512 words after training ends. No tracking run lost lock, and no data decision was wrong. The logic bench runs the same model at tt alone for tracking_typical, on its own characterisation.

| Corner | Long: boost, code, words to train | Long static eye (mV, UI) | Short: boost, code, words to train | Short static eye (mV, UI) | ber_decades (long, short) | Eye SNR, long | Deviation (UI) | Bathtub at 1e-12 (UI, edges) | Vertical margin (mV) | Code memory (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 16, 53, 11,818 | 637, 0.92 | 5, 7, 4,471 | 746, 0.98 | 547, 783.5 | 22.96 | 0.1425 | 0.5382 (−0.2885, +0.2497) | 223.1 | 0.77 |
| ss_100C_1v71 | 16, 43, 11,818 | 825, 0.91 | 4, 62, 3,940 | 779, 0.98 | 468.2, 643.3 | 14.18 | 0.1462 | 0.5261 (−0.2713, +0.2548) | 272.5 | 1.44 |
| ff_n40C_1v89 | 18, 59, 12,880 | 589, 0.93 | 6, 46, 5,002 | 691, 0.98 | 550.6, 1365 | 20.56 | 0.1449 | 0.5276 (−0.2755, +0.2521) | 210 | 0.44 |

The tracking row takes the worse of both channels, so its figure at tt is the long channel's 547 decades, and the tracking_typical row on the logic bench at tt gave the same. A rate of 10 to the power of minus several hundred is what the model's Gaussian estimate gives, not a rate that the model can resolve, so the datasheet writes it as below 10⁻¹².

The sampling point's peak deviation from the eye centre under the tracking stimulus, lag and dither together, is 0.143 to 0.146 UI with the loop latency of 2.5 words that the registered logic has ("Lane logic registers", section CDR loop). The bathtub is the narrowest of the eight tracking runs, scanned in steps of 1/32 UI from the tracking point, and it stays open 0.526 to 0.538 UI at 10⁻¹², above the project's 0.5 UI. The vertical margin is the slicer offset that can be added to the 36 mV already assumed before the estimate reaches 10⁻¹². The code memory comes from the lane bench's memory decks on the schematic (note "Interpolator code memory"). The eye SNR stretch row (17) is missed at ss (14.18) and met at tt and ff. The note "Model eye SNR at ss" records three attempts at ss and finds 17 there out of reach of the CTLE as built.

The two plots below are drawn with `make margin-plots` from the lane bench at ss_100C_1v71 in the same run (model on tables characterised from the schematic with the extracted CTLE stage). The bathtub is that of the narrowest tracking run, and the training trace gives the PI code unwrapped.

![Training on the long channel from reset, model, ss](plots/model_training_long.png)

![Bathtub of the narrowest tracking run, model, ss](plots/model_margin_scan.png)

## Logic bench

The `logic` bench of the same run (model with typical-corner tables from the schematic and the extracted CTLE stage) ran its 10 cases with no failed check. The channel beyond the CTLE's reach (the stripline cut to 50 dB at 1 GHz) ended in the time-out flag after 41,090 words, inside the sequencer's bound of 54,180 words. The Icarus reset test found all 77 output bits of `rx_logic` known after reset, with the inputs at 0 and at 1. "Logic bench", section Cases, lists the cases and their pass criteria.

## Crossed corners

The locked corners pair the slow process with 100 °C, 1.71 V and high-resistance passives, and the fast process with −40 °C, 1.89 V and low-resistance passives. `make crossed` runs every block bench once, outside CI, at five crossings that the specification's ranges allow: ss at −40 °C, ff at 100 °C and 1.71 V, each process with its passives at the other extreme, and ss at −40 °C with low passives. It also runs the whole lane bench at ss −40 °C 1.71 V and at ff 100 °C 1.71 V, the two crossings furthest from the locked corners: the characterisation, the training on the model, both modes on transistors, the model's eyes beside them and the checker.

Every check was met on the schematic with the drawn CTLE stage extracted (record "Block benches and the trained lane at crossed corners", tree of commit c8d375a, whose circuits and benches are those of 0843df9, 66.5 CPU minutes and 19.5 minutes of wall time at three jobs). The lane carried the PRBS7 with no bit error and no checker error in both modes at both crossings, at eyes of 755 mV and 0.90 UI (ss −40 °C) and 438 mV and 0.92 UI (ff 100 °C) in long mode. The model's eyes lay within 16.27 % in height and 0.45 % in width, the bathtub stayed open 0.541 and 0.510 UI, and the code memory was 2.21 and 0.72 ps. The record lists every figure that the lane bench printed at both crossings. The demultiplexer's setup and hold launches were error-free at every crossing.

Signoff can set the temperature and supply of a row but not the kit's passive corner, so those crossings are watched only by `make crossed`. The interpolator rows, which signoff reads from the lane bench, are judged there on the figures of the pi bench's own sweep at each crossing.

## Faults

| Fault | Patch | Row | Caught in the 0843df9 run |
|---|---|---|---|
| Phase detector's early and late votes swapped | `tests/faults/cdr_vote_swapped.patch` | logic_failures | yes, 16 failed checks |
| One device of the slicer input pair at half width, about 170 mV of offset at tt | `tests/faults/slicer_pair_width.patch` | tracking_typical | yes, 0 decades at tt |
| Each termination half drawn at the length of the whole body, 188 Ω differential at tt | `tests/faults/term_leg_length.patch` | return_loss | yes, 7.67 dB at ss |
| The via stacks on the CTLE tail drains stop at metal 3, so neither tail reaches its source trunk (`signoff/ctle.toml`) | `tests/faults/tail_drain_stack.patch` | lvs | yes |

A planted fault reruns its row at each of the row's corners. The slicer fault therefore aims at tracking_typical, the tracking row at tt alone, which reruns the logic bench once instead of the lane bench three times. Every rerun characterises the faulted copy afresh.

# Sign-off results

Every figure here comes from the sign-off run inside the clean-clone `.ci/run` of commit 5857e32, pinned to two cores with an empty HOME, unless its paragraph names another run. The CTLE stage is the only block drawn. Every bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The model's figures come from the link model on block tables characterised at the same corner, which the model, lane and logic benches of one corner share (note "Run time", section Shared characterisation).

The run ended `SIGNOFF OPEN`, with 49 of 55 spec items passed and only the six rows of the logic's flow failed, all of them pending. All three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone ended `SIGNOFF PASS`. The README gives the worst figure of every row. signoff words every status as "on the schematic", because most blocks are, so the README's statuses name the real source.

## Transistor lane

The table gives the lane bench of the same run at every corner in both modes, each mode at the codes that the logic trained to on the model at that corner. The eye is measured differentially at the slicer inputs against the PRBS7 that was sent, its height at the middle of its opening and its width at zero. The transistor eye comes from the schematic with the extracted CTLE stage, and the model's eye from the link model's noiseless slicer input on the same 304 bits over the same window, at the same boost setting. The errors are given as a share of the transistor figure. The sampling offset is the worse data slicer's instant (its clock's 50 % crossing plus its characterised aperture) from the centre of the transistor eye, negative when early. The checker columns count the errors and the compared bits of the Verilated gearbox and PRBS7 checker on the transistor words.

| Mode | Corner | Boost, code (model) | Bit errors | Bits | Checker errors | Checker bits | Eye height (mV) | Eye width (UI) | Model height (mV) | Model width (UI) | Height error (%) | Width error (%) | Sampling offset (UI) | pJ/bit | Transient attempts | Transient CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long | tt_027C_1v80 | 16, 53 | 0 | 256 | 0 | 112 | 579 | 0.92 | 642 | 0.92 | 10.7 | 0.4 | −0.042 | 11.75 | 1 | 1249 |
| long | ss_100C_1v71 | 16, 43 | 0 | 256 | 0 | 112 | 777 | 0.90 | 827 | 0.90 | 6.4 | 0.2 | −0.053 | 9.29 | 1 | 1291 |
| long | ff_n40C_1v89 | 18, 59 | 0 | 256 | 0 | 112 | 571 | 0.91 | 600 | 0.92 | 5.1 | 1.2 | −0.049 | 14.99 | 1 | 1150 |
| short | tt_027C_1v80 | 5, 7 | 0 | 272 | 0 | 128 | 658 | 0.98 | 745 | 0.97 | 13.1 | 0.8 | −0.025 | 9.97 | 1 | 1546 |
| short | ss_100C_1v71 | 4, 61 | 0 | 280 | 0 | 144 | 659 | 0.97 | 776 | 0.97 | 17.8 | 0.3 | −0.058 | 7.93 | 1 | 1643 |
| short | ff_n40C_1v89 | 6, 46 | 0 | 280 | 0 | 144 | 642 | 0.97 | 689 | 0.97 | 7.2 | 0.1 | −0.027 | 12.65 | 1 | 1418 |

Every code that the logic trained on the model samples the transistor eye early, by 0.025 to 0.058 UI, because the model's eye lies earlier than the transistor eye (note "Sampling instant of the trained lane"). Before the interpolator's deselected pairs were held (note "Interpolator code memory"), the offsets were 0.037 to 0.069 UI. The model's eye is taller than the transistor eye by 5 to 18 % (17.8 % at ss in short mode), and the widths agree within 1.2 %. Every run counted no bit error, and the Verilated checker locked on every transistor run's words and counted no error. Every transient finished in its first attempt, and the CPU seconds are those of two transients sharing two cores with another bench. The decks and figures are the same as in the run of 65a1057, where the same transients took 959 to 1342 CPU s, so this run's cores were about a fifth slower.

The extracted stage spans −3.44 to 19.31 dB of boost at 1 GHz at ss (`ctle` bench of the same run).

The plot shows the long-channel eye at ss with the trained boost 16 and code 42. It comes from a standalone run of the lane bench on the extracted stage (`make lane CORNER=ss_100C_1v71`, long mode alone at that time) before the sign-off run of fc1c9a0, which gave the same codes and the same eye (782 mV and 0.89 UI).

![Long-channel eye at ss with the trained codes](plots/eye_long_ss.png)

## Model

The `model` bench of the same run trains each channel from reset with the Verilated logic, then tracks +200 and −200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz over 1,048,576 bits on each channel with each offset direction (+36 and −36 mV added to every slicer's measured offset). The error rates are estimates that assume 2 mV rms of input noise and 5 ps rms of random jitter. The trained code is the median of the dithering code over the 512 words after training ends. No tracking run lost lock, and no data decision was wrong. In this run the model bench printed these figures at every corner. Since then the lane bench runs the same model and the memory deck on its own characterisation at every corner and prints them, so the tracking, eye_snr, bathtub and pi_memory rows read `lane.*`, and the model bench runs at tt alone for tracking_typical.

| Corner | Long: boost, code, words to train | Long static eye (mV, UI) | Short: boost, code, words to train | Short static eye (mV, UI) | ber_decades (long, short) | Eye SNR, long | Deviation (UI) | Bathtub at 1e-12 (UI, edges) | Vertical margin (mV) | Code memory (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 16, 53, 11,570 | 637, 0.92 | 5, 7, 4,371 | 746, 0.98 | 754, 1171 | 23.7 | 0.105 | 0.606 (−0.298, +0.308) | 236.8 | 1.10 |
| ss_100C_1v71 | 16, 43, 11,570 | 825, 0.91 | 4, 61, 3,856 | 779, 0.98 | 671, 874 | 14.4 | 0.104 | 0.592 (−0.307, +0.286) | 292.5 | 1.77 |
| ff_n40C_1v89 | 18, 59, 12,600 | 589, 0.93 | 6, 46, 4,886 | 691, 0.98 | 850, 2049 | 21.0 | 0.106 | 0.606 (−0.298, +0.308) | 226.6 | 0.58 |

The tracking row takes the worse of both channels, so its figure at tt is the long channel's 754 decades, as rounded in this table. The tracking_typical row reads the same figure at tt alone.

The sampling point's peak deviation from the eye centre under the tracking stimulus, lag and dither together, is 0.104 to 0.106 UI, above the 0.09 UI that the plan's eye budget assumed. Most of it is the loop's own dither, which gave 0.086 UI with no stimulus in a separate model run at tt ("Link model", section Results at the typical corner). The bathtub is the narrowest of the eight tracking runs, scanned in steps of 1/32 UI from the tracking point, and it stays open 0.59 to 0.61 UI at 1e-12, above the project's 0.5 UI. The vertical margin is the slicer offset that can be added to the 36 mV already assumed before the estimate reaches 1e-12. The code memory is the model bench's own deck on the schematic (note "Interpolator code memory"). The eye SNR stretch row (17) is missed at ss (14.4) and met at tt and ff.

The two plots below are drawn with `make margin-plots` from the tables of the model bench at ss_100C_1v71 in the same sign-off run (model on tables characterised from the schematic with the extracted CTLE stage). The bathtub is that of the narrowest tracking run, and the training trace gives the PI code unwrapped.

![Training on the long channel from reset, model, ss](plots/model_training_long.png)

![Bathtub of the narrowest tracking run, model, ss](plots/model_margin_scan.png)

## Logic bench

The `logic` bench of the same run (model with typical-corner tables from the schematic and the extracted CTLE stage) ran its 10 cases with no failed check. The channel beyond the CTLE's reach (the stripline cut to 50 dB at 1 GHz) ended in the time-out flag after 41,024 words, inside the sequencer's bound of 53,632 words. The Icarus reset test found all 77 output bits of `rx_logic` known after reset, with the inputs at 0 and at 1. "Logic bench", section Cases, lists the cases and their pass criteria.

## Crossed corners

The locked corners pair the slow process with 100 °C, 1.71 V and high-resistance passives, and the fast process with −40 °C, 1.89 V and low-resistance passives. `make crossed` runs every block bench once, outside CI, at five crossings that the specification's ranges allow: ss at −40 °C, ff at 100 °C and 1.71 V, each process with its passives at the other extreme, and ss at −40 °C with low passives. It also runs the whole lane bench at ss −40 °C 1.71 V and at ff 100 °C 1.71 V, the two crossings furthest from the locked corners: the characterisation, the training on the model, both modes on transistors, the model's eyes beside them and the checker.

All 174 checks were met on the schematic with the drawn CTLE stage extracted (record "Block benches and the trained lane at crossed corners", commit 65a1057, 214.3 CPU minutes and 45.4 minutes of wall time at four jobs). The lane runs of that record started on the tree of commit de18ab7, whose `benches/link.py` differs from 65a1057 only in how the model mode names its memory step. The lane carried the PRBS7 with no bit error and no checker error in both modes at both crossings, at eyes of 757 mV and 0.90 UI (ss −40 °C) and 439 mV and 0.92 UI (ff 100 °C) in long mode, and the model's eyes lay within 15.6 % in height and 0.6 % in width. The record lists every figure that the lane bench printed at both crossings. The thinnest margin is still the CTLE tail's, 153.9 mV against 150 mV at ss, 100 °C with low passives (note "CTLE tail margin with low-resistance passives").

Signoff can set the temperature and supply of a row but not the kit's passive corner, so those crossings are watched only by `make crossed`. The interpolator rows, which signoff now reads from the lane bench (from the model bench in the runs above), are judged there on the figures of the pi bench's own sweep at each crossing.

## Faults

| Fault | Patch | Row | Caught in the 5857e32 run |
|---|---|---|---|
| Phase detector's early and late votes swapped | `tests/faults/cdr_vote_swapped.patch` | logic_failures | yes, 16 failed checks |
| One device of the slicer input pair at half width, about 170 mV of offset at tt | `tests/faults/slicer_pair_width.patch` | tracking_typical | yes, 0 decades at tt |
| Each termination half drawn at the length of the whole body, 188 Ω differential at tt | `tests/faults/term_leg_length.patch` | return_loss | yes, 7.67 dB at ss |
| The via stacks on the CTLE tail drains stop at metal 3, so neither tail reaches its source trunk (`signoff/ctle.toml`) | `tests/faults/tail_drain_stack.patch` | lvs | yes |

A planted fault reruns its row at each of the row's corners. The slicer fault therefore aims at tracking_typical, the tracking row at tt alone, which reruns the model bench once instead of three times. The model bench now runs at tt alone in the first place, since tracking_typical is its only row, and no longer runs the memory deck. In the 5857e32 run that rerun took the memory, bias and sweep decks from the deck cache, because the patch leaves them as they were, and cost 3.1 CPU minutes instead of 21.3.

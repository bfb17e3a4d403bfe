# Sign-off results

Every figure here comes from the sign-off run of `make check` on a clean clone of commit 31021fd, with an empty HOME, pinned to six cores, unless its paragraph names another run. The clean-clone `.ci/run` of commit b365ca3 pinned to two cores gave the same figures for every row. The CTLE stage is the only block drawn. Every bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The model's figures come from the link model on block tables that the same bench characterised at its corner.

The run ended `SIGNOFF OPEN`, with 47 of 53 spec items passed and only the six rows of the logic's flow failed, all of them pending. All three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone ended `SIGNOFF PASS`. The README gives the worst figure of every row. signoff words every status as "on the schematic", because most blocks are, so the README's statuses name the real source.

## Transistor lane

The table gives the lane bench of the same run at every corner in both modes, each mode at the codes that the logic trained to on the model at that corner. The eye is measured differentially at the slicer inputs against the PRBS7 that was sent, its height at the middle of its opening and its width at zero. The transistor eye comes from the schematic with the extracted CTLE stage, and the model's eye from the link model's noiseless slicer input on the same 304 bits over the same window, at the same boost setting. The errors are given as a share of the transistor figure. The sampling offset is the worse data slicer's instant (its clock's 50 % crossing plus its characterised aperture) from the centre of the transistor eye, negative when early. The checker columns count the errors and the compared bits of the Verilated gearbox and PRBS7 checker on the transistor words.

| Mode | Corner | Boost, code (model) | Bit errors | Bits | Checker errors | Checker bits | Eye height (mV) | Eye width (UI) | Model height (mV) | Model width (UI) | Height error (%) | Width error (%) | Sampling offset (UI) | pJ/bit | Transient attempts | Transient CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| long | tt_027C_1v80 | 16, 52 | 0 | 256 | 0 | 112 | 588 | 0.91 | 642 | 0.92 | 9.3 | 0.7 | −0.061 | 11.72 | 1 | 800 |
| long | ss_100C_1v71 | 16, 42 | 0 | 256 | 0 | 112 | 782 | 0.89 | 827 | 0.90 | 5.7 | 0.5 | −0.069 | 9.29 | 1 | 908 |
| long | ff_n40C_1v89 | 18, 58 | 0 | 256 | 0 | 112 | 583 | 0.91 | 600 | 0.92 | 2.9 | 1.2 | −0.062 | 15.07 | 1 | 906 |
| short | tt_027C_1v80 | 5, 6 | 0 | 272 | 0 | 128 | 657 | 0.98 | 746 | 0.97 | 13.5 | 0.9 | −0.044 | 9.94 | 1 | 1090 |
| short | ss_100C_1v71 | 4, 60 | 0 | 280 | 0 | 144 | 659 | 0.97 | 778 | 0.97 | 18.0 | 0.3 | −0.069 | 7.93 | 1 | 1286 |
| short | ff_n40C_1v89 | 6, 45 | 0 | 280 | 0 | 144 | 643 | 0.97 | 689 | 0.97 | 7.0 | 0.0 | −0.037 | 12.68 | 1 | 1099 |

Every code that the logic trained on the model samples the transistor eye early, by 0.037 to 0.069 UI, because the model's eye lies earlier than the transistor eye and the PI's phase depends a little on the codes held before (note "Sampling instant of the trained lane"). The model's eye is taller than the transistor eye by 3 to 18 % (18 % at ss in short mode, which leaves 2 % of the row), and the widths agree within 1.2 %. Every run counted no bit error, and the Verilated checker locked on every transistor run's words and counted no error. Every transient finished in its first attempt.

The extracted stage spans −3.42 to 19.32 dB of boost at 1 GHz at ss (`ctle` bench of the same run), against −3.75 to 19.34 dB on the schematic with its old wire estimates in the clean-clone run of 55c6189.

The plot shows the long-channel eye at ss with the trained boost 16 and code 42. It comes from a standalone run of the lane bench on the extracted stage (`make lane CORNER=ss_100C_1v71`, long mode alone at that time) before the sign-off run of fc1c9a0, which gave the same codes and the same eye (782 mV and 0.89 UI).

![Long-channel eye at ss with the trained codes](plots/eye_long_ss.png)

## Model

The `model` bench of the same run trains each channel from reset with the Verilated logic, then tracks +200 and −200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz over 1,048,576 bits on each channel with each offset direction (+36 and −36 mV added to every slicer's measured offset). The error rates are estimates that assume 2 mV rms of input noise and 5 ps rms of random jitter. The trained code is the median of the dithering code over the 512 words after training ends. No tracking run lost lock, and no data decision was wrong.

| Corner | Long: boost, code, words to train | Long static eye (mV, UI) | Short: boost, code, words to train | Short static eye (mV, UI) | ber_decades (long, short) | Eye SNR, long | Deviation (UI) | Scan at −0.15 and +0.15 UI (decades) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 16, 52, 11,570 | 637, 0.92 | 5, 6, 4,371 | 747, 0.98 | 720, 1198 | 23.7 | 0.104 | 127, 169 |
| ss_100C_1v71 | 16, 42, 11,570 | 825, 0.91 | 4, 60, 3,856 | 780, 0.98 | 690, 889 | 14.4 | 0.103 | 122, 125 |
| ff_n40C_1v89 | 18, 58, 12,600 | 589, 0.93 | 6, 45, 4,886 | 691, 0.98 | 800, 2031 | 21.0 | 0.108 | 146, 172 |

The tracking row takes the worse of both channels, so its figure at tt is the long channel's 720 decades, as rounded in this table. The tracking_typical row reads the same figure at tt alone.

The sampling point's peak deviation from the eye centre under the tracking stimulus, lag and dither together, is 0.103 to 0.108 UI, above the 0.09 UI that the plan's eye budget assumed. Most of it is the loop's own dither, which gave 0.086 UI with no stimulus in a separate model run at tt ("Link model", section Results at the typical corner). The margin scan still keeps more than 100 decades at a forced offset of 0.15 UI, so the tracking row holds with a wide margin. The eye SNR stretch row (17) is missed at ss (14.4) and met at tt and ff.

The two plots below come from an earlier `make model-plots` run at tt (model, on tables characterised from the schematic before the CTLE stage was drawn), not from the sign-off run, and were not redrawn on the extracted stage.

![Training on the long channel from reset, model, tt](plots/model_training_long.png)

![Margin scan, model, tt](plots/model_margin_scan.png)

## Logic bench

The `logic` bench of the same run (model with typical-corner tables from the schematic and the extracted CTLE stage) ran its 10 cases with no failed check. The channel beyond the CTLE's reach (the stripline cut to 50 dB at 1 GHz) ended in the time-out flag after 41,024 words, inside the sequencer's bound of 53,632 words. The Icarus reset test found all 77 output bits of `rx_logic` known after reset, with the inputs at 0 and at 1. "Logic bench", section Cases, lists the cases and their pass criteria.

## Crossed corners

The locked corners pair the slow process with 100 °C, 1.71 V and high-resistance passives, and the fast process with −40 °C, 1.89 V and low-resistance passives. `make crossed` runs every block bench once, outside CI, at five crossings that the specification's ranges allow: ss at −40 °C, ff at 100 °C and 1.71 V, each process with its passives at the other extreme, and ss at −40 °C with low passives.

All 120 checks were met on the schematic with the drawn CTLE stage extracted (record "Block benches at crossed corners", 113.9 CPU minutes). That run used Magic's netlist of the stage before its fingers were merged, at commit 71f5def, where the local changes that the record notes were to `benches/stage_source.py`, `signoff/ctle.toml` and `signoff/pending`, which those runs do not read. The thinnest margin is the CTLE tail's, 152.3 mV against 150 mV at ss, 100 °C with low passives (note "CTLE tail margin with low-resistance passives").

Signoff can set the temperature and supply of a row but not the kit's passive corner, so those crossings are watched only by `make crossed`. The interpolator rows, which signoff now reads from the model bench, are judged there on the figures of the pi bench's own sweep at each crossing. A run of the pi bench alone at the five crossings, with the tree of commit 1f1a03f, met every interpolator row (note "Interpolator rows at the crossed corners"). The whole record was not rerun.

## Faults

| Fault | Patch | Row | Caught in the 31021fd run |
|---|---|---|---|
| Phase detector's early and late votes swapped | `tests/faults/cdr_vote_swapped.patch` | logic_failures | yes, 16 failed checks |
| One device of the slicer input pair at half width, about 170 mV of offset at tt | `tests/faults/slicer_pair_width.patch` | tracking_typical | yes, 0 decades at tt |
| Each termination half drawn at the length of the whole body, 188 Ω differential at tt | `tests/faults/term_leg_length.patch` | return_loss | yes, 7.67 dB at ss |
| The via stacks on the CTLE tail drains stop at metal 3, so neither tail reaches its source trunk (`signoff/ctle.toml`) | `tests/faults/tail_drain_stack.patch` | lvs | yes |

A planted fault reruns its row at each of the row's corners. The slicer fault therefore aims at tracking_typical, the tracking row at tt alone, which reruns the model bench once instead of three times.

# amity-rx

amity-rx is the host-side receive lane of a CDR chip for the electrical side of an optical module. It takes 2 Gb/s NRZ from two pads to a 16-bit word at 125 MHz, in SKY130 at 1.8 V ±5% over a junction range of −40 to 100 °C. One lane serves both a short trace to a nearby host and a long board route. The lane equalises with a two-stage source-degenerated CTLE, samples with four half-rate StrongARM slicers placed by two current-mode phase interpolators, and demultiplexes each slicer stream to 250 MHz. Every block up to the demultiplexer outputs is hand-written ngspice SPICE on the kit's devices.

```
 pads   rx_pad x2 ── rx_term ── ctle (stage 1 ─┬─ stage 2 ─┬─) ── slicer x4 ── demux x4 ── d[7:0], e[7:0] @250 MHz
 (100 Ω diff)        AC coupling                └─ bypass ──┘      ▲   ▲                        │
                                                                   │   │                   rx_logic (SystemVerilog)
 bench I/Q 1 GHz ── clk_in ── pi_data ── clkbuf ──────────────────┘   │   gearbox, PRBS7, registers,
                             pi_edge ── clkbuf ──────────────────────┘   training, bang-bang CDR
                                          data clock ── divider ── 500, 250, 125 MHz   ── PI code, boost
```

The bench supplies the 50 µA reference current, the four 1 GHz clock phases and the transmitter. The SystemVerilog logic in `rtl/` gathers two 250 MHz half-words into one 125 MHz word, trains the CTLE's boost setting, checks PRBS7 and closes a second-order bang-bang loop on the PI code. A C++ link model in `model/` wraps the Verilated logic with the channel, the pads and termination, the CTLE, the slicers and the sampling instants of every PI code, all taken from block simulations at the same corner. The model trains and tracks the lane at every corner.

The transistor lane runs the codes that the logic finds on the model. The `lane` and `lane_short` benches characterise the blocks at their corner, train the logic from reset on the model, and take the boost setting that training kept and the PI code at which the loop settles. The loop dithers about its lock point, so the settled code is the median of the unwrapped code over the 512 words after training ends. The whole transistor lane then runs at those codes with the codes held.

The lane benches compare the demultiplexed bits with the PRBS7 that was sent, and also require every edge bit between two equal data bits to match them, so a slipped or dead edge path counts as bit errors. A run is 304 UI, of which 256 (long) or 272 to 280 (short) bits are compared after the channel flight and settling. The same demultiplexed words also go through the Verilated gearbox and PRBS7 checker of `rx_logic`, which is the only place where the logic meets words that the transistors made. The benches measure the model's noiseless eye on the same bits and window, and the slicers' sampling instant (the data clock's edge plus the slicer's characterised aperture) against the centre of the transistor eye. ngspice's devices are silent in transient, so a run with no errors proves no low error rate.

## Results

Every figure below comes from the sign-off run of `make check` on a clean clone of commit fc1c9a0, with an empty HOME. The CTLE stage is the only block drawn. Every bench but the pi bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The model's figures come from the link model, run on block tables that the same bench characterised at its corner from those netlists. The first table is signoff's own (`spec/table.md` of that run), with the worst figure over the corners. signoff words every status as "on the schematic", because most blocks are, so the statuses here name the real source. A row that is not measured belongs to a part not built yet, and `signoff/pending` gives its reason. The run ended `SIGNOFF OPEN`, with 42 of 48 spec items passed and only the six rows of the logic's flow failed, all pending, and all three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone ended `SIGNOFF PASS`, with DRC, LVS, the extraction, the boost rows at ss and its planted layout fault.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Differential return loss at the pads, 1 MHz to 1 GHz (transistors) | at least 12 dB | 17.018 dB | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Least CTLE boost at 1 GHz over DC gain, extracted CTLE, slow corner | at most 3 dB | -3.4193 dB | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Greatest CTLE boost at 1 GHz over DC gain, extracted CTLE, slow corner | at least 12 dB | 19.323 dB | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Data slicer loaded by its latch resolves 20 mV (transistors) | at most 400 ps | 270.11 ps | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Untrimmed slicer input offset, mean plus and minus 3 sigma (transistors, mismatch) | at least -36, at most 36 mV | 18.738 mV | tt_027C_1v80, 3sigma of 40 samples | met on the schematic with the extracted CTLE stage |
| Interpolator INL over 64 codes of a 1 GHz period, worse of the two (transistors) | at most 15 degrees | 6.4198 degrees | ff_n40C_1v89 | met on the schematic |
| Code steps that advance the phase, of 64 around the period, worse of the two (transistors) | at least 64 steps | 64 steps | tt_027C_1v80 | met on the schematic |
| PRBS errors through pads, long channel and lane, long mode, typical (transistors) | at most 0 bits | 0 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Bits compared in the typical long-mode transistor run | at least 254 bits | 256 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| PRBS errors through pads, long channel and lane, long mode, every corner (transistors) | at most 0 bits | 0 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Bits compared in each long-mode transistor run | at least 254 bits | 256 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Slicer-input eye height at its centre, long channel, extracted CTLE, slow corner | at least 120 mV | 782.29 mV | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Slicer-input eye width at zero, long channel, extracted CTLE, slow corner | at least 0.45 UI | 0.89427 UI | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Energy per bit, long mode, clock buffers included, typical (transistors) | at most 24 pJ/bit | 11.723 pJ/bit | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Energy per bit, long mode, typical (transistors), stretch | at most 12 pJ/bit | 11.723 pJ/bit | tt_027C_1v80 | met on the schematic with the extracted CTLE stage (stretch) |
| Model against transistors, slicer-input eye height, long channel | at most 20 % | 9.34 % | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Model against transistors, slicer-input eye width, long channel | at most 20 % | 1.16 % | ff_n40C_1v89 | met on the schematic with the extracted CTLE stage |
| PRBS errors through pads, short channel and lane, short mode, every corner (transistors) | at most 0 bits | 0 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Bits compared in each short-mode transistor run | at least 254 bits | 272 bits | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Model against transistors, slicer-input eye height, short channel | at most 20 % | 17.96 % | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Model against transistors, slicer-input eye width, short channel | at most 20 % | 0.94 % | tt_027C_1v80 | met on the schematic with the extracted CTLE stage |
| Energy per bit, short mode, typical (transistors), recorded for the datasheet | no limit (pJ/bit) | 9.9449 pJ/bit | tt_027C_1v80 | measured on the schematic with the extracted CTLE stage (stretch) |
| Model: -log10 of the estimated error rate tracking +-200 ppm with 0.2 UIpp at 2 MHz, 5 ps rms RJ, 2 mV rms noise, worse of both channels and both offsets | at least 12 decades | 691.5 decades | ss_100C_1v71 | met by the model on block tables with the extracted CTLE stage |
| Model: eye SNR on the long channel, stretch | at least 17 | 14.38 | ss_100C_1v71 | missed by the model on block tables with the extracted CTLE stage (stretch) |
| Self-checking logic bench around the link model: failed checks | at most 0 checks | 0 checks | tt_027C_1v80 | met by the model on block tables with the extracted CTLE stage |
| Logic bench cases run to their end | at least 4 cases | 10 cases | tt_027C_1v80 | met by the model on block tables with the extracted CTLE stage |
| The channel beyond the CTLE's reach ends in the time-out flag | at least 1 | 1 | tt_027C_1v80 | met by the model on block tables with the extracted CTLE stage |
| Icarus reset test: outputs unknown after reset | at most 0 outputs | 0 outputs | tt_027C_1v80 | met in the Icarus simulation |
| Icarus reset test: output bits checked | at least 1 outputs | 77 outputs | tt_027C_1v80 | met in the Icarus simulation |
| Stock OpenROAD flow: detailed-route violations | at most 0 violations | not measured | - | not measured |
| Stock OpenROAD flow: antenna violations | at most 0 violations | not measured | - | not measured |
| Setup slack, slow library corner, 5% derate | at least 0 ns | not measured | - | not measured |
| Hold slack, slow library corner, 5% derate | at least 0 ns | not measured | - | not measured |
| Setup slack, fast library corner, 5% derate | at least 0 ns | not measured | - | not measured |
| Hold slack, fast library corner, 5% derate | at least 0 ns | not measured | - | not measured |
| Second CTLE stage output common mode, the slicer input (schematic) | at least 1.2, at most 1.4 V | 1.2346 V | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Worst Vds - Vdsat of the CTLE input pairs at the input's peak (schematic) | at least 0 mV | 301.61 mV | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Worst Vds - Vdsat of the CTLE tails (schematic) | at least 150 mV | 168.62 mV | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Second CTLE stage output common mode, slow corner at -40 C (schematic) | at least 1.2, at most 1.4 V | 1.265 V | ss_100C_1v71 temp=-40 | met on the schematic with the extracted CTLE stage |
| CTLE input pair margin, slow corner at -40 C (schematic) | at least 0 mV | 382.55 mV | ss_100C_1v71 temp=-40 | met on the schematic with the extracted CTLE stage |
| CTLE tail margin, slow corner at -40 C (schematic) | at least 150 mV | 199.57 mV | ss_100C_1v71 temp=-40 | met on the schematic with the extracted CTLE stage |
| Data-to-edge spacing error from 90 degrees over 64 codes, PI outputs (schematic) | at most 9 degrees | 1.008 degrees | ss_100C_1v71 | met on the schematic |
| INL of the sampling clock at the clock buffers' outputs, worse of the two (schematic) | at most 15 degrees | 5.6719 degrees | ff_n40C_1v89 | met on the schematic |
| Code steps that advance the sampling clock at the clock buffers' outputs, worse of the two (schematic) | at least 64 steps | 64 steps | tt_027C_1v80 | met on the schematic |
| Data-to-edge spacing error at the clock buffers' outputs (schematic) | at most 9 degrees | 0.9612 degrees | ss_100C_1v71 | met on the schematic |
| Data clock at the trained code against the centre of the transistor eye, worse of dck and dckb, long channel (schematic) | at least -0.1, at most 0.1 UI | -0.0691 UI | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Data clock at the trained code against the centre of the transistor eye, worse of dck and dckb, short channel (schematic) | at least -0.1, at most 0.1 UI | -0.0688 UI | ss_100C_1v71 | met on the schematic with the extracted CTLE stage |
| Errors counted by the Verilated gearbox and PRBS7 checker on the transistor lane's words, long channel (schematic) | at most 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words, extracted CTLE stage |
| Bits that the Verilated checker compared while locked on the transistor lane's words, long channel (schematic) | at least 96 bits | 112 bits | tt_027C_1v80 | met, Verilated logic on the transistor words, extracted CTLE stage |
| Errors counted by the Verilated gearbox and PRBS7 checker on the transistor lane's words, short channel (schematic) | at most 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words, extracted CTLE stage |
| Bits that the Verilated checker compared while locked on the transistor lane's words, short channel (schematic) | at least 96 bits | 128 bits | tt_027C_1v80 | met, Verilated logic on the transistor words, extracted CTLE stage |

### Transistor lane

The lane benches of the same run, at every corner, each at the codes that the logic trained to on the model at its own corner. The eye is measured differentially at the slicer inputs against the PRBS7 that was sent, its height at the middle of its opening and its width at zero. The transistor eye comes from the schematic with the extracted CTLE stage, and the model's eye from the link model's noiseless slicer input on the same 304 bits over the same window, at the same boost setting. The errors are given as a share of the transistor figure. The sampling offset is the worse data slicer's instant (its clock's 50 % crossing plus its characterised aperture) from the centre of the transistor eye, negative when early. The checker columns count the errors and the compared bits of the Verilated gearbox and PRBS7 checker on the transistor words.

| Bench | Corner | Boost, code (model) | Bit errors | Bits | Checker errors | Checker bits | Eye height (mV) | Eye width (UI) | Model height (mV) | Model width (UI) | Height error (%) | Width error (%) | Sampling offset (UI) | pJ/bit | Transient attempts | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lane | tt_027C_1v80 | 16, 52 | 0 | 256 | 0 | 112 | 588 | 0.91 | 642 | 0.92 | 9.3 | 0.7 | −0.061 | 11.72 | 1 | 1463 |
| lane | ss_100C_1v71 | 16, 42 | 0 | 256 | 0 | 112 | 782 | 0.89 | 827 | 0.90 | 5.7 | 0.5 | −0.069 | 9.29 | 1 | 1515 |
| lane | ff_n40C_1v89 | 18, 58 | 0 | 256 | 0 | 112 | 583 | 0.91 | 600 | 0.92 | 2.9 | 1.2 | −0.062 | 15.07 | 1 | 1525 |
| lane_short | tt_027C_1v80 | 5, 6 | 0 | 272 | 0 | 128 | 657 | 0.98 | 746 | 0.97 | 13.5 | 0.9 | −0.044 | 9.94 | 1 | 1671 |
| lane_short | ss_100C_1v71 | 4, 60 | 0 | 280 | 0 | 144 | 659 | 0.97 | 778 | 0.97 | 18.0 | 0.3 | −0.069 | 7.93 | 1 | 1815 |
| lane_short | ff_n40C_1v89 | 6, 45 | 0 | 280 | 0 | 144 | 643 | 0.97 | 689 | 0.97 | 7.0 | 0.0 | −0.037 | 12.68 | 1 | 1607 |

Every code that the logic trained on the model samples the transistor eye early, by 0.037 to 0.069 UI, because the model's eye lies earlier than the transistor eye and the PI's phase depends a little on the codes held before (`doc/notes/lane-sampling-instant.md`). The model's eye is taller than the transistor eye by 3 to 18 % (18 % at ss in short mode, which leaves 2 % of the row), and the widths agree within 1.2 %. Every run counted no bit error, and the Verilated checker locked on every transistor run's words and counted no error. Every transient finished in its first attempt. The extracted stage spans −3.42 to 19.32 dB of boost at 1 GHz at ss (`ctle` bench of the same run), against −3.75 to 19.34 dB on the schematic with its old wire estimates in the clean-clone run of 55c6189.

The plot shows the long-channel eye at ss with the trained boost 16 and code 42. It comes from a standalone run of the same bench on the extracted stage (`make lane CORNER=ss_100C_1v71`) before the sign-off run, which gave the same codes and the same eye (782 mV and 0.89 UI).

![Long-channel eye at ss with the trained codes](doc/plots/eye_long_ss.png)

### Model

The `model` bench of the same run trains each channel from reset with the Verilated logic, then tracks +200 and -200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz over 1,048,576 bits on each channel with each offset direction (+36 and -36 mV added to every slicer's measured offset). The error rates are estimates that assume 2 mV rms of input noise and 5 ps rms of random jitter. The trained code is the median of the dithering code over the 512 words after training ends. No tracking run lost lock, and no data decision was wrong.

| Corner | Long: boost, code, words to train | Long static eye (mV, UI) | Short: boost, code, words to train | Short static eye (mV, UI) | ber_decades (long, short) | Eye SNR, long | Deviation (UI) | Scan at -0.15 and +0.15 UI (decades) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | 16, 52, 11,570 | 637, 0.92 | 5, 6, 4,371 | 747, 0.98 | 720, 1196 | 23.7 | 0.104 | 127, 169 |
| ss_100C_1v71 | 16, 42, 11,570 | 825, 0.91 | 4, 60, 3,856 | 780, 0.98 | 692, 891 | 14.4 | 0.102 | 118, 125 |
| ff_n40C_1v89 | 18, 58, 12,600 | 589, 0.93 | 6, 45, 4,886 | 691, 0.98 | 800, 2043 | 21.0 | 0.109 | 146, 172 |

The sampling point's peak deviation from the eye centre under the tracking stimulus, lag and dither together, is 0.102 to 0.109 UI, above the 0.09 UI that the plan's eye budget assumed. Most of it is the loop's own dither, which gave 0.086 UI with no stimulus in a separate model run at tt (`doc/link_model.md`). The margin scan still keeps more than 100 decades at a forced offset of 0.15 UI, so the tracking row holds with a wide margin. The eye SNR stretch row (17) is missed at ss (14.4) and met at tt and ff.

The two plots below come from an earlier `make model-plots` run at tt (model, on tables characterised from the schematic before the CTLE stage was drawn), not from the sign-off run, and were not redrawn on the extracted stage.

![Training on the long channel from reset, model, tt](doc/plots/model_training_long.png)

![Margin scan, model, tt](doc/plots/model_margin_scan.png)

### Logic bench

The `logic` bench of the same run (model with typical-corner tables from the schematic and the extracted CTLE stage) ran its 10 cases with no failed check. The channel beyond the CTLE's reach (the stripline cut to 50 dB at 1 GHz) ended in the time-out flag after 41,024 words, inside the sequencer's bound of 53,632 words. The Icarus reset test found all 77 output bits of `rx_logic` known after reset, with the inputs at 0 and at 1. `doc/logic_bench.md` lists the cases and their pass criteria.

### Crossed corners

The locked corners pair the slow process with 100 °C, 1.71 V and high-resistance passives, and the fast process with −40 °C, 1.89 V and low-resistance passives. `make crossed` runs every block bench once, outside CI, at five crossings that the specification's ranges allow: ss at −40 °C, ff at 100 °C and 1.71 V, each process with its passives at the other extreme, and ss at −40 °C with low passives. All 120 checks were met on the schematic with the drawn CTLE stage extracted (`doc/records/crossed_corners.md`, 113.9 CPU minutes, run on Magic's netlist of the stage before its fingers were merged, at commit 71f5def, where the local changes that the record notes were to `benches/stage_source.py`, `signoff/ctle.toml` and `signoff/pending`, which those runs do not read). The thinnest margin is the CTLE tail's, 152.3 mV against 150 mV at ss, 100 °C with low passives (`doc/notes/ctle-tail-margin-low-passives.md`). Signoff can set the temperature and supply of a row but not the kit's passive corner, so those crossings are watched only by `make crossed`.

### Faults

| Fault | Patch | Row | Caught |
|---|---|---|---|
| Phase detector's early and late votes swapped | `tests/faults/cdr_vote_swapped.patch` | logic_failures | yes |
| One device of the slicer input pair at half width, about 170 mV of offset at tt | `tests/faults/slicer_pair_width.patch` | tracking | yes |
| Each termination half drawn at the length of the whole body, 188 Ω differential at tt | `tests/faults/term_leg_length.patch` | return_loss | yes |
| The via stacks on the CTLE tail drains stop at metal 3, so neither tail reaches its source trunk (`signoff/ctle.toml`) | `tests/faults/tail_drain_stack.patch` | lvs | yes |

### CPU time

The ledger below comes from the same clean-clone run (`make ledger`, CPU minutes as user plus system time on 8 cores busy side by side). A command bench reports its own CPU time, and the rest of the sign-off run is taken as the difference. The whole `.ci/run` came to about 258 CPU minutes, and the lane's signoff run took 51.1 minutes of wall time. This misses the budget of about 200 CPU minutes for the whole run and 25 for each lane run, and stands in `signoff/pending` as `cpu_budget`. The merged netlist of the drawn stage keeps its cost near that of the schematic, whose last clean-clone run came to about 270 CPU minutes. With Magic's netlist of one device a finger, a lane run at ss took 29 CPU minutes in a standalone run beside `make crossed` (`doc/notes/ctle-stage-layout.md`).

| Part | CPU minutes |
|---|---|
| Project tests and their builds (`make test`) | 1.5 |
| Drawn CTLE stage (`signoff run signoff/ctle.toml`) | 0.6 |
| lane, tt / ss / ff (transient, characterisation and model) | 24.4 / 25.2 / 25.4 |
| lane_short, tt / ss / ff | 27.8 / 30.3 / 26.8 |
| model, tt / ss / ff | 7.4 / 7.3 / 8.1 |
| logic | 6.8 |
| pi, tt / ss / ff | 10.7 / 10.6 / 11.0 |
| Fault cdr_vote_swapped (logic bench) | 6.5 |
| Fault slicer_pair_width (model bench, tt / ss / ff) | 7.3 / 6.7 / 5.9 |
| Fault term_leg_length, deck benches, fault builds and signoff itself | 7.6 |
| Whole `signoff run signoff/rx.toml` | 255.9 |

`doc/notes/lane-bench-run-time.md` and `doc/notes/char-run-time.md` record what was tried to cut the lane's run time.

## Layout

The CTLE stage is the only block drawn. `layout/ctle_stage.py` draws it with gdstk into `build/gds/ctle_stage.gds` at build time, and both stages of `ctle` instantiate it. It measures 70.3 µm by 127.9 µm, 8996 µm² (signoff's `ctle_stage.area_um2` of 8995.7 µm², from `signoff run signoff/ctle.toml` in the clean-clone run of commit fc1c9a0).

| Part | Drawn as |
|---|---|
| Input pair | Four units of 4 fingers in ABBA order with dummy poly at the row ends, inside a p+ guard ring. Each met1 strip covers only its own bus, so the drain strips do not run beside the source strips. |
| Split tails | Two 32-finger devices side by side at the bottom, each drain bus stacked up to its own source trunk |
| Source nodes | Two vertical met4 trunks, srcp on the left and srcn on the right, from the tails to the pair |
| Rs bank | The fixed leg and both switched legs across the trunks, each switch in the middle of its row |
| Cs bank | Mirrored cap_mim_m3_1 halves outside the trunks, each bottom plate crossing the centre on met3 to the switch on the far side |
| Loads and headers | The two res_high_po loads just above the pair, the two LVT headers in one n-well at the top with the enable inverter's PMOS |
| Bias | The tail current diode and the tail gate switches at the lower left, with the enable lines on met3 up the left edge |

The stage has its own configuration of kind analog, `signoff/ctle.toml`, which checks it with Magic's full rules and the kit's KLayout deck, compares it with `spice/ctle_stage.sp` in Netgen, and runs the ctle bench on the extraction at the three locked corners. Extraction is capacitance only. Magic extracts each finger as a device of its own, and `make extract` merges each group of equal parallel fingers into one device with `nf` (`tools/merge_fingers.py`), keeping every capacitor. Both configurations simulate that netlist through their `extracted` key, which signoff's pex check holds to the schematic and to Magic's capacitance. In `signoff/rx.toml` the stage has its layout key, so every bench there but the pi bench (term, ctle, op, slicer, slicer_offset, model, lane, lane_short and logic) simulates the extraction, and the model trains on tables characterised from it. The wire estimates in the stage's schematic are gone. The ones between the stages and on the bypass in `spice/ctle.sp` stay, because that level is not drawn. The extraction puts 10.0 fF on outp and 10.5 fF on outn (`ctle_report.md` of the ctle bench at ss in the clean-clone run of fc1c9a0), against the 5 fF that the schematic used to estimate (`doc/notes/ctle-stage-layout.md`), and the ctle bench sets the hand figures beside the AC result in `ctle_report.md` of each run (`doc/notes/ctle-hand-figures.md`).

![CTLE stage layout](doc/plots/ctle_stage_layout.png)

## Logic

The logic runs on ck4 (250 MHz) and ck8 (125 MHz) from the data divider. Every flop has an asynchronous active-low reset, and after reset the lane trains with no register write. The registers, the training sequence and the loop are described in `doc/registers.md`.

| Module | File | Design |
|---|---|---|
| rx_gearbox | `rtl/rx_gearbox.sv` | Captures the demultiplexer outputs on the falling edge of ck4. It samples ck8 on the rising edge of ck4 and loads a pair of half-words only on the falling edge of ck4 at which ck8 falls, so ck8's rising edge takes a pair that has been stable for 4 ns. |
| prbs7_gen, prbs7_chk | `rtl/prbs7_gen.sv`, `rtl/prbs7_chk.sv` | x⁷ + x⁶ + 1, 16 bits a cycle in the bit order of `rxmeasure`. The checker predicts each bit from the seven before it, counts each flipped bit once and refuses seven zeros in a row. |
| rx_regs | `rtl/rx_regs.sv` | Twelve 16-bit registers on a bus clocked by ck8 |
| train_seq | `rtl/train_seq.sv` | Steps b up from 0. A setting whose lock times out is skipped, and the first qualified setting at which crossings after a run come earlier than those after a single bit by 1/32 is kept. |
| cdr_bb | `rtl/cdr_bb.sv` | Majority vote of the 16 edge decisions of a word, a half-code proportional step and an integral path on a phase with 20 fractional bits. The vote acts at the ck8 edge that hands over the word, so the loop latency is one word. |
| pi_decode, ctle_map | generated | Written into `build/gen/` by `tools/gen_tables.py` from `benches/codes.py` and `spice/ctle_map.csv`, the same sources that the benches use |
| rx_logic | `rtl/rx_logic.sv` | The top |

The word layout (which edge bit lies between which data bits) is defined once, in `rtl/word_layout.txt`. The generator turns it into a SystemVerilog package for `cdr_bb` and a C++ header for the model and `rxmeasure bits`. `make synth` maps the logic to sky130hd with Yosys and fails on any latch or undriven net.

## Link model

The model (`doc/link_model.md`) superposes, bit by bit, the pulse response of the transmitter, the channel, the pads and termination and the CTLE at the current boost setting. It samples that waveform at the instants that the characterisation measured for each slicer and PI code, plus jitter, and cuts the decisions into words on the recovered clock with the PI phase unwrapped. Each slicer carries its measured offset plus the specification's untrimmed 3σ bound of 36 mV in the worse direction. The error rate is estimated for each data decision as Q(margin/σ), with σ from 2 mV rms of input noise and 5 ps rms of random jitter times the local slope, and averaged in the log domain. A rate from the model is an estimate with those assumptions, never a measured one.

`benches/characterise.py` measures, at the corner that signoff gives it, the response of the pads, termination and CTLE from the pads to the slicer inputs at all 32 boost settings, the termination's input impedance, the CTLE's large-signal transfer, each slicer's offset and aperture, and the instant at which each slicer samples for every PI code. The clock path is swept with the 32 fF loads of the pi bench, which the pi bench measured within 2 ps of the real slicer and divider loads. The `model`, `lane` and `lane_short` benches run it through one script, `benches/link.py`, and the `logic` bench through `benches/logic.sh`.

## Channels

The channels are the project's own models of a stripline pair (εr 4.8, tan δ 0.02, 360 µm between planes, 17 µm copper, 115 µm wide), cut to 4 dB and 14 dB of loss at 1 GHz. The channel tool writes them as ngspice subcircuits at build time, and `doc/notes/channel-model.md` describes the model. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

## Running it

You need the tools of this machine: ngspice, g++, make, Python 3 with gdstk (from PyPI, which `.ci/run` installs), Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command that judges its figures against the specification's rows. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

This runs the trained lane at the typical corner. It characterises the blocks, trains the logic on the model, runs the transistor lane in long mode at the codes found, and prints every figure. It ends with status 0 only when the logic's PRBS7 checker locked on the transistor words and counted no error and the bits matched those sent, and its bench took 24.4 CPU minutes at tt in the sign-off run:

```
make lane
```

This runs the project's tests and then the whole sign-off run, and is what CI calls:

```
make check
```

`make ledger` then prints the CPU time of each bench of that run. `make lane_short` runs the short-mode lane in the same way, and `CORNER=ss_100C_1v71` or `CORNER=ff_n40C_1v89` moves either to another corner. `make model` and `make logic` run the model and logic benches, and `make term`, `make ctle`, `make op`, `make slicer`, `make slicer_offset` and `make pi` each run one block bench at `CORNER` through signoff. Those print signoff's verdict on the rows that the bench measures.

`make layout` writes the CTLE stage's GDS, `make extract` writes Magic's extraction into `build/extracted/` and the merged netlist that every run simulates into `build/pex/`, and `make layout-png` redraws the layout plot with the KLayout module of `$PYTHON_EXE`. `signoff run signoff/ctle.toml` checks the drawn stage alone in under a minute. `make gen` writes the generated logic tables, `make lint` runs Verilator's lint on the logic, and `make synth` synthesises it. `make characterise CORNER=...` writes one corner's tables into `build/char/`, and `make model-plots` redraws the model's plots. `make lane-sweep` repeats the typical-corner sweep of boost and PI code (ten lane runs), a design aid that no row reads, and rewrites `doc/records/lane_sweep.md` and `benches/lane_codes.csv`, and `make plots` redraws the channel plot and the sweep's eye. `make eye-plot` draws the slow-corner eye from a `make lane CORNER=ss_100C_1v71` run. `make crossed` runs every block bench at the crossed corners (about 100 CPU minutes) and rewrites `doc/records/crossed_corners.md`. `make tables` writes the kit's gm/ID and FO4 tables that the sizes cite (`doc/kit_tables.md`). The plot scripts in `tools/` need matplotlib, which CI does not install.

## Documents

- `doc/design_review.rst` holds the design review of the plan, with the test or run that covers each finding.
- `doc/notes/` keeps each design failure with its cause and fix.
- `doc/demux_timing.md` gives the demultiplexer connections, the exact bit order and the timing margins.
- `doc/registers.md` gives the logic's registers, training sequence and loop.
- `doc/link_model.md` and `doc/logic_bench.md` describe the link model, its figures and the logic bench's cases.
- The design equations follow "Continuous-Time Linear Equalizer (CTLE)", section Source-Degenerated CTLE.

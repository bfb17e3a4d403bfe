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

The bench supplies the 50 µA reference current, the four 1 GHz clock phases and the transmitter. The SystemVerilog logic in `rtl/` gathers two 250 MHz half-words into one 125 MHz word, trains the CTLE's boost setting, checks PRBS7 and closes a second-order bang-bang loop on the PI code. A C++ link model in `model/` wraps the Verilated logic with the channel, the pads and termination, the CTLE, the slicers and the sampling instants of every PI code, all taken from block simulations at the same corner. The model trains and tracks the lane at every corner, and the transistor lane then runs at the boost setting and PI code that the logic found on the model. "Lane and model benches" describes how each bench reaches its figures.

## Results

Every figure below comes from the sign-off run inside the clean-clone `.ci/run` of commit 5857e32, pinned to two cores with an empty HOME. The CTLE stage is the only block drawn. Every bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The interpolator rows come from the clock-path sweep of the characterisation, which has no CTLE. The model's figures come from the link model on block tables that the same bench characterised at its corner. The run ended `SIGNOFF OPEN`, with 49 of its 55 spec items passed. The six that failed are the rows of the logic's OpenROAD flow, which is not built yet, and `signoff/pending` gives their reason. All three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone ended `SIGNOFF PASS`. Note that ngspice's devices are silent in transient, so a transistor run with no errors proves no low error rate.

| Row | Limit | Worst figure | Corner | Status and source |
|---|---|---|---|---|
| return_loss | ≥ 12 dB | 17.018 dB | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| boost_low | ≤ 3 dB at ss | −3.439 dB | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| boost_high | ≥ 12 dB at ss | 19.31 dB | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| slicer_resolve | ≤ 400 ps at ss | 267.43 ps | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| slicer_offset | −36 to 36 mV | 19.351 mV | tt_027C_1v80, 3σ of 40 samples | met, schematic with the extracted CTLE stage |
| pi_inl | ≤ 15° | 4.9937° | ff_n40C_1v89 | met, schematic |
| pi_monotonic | ≥ 64 steps | 64 steps | tt_027C_1v80 | met, schematic |
| prbs_typical | 0 bits at tt | 0 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| prbs_typical_bits | ≥ 254 bits at tt | 256 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| prbs_long | 0 bits | 0 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| prbs_long_bits | ≥ 254 bits | 256 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| eye_height | ≥ 120 mV at ss | 777.07 mV | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| eye_width | ≥ 0.45 UI at ss | 0.89599 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| energy | ≤ 24 pJ/bit at tt | 11.749 pJ/bit | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| energy_stretch | ≤ 12 pJ/bit at tt (stretch) | 11.749 pJ/bit | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| model_height_long | ≤ 20 % | 10.73 % | tt_027C_1v80 | met, model against the schematic with the extracted CTLE stage |
| model_width_long | ≤ 20 % | 1.2 % | ff_n40C_1v89 | met, model against the schematic with the extracted CTLE stage |
| prbs_short | 0 bits | 0 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| prbs_short_bits | ≥ 254 bits | 272 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| model_height_short | ≤ 20 % | 17.77 % | ss_100C_1v71 | met, model against the schematic with the extracted CTLE stage |
| model_width_short | ≤ 20 % | 0.83 % | tt_027C_1v80 | met, model against the schematic with the extracted CTLE stage |
| energy_short | recorded at tt for the datasheet | 9.9702 pJ/bit | tt_027C_1v80 | measured, schematic with the extracted CTLE stage |
| tracking | ≥ 12 decades | 670.7 decades | ss_100C_1v71 | met, model on tables with the extracted CTLE stage |
| eye_snr | ≥ 17 (stretch) | 14.43 | ss_100C_1v71 | missed, model on tables with the extracted CTLE stage |
| logic_failures | 0 checks | 0 checks | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| logic_cases | ≥ 4 cases | 10 cases | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| logic_timeout | ≥ 1 | 1 | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| reset_unknown | 0 outputs | 0 outputs | tt_027C_1v80 | met, Icarus |
| reset_checked | ≥ 1 output | 77 outputs | tt_027C_1v80 | met, Icarus |
| route_violations, antenna_violations | 0 violations | not measured | | pending, flow not built |
| setup_slow, hold_slow, setup_fast, hold_fast | ≥ 0 ns with a 5% derate | not measured | | pending, flow not built |
| ctle_cm_out | 1.2 to 1.4 V | 1.2346 V | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| ctle_pair_margin | ≥ 0 mV | 301.61 mV | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| ctle_tail_margin | ≥ 150 mV | 168.62 mV | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| ctle_cm_out_cold | 1.2 to 1.4 V | 1.265 V | ss_100C_1v71 at −40 °C | met, schematic with the extracted CTLE stage |
| ctle_pair_margin_cold | ≥ 0 mV | 382.55 mV | ss_100C_1v71 at −40 °C | met, schematic with the extracted CTLE stage |
| ctle_tail_margin_cold | ≥ 150 mV | 199.57 mV | ss_100C_1v71 at −40 °C | met, schematic with the extracted CTLE stage |
| pi_spacing | ≤ 9° | 0.3078° | ss_100C_1v71 | met, schematic |
| clkbuf_inl | ≤ 15° | 4.3514° | ff_n40C_1v89 | met, schematic |
| clkbuf_monotonic | ≥ 64 steps | 64 steps | tt_027C_1v80 | met, schematic |
| clkbuf_spacing | ≤ 9° | 0.46116° | ss_100C_1v71 | met, schematic |
| pi_swing | ≥ 150 mV | 179.74 mV | ss_100C_1v71 | met, schematic |
| pi_cm_low | ≥ 1.25 V | 1.3653 V | ss_100C_1v71 | met, schematic |
| pi_cm_high | ≤ 1.6 V | 1.5019 V | ff_n40C_1v89 | met, schematic |
| pi_supply | ≤ 2.7 mA | 2.547 mA | ff_n40C_1v89 | met, schematic |
| lane_sample_offset | −0.1 to 0.1 UI | −0.0528 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| lane_short_sample_offset | −0.1 to 0.1 UI | −0.058 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| lane_checker_errors | 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_checker_bits | ≥ 96 bits | 112 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_short_checker_errors | 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_short_checker_bits | ≥ 96 bits | 128 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| pi_memory | ≤ 3 ps | 1.77 ps | ss_100C_1v71 | met, schematic |
| bathtub | ≥ 0.5 UI | 0.5924 UI | ss_100C_1v71 | met, model on tables with the extracted CTLE stage |
| tracking_typical | ≥ 12 decades at tt | 753.7 decades | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |

The rows from return_loss to hold_fast are the specification's, and the rest are the project's. "Sign-off results" gives signoff's own table of the same run, the lane and model figures at each corner, the logic bench, the crossed corners and the planted faults.

## Running it

On a fresh machine, run `make setup` first. It reads `packages.txt`, which lists every Debian and PyPI package the build needs with pinned versions, and installs whatever is missing with apt-get or pip. When everything is already present it finishes in about a second and installs nothing. `make lane`, the single-bench targets that run through signoff and `make check` run it before they build, and `tools/setup.sh --check packages.txt` lists what is missing without installing anything.

No package brings the other tools, so they must already be installed: ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command that judges the project's figures against the specification's rows. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

This runs the trained lane in both modes at the typical corner:

```
make lane
```

It characterises the blocks once, trains the logic once on the model for both channels, then runs the long-mode and short-mode transistor lanes side by side, each in its own run folder under `build/link/` with one ngspice thread. It prints the long-mode figures under their own names and the short-mode figures under `short_` names (for example `short_bit_errors`). It ends with status 0 only when the logic's PRBS7 checker locked on the transistor words of both modes and counted no error, and the bits of both matched those sent. `CORNER=ss_100C_1v71` or `CORNER=ff_n40C_1v89` moves it to another corner.

This runs the project's tests and then the whole sign-off run, and is what CI calls:

```
make check
```

CI enters through `.ci/run`, which prints the cores it has (the affinity and any CPU quota of its cgroup) and pins itself to the smaller, because signoff starts one bench per CPU of its affinity. `make ledger` then prints the CPU time of each bench of the run. "Make targets" lists the single-bench targets and the rest.

## CPU time

CI has 120 minutes, and the machine kind promises 2 cores. The whole `.ci/run` must therefore finish within 75 minutes when pinned to two cores on this machine (`taskset -c 0,1 bash .ci/run`), so that a machine 1.5 times slower still fits. This change does not meet that yet, and `cpu_budget` in `signoff/pending` holds the figure.

The ledger below gives the CPU minutes of each part (`make ledger`, user plus system time) in four clean-clone `.ci/run` runs pinned to two cores, all with an empty HOME and all green in their own terms. The unchanged commit 2c7543c ran on cores 6 and 7 while the other six cores ran development jobs, and its run ended in `SIGNOFF FAIL` only because the moved figures of the lock were missing. Commit b365ca3 ran on cores 0 and 1 with the other cores idle. Commit 65a1057 ran on cores 0 and 1 while `make crossed` ran four jobs on cores 4 to 7 for the first 45 of its 111.5 minutes and one lane bench ran on cores 2 to 7 for about 25 minutes. Commit 5857e32 ran on cores 0 and 1 while OpenROAD runs and short scripts of other work ran one at a time on core 7.

| Part | 2c7543c | b365ca3 | 65a1057 | 5857e32 |
|---|---|---|---|---|
| Project tests and their builds (`make test`) | 1.6 | 1.9 | 1.9 | 1.8 |
| Drawn CTLE stage (`signoff run signoff/ctle.toml`) | 0.6 | 0.6 | 0.6 | 0.5 |
| lane, tt / ss / ff (both modes from b365ca3 on) | 18.1 / 20.8 / 21.9 | 41.1 / 48.0 / 45.8 | 40.5 / 38.3 / 36.9 | 47.2 / 49.6 / 43.5 |
| lane_short, tt / ss / ff | 24.8 / 27.7 / 26.1 | in lane | in lane | in lane |
| model, tt / ss / ff | 6.6 / 6.3 / 5.1 | 6.8 / 6.7 / 7.4 | 21.1 / 20.7 / 21.2 | 18.9 / 18.8 / 20.2 |
| logic | 5.7 | 6.6 | 0.1 | 0.2 |
| pi, tt / ss / ff | 7.2 / 8.0 / 7.9 | outside sign-off | outside sign-off | outside sign-off |
| Fault cdr_vote_swapped (logic bench) | 6.4 | 6.8 | 0.3 | 0.3 |
| Fault slicer_pair_width (model bench) | 7.2 / 6.3 / 7.6 (tt / ss / ff) | 6.7 (tt alone) | 21.3 (tt alone) | 3.1 (tt alone) |
| Fault term_leg_length, deck benches, fault builds and signoff itself | 6.4 | 6.6 | 6.0 | 6.2 |
| Whole `signoff run signoff/rx.toml` | 220.0 | 182.5 | 206.5 | 208.0 |
| Wall time of the whole `.ci/run` | 133.0 minutes | 98.8 minutes | 111.5 minutes | 113.0 minutes |

From 65a1057 on, the model, lane and logic benches of one corner share one characterisation, so the lane and logic benches copy the tables that the model bench made instead of characterising again. The model bench pays for them, and for the interpolator's code-memory deck, about 10 CPU minutes each. From 5857e32 on, each deck of the characterisation is kept by what it simulates, so the slicer fault's rerun of the model bench takes the memory and sweep decks from the first run and costs 3.1 CPU minutes instead of 21.3. The clock-path sweep is solved with KLU, which cut it from about 420 to 240 CPU seconds a corner.

The run of 5857e32 still took 113.0 minutes, 14 % more than that of b365ca3, because this machine's cores were slow during it. Its six lane transients are the same decks as in the 65a1057 run and gave the same figures, yet took 21 % more CPU time (8297 against 6847 CPU seconds), and a fixed loop took 2.18 and 2.37 s on two idle cores near its end, against 1.27 to 2.47 s seen before. Scaled by the lane transients, the run would have taken about 93 minutes on the cores of the 65a1057 run, but that is an estimate and no run on the same cores was made. No `.ci/run` of either change ran on 8 cores, so the specification's aim of 30 minutes for CI stays unmet. "Run time" gives the cuts, the checks of their figures and the attempts.

## Layout

The CTLE stage is the only block drawn. `layout/ctle_stage.py` draws it with gdstk into `build/gds/ctle_stage.gds` at build time, and both stages of `ctle` instantiate it. It measures 70.3 µm by 127.9 µm, 8996 µm² (signoff's `ctle_stage.area_um2` of 8995.7 µm², from `signoff run signoff/ctle.toml` in the clean-clone `.ci/run` of commit 5857e32). Its own configuration, `signoff/ctle.toml`, checks DRC and LVS and runs the ctle bench on the extraction. Every bench of `signoff/rx.toml` simulates the same extraction. "Drawn CTLE stage" describes the floorplan, the extraction and the finger merge.

![CTLE stage layout](doc/plots/ctle_stage_layout.png)

The plot was drawn by `make layout-png` from the layout at commit cc708a4, before the pair's dummy poly was tied to the guard ring, and has not been redrawn since.

## Logic

The logic runs on ck4 (250 MHz) and ck8 (125 MHz) from the data divider. `rst_n` resets every flop at once and is released through a two-flop synchroniser in each clock domain, and after reset the lane trains with no register write. `make synth` maps the logic to sky130hd with Yosys and fails on any latch or undriven net, on an analog output that does not come straight from a flop, and on a reset pin that the synchroniser of its own clock domain does not drive. The loop's vote is registered for the slow library, and the PI code moves 2.5 words after the gearbox hands a word over. `make flow` takes the logic through the stock OpenROAD flow for sky130hd at ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, and the flow bench of the sign-off run does the same in its own folder. "Lane logic" describes each module, "Lane logic registers" gives the registers, the training sequence and the loop, and "Logic flow" gives the flow's corners and constraints.

## Link model

The model superposes, bit by bit, the pulse response of the transmitter, the channel, the pads and termination and the CTLE at the current boost setting. It samples that waveform at the instants that the characterisation measured for each slicer and PI code, plus jitter, and cuts the decisions into words on the recovered clock. A rate from the model is an estimate under stated noise and jitter, never a measured one. "Link model" describes the model, and "Lane and model benches" describes the characterisation that feeds it.

## Channels

The channels are the project's own models of a stripline pair (εr 4.8, tan δ 0.02, 360 µm between planes, 17 µm copper, 115 µm wide), cut to 4 dB and 14 dB of loss at 1 GHz. The channel tool writes them as ngspice subcircuits at build time, and the note "Channel model" describes the model. No compliance with a standard is claimed.

![Channel loss](doc/plots/channel_loss.png)

The plot comes from the channel model, drawn by `make plots` at commit 0de3a12.

## Documents

| Document | Location | Contents |
|---|---|---|
| Datasheet | `doc/datasheet.md` | Operating conditions, figures of both modes, pins, registers, training, offsets and area |
| Sign-off results | `doc/results.md` | The sign-off run in full, with the per-corner lane and model figures, the logic bench, the crossed corners and the faults |
| Run time | `doc/run_time.md` | The CI budget, the ledger and what was done to cut the run time |
| Lane and model benches | `doc/lane_benches.md` | How the characterisation, the model, the transistor lane and their comparison work |
| Drawn CTLE stage | `doc/ctle_stage.md` | Floorplan, sign-off configuration and extraction of the stage |
| Lane logic | `doc/logic.md` | The logic's modules and generated tables |
| Make targets | `doc/targets.md` | Every target beyond `make lane` and `make check` |
| Logic flow | `doc/flow.md` | The logic's OpenROAD flow: corners, constraints, figures and the last run |
| Design review | `doc/design_review.rst` | The design review of the plan, with the test or run that covers each finding |
| Demultiplexer timing | `doc/demux_timing.md` | The demultiplexer connections, the exact bit order and the timing margins |
| Lane logic registers | `doc/registers.md` | The logic's registers, training sequence and loop |
| Link model | `doc/link_model.md` | The link model and its figures |
| Logic bench | `doc/logic_bench.md` | The logic bench's cases |
| Kit tables | `doc/kit_tables.md` | The kit's gm/ID and FO4 tables that the sizes cite |
| Notes | `doc/notes/` | Each design failure with its cause and fix |
| Records | `doc/records/` | The crossed-corner runs, the typical-corner lane sweep and the interpolator's mismatch samples |

The design equations follow "Continuous-Time Linear Equalizer (CTLE)", section Source-Degenerated CTLE.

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

Every figure below comes from the sign-off run inside the clean-clone `.ci/run` of commit 0843df9, pinned to two cores with an empty HOME. The CTLE stage is the only block drawn. Every bench simulates its extraction (capacitance only, with its parallel fingers merged), and the other blocks come from the schematic with estimated wire loads. The interpolator rows come from the clock-path sweep of the characterisation, which has no CTLE. The model's figures come from the link model on block tables that the lane bench characterised at its corner, except tracking_typical, which the logic bench prints from its own characterisation at tt. The flow's figures come from the logic's OpenROAD flow at its own slow (ss_n40C_1v60) and fast (ff_n40C_1v95) libraries, and signoff files them under the typical corner. The run ended `SIGNOFF PASS`, with 63 of its 63 spec items passed, and all three planted faults of the lane were caught. `signoff run signoff/ctle.toml` on the drawn stage alone also ended `SIGNOFF PASS`. Note that ngspice's devices are silent in transient, so a transistor run with no errors proves no low error rate.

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
| eye_height | ≥ 120 mV at ss | 772.2 mV | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| eye_width | ≥ 0.45 UI at ss | 0.89675 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| energy | ≤ 24 pJ/bit at tt | 11.525 pJ/bit | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| energy_stretch | ≤ 12 pJ/bit at tt (stretch) | 11.525 pJ/bit | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| model_height_long | ≤ 20 % | 10.61 % | tt_027C_1v80 | met, model against the schematic with the extracted CTLE stage |
| model_width_long | ≤ 20 % | 1.22 % | ff_n40C_1v89 | met, model against the schematic with the extracted CTLE stage |
| prbs_short | 0 bits | 0 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| prbs_short_bits | ≥ 254 bits | 256 bits | tt_027C_1v80 | met, schematic with the extracted CTLE stage |
| model_height_short | ≤ 20 % | 17.79 % | ss_100C_1v71 | met, model against the schematic with the extracted CTLE stage |
| model_width_short | ≤ 20 % | 0.59 % | tt_027C_1v80 | met, model against the schematic with the extracted CTLE stage |
| energy_short | recorded at tt for the datasheet | 9.7478 pJ/bit | tt_027C_1v80 | measured, schematic with the extracted CTLE stage |
| tracking | ≥ 12 decades | 468.2 decades | ss_100C_1v71 | met, model on tables with the extracted CTLE stage |
| eye_snr | ≥ 17 (stretch) | 14.18 | ss_100C_1v71 | missed, model on tables with the extracted CTLE stage |
| logic_failures | 0 checks | 0 checks | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| logic_cases | ≥ 4 cases | 10 cases | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| logic_timeout | ≥ 1 | 1 | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| reset_unknown | 0 outputs | 0 outputs | tt_027C_1v80 | met, Icarus |
| reset_checked | ≥ 1 output | 77 outputs | tt_027C_1v80 | met, Icarus |
| route_violations | 0 violations | 0 violations | | met, OpenROAD flow |
| antenna_violations | 0 violations | 0 violations | | met, OpenROAD flow |
| setup_slow | ≥ 0 ns with a 5% derate | 0.1575 ns | ss_n40C_1v60 library | met, OpenROAD flow |
| hold_slow | ≥ 0 ns with a 5% derate | 0.3227 ns | ss_n40C_1v60 library | met, OpenROAD flow |
| setup_fast | ≥ 0 ns with a 5% derate | 1.3028 ns | ff_n40C_1v95 library | met, OpenROAD flow |
| hold_fast | ≥ 0 ns with a 5% derate | 0.1774 ns | ff_n40C_1v95 library | met, OpenROAD flow |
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
| lane_sample_offset | −0.1 to 0.1 UI | −0.0495 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| lane_short_sample_offset | −0.1 to 0.1 UI | −0.028 UI | ss_100C_1v71 | met, schematic with the extracted CTLE stage |
| lane_checker_errors | 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_checker_bits | ≥ 96 bits | 112 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_short_checker_errors | 0 bits | 0 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| lane_short_checker_bits | ≥ 96 bits | 112 bits | tt_027C_1v80 | met, Verilated logic on the transistor words |
| pi_memory | ≤ 3 ps | 1.44 ps | ss_100C_1v71 | met, schematic |
| bathtub | ≥ 0.5 UI | 0.5261 UI | ss_100C_1v71 | met, model on tables with the extracted CTLE stage |
| tracking_typical | ≥ 12 decades at tt | 547 decades | tt_027C_1v80 | met, model on tables with the extracted CTLE stage |
| reset_recovery_slow, reset_recovery_fast | ≥ 0 ns | 1.2724 ns, 1.8053 ns | ss_n40C_1v60, ff_n40C_1v95 libraries | met, OpenROAD flow |
| reset_removal_slow, reset_removal_fast | ≥ 0 ns | 0.1563 ns, 0.1309 ns | ss_n40C_1v60, ff_n40C_1v95 libraries | met, OpenROAD flow |
| demux_crossing_setup_slow, demux_crossing_setup_fast | ≥ 0 ns | 0.5876 ns, 1.3028 ns | ss_n40C_1v60, ff_n40C_1v95 libraries | met, OpenROAD flow with the demultiplexer's simulated delays |
| demux_crossing_hold_slow, demux_crossing_hold_fast | ≥ 0 ns | 1.0906 ns, 1.5856 ns | ss_n40C_1v60, ff_n40C_1v95 libraries | met, OpenROAD flow with the demultiplexer's simulated delays |

The rows from return_loss to hold_fast are the specification's, and the rest are the project's. The flow placed and routed 8,301 cells (taps included) in 61,788 µm² and reported 20.9 mW at the slow and 31.0 mW at the fast library with its default switching activity. "Sign-off results" gives signoff's own table of the same run, the lane and model figures at each corner, the logic bench, the crossed corners and the planted faults.

## Release

The specification's lane is released at commit 9dd3fd4. Its circuits, benches, logic and model are those of 0843df9, whose run the results above quote, and only documents and `signoff/pending` changed between the two. A clean clone of 9dd3fd4 ran `make all` and then both configurations with `--release`, unpinned on eight cores of this machine:

| Run | Verdict | Items | Wall time |
|---|---|---|---|
| `signoff run signoff/ctle.toml --release` | SIGNOFF PASS | lock, pex, lvs, drc, 3 spec items and 1 fault passed | 9.4 s |
| `signoff run signoff/rx.toml --release` | SIGNOFF PASS | lock, 63 of 63 spec items and 3 of 3 faults passed | 24.6 minutes (111.4 CPU minutes) |

Every figure of that release run equals the one in the results table to the last printed digit, and the eye SNR stretch row is printed as missed (14.18 at ss), which gates nothing. Four project rows stood in `signoff/pending` at the release, none of them a row of the specification or the lock. Each now has its attempts recorded in `doc/notes/`:

| Pending row | Best figure | Attempts |
|---|---|---|
| eye_snr_stretch | 14.49 at ss with the sampling instant moved 15 ps early, 14.18 where the loop locks (model) | three, in "Model eye SNR at ss" |
| pi_memory_aim | 2.21 ps against the aim of 2 ps at ss, −40 °C, 1.71 V at the release, 1.63 ps there with the third attempt (memory decks alone, schematic), which the lane took after the release | three, in "Interpolator code memory" |
| flow_cpu_aim | 794.0 CPU s against 15 minutes on the faster cores, 911.2 CPU s on the slower | eleven, in "Flow run time" |
| ci_two_core_own_results | 45.5 against 54.5 sign-off CPU minutes a second of the fixed loop (met), 55.9 against 51.2 minutes of wall time one run after the other (missed) | six levers, in "Run time" |

The work after the release grows the lane beyond the specification, and every locked row stays as it is.

## Offset trim and calibration input

After the release the lane grows its offset trim, the first step beyond the specification. Each slicer has a 6-bit sign-magnitude trim (`trim_5` the sign, `trim_4` to `trim_0` the magnitude, and a positive code raises the threshold). The DAC is a small current DAC on the integration nodes xn and xp, because a capacitor DAC would need units of about 0.1 fF ("Slicer trim DAC"). The lane has a `cal` input, and while it is high both CTLE stages' tails are off with their loads kept, so the slicer inputs sit at zero differential at their working common mode in either mode ("Lane calibration input"). The logic does not drive either yet. The lane bench holds `cal` low and every slicer at code 0, so the locked untrimmed rows are measured exactly as before. The calibration sequencer, the model's trim and the review's logic repairs were built beside this step but missed setup at the slow library in the flow, and they stand in `signoff/pending` ("Flow setup with the offset calibration").

The rows below are project rows in `signoff/rx.toml`. Each figure names its run, all on the schematic slicer and bias with the extracted CTLE stage, each run at one corner with `signoff sim signoff/rx.toml BENCH --corner C`.

| Row | Limit | Worst figure | Corner | Run | Status |
|---|---|---|---|---|---|
| trim_range | ≥ 45 mV | 46.71 mV | ss_100C_1v71 | sign-off run of the clean-clone `.ci/run` of 6fd92c1 | met |
| trim_step | ≤ 2.5 mV | 2.18 mV | ff_n40C_1v89 | the same run | met |
| trim_rising_steps | ≥ 62 steps | 62 steps | every corner | the same run | met |
| trim_resolve | ≤ 300 ps at ss | 292.6 ps | ss_100C_1v71 | the same run | met |
| slicer_offset_trimmed | −5 to 5 mV | −2.95 to +3.53 mV (untrimmed −14.97 to +18.72 mV, same 40 samples) | tt_027C_1v80 | the same run | met |
| cal_residual_mean | ≤ 0.5 mV | 3.920 mV (1.331 at tt, 0.154 at ss) | ff_n40C_1v89 | cal on 6fd92c1 | missed, in `signoff/pending` |
| cal_residual_rms | ≤ 4 mV | 2.784 mV | ff_n40C_1v89 | cal on 6fd92c1 | met |
| cal_cm_low, cal_cm_high | 1.2 to 1.4 V | 1.2380 V, 1.3548 V | ss_100C_1v71, ff_n40C_1v89 | cal on 6fd92c1 | met |

The cal mean is the kickback of the four slicers, whose decisions at zero input lock into a repeating pattern. A 60 µm clamp across the slicer inputs meets the row at every corner but costs 0.14 to 0.38 dB of boost, and seeded noise of the slicers' own size does not unlock the pattern ("Lane calibration input").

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

CI has 120 minutes, and the machine kind promises 2 cores. The whole `.ci/run` must therefore finish within 75 minutes when pinned to two cores on this machine (`taskset -c 0,1 bash .ci/run`), so that a machine 1.5 times slower still fits. The clean-clone run of commit 0843df9 took 55.9 minutes that way, so the bar is met. The same commit's clean-clone `.ci/run` on all eight cores took 27.3 minutes (23.4 minutes of sign-off and 127.6 sign-off CPU minutes, with the loop at 1.872, 1.758 and 1.626, 2.887 s on cores 0 and 1 before and after), inside the specification's aim of 30 minutes for CI. There the flow, which now runs on one thread to save CPU time on two cores, is the longest bench (19.3 CPU minutes), and f602846, whose flow ran on two threads, took 16.5 minutes on eight cores in an earlier session.

CPU time on this machine moves by up to 1.9 times between sessions, and within a session by about a quarter between runs. `.ci/run` therefore times a fixed loop (`tools/speed_probe.sh`, 20 million steps of a Python loop on one core) at its start and end, and `make ledger` gives every part of the run in CPU minutes, with each bench's own characterisation, and in CPU minutes per second of that loop. The runs below were clean clones pinned to cores 0 and 1 with an empty HOME and the other cores idle, and the same loop was also timed on both cores just before and after each run. Commit 5786124 is the last whose benches shared results. It ran in an earlier session before f602846, and again in a later session just before 0843df9.

| Part | 5786124, earlier session | f602846, earlier session | 5786124, later session | 0843df9, later session |
|---|---|---|---|---|
| Loop on cores 0 and 1 before and after the run (s) | 1.474, 1.458 and 1.618, 1.490 | 1.540, 1.541 and 1.546, 1.555 | 1.601, 1.612 and 1.809, 2.026 | 2.741, 1.841 and 2.102, 2.021 |
| Project tests and their builds (`make test`) | 1.0 | 1.1 | 1.0 | 1.2 |
| Drawn CTLE stage (`signoff run signoff/ctle.toml`) | 0.2 | 0.2 | 0.2 | 0.2 |
| lane, tt / ss / ff | 19.7 / 20.2 / 17.0 | 17.0 / 21.0 / 18.2 | 24.3 / 25.7 / 22.5 | 24.6 / 24.5 / 24.1 |
| model at tt | 0.3 | 2.3 | 0.3 | not run (logic bench) |
| logic | 0.1 | 2.0 | 0.1 | 3.0 |
| flow | 17.2 | 18.7 | 18.9 | 15.2 |
| Fault cdr_vote_swapped (logic bench) | 0.1 | 2.0 | 0.1 | 2.3 |
| Fault slicer_pair_width (model bench, from 0843df9 on the logic bench) | 1.3 | 2.1 | 1.4 | 2.5 |
| Fault term_leg_length, deck benches, fault builds and signoff itself | 2.7 | 2.7 | 2.8 | 2.8 |
| Whole `signoff run signoff/rx.toml` | 78.5 (40.1 minutes of wall time) | 86.1 (43.7 minutes of wall time) | 96.1 (48.7 minutes of wall time) | 99.1 (53.2 minutes of wall time) |
| Sign-off CPU minutes per second of the loop's mean | 52.0 | 55.7 | 54.5 | 45.5 |
| Wall time of the whole `.ci/run` | 42.4 minutes | 46.1 minutes | 51.2 minutes | 55.9 minutes |

In the runs of 5786124 the lane and logic benches copied the characterisation of another bench at the same corner, and the slicer fault's rerun took most of its decks from a deck cache. From f602846 on, every bench characterises in its own run folder, which costs each of the logic and two fault benches 2 to 3 CPU minutes. The lane transient's step cap of 20 ps with a shorter short-mode run, the tracking_typical row on the logic bench in place of a model bench, and the flow on one thread without its incremental repair pay for that, while the leaner interpolator was tried and not taken ("Run time", section Every bench simulating what it prints).

Against the unchanged commit of the later session, 0843df9 takes 17 % less sign-off CPU time per second of the loop, but its run took 4.7 minutes longer, on cores whose loop took 2.18 s on average against 1.76 s. The loop that `.ci/run` timed on core 0 gave 2.186 and 1.845 s, that is 49.2 sign-off CPU minutes per second, so single timings of the loop scatter by about 15 %. Run again at the same time on equal cores, 0843df9 took 3.1 minutes less wall time and 10 % less sign-off CPU time than 5786124 ("Run time", section Every bench simulating what it prints). "Run time" gives the earlier ledgers, the cuts and their checks.

The offset trim broke the bar. The clean-clone run of 6fd92c1, pinned the same way but with the other six cores busy, took 91.6 minutes (163.9 sign-off CPU minutes, loop 1.812 and 2.141 s on core 0). Its lane benches took 32.7 to 34.5 CPU minutes each, because the trim DAC's static decoder had made every slicer 102 devices, and its new decks (the trimmed offset search, the rerun of its planted fault, the trim sweep and the cal bench) took about 28 CPU minutes. The DAC without its decoder (commit 0c74b2c) cuts a lane transient by about 21 % ("Slicer trim DAC"), but was taken out again for the two runs below. The clean-clone run of e23e7cc with that DAC lost its tt long-mode transient at the pad diode in all three attempts, and was still in its ff short-mode transient after 98 minutes, a deck that also ran past 15 minutes alone on an idle core, so it gave no verdict in this session and no lane run at ff has finished with that DAC. The tree keeps the decoded DAC of 6fd92c1. The lane bench now makes a fourth attempt with the 10 ps cap, with which `signoff sim signoff/rx.toml lane --corner tt_027C_1v80` on 301e449 met every row (long mode in its fourth attempt, 27.5 CPU minutes on cores 2 to 5). The bar stands missed in `signoff/pending` (ci_two_core_bar).

## Layout

The CTLE stage is the only block drawn. `layout/ctle_stage.py` draws it with gdstk into `build/gds/ctle_stage.gds` at build time, and both stages of `ctle` instantiate it. It measures 70.3 µm by 127.9 µm, 8996 µm² (signoff's `ctle_stage.area_um2` of 8995.7 µm², from `signoff run signoff/ctle.toml` in the clean-clone `.ci/run` of commit 0843df9). Its own configuration, `signoff/ctle.toml`, checks DRC and LVS and runs the ctle bench on the extraction. Every bench of `signoff/rx.toml` simulates the same extraction. "Drawn CTLE stage" describes the floorplan, the extraction and the finger merge.

![CTLE stage layout](doc/plots/ctle_stage_layout.png)

The plot was drawn by `make layout-png` from the layout of commit 0843df9.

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

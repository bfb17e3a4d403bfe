# Link model

The link model is a bit-by-bit C++ model of the lane that closes the training and CDR loops through the real logic. It superposes the pulse response of the transmitter, channel, pads and CTLE for every bit that was sent, samples it at the instants that the PI table gives for the code in force, decides each sample in one of the four slicers with its own offset, noise and jitter, and feeds the decisions to `rx_logic`, which Verilator compiles from `rtl/`. The boost setting and PI code that the logic sets then change the response and the sampling instants. Every figure it prints comes from the model, with block data simulated on the schematic at one corner.

`build/bin/rxmodel model` trains the lane from reset on the long and the short channel, tracks a frequency offset with sinusoidal jitter, and estimates the error rate. The `lane` bench runs it through `benches/link.py` at every corner, after `benches/characterise.py` has written the corner's tables, and prints its figures for the tracking, eye SNR and bathtub rows beside the transistor lane's. The `logic` bench runs the same command at the typical corner alone after its own cases, for the tracking_typical row.

## Signal path

| Part | Model | Source |
|---|---|---|
| Transmitter | PRBS7 in the order of `rxmeasure prbs`, ±0.8 V of differential EMF behind 2 × 50 Ω, 20 ps linear edges, bit k starting at 2 ns + k UI as in the lane bench | lane bench |
| Channel | The ngspice subcircuit's own network (T line and RLGC ladder) for the short and long channels, so the absolute delay is the deck's. The channel beyond the CTLE's reach is the analytic stripline cut to 50 dB at 1 GHz. | `tools/channel` |
| Pads and termination | The pads' differential input impedance loads the line | `term_zin.txt` |
| CTLE | The pads-to-slicer response of the boost setting in force, then a static limit taken from the DC transfer of the same mode | `ctle_ac.txt`, `ctle_dc.txt` |
| Slicers | A decision on the noiseless input plus the slope times the random jitter plus the input noise, against the slicer's offset. While `cal` is high, a decision on zero input plus noise, against the offset plus the trim code's shift. | `slicers.txt`, `trim.txt` |
| PI and clock path | The absolute instant at which each slicer samples for each code, measured from the bench phase i0 | `sample_instants.txt` |
| Demultiplexer and gearbox | Half-words in the order of `build/gen/word_layout.h`, loaded on ck4 and handed to `rx_logic` on its own clocks | "Demultiplexer timing", section Connections and bit order |

For each boost setting, the pulse response is one inverse FFT of the bit's spectrum times V(pad)/V(EMF) times the CTLE response, on the tables' 15.625 MHz grid up to 16 GHz with 0.98 ps steps. It is kept from its first to its last sample above 10⁻³ of its peak. The coupling capacitors put a high-pass at about 0.8 MHz, far below the grid's first point, so the model fits that corner from the phase of the three lowest points and applies it in time as a first-order low-pass of the sent levels that is taken from every sample. The large-signal limit maps each sample of the linear model through the DC transfer curve, scaled to unit small-signal gain, so compression shows only on large inputs.

## Offsets and trim

Each slicer's offset is the systematic offset that the characterisation found for it, with no mismatch in the decks. The trim codes shift it by the amounts in `trim.txt`, which the characterisation measures on sd0 and se0 at codes −31, −16, −8, −4, 0, +4, +8, +16 and +31 and gives to the other slicer on the same clock buffer. The model interpolates linearly between the swept codes. The table must give every slicer codes −31, 0 and +31, with zero shift at code 0 and a shift that rises with the code, or the command refuses it like any other table.

While the logic holds `cal` high, every slicer decides on zero input plus 2 mV rms of noise against its offset and the shift of its trim code. The noise comes from a stream of its own, seeded from the link's seed, so the draws of the sampling after the calibration are those that a run without it would take. The calibration delays the training by 262 words whatever its codes.

The model runs three kinds of offsets:

| Runs | Slicer offsets | Trim after `cal` falls |
|---|---|---|
| Eight tracking runs (tracking, eye SNR, bathtub and vertical margin rows) | Systematic plus 36 mV, once in each direction | Left out |
| Four trimmed runs (`bathtub_trimmed_ui`) | Systematic plus a seeded draw | Kept at the codes of each run's own calibration |
| Calibration for the transistor lane (`trim_code_SLICER`) | Systematic alone | Not run on |

The 36 mV is the specification's untrimmed 3σ, so the locked rows still carry it in full. The draw is normal with σ = 5.76 mV (`kSlicerOffsetSigma` in `model/receiver.h`), from the 40 samples of the slicer_offset bench at tt_027C_1v80 in the release run of 9dd3fd4 (mean ± 3σ of −15.2 to +19.35 mV). It comes from a stream of its own with a fixed seed, so every trimmed run and the printed calibration see the same four offsets. The trimmed runs track as the other runs do, on both channels at +200 and −200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz, and `bathtub_trimmed_ui` is the narrowest of their four bathtubs.

The transistor lane has no mismatch, so codes that cancel a draw would give it an offset that it does not have. The lane bench therefore runs it at the codes of a calibration with the systematic offsets alone, and prints both sets of codes.

The lane bench of `signoff sim signoff/rx.toml lane --corner tt_027C_1v80` on commit d1b38dc gave the figures below (model on tables that the bench characterised from the schematic blocks with the extracted CTLE stage). The systematic offsets of 0.07 to 0.21 mV lie within a step, so the transistor lane ran with every code at 0. The sweep gave −47.51 and +47.37 mV at codes −31 and +31 on sd0, and −47.37 and +47.23 mV on se0.

| Slicer | Systematic code | Drawn offset (mV) | Drawn code | Left after the drawn calibration (mV) |
|---|---|---|---|---|
| sd0 | 0 | −0.07 | 0 | +0.14 |
| sd1 | 0 | −2.01 | +1 | −0.30 |
| se0 | 0 | +4.85 | −3 | +0.13 |
| se1 | 0 | +7.13 | −4 | +0.63 |

`bathtub_trimmed_ui` was 0.6046 UI against 0.548 UI for `bathtub_ui` with the 36 mV in the same run, and the command took 29.4 CPU s.

## Clocks and loop timing

Time runs in periods of the recovered data clock. In period n the slicers sample data bit 2n (sd0), edge 2n (se0), data bit 2n + 1 (sd1) and edge 2n + 1 (se1) at t(code) + n ns, where t is the table's instant plus 10 ps for the bench's i0 crossing. The code is kept unwrapped: code c + 64 samples exactly one period after code c, so each turn of the code moves the word boundary by 2 UI and no bit is dropped or repeated at ±200 ppm.

ck4 rises 552 ps after every fourth dck edge and falls two dck edges later, and ck8 toggles on every falling edge of ck4, as the divider makes them. The half-word loaded at a ck4 rising edge that follows dck edge m holds data D(2m − 10) to D(2m − 3) and the edges between them. A code or boost that the logic sets at a rising edge of ck8 takes effect for every sample after that edge plus 500 ps for the PI and clock buffer to settle. A change of boost switches the pulse response at once, so the CTLE's settling after a change is not modelled.

## Error-rate estimate

Each data decision is paired with the sent bit whose eye centre lies nearest its sampling instant, the centre being the middle of the static PRBS7 eye's opening at the boost in force. Its contribution is Q(m/σ), with m the noiseless sample's distance from the slicer's threshold on the side of the sent bit and σ = √((2 mV)² + (5 ps · slope)²). The mean over the run is formed in the log domain with an asymptotic form of ln Q above 10σ, so a rate far below 10⁻³⁰⁰ stays finite, and `ber_decades` is −log10 of that mean. The estimate assumes Gaussian noise and jitter and leaves out the slicers' resolution time and metastability.

Every tracking run adds the specification's untrimmed 3σ offset of 36 mV to every slicer's own offset, once in each direction, and each direction is run at +200 and −200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz on the transmitter's bit timing. A run trains from reset under its stimulus and then scores 65,536 words (1,048,576 data decisions) with the loop tracking. The margin scan scores every third decision again at data-sampling instants forced 0.05 to 0.15 UI early or late, while the loop keeps tracking on the real samples.

## Bathtub and vertical margin

The bathtub scores every ninth decision again at 33 forced offsets from −0.5 to +0.5 UI in steps of 1/32 UI, in the same run as the margin scan, so it needs no tracking of its own. From offset 0 it steps out on each side until the estimate reaches 10⁻¹² (12 decades). The edge is placed between the last step above 12 decades and the first at or below it, linearly in decades, that is in log10 of the rate. A side that stays below 10⁻¹² out to 0.5 UI is taken at 0.5 UI, so the opening is then a lower bound, and the log says so. A run whose estimate is already at or above 10⁻¹² at offset 0 has an opening of 0.

The vertical margin is the slicer offset that you can add, beyond the 36 mV already in the run and in the same direction, before the estimate at the tracking point reaches 10⁻¹². Each decision is kept with its distance from its threshold and its σ, and the mean over all the run's decisions is formed again for each trial offset, so at no added offset it gives the run's `ber_decades`. The search bisects between 0 and 0.5 V, beyond any slicer input, until the bracket is 0.5 mV wide, and gives the bracket's lower end, which is never above the crossing. A run already at 10⁻¹² gives 0, and one still below 10⁻¹² at 0.5 V gives 500 mV with a note in the log. The samples and the loop's path are those of the run with 36 mV, so the loop's response to a larger offset is not modelled. Terms below e⁻³⁰ of the largest are left out of each trial's mean, which moves it by less than 10⁻⁷ of itself and saves the logarithms of most decisions.

Both figures are the worst of the eight runs, and a run that did not train or that lost lock counts as 0. The bathtub's rate at an offset rests on every ninth decision, so it can differ from the margin scan's at a nearby offset by the sampling of the few decisions that set it.

## Running it

Build it with `make rxmodel` (or `make`, which builds it too), which also runs Verilator on `rtl/`. Then give it a folder of characterisation tables:

```
build/bin/rxmodel model --char $SIGNOFF_DIR/char --out $SIGNOFF_DIR/model
```

| Option | Meaning |
|---|---|
| `--char DIR` | Tables written by `benches/characterise.py` (required) |
| `--out DIR` | Folder for the CSV files (default: the current folder) |
| `--words N` | Words scored in each tracking run (default 65,536). Fewer words give a shorter design run whose rates rest on fewer bits. |
| `--prop-gain N`, `--int-gain N` | Loop gains written through the register bus after reset, in the units of `PROP_GAIN` and `INT_GAIN` |

It prints progress on stderr and its figures as `name = value` lines on stdout. It exits with 2 on a missing or garbled table or option, and with 1 when it cannot write its results or a run gives no figure. A lane that does not train is a result, not a failure of the command: `trained_long` or `trained_short` is then 0, and every tracking run that does not train, or that loses the checker's lock while it tracks, counts as 0 decades (an error rate of 1), so `ber_decades` fails the tracking row. `failed_runs` gives how many runs were counted that way.

| Figure | Meaning |
|---|---|
| `ber_decades` | −log10 of the estimated error rate, worst of the eight tracking runs |
| `ber_decades_long`, `ber_decades_short` | The same, worst of each channel's four runs |
| `eye_snr_long` | (μ1 − μ0)/(σ1 + σ0) of the noiseless data samples, worst of the long channel's runs |
| `trained_boost_CHANNEL`, `trained_code_CHANNEL` | Boost setting and PI code found from reset with no frequency offset, jitter or added offset. The code is the median of the dithering code over the 512 words after `trained` rises. |
| `train_words_CHANNEL` | Words from the release of reset until `trained` rises |
| `eye_height_CHANNEL_mv`, `eye_width_CHANNEL_ui` | Static PRBS7 eye at the trained boost, height at its centre and width at zero |
| `deviation_ui` | Peak distance of a data sample from the eye centre over every tracking run, lag and dither together |
| `scan_m0.15_decades` to `scan_p0.15_decades` | The estimate against a forced offset of the data samples (m early, p late), worst of the eight runs |
| `bathtub_ui` | Opening of the bathtub at 10⁻¹², narrowest of the eight runs |
| `bathtub_left_ui`, `bathtub_right_ui` | Edges of that run's opening, the early one negative |
| `vertical_margin_mv` | Slicer offset beyond the 36 mV at which the estimate at the tracking point reaches 10⁻¹², least of the eight runs |
| `bathtub_trimmed_ui` | Opening of the bathtub at 10⁻¹², narrowest of the four trimmed runs, 0 for a run that did not train or lost lock |
| `trim_code_SLICER` | Code of each slicer (sd0, sd1, se0, se1) after a calibration with the systematic offsets alone |
| `trim_code_drawn_SLICER`, `drawn_offset_mv_SLICER` | Code after a calibration with the drawn offsets, and the drawn part of each offset |
| `trimmed_residual_mv` | Largest offset left after that calibration, offset plus the shift of its code |
| `tracking_bits` | Data decisions scored in the shortest tracking run |
| `decision_errors` | Data decisions that differed from the sent bit in all tracking runs |
| `model_cpu_s` | CPU seconds of the whole command |

It writes three tables into the output folder:

| File | Columns | Rows |
|---|---|---|
| `training_long.csv` | word, boost, pi_code, prbs_lock, trained, timeout | Every word from the release of reset on the long channel |
| `margin_scan.csv` | offset_ui, decades | The seven offsets of the margin scan, worst of the eight runs at each |
| `bathtub.csv` | offset_ui, decades | The 33 offsets of the bathtub of the run with the narrowest opening, at 0 decades throughout when that run did not train or lost lock |

`make margin-plots SIGNOFF_RUN=DIR` redraws `doc/plots/model_margin_scan.png` (the bathtub from `bathtub.csv`, with the 10⁻¹² line and the opening) and `doc/plots/model_training_long.png` (the training trace, with the PI code unwrapped so that it does not jump by 64 at the wrap) from the folder of a lane bench run, which holds the model's `model.out` and output folder beside the transistor lanes. That folder is `build/signoff/rx.sim.lane/spec/lane/CORNER` after `signoff sim signoff/rx.toml lane --corner CORNER`. The captions name the bench, the corner (from the folder's `header.spice`) and the commit (the work tree's HEAD, marked when it has local changes), so draw them right after the run. The script needs matplotlib, which CI does not install, so set `PLOT_PYTHON` to a Python that has it.

## Results at the typical corner

These figures come from the model, run on tables that `benches/characterise.py --corner tt_027C_1v80` wrote from the schematic blocks with estimated wire loads. The model command (`rxmodel model`) took 18 CPU seconds, and the characterisation before it 360 to 480.

| Figure | Value |
|---|---|
| `ber_decades` (worst run: long channel, −36 mV, +200 ppm) | 643.9 |
| `ber_decades_long`, `ber_decades_short` | 643.9, 1569 |
| `eye_snr_long` | 14.19 |
| `trained_boost_long`, `trained_code_long`, `train_words_long` | 17, 52, 12,085 |
| `trained_boost_short`, `trained_code_short`, `train_words_short` | 5, 6, 4,371 |
| `eye_height_long_mv`, `eye_width_long_ui` | 576, 0.937 |
| `deviation_ui` | 0.106 |
| Margin scan at −0.15, −0.10, −0.05, 0, 0.05, 0.10 and 0.15 UI (decades) | 140, 252, 426, 687, 711, 323, 155 |
| `decision_errors` in 8 × 1,048,576 decisions | 0 |

Every tracking run trained to the same setting as training from reset (17 on the long channel, 5 on the short one).

The loop gains are the logic's reset values (PROP_GAIN 2048, INT_GAIN 128). A sweep on the long channel with a 36 mV offset, 0.2 UIpp at 2 MHz and 16,384 scored words a run gave the peak deviations below, worse of +200 and −200 ppm. With PROP_GAIN 2048, an INT_GAIN of 256 or 512 changed the whole command's `deviation_ui` by less than 0.002 UI, so both reset values stay.

| PROP_GAIN | 1024 | 1536 | 2048 | 2560 | 3072 |
|---|---|---|---|---|---|
| Peak deviation (UI), INT_GAIN 128 | 0.120 | 0.103 | 0.102 | 0.102 | 0.116 |

Most of the deviation is the loop's own dither. Over 65,536 words on the long channel with the 36 mV offset, the peak deviation was 0.086 UI with no frequency offset or jitter, 0.084 UI at +200 ppm alone, 0.095 UI with the sinusoidal jitter alone, and 0.093 to 0.106 UI with both in the runs above. This is above the 0.09 UI that the eye budget first allowed, and the margin scan shows the estimate still above 10⁻¹⁴⁰ at 0.15 UI.

## Bathtub and vertical margin at tt and ss

These figures come from `signoff sim signoff/rx.toml model` at two corners on commit ff80a02, with the blocks characterised on the schematic and the CTLE stage extracted from its layout, and the link on the model. No other corner was run with the bathtub.

| Corner | `bathtub_ui` | Edges (UI) | Narrowest run | `vertical_margin_mv` | Least run |
|---|---|---|---|---|---|
| tt_027C_1v80 | 0.602 | −0.290, +0.312 | long, +36 mV, +200 ppm | 238.3 | long, +36 mV, −200 ppm |
| ss_100C_1v71 | 0.594 | −0.299, +0.295 | long, +36 mV, +200 ppm | 293.9 | short, +36 mV, −200 ppm |

Every other figure of the tt run was the same as in a run of the same bench on the commit before the bathtub, and a tt run on commit 9a826a8, which finds the vertical margin in one pass a trial, gave the same figures again. The vertical margin is larger at ss than at tt because the static eyes are higher there (825 mV against 637 mV on the long channel, 780 mV against 747 mV on the short one). The plots below are drawn from the model bench at ss in the sign-off run of the clean-clone `.ci/run` of commit 5857e32 (bathtub 0.592 UI, vertical margin 292.5 mV), not from the runs in the table.

![Bathtub of the narrowest run, ss_100C_1v71, model](plots/model_margin_scan.png)

![Training from reset on the long channel, ss_100C_1v71, model](plots/model_training_long.png)

## Agreement with the transistor lane

The `lane` bench compares the model with the transistor lane on the same bits in both modes. After training, `rxmodel wave` writes the model's noiseless slicer input for the PRBS7 bits that the transistor bench sends (304 in long mode, 288 in short mode), at the trained boost setting, with the same start, the last bit held as the bench's source holds it, and no noise, jitter or frequency offset. `rxmeasure eye` then measures it over the transistor eye's window, and the bench prints the model's height and width error as a share of the transistor figure (`model_height_error_pct`, `model_width_error_pct`, and the same under `short_` names for short mode). "Sign-off results" (`doc/results.md`) gives the figures of the sign-off run.

The model's eye lies about 0.045 UI earlier than the transistor eye at tt and ss, and a code trained on the model therefore samples the transistor eye early, by 0.04 to 0.08 UI on the long channel (note "Sampling instant of the trained lane"). The model takes the delay of the pads, termination and CTLE from small-signal AC tables, while the transistor CTLE slews at the full swing, and the PI's dependence on the codes held before adds up to 9 ps in the same direction.

## Using the link in a bench

`model/link.h` describes the `Link` class that the command is built on. A bench builds one `Link` per run from the tables, a channel (`project_channel("long")`, `"short"` or `"beyond"`) and its options (stimulus, added offset, noise and jitter, the divider's power-up state and the order of coincident ck4 and ck8 edges). `run_words` advances it by whole words and reports each rising edge of ck8 with the logic's outputs, and `logic()` gives the register bus and the reset. Links on one channel can share one `ChannelResponses`, so each pulse response is computed once.

## Checks on the transistor lane

`rxmodel wave --char DIR --channel short|long --boost B --bits N --out FILE` writes the noiseless slicer input (columns `time` and `vd`, 1 ps apart unless `--step` is given) described above. `rxmodel words --in FILE` resets `rx_logic`, hands it the half-words that `rxmeasure bits --words` sampled from a transistor run (one line a ck4 edge, the data columns d0 to d7 and the edge columns e0 to e7 as eight 0 or 1 characters each), and prints the words clocked, the words during which the PRBS7 checker was locked, the bits that it compared while locked (`checker_bits`), its error count (`checker_errors`) and the number of times it lost lock. The checker needs 8 clean words and the gearbox's and its own register to lock, so of the 17 words that a 304 UI long-channel run holds after the data reaches the pads, 6 or 7 are compared.

## Tests

`build/bin/test_model` checks the pulse responses of a flat and a single-pole transfer against their known shapes, the channels' length, loss, group delay and pulse edge against the channel tool, the unwrapping of the code through 63 and 0, ln Q against known values and its log-domain mean far below 10⁻³⁰⁰, the eye SNR of a known two-level set, the worst-of choice in both orders, the receiver's decisions against the sent bits, the bathtub and vertical margin (below), and the refusal of missing and garbled tables by the readers and by the command. The tables it reads are synthetic, written by `tests/cases/model/synthetic_tables.py` into `build/model/synthetic`.

The trim cases read a synthetic sweep that bends away from a straight line, check the swept codes in volts and with their sign, a code between two swept codes on the chord, and the thresholds that a receiver keeps only when it keeps the trim. They refuse a missing or garbled table, a falling shift, a shifted code 0, a sweep short of ±31 and a missing slicer. The offset draw is checked for repeatability, its scaling with σ, and its mean and σ over 2,000 seeds.

The bathtub cases draw curves that are linear in decades with known edges at −0.25 and +0.34 UI and mirrored, so a lost factor of 2, a swapped side or a lost sign fails. They also check the placement between two steps (18/24 of a step), an open side, a curve that never reaches 10⁻¹², a closed centre, the narrower of two openings in both orders, and the refusal of an empty scan, a NaN, unequal lengths, a scan without offset 0 and falling offsets. The vertical margin cases use a one 100 mV and a zero 60 mV from the threshold with 2 mV rms, whose mean reaches 10⁻¹² at 86.13 mV (46.13 mV with the bits exchanged), the bound and the zero, the mean with terms left out against the full mean, and the refusal of no decisions, a NaN and a zero σ.

It also checks that a written wave holds the static eye of the same setting within 5 %, and that a finite burst holds its last bit. `tests/test_transistor_check.sh` feeds `rxmodel words` a clean PRBS7 stream (locked with no error), the same stream with one flipped bit (one error), its columns in reverse order and a dead lane (never locked), and refuses a missing, empty or garbled file. It also checks the lane benches' agreement and sampling-offset figures against known answers in `tests/cases/lane/agreement_cases.py`, and that the lane bench, which prints the interpolators', the model's and both lanes' figures in one list, stops on a name that two of them print.

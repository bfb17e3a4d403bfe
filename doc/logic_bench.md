# Logic bench

The logic bench closes the training and CDR loops of the Verilated `rx_logic` around the link model and checks each case against fixed pass criteria. It characterises the blocks itself at the typical corner that signoff gives it, so every figure comes from the model with block tables from the schematic. It also runs the Icarus reset test of the logic.

## Running it

Through signoff, the bench runs `benches/logic.sh`:

```
signoff sim signoff/rx.toml logic --corner tt_027C_1v80
```

The script runs three steps in turn: `bash benches/reset_test.sh`, `python3 benches/characterise.py --out $SIGNOFF_DIR/char` and `build/bin/rxmodel logic --char $SIGNOFF_DIR/char --out $SIGNOFF_DIR/logic`. It prints the figures of the reset test and of the cases as `name = number` lines. It exits non-zero only when a step cannot run (a missing variable, file or tool, a crash, or a figure that is missing or does not parse). A failed case is not such an error, because it is counted in `failures`.

While you work on the logic or the model, you can run the cases alone on any folder of tables, for example the synthetic ones that `make test` writes:

```
build/bin/rxmodel logic --char build/model/synthetic --out build/logic_synthetic
```

Each case prints `PASS case` or one `FAIL case: reason` line for every failed check on stderr as it goes. The figures follow on stdout. The command writes `logic_cases.csv` (case, ended, failed checks, CPU seconds) and `logic_codes.csv` (the slicers' unwrapped code for every tracked word) into the `--out` folder. It exits with 2 on a missing or garbled table or option, and with 1 when a case crashes.

## Common rules

Every case starts from 4 words of reset with the clocks running. Every training run is bounded by the longest training that the registers allow, 32 (S + L + 277) + S + C + 264 words with S, L and C read back from SETTLE_WORDS, LOCK_TIMEOUT and CHECK_TIMEOUT (54,440 words at their reset values), which includes the 262 words of the offset calibration. A training that reaches this bound with neither flag fails, and so does one that raises both.

Zero checker errors after training means three things over the words that follow the rise of `trained`:

- The recovered words pass the bench's own PRBS7 check (each bit against b[n−7] xor b[n−6], bit 0 of a word earliest), which also counts a zero after seven zeros, so a lane stuck at zero fails.
- ERROR_COUNT, cleared by a write as the words start, still reads 0 at the end.
- `prbs_lock` and `trained` stay high and `timeout` stays low in every word.

## Cases

| Case | Channel and stimulus | Pass criteria |
|---|---|---|
| short_from_reset | Short channel | Trained, boost 0 to 15, zero checker errors over 8,192 words |
| long_from_reset | Long channel | Trained, boost 16 or more, zero checker errors over 8,192 words |
| ppm_plus_200, ppm_minus_200 | Long channel, ±200 ppm | Trained under the offset with boost 16 or more, zero checker errors over 6,250 words, the code moves at least 192 codes, and its slope is within 5% of −ppm × 512 × 10⁻⁶ codes a word (−0.1024 at +200 ppm, where a faster transmitter lowers the code) |
| sj_ppm_plus_200, sj_ppm_minus_200 | Long channel, ±200 ppm and 0.2 UIpp at 2 MHz | As above, and the code's amplitude at 2 MHz is within 25% of 3.2 codes |
| manual_mode | Long channel | See below |
| reset_mid_training | Long channel | See below |
| clock_skew | Short channel, every divider power-up state | See below |
| beyond_reach | The model's channel beyond the CTLE's reach | The time-out flag within the bound. Trained, or the bound without a flag, fails. |
| manual_code_step | Short channel | See below |
| calibration | Short channel, 20 mV added to every slicer | See below |
| cal_range | Short channel, 60 mV added to every slicer, then −60 mV | See below |

The 6,250 tracked words are 100 cycles of the 2 MHz jitter and 640 codes (ten turns of the PI) at 200 ppm.

In `manual_mode` the lane is put in manual mode 20 words after its first boost step, while the sequencer is settling. MANUAL_BOOST is written with 27, MANUAL_CODE with the loop's code plus 32 (modulo 64), and CONTROL with 0x7. The code must arrive within 36 words, moving by at most one code a word both in the logic and at the slicers. From the fourth word after its arrival and for 2,000 words, the boost and PI code outputs, the settings at the CTLE and slicers, and STATUS bits 8:4 and 14:9 must equal the written values, `ctle_long` must be high, and neither flag may rise. The QUALIFIED registers must not change. When CONTROL is written with 0x5, the boost must return to the setting at which the sequencer stopped within 2 words, and training must then complete in long mode. A restart (CONTROL 0xD) must clear `trained`, the boost and the QUALIFIED registers within 4 words, and the lane must train again in long mode with zero checker errors.

In `reset_mid_training` the reset is asserted when the boost reaches 4, after CHECK_TIMEOUT is written with 5000 and MANUAL_CODE with 17. During 4 words of reset the word, PI code, boost, locks and flags must read 0, the CTLE bank bits must be those of setting 0, and every register must read its reset value ("Lane logic registers"). Training must then complete in long mode with zero checker errors.

In `manual_code_step` MANUAL_CODE is written with 40 and CONTROL with 0x7 right after reset. Once the calibration has ended, the code must reach 40, then MANUAL_CODE is written with 8. In every word the PI code of the logic and the code at the slicers may move by one code at most, the code must reach 8 within 36 words, and it must then stay there for 36 words.

In `calibration` every slicer carries its own offset from the tables plus 20 mV. `cal` must fall within 262 words of the reset's release, and no code may change more than six times. Each slicer's offset plus the threshold shift of its code must then lie within 2.25 mV (one and a half steps) of zero, STATUS must not flag cal_range, and TRIM_DATA and TRIM_EDGE must read the codes at the trim outputs. With the manual-trim bit set (CONTROL 0x15), the outputs must take the codes written to TRIM_DATA and TRIM_EDGE, and with it cleared the searched codes again. The lane must then train with zero checker errors, with the slicers at their untrimmed offsets.

In `cal_range` every slicer carries 60 mV more, then 60 mV less, which lies beyond the 31 codes of the trim. Every code must end at full scale (−31, then +31), and STATUS bit 15 must be set. The training after +60 mV must still end, with either flag.

In `cal_wide_draw` every slicer carries its own offset plus a seeded draw with three times the σ of the link model (17.3 mV). `cal` must fall within 262 words, each slicer's offset plus the shift of its code must lie within the 5 mV of the trimmed offset row, and STATUS must not flag cal_range.

In `cal_one_beyond` sd1 alone carries 60 mV more, and the slicers keep their codes after the calibration. sd1 must end at −31 with STATUS bit 15 set, the lane must still train, and the 8,192 words after training must pass the checks of `short_from_reset`.

While `cal` is high the model gives every slicer zero input, its own offset and 2 mV rms of noise from a stream of its own, and shifts its threshold by the trim code's shift from the characterisation's sweep ("Link model", section Offsets and trim). Outside the calibration the trim codes are left out, except in `cal_one_beyond`, so training and tracking run at the untrimmed offsets.

In `clock_skew` each of the eight divider power-up states is run with coincident ck4 and ck8 edges until 256 words after `trained`. The state modulo 4 sets the phase of ck4 against the data clock, and states 4 to 7 start with ck8 high. The same state is then run with ck8 a little early and with ck8 a little late, with the same noise seed and for the same number of words. Every word must equal the word with coincident edges, and the lane must be trained at the end.

## Figures

| Figure | Meaning |
|---|---|
| `failures` | Failed checks over every case, including a crash |
| `cases` | Cases that ran to their last check. A case that stops at a failed training does not count. |
| `timeout_flagged` | 1 when the beyond-reach case ended in the time-out flag |
| `train_words_CASE`, `trained_boost_CASE`, `trained_code_CASE` | Words from the release of reset (or of manual mode, or of the restart) to `trained`, and the boost and code at that word |
| `drift_codes_per_word_CASE`, `code_turns_CASE` | Fitted slope of the code, and its movement in turns of 64 codes |
| `sj_code_amplitude_CASE` | Peak amplitude of the code at 2 MHz |
| `train_words_skew_longest` | Longest training of the clock-skew reference runs |
| `beyond_end_words`, `training_bound_words` | Words to the end of training on the beyond-reach channel, and the bound |
| `manual_walk_words`, `pi_step_largest_codes` | Words from the write of MANUAL_CODE 8 to its arrival, and the largest step of the code in `manual_code_step` |
| `calibration_words` | Words from the reset's release to the fall of `cal` in `calibration` |
| `cal_code_sd0`, `cal_code_sd1`, `cal_code_se0`, `cal_code_se1`, `cal_residual_mv` | The signed codes that `calibration` found, and the largest offset that they leave |
| `wide_draw_residual_mv` | The largest offset that `cal_wide_draw` leaves |
| `train_words_one_beyond`, `trained_boost_one_beyond`, `trained_code_one_beyond` | Training of `cal_one_beyond` |
| `cal_range_flagged` | 1 when `cal_range` found cal_range set |
| `reset_unknown_outputs`, `reset_outputs_checked` | Output bits of `rx_logic` left unknown after reset in Icarus, and the bits checked |
| `logic_cpu_s`, `reset_test_cpu_s`, `characterise_cpu_s` | CPU seconds of each step |

## What the bench catches

Three altered copies of the logic were built outside the project and run through the cases on the synthetic tables. A gearbox that loads its pair at every falling edge of ck4 failed `clock_skew` in every divider state with ck8 late, and passed every other case, because its words were the right stream shifted by 8 bits. A sequencer that never raises the time-out flag failed `beyond_reach` at the bound of 53,632 words. A CDR with its votes swapped failed every case that trains.

## Results at the typical corner

The run `taskset -c 6,7 signoff sim signoff/rx.toml logic --corner tt_027C_1v80` on commit cff5643 (model, with block tables from the schematic and the extracted CTLE stage), with the pair votes, the manual walk's parallel decode, the training's byte compare and cal_range flagged by the calibration, passed all 15 cases with 0 failures and met every row of the bench: tracking_typical at 549.3 decades, calibration_words at 262 and cal_range_flagged at 1. Every training took the same words to the same boost as in the run of d1b38dc (4,731 words on the short channel, 12,078 on the long one and in the four tracking cases, 41,350 words to the time-out flag beyond reach). The tracking cases moved the code by ten turns at 0.1024 codes a word and followed the jitter with 3.34 and 3.38 codes. MANUAL_CODE 8 arrived 34 words after its write, with no step larger than one code. The calibration found −12 for every slicer and left 1.20 mV, `cal_wide_draw` left 1.29 mV, and `cal_one_beyond` set cal_range and trained in 4,469 words at boost 5 and code 8. The model's own tracking in the same run gave a bathtub of 0.548 UI, 0.6046 UI with the trimmed offsets, and a deviation of 0.1388 UI, at tt alone. The cases took 5.0 CPU seconds, the characterisation 355.4 and the model's tracking 28.3.

The run `signoff sim signoff/rx.toml logic --corner tt_027C_1v80` on commit d1b38dc (model, with block tables from the schematic and the extracted CTLE stage, and the trim shifts of the characterisation's own sweep) passed all 15 cases with 0 failures. The calibration found −12 for every slicer against 20.2 mV of offset, which leaves 1.20 mV. In `cal_wide_draw` the offsets of +14.06, +24.90, −4.51 and +25.54 mV got codes −8, −15, +2 and −16 and were left within 1.29 mV. In `cal_one_beyond` sd1 ended at −31 with STATUS 0x8008 (cal_range set), and the lane trained in 4,469 words at boost 5 and code 8. The cases took 4.9 CPU seconds, the characterisation 466.9 and the model's tracking 34.9. The run below is the one before the trim sweep.

The run `signoff sim signoff/rx.toml logic --corner tt_027C_1v80` on commit d40cbe1 (model, with block tables from the schematic) passed every case, with 0 failures, 13 cases, the time-out flag on the beyond-reach channel and cal_range set beyond the trim's range. The cases took 4.7 CPU seconds, the characterisation 141.1 and the reset test 0.3. The reset test left 0 of 102 output bits unknown.

| Case | Words to train | Boost | Code |
|---|---|---|---|
| short_from_reset | 4,731 | 5 | 5 |
| long_from_reset | 12,078 | 16 | 53 |
| ppm_plus_200 | 12,078 | 16 | 0 |
| ppm_minus_200 | 12,078 | 16 | 40 |
| sj_ppm_plus_200 | 12,078 | 16 | 2 |
| sj_ppm_minus_200 | 12,078 | 16 | 47 |
| manual_mode, after leaving manual mode | 10,507 | 16 | 22 |
| manual_mode, after the restart | 12,074 | 16 | 19 |
| reset_mid_training, after the reset | 12,078 | 16 | 52 |
| calibration | 4,461 after the calibration | 5 | 5 |
| clock_skew, every divider state | 4,731 | | |
| beyond_reach | time-out flag after 41,350 of 54,440 | | |

The four tracking cases moved the code by ten turns at 0.1024 codes a word within 0.02%, and followed the jitter with 3.37 and 3.36 codes against 3.2. The calibration found −13 for every slicer against 20.2 mV of offset, which leaves 0.705 mV, in 262 words. MANUAL_CODE 8 arrived 34 words after its write, in steps of one code.

Against the same bench on commit 9dd3fd4, before the calibration, every training took 260 words longer, the length of the search. The trained boosts, and the boosts and codes of the model's own training, are unchanged. The tracking figures moved a little although the slicers keep their untrimmed offsets, because training now starts 260 words later in the transmitter's pattern and jitter: tracking_typical (`model_ber_decades`) went from 547 to 545.8 decades, the bathtub from 0.5382 to 0.5442 UI and the vertical margin from 223.1 to 219.2 mV.

# rxmeasure

rxmeasure makes the transmitter's stimulus for the transistor benches and turns what those benches write back into figures. It is a single C++ program with one subcommand per job. The lane bench uses `pwl`, `eye`, `bits` and `energy`, and the pi bench uses `pi`. You build it with `make build/bin/rxmeasure` and its tests with `make build/bin/test_rxmeasure`.

Every subcommand prints its figures on standard output as lines of the form `name = number`, and its progress on standard error. Any input that it cannot use ends the run with exit code 2 and a one-line message, and no figure is printed. This covers a missing file or column, a line that does not parse, a window outside the file or without data, and a measurement that has nothing to measure.

## PRBS7

The pattern is PRBS7 (x^7 + x^6 + 1). A 7-bit register holds the last seven bits with the newest in bit 0. Each step emits b[n] = b[n-7] xor b[n-6], which is state bit 6 xor state bit 5, and shifts it in at bit 0. The seed is the register before b[0] and must be 1 to 127. The default seed 127 gives `0 0 0 0 0 0 1 0 0 0 0 0 1 1 ...`. The logic's generator and checker must produce the same sequence for the same seed.

`rxmeasure prbs --bits N [--seed S]` prints N bits, one a line.

## Transmitter stimulus

`rxmeasure pwl` prints a point list `t v`, one point a line, for the transmitter's PWL sources.

| Option | Meaning |
|---|---|
| `--bits N` | Number of bits sent |
| `--ui T` | Bit period in seconds (500e-12) |
| `--edge T` | 0 to 100% edge time, centred on each bit boundary (20e-12) |
| `--one V`, `--zero V` | Levels of a one and a zero |
| `--idle V` | Level before the first bit |
| `--start T` | Start of bit 0 (T0) |
| `--seed S` | PRBS7 seed, 127 by default |
| `--invert` | Swaps the one and zero levels, for the n side |

Bit k occupies [T0 + k·UI, T0 + (k+1)·UI). The first edge runs from the idle level to bit 0, and the last bit is held after the end. `--start` must be at least half an edge.

Note that an ngspice PWL voltage source does not read its points from a file. You must put the points inline, for example as continuation lines (`sed 's/^/+ /'`) between `pwl(` and `)`.

## Waveform files

`eye`, `bits` and `energy` read a file that ngspice writes with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. The first line holds the vector names, with the time scale first, and every further line holds one number for each name. Write plain names made with `let` (`slp`, `dck`, `ivdd`). A header of numbers (no `wr_vecnames`) or a repeated `time` column (no `wr_singlescale`) is rejected. The time step need not be uniform, but time must never go back. Values between rows are interpolated linearly.

## Eye

```
rxmeasure eye --wave F --pos slp --neg sln --ui 500e-12 --start T0 --from T1 --to T2 \
              [--seed S] [--clock NAME ...] [--threshold VT]
```

The eye is v(pos) − v(neg), or v(pos) alone without `--neg`. Only samples in [T1, T2] are used, and the window must lie inside the file. The waveform is resampled at 200 points a UI on a grid that starts at T0. For every latency of 0 to 126 UI and every grid phase, sample k of that phase is labelled with sent bit k. The latency and phase whose signs best agree with the labels are kept. Only positive polarity is scored, so an inverted eye reads as closed. The eye is then found at the phase within half a UI of that point where min(ones) − max(zeros) is largest (the middle of a flat top), and the centre is the middle of its opening at zero around that phase. The tallest phase alone is no centre, because an open eye that is still settling is tallest near the end of its bit.

| Figure | Meaning |
|---|---|
| `eye_height_mv` | min(ones) − max(zeros) at the centre, negative for a closed eye |
| `eye_width_ui` | Span where min(ones) > 0 > max(zeros), interpolated between grid points; the centre is its middle |
| `eye_centre_ui` | Phase of the centre, 0 to 1, from T0 + `delay_ui`·UI |
| `delay_ui` | Whole UIs from T0 to the UI that holds the centre, modulo 127 |
| `eye_ones`, `eye_zeros` | Labelled UIs at the centre |
| `sample_offset_ui_NAME` | Circular mean phase of the clock's rising edges minus the centre, in [−0.5, 0.5) |

Give `--clock` once for each CMOS clock column (`dck`, `dckb`). The threshold is `--threshold`, or half of the column's largest value in the window. A half-rate clock rises at the same phase of every second UI, so its offset is that of the data it samples.

## Bits

```
rxmeasure bits --wave F --clock ck4 --delay 2e-9 --threshold VT --data d0,...,d7 --edge e0,...,e7 \
               --from T1 [--to T2] [--seed S] [--words FILE]
```

At every rising crossing of the clock after T1 (and before T2), as long as the crossing plus the delay lies in the file, the data and edge columns are read at the crossing plus the delay. A value above VT is a one. The data columns must be listed in serial time order, so the words join into one stream s[n], and the edge columns give t[n], the edge sample between s[n] and s[n+1]. The stream is aligned to the sent PRBS7 by latency alone, never by a permutation or an inversion. With `--words`, every sampled word is also written to FILE, one line a clock edge: the sampling time, then the data and the edge samples as 0 and 1 characters in the order of the columns. `rxmodel words` reads that file.

| Figure | Meaning |
|---|---|
| `bit_errors` | `data_errors` + `edge_errors` |
| `bits_checked` | Data bits compared |
| `data_errors` | Data bits that differ from the sent bits at the best latency |
| `edge_errors` | Edge samples t[n] that differ from s[n] where s[n] = s[n+1] and both are correct |
| `edge_checked` | Edge samples scored |
| `words` | Clock edges used |
| `latency_bits` | Index of the sent bit (modulo 127) that matches s[0] |
| `aligned` | 1, or 0 when there are fewer than 2 words or no latency leaves fewer than a quarter of the data bits in error |

## Energy

`rxmeasure energy --wave F --current ivdd --vdd V --from T1 --to T2 [--bitrate 2e9]` integrates the current column by the trapezoidal rule over [T1, T2] and prints `current_ma`, `power_mw` (mean current times V) and `energy_pj_per_bit` (power over the bit rate). The column must be the current drawn from the supply, which is positive. A negative mean is rejected, because `i(vdd)` of an ngspice source has the opposite sign.

## Phase interpolator

`rxmeasure pi --phases F [--period-ps 1000]` reads one line a code, `code data_ps edge_ps`, for every code from 0 to 63 in any order. Text after `#` is ignored. Each PI's phase is unwrapped over the codes and compared with an ideal step of a 64th of the period (5.625 degrees at 1 GHz) after the mean deviation is removed.

| Figure | Meaning |
|---|---|
| `inl_deg` | Worse of `inl_data_deg` and `inl_edge_deg`, the largest deviation from the fitted line |
| `dnl_deg` | Largest error of any step of either PI, the step from 63 to 0 included |
| `rising_steps` | Fewer of `rising_steps_data` and `rising_steps_edge`, the steps that advance the phase by 0 to 180 degrees, out of 64 |
| `spacing_error_deg` | Largest difference from 90 degrees of (edge − data) modulo the period |
| `spacing_min_deg`, `spacing_max_deg` | Range of (edge − data) modulo the period |

## Tests

`build/bin/test_rxmeasure` writes its synthetic waveforms and tables to a temporary folder and prints `PASS name` or `FAIL name: detail` for each case. Each measurement has a case with a hand-computed answer. The eye case uses trapezoid bits of +0.3 V and −0.1 V with 200 ps edges, which gives a 400 mV, 0.8 UI eye, placed 3.3 and 3.7 UI after T0 so that the centre falls on both sides of a UI boundary. A first-order (RC) eye with an offset checks that the centre is the middle of the opening and not the tallest phase. Other cases cover a falling clock edge, an inverted eye, one flipped data bit, an edge stream one bit late, two swapped data columns, a square-wave current sampled at an uneven step, and PI tables whose worse INL or falling step is placed in each PI in turn. Missing files, missing columns and garbled lines must each exit with code 2.

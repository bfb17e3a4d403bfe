# Lane and model benches

The transistor lane runs the codes that the logic finds on the model. Two benches characterise the blocks at the corner that signoff gives them and then use the model. The `lane` bench (`benches/link.py`) runs at every corner: it trains and tracks the lane on the link model, prints the model's figures and the interpolator rows, and runs the whole transistor lane in both modes at the codes found. The `logic` bench (`benches/logic.sh`) runs at the typical corner alone. It runs the logic's cases around the model, then trains and tracks on the model and prints those figures under `model_` names, for the tracking_typical row and the planted slicer fault that aims at it.

## Characterisation

`benches/characterise.py` measures, at the bench's corner:

- the response of the pads, termination and CTLE from the pads to the slicer inputs at all 32 boost settings
- the termination's input impedance
- the CTLE's large-signal transfer
- each slicer's offset and aperture
- the threshold shift of nine trim codes of sd0 and se0
- the instant at which each slicer samples for every PI code

The clock path is swept with 32 fF loads on the clock buffer outputs, which the pi bench measured within 2 ps of the real slicer and divider loads. The same sweep gives the interpolator and clock-buffer figures that the lane bench prints for signoff: INL, rising steps and data-to-edge spacing at both outputs, and the interpolators' swing at half steering, output common mode and supply current. The lane bench also runs the interpolators' code-memory deck beside its characterisation and prints its `pi_memory_ps`. `make pi` still runs the pi bench's own sweep at `CORNER` outside sign-off, for design work. It has no mismatch option yet, so the mismatch samples of the PI spacing stay pending (`pi_mismatch_spacing`).

## Model

The model superposes, bit by bit, the pulse response of the transmitter, the channel, the pads and termination and the CTLE at the current boost setting. It samples that waveform at the instants that the characterisation measured for each slicer and PI code, plus jitter, and cuts the decisions into words on the recovered clock with the PI phase unwrapped. Each slicer carries its measured offset plus the specification's untrimmed 3σ bound of 36 mV in the worse direction.

The error rate is estimated for each data decision as Q(margin/σ), with σ from 2 mV rms of input noise and 5 ps rms of random jitter times the local slope, and averaged in the log domain. A rate from the model is an estimate with those assumptions, never a measured one. The lane bench runs the model at every corner and prints its figures (`ber_decades` for the tracking row, `eye_snr_long` for the eye SNR stretch row, `bathtub_ui` for the bathtub row, the vertical margin and the rest) beside its own, none under a name that a lane figure uses. The tracking_typical row reads the logic bench's `model_ber_decades` at the typical corner alone, so that the planted slicer fault reruns only the short logic bench, once.

## Lane bench

The lane bench characterises the blocks once at its corner, in its own run folder, and trains the logic once on the model from reset, for both channels. For each mode it takes the boost setting that training kept and the PI code at which the loop settles. The loop dithers about its lock point, so the settled code is the median of the unwrapped code over the 512 words after training ends.

It then runs the long-mode and short-mode transistor lanes side by side, each in its own run folder (`long` and `short` under the bench's folder) with one ngspice thread, and with the codes held. The long-mode figures are printed under their own names and the short-mode figures under `short_` names (`short_bit_errors`, `short_bits_checked`, `short_model_height_error_pct`, `short_model_width_error_pct`, `short_energy_pj_per_bit`, `short_sample_offset_ui`, `short_checker_errors` and `short_checker_bits`). Run outside signoff by `make lane`, the bench ends non-zero unless the logic's checker passed the words of both modes.

## Slicer trim

Each slicer has a 6-bit sign-magnitude offset trim (note "Slicer trim DAC"), and the lane gives every slicer its own trim ports. The lane bench drives them at the codes of a calibration on the model with the systematic offsets alone, which the model prints as `trim_code_sd0` to `trim_code_se1`. The model also calibrates with a seeded draw added to each offset and prints those codes as `trim_code_drawn_sd0` to `trim_code_drawn_se1`. These codes carry no row. The transistor lane has no mismatch, so it is never run at the drawn codes, which would give it offsets that it does not have ("Link model", section Offsets and trim).

| Slicer | Ports of rx_lane | Code from |
|---|---|---|
| sd0 | `trd0_0` to `trd0_5` | `trim_code_sd0` |
| sd1 | `trd1_0` to `trd1_5` | `trim_code_sd1` |
| se0 | `tre0_0` to `tre0_5` | `trim_code_se0` |
| se1 | `tre1_0` to `tre1_5` | `trim_code_se1` |

Port 5 is the sign (high for a negative code) and ports 4 to 0 the magnitude. Outside the lane bench, `benches/lane.py --trim SD0 SD1 SE0 SE1` sets the four codes, which are 0 by default, and the deck's title line names them.

The characterisation sweeps the trim of sd0 and se0 at nine codes with the stage input searched in 10 halvings of ±64 mV, on the slicer alone with the clock of its own buffer. The three idle slicers of the offset decks are left out, because they took most of the sweep's CPU time.

In `signoff sim signoff/rx.toml lane --corner tt_027C_1v80` on commit d1b38dc (schematic with the extracted CTLE stage), the systematic calibration gave code 0 for all four slicers and the drawn one gave 0, +1, −3 and −4. Both transistor lanes therefore ran at code 0, with no bit error and every lane row of the bench met. The long lane gave an eye of 580.6 mV and 0.919 UI and the short lane 658.7 mV and 0.976 UI. The bench took 2,166.5 CPU s, of which 622.7 and 814.9 s were the two transients and 385.8 s the characterisation. Two block benches cover the trim. The `slicer_trim` bench finds the threshold at every code from −31 to +31 at each corner and prints the range, the largest step, the rising steps and the resolve time at the largest codes. The `slicer_offset` bench, after its untrimmed search, searches the code as the calibration does over its 40 mismatch samples and prints the code and the offset left at it.

## Calibration residual

The `cal` bench (`benches/cal.py`) holds the lane's `cal` input high and checks that the slicer inputs see zero differential whatever the pads carry. It runs the pads, termination, bias and CTLE with four slicers clocked at 1 GHz as their load, once on the long line at boost 16 and once on the short line at boost 5, both side by side. Each run starts from the operating point with the line idle and sends PRBS7 from the bench transmitter. `benches/cal_residual.py` then reads both waveforms from 10 ns after the data reaches the pads, over two PRBS7 periods, and prints the largest absolute mean differential of four instants 0.25 UI apart (`cal_residual_mean_mv`), the largest rms differential (`cal_residual_rms_mv`) and the lower and higher common mode of the two lines (`cal_cm_low_v`, `cal_cm_high_v`). The bench takes about 70 CPU s a corner. The note "Lane calibration input" gives the design and its figures.

## What the lane checks

The bench compares the demultiplexed bits with the PRBS7 that was sent. It also requires every edge bit between two equal data bits to match them, so a slipped or dead edge path counts as bit errors. A run is 304 UI in long mode and 288 UI in short mode, whose channel is 17 UI shorter in flight, so that each compares at least 256 bits after the channel flight and settling.

The same demultiplexed words also go through the Verilated gearbox and PRBS7 checker of `rx_logic`, which is the only place where the logic meets words that the transistors made. The bench measures the model's noiseless eye on the same bits and window, and the slicers' sampling instant (the data clock's edge plus the slicer's characterised aperture) against the centre of the transistor eye.

ngspice's devices are silent in transient, so a run with no errors proves no low error rate.

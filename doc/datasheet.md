# amity-rx datasheet

amity-rx receives 2 Gb/s NRZ on a 100 Ω differential pair and delivers 16-bit words at 125 MHz. It is built in SKY130 for 1.8 V ±5 % and a junction temperature of −40 to 100 °C. You choose the channel class by the boost setting. Settings 0 to 15 are the short mode, in which the second CTLE stage is bypassed, for a short trace to a nearby host. Settings 16 to 31 are the long mode, with both stages, for a long board route (14 dB of loss at 1 GHz). After reset the lane trains itself, so you need no register write to receive data.

Unless a row names another run, every figure below comes from the sign-off run inside the clean-clone `.ci/run` of commit 0843df9 (two cores, empty HOME). The CTLE stage is drawn and every bench simulates its extraction (capacitance only). The other blocks are schematics with estimated wire loads. "Model" figures come from the link model on block tables characterised at the same corner from those netlists. The corners are tt_027C_1v80, ss_100C_1v71 (slow, hot, low supply, high passives) and ff_n40C_1v89 (fast, cold, high supply, low passives).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Junction temperature | −40 to 100 °C |
| Data rate | 2 Gb/s NRZ, PRBS7 for training |
| Input | AC-coupled on chip, 100 Ω differential termination to an internal common mode |
| Input swing | 800 mVppd at the pads (±0.4 V a side behind 50 Ω, 20 ps edges) |
| Channel loss at 1 GHz | 4 dB (short trace) or 14 dB (long route), stripline with skin and dielectric loss |
| Reference current | 50 µA into `iref` |
| Clock | Four 1 GHz phases (I, Q and their complements) from the host's PLL, each 0 V to vdd through 50 Ω with 20 ps edges |
| Quadrature error of the clock phases | Not characterised, because every bench drives exact quadrature. An I-to-Q error of ε moves the data-to-edge spacing by up to ±ε, against the 9° that the spacing rows allow |
| Frequency offset tracked | ±200 ppm with 0.2 UIpp of sinusoidal jitter at 2 MHz (model) |

## Performance

| Figure | Long mode | Short mode | Source |
|---|---|---|---|
| Bit errors through pads, channel and lane | 0 of 256 to 264 at every corner | 0 of 256 to 264 at every corner | schematic with the extracted CTLE stage |
| Eye at the slicer inputs, height and width, locked corners | 568 to 772 mV, 0.90 to 0.92 UI | 644 to 659 mV, 0.96 to 0.97 UI | schematic with the extracted CTLE stage |
| Eye at the slicer inputs, crossings ss −40 °C and ff 100 °C at 1.71 V | 755 and 438 mV, 0.90 and 0.92 UI | 684 and 552 mV, 0.97 and 0.97 UI | schematic with the extracted CTLE stage (`make crossed`, tree of c8d375a) |
| Energy per bit, tt / ss / ff | 11.53 / 9.11 / 14.76 pJ | 9.75 / 7.75 / 12.42 pJ | schematic with the extracted CTLE stage |
| Supply current, tt / ss / ff | 12.81 / 10.66 / 15.62 mA | 10.83 / 9.07 / 13.15 mA | schematic with the extracted CTLE stage |
| Error rate while tracking | below 10⁻¹² at every corner | below 10⁻¹² at every corner | model |
| Bathtub opening at 10⁻¹², worst corner | 0.526 UI (ss), both modes together, 0.510 UI at ff 100 °C 1.71 V | | model |
| Vertical margin beyond the 36 mV of offset | 210 mV (ff), both modes together | | model |
| Words to train from reset, tt / ss / ff | 11,818 / 11,818 / 12,880 | 4,471 / 3,940 / 5,002 | model |
| Trained boost and PI code, tt / ss / ff | 16, 53 / 16, 43 / 18, 59 | 5, 7 / 4, 62 / 6, 46 | model |

The energy is the lane's whole supply current from the pads to the demultiplexer outputs, at the trained settings, divided by the bit rate. The logic's power is not in it. The flow reports 20.9 mW for the logic at its slow library and 31.0 mW at its fast one, with the flow's default switching activity rather than the lane's, so take these as a bound rather than a measurement. The model's error rates assume 2 mV rms of input noise, 5 ps rms of random jitter and 36 mV of slicer offset added in the worse direction, and ngspice's devices are silent in transient, so the transistor runs prove no low error rate on their own.

| Block figure | Value | Corner | Source |
|---|---|---|---|
| Return loss, 1 MHz to 1 GHz | 17.0 dB or more | ss | schematic with the extracted CTLE stage |
| CTLE boost at 1 GHz, lowest and highest setting | −3.44 to 19.31 dB | ss | schematic with the extracted CTLE stage |
| Slicer resolution, 20 mV input | 267.4 ps | ss | schematic with the extracted CTLE stage |
| PI INL, worse interpolator | 4.99° | ff | schematic (characterisation sweep) |
| PI steps | 64 rising steps of 64 | every corner | schematic (characterisation sweep) |
| PI code memory | 1.44 ps at ss, 2.21 ps at ss −40 °C 1.71 V (3 ps allowed) | ss, and the crossing from `make crossed` (tree of c8d375a) | schematic (lane bench's memory decks) |

## Offsets before and after trim

Each slicer has a 6-bit sign-magnitude offset trim (pins `trd0_*` to `tre1_*`), but the logic does not drive it yet, so the lane ships at code 0 and the figures of the release hold. Over 40 mismatch samples (seeds 1 to 40, `slicer_offset` bench) the untrimmed offset lies from −15.2 to +19.4 mV as mean ± 3σ at tt in this run. `make crossed` drew the same samples at the five crossings (tree of c8d375a), and the widest was −15.4 to +20.2 mV at ff −40 °C 1.89 V with high-resistance passives. Without mismatch the four slicers sit within 0.22 mV of zero at every corner (characterisation tables of this run). The link model carries 36 mV in the worse direction at every corner and still stays below 10⁻¹², with the vertical margin above to spare.

The trim figures below come from the slicer with its DAC, which changed the kit's draws, so its untrimmed figure differs slightly from the one above. Each comes from the sign-off run inside the clean-clone `.ci/run` of commit 6fd92c1 (schematic slicer, extracted CTLE stage).

| Figure | Value | Corner | Bench |
|---|---|---|---|
| Offset, untrimmed, mean ± 3σ of 40 samples | −14.97 to +18.72 mV | tt | slicer_offset |
| Offset after the calibration's search, same samples | −2.95 to +3.53 mV | tt | slicer_offset |
| Trim range, the smaller of code +31 and −31 | 46.71 mV (53.25 at ff) | ss | slicer_trim |
| Largest step between adjacent codes | 2.18 mV, 62 rising steps of 62 | ff | slicer_trim |
| Resolve time at 20 mV beyond the threshold of code ±31 | 292.6 ps | ss | slicer_trim |

While `cal` is high the CTLE's tails are off and the slicer inputs sit at zero differential at their working common mode. The residual averaged over whole PRBS7 periods is up to 3.92 mV at ff (1.33 mV at tt, 0.15 mV at ss) against the aim of 0.5 mV, and its rms is up to 2.78 mV (cal bench of the same run). Most of it is the slicers' own kickback at zero input ("Lane calibration input").

## Interpolator spacing

The data and edge interpolators are meant to sit 90° apart at every code, and the slicers are clocked from the clock buffers that follow them. Without mismatch the spacing error at the clock buffer outputs is 0.46° at worst (ss, characterisation sweep of this run) and 1.75° at the crossings (ss −40 °C 1.71 V, `make crossed` of c8d375a). Mismatch moves it more, and `make pi-mismatch` ran the same sweep at tt with the kit's mismatch on, once for each of the seeds 1 to 10 (record "Interpolator spacing over mismatch samples", tree of commit bacc8a4, whose interpolator, clock input and clock buffers are those of 0843df9, schematic).

| Figure over 10 samples at tt | Mean | σ | Largest |
|---|---|---|---|
| Spacing error at the clock buffer outputs | 3.87° | 1.22° | 5.73° |
| Spacing error at the interpolator outputs | 3.48° | 0.66° | 4.80° |
| PI INL, worse interpolator | 5.33° | 0.52° | 6.19° |

The CDR locks the edge samples to the data crossings, so a spacing error of 5.73° at the clock buffers (15.9 ps, 0.032 UI) moves the data samples that far from the eye centre. The model's tables carry no mismatch, and its bathtub of 0.526 UI at 10⁻¹² leaves about 0.25 UI on either side of the tracking point.

## Crossed corners

`make crossed` ran every block bench at five crossings that the locked corners leave out (ss at −40 °C, ff at 100 °C and 1.71 V, each process with its passives at the other extreme, and ss at −40 °C with low passives), and the whole trained lane at ss −40 °C 1.71 V and ff 100 °C 1.71 V. Every check was met (record "Block benches and the trained lane at crossed corners", tree of commit c8d375a, whose circuits and benches are those of 0843df9, schematic with the extracted CTLE stage). The lane carried the PRBS7 with no error in both modes at both crossings. The thinnest margins there are the bathtub's 0.510 UI against 0.5 UI at ff 100 °C 1.71 V and the code memory's 2.21 ps against 3 ps at ss −40 °C 1.71 V.

## Area

| Block | Area | Source |
|---|---|---|
| CTLE stage (two per lane) | 70.3 µm × 127.9 µm, 8996 µm² | drawn layout (`signoff run signoff/ctle.toml`) |
| Lane logic | 61,788 µm² of design area, 8,301 cells with taps | OpenROAD flow on sky130hd (`flow` bench of this run) |

The other analog blocks are not drawn.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| `padp`, `padn` | in | Differential data from the channel |
| `i0`, `i90`, `i180`, `i270` | in | 1 GHz clock phases |
| `iref` | in | 50 µA reference current |
| `d0` to `d7`, `e0` to `e7` | out | Data and edge half-words at 250 MHz, d0 the earliest bit |
| `ck4`, `ck8` | out | 250 MHz and 125 MHz clocks from the data divider, ck8 changing on falling edges of ck4 |
| `long` | in | Long mode, from the logic's `ctle_long` |
| `cal` | in | Calibration. While it is high, the slicer inputs see zero differential at their working common mode in either mode. The logic has no output for it yet, and the benches tie it low |
| `trd0_0` to `trd0_5`, `trd1_*`, `tre0_*`, `tre1_*` | in | Offset trim of slicers sd0, sd1, se0 and se1. Bit 5 is the sign and bits 4 to 0 the magnitude, and a positive code raises the threshold. The logic has no output for them yet, and the lane bench holds every slicer at code 0 |
| `rs1_*`, `cs1_*`, `rs2_*`, `cs2_*` | in | CTLE resistor and capacitor banks, from the logic's `rs1`, `cs1`, `rs2`, `cs2` |
| `t_0` to `t_15`, `si`, `sq` | in | PI thermometer and sign selects, from the logic's `pi_therm`, `pi_si`, `pi_sq` |
| `vdd`, `vss` | supply | 1.8 V and ground |

| Logic port | Direction | Meaning |
|---|---|---|
| `ck4`, `ck8`, `rst_n` | in | Clocks from the lane, asynchronous active-low reset |
| `din[7:0]`, `ein[7:0]` | in | Half-words from the demultiplexers |
| `word[15:0]` | out | Received word at 125 MHz, bit 0 the earliest |
| `reg_write`, `reg_addr[3:0]`, `reg_wdata[15:0]`, `reg_rdata[15:0]` | in, out | Register bus on ck8 |
| `trained`, `timeout`, `prbs_lock` | out | Training and checker status |
| `boost[4:0]`, `pi_code[5:0]` | out | Settings in force |
| `pi_therm[15:0]`, `pi_si`, `pi_sq` | out | Interpolator thermometer and sign selects, to the lane's `t_0` to `t_15`, `si` and `sq` |
| `ctle_long` | out | Long mode, to the lane's `long` |
| `rs1[1:0]`, `cs1[3:0]`, `rs2[1:0]`, `cs2[3:0]` | out | CTLE resistor and capacitor bank codes, to the lane's `rs1_*`, `cs1_*`, `rs2_*` and `cs2_*` |

Every output that reaches the lane is driven by a flip-flop, so a code step changes each line once. The interpolator lines load on the falling edge of ck8 with the phase, and the CTLE codes on the rising edge with the boost.

## Registers

The registers sit on a synchronous bus clocked by ck8, with 4-bit addresses. A write takes effect at the rising edge of ck8 at which `reg_write` is high, and `reg_rdata` shows the register at `reg_addr` without a clock. Unused addresses and unused bits read as 0. The bus takes writes from the second rising edge of ck8 after `rst_n` rises.

| Address | Name | Bits | Reset value | Meaning |
|---|---|---|---|---|
| 0x0 | CONTROL | 0 | 1 | Training enable. While it is 0 the training sequencer stops where it is and keeps its boost and flags. |
| | | 1 | 0 | Manual mode. The lane applies MANUAL_BOOST and MANUAL_CODE, and the sequencer stops as above. |
| | | 2 | 1 | CDR enable. While it is 0 (and manual mode is off) the PI code holds. |
| | | 3 | 0 | Restart. Writing 1 restarts training from boost setting 0 and clears the flags and the qualified settings. Reads 0. |
| 0x1 | MANUAL_BOOST | 4:0 | 0 | Boost setting applied in manual mode |
| 0x2 | MANUAL_CODE | 5:0 | 0 | PI code applied in manual mode |
| 0x3 | STATUS | 0 | 0 | Trained (read only) |
| | | 1 | 0 | Time-out (read only) |
| | | 2 | 0 | PRBS7 checker locked (read only) |
| | | 3 | 0 | CDR locked (read only) |
| | | 8:4 | 0 | Boost setting applied to the CTLE (read only) |
| | | 14:9 | 0 | PI code applied to the interpolators, as it stood at the last rising edge of ck8 (read only) |
| 0x4 | ERROR_COUNT | 15:0 | 0 | Bit errors counted by the PRBS7 checker, saturating at 65535. Any write clears it. |
| 0x5 | PROP_GAIN | 15:0 | 2048 | CDR proportional step in 1/4096 code (2048 is half a code) |
| 0x6 | INT_GAIN | 15:0 | 128 | CDR integral step in 2^-20 code a word |
| 0x7 | LOCK_TIMEOUT | 15:0 | 1024 | Words that the sequencer waits for both locks at one setting |
| 0x8 | CHECK_TIMEOUT | 15:0 | 4096 | Words allowed for the final error-free run |
| 0x9 | SETTLE_WORDS | 15:0 | 256 | Words that the CDR is given to settle after each boost change |
| 0xA | QUALIFIED_SHORT | 15:0 | 0 | Bit b is set when setting b (0 to 15) qualified (read only) |
| 0xB | QUALIFIED_LONG | 15:0 | 0 | Bit b − 16 is set when setting b (16 to 31) qualified (read only) |

"Lane logic registers" describes the training, the CDR loop and the checker that these registers control.

## Training

After reset the sequencer steps the boost setting up from 0, waits for the CDR and the PRBS7 checker to lock at each setting, and keeps the first qualified setting whose late crossings after a run of equal bits are fewer than after a single bit. It then needs 1,024 error-free words in a row before it raises `trained`. With the reset values training ends within 54,180 words (0.43 ms), with `trained` or with `timeout`. A channel beyond the CTLE's reach (the stripline cut to 50 dB at 1 GHz) ended in `timeout` after 41,090 words in the logic bench of this run (model). Writing 1 to CONTROL bit 3 trains again from setting 0.

## What the model assumes

The link model superposes the pulse response of the transmitter, channel, pads and CTLE at the boost in force, limits it by the CTLE's DC transfer, and samples it at the instants that the characterised clock path gives for each PI code. It assumes a transmitter of ±0.8 V behind 2 × 50 Ω with 20 ps edges, 2 mV rms of input noise, 5 ps rms of random jitter and 36 mV of extra slicer offset. It has no supply noise, no crosstalk and no duty-cycle error beyond the characterised clock path. Its eye was 5.6 to 17.8 % taller than the transistor eye and within 1.22 % as wide in every lane run, and it samples 0.0180 to 0.0495 UI earlier than the transistor eye centre ("Sign-off results", section Transistor lane).

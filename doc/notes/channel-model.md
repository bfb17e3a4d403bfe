# Channel model

The lane is tested through two stripline channels that the project models itself. Each channel is a pair of uncoupled 50 Ω striplines, so its differential insertion loss (Sdd21) equals S21 of one line between 50 Ω ports. The short channel loses 4 dB at 1 GHz and the long one 14 dB. The channel tool (`build/bin/channel`) computes the line from its cross-section, finds the two lengths, and writes an ngspice subcircuit and the reference responses for each.

## Line

| Property | Value |
|---|---|
| Strip width | 115 µm |
| Plane spacing | 360 µm |
| Copper thickness | 17 µm, σ = 5.8·10⁷ S/m |
| Dielectric | εr 4.8, tan δ 0.02, both at 1 GHz |

The per-metre constants come from these formulas:

- Z0 from Wheeler's closed form for a finite-thickness strip between planes (H. A. Wheeler, "Transmission-line properties of a strip line between parallel planes", IEEE Trans. MTT, 1978). With the strip made very thin it agrees with Cohn's exact elliptic-integral result to 0.1 %.
- Conductor resistance from the incremental inductance rule, as given in D. M. Pozar, "Microwave Engineering", section 3.7 (Stripline). It counts the strip and both planes.
- The internal impedance is Rdc·√(1 + j f/f_skin). It has the DC floor of the copper cross-section, turns smoothly into the (1 + j)√f skin law, and is causal.
- The dielectric is a wideband Debye (Djordjevic–Sarkar) model from 10 kHz to 1 THz, pinned to εr and tan δ at 1 GHz, so G = ωC·tan δ there. A constant εr with a constant tan δ is not causal, so no ladder could match its pulse in time.

| Figure | Value |
|---|---|
| Z0 (lossless, εr 4.8) | 51.0 Ω |
| Rdc | 8.82 Ω/m |
| R at 1 GHz | 51.1 Ω/m (4.4 dB/m) |
| Dielectric loss at 1 GHz | 4.0 dB/m |

## Channels

| Channel | Length | Group delay at 1 GHz | Sdd21 at 1 GHz | T line delay | Ladder error to 3 GHz |
|---|---|---|---|---|---|
| short | 0.478 m | 3.49 ns | −4.00 dB | 3.37 ns | 0.04 dB |
| long | 1.672 m | 12.21 ns | −14.00 dB | 11.94 ns | 0.13 dB |

Note that the long channel's flight time is about 24 UI at 2 Gb/s. A lane run must let the first bit arrive before it starts comparing.

## Subcircuits

`build/channel/chan_short.sp` and `chan_long.sp` each hold one subcircuit, `chan_short` or `chan_long`, with two identical lines referred to `gnd`.

| Port | Meaning |
|---|---|
| inp, inn | Transmitter end of the positive and negative lines |
| outp, outn | Receiver end of the positive and negative lines |
| gnd | Reference plane of both lines |

Each line is a lossless 50 Ω T line (`rel=10`) that carries most of the flight time, followed by a three-section RLGC ladder. A section has a series inductor, the DC resistance and up to three parallel R–L skin branches, and a shunt capacitor with series R–C dielectric branches. The ladder carries the loss of the whole length in a small part of its delay. Its element values are first taken from a rational fit of the per-metre constants and then refined against the analytic S21 in magnitude and phase, from 1 MHz to 3 GHz and, weighted by what the bit still carries, up to 12 GHz. The subcircuits need no PDK models. LTRA, TXL and CPL are not used.

Include the file from your deck and tie `gnd` to the bench ground:

```
.include ../build/channel/chan_long.sp
Xchan txp txn padp padn 0 chan_long
```

## Limits of the ladder

The ladder matches S21 between 50 Ω ports. Its own reflection is larger than the line's (|S22| up to 0.16 on the short ladder and 0.48 on the long one, against 0.05 and 0.12 for the line), because the loss is packed into a short ladder. Into a receiver that is not 50 Ω the voltage therefore differs a little from the analytic line's. With 40 Ω or 60 Ω in parallel with 200 fF, the difference stays within 0.16 dB on the short channel and 0.5 dB on the long one from 10 MHz to 3 GHz. Keep this in mind when you compare the transistor lane with a model that uses `s21_NAME.txt`.

## Reference files

| File | Contents |
|---|---|
| `channels.txt` | name, length_m, delay_ns (group delay at 1 GHz), loss_1ghz_db, z0_ohm |
| `s21_NAME.txt` | freq_hz, mag_db, phase_deg (unwrapped), re, im of the analytic line, 0 to 20 GHz in 10 MHz steps |
| `pulse_NAME.txt` | time_s, volt at the 50 Ω load for one bit |

The bit in `pulse_NAME.txt` is 1 V EMF behind 50 Ω, 500 ps between its 50 % points, with 20 ps edges and its rise starting at 100 ps. It is computed by an inverse FFT of S21 with the absolute delay kept, so the time axis is the same as that of a transient run that starts the bit at 100 ps. Scale it linearly for another swing.

## Building and checking

Run `make channels` to write `build/channel/`. The tool exits non-zero if either ladder misses the analytic |S21| by more than 0.3 dB up to 3 GHz.

`build/bin/test_channel` checks the formulas, lengths, FFT, pulse, ladder and command line against known answers. `tests/test_channel_spice.sh` runs each subcircuit in ngspice and checks the following:

| Check | Limit | short | long |
|---|---|---|---|
| Sdd21 at 1 GHz (AC) | target ± 0.3 dB | 4.00 dB | 14.03 dB |
| Pulse peak against the FFT | ± 3 % | −0.05 % | +0.16 % |
| Peak time against the FFT | ± 5 ps | −1.0 ps | −0.2 ps |
| Half-peak rising edge against the FFT | ± 5 ps | −0.2 ps | +0.1 ps |

The pulses are compared without aligning them in time, so the checks also hold the absolute delay. The short channel's pulse has a flat top, where small shape errors move the peak time, so the edge crossing is the steadier delay figure.

To redraw `doc/plots/channel_loss.png`, run `python3 tools/plot_channel.py` after `make channels`. It needs matplotlib and ngspice, and CI does not run it.

# Model eye SNR at ss

The specification's stretch row asks for an eye SNR of 17 on the long channel from the model. The clean-clone sign-off run of commit 0843df9 met it at tt (22.96) and ff (20.56) and missed it at ss_100C_1v71 with 14.18 (lane bench, model on tables from the schematic with the extracted CTLE stage). The eye SNR is (μ1 − μ0)/(σ1 + σ0) of the noiseless data samples while the loop tracks, so σ holds the residual ISI and the spread of the sampling instant, and neither noise nor jitter.

Every figure below comes from the model on one set of tables, characterised at ss_100C_1v71 on the tree of commit 9dd3fd4 (schematic with the extracted CTLE stage, 173.6 CPU seconds with two ngspice runs at once):

```
python3 benches/characterise.py --corner ss_100C_1v71 --out build/snr/char_ss --jobs 2
build/bin/rxmodel model --char build/snr/char_ss --out build/snr/runs/base
```

On these tables the model trained the long channel to boost 16 and code 43 and gave 14.18 again (17 CPU seconds a command). The figures marked tt come from tables characterised the same way at tt_027C_1v80, on which the model gave 22.96 at boost 16 and code 53. No bench, table or circuit of the project was changed for these runs, so no other row moved.

Two kinds of figure are given. A tracked figure is `eye_snr_long` of a whole `rxmodel model` command (the worst of the four long-channel runs, 1,048,576 bits each). A static figure comes from `rxmodel wave`, which writes the noiseless slicer input with no jitter and no loop:

```
build/bin/rxmodel wave --char build/snr/char_ss --channel long --boost 16 --bits 1270 --out wave16.txt
```

Its values at one phase of every bit from 254 to 1269 (eight PRBS7 periods), split by the sent bit, give the static SNR at that phase. A least-squares fit of the same samples to the sent bits gives the pulse response and its cursors.

## Cause

The static SNR at boost 16 peaks at 15.27, 17 ps after the phase of the tallest opening, so the tracking costs only about 1 and the limit is residual ISI. The pulse response at ss peaks at 477 mV and undershoots to −48 mV 1.4 UI after its peak, in a lobe about 1 ns wide. At the tallest opening the cursors are h0 = 463.6 mV, h1 = 2.5 mV, h2 = −30.2 mV, h3 = −3.8 mV and less than 4.2 mV beyond, and their rms of 31.4 mV sets the SNR near 14.7 there. At tt the same setting undershoots only to −14 mV of a 355 mV peak, and its static SNR is 24.5.

The undershoot is too much CTLE gain in the middle band for the long channel. The table gives the pads-to-slicer gain of setting 16 against its gain at 31.25 MHz (`ctle_ac.txt` of each corner).

| Corner | 250 MHz | 500 MHz | 1 GHz |
|---|---|---|---|
| tt_027C_1v80 | +2.47 dB | +5.84 dB | +9.53 dB |
| ss_100C_1v71 | +3.65 dB | +7.53 dB | +10.84 dB |

Setting 16 is the first long-mode setting. The setting below it is the top of short mode, whose gain at 1 GHz lies only 3.5 dB over that at 31.25 MHz at ss, and which leaves h1 near 110 mV on the long channel, so the table has nothing between the two (note "Rs banks of the CTLE stages").

## Attempt 1: every boost setting

A copy of the tables was made for each setting B in which every row of `ctle_ac.txt` holds the response of setting B and both modes of `ctle_dc.txt` hold the transfer of B's mode. Whatever setting the logic then trains to, the model tracks on B, and each setting has its own copy. With B = 16 the copy gave 14.18, the same as the tables themselves.

```
build/bin/rxmodel model --char build/snr/edit_bB --out build/snr/runs/bB
```

| Setting | Tracked | Static, best phase | | Setting | Tracked | Static, best phase |
|---|---|---|---|---|---|---|
| 0 | not trained | 1.44 | | 16 | 14.18 | 15.27 |
| 1 | not trained | 1.75 | | 17 | 12.08 | 12.84 |
| 2 | not trained | 1.96 | | 18 | 8.77 | 8.90 |
| 3 | not trained | 2.23 | | 19 | 6.90 | 7.38 |
| 4 | 2.43 | 2.46 | | 20 | 6.67 | 6.88 |
| 5 | 2.65 | 2.68 | | 21 | 6.80 | 7.26 |
| 6 | 2.81 | 2.86 | | 22 | 5.65 | 6.09 |
| 7 | 2.93 | 2.99 | | 23 | 4.93 | 5.56 |
| 8 | 3.01 | 3.07 | | 24 | 4.27 | 5.04 |
| 9 | 3.05 | 3.11 | | 25 | 4.35 | 4.81 |
| 10 | 3.05 | 3.12 | | 26 | 4.40 | 4.72 |
| 11 | 3.03 | 3.10 | | 27 | 4.44 | 4.75 |
| 12 | 3.00 | 3.06 | | 28 | 4.51 | 4.76 |
| 13 | 2.95 | 3.01 | | 29 | 4.54 | 4.80 |
| 14 | 2.91 | 2.96 | | 30 | 4.68 | 5.08 |
| 15 | 2.85 | 2.90 | | 31 | 5.06 | 5.55 |

At settings 0 to 3 the tracking runs, which add the 36 mV offset, did not train. Setting 16 is the best one, and the training rule already keeps it, so no change of the rule can raise the figure. Every setting above 16 deepens the undershoot (h2 is −36 mV at 17 and −57 mV at 18).

## Attempt 2: the sampling point

A copy of the tables was made with t_sd0 and t_sd1 of every code moved by a fixed shift S and the edge instants left as they were. The loop then locks as before, and every data sample is taken that much later (or earlier, for a negative shift) than the loop puts it.

```
build/bin/rxmodel model --char build/snr/edit_sS --out build/snr/runs/sS
```

| Shift of the data samples (ps) | −50 | −35 | −25 | −20 | −15 | −10 | 0 | +10 | +20 | +30 | +40 | +50 | +75 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Tracked eye SNR | 12.12 | 13.65 | 14.28 | 14.43 | 14.49 | 14.46 | 14.18 | 13.66 | 12.99 | 12.22 | 11.41 | 10.56 | 8.38 |

The loop's lock point costs 0.31 against the best shift, 15 ps (0.03 UI) early. The static curve at boost 16, which has no loop and no jitter at all, stays at or below 15.27 at every phase. No sampling point reaches 17.

## Attempt 3: the CTLE's shape and a DFE tap

The long-mode rows (settings 16 to 31) of `ctle_ac.txt` were multiplied in a copy by a first-order shelf, H' = H · A (1 + jf/(A·fc)) / (1 + jf/fc), which raises the gain by the ratio A below fc and leaves it unchanged well above A·fc. Each shelf has its own copy. This takes out part of the middle-band boost that sets the undershoot, as a long-mode setting with less peaking would.

```
build/bin/rxmodel model --char build/snr/edit_shNAME --out build/snr/runs/shNAME
```

| Shelf | 0.5 dB, 200 MHz | 1 dB, 200 MHz | 1.5 dB, 200 MHz | 2 dB, 200 MHz | 1.5 dB, 300 MHz | 1 dB, 500 MHz |
|---|---|---|---|---|---|---|
| Static, best phase | 18.63 | 22.61 | 25.20 | 23.32 | 23.35 | 18.57 |
| Tracked at ss | 17.49 | 20.64 | 21.11 | 18.42 | 19.41 | 17.26 |
| Tracked at tt | 18.79 | 14.53 | | | | |

Every ss run trained to boost 16. The static figures of the 25 shelves of 0.5, 1, 1.5, 2 and 3 dB at 100, 200, 300, 500 and 800 MHz peaked at 1.5 dB and 200 MHz. They fell below 17 at 800 MHz for depths up to 1 dB and to 14.2 to 16.6 at 3 dB. A shelf of 1 dB at 200 MHz brings the gain at 1 GHz over that at 31.25 MHz from 10.84 dB to about 9.9 dB, close to the tt figure of 9.53 dB.

The circuit has no such setting. The same shelf applied at tt shows that a fixed change fits only a narrow band, because the tt CTLE already peaks less. At 0.5 dB both corners pass (17.49 and 18.79), while at 1 dB the lane at tt trains to 17 and drops to 14.53. A setting of that kind must lie between 15 and 16 and be left to the training, or the degeneration must follow the passives' corner. The Rs bank cannot give it, because each of its codes raises the DC gain by at least 2.3 dB a stage.

A decision-feedback tap was bounded on the static samples. An ideal tap subtracts the fitted h1 times the previous sent bit, which is what the planned DFE would do with no decision error.

| Setting | Static, no tap | One tap, at the tallest opening | One tap, best phase | Two taps, best phase |
|---|---|---|---|---|
| 16 (trained) | 15.27 | 14.71 | 17.04, 60 ps late | 46.57 |
| 9 (short mode) | 3.11 | | 20.22, 88 ps early | 24.41 |

At the tallest opening of setting 16, h1 is nearly 0, so one tap adds nothing there, and it reaches 17.04 only with the samples moved 60 ps late, before any loss to tracking (about 1 at this setting). A tap after a short-mode setting would need the training to keep a setting with a large h1 and the samples placed 88 ps early, neither of which the present logic does. Two taps would take out the undershoot.

## Conclusion

An eye SNR of 17 at ss is out of reach of the CTLE as it is built. The best tracked figure on the circuit's own tables is 14.49, with the data samples forced 15 ps early, against 14.18 at the loop's own lock point, and no boost setting exceeds 14.18. The limit is the undershoot that the first long-mode setting leaves at ss, because that setting peaks about 1.3 dB more at 1 GHz than at tt and the table has no setting below it in long mode. The model reaches 17.26 to 21.11 only with 0.5 to 2 dB less middle-band peaking, which no setting of the circuit gives, and a single DFE tap at the trained setting gives at most 17.04 before tracking.

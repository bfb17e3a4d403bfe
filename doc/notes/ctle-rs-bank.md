# Rs banks of the CTLE stages

## Symptom

The boost table leaves both Rs banks open at all 32 settings, so their switches and poly only load the source nodes.

## Cause

Each stage's fixed 600 Ω degeneration (XRS) is the largest Rs that the stage can have. Bit 0 of the bank adds a 1200 Ω branch in parallel and bit 1 a 600 Ω branch, so codes 1 to 3 give about 400, 300 and 240 Ω. Closing any bit lowers the peaking (1 + gm·Rs/2) and raises the DC gain. The table was chosen from the Cs bank alone, and the Rs bank was never tried.

## What the bank would give

Every Rs and Cs code was swept at the three corners on the ctle bench's netlist (schematic with estimated wire loads, run `build/rsbank/sweep`). The short-mode rows below are at ss_100C_1v71. Compression is the loss of DC gain at 0.4 V differential input, which is the peak of the specification's 800 mVppd, against the gain at 10 mV.

| Rs code | DC gain (dB) | Boost at Cs 0 (dB) | Boost at Cs 15 (dB) | Compression, short mode (dB) | Compression, long mode, both stages (dB) |
|---|---|---|---|---|---|
| 0 | 0.95 | −3.75 | 5.06 | 0.09 | 0.24 |
| 1 | 3.25 | −4.67 | 2.67 | 0.29 | 0.97 |
| 2 | 4.74 | −5.01 | 1.09 | 0.52 | 2.35 |
| 3 | 5.79 | −5.16 | −0.02 | 0.76 | 4.04 |

At tt and ff the pattern is the same. Each closed code costs 2.3 to 5.1 dB more DC gain per stage, and in long mode the compression with Rs code 3 in both stages reaches 3.5 dB at tt and 4.2 dB at ff.

The three uses that the bank could have were checked against these figures.

- Range. The top of each mode needs the bank open. The lowest setting already gives −3.75 dB at ss with the bank open, well under the 3 dB ceiling, so a closed bank adds no range that is needed.
- DC loss at the low settings. There is none to recover, because the short-mode DC gain is +0.95 dB at ss and tt and +1.45 dB at ff.
- Finer steps. The Rs codes do fall between Cs codes, but every one of them raises the DC gain by at least 2.3 dB and moves the CTLE towards compression on the short channel, whose input is the largest. The link model takes the CTLE from its small-signal AC response, so it would stop matching the transistor lane at exactly those settings. The settings of the typical-corner lane sweep (8 in short mode and 20 in long mode) lie where the Cs steps are 0.2 to 0.6 dB at every corner, and that sweep shows the short-channel eye changing by 1.3 % in height between settings 8 and 12. The logic now trains to settings 4 to 7 in short mode and 16 to 18 in long mode over the three corners (clean-clone sign-off run of commit 55c6189), and every lane run there counted no error.

The largest gap in the table is 4.5 dB at ss between the top short-mode setting (5.06 dB) and the first long-mode one (9.57 dB). The specification's channels lose 4 dB and 14 dB, and neither falls in that gap. Closing it with the Rs bank would cost the DC gain given above.

## Fix

The table is unchanged, and every Rs bit stays open. The bank stays in the stage because the specification calls for switched Rs and Cs banks, and because it is the only control that trades peaking for DC gain. If you meet an input well below 800 mVppd, a new table can close Rs bits at the low settings of either mode without a change to the stage. The bank's switches and poly load the source nodes at every setting, so every boost figure in the table already includes that load.

The ctle bench no longer holds its own copy of the table. It includes `build/gen/ctle_map.inc`, which `make gen` writes from `spice/ctle_map.csv`, and `tests/test_ctle_boost.sh` fails if that file differs from the map or if the bench defines the table itself.

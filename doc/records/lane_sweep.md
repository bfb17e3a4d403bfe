# Lane sweep at the typical corner

Written by `make lane-sweep` (benches/lane_sweep.sh) on the schematic lane at tt_027C_1v80. Each run is one
transistor lane of 320 UI through the mode's channel. The boost with the largest height-width product is
kept, and the PI code is then moved by the data clock's offset from the eye centre (32 codes a UI).

| Mode | Boost | Code | Bit errors | Bits checked | Eye height (mV) | Eye width (UI) | dck offset (UI) | pJ/bit |
|---|---|---|---|---|---|---|---|---|
| long | 20 | 0 | 0 | 272 | 720.201 | 0.897498 | 0.236188 | 11.6841 |
| long | 20 | 56 | 0 | 272 | 718.921 | 0.896178 | 0.011246 | 11.6891 |
| long | 24 | 0 | 0 | 272 | 642.049 | 0.888397 | 0.311178 | 11.686 |
| long | 28 | 0 | 0 | 272 | 669.694 | 0.833718 | 0.306206 | 11.6901 |
| long | 31 | 0 | 0 | 272 | 695.93 | 0.708571 | 0.261179 | 11.698 |
| short | 0 | 0 | 0 | 288 | 334.773 | 0.77589 | -0.41388 | 9.92176 |
| short | 12 | 0 | 0 | 288 | 809.628 | 0.880524 | -0.323905 | 9.92401 |
| short | 4 | 0 | 0 | 288 | 616.375 | 0.96094 | -0.303886 | 9.91627 |
| short | 8 | 0 | 0 | 288 | 799.011 | 0.933884 | -0.303906 | 9.92011 |
| short | 8 | 10 | 0 | 288 | 806.654 | 0.937059 | 0.0363759 | 9.9241 |

Chosen: long mode boost 20 code 56, short mode boost 8 code 10.
A run whose figures are blank failed; its log is build/sweep/NAME.log.

# Interpolator rows from the characterisation

The interpolator rows were measured by a pi bench of their own, a 64-code sweep of clk_in, both interpolators and both clock buffers at every corner. The characterisation that the model and lane benches run sweeps the same clock path with the same 32 fF loads at every code, so the pi bench repeated about 8 CPU minutes of simulation at each corner. The model bench now prints the rows from the characterisation's sweep, and the pi bench has left sign-off. `make pi` still runs it at one corner.

## What the characterisation adds

The characterisation's sweep deck puts each interpolator on its own supply branch and measures the swing at half steering (code 8), the common mode at full steering (code 0) and the supply current over the sweep, as the pi bench does. It writes the phase of each interpolator's differential crossing (`pi_phases.txt`) and of each clock buffer's rising output (`clkbuf_phases.txt`) at every code, for the data (dck) and edge (eck) clocks. The link script runs `rxmeasure pi` on both tables and prints the results under `pi_` and `clkbuf_` names. `benches/pi_figures.py` takes the worse of the two interpolators for the swing (the smaller), the common mode (both ends) and the current (the larger), and `benches/pi.sh` prints the same figures through it.

The two extra supply sources change the order of the sweep's matrix, and with device bypass on, the characterised sampling instants moved by at most 0.46 ps (tt), 0.41 ps (ss) and 0.29 ps (ff) against the unchanged deck. The trained codes and every lane figure stayed the same, and the model's figures moved by 0.9 % or less (Run time, section Checks of the cut).

## The two sweeps side by side

The pi bench's figures come from the two-core run of the unchanged commit 2c7543c, and the characterisation's from the model bench of the sign-off run of commit 31021fd on a clean clone. Both are schematic (neither sweep has a CTLE). The rows are met in both at every corner.

| Figure | tt pi bench | tt model | ss pi bench | ss model | ff pi bench | ff model |
|---|---|---|---|---|---|---|
| PI INL, worse of the two (°) | 4.77 | 4.63 | 3.26 | 3.25 | 6.42 | 6.56 |
| PI rising steps | 64 | 64 | 64 | 64 | 64 | 64 |
| PI spacing error (°) | 0.18 | 0.19 | 1.01 | 0.95 | 0.11 | 0.31 |
| Clock buffer INL (°) | 4.04 | 4.68 | 3.04 | 4.00 | 5.67 | 6.01 |
| Clock buffer rising steps | 64 | 64 | 64 | 64 | 64 | 64 |
| Clock buffer spacing error (°) | 0.66 | 0.33 | 0.96 | 0.80 | 0.36 | 0.49 |
| Data PI swing at half steering (mV) | 264.5 | 261.4 | 172.3 | 172.2 | 403.4 | 399.6 |
| Data PI common mode (V) | 1.440 | 1.434 | 1.371 | 1.365 | 1.507 | 1.502 |
| Data PI supply (mA) | 2.014 | 2.024 | 1.625 | 1.632 | 2.534 | 2.545 |

The interpolator INL agrees within 0.15° and the steps are the same at every corner. The clock buffer's INL agrees within 1° but is larger in the characterisation by up to 0.96° (ss), and its spacing error differs by up to 0.33°. The characterisation's sweep steps 20 ps with device bypass, which moves single crossings by up to 1.6 ps (0.6°), and it holds code 0 for 20 ns where the pi bench holds it for 5 ns, so the two sweeps carry a different history into the first codes. The interpolator outputs, which cross with a slow edge, are less affected than the buffer outputs. The pi bench printed the swing, common mode and supply of the data interpolator alone, and the model bench prints the worse of both, which at these corners is within 0.5 mV, 0.3 mV and 0.01 mA of the data interpolator's.

## Bounds of the new rows

The swing, common-mode and supply rows are the project's own.

| Row | Bound | Reason |
|---|---|---|
| pi_swing | ≥ 150 mV | The clock buffer gives a full-swing clock from 120 mV per side at ss, and its delay moves 4.6 ps from 170 to 150 mV, so the buffer keeps limiting at every code |
| pi_cm_low, pi_cm_high | 1.25 to 1.6 V | The clock buffer was characterised with its input at 1.37 to 1.51 V, and the window allows about 0.1 V beyond that range |
| pi_supply | ≤ 2.7 mA | The budget gives each interpolator 2.0 mA at typical, and the V/R bias raises it by up to 1.35 times at the high supply and low resistor corner |

The swing at ss (172 mV) is a third below the typical figure (261 mV), although the V/R bias holds the current to vdd over the resistor. Its cause was not simulated on its own. The buffer's delay against swing at ss was taken from a deck of the clock buffer alone with sine inputs at 1.365 V, at 120, 150, 170 and 300 mV per side, outside the repository.

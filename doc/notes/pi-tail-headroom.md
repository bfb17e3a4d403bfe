# Interpolator tail headroom

## Symptom

When the clk_in load was raised to three resistor units to widen its swing, the interpolator supply fell from 1.96 mA to 1.49 mA at tt, and the tail node of each unit cell sat at 0.36 V.

## Cause

The input common mode dropped to 1.43 V. A 1 um lvt input device needs about 1 V of gate-source voltage at 62 uA with its source lifted, and the two series switches take another 60 mV, so the 2 um by 1 um tail devices (0.9 V gate) were pushed into triode.

## Fix

The input pairs were widened to 2 um, clk_in went back to two units ahead of its shaping resistor, so the input common mode is vdd - 0.25 V, and the tail devices were widened to 6 um by 1 um per unit (gate near 0.75 V). The series switches are 4 um wide. With a 50 uA bench bias at every corner, the tail node now sits at 0.55 V at tt, 0.41 V at ss and 0.71 V at ff, and the supply is 1.96 mA at tt.

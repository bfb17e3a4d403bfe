# Interpolator bench start-up

## Symptom

The first sweep with the real clock buffers found no rising crossing of dck in the window of code 0, and the run failed.

## Cause

The bench phases were started in a real phase state (i90 and i180 high), so the operating point put the full differential swing across each interpolator output. The clock buffer of that time coupled its input through 130 fF into an inverter self-biased through about 250 kohm, and that charge left its input far off threshold. dck did not toggle until 6.7 ns.

## Fix

All four phases now start low. The operating point then leaves clk_in's outputs at vdd and both interpolator outputs at their common mode, so the coupling capacitors start near balance. Even so, the crossing of dck moves by about 19 ps over the first few periods and settles with a time constant near 4.5 ns, to within 1 ps after 12 ns at tt. Any bench that starts the clock path from an operating point, including the lane, needs the same care.

# Return loss missed the 1 GHz point

The term testbench first took its worst return loss from 1 MHz to exactly 1 GHz. The last point of the logarithmic sweep lands a rounding error above 1 GHz, so the measure stopped at 944 MHz and reported 27.1 dB at tt instead of 26.6 dB (both with a 55 fF capacitor standing in for the CTLE input at the time). The window now runs from 0.999 MHz to 1.001 GHz, which holds both end points.

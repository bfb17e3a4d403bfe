# clk_in edge shaping

## Symptom

With clk_in as one CML stage and a single RC pole at its output, the data interpolator's phase followed an S-shaped curve across each quadrant at tt. The steps near the middle of quadrant 0 were 34 to 53 ps against an ideal 15.6 ps, and those near the ends were about 9 ps.

## Cause

A switched current into one RC pole gives an exponential edge that moves most of its way early and then flattens. When the I and Q inputs are mixed, the crossing hugs whichever input is already steep, so it jumps across the middle of the quadrant. Clipping in the input pairs steepens the edge further. A time constant of about 110 ps gave steps up to 53 ps, and 150 ps with 1 um input devices still left a 34 ps step.

## Fix

clk_in now shapes each output with two RC poles of about 150 ps (970 ohm with 144 fF at the drain, then 485 ohm into 40 fF of MIM and about 110 fF of interpolator gates). The result is close to a sinusoid of 0.23 V peak to peak per side, which the input pairs mix nearly linearly. With the real bias, clock buffers and their loads at tt, the steps now run from 12.7 to 19.3 ps and the INL over 64 codes is 4.8 degrees.

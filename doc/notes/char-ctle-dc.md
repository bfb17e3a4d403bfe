# CTLE DC transfer at the fast corner

## Symptom

At ff_n40C_1v89 the DC sweep of the CTLE's transfer took 435 s of CPU, against 14 s at tt. Every one of its 322 points failed plain Newton from the point before, failed dynamic and true gmin stepping, and was solved by source stepping.

## Cause

The same happened with the slicers removed, with `itl2=300`, with KLU and with `rshunt` down to 10 Gohm, so it lies in the CTLE stages at -40 C under the kit's models. A transient solves each time point from its neighbour with the capacitors in place and does not meet the problem.

## Fix

The input now steps through its 161 levels in one transient for each mode, holding each for 3 ns, and the output is read at the end of each level. That covers about seven time constants of the stage's zero-pole doublet. At ff the staircase took 17.5 s and agreed with the DC sweep within 0.7 mV at every level. At tt it took 14.3 s and agreed within 1.1 mV.

## Shorter levels

A staircase with 1.5 ns levels took 8.6 s at tt and moved the output by up to 1.83 mV against the 3 ns levels, too close to the 2 mV allowed. With 2 ns levels it moved by 0.68 mV but took 10.8 s against 11.3 s, within the noise of the loaded machine. The levels stay at 3 ns.

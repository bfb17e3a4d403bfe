# Operating point of the lane bench at the fast corner

## Symptom

At ff_n40C_1v89 in short mode (boost 7, PI code 44), the transistor lane counted 1 bit error in 280 and its slicer-input eye was closed over the compare window. The slicer inputs started at vdd and took about 20 ns to fall to their common mode of 1.40 V, so the first words of the window were taken while the CTLE was still starting (standalone run `python3 benches/link.py short --corner ff_n40C_1v89`, schematic). In long mode at the same corner gmin stepping failed as well, and source stepping reached the right state in about 20 CPU s.

## Cause

Newton's method from zero failed at this corner, and ngspice fell back to gmin stepping. In short mode that ended on a state with the bias replica at 33 mV and the CTLE tails off, which the transient then left over 20 ns. The bias alone at the same corner converges directly, to a replica at 1.385 V and 1.16 V on the PMOS mirror gate. The supply-ramp check of the bias (`doc/notes/bias-amplifier-headroom.md`) reaches its final current at every corner, so the off state is the simulator's and not a start-up fault of the block.

## Fix

The lane bench now gives `.nodeset` values for the bias loop's nodes near their design point (the replica at 11/15 of vdd, the mirror gates, the amplifier tail, the reference input and vcm). The operating point of the short-mode deck then converges by dynamic gmin stepping in 10 CPU s to the state of the bias alone, and the rerun counted no error. In long mode Newton's method still needs source stepping at this corner, which lands on the right state. The hint changes no converged result, since ngspice releases the node sets before the operating point's final iterations.

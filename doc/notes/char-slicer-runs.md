# Slicer offset and aperture runs

## Run time

The first aperture deck loaded each slicer with a whole demultiplexer and swept the data step from -100 to 150 ps in 5 ps steps. It took 302 s of CPU at tt for one pair of slicers. The slicer's q drives only the demultiplexer's sampling flop, so the deck now loads q with `demux_sample` and its 3 fF wire estimate, and sweeps 34 cycles in 2 ps steps. The window from -6 to 60 ps after the clock edge (at the source, about 13 ps earlier than at the slicer pins) holds the apertures of all three corners, from 23 ps at ff to 48 ps at ss. A pair then takes 80 to 93 s at tt. KLU stopped with "Timestep too small" at the first time point, and gear integration took 20% longer than trap, so the deck uses neither.

The clock of each slicer was then written as a PWL with a corner every 5 ps. Every PWL corner is a breakpoint, so the step could never exceed 5 ps and was restarted at first order 200 times a nanosecond. The deck now keeps only the corners needed to rebuild the measured wave within 0.5 mV (`CLOCK_TOLERANCE`), about 45 of 200 in a period, and covers each flat part with one segment. On the schematic with the machine loaded by other simulations, both pairs took 72.6 s at tt (189.0 s before), 89.4 s at ss (190.2 s) and 80.8 s at ff (180.1 s). The apertures moved by 0.05 ps at most. Device bypass (`bypass=1`), tried together with the shorter offset search below on the deck with 5 ps corners, saved only 7% on the first pair at tt (79.2 s against 85.4 s). On the deck with thinned clocks both pairs took 69.8 s against 72.6 s, and the offsets of se0 and se1 moved to ±0.21 mV, so bypass was not adopted. Raising the step cap of the aperture transient from 10 ps to 20 ps gave the same figures in 78.7 s against 75.5 s for the same deck run beside it. The clock edges and not the cap set the step there, so the cap stays at 10 ps.

## Offset search

The search loop first kept its bounds in the plot of the last transient. ngspice could not find them in the `while` condition, skipped the loop with only a warning and left no decision to read. The bounds now live in the `const` plot, and the script fails unless every slicer reports all of its search steps. While one slicer is searched, the clock of the other is held low, because its decision would otherwise kick the shared input by a different amount on each side of the flip.

The offsets lie within 0.14 mV of zero at every corner. Each search transient caps its step at 10 ps instead of 2 ps. At tt the decision at exactly zero input went the other way with the new cap, so the reported offset moved by one grid step from -0.070 mV to +0.070 mV. The flip therefore lies very close to zero there. At ss and ff the offsets did not change.

## A slicer with a real offset

A narrow search hides a sizing fault. With one device of the input pair drawn at half width, the search over ±4 mV never saw the decision flip and the characterisation stopped, so the model could not carry the fault into its error rate. The aperture sweep failed the same way, because its ±50 mV steps about zero never crossed a threshold near -170 mV. The search now spans ±500 mV in 13 halvings, which ends on a 0.12 mV grid, and the data steps of the aperture sweep are centred on the mean offset of the slicer pair. The aperture is measured where the step crosses that level at the pins. A pair whose two offsets lie more than 25 mV apart fails, because the steps cannot then reach both thresholds. With the fault (`tests/faults/slicer_pair_width.patch`) the characterisation at tt measured an offset of about -173 mV, and at the nominal design the tables did not change.

## Clocks

Each slicer is clocked by one period of its own clock buffer output at code 0, taken from the clock path sweep and repeated. The aperture is measured from that clock's 50% rising crossing to the zero crossing of the data step at the slicer pins, so the source timing and the CTLE stage's delay drop out.

# Slicer offset and aperture runs

## Run time

The first aperture deck loaded each slicer with a whole demultiplexer and swept the data step from -100 to 150 ps in 5 ps steps. It took 302 s of CPU at tt for one pair of slicers. The slicer's q drives only the demultiplexer's sampling flop, so the deck now loads q with `demux_sample` and its 3 fF wire estimate, and sweeps 34 cycles in 2 ps steps. The window from -6 to 60 ps after the clock edge (at the source, about 13 ps earlier than at the slicer pins) holds the apertures of all three corners, from 23 ps at ff to 48 ps at ss. A pair then takes 80 to 93 s at tt. KLU stopped with "Timestep too small" at the first time point, and gear integration took 20% longer than trap, so the deck uses neither.

## Offset search

The search loop first kept its bounds in the plot of the last transient. ngspice could not find them in the `while` condition, skipped the loop with only a warning and left no decision to read. The bounds now live in the `const` plot, and the script fails unless every slicer reports all of its search steps. While one slicer is searched, the clock of the other is held low, because its decision would otherwise kick the shared input by a different amount on each side of the flip.

## Clocks

Each slicer is clocked by one period of its own clock buffer output at code 0, taken from the clock path sweep and repeated. The aperture is measured from that clock's 50% rising crossing to the zero crossing of the data step at the slicer pins, so the source timing and the CTLE stage's delay drop out.

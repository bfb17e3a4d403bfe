# Boost table order

The first boost table was chosen at ss alone, with long mode starting at 5.6 dB just above the 5.1 dB top of short mode. At ff the zeros move up, so the same long-mode row gave only 2.7 dB, under the 6.4 dB of the top short-mode row, and the table no longer rose with b. The long-mode rows are now chosen so that each one rises by at least 0.2 dB over the row below it at ss, tt and ff, and the first one lies above the top short-mode row at every corner. This moves the start of long mode to 9.6 dB at ss. The ctle testbench prints boost_order_faults, the count of rows that do not rise by 0.1 dB over the row below, which is 0 at all three corners.

## Hand figures against AC

At the top setting the stage equation gives 11.9 dB of zero-pole peaking at ss, but the pole pair sits at 132 and 522 MHz, so the hand boost at 1 GHz with the output pole is 10.5 dB. AC simulation gives 9.4 dB for stage 1. The remaining 1 dB has not been broken down. The equation leaves out the body effect of the input pair, the Cs switch resistance and the junction capacitance at the source nodes.

# Residual current in the pd2nw diode model

In a DC operating point the pad draws 13 uA (tt), 24 uA (ss 100 °C) and 17 uA (ff −40 °C) from the transmitter that reaches neither vdd nor vss. The current sits in the kit's sky130_fd_pr__diode_pd2nw_05v5 alone. It comes in power-of-two steps (3.8, 7.6, 15.3 and 30.5 uA as the pad moves from 0.3 to 1.8 V) and does not change with abstol, reltol, gmin or rshunt, which points to rounding inside the model rather than a junction current. The diode's own reported current is below 1 pA.

The residual moves the pad by about 1 mV through the 50 ohm legs and does not enter the AC results, so the pad keeps the kit diode. If you see a few microamps missing from a supply balance at the pads, this is the cause.

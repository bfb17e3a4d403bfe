# Coupling corner of the CTLE table

The CTLE table starts at 15.625 MHz, far above the coupling corner (0.8 MHz at tt by the termination's design), so the model splits each setting's response into that first-order high-pass and a flat part with a finite DC gain. The first fit took the flat part as constant over the two lowest grid points and solved 1/H for the corner. On the synthetic tables it returned a corner of −0.13 MHz and the run stopped, because the flat part's own phase (the stages' delay, the 350 MHz zero and the output poles) changes between 15.6 and 31.3 MHz by about half as much as the coupling's phase does.

The fit now uses the phase of the three lowest points, written as atan(corner/f) for the coupling and an odd series −a1 f − a3 f³ for the rest, and the DC gain of the flat part comes from its magnitude extrapolated to 0 Hz as an even function. On the synthetic tables it returns 0.800 MHz and the DC gain within 0.01 % (`build/bin/test_model`, cases `coupling_corner` and `coupling_dc_gain`), and on the typical corner's tables (schematic) 0.76 MHz at every boost setting. A corner outside 0 to 7.8 MHz is refused as a garbled table.

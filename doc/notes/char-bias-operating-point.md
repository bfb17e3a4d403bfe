# Bias block in the characterisation decks

## Symptom

The CTLE's DC transfer (161 points in each of two modes) took 49 s of CPU at tt, and every point of the sweep started dynamic gmin stepping. Each of the 64 operating points of the AC deck did the same.

## Cause

Under ngspice's hsa compatibility, which the kit's models need, the bias block fails the plain Newton start at every operating point, even when nothing that it sees has changed. A sweep of an unconnected source across the bias block alone stepped gmin at every point, and the same deck without hsa did not.

## Fix

The equaliser and slicer decks hold the bias block's outputs with ideal sources at its own operating point, which `benches/characterise.py` takes first with the CTLE and the clock blocks' bias diodes as its load. The tail currents and vcm carry no differential signal, so the response does not move. On the schematic at tt, H and Zin of settings 0, 15, 16 and 31 agreed with the deck that kept the bias block to 1e-7 at every frequency. The DC transfer then took 15 s and the AC deck of all 32 settings 20 s instead of 25 s.

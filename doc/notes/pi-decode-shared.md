# One PI decode for every bench

The pi bench and the lane bench each decoded the PI code on their own. Both put 16 − k cells on Q in quadrants 1 and 3, but the pi bench took the low-numbered cells and the lane the high-numbered ones. With identical unit cells the nominal phase is the same, so no figure showed it, but the pi bench did not measure the mapping that the lane applies, and mismatch or layout would have told them apart. Both benches now take their levels from `benches/codes.py`, whose decode is tested for one cell a step and sign changes only where a pair is empty. The pi bench's INL moved by at most 0.04 degrees.

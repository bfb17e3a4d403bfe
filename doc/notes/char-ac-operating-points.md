# Operating points of the CTLE AC deck

## Symptom

At ff_n40C_1v89 the AC deck of all 32 boost settings took 74.8 s of CPU, against 16.1 s at tt. Its log showed 64 operating points, and at ff 40 of them failed dynamic and true gmin stepping and were solved by source stepping.

## Cause

Each setting ran `op` to check its control levels and then `ac`, which solves its own operating point again. Every setting was therefore solved twice, and at -40 C each solution is slow for the same reason as the DC sweep of the CTLE.

## Fix

The deck no longer runs `op`. It reads each control source back with `@vc_PORT[dc]` after the `alter` commands and echoes the values on its `op_check` line, which the script compares with the setting's levels as before. The operating point is solved once, inside `ac`. On the schematic with the machine loaded by other simulations, the deck took 11.7 s at tt, 13.6 s at ss and 41.8 s at ff. H agreed with the previous tables within 5e-6 dB and 3e-5 degrees at every setting and frequency up to 4 GHz at all three corners.

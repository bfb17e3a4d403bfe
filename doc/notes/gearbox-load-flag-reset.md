# Gearbox load flag after reset

## Failure

The gearbox's pair enable was moved into a flop on the falling edge of ck4 (`load_pair`, set from the ck8 sample of the rising edge before it), so that it reaches the 32 pair registers with a whole ck4 cycle instead of 2 ns. With the ck8 sample reset to 0, the first falling edge after the reset's release set the flag whatever the phase of ck8, and the pair loaded once on a falling edge at which ck8 rises. `gearbox_tb` then saw two pairs that overlap by a half-word with ck8 1 ps late (case gearbox_skew_plus_1ps).

Icarus 13 (vvp) crashed with a segmentation fault while the bench formatted that failure's message, so the test reported the run as `gearbox_tb_run` (exit 139) rather than the named case. The cause was found by printing the words that the bench took.

## Fix

The ck8 sample resets high, so the flag stays low until ck8 has been sampled once on a rising edge of ck4, and no pair loads on a wrong edge after reset. Every case of `gearbox_tb` passes.

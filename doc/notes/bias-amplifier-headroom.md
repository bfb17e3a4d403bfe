# Bias amplifier headroom

## Replica on the ground side

The first V/R reference held 3/11 of vdd across the replica string from vss, with a PMOS-input amplifier driving the gate of the PMOS mirrors. With the plain pfet_01v8 the mirrors needed about 1.3 V of source-gate voltage for 50 µA, so their gate sat near 0.3 V at ss −40 °C and pushed the amplifier output into its rail. With pfet_01v8_lvt mirrors the gate rose to about 1.15 V, above what the amplifier's PMOS pair could reach from a tail near 1.2 V, and the replica settled 45 mV away from its target. The replica string now hangs from vdd to an NMOS sink, as a stage load does, and an NMOS-input amplifier compares it with 11/15 of vdd near 1.3 V. A copy of the sink feeds the PMOS output mirrors, which are lvt at 1 µm. The replica now settles within 3 mV of its target at tt, ss, ff and ss −40 °C.

## Start-up and loop check

The amplifier runs from the bench reference current, so the loop has no stable zero-current state. You can repeat the check with a supply ramp from 0 V over 1, 10 and 100 µs at tt, ss (100 °C and −40 °C) and ff. Every output reached its final current within 10 µs of the end of the ramp. A 50 mV supply step moved the outputs to their new value with no ringing.

# Pad netlist stopped on inline comments

The first pad netlist gave the reason for each size after a `*` on the device line. ngspice reads `*` as a comment only at the start of a line, so the deck stopped with "incomplete or empty netlist". A reason beside a device now follows a `;`, as in the other blocks.

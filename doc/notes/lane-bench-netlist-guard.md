# Netlist guard and signoff's netlist

The lane bench refuses any element that is not a kit device, a subcircuit or a wire estimate. Its first version took a capacitor as a wire estimate when a comment beside or above it said so. That passed on the project's own files but failed on the netlist that signoff hands to command benches, because signoff strips comments. Wire estimates are now recognised by their names, which begin with CW, and the two pad-side estimates in rx_term were renamed from CB to CW to match. The guard's test includes a comment-free wire estimate.

# PWL points cannot be read from a file

A scratch deck that gave the transmitter as `pwl file="p.pwl"` was rejected by ngspice 45 with "parameter value out of range or the wrong type", because the built-in PWL source takes its points only inline. The points that `rxmeasure pwl` prints must therefore be placed in the deck itself, for example as continuation lines between `pwl(` and `)`. With the points inline, the same deck wrote a `wrdata` file that `rxmeasure eye` and `rxmeasure energy` read without change.

# Eye figures printed before a clock error

The first version of `rxmeasure eye` printed the eye figures and only then looked at the `--clock` columns. A clock without a rising edge in the window then exited with code 2 after the height and width were already on standard output, so a caller that reads figures could have taken them from a failed run. The test `eye_clock_without_edges` caught it. Every figure is now computed before any is printed, and the same order is kept in the other subcommands.

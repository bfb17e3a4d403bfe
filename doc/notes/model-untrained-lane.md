# Untrained lane stopped the model bench

The first `rxmodel model` exited with 1 when training timed out on either channel or a tracking run lost lock, and printed no `ber_decades`. A lane that cannot train is a design result, but signoff then saw a crashed bench and no figure. The planted slicer fault (`tests/faults/slicer_pair_width.patch`), which gives every slicer about 170 mV of offset, could therefore not fail the tracking row, and a real circuit fault of that kind would have read as a broken bench rather than as a missed row.

The command now reports `trained_long` and `trained_short`, and counts every tracking run that does not train or that loses the checker's lock as 0 decades, an error rate of 1. It exits non-zero only when a table is missing or garbled, an option is wrong, or it cannot write its results. With the fault, at tt the lane trained at boost 28 on the long channel, one run did not train, and `ber_decades` came out 0 (model, tables characterised from the faulty schematic). `tests/test_model_outcome.sh` checks both paths on synthetic tables.

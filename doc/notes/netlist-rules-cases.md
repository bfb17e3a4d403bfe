# Netlist rule cases

The first case without a synchroniser stopped the check with a Python `KeyError` on pin R. Its flops had no reset, and the check had taken the reset pins from the cell family (`$_DFF_`, `$_DFFE_`) instead of from the cell itself. It now looks only at the asynchronous pins that a cell has.

A case with a flop clocked by an inverted ck4 was meant to test that the check follows a clock through inverters. Yosys folds the inverter into the flop, which becomes a falling-edge flop on ck4, even when the inverted net is kept. That case is therefore the hand-written netlist `tests/cases/synth/inverted_clock.json`, with ck4 through an inverter and a buffer to a flop that takes the falling edge of that net. The check counts that flop as rising on ck4, so the rising-edge synchroniser is accepted. A check that did not follow the clock, or did not count the inversion, would refuse it.

In the first run on the logic, `rs1` and `rs2` came out tied to 0. Every row of the boost table sets both banks to 0, and Yosys removes a flop whose D equals its reset value, even when it is marked keep. Because registered logic would give the same ties, a tied bit is listed and accepted, since it cannot glitch.

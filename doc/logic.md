# Lane logic

The logic in `rtl/` takes the demultiplexer's 250 MHz half-words, gathers them into 125 MHz words, trains the CTLE's boost setting, checks PRBS7 and closes the bang-bang loop on the PI code. "Lane logic registers" gives the registers, the training sequence and the loop.

## Modules

| Module | File | Design |
|---|---|---|
| rx_gearbox | `rtl/rx_gearbox.sv` | Captures the demultiplexer outputs on the falling edge of ck4. It samples ck8 on the rising edge of ck4 and loads a pair of half-words only on the falling edge of ck4 at which ck8 falls, so ck8's rising edge takes a pair that has been stable for 4 ns. |
| prbs7_gen, prbs7_chk | `rtl/prbs7_gen.sv`, `rtl/prbs7_chk.sv` | x⁷ + x⁶ + 1, 16 bits a cycle in the bit order of `rxmeasure`. The checker predicts each bit from the seven before it, counts each flipped bit once and refuses seven zeros in a row. |
| rx_regs | `rtl/rx_regs.sv` | Twelve 16-bit registers on a bus clocked by ck8 |
| train_seq | `rtl/train_seq.sv` | Steps b up from 0. A setting whose lock times out is skipped, and the first qualified setting at which crossings after a run come earlier than those after a single bit by 1/32 is kept. |
| cdr_bb | `rtl/cdr_bb.sv` | Majority vote of the 16 edge decisions of a word, a half-code proportional step and an integral path on a phase with 20 fractional bits. The vote acts at the ck8 edge that hands over the word, so the loop latency is one word. |
| pi_decode, ctle_map | generated | Written into `build/gen/` by `tools/gen_tables.py` from `benches/codes.py` and `spice/ctle_map.csv`, the same sources that the benches use |
| rx_logic | `rtl/rx_logic.sv` | The top |

## Word layout

The word layout (which edge bit lies between which data bits) is defined once, in `rtl/word_layout.txt`. The generator turns it into a SystemVerilog package for `cdr_bb` and a C++ header for the model and `rxmeasure bits`.

## Flow

The logic goes through the stock OpenROAD flow for sky130hd with `make flow`, and the flow bench of `signoff/rx.toml` judges it. "Logic flow" (doc/flow.md) gives the corners, the constraints and where each figure comes from.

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

## Netlist rules

`make synth` also runs `tools/netlist_rules.py` on the flattened netlist in Yosys's generic cells (`build/synth/generic.json`), written before the mapping to sky130hd. It holds two rules, and fails with one line for each offending output bit or flop. Every bit of `pi_therm`, `pi_si`, `pi_sq`, `ctle_long`, `rs1`, `rs2`, `cs1` and `cs2` must be the Q of a flop, with nothing but wires in between. A bit that synthesis ties to a constant is listed and accepted, because it cannot glitch (the boost table sets `rs1` and `rs2` to 0 in every row). Every asynchronous reset, set or load pin must be driven by the synchroniser of the flop's own clock domain, where a domain is a clock net, followed back through inverters and buffers. A synchroniser is two flops reset to 0 by `rst_n` on the same clock and edge, the first with D tied to 1 and the second fed by the first. A domain whose flops use one edge is served on that edge. ck4 uses both, and its synchroniser must be on the falling edge. The gearbox clocks its half-word and pair registers on that edge, so they leave reset a whole cycle after the release, and only the ck8 sampler on the rising edge gets a half-cycle (2 ns) recovery path. The check also fails when its input is missing or garbled, has no flop or no synchroniser, or lacks one of the outputs. You can run it alone with `python3 tools/netlist_rules.py build/synth/generic.json`, and `tests/test_netlist_rules.sh` runs it on the cases in `tests/cases/synth/` and on the logic.

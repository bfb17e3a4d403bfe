# Lane logic

The logic in `rtl/` takes the demultiplexer's 250 MHz half-words, gathers them into 125 MHz words, trims the slicers' offsets, trains the CTLE's boost setting, checks PRBS7 and closes the bang-bang loop on the PI code. "Lane logic registers" gives the registers, the calibration, the training sequence and the loop.

## Modules

| Module | File | Design |
|---|---|---|
| rx_gearbox | `rtl/rx_gearbox.sv` | Captures the demultiplexer outputs on the falling edge of ck4. It samples ck8 on the rising edge of ck4, flags the falling edge a cycle ahead of the one at which ck8 falls, and loads a pair of half-words only there, so ck8's rising edge takes a pair that has been stable for 4 ns. |
| prbs7_gen, prbs7_chk | `rtl/prbs7_gen.sv`, `rtl/prbs7_chk.sv` | x⁷ + x⁶ + 1, 16 bits a cycle in the bit order of `rxmeasure`. The checker predicts each bit from the seven before it, counts each flipped bit once and refuses seven zeros in a row. The flipped bits and their count are registered before the add into the error count. |
| rx_regs | `rtl/rx_regs.sv` | Fourteen 16-bit registers on a bus clocked by ck8 |
| offset_cal | `rtl/offset_cal.sv` | Raises `cal` after reset and searches the four slicers' trim codes from the sign bit down, with a majority of 256 samples a step. It counts each slicer's ones from a registered copy of the pair, and loads the trim outputs from the searched or the written codes. |
| train_seq | `rtl/train_seq.sv` | Steps b up from 0 once the calibration has ended. A setting whose lock times out is skipped, and the first qualified setting at which crossings after a run come earlier than those after a single bit by 1/32 is kept. The two cross products of that test are formed one multiplier bit a word and compared a byte at a time into flops, and every word count holds at its top and is compared with its limit into a flop. |
| cdr_bb | `rtl/cdr_bb.sv` | Scores the 16 edges of a word at the ck8 edge that takes it, each pair of edges into its early less late vote, counts the majority vote into a flop at the next edge, and steps the phase and frequency on the falling edge half a word later. The phase has 12 fractional bits and the frequency 20. The interpolator lines are decoded from the step's candidates into flops that load with the phase. In manual mode the code walks one code a word toward MANUAL_CODE, from the code and both its neighbours decoded beside the distance. |
| cdr_vote | `rtl/cdr_vote.sv` | The vote of one word as one adder tree of the pairs' votes, kept whole in synthesis |
| loop_candidates, phase_candidate, drift_terms | `rtl/loop_candidates.sv`, `rtl/phase_candidate.sv`, `rtl/drift_terms.sv` | Every candidate of the loop's step (phase held, up and down, frequency up and down, their drift terms and the decoded interpolator lines), formed from registers in parallel so that only the select follows the vote. The drift terms hold each step to one code. Each phase candidate adds the fraction and the code apart and decodes the code for both carries. Synthesis keeps each of these modules whole. |
| train_product | `rtl/train_product.sv` | One shift-add step of the training's cross products, kept whole in synthesis |
| reset_sync | `rtl/reset_sync.sv` | Asserts the reset at once and releases it after two edges of one clock. ck4's runs on its falling edge and ck8's on its rising edge. |
| pi_decode, ctle_map | generated | Written into `build/gen/` by `tools/gen_tables.py` from `benches/codes.py` and `spice/ctle_map.csv`, the same sources that the benches use |
| rx_logic | `rtl/rx_logic.sv` | The top |

## Word layout

The word layout (which edge bit lies between which data bits) is defined once, in `rtl/word_layout.txt`. The generator turns it into a SystemVerilog package for `cdr_bb` and a C++ header for the model and `rxmeasure bits`.

## Netlist rules

`make synth` also runs `tools/netlist_rules.py` on the flattened netlist in Yosys's generic cells (`build/synth/generic.json`), written before the mapping to sky130hd. It holds two rules, and fails with one line for each offending output bit or flop. Every bit of `pi_therm`, `pi_si`, `pi_sq`, `ctle_long`, `rs1`, `rs2`, `cs1`, `cs2`, `cal`, `trim_d0`, `trim_d1`, `trim_e0` and `trim_e1` must be the Q of a flop, with nothing but wires in between. A bit that synthesis ties to a constant is listed and accepted, because it cannot glitch (the boost table sets `rs1` and `rs2` to 0 in every row). Every asynchronous reset, set or load pin must be driven by the synchroniser of the flop's own clock domain, where a domain is a clock net, followed back through inverters and buffers. A synchroniser is two flops reset to 0 by `rst_n` on the same clock and edge, the first with D tied to 1 and the second fed by the first. The synchroniser must be on the edge that clocks most of its domain's flops (the falling edge on a tie). The flops on the other edge then leave reset half a cycle after the release, and the flow's recovery and removal checks time that path. In `rx_logic`, ck4's synchroniser runs on the falling edge of its half-word and pair registers, and ck8's on the rising edge of everything but the loop's step. The check also fails when its input is missing or garbled, has no flop or no synchroniser, or lacks one of the outputs. You can run it alone with `python3 tools/netlist_rules.py build/synth/generic.json`, and `tests/test_netlist_rules.sh` runs it on the cases in `tests/cases/synth/` and on the logic.

## Flow

The logic goes through the stock OpenROAD flow for sky130hd with `make flow`, and the flow bench of `signoff/rx.toml` judges it. "Logic flow" gives the corners, the constraints and where each figure comes from.

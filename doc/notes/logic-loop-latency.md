# Loop latency of the registered logic

## Failure

The logic of commit bc4c704 missed setup by 19.4 ns at ss_n40C_1v60 in OpenSTA on its Yosys netlist. The worst path ran from the gearbox's pair register, loaded on the falling edge of ck4, through the whole vote of `cdr_bb` into the phase register 4 ns later on the rising edge of ck8. The loop's latency was one word, and each word more costs the model's bathtub at ss about 0.057 UI against its 0.59 UI, with the project's row at 0.5 UI.

## What fits a cycle at the slow corner

The figures below come from OpenSTA at ss_n40C_1v60 on Yosys netlists of the logic, mapped by ABC with the stock flow's speed script, with ideal clocks, the 5 % derate and no buffering or sizing. They are estimates for choosing the structure, and the flow bench gives the figures that count.

| Logic | Delay (ns) |
|---|---|
| Flop clock to output, and setup | 0.9, 0.2 to 0.5 |
| Maj3 stage of a ripple carry | 1.0 |
| Scoring the edges of the pair (XOR, AND) | about 1.2 |
| 16-bit vote as an adder tree, and the compare | about 8 |
| 18-bit add and decode of the PI lines | about 7 to 8 |
| Select of a registered vote with a fan-out of about 100, unbuffered | about 4 |

Between the pair's load on ck4's falling edge and a phase register on the next rising edge of ck8 but one (12 ns, two words of latency) the loop needs the scoring, the tree and compare, and the select, about 10 ns of logic with a register in between. That leaves no room for the setup, the clock-to-output of the middle register or the derate, so two words of latency do not close at ss_n40C_1v60. Three words close with margin but cost the bathtub its row.

## Fix

The edges are scored at the rising edge of ck8 that takes the pair, the vote is counted as an adder tree and registered at the next rising edge, and the phase, the frequency and the PI lines step on the falling edge half a word later. Every candidate of the step (phase held, up and down, the frequency's two steps, their drift terms and the PI lines decoded for both carries out of the fraction) is formed from registers in `loop_candidates`, which synthesis keeps whole. Flattened, ABC shared one adder behind the vote's select, and the half word then held an add. The phase keeps 12 fractional bits, the proportional gain's unit, and the frequency (20 bits) reaches the phase one word after it changes, so that each candidate is a single add of registers. The edges are summed in pairs as they are scored, which takes one level off the tree.

ABC maps an add no faster than the deepest path of the module that holds it, so in the flow every path of a flattened module ended within a few hundred ps of its cycle at ss_n40C_1v60, and the worst moved from one run to the next (the vote's tree, the sequencer's compares and products, the drift terms, the checker's flip recovery). Each phase candidate, the drift terms and the sequencer's two shift-add steps are therefore modules that synthesis keeps whole, the sequencer compares its counts a byte at a time, the checker recovers its flips a word after its mismatches, and the flow repairs setup to a margin.

## Bathtub at each latency

Each run is `rxmodel model` on one set of tables, characterised at ss_100C_1v71 on the schematic with the extracted CTLE stage (`benches/characterise.py --corner ss_100C_1v71`, tree of commit 4a3cc81), with the logic changed alone.

| Logic | Latency (words) | bathtub_ui | deviation_ui | ber_decades |
|---|---|---|---|---|
| bc4c704 | 1 | 0.5924 | 0.1039 | 670.7 |
| scored edges registered, vote and step in one word | 2 | 0.5391 | 0.1339 | 530.3 |
| vote registered, step on the next rising edge | 3 | 0.4990 | 0.1528 | 457.0 |
| vote registered, step on the falling edge (taken) | 2.5 | 0.5261 | 0.1462 | 468.2 |

The taken logic meets the 0.5 UI row at ss with 0.026 UI to spare. The three-word logic misses it by 0.001 UI, which agrees with the estimate of 0.057 UI a word.

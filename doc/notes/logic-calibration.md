# Offset calibration in the logic

## Failures

Verilator's lint stopped on a latch in the search's decision. The magnitude with the trial bit was assigned only on the steps after the sign, so on the sign step it kept its old value. It is now assigned from the searched code first on every path, and the bit that a step decides is only written on steps 1 to 5. Before that guard, the sign step wrote bit 5 of a 5-bit vector, which every tool ignored but which said nothing useful.

Icarus 13 refused the first form of the decision, a loop over the four slicers inside one `always_comb` with a variable slicer index into the packed array of codes ("A reference to a net or variable is not allowed in a constant expression"). It also warned, in the register read mux, about constant selects of packed arrays inside `always_*` blocks. The decision is now a generate loop with one small block a slicer, whose code is taken apart by continuous assignments, and the two TRIM read words are assigned outside the read mux.

The logic bench's first calibration case failed its own bound: `cal` fell 262 words after the reset's release, against 260 in the bench. The search itself takes 260 words, and the reset synchroniser of the ck8 domain adds two. The bench and "Lane logic registers" now count from the rise of `rst_n`, as the training's bound does.

The first `manual_code_step` case wrote MANUAL_CODE at the first rising edge of ck8 after the reset's release, and the code never moved. The bus takes writes from the second rising edge on. The case now waits 4 words after the reset before it writes.

## Choices

The count of each step starts 6 words after the codes change. By the link model's timing of the demultiplexer and gearbox, a code change reaches the word register two or three words later, and the ones of a word are registered once more before they are added. Six words leave two words of margin for the DAC's and the lane's settling.

The settling wait after `cal` rises is a fixed 32 words and not SETTLE_WORDS, whose reset value of 256 is set for the CDR after a boost change and would double the calibration.

A restart written while the manual-trim bit was set restarted the search for one word before the bit ended it, so `cal` pulsed high for a word and the PI code was held for it. `cal_tb` now counts the words with `cal` high after such a restart, which found 1 on that logic, and a restart under manual trim now goes straight to the end of the search.

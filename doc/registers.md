# Lane logic registers

The lane logic (`rx_logic`) is controlled and observed through fourteen 16-bit registers, whose addresses, bits and reset values the datasheet's register table gives, with the bus timing. After reset the lane trains with no bus write, so you need the bus only to change the defaults, to observe the lane or to force its settings.

`rst_n` is active low and resets every flop at once, so every output is defined while it is asserted. Its release reaches each clock domain through a two-flop synchroniser of that domain (ck4 on its falling edge, ck8 on its rising edge), so every flop of a domain leaves reset on the same edge. A bus write before the second rising edge of ck8 after `rst_n` rises is lost.

## Offset calibration

After reset, and before the boost training, the logic trims the offsets of the four slicers sd0, sd1, se0 and se1. Each slicer has a 6-bit trim code whose bit 5 is the sign and bits 4 to 0 the magnitude, so a code stands for −31 to +31 steps. A positive code moves the slicer's threshold positive, so a slicer that decides mostly ones at zero input is corrected by a positive code. Data bit 2k of a word comes from sd0 and bit 2k + 1 from sd1, and the edge bits likewise from se0 and se1.

The logic raises `cal` at the first rising edge of ck8 after its reset synchroniser releases. While `cal` is high the lane gives the slicers zero differential input, and the loop holds the PI code. The logic waits 32 words for the lane to settle, then searches the four codes at once from the sign bit down, in six steps:

1. With every magnitude at 0, a slicer whose ones exceed half of its count gets a positive sign, and the others a negative one.
2. Bits 4, 3, 2, 1 and 0 of the magnitude are then tried in turn. A slicer keeps its trial bit when its ones still hold the majority that chose its sign, and clears it otherwise.

Each step counts each slicer's ones over 256 of its samples (32 words at 8 samples a word) and decides by majority. The count starts 6 words after the codes change, because the samples of the codes before are still in the demultiplexers and the gearbox. Each step changes each code once, and the codes leave the logic through flip-flops.

`cal` falls at the 262nd rising edge of ck8 after `rst_n` rises, whatever the offsets, and the boost training starts at the next edge. A restart (CONTROL bit 3) runs the search again before the training. A slicer whose final magnitude is 31 and whose ones in the last count were still above 224 or below 32 (7/8 or 1/8 of 256) lies beyond the trim's range. The cal_range bit of STATUS is then set, and training goes on.

TRIM_DATA and TRIM_EDGE read the codes that the slicers get. While the manual-trim bit of CONTROL is set, the slicers get the codes last written to those two registers, a search in progress ends at once, and a restart does not search. Clearing the bit gives the slicers the searched codes again. A search that manual trim cut short leaves the codes that it had reached, so write a restart to search again.

## Training

Once the calibration has ended, the sequencer steps the boost setting b upward from 0. At each setting it waits SETTLE_WORDS words, then waits up to LOCK_TIMEOUT words for the CDR and the PRBS7 checker to lock together. A setting that does not lock in time is left unqualified and the sequencer moves to the next one. A setting that locks is qualified, and for the next 256 words the sequencer counts the crossings that the edge samples see, split into those that follow a run of two or more equal bits and those that follow a single bit. A crossing comes late when its edge sample still holds the earlier bit. The sequencer keeps the first qualified setting at which the fraction of late crossings after a run is smaller than the fraction after a single bit by at least 1/32. The margin keeps the choice out of the counting noise where the two fractions are nearly equal, as they are on the long channel at the top short-mode setting. If no setting reaches that, it keeps the highest qualified setting.

The two fractions are compared by cross products, which the sequencer forms one multiplier bit a word over the 15 words that follow the count. Every word count is compared with its limit into a flop, so each wait ends one word after its register's value. The counts hold at 0xFFFF instead of wrapping, so a register at 0xFFFF still ends its wait.

With the kept setting applied, the sequencer waits SETTLE_WORDS words again and then needs 1,025 words in a row with the checker locked and no error. It then raises trained. It raises time-out instead when no setting up to 31 qualifies, or when the error-free run has not been completed within CHECK_TIMEOUT words. With S, L and C the three time-out registers, training always ends within 32 (S + L + 277) + S + C + 264 words of the rise of `rst_n`, the calibration included. That is 54,440 words (0.44 ms) with the reset values, and 4,334,438 words (35 ms) with all three at 0xFFFF.

## CDR loop

Edge bit k of a word is sampled between data bits k and k + 1, as `rtl/word_layout.txt` defines. Edge 15 lies between data 15 and bit 0 of the next word, so it is scored one word later. At each transition the edge sample votes early when it equals the earlier bit and late when it equals the later bit. An early clock moves the PI code up (later) and a late clock moves it down. The majority of the word's votes moves the phase by PROP_GAIN and the frequency by INT_GAIN, and a tie moves neither. The frequency is added to the phase every word, one word after it changes, and the PI code is the integer part of the phase, wrapping modulo 64. The phase keeps 12 fractional bits and the frequency 20. A frequency offset of 200 ppm needs about 0.1 code a word, which is 104,858 in the frequency's units. The frequency is a 20-bit signed register, so it reaches 0.5 code a word (about 980 ppm), and it stops one INT_GAIN short of that limit.

The PI code moves by one code a word at most, in every mode. Each step of the phase (the frequency's drift plus PROP_GAIN) is held to one code, 4,096 in PROP_GAIN's units, so a larger PROP_GAIN only makes every vote a step of one code. In manual mode the code walks toward MANUAL_CODE one code a word, the shorter way round and down on a tie, so a write of 8 after 40 takes 32 words to arrive. The bound is needed because ck4 and ck8 are divided from the interpolated clock, and a step of d codes shortens one of their cycles by d × 15.625 ps. The flow's SDC allows for one code ("Logic flow", section Constraints).

The loop is pipelined for the slow corner. The edges of a word are scored at the rising edge of ck8 that takes it from the gearbox, the vote is counted and registered at the next rising edge, and the phase, the frequency and the interpolator lines step on the falling edge 4 ns later. The PI code therefore moves 12 ns (1.5 words) after the gearbox's handover edge, where it moved at that edge before the logic was registered, so the loop latency is 2.5 words against 1. Changes of CONTROL, MANUAL_CODE and the gains reach the loop half a word after they are written. While `cal` is high the loop holds its code in every mode, and manual mode takes effect when `cal` falls.

The CDR counts as locked over each window of 64 words when at least 16 words voted and the net vote (early less late) lies within ±32. Random data also gives balanced votes, so training always requires the PRBS7 checker's lock as well.

## PRBS7 checker

The checker predicts each bit from the 7 bits received before it (b[n] = b[n−7] xor b[n−6]), so it needs no seed and locks to any phase of the pattern. It locks after 8 words without a mismatch and loses lock after 4 words in a row with mismatches. A single flipped bit mismatches three predictions (its own and those 6 and 7 bits later). The checker recovers the flipped bits from the mismatches, so ERROR_COUNT counts each flipped bit once. Errors are counted only while the checker is locked.

# Lane logic registers

The lane logic (`rx_logic`) is controlled and observed through twelve 16-bit registers, whose addresses, bits and reset values the datasheet's register table gives, with the bus timing. After reset the lane trains with no bus write, so you need the bus only to change the defaults, to observe the lane or to force its settings.

`rst_n` is active low and resets every flop at once, so every output is defined while it is asserted. Its release reaches each clock domain through a two-flop synchroniser of that domain (ck4 on its falling edge, ck8 on its rising edge), so every flop of a domain leaves reset on the same edge. A bus write before the second rising edge of ck8 after `rst_n` rises is lost.

## Training

The sequencer steps the boost setting b upward from 0. At each setting it waits SETTLE_WORDS words, then waits up to LOCK_TIMEOUT words for the CDR and the PRBS7 checker to lock together. A setting that does not lock in time is left unqualified and the sequencer moves to the next one. A setting that locks is qualified, and for the next 256 words the sequencer counts the crossings that the edge samples see, split into those that follow a run of two or more equal bits and those that follow a single bit. A crossing comes late when its edge sample still holds the earlier bit. The sequencer keeps the first qualified setting at which the fraction of late crossings after a run is smaller than the fraction after a single bit by at least 1/32. The margin keeps the choice out of the counting noise where the two fractions are nearly equal, as they are on the long channel at the top short-mode setting. If no setting reaches that, it keeps the highest qualified setting.

The two fractions are compared by cross products, which the sequencer forms one multiplier bit a word over the 15 words that follow the count. Every word count is compared with its limit into a flop, so each wait ends one word after its register's value.

With the kept setting applied, the sequencer waits SETTLE_WORDS words again and then needs 1,025 words in a row with the checker locked and no error. It then raises trained. It raises time-out instead when no setting up to 31 qualifies, or when the error-free run has not been completed within CHECK_TIMEOUT words. With S, L and C the three time-out registers, training always ends within 32 (S + L + 277) + S + C + 4 words, which is 54,180 words (0.43 ms) with the reset values.

## CDR loop

Edge bit k of a word is sampled between data bits k and k + 1, as `rtl/word_layout.txt` defines. Edge 15 lies between data 15 and bit 0 of the next word, so it is scored one word later. At each transition the edge sample votes early when it equals the earlier bit and late when it equals the later bit. An early clock moves the PI code up (later) and a late clock moves it down. The majority of the word's votes moves the phase by PROP_GAIN and the frequency by INT_GAIN, and a tie moves neither. The frequency is added to the phase every word, one word after it changes, and the PI code is the integer part of the phase, wrapping modulo 64. The phase keeps 12 fractional bits and the frequency 20. A frequency offset of 200 ppm needs about 0.1 code a word, which is 104,858 in the frequency's units. The frequency is a 20-bit signed register, so it reaches 0.5 code a word (about 980 ppm), and it stops one INT_GAIN short of that limit.

The loop is pipelined for the slow corner. The edges of a word are scored at the rising edge of ck8 that takes it from the gearbox, the vote is counted and registered at the next rising edge, and the phase, the frequency and the interpolator lines step on the falling edge 4 ns later. The PI code therefore moves 12 ns (1.5 words) after the gearbox's handover edge, where it moved at that edge before the logic was registered, so the loop latency is 2.5 words against 1. Changes of CONTROL, MANUAL_CODE and the gains reach the loop half a word after they are written.

The CDR counts as locked over each window of 64 words when at least 16 words voted and the net vote (early less late) lies within ±32. Random data also gives balanced votes, so training always requires the PRBS7 checker's lock as well.

## PRBS7 checker

The checker predicts each bit from the 7 bits received before it (b[n] = b[n−7] xor b[n−6]), so it needs no seed and locks to any phase of the pattern. It locks after 8 words without a mismatch and loses lock after 4 words in a row with mismatches. A single flipped bit mismatches three predictions (its own and those 6 and 7 bits later). The checker recovers the flipped bits from the mismatches, so ERROR_COUNT counts each flipped bit once. Errors are counted only while the checker is locked.

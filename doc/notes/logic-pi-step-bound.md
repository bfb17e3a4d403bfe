# PI code steps of more than one code

## Failure

ck4 and ck8 are divided from the interpolated clock, so a step of d codes shortens one of their cycles by d × 15.625 ps. Manual mode loaded MANUAL_CODE straight into the phase, and the proportional step grew with PROP_GAIN without limit. On the logic before the fix, `cdr_tb` saw the code go from 40 to 8 in one word, a step of 32 codes, and a step of 17 codes a word with PROP_GAIN and INT_GAIN at 0xFFFF.

## Fix

The drift terms hold the phase's step, drift included, to one code either way, and in manual mode the loop steps the code one code a word toward MANUAL_CODE, the shorter way round. The manual target is decoded into the interpolator lines from the registered phase, so it stays in the falling-edge flops' whole word. The flow's SDC carries one code plus the PI's INL bound as setup uncertainty on both clocks.

Three benches had expected the manual code at once: `cdr_tb` within 4 words, `logic_tb` within 3 and the logic bench's `manual_mode` within 4. They now allow the walk of up to 32 words. In `cdr_tb` the walk from 40 to 8 takes 33 words, since the new MANUAL_CODE reaches the loop half a word after it changes.

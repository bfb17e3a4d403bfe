# PRBS7 checker locked on a dead lane

The checker predicts each bit from the seven received before it, b[n] = b[n−7] xor b[n−6]. A stream stuck at 0 satisfies that recursion, so the first checker locked on it with no error, and training would have qualified a setting on a lane that carried nothing. The logic bench's own word checker in the model showed the hole.

PRBS7 never holds more than six zeros in a row, because the all-zero state is not part of the sequence. The checker now marks every word in which seven received bits in a row are 0 as errored, so a stuck lane neither locks nor stays locked. The case `prbs_chk_stuck_zero_unlocked` in `tests/test_rtl.sh` fails on the old checker and passes on the new one. A stream stuck at 1 already mismatched every prediction.

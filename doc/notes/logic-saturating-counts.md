# Training word counts at 0xFFFF

## Failure

The sequencer compares each word count with its limit into a flop, so a flag describes the count of the word before. With a limit of 0xFFFF the count wrapped to 0 on the word on which the compare first held, and the flag was then ignored because the count had just restarted. The new cases of `train_tb`, with each limit at 0xFFFF in turn, ran on the logic before the fix to their cap of 400,000 words with neither `trained` nor `timeout`, at boost 0, for the settle, the lock and the check limits alike.

## Fix

Every word count of the sequencer holds at 0xFFFF instead of wrapping, so the compare holds on the next word and the wait ends. The three cases now end as the channel requires: the settle limit trains at boost 0 after 132,372 words, the lock limit times out of boost 0 and trains at boost 1 after 66,889 words, and the check limit times out after 65,846 words, each within the bound of "Lane logic registers".

# cal_range one word late

## Failure

With cal_range taken from a flop in `rx_regs`, set from the OR of the calibration's four range flags, the logic bench (`signoff sim signoff/rx.toml logic --corner tt_027C_1v80` on commit 8185cb5) failed three checks. The cases `cal_range` (±60 mV) and `cal_one_beyond` read STATUS at the word on which `cal` falls and found cal_range clear. The flop in `rx_regs` had been added to take the OR off the register read's path at the slow library, and it set cal_range one word after the range flags and the fall of `cal`. `make test` passed, because its Icarus benches check the range flags of `offset_cal` and not STATUS.

## Fix

`offset_cal` registers the OR of its range flags (`range_flag`) at the same edge as the flags themselves, and STATUS reads that flop. The read still starts from a flop, and cal_range is set when `cal` falls.

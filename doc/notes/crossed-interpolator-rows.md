# Interpolator rows at the crossed corners

## Rows that no crossing judged

`tools/crossed.py` picks a bench's rows by the bench name at the start of each row's figure. Once the interpolator rows moved from the pi bench to the model bench (`model.pi_inl_deg` and the rest), the tool would still have run the pi sweep at all five crossings, about 40 CPU minutes, and judged nothing, because no row began with `pi.` any more. The crossings are where the interpolator's code memory was first seen, so they must keep judging it.

The tool now maps each moved row onto the figure that the pi sweep prints under the same name (`model.pi_inl_deg` onto `pi.pi_inl_deg`, and so on for the linearity, spacing, swing, common-mode and supply rows), and `benches/pi.sh` prints the names that the model bench prints. Model rows that need the link model, such as `model.ber_decades`, are not mapped. The tool stops before any run when a bench that it would run matches no row, and it refuses an unknown bench name. `tests/test_crossed.sh` checks the mapping and both refusals.

Since the rows moved on to the lane bench, the map reads `lane.pi_inl_deg` and the rest onto the same pi figures, because the lane runs at two crossings only. The lane's model rows (tracking, bathtub) and its code memory (pi_memory), which it now prints, are judged on the lane at those two crossings.

## Figures

`python3 tools/crossed.py --benches pi --jobs 2 --out build/crossed/pi_check` ran the pi sweep at the five crossings on the schematic (the sweep has no CTLE), with the tree of commit 1f1a03f. Every interpolator row had a figure at every crossing and every one was met. The run judged pi_cm_low against 1.2 V and pi_supply against 2.6 mA, the bounds of that moment. Every figure below also meets the present bounds of 1.25 V and 2.7 mA. The runs took 40.2 CPU minutes. `doc/records/crossed_corners.md` still holds the whole `make crossed` run of commit 71f5def, whose pi rows were then read from the pi bench's old names.

| Row | Limit | ss_n40C_1v71 | ff_100C_1v71 | ss_100C_1v71_rlow | ff_n40C_1v89_rhigh | ss_n40C_1v71_rlow |
|---|---|---|---|---|---|---|
| pi_inl | ≤ 15° | 4.22 | 5.14 | 5.47 | 4.25 | 6.51 |
| pi_monotonic | ≥ 64 steps | 64 | 64 | 64 | 64 | 64 |
| pi_spacing | ≤ 9° | 0.72 | 0.25 | 0.29 | 0.25 | 0.14 |
| clkbuf_inl | ≤ 15° | 3.36 | 4.08 | 4.59 | 3.69 | 5.58 |
| clkbuf_monotonic | ≥ 64 steps | 64 | 64 | 64 | 64 | 64 |
| clkbuf_spacing | ≤ 9° | 1.78 | 0.49 | 0.75 | 0.63 | 0.90 |
| pi_swing | ≥ 150 mV | 236.9 | 232.9 | 207.1 | 319.0 | 302.5 |
| pi_cm_low | ≥ 1.25 V | 1.385 | 1.363 | 1.376 | 1.503 | 1.388 |
| pi_cm_high | ≤ 1.6 V | 1.385 | 1.363 | 1.377 | 1.503 | 1.388 |
| pi_supply | ≤ 2.7 mA | 1.641 | 2.184 | 2.109 | 1.948 | 2.142 |

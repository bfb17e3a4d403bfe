# Interpolator code memory

## Design

Each unit cell of the interpolator steers its 125 uA tail through a side select (t) and a sign select (si or sq) into one of four input pairs. The source node of every pair that is not selected (srcip, srcin, srcqp, srcqn), and the side node of the side that is off (sidei, sideq), are pulled to vdd by minimum PMOS switches. A source node can be deselected by its side or by its sign, so it has one switch for each, and each side node has one. That makes ten switches a cell. The input gates stay below vdd, so a held pair carries no current, and a node that is selected again always starts from vdd.

When a node is selected again, the tail discharges it to its operating level. This charge is gone well inside one code. From 500 ps after the code change on, the interpolator outputs lie within 0.14 ps of the settled code at every corner that was run (see Results).

The side and sign switches and the NMOS of the select inverters are nfet_01v8_lvt at their former sizes. At the same size the lvt switch has the lower on-resistance, so the 4 um switches stay under the 60 mV that they were sized for and were not resized. The tail and the bias diode stay nfet_01v8, because they form a current mirror rather than switches.

## Cause of the memory

Before the switches were added, the deselected source and side nodes floated. They charged through their own input devices, so each code's phase depended on the codes held before it, and the error built up over the characterisation's sweep. Code 0 came 7.6 to 9.2 ps later after the turn of the code than at its start at the three locked corners. At ss, -40 C and 1.71 V, the step from code 63 to code 64 fell to 0.82 ps, below the 1 ps floor, and the characterisation stopped. Two other ways were not taken. A source node held at the selected pair's operating level turns the deselected pair on, and 48 such pairs of 125 uA would pull the outputs down to about 0.25 V. A bleed current keeps a defined level, but a bleed above about 4% of the unit current costs swing, supply current and linearity.

## Measurement

The characterisation measures the memory when you give it `--memory`, or alone with `--memory-only`. The model bench runs `--memory-only` as a step of its own beside the characterisation, so that the characterisation's tables stay the same for the model, lane and logic benches and can be shared between them ("Run time", section Shared characterisation). The lane and logic benches do not measure the memory. Since the pi_memory row moved to the lane bench, the lane bench runs that step at every corner instead, and the model bench, which now runs at tt for tracking_typical alone, does not. The deck holds three copies of the clock path (bias block, clk_in, both interpolators, both clock buffers and their 32 fF loads), each with its own code controls:

| Copy | Codes |
|---|---|
| settled | code 0 from the operating point |
| turn | code 56 from the operating point, then 57 to 63 and 0, 1550 ps apart as in the sweep |
| word | code 63 from the operating point, then code 0, held for 8 ns (one word) |

The bench phases start at mid-rail and switch on at 1.35 ns, so the coupled nodes start near their running mean. The deck runs with device bypass off and a 5 ps step cap, because the sweep's bypass and 20 ps step move its crossings by up to 1.8 ps. All copies share one time grid, so the step sizes cannot shift one copy against another.

Each crossing of the turn and word copies is compared with the nearest crossing of the settled copy. The turn case takes the first crossing after the sweep's window for code 0 (1000 ps after the code change). The word case takes the largest shift over the word, from 500 ps after the step to its end. The word uses the step from code 63 to code 0 because in the sweep this step selects the pair that has been off the longest (cell 15's srcip, last used at code 15), and its short step stopped the characterisation. Every code step moves exactly one cell, so once the nodes are held each step selects the same kind of node again. Both cases are measured at the rising and falling crossings of both interpolators' differential outputs, and at the rising crossings of dck, dckb, eck and eckb through vdd/2.

The figure `pi_memory_ps` is the largest absolute shift at the clock buffer outputs, which is where the lane samples. The buffers add memory of their own. Their inputs are AC coupled (22 kohm and 128 fF), so each code step, which lengthens one clock period by about 15.6 ps, moves the coupled mean and with it the buffer's duty cycle for a few ns. At ss_n40C_1v71, dck came 2.31 ps late and dckb 2.07 ps early after the turn, while the interpolator outputs lay within 0.03 ps of the settled code. After the single step of the word, the shift of dck decayed from 0.92 ps to 0.23 ps over 6 ns. The summary therefore gives both places (`memory_turn_pi_ps`, `memory_word_pi_ps`, `memory_turn_buffer_ps`, `memory_word_buffer_ps`), with signs (a positive shift is late), and names the worst clock in `pi_memory_at`. The arithmetic is in `benches/pi_memory.py`, and `tests/test_pi_memory.sh` checks it.

## Results

The figures below come from the schematic with the extracted CTLE stage. The model bench ran as `signoff sim signoff/rx.toml model --corner CORNER`, and ss_n40C_1v71 ran as `python3 benches/characterise.py --out build/char/ss_n40C_1v71 --corner ss_n40C_1v71 --memory --jobs 2`. The figures of the memory deck at ss_100C_1v71 come from the same command at that corner with one job, which gave the model bench's pi_memory_ps of 1.77 ps again. In the table, "turn error" is the sweep's own check, code 0 after the turn against code 0 at the start, over the four slicer clocks.

| Corner | Turn at PI outputs (ps) | Word at PI outputs (ps) | Turn at buffer outputs (ps) | Word at buffer outputs (ps) | pi_memory_ps | Turn error (ps) | Least step (ps) |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.02 | -0.07 | 0.65 | -1.10 | 1.10 | -0.21 to 0.02 | 11.06 |
| ss_100C_1v71 | -0.03 | -0.14 | -1.77 | -0.95 | 1.77 | -0.26 to 0.46 | 9.42 |
| ss_n40C_1v71 | -0.03 | 0.07 | 2.31 | 0.92 | 2.31 | -0.70 to 0.29 | 10.33 |
| ff_n40C_1v89 | -0.01 | -0.05 | 0.29 | -0.58 | 0.58 | -0.13 to 0.57 | 10.57 |

Before the change, an earlier layout of the deck (the word's step at 3 ns, and 1 ns longer) gave 5.95 to 6.32 ps (turn) and 5.85 to 6.21 ps (word) at the interpolator outputs at tt, and 6.01 to 7.23 ps and 5.58 to 7.19 ps at the buffer outputs. The word's shift then decayed only from 7.2 to 5.0 ps over the 8 ns.

The interpolator rows at the locked corners, from the same model bench runs:

| Row | Limit | tt before | tt | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|---|
| pi_inl | ≤ 15° | 4.63 | 3.49 | 2.49 | 5.00 |
| pi_monotonic | 64 steps | 64 | 64 | 64 | 64 |
| pi_spacing | ≤ 9° | 0.19 | 0.16 | 0.31 | 0.10 |
| clkbuf_inl | ≤ 15° | 4.68 | 3.20 | 2.83 | 4.35 |
| clkbuf_monotonic | 64 steps | 64 | 64 | 64 | 64 |
| clkbuf_spacing | ≤ 9° | 0.33 | 0.36 | 0.43 | 0.39 |
| pi_swing | ≥ 150 mV | 261.4 | 274.5 | 179.9 | 414.1 |
| pi_cm_low | ≥ 1.25 V | 1.434 | 1.434 | 1.365 | 1.502 |
| pi_cm_high | ≤ 1.6 V | 1.434 | 1.434 | 1.365 | 1.502 |
| pi_supply | ≤ 2.7 mA | 2.024 | 2.024 | 1.635 | 2.547 |

The "tt before" column is the model bench of commit 2abe2be, before the change. At tt the model trained the long channel at boost 16 and code 53 (52 before) and the short channel at boost 5 and code 6 (6 before). The static eyes stayed at 637.2 mV and 0.923 UI (long) and 747.2 mV and 0.980 UI (short), and ber_decades went from 720.2 to 725.6. The supply at ff was 2.545 mA before the change, so the switches cost no supply current.

## Run time

The ten switches a cell take each unit cell from 17 to 27 devices, and each simulation of the clock path costs more. The table gives the CPU seconds of the runs above, each beside six or seven other simulations on the machine. The sweep took 190 s at tt before the change, on a quieter machine.

| Corner | Sweep (s) | Memory deck (s) |
|---|---|---|
| tt_027C_1v80 | 418.4 | 598.5 |
| ss_100C_1v71 | 428.8 | 646.4 |
| ss_n40C_1v71 | 317.2 | 565.8 |
| ff_n40C_1v89 | 370.5 | 579.9 |

The memory deck costs well above the sweep, not under it. The turn alone spans 12.4 ns at the sweep's pace, and each of the three copies carries both interpolators at a 5 ps step. The model bench starts the deck beside the characterisation, and its time-out was raised from 20 to 40 minutes, because on two cores shared with another bench the two steps no longer fit in 20. In the model bench of the merged tree at tt (`signoff sim signoff/rx.toml model --corner tt_027C_1v80`, beside three other simulations) the deck took 618.7 CPU s and gave 1.10 ps again.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | Ten PMOS switches to vdd a cell, and lvt side, sign and inverter NMOS | pi_memory_ps 1.10 (tt), 1.77 (ss), 0.58 (ff) and 2.31 (ss_n40C_1v71), every interpolator row met |
| 2 | The clock buffer's input coupling resistors (`XRP`, `XRN` in `spice/clkbuf.sp`) at half their length, about 11 kohm, which halves the coupling time constant to about 1.4 ns | pi_memory_ps 1.37 (tt), 10.02 (ss), 0.72 (ff) and 1.25 (ss_n40C_1v71); the aim is met at ss −40 °C, but at ss_100C_1v71 dck came 10.02 ps early in the word case, over the 3 ps row, so the change was not taken |

Attempt 2 ran as `python3 benches/characterise.py --out build/char/CORNER --corner CORNER --memory --jobs 2` at each of the four corners on a tree of commit 37a2f43 with only the two resistors changed (schematic). Its interpolator rows stayed met at every corner (PI INL 2.49 to 5.00°, clock buffer INL 3.00 to 4.46° and spacing at most 0.68°, 64 rising steps, swing 179.7 mV at ss). The shorter time constant cut the turn case at every corner (2.31 to 1.11 ps at ss −40 °C) but made the word case worse, because the coupled mean now follows the step's longer period faster and further. At ss_100C_1v71 that shift reached 10.02 ps, which the run does not explain yet. The next attempt should keep the 22 kohm and hold the mean instead, for example with a DC-coupled first inverter biased from the replica.


# Interpolator code memory

## Design

Each unit cell of the interpolator steers its 125 uA tail through a side select (t) and a sign select (si or sq) into one of four input pairs. The source node of every pair that is not selected (srcip, srcin, srcqp, srcqn), and the side node of the side that is off (sidei, sideq), are pulled to vdd by minimum PMOS switches. A source node can be deselected by its side or by its sign, so it has one switch for each, and each side node has one. That makes ten switches a cell. The input gates stay below vdd, so a held pair carries no current, and a node that is selected again always starts from vdd.

When a node is selected again, the tail discharges it to its operating level. This charge is gone well inside one code. From 500 ps after the code change on, the interpolator outputs lay within 0.14 ps of the settled code in the first deck's cases. A step that loads a newly selected sign settles more slowly, and the first crossing 670 ps after such a step lay 0.37 ps from the settled code at tt (see Results).

The side and sign switches and the NMOS of the select inverters are nfet_01v8_lvt at their former sizes. At the same size the lvt switch has the lower on-resistance, so the 4 um switches stay under the 60 mV that they were sized for and were not resized. The tail and the bias diode stay nfet_01v8, because they form a current mirror rather than switches.

## Cause of the memory

Before the switches were added, the deselected source and side nodes floated. They charged through their own input devices, so each code's phase depended on the codes held before it, and the error built up over the characterisation's sweep. Code 0 came 7.6 to 9.2 ps later after the turn of the code than at its start at the three locked corners. At ss, -40 C and 1.71 V, the step from code 63 to code 64 fell to 0.82 ps, below the 1 ps floor, and the characterisation stopped. Two other ways were not taken. A source node held at the selected pair's operating level turns the deselected pair on, and 48 such pairs of 125 uA would pull the outputs down to about 0.25 V. A bleed current keeps a defined level, but a bleed above about 4% of the unit current costs swing, supply current and linearity.

## Measurement

The lane bench runs `benches/characterise.py --memory-only` beside its characterisation at every corner and prints `pi_memory_ps`, which the pi_memory row holds at 3 ps or less. `--memory` adds the same decks to a full characterisation. There are two decks, `memory_turn` and `memory_step`, and each holds two copies of the clock path (bias block, clk_in, both interpolators, both clock buffers and their 32 fF loads). Every interpolator has its own code controls. In the case copy each interpolator carries one case, and in the reference copy each interpolator holds that case's last code from the operating point.

### Cases

Each case ends on the first code that passes current through the sign select that it changed. A cell's tail goes to the I side when its thermometer line t_j is low and to the Q side when it is high, and si (sq) picks the straight or the crossed pair of the I (Q) side. These are the interpolator's ports and the logic's decode (`pi_decode` in `benches/codes.py`), not the cell's inside, so the cases hold for any cell that keeps them.

| Case | Interpolator | Codes | Select that changes | First code with current through it |
|---|---|---|---|---|
| up_sq | data | 56 to 63, 0, 1 | sq, high to low on the step to 0 | 1, where t_0 puts cell 0 on the Q side |
| up_si | edge | 8 to 15, 16, 17 | si, low to high on the step to 16 | 17, where t_0 puts cell 0 on the I side |
| down_sq | data | 0, 63 | sq, low to high on the step to 63 | 63, where t_15 puts cell 15 on the Q side |
| down_si | edge | 48, 47 | si, low to high on the step to 47 | 47, where t_15 puts cell 15 on the I side |

Going up, the sign changes one code before its side carries current. At code 0 every line is low, so the Q side is empty, and at code 16 every line is high, so the I side is empty. That is why the first deck's turn into code 0 could not see a sign select's memory. Going down, the sign changes on the step that loads it. `Memory` in `benches/characterise.py` checks every case with `pi_memory.sign_load` before it writes a deck, and stops if a case ends anywhere else.

### Decks

| Deck | Copy | Data interpolator | Edge interpolator | Length |
|---|---|---|---|---|
| memory_turn | case | 56, then 57 to 63, 0 and 1 from 2 ns on | 8, then 9 to 15, 16 and 17 from 2 ns on | 17.2 ns |
| memory_turn | reference | 1 | 17 | 17.2 ns |
| memory_step | case | 0, then 63 at 6.85 ns | 48, then 47 at 6.85 ns | 14.95 ns |
| memory_step | reference | 63 | 47 | 14.95 ns |

The turns keep the sweep's pace: 1550 ps a code, and 2050 ps after the first code of a quadrant. The steps come 5.5 ns after the phases switch on, where the first deck stepped, because a step sooner after the start reads more at the buffers while their coupled inputs settle (see Results). The bench phases start at mid-rail and switch on at 1.35 ns, so the coupled nodes start near their running mean. Both decks run with device bypass off and a 5 ps step cap, because the sweep's bypass and 20 ps step move its crossings by up to 1.8 ps. The two copies of a deck share one time grid, so the step sizes cannot shift one copy against the other.

Four copies is the least that the cases allow. Each case needs its last code held in the same interpolator of another copy, and an up case ends on a code 16k + 1 while a down case ends on 16k − 1, so no reference can serve a turn and a step. The turns need 17.2 ns and the steps 14.95 ns, so two decks of two copies cost less than one deck of four. Every copy's clock buffers are read, so none could be left out.

### Reading

Each crossing of the case copy is compared with the nearest crossing of the reference copy, which must lie within a quarter period. A positive shift is late.

| Case kind | Window | Crossing taken |
|---|---|---|
| turn | from 500 ps after the last code change, as the sweep reads a code | the first |
| step | from 500 ps after the step to 8 ns after it (one word) | the largest |

The interpolator outputs are read at the rising and falling crossings of the differential output of the interpolator that carries the case, and the buffer outputs at the rising crossings of its own buffer's two outputs through vdd/2 (dck and dckb for the data interpolator, eck and eckb for the edge one). A buffer output's window opens at the first crossing, inside the case's window, of the interpolator output that drives it (dck and eck follow the rising crossing, dckb and eckb the falling one). The buffer lags its input by 320 to 550 ps, so a window that opened 500 ps after the step would take a buffer crossing whose interpolator crossing came while the interpolator was still settling from the step. A window without a crossing, or a crossing with no reference crossing near it, fails the run.

The figure `pi_memory_ps` is the largest absolute shift at the clock buffer outputs over all cases, which is where the lane samples, and `pi_memory_at` names the case and clock (for example `up_si_eckb`). The summary also gives each case's worst shift with its sign at both places (`memory_up_sq_pi_ps`, `memory_up_sq_buffer_ps` and so on) and the CPU seconds of each deck (`cpu_s_memory_turn`, `cpu_s_memory_step`, `cpu_s_memory`). The arithmetic is in `benches/pi_memory.py`, and `tests/test_pi_memory.sh` checks it, the cases and the schedules that the decks are written from.

The buffers add memory of their own. Their inputs are AC coupled (22 kohm and 128 fF), so each code step, which moves one clock edge by about 15.6 ps, moves the coupled mean and with it the buffer's duty cycle for a few ns. The two outputs of a buffer therefore move in opposite directions, while the interpolator outputs settle within one code.

## Results

The figures below come from the schematic with the extracted CTLE stage, each from `taskset -c 7 python3 benches/characterise.py --out build/mem/CORNER --corner CORNER --memory-only` on a tree whose `spice/` is that of commit f7ac6e7. Each cell gives the case's worst shift in ps at the interpolator outputs and then at its buffer outputs.

| Corner | up_sq | up_si | down_sq | down_si | pi_memory_ps | pi_memory_at |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | -0.05, 0.75 | -0.05, 0.77 | -0.07, -0.57 | -0.08, -0.59 | 0.77 | up_si_eckb |
| ss_100C_1v71 | 0.03, 1.44 | 0.03, 1.44 | -0.15, -0.94 | -0.16, -0.97 | 1.44 | up_si_eckb |
| ff_n40C_1v89 | -0.07, 0.43 | -0.06, 0.44 | -0.04, -0.40 | -0.04, -0.41 | 0.44 | up_si_eckb |
| ss_n40C_1v71 | -0.08, 2.18 | -0.07, 2.21 | -0.07, -1.02 | -0.08, -1.04 | 2.21 | up_si_eckb |

Every figure meets the 3 ps row. The first deck, run back to back on the same core, gave 1.10 ps (tt, word_eck), 1.77 ps (ss_100C_1v71, turn_dckb), 0.58 ps (ff_n40C_1v89, word_dckb) and 2.31 ps (ss_n40C_1v71, turn_dck), the same as the runs in the table further down. The two up cases give the same shifts at the buffers, one on the rising and one on the falling output, because the edge interpolator at code 17 is half a period from the data interpolator at code 1, and the same holds for the two down cases. Most of each figure comes from the buffers' coupled inputs, as in the first deck, and the interpolator outputs stay within 0.16 ps.

At tt, the first deck's word figure (-1.10 ps at eck) was a crossing of the kind that the driven window now leaves out. Its step came at 6.85 ns, and the eck crossing at 7.44 ns followed an interpolator crossing at 7.03 ns, 180 ps after the step, which was itself 0.98 ps early. The first deck read the buffer outputs from 500 ps after the step without regard to the buffer's delay.

Note that the step cases depend on where the step falls, both in the clock period and after the start. The table below gives down_sq at tt from step decks that differ only in the step's instant, read as above. The other instants were run with `Memory.step_at` changed and the deck otherwise the same. The deck's own step is at 6.85 ns, 60 ps after a rising crossing of the data interpolator, as in the first deck. The turns take their last step 110 ps after one.

| Step at (ns) | Point of the period (ns) | Interpolator outputs (ps) | dck (ps) | dckb (ps) |
|---|---|---|---|---|
| 2.0 | 0.0 | -0.43 | -1.14 | 0.69 |
| 3.85 | 0.85 | -0.08 | -0.76 | 0.61 |
| 4.85 | 0.85 | -0.07 | -0.67 | 0.54 |
| 6.85 | 0.85 | -0.07 | -0.57 | 0.45 |
| 9.1 | 0.1 | -0.37 | -0.22 | -0.11 |

The three steps at the same point of the period agree within 0.01 ps at the interpolator outputs, but at the buffer outputs the shift still falls by 0.05 to 0.09 ps for each ns later, because the buffers' coupled inputs are still settling from the start. The deck's figure may therefore read slightly high. The step at 9.1 ns lies 250 ps later in the period, so its first crossing in the window came 670 ps after the step instead of 920 ps, while the newly loaded sign was still settling, and its buffer outputs moved the other way. No other points of the period were run, so the worst point is not known. In the product the point is set by the logic's clocking of the code.

### First deck

The figures in this section come from the first memory deck, whose three copies held code 0 from the operating point, turned from code 56 through 63 into code 0, and stepped from code 63 to code 0 and held it one word. The model bench ran as `signoff sim signoff/rx.toml model --corner CORNER`, and ss_n40C_1v71 ran as `python3 benches/characterise.py --out build/char/ss_n40C_1v71 --corner ss_n40C_1v71 --memory --jobs 2`. The figures of the memory deck at ss_100C_1v71 come from the same command at that corner with one job, which gave the model bench's pi_memory_ps of 1.77 ps again. In the table, "turn error" is the sweep's own check, code 0 after the turn against code 0 at the start, over the four slicer clocks.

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

The table gives the CPU seconds of each deck. In each pair the first deck (`benches/characterise.py` of commit f7ac6e7 with `--memory-only`) ran on core 7 just before the new decks, while other simulations kept the machine at a load of 2 to 8. The first pair at each corner gave the Results table, and the second pair at tt and ss_100C_1v71 gave the same figures again.

| Corner | First deck (s) | memory_turn (s) | memory_step (s) | Both decks (s) |
|---|---|---|---|---|
| tt_027C_1v80 | 160.9 | 99.7 | 79.3 | 179.0 |
| tt_027C_1v80, second pair | 146.0 | 95.4 | 84.5 | 179.9 |
| ss_100C_1v71 | 176.2 | 119.8 | 92.3 | 212.1 |
| ss_100C_1v71, second pair | 148.2 | 110.0 | 83.0 | 193.0 |
| ss_n40C_1v71 | 164.0 | 96.1 | 76.5 | 172.6 |
| ff_n40C_1v89 | 165.1 | 96.9 | 82.4 | 179.3 |

The two decks cost 5 to 30% more than the first deck, not less. They simulate 64.3 ns of copies (two of 17.2 ns and two of 14.95 ns) against the first deck's 44.9 (three of 14.95 ns). A deck of two copies costs less for each ns of copy than the first deck's three, but not enough to pay for the fourth copy. The first deck's settled copy served both of its cases, because both ended on code 0, while the sign cases end on four different codes. The steps could come sooner only with a start that settles sooner, and a leaner interpolator would cut every copy of both decks.

A full characterisation with `--memory` at tt (`taskset -c 7 python3 benches/characterise.py --out build/char_mem/tt_027C_1v80 --corner tt_027C_1v80 --memory`) gave the same memory figures, and its two memory decks took 178.7 of its 295.8 CPU s.

### First deck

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
| 3 | The first inverter of each side of the clock buffer (`XMN1`, `XMP1`, `XMN2`, `XMP2` in `spice/clkbuf.sp`) at twice its width, 2/0.35 um nfet_01v8_lvt and 8/0.15 um pfet_01v8, with the coupling network unchanged | pi_memory_ps 0.69 (tt), 1.23 (ss), 0.40 (ff), 1.63 (ss_n40C_1v71) and 0.66 (ff_100C_1v71), with the clock buffer rows met at tt, ss, ff and ss_n40C_1v71; the aim is met at every corner run, and the change is committed on its own, to be taken after the whole sign-off reruns |

Attempt 2 ran as `python3 benches/characterise.py --out build/char/CORNER --corner CORNER --memory --jobs 2` at each of the four corners on a tree of commit 37a2f43 with only the two resistors changed (schematic). Its interpolator rows stayed met at every corner (PI INL 2.49 to 5.00°, clock buffer INL 3.00 to 4.46° and spacing at most 0.68°, 64 rising steps, swing 179.7 mV at ss). The shorter time constant cut the turn case at every corner (2.31 to 1.11 ps at ss −40 °C) but made the word case worse, because the coupled mean now follows the step's longer period faster and further. At ss_100C_1v71 that shift reached 10.02 ps, which the run does not explain yet. The next attempt should keep the 22 kohm and hold the mean instead, for example with a DC-coupled first inverter biased from the replica.

### Buffer's first inverter (attempt 3)

A copy of the memory_turn deck at ss_n40C_1v71 that also saved the inner nodes of both copies' edge buffer showed where the up_si shift grows. The copy differs from the bench's deck only in the nodes that it saves, and it was run once, outside the bench. At the final code the differential crossings of the third limiting stage (o3p, o3n) lay within 0.1 ps of the reference copy's, so the limiter passes on no memory. The coupled inputs sat 2.1 mV above (gp) and 2.1 mV below (gn) the reference copy's levels, the residue of the turn's code steps. A step that moves the edges of a 0.66 V clock by 15.6 ps leaves the coupled mean off by about 1.4 mV a side, and it decays with the coupling's time constant, which is 3.8 ns at ss (25.2 kohm and 152 fF) against 2.9 ns at tt. The offset moved the crossings of gp and gn through vb by only 0.2 to 0.9 ps, because gp passes vb at 4.1 mV/ps rising and 8.2 mV/ps falling. The first inverters' outputs (ap, an) moved by 0.6 to 2.0 ps, and the later stages passed this on to eckb (2.21 ps). So each mV of offset cost about 1 ps there. This fits a first inverter (1/0.35 um and 4/0.15 um, loaded by the restoring stage) whose output is still swinging when gp levels off at the top of its 0.63 V swing, so that its delay follows the level of gp. The cold slow corner has the weakest inverter, which is why the aim was missed there alone.

The first inverter of each side is now twice as wide (2/0.35 um and 8/0.15 um). The n:p ratio is kept, so its threshold still matches the replica, which was left at its size. Twice the drive into the same load makes the output complete its swing while gp still ramps, so the offset should cost nearer to the 0.2 to 0.9 ps of gp's own crossing, and the figure at ss −40 °C should fall by about a third. The residue at the coupled inputs is not changed, because the time constant is not. The larger gates add 4 to 7 fF to gp (5.6 to 9.6 fF at ss −40 °C and 6.9 to 14.0 fF at tt, small-signal at the threshold with the restoring stage as load), which takes 2.5 to 5% of the swing that the coupling passes.

A larger coupling capacitor was also run, 256 fF (w=8 l=16) with the same 22 kohm, because the residue of a single step falls as the time constant grows. At ss_n40C_1v71 the step cases fell from -1.04 to -0.75 ps, but up_si rose from 2.21 to 3.59 ps, over the 3 ps row. The time constant is then 7.6 ns at ss, and the turn is read 14 ns after the phases come on, with its nine steps 1.55 ns apart, so less of the start and of the earlier steps has decayed by then. That change was not taken.

Each figure below comes from `taskset -c CORE python3 benches/characterise.py --out build/mem/VERSION/CORNER --corner CORNER --memory-only` (one ngspice run at a time, one thread, schematic). The rows without a label ran on the tree of commit 9dd3fd4 with only the four widths changed, as in commit 9668f43. The row before the change ran on commit 9dd3fd4, and the 256 fF row on that commit with only the two capacitors changed. Each cell gives the case's worst shift in ps at the interpolator outputs and then at its buffer outputs.

| Corner | up_sq | up_si | down_sq | down_si | pi_memory_ps | pi_memory_at |
|---|---|---|---|---|---|---|
| ss_n40C_1v71, before | -0.08, 2.18 | -0.07, 2.21 | -0.07, -1.02 | -0.08, -1.04 | 2.21 | up_si_eckb |
| ss_n40C_1v71, 256 fF | -0.08, 3.56 | -0.07, 3.59 | -0.07, -0.74 | -0.08, -0.75 | 3.59 | up_si_eckb |
| ss_n40C_1v71 | -0.08, 1.60 | -0.07, 1.63 | -0.07, -0.76 | -0.08, -0.79 | 1.63 | up_si_eckb |
| tt_027C_1v80 | -0.05, 0.68 | -0.05, 0.69 | -0.07, -0.51 | -0.08, -0.52 | 0.69 | up_si_eckb |
| ss_100C_1v71 | 0.03, 1.22 | 0.03, 1.23 | -0.15, -0.78 | -0.16, -0.81 | 1.23 | up_si_eckb |
| ff_n40C_1v89 | -0.07, 0.39 | -0.06, 0.40 | -0.04, -0.37 | -0.04, -0.38 | 0.40 | up_si_eckb |
| ff_100C_1v71 | 0.01, 0.65 | 0.01, 0.66 | -0.10, -0.59 | -0.10, -0.60 | 0.66 | up_si_eckb |

The figure fell at every corner, from 0.77 to 0.69 ps at tt, 1.44 to 1.23 ps at ss_100C_1v71 and 0.44 to 0.40 ps at ff against the Results table, and by a quarter at ss −40 °C. At ff_100C_1v71, where the lane bench of make crossed also runs, it gave 0.66 ps against that record's 0.72 ps.

The clock path was characterised with `python3 benches/characterise.py --out build/char/VERSION/CORNER --corner CORNER` before and after the change, and its rows were read from the phase tables with `link.interpolator_figures`, as the lane bench reads them. The rows hold the INL at 15° or less, 64 rising steps and the spacing error at 9° or less. The duty cycle has no row. It is the mean over the sweep from 20 ns on of the high time of dck through vdd/2, read from the sweep's waveforms outside the bench (dckb, eck and eckb agree within 0.03%).

| Corner | Buffer | clkbuf_inl_deg | clkbuf_rising_steps | clkbuf_spacing_error_deg | clkbuf_dnl_deg | dck duty cycle (%) | clkbuf_delay_ps_sd0 |
|---|---|---|---|---|---|---|---|
| tt_027C_1v80 | before | 3.21 | 64 | 0.34 | 1.53 | 51.72 | 418.6 |
| tt_027C_1v80 | after | 3.18 | 64 | 0.31 | 1.50 | 50.59 | 398.8 |
| ss_100C_1v71 | before | 2.82 | 64 | 0.46 | 1.97 | 51.75 | 542.6 |
| ss_100C_1v71 | after | 2.99 | 64 | 0.48 | 1.86 | 50.22 | 513.4 |
| ss_n40C_1v71 | before | 3.02 | 64 | 0.40 | 1.78 | 55.50 | 516.9 |
| ss_n40C_1v71 | after | 3.01 | 64 | 0.37 | 1.49 | 52.12 | 480.2 |
| ff_n40C_1v89 | before | 4.35 | 64 | 0.40 | 1.96 | 51.38 | 318.1 |
| ff_n40C_1v89 | after | 4.36 | 64 | 0.37 | 2.03 | 50.64 | 305.9 |

Every clock buffer row stays met, and the INL moves by at most 0.17°. The interpolators and the buffer's input stages are unchanged, and their figures differ by at most 0.02° in INL, 0.10° in spacing and 0.7 mV in swing, which is the sweep's own scatter. The stronger inverter also brings the duty cycle nearer to 50%, most at ss −40 °C, and shortens the buffer's delay by 12 to 37 ps. The slicer and lane figures that follow from that delay were not rerun, so the change is taken only after the whole sign-off run.

# Run time

CI runs `.ci/run`, which installs the missing packages, runs `make check` and prints the CPU ledger. CI has 120 minutes, and the machine kind promises 2 cores. The whole `.ci/run` must therefore finish within 75 minutes when pinned to two cores on this machine, so that a machine 1.5 times slower still fits. The specification aims CI at 30 minutes, which the run meets on eight cores (section Every bench simulating what it prints).

## Cores

signoff starts one bench per CPU of its affinity and never reads the cgroup's CPU quota. A runner whose two cores come from a quota alone would start too many benches, and the long benches would reach their time-outs. `.ci/run` therefore prints the cores it has (the affinity and any CPU quota of its cgroup), pins itself with `taskset` to the smaller, and starts again. It stops with an error if `taskset` is missing or if pinning did not reduce the CPUs.

CPU time moves with the load on the machine, so a change in run time is judged by the wall time of a clean-clone `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`) with the other cores idle.

## Ledger

`make ledger` prints the ledger of the last test and sign-off run from the CPU times in `build/cpu/`. A command bench reports its own CPU time (`bench_cpu_s`), and the rest of the sign-off run is taken as the difference. `.ci/run` times a fixed loop (`tools/speed_probe.sh`) on the first core of its affinity at its start and end, and the ledger also gives each part per second of the loop's mean time, so that runs on different days can be compared. The README gives the ledgers of the runs that compare the shared results with their removal. The earlier ones, all pinned to two cores with an empty HOME, were these (CPU minutes):

| Part | 2c7543c | b365ca3 | 65a1057 | 5857e32 | bc4c704 |
|---|---|---|---|---|---|
| Project tests and their builds (`make test`) | 1.6 | 1.9 | 1.9 | 1.8 | 1.5 |
| Drawn CTLE stage (`signoff run signoff/ctle.toml`) | 0.6 | 0.6 | 0.6 | 0.5 | 0.4 |
| lane, tt / ss / ff (both modes from b365ca3 on) | 18.1 / 20.8 / 21.9 | 41.1 / 48.0 / 45.8 | 40.5 / 38.3 / 36.9 | 47.2 / 49.6 / 43.5 | 31.2 / 32.0 / 28.2 |
| lane_short, tt / ss / ff | 24.8 / 27.7 / 26.1 | in lane | in lane | in lane | in lane |
| model, tt / ss / ff | 6.6 / 6.3 / 5.1 | 6.8 / 6.7 / 7.4 | 21.1 / 20.7 / 21.2 | 18.9 / 18.8 / 20.2 | 11.7 / 11.4 / 12.2 |
| logic | 5.7 | 6.6 | 0.1 | 0.2 | 0.1 |
| pi, tt / ss / ff | 7.2 / 8.0 / 7.9 | outside sign-off | outside sign-off | outside sign-off | outside sign-off |
| Fault cdr_vote_swapped (logic bench) | 6.4 | 6.8 | 0.3 | 0.3 | 0.2 |
| Fault slicer_pair_width (model bench) | 7.2 / 6.3 / 7.6 (tt / ss / ff) | 6.7 (tt alone) | 21.3 (tt alone) | 3.1 (tt alone) | 1.6 (tt alone) |
| Fault term_leg_length, deck benches, fault builds and signoff itself | 6.4 | 6.6 | 6.0 | 6.2 | 3.9 |
| Whole `signoff run signoff/rx.toml` | 220.0 | 182.5 | 206.5 | 208.0 | 132.5 |
| Wall time of the whole `.ci/run` | 133.0 minutes | 98.8 minutes | 111.5 minutes | 113.0 minutes | 72.5 minutes |

The unchanged commit 2c7543c ran on cores 6 and 7 while the other six cores ran development jobs, and ended in `SIGNOFF FAIL` only because the moved figures of the lock were missing. Commit b365ca3 ran with the other cores idle. Commit 65a1057 ran while `make crossed` used four other cores for the first 45 minutes and one lane bench ran on six cores for about 25 minutes. Commit 5857e32 ran while OpenROAD runs of other work ran one at a time on core 7. Commit bc4c704, the last before the registered logic and its flow, ran beside development jobs on the other six cores, and the same loop timed on cores 0 and 1 took 2.260, 3.001 and 2.484, 2.387 s before and after it (52.3 sign-off CPU minutes per second of the loop). The first four runs did not time the fixed loop, and the loop took between 1.27 and 3.00 s on idle cores during that work, so their figures compare only roughly with later ones.

## Cuts to the run

Until 65a1057, every bench that trains on the model characterised the blocks at its own corner, because benches shared no results. In the fc1c9a0 run the characterisation ran 14 times: model, lane and lane_short at three corners each, the logic bench, the fault that reruns the logic bench, and the slicer fault's three reruns of the model bench. Three changes cut that to nine and take the pi bench's three sweeps out of the run.

- The lane bench runs both modes. It characterises once at its corner and trains once for both channels, then runs the two transistor lanes side by side, each in its own run folder with one ngspice thread. The two modes were separate benches, `lane` and `lane_short`, before.
- The pi bench has left sign-off, and the model bench printed the interpolator rows from the characterisation's own clock-path sweep (note "Interpolator rows from the characterisation"). The lane bench prints them now, from its own characterisation at every corner.
- The slicer fault aims at the project row tracking_typical, the tracking row at tt alone, so it reruns one bench at tt instead of at three corners. The fault still moves a row of the model. Every other row of the model reads the lane bench, and tracking_typical was the model bench's only row until the logic bench, which characterises at tt anyway, took it over (section Every bench simulating what it prints).

## Every bench characterises for itself

Benches share no results and write no cache. The lane and logic benches each characterise the blocks in their own run folder, and a planted fault's rerun simulates every deck again on the faulted copy. The lane bench runs the interpolators' memory deck (note "Interpolator code memory") beside its characterisation. Until commit 5786124, `benches/char_tables.py` copied one bench's tables into the others at the same corner, and `benches/deck_cache.py` kept each deck's results under `build/char_cache` for later benches and the faults' reruns. Both were removed because a figure of one bench then came in part from another bench's simulation, and a key that missed an input (a kit file replaced by one of the same size and time, a setting that ngspice reads from its environment) returned another design's results without a warning.

## Checks of the cut

Each cut was checked against the run of the unchanged commit 2c7543c pinned to two cores, whose benches printed every figure before signoff failed on the moved ones. The sign-off run of commit 31021fd on a clean clone (`make check`, pinned to six cores while the unchanged commit ran on the other two) is the run that was compared.

| Check | Result |
|---|---|
| Long-mode figures of the lane bench against the old lane bench, at tt, ss and ff | Every figure the same, but the sampling offset at ss (−0.0691 UI before, −0.0690 UI now) |
| Short-mode figures (`short_` names) against the old lane_short bench, at tt, ss and ff | Every figure the same |
| Model bench at tt, ss and ff | The same trained codes, and every figure within 0.9 % (the deviation at ss moved from 0.1021 to 0.1030 UI, the error rate's decades by 0.6 % or less) |
| Characterised sampling instants | Within 0.46 ps of the unchanged deck's, below the 1 ps that the note "Clock path sweep of the characterisation" allows |
| Interpolator rows | PI INL within 0.15° and the same 64 rising steps at every corner, clock buffer INL within 1° (note "Interpolator rows from the characterisation") |
| Planted faults | All three caught, the slicer fault by tracking_typical at 0 decades at tt |

The model's figures moved because the characterisation's sweep deck now has a supply branch for each interpolator, which changes the order of its matrix, and device bypass then moves each crossing a little.

Since the rows moved to the lane bench, the lane bench at each corner runs the memory deck beside its characterisation, and the model bench runs the characterisation and the model at tt alone. On the tree of commit afc9667, `signoff sim signoff/rx.toml lane --corner tt_027C_1v80` pinned to three cores (2 to 4, beside the model bench at the same corner for its first 4.4 minutes and other work on cores 5 to 7), with a cache folder of its own so that it reused no table or deck, took 19.3 minutes of wall time and printed `bench_cpu_s` 2003.5 (33.4 CPU minutes): 233.6 CPU s of characterisation, 319.0 of the memory deck beside it, 25.4 of the model and 620.0 and 804.7 of the long and short transients. The model bench took 259.6 CPU s. These cores were faster than in the 5857e32 run, where the memory deck took about 11 CPU minutes and the same two transients 1249 and 1546 CPU s, so the figures are not a two-core ledger.

## KLU for the clock-path sweep

The clock-path sweep is solved with KLU instead of the default sparse solver, which took 220 to 240 CPU seconds a corner instead of 402 to 425 and moved the sampling instants by at most 0.40 ps. KLU was slower on the slicer and memory decks, which keep the sparse solver (note "Run time of the characterisation", section KLU for the clock-path sweep). The model bench at tt then gave the same trained codes and every figure within 0.5 %, apart from the interpolator's DNL and spacing error, which moved by 0.05° and 0.02°. The lane's own solver settings were tried again and none was taken (note "Lane transient solver settings").

## Attempts on the two-core time

Four changes have been recorded against the 75 minutes.

| Attempt | Two-core run | Result |
|---|---|---|
| One lane bench for both modes, the interpolator rows from the characterisation, the slicer fault at tt alone | b365ca3, 98.8 minutes | 133.0 minutes for the unchanged commit beside busy cores, 76 minutes for it on an idle machine before |
| The two lane transients one after the other on two cores | not landed | slower, taken back (note "Lane run time on two cores") |
| The deck cache, KLU in the sweep, and five solver settings of the lane transient | 5857e32, 113.0 minutes | 18 CPU minutes less for the slicer fault and about 9 less for the sweeps, on cores about a fifth slower; no lane setting taken |

A fourth change met the bar. The registered logic ran the model bench at tt alone, since the lane bench prints every other model figure, and the clean-clone run of 5786124 took 42.4 minutes pinned to two cores with the other cores idle, with its flow included (17.2 CPU minutes). Cores were faster in that session than in the 5857e32 run (the fixed loop took 1.46 to 1.62 s), so part of the cut is the machine's. The run of bc4c704 made the same way in the same session as the flow work, beside busy cores, took 72.5 minutes, within the bar as well.

## Where the lane transient's time goes

The figures below come from the schematic lane with the extracted CTLE stage at tt_027C_1v80, in long mode, at commits 28d7c46 to 13fbaba, which add the two make targets below, their tests and documents to f7ac6e7 and leave the lane and its bench as they are. Each ngspice run had one thread and its own core, while other work ran on cores 2 to 7 throughout.

### One whole transient

`make transient-cost` runs the lane bench's long-mode transient alone at the long-mode codes of `benches/lane_codes.csv` (boost 20, PI code 56), pinned to one core, and adds a row to the record "Cost of one lane transient". These are the figures of the current design before any change to the interpolators or the demultiplexers.

| Figure | Value |
|---|---|
| Command | `taskset -c 0 make transient-cost CORNER=tt_027C_1v80` (core 0, beside an earlier profile pass on core 1) |
| Transient CPU time | 399.0 s |
| Checked bits | 256 |
| CPU time a checked bit | 1.56 s |
| Newton iterations | 116,767 |
| Time points (rejected) | 22,875 (723) |
| Matrix load, the transistors' evaluation | 254.5 s of 394.2 s of analysis (65 %) |
| Bit errors, eye height and width | 0, 729.7 mV, 0.874 UI |

A second run on the same core 15 minutes later, at the codes that the logic trained to on the model in the sign-off run of 5857e32 (`BOOST=16 CODE=53`), took 284.1 CPU s (1.11 s a bit) for 120,506 Newton iterations. It gave the same eye as that sign-off run's transient (579.4 mV, 0.917 UI and 11.749 pJ/bit), so the design has not moved. It needed 3 % more iterations and 29 % less time, so the difference between the two runs comes from the core's speed and not from the codes. Compare CPU times only between runs made side by side.

### Block by block

`make transient-profile` simulates the same deck, with the same options, up to 20 ns after the data reaches the pads (14.21 to 34.21 ns). ngspice stops at the start of that window, prints `rusage all`, resumes and prints it again at the end, so the window's CPU seconds, Newton iterations and time points are the differences between the two reports. The first run, the baseline, is the lane as it is, and it records every net that passes between the blocks. Each copy then replaces one block by its load:

- the gate capacitance of the block's transistors on every net that it shares with the rest of the lane, estimated as two thirds of W·L at 8.3 fF/µm² plus 0.6 fF/µm of overlap,
- a resistor that sinks the 50 µA of each bias net (`iref` and the `ib_` nets) at the baseline's mean voltage,
- a B source on each net that the rest of the lane needs from the block, replaying the baseline's own waveform without breakpoints,
- 1 GΩ to ground on every other net of the block.

The loads of the pads and the termination are passive and are left out, so the channel ends open in those two copies, which changes nothing that the rest of the lane sees. The four demultiplexers drive only the bench, so their copy drives nothing.

The same baseline deck took between 31.4 and 40.8 CPU s in one pass, always with 15,639 Newton iterations, and two consecutive runs differed by up to 23 %, because the speed of this machine's cores follows the load on the others. `perf` finds no instruction counter on this machine, so the work cannot be counted directly. Every copy is therefore run between two baseline runs and compared with their mean, and the pass was made three times: twice on core 1 (the second time beside the third pass) and once on core 0. A share below about 10 % lies within the scatter.

| Block | Instances | Transistors | Share, passes 1 to 3 | Mean share | Newton iterations | Circuit equations |
|---|---|---|---|---|---|---|
| none (baseline) | | 1,607 in all | 31.4 to 40.8 CPU s a window | | 15,639 | 9,071 |
| pads | xpadp, xpadn | 0 (4 diodes) | 21.1, 19.3, 19.9 % | 20.1 % | 11,330 | 9,069 |
| termination | xterm | 0 | 19.3, 19.3, 14.2 % | 17.6 % | 12,540 | 9,070 |
| bias | xbias | 16 | −9.7, 13.0, −9.5 % | −2.1 % | 15,622 | 8,900 |
| CTLE | xctle | 48 | 20.4, 33.8, 21.3 % | 25.2 % | 11,367 | 8,780 |
| slicers | xsd0, xsd1, xse0, xse1 | 112 | −14.1, 7.5, 3.0 % | −1.2 % | 15,079 | 8,471 |
| clk_in | xclkin | 7 | 1.4, 2.1, −7.5 % | −1.3 % | 16,870 | 9,018 |
| data interpolator | xpid | 437 | 31.2, 33.5, 26.1 % | 30.3 % | 14,839 | 6,748 |
| edge interpolator | xpie | 437 | 32.0, 36.0, 32.5 % | 33.5 % | 14,754 | 6,748 |
| data clock buffer | xcbd | 32 | 5.9, −13.2, −12.2 % | −6.5 % | 15,737 | 8,885 |
| edge clock buffer | xcbe | 32 | 10.3, 3.9, 8.4 % | 7.5 % | 15,514 | 8,885 |
| divider and its load | xdivd, xloade | 106 | 4.1, 2.6, 21.0 % | 9.2 % | 14,923 | 8,504 |
| demultiplexers | xdmd0, xdmd1, xdme0, xdme1 | 380 | 28.6, 32.3, 33.8 % | 31.6 % | 14,611 | 6,943 |

A share is the CPU time that the copy saved against the two baseline runs beside it. The iterations and equations are the same in every pass. Matrix load took 61 to 66 % of every window's analysis time.

Each interpolator takes about a third of the window, and so do the four demultiplexers. Their copies save 26 to 36 % with only 5 to 7 % fewer Newton iterations, so the time goes into their own transistors (27 % and 24 % of the lane's) and into the 2,100 to 2,300 equations that they add to every factorisation. These three blocks are where a cut in the transistor count pays.

The pads, the termination and the CTLE hold 48 transistors and 4 diodes between them, yet each of their copies saves 14 to 34 % because the window then needs 20 to 28 % fewer Newton iterations. Each of these copies breaks the data path from the channel to the slicer inputs, so the extra iterations belong to that path, but the device that sets them was not isolated. The other blocks (bias, slicers, clk_in, both clock buffers and the divider) lie within the scatter. The clk_in copy needs 8 % more iterations and twice the rejected steps of the baseline, because its replayed phases carry no breakpoints, so it says nothing about the cost of clk_in itself.

The shares of the single copies do not add up to 100 %. A copy saves its block's own evaluation, its equations in every factorisation and any iterations that it costs the whole circuit, and the front end's copies save iterations of the whole lane. The interpolators' and the demultiplexers' shares do roughly add, as two more copies show that replace them together, each run twice on core 1 with core 0 idle (`taskset -c 1 make transient-profile CORNER=tt_027C_1v80 BLOCKS=pi_data+pi_edge,pi_data+pi_edge+demux`, commit 02acad5).

| Blocks replaced | Transistors | Share, two passes | Newton iterations | Circuit equations |
|---|---|---|---|---|
| both interpolators | 874 | 58.4, 64.2 % | 15,161 | 4,425 |
| both interpolators and the demultiplexers | 1,254 | 78.5, 82.0 % | 14,688 | 2,297 |

Those 1,254 transistors are 78 % of the lane's, so for these blocks the cost follows the transistor count. The 353 transistors that remain (the front end, the slicers and the clock path apart from the interpolators) take about a fifth of the window.

These figures were made by these commands, at commit 13fbaba, with other work on cores 2 to 7 throughout:

| Pass | Command | Beside it |
|---|---|---|
| 1 | `taskset -c 1 make transient-profile CORNER=tt_027C_1v80` | core 0 idle but for a one-minute `make test` |
| 2 | `taskset -c 1 make transient-profile CORNER=tt_027C_1v80 PROFILE_RUN=build/transient_profile/pass3_core1` | pass 3 on core 0 |
| 3 | `taskset -c 0 make transient-profile CORNER=tt_027C_1v80 PROFILE_RUN=build/transient_profile/pass4_core0` | pass 2 on core 1 |

An earlier pass at commit 456ecc4, with a baseline run only after every fourth copy, gave the same iterations and is left out, since its baselines moved from 54.2 to 32.2 CPU s.

## Every bench simulating what it prints

Once the shared tables and the deck cache were removed, every model, logic and fault bench characterised for itself, which costs about 2 CPU minutes each. Six levers were tried to pay for it.

| Lever | Result | Record |
|---|---|---|
| One quadrant select for each interpolator, ahead of or behind 16 cells of 11 devices | Not taken. Every variant missed pi_memory at tt (6 to 56 ps against 3 ps), because swapping the shared lines at a sign change kicks clk_in's outputs | note "Interpolator with one quadrant select" |
| Memory decks whose cases end on the first code that loads a new sign | Taken for what they measure. Four end codes need four reference codes, so the two decks took 5 to 30 % more CPU time than the old deck on the same core | note "Interpolator code memory" |
| Demultiplexer samples held on ck2 and ck4b, 8 flops of the lane at 1 GHz instead of 20 | Taken, for 0.21 pJ/bit less at tt. The transient's CPU time did not move | note "Demultiplexer on slower clocks" |
| The lane transient's step capped at 20 ps instead of 10 ps, and 288 UI instead of 304 in short mode | Taken. The cap saved 13 % of each transient in both modes at tt, side by side on idle cores, and the short run compares 256 bits instead of 272. Every row stayed met at the three corners and both crossings, with the eyes within 0.9 % and the sampling offsets within 0.0042 UI | note "Lane transient solver settings" |
| tracking_typical read from the logic bench, which characterises at tt and now also trains and tracks on the model there, and no model bench | Taken. One characterisation fewer a run, about 2 CPU minutes, and the slicer fault reruns the logic bench, which it fails at 0 decades | this section |
| The stock flow without its incremental repair after global route, on one thread, and with the metric reports of the final stage alone | Taken, every flow row met | note "Flow run time" |

`make transient-cost CORNER=tt_027C_1v80 BOOST=16 CODE=53` ran the long-mode transient at the trained codes on the tree before the demultiplexer change (e7fe778, whose circuits are those of 5786124) and on f602846, side by side on cores 0 and 1 with the other cores idle, then again with the cores swapped. Each pair gave the same time to within 0.2 %: 270.6 and 270.6 CPU s, then 292.0 and 292.5 CPU s, that is 1.06 and 1.14 CPU s a checked bit (record "Cost of one lane transient"). Every lane transient of the f602846 sign-off run took 1.10 to 1.74 CPU s a checked bit, under the aim of 2, on cores where the fixed loop took about 1.55 s.

The clean-clone run of f602846, the first without shared results, took more sign-off CPU time per second of the fixed loop and more wall time than 5786124, which still shared them (README, section CPU time). The last three levers of the table came after it.

Commit 0843df9 holds every lever that was taken. Its clean-clone run pinned to two cores with the other cores idle took 43.0 minutes in an earlier session, with 71.8 sign-off CPU minutes and the loop at 1.493, 1.547 and 1.628, 1.741 s before and after (44.8 CPU minutes per second of the loop), and its lane transients took 1.05 to 1.50 CPU s a checked bit. In a later session the unchanged commit 5786124 and then 0843df9 ran the same way, one after the other, and the README gives both ledgers (section CPU time). 0843df9 took less sign-off CPU time per second of the loop than 5786124 but more wall time, with the loop 24 % slower on average during its run. Its lane transients took 1.64 to 2.16 CPU s a checked bit on those cores, the short-mode runs at ss and tt above the aim of 2.

Two runs one after the other leave the wall time to the cores' speed at the time, so both commits then ran at the same time on equal cores: 5786124 on cores 0 and 1 and 0843df9 on cores 2 and 3, each a clean clone with an empty HOME, with cores 4 to 7 idle. 0843df9 took 62.7 minutes and 112.5 sign-off CPU minutes (59.6 minutes of sign-off), and 5786124 took 65.8 minutes and 124.5 (62.8 minutes of sign-off). Both ended `SIGNOFF PASS`, and each printed the same figures as its run alone. Side by side, the commit whose benches simulate everything they print is 3.1 minutes and 10 % of the sign-off CPU time faster than the one that shared results. The loop timed just before them took 2.429, 1.759 s on cores 0 and 1 and 1.778, 2.389 s on cores 2 and 3, and just after each run 1.768, 1.851 s and 3.114, 3.343 s, the last two while 5786124 still ran, so the loop alone cannot rank runs made minutes apart.

The 75 minutes are met in every run, and the README gives the eight-core run of 0843df9 beside the specification's aim of 30 minutes.

## Trim sweep and trimmed runs

The trim sweep adds two decks to every characterisation, and the trimmed bathtub adds two calibrations and four tracking runs to every `rxmodel model`. In the lane bench of `signoff sim signoff/rx.toml lane --corner tt_027C_1v80` on commit d1b38dc, the sweep took 42.6 of the characterisation's 385.7 CPU s and the model command 29.4 CPU s. On the same tables the model command took 25.4 CPU s against 17.5 s for the command before the trimmed runs (note "Trim sweep in the characterisation"). A sign-off run characterises at the lane's three corners, in the logic bench and in the two faults that rerun the logic bench, and runs the model command in each of those benches, so it costs about 5 CPU minutes more.

## Earlier work

The note "Lane bench run time and resampling" records how the lane transient was profiled and which simulator settings were kept. The note "Run time of the characterisation" records the cuts to the characterisation, and "Interpolator bench run time" those to the clock-path sweep.

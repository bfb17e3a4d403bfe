# Run time

CI runs `.ci/run`, which installs the missing packages, runs `make check` and prints the CPU ledger. CI has 120 minutes, and the machine kind promises 2 cores. The whole `.ci/run` must therefore finish within 75 minutes when pinned to two cores on this machine, so that a machine 1.5 times slower still fits. The specification's aim of 30 minutes for CI can only be met on 8 cores if the run's longest bench allows it.

## Cores

signoff starts one bench per CPU of its affinity and never reads the cgroup's CPU quota. A runner whose two cores come from a quota alone would start too many benches, and the long benches would reach their time-outs. `.ci/run` therefore prints the cores it has (the affinity and any CPU quota of its cgroup), pins itself with `taskset` to the smaller, and starts again. It stops with an error if `taskset` is missing or if pinning did not reduce the CPUs.

CPU time moves with the load on the machine, so a change in run time is judged by the wall time of a clean-clone `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`) with the other cores idle.

## Ledger

`make ledger` prints the ledger of the last test and sign-off run from the CPU times in `build/cpu/`. A command bench reports its own CPU time (`bench_cpu_s`), and the rest of the sign-off run is taken as the difference. `.ci/run` times a fixed loop (`tools/speed_probe.sh`) on the first core of its affinity at its start and end, and the ledger also gives each part per second of the loop's mean time, so that runs on different days can be compared. The README gives the ledgers of the last two clean-clone runs. The earlier ones, all pinned to two cores with an empty HOME, were these (CPU minutes):

| Part | 2c7543c | b365ca3 | 65a1057 | 5857e32 |
|---|---|---|---|---|
| Project tests and their builds (`make test`) | 1.6 | 1.9 | 1.9 | 1.8 |
| Drawn CTLE stage (`signoff run signoff/ctle.toml`) | 0.6 | 0.6 | 0.6 | 0.5 |
| lane, tt / ss / ff (both modes from b365ca3 on) | 18.1 / 20.8 / 21.9 | 41.1 / 48.0 / 45.8 | 40.5 / 38.3 / 36.9 | 47.2 / 49.6 / 43.5 |
| lane_short, tt / ss / ff | 24.8 / 27.7 / 26.1 | in lane | in lane | in lane |
| model, tt / ss / ff | 6.6 / 6.3 / 5.1 | 6.8 / 6.7 / 7.4 | 21.1 / 20.7 / 21.2 | 18.9 / 18.8 / 20.2 |
| logic | 5.7 | 6.6 | 0.1 | 0.2 |
| pi, tt / ss / ff | 7.2 / 8.0 / 7.9 | outside sign-off | outside sign-off | outside sign-off |
| Fault cdr_vote_swapped (logic bench) | 6.4 | 6.8 | 0.3 | 0.3 |
| Fault slicer_pair_width (model bench) | 7.2 / 6.3 / 7.6 (tt / ss / ff) | 6.7 (tt alone) | 21.3 (tt alone) | 3.1 (tt alone) |
| Fault term_leg_length, deck benches, fault builds and signoff itself | 6.4 | 6.6 | 6.0 | 6.2 |
| Whole `signoff run signoff/rx.toml` | 220.0 | 182.5 | 206.5 | 208.0 |
| Wall time of the whole `.ci/run` | 133.0 minutes | 98.8 minutes | 111.5 minutes | 113.0 minutes |

The unchanged commit 2c7543c ran on cores 6 and 7 while the other six cores ran development jobs, and ended in `SIGNOFF FAIL` only because the moved figures of the lock were missing. Commit b365ca3 ran with the other cores idle. Commit 65a1057 ran while `make crossed` used four other cores for the first 45 minutes and one lane bench ran on six cores for about 25 minutes. Commit 5857e32 ran while OpenROAD runs of other work ran one at a time on core 7. None of these runs timed the fixed loop, and the loop took between 1.27 and 3.00 s on idle cores during that work, so their figures compare only roughly with later ones.

## Cuts to the run

Until 65a1057, every bench that trains on the model characterised the blocks at its own corner, because benches shared no results. In the fc1c9a0 run the characterisation ran 14 times: model, lane and lane_short at three corners each, the logic bench, the fault that reruns the logic bench, and the slicer fault's three reruns of the model bench. Three changes cut that to nine and take the pi bench's three sweeps out of the run.

- The lane bench runs both modes. It characterises once at its corner and trains once for both channels, then runs the two transistor lanes side by side, each in its own run folder with one ngspice thread. The two modes were separate benches, `lane` and `lane_short`, before.
- The pi bench has left sign-off, and the model bench printed the interpolator rows from the characterisation's own clock-path sweep (note "Interpolator rows from the characterisation"). The lane bench prints them now, from its own characterisation at every corner.
- The slicer fault aims at the project row tracking_typical, the tracking row at tt alone, so it reruns the model bench once instead of at three corners. The fault still moves a row of the model. Now that every other row of the model reads the lane bench, tracking_typical is the model bench's only row and the model bench runs at tt alone in the sign-off run too.

## Every bench characterises for itself

Benches share no results and write no cache. The model, lane and logic benches each characterise the blocks in their own run folder, and a planted fault's rerun simulates every deck again on the faulted copy. The lane bench runs the interpolators' memory deck (note "Interpolator code memory") beside its characterisation. Until commit 5786124, `benches/char_tables.py` copied one bench's tables into the others at the same corner, and `benches/deck_cache.py` kept each deck's results under `build/char_cache` for later benches and the faults' reruns. Both were removed because a figure of one bench then came in part from another bench's simulation, and a key that missed an input (a kit file replaced by one of the same size and time, a setting that ngspice reads from its environment) returned another design's results without a warning.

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

## Earlier work

The note "Lane bench run time and resampling" records how the lane transient was profiled and which simulator settings were kept. The note "Run time of the characterisation" records the cuts to the characterisation, and "Interpolator bench run time" those to the clock-path sweep.

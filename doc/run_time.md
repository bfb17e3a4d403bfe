# Run time

CI runs `.ci/run`, which installs the missing packages, runs `make check` and prints the CPU ledger. CI has 120 minutes, and the machine kind promises 2 cores. The whole `.ci/run` must therefore finish within 75 minutes when pinned to two cores on this machine, so that a machine 1.5 times slower still fits. The specification's aim of 30 minutes for CI can only be met on 8 cores if the run's longest bench allows it.

## Cores

signoff starts one bench per CPU of its affinity and never reads the cgroup's CPU quota. A runner whose two cores come from a quota alone would start too many benches, and the long benches would reach their time-outs. `.ci/run` therefore prints the cores it has (the affinity and any CPU quota of its cgroup), pins itself with `taskset` to the smaller, and starts again. It stops with an error if `taskset` is missing or if pinning did not reduce the CPUs.

CPU time moves with the load on the machine, so a change in run time is judged by the wall time of a clean-clone `.ci/run` pinned to two cores (`taskset -c 0,1 bash .ci/run`) with the other cores idle.

## Ledger

`make ledger` prints the ledger of the last test and sign-off run from the CPU times in `build/cpu/`. A command bench reports its own CPU time (`bench_cpu_s`), and the rest of the sign-off run is taken as the difference. The README gives the ledgers of four clean-clone `.ci/run` runs pinned to two cores: the unchanged commit 2c7543c (133.0 minutes, 222 CPU minutes, with the other six cores busy), commit b365ca3 (98.8 minutes, 185 CPU minutes, other cores idle), commit 65a1057 (111.5 minutes, 209 CPU minutes, with `make crossed` on four other cores for its first 45 minutes) and commit 5857e32 (113.0 minutes, 210 CPU minutes, with OpenROAD runs one at a time on another core).

These two-core figures miss the 75 minutes that the run must keep on this machine, and they stand in `signoff/pending` as `cpu_budget`. In the 5857e32 run each model bench took 19 to 20 CPU minutes, about 8 for the shared characterisation and about 11 for the interpolator's code-memory deck, and each lane bench 44 to 50 CPU minutes, almost all in its two transients. The same six transients took 21 % more CPU time than in the 65a1057 run, with the same decks and figures, so the cores were slower. The note "Lane run time on two cores" records the attempt to run the two transients one after the other, which made the run longer and was taken back. The speed of this machine's cores moved by up to a factor of 1.9 during that work, so two-core figures from different sessions cannot be compared closely.

No `.ci/run` of this change ran on 8 cores. Its `make check` on six cores (commit 31021fd, beside the unchanged commit's run on the other two) took 42 minutes and 170 CPU minutes. The specification's aim of 30 minutes for CI stays unmet, because the lane bench at one corner alone took 26 to 29 minutes of wall time in that run.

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

Three attempts have been recorded against the 75 minutes.

| Attempt | Two-core run | Result |
|---|---|---|
| One lane bench for both modes, the interpolator rows from the characterisation, the slicer fault at tt alone | b365ca3, 98.8 minutes | 133.0 minutes for the unchanged commit beside busy cores, 76 minutes for it on an idle machine before |
| The two lane transients one after the other on two cores | not landed | slower, taken back (note "Lane run time on two cores") |
| The deck cache, KLU in the sweep, and five solver settings of the lane transient | 5857e32, 113.0 minutes | 18 CPU minutes less for the slicer fault and about 9 less for the sweeps, on cores about a fifth slower; no lane setting taken |

The 75 minutes are out of reach without weakening what the run checks. The six lane transients alone take 115 to 138 CPU minutes, 58 to 69 minutes on two cores. Their length is set by the rows that need 254 checked bits after the long channel's 19 ns of flight and settling, and their cost by the lane's 1600 transistors, whose evaluation takes 70 % of each run. The three memory decks add about 32 CPU minutes and the characterisations about 24, which brings the run to about 180 CPU minutes, or 90 minutes on two cores. The row stays pending with its best figure, 98.8 minutes (b365ca3).

## Earlier work

The note "Lane bench run time and resampling" records how the lane transient was profiled and which simulator settings were kept. The note "Run time of the characterisation" records the cuts to the characterisation, and "Interpolator bench run time" those to the clock-path sweep.

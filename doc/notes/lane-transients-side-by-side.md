# Lane transients side by side on two cores

## Slower than the two benches it replaced

The lane bench first started its long-mode and short-mode transients at once, each in its own folder with one ngspice thread. signoff runs as many benches as there are cores, so on two cores two lane benches put four ngspice runs on two cores, and a model bench beside a lane bench put three. The clean-clone `.ci/run` of commit b365ca3 pinned to two cores, with the other six cores idle, took 98.8 minutes and 185 CPU minutes, against 76 minutes for the unchanged commit 2c7543c that the design review's F2 quotes for the same machine, although the run held five characterisations and three pi sweeps fewer.

Every process took longer in CPU time, not only in wall time. In that run the lane benches took 41.1, 48.0 and 45.8 CPU minutes (tt, ss, ff), where the unchanged commit's lane and lane_short benches together took 42.9 to 48.0 with the other six cores busy. The characterisation inside the lane bench at tt took 384 s, against 251 s in the unchanged commit's lane bench and 273 s in a lane bench run alone on two cores. The transients at tt took 903 s (long) and 1149 s (short), against 774 s and 1025 s with two transients on two cores.

## Fix

The bench now starts both transients at once only where its affinity holds four cores or more. On fewer it starts the long transient, and starts the short one either when the long one ends or once a core has stayed free for a minute (four readings 15 s apart of the runnable tasks in `/proc/loadavg`, not counting the bench's own process), which happens when the other benches have ended. It prints `lanes_side_by_side`, 1 when the two overlapped. `tests/cases/lane/agreement_cases.py` checks the core rule and the reading of the load file.

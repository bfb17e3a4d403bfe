# Lane run time on two cores

## Both modes in one bench

The lane bench starts its long-mode and short-mode transients at once, each in its own folder with one ngspice thread, after one characterisation and one training on the model. signoff runs as many benches as there are cores, so on two cores two lane benches put four ngspice runs on two cores. The clean-clone `.ci/run` of commit b365ca3 pinned to cores 0 and 1, with the other six cores idle, was green and took 98.8 minutes and 185 CPU minutes. The run of the unchanged commit 2c7543c pinned to cores 6 and 7, made in this work while the other six cores ran development jobs, took 133.0 minutes and 222 CPU minutes. The design review's F2 quotes 76 minutes for the unchanged commit on two cores with the other cores idle, on a machine of the same kind.

The lane benches took 41.1, 48.0 and 45.8 CPU minutes (tt, ss, ff), against 42.9 to 48.5 for the unchanged commit's lane and lane_short benches together. The lane bench saves the second characterisation and training, about 7 CPU minutes at each corner, but the transients and the characterisation took more CPU time than in the unchanged commit's run: at tt the characterisation took 384 s against 251 s, and the transients 903 s (long) and 1149 s (short) against 816 s and 1087 s.

## Transients one after the other

Four ngspice runs on two cores looked like the cause, so the bench was changed to start the short-mode transient only when the long-mode one ended, or once a core had stayed free for a minute, unless four cores or more were at hand (commit 73bf8d5). The clean-clone `.ci/run` of that commit pinned to cores 0 and 1 was stopped after 52 minutes, with the ff lane bench not yet started. Its lane benches' characterisations took 353 and 394 s and the long-mode transients 930 and 954 s, no less than with four runs on two cores, so the sharing of the cores was not the cause, and the serial transients only lengthened each lane bench. The change was taken back.

## Speed of the machine

A fixed Python loop pinned to single cores of this machine took 1.27 to 2.47 s from one run to the next and from core to core, with no steal time reported, so the speed of a core moved by up to a factor of 1.9 during this work. The two runs above and the run of the unchanged commit were made at different times on different cores, and their ratio carries that spread. The two-core figure of this change stays unmet against the 75 minutes that the run must keep on this machine, and `cpu_budget` in `signoff/pending` holds it.

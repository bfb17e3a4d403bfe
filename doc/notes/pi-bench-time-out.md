# Time-out of the pi bench

A clean-clone sign-off run of commit 74672e1 stopped the pi bench at all three corners after its 10 minutes of wall time, so the six PI and clock-buffer rows had no figure and the run ended with an error. The bench needs 10.7 to 11.1 CPU minutes on this machine today against 8.2 in the run of eb6bebc, and it runs beside the six lane benches, so 10 minutes of wall time no longer held it. Its time-out is now 30 minutes. The lane benches' time-out went from 40 to 60 minutes in the same change, because a lane transient that the pad diode stops late is repeated in full (`doc/notes/lane-bench-aborted-transient.md`). The next clean-clone run (55c6189) gave every PI row its figure.

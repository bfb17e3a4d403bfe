# Aborted lane transient

A trial lane run at the typical corner with `reltol=2e-3` stopped at 67.02 ns of 154 ns with "Timestep too small", naming the pad's diode_pd2nw_05v5 (long mode, schematic). ngspice still exited with status 0 and wrote the waveform up to that time. `rxmeasure bits` then compared the 10 words it found without complaint, and only the eye window, which reaches past the end of the file, stopped the bench. A shorter eye window would have let a partial run through.

The bench now reads the last time in `lane.txt` and fails when it falls short of the stop time. The looser reltol was dropped, as the same setting passed in other trials and so could fail at any corner without warning.

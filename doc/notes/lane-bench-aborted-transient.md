# Aborted lane transient

A trial lane run at the typical corner with `reltol=2e-3` stopped at 67.02 ns of 154 ns with "Timestep too small", naming the pad's diode_pd2nw_05v5 (long mode, schematic). ngspice still exited with status 0 and wrote the waveform up to that time. `rxmeasure bits` then compared the 10 words it found without complaint, and only the eye window, which reaches past the end of the file, stopped the bench. A shorter eye window would have let a partial run through.

The bench now reads the last time in `lane.txt` and fails when it falls short of the stop time. The looser reltol was dropped, as the same setting passed in other trials and so could fail at any corner without warning.

## Pad diode at typical, short mode

The sign-off run of the trained lane stopped again at the same diode, at 6.50 ns in short mode at tt (boost 5, code 6), with the default reltol. The same deck without the bias node sets ran through, and so did it with `rshunt=1e12` or with the trapezoidal rule, so the stop depends on the exact path of the solver rather than on the circuit. The bench now repeats a run that ends early with "Timestep too small", first with a 1e12 ohm shunt on every node (1 pA at 1 V) and then also with the trapezoidal rule, and prints `transient_attempts`. Any other early end, or one in the last attempt, still fails the bench. A repeated run costs the CPU time up to the stop.

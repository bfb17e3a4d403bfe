# Lane bench run time and resampling

The first lane deck capped the transient step at 2 ps, and a 20 ns slice of the long-channel lane took 426 CPU seconds, so a whole 160 ns run would have taken about an hour. The step sat at its cap almost everywhere (2,643 points in 5 ns). With the cap at 10 ps the error control still shortens the step at every edge, and the same 5 ns slice took 44 s instead of 95 s. KLU is also selected, as it beat the sparse solver. Removing the demultiplexers from a test slice nearly halved its time, so the demultiplexer was rebuilt from single-phase clocked flops (864 to 380 transistors), and the edge clock's dummy divider was cut down to the divider's input stage. A lane run now takes 14 to 20 CPU minutes.

The first complete run also showed two bench faults. `linearize` resampled the waveform at the 10 ps tran step, too coarse for the eye, so the deck now writes the simulator's own time points and rxmeasure interpolates them. The eye window ended exactly at the last time point, which rxmeasure rightly refused as outside the file, so the window now stops one UI earlier.

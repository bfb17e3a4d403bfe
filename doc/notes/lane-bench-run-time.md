# Lane bench run time and resampling

The first lane deck capped the transient step at 2 ps, and a 20 ns slice of the long-channel lane took 426 CPU seconds, so a whole 160 ns run would have taken about an hour. The step sat at its cap almost everywhere (2,643 points in 5 ns). With the cap at 10 ps the error control still shortens the step at every edge, and the same 5 ns slice took 44 s instead of 95 s. KLU is also selected, as it beat the sparse solver. Removing the demultiplexers from a test slice nearly halved its time, so the demultiplexer was rebuilt from single-phase clocked flops (864 to 380 transistors), and the edge clock's dummy divider was cut down to the divider's input stage. A lane run now takes 14 to 20 CPU minutes.

The first complete run also showed two bench faults. `linearize` resampled the waveform at the 10 ps tran step, too coarse for the eye, so the deck now writes the simulator's own time points and rxmeasure interpolates them. The eye window ended exactly at the last time point, which rxmeasure rightly refused as outside the file, so the window now stops one UI earlier.

## Where the time goes

In the clean-clone CI run each lane run took 22 to 35 CPU minutes, well over the plan. The committed deck was profiled with `rusage all` at the typical corner in long mode (run `a_save`, schematic). It differs from the committed deck only in saving the 24 written vectors, and its figures are identical to the reference.

| Quantity | Value |
|---|---|
| Transient CPU time | 1298 s |
| Device load | 999 s (77%) |
| LU factor, solve and truncation error | 110 s, 36 s and 32 s |
| Time points, of which rejected | 24,169, 795 |
| Newton iterations | 126,874 (5.2 a point) |
| Mean accepted step | 6.9 ps, against the 10 ps cap |
| Breakpoints | 1,611 |

Nearly all the time is spent evaluating the transistors, so the cost is the number of Newton iterations times the device count. The step is set mostly by the error control at the clock edges and only partly by the cap. The four pulse clock sources place 8 breakpoints every nanosecond (i0 and i180 share theirs), 1,296 in the run. The transmitter PWL adds 315 more at 10 ps either side of each bit transition, which miss the clocks' by 10 ps. At every breakpoint ngspice drops to first order and cuts the step to a tenth of the previous step or of the gap to the next breakpoint, so each 20 ps edge is entered with steps near 2 ps.

The clocked blocks set the cost, not the data. A window from 0 to 20 ns ran at 8.2 CPU s per ns against 8.0 for the whole run, although the data reaches the CTLE only after 14 ns. Short windows were also used to screen the tolerances (0 to 20 ns, long mode, typical, schematic).

| Window run | CPU (s) | Time points | Newton iterations |
|---|---|---|---|
| Committed settings | 164 | 2,937 | 14,070 |
| abstol=1e-10 | 154 | 2,942 | 14,270 |
| vntol=1e-5 | 161 | 2,939 | 14,118 |
| reltol=2e-3 | 135 | 2,775 | 11,677 |
| bypass=1 | 98 | 2,910 | 13,268 |

The current and voltage floors do not limit the Newton loop. Device bypass, which skips a transistor whose terminal voltages have not moved since its last evaluation, saved 40% at nearly the same iteration count, so many of the lane's transistors sit still between clock edges.

## Settings tried

Every run below is the whole long-mode lane at the typical corner on the schematic, with the codes of the recorded sweep (boost 20, PI code 56). CPU time is user plus system time of ngspice (of the whole bench for ref_tt_long), with four lane runs and other benches sharing the 8-core machine. Every completed run had no bit or edge errors. A candidate was accepted if its eye height and width and its energy agreed with the reference within 1%, and its sampling offsets within 0.01 UI.

| Run | Change from the committed bench | UI | CPU (s) | Points (rejected) | Iterations | Height (mV) | Width (UI) | dck, dckb offset (UI) | pJ/bit |
|---|---|---|---|---|---|---|---|---|---|
| ref_tt_long | none (reference) | 320 | 1334 | | | 718.9 | 0.896 | 0.0112, 0.0113 | 11.689 |
| reference cut to 304 UI | same waveform, shorter windows | 304 | | | | 720.0 | 0.896 | 0.0112, 0.0113 | 11.689 |
| a_save | save only the written vectors | 320 | 1298 | 24,169 (795) | 126,874 | 718.9 | 0.896 | 0.0112, 0.0113 | 11.689 |
| b_cap20 | a_save, step cap 20 ps | 320 | 1082 | 19,693 (2,509) | 107,754 | 711.3 | 0.894 | 0.0153, 0.0151 | 11.691 |
| c_trap | a_save, method=trap | 320 | 1198 | 22,594 (397) | 117,604 | 719.2 | 0.896 | 0.0092, 0.0093 | 11.687 |
| d_rel2 | a_save, reltol=2e-3 | 304 | 505 | stopped at 67 ns | | | | | |
| e_trap_rel2 | a_save, trap, reltol=2e-3 | 304 | 1084 | 21,040 (244) | 107,770 | 721.3 | 0.896 | 0.0094, 0.0094 | 11.686 |
| f_rel2_bpfree | d_rel2 with the transmitter and clocks as B sources without breakpoints | 304 | 968 | 17,953 (1,462) | 94,549 | 721.1 | 0.896 | 0.0125, 0.0124 | 11.689 |
| g_rel3 | a_save, reltol=3e-3 | 304 | 1065 | 21,031 (246) | 106,335 | 721.0 | 0.896 | 0.0118, 0.0119 | 11.689 |
| h_bypass | a_save, bypass=1 | 304 | 831 | 22,918 (731) | 118,086 | 719.8 | 0.893 | 0.0136, 0.0136 | 11.690 |

The 20 ps cap moved the eye height by 1.06%, so it was rejected. With reltol=2e-3 the transient stopped with "Timestep too small" at a pad diode, while the same tolerance with other settings ran through. A looser reltol was therefore not used, since it could fail at any corner without warning. The trapezoidal rule gained only 8%. Sources without breakpoints took fewer points but six times as many rejections as e_trap_rel2 and g_rel3, and they would change how the bench phases are written for every part that reads them.

## Chosen settings

The bench now runs `method=gear klu bypass=1` with the 10 ps cap, saves only the vectors that it writes, and prints `rusage all` into `ngspice.log`. It simulates 304 UI instead of 320. The warm-up (channel flight, 5 ns of CTLE settling and 4 ns of demultiplexer latency) is unchanged, so only the end of the compared window moves. `rxmeasure bits` counts 8 bits for every ck4 edge. On the long channel the window is then 128.8 ns, which holds at least 32 words (256 bits) at every corner, whereas 302 UI could leave 31 words (248 bits). Cutting the reference waveform at 304 UI moved no figure by more than 0.15%.

Device bypass was chosen because it gave the largest saving without loosening any tolerance. Against the reference cut to 304 UI it moved the eye height by 0.03%, the width by 0.36%, the energy by 0.01% and the sampling offsets by 0.0024 UI. The same settings were then run at the other corners and in short mode, each against a reference run of the committed settings at 320 UI (schematic, same codes). The references other than ref_tt_long saved only the written vectors, which leaves every figure unchanged and takes about 3% less time. The typical long-mode reference gives the CPU time of the whole bench, the others that of ngspice alone.

| Bench | Corner | Settings | CPU (s) | Bits | Edge checks | Height (mV) | Width (UI) | dck, dckb offset (UI) | pJ/bit |
|---|---|---|---|---|---|---|---|---|---|
| lane | tt_027C_1v80 | committed | 1334 | 272 | 136 | 718.9 | 0.896 | 0.0112, 0.0113 | 11.689 |
| lane | tt_027C_1v80 | chosen | 831 | 256 | 127 | 719.8 | 0.893 | 0.0136, 0.0136 | 11.690 |
| lane | ss_100C_1v71 | committed | 1266 | 272 | 136 | 854.6 | 0.828 | 0.2531, 0.2531 | 9.267 |
| lane | ss_100C_1v71 | chosen | 861 | 256 | 127 | 854.0 | 0.826 | 0.2504, 0.2504 | 9.267 |
| lane | ff_n40C_1v89 | committed | 1183 | 272 | 136 | 582.5 | 0.912 | -0.1871, -0.1871 | 14.948 |
| lane | ff_n40C_1v89 | chosen | 827 | 256 | 127 | 579.4 | 0.911 | -0.1823, -0.1823 | 15.043 |
| lane_short | tt_027C_1v80 | committed | 1500 | 288 | 141 | 806.7 | 0.937 | 0.0364, 0.0362 | 9.924 |
| lane_short | tt_027C_1v80 | chosen | 1070 | 272 | 135 | 807.2 | 0.937 | 0.0385, 0.0385 | 9.928 |

Every run had no bit or edge errors, and no figure moved by more than 0.64% or 0.005 UI. The largest moves were at ff_n40C_1v89, where the energy rose by 0.64% and the eye height fell by 0.54%, so check that corner first if you change the settings again. Short mode costs more than long mode with either setting (160,804 Newton iterations on 25,660 points with the committed settings). The trapezoidal rule with bypass took 1168 s in short mode at typical, more than gear with bypass, so it was not pursued.

With seven or eight busy cores the chosen settings took 14 to 18 CPU minutes a run, against 20 to 25 for the committed ones. With the 4-minute characterisation added, a run stays within 25 CPU minutes under that load. The bench prints the CPU time of its transient as `transient_cpu_s`, which you can take for the run-time ledger from a sign-off run.

# Clock path sweep of the characterisation

The characterisation sweeps the 64 codes as the pi bench does, but measures the rising crossing of all four slicer clocks and places each one from the i0 edge. The figures below come from the schematic at tt_027C_1v80.

## Code 0 before the clock path had settled

With the pi bench's 5 ns of settling, the step from code 63 to code 64 (code 0 plus 1000 ps) came out at 8.2 ps for dck and -0.2 ps for dckb, while every other step lay between 12 and 19 ps. The clock buffer's delay at code 0 was still 3 to 5 ps off its value at the same code of the other quadrants. The sweep now holds code 0 for 20 ns before the first window. A run with 40 ns gave the same crossings within 0.1 ps. A later trial with 10 ns of settling saved about 4 CPU seconds of the sweep, but the turn error grew to 1.3 ps, so the sweep keeps 20 ns.

## Time step

The sweep with the pi bench's 5 ps step took 567 s of CPU. With a 20 ps step it took 268 s, and every instant came out 0.5 to 1.6 ps later. The lane bench itself runs with a 10 ps step, so the 20 ps step was kept.

## History of the interpolator

Even when settled, the step from code 63 to code 64 once stayed near 4 ps in every column. Codes 8, 40 and 63 were then run on their own from their operating points for 24 ns, and dck crossed 2.5 ps (code 8), 6.0 ps (code 40) and 7.2 ps (code 63) earlier than in the sweep. Code 0 measured again after the turn came 7.6 ps later than at the start, and after a change from a settled code 63 to code 0 it recovered by only 2.5 ps in 40 ns. The interpolator's phase depended on the codes it held before, because the source nodes of the pairs that the sign and side selects switch off floated and charged through their own input devices. At ss, -40 C and 1.71 V the step from code 63 to code 64 fell to 0.82 ps and the characterisation stopped.

Every deselected source and side node is now pulled to vdd (see the note on the interpolator's code memory). The summary still gives the error of the turn as `turn_error_ps_*`, code 0 after the turn against code 0 at the start of the sweep, and the script still fails above 12 ps. The table takes code 0 from the start of the sweep, where it has settled from its operating point. The turn errors and the least steps at each corner are listed in the note on the interpolator's code memory.

## Step bound

Every step of every column, including the one from code 63 to code 64, must lie between 1 and 28 ps. Apart from that last step, the steps lay between 10.8 and 20.8 ps at the three corners, within 5.2 ps of 15.6 ps, in line with the pi bench's DNL of 2.55 degrees (7.1 ps) at the clock buffer outputs at tt. The last step was shorter by the turn error while the interpolator carried its codes' history, and came down to 3.5 ps at ff. The upper bound is 12.4 ps above 15.6 ps and the lower one just above zero, so a skipped code (31 ps), a repeated or backward code, or an edge taken from the wrong period or half period fails.

## Run time

The sweep is the largest step of the characterisation. Each candidate below was run at tt_027C_1v80 on the schematic, as a lone sweep deck beside other simulations on the loaded machine, and its table was compared with the one from the unchanged deck. The unchanged deck took 216.4 s, 230.7 s and 286.9 s in three runs at tt, so the number of time points is the better measure of a candidate, and CPU differences below about 30% are noise.

| Run | Change to the sweep deck | CPU (s) | Time points | Largest change of an instant (ps) |
|---|---|---|---|---|
| reference | none | 230.7, 216.4, 286.9 | 10,246 | 0 |
| bypass | `bypass=1` | 197.5, 180.6 | 10,259 | 1.07 |
| klu | KLU instead of the sparse solver | 216.8 | 10,246 | 0.00 |
| reltol | `reltol=2e-3` | 257.7 | 9,746 | 0.26 |
| trtol | `trtol=12` | 232.0 | 9,760 | 0.38 |
| tmax30 | step capped at 30 ps | 239.2 | 8,945 | 2.14 |
| tmax40 | step capped at 40 ps | 249.3 | 8,690 | 4.90 |
| schedule | 1300 ps a code, 250 ps lead, 250 ps more at each quadrant | 258.6 | 8,848 | 3.40 |
| smooth | bench phases as tanh-shaped sines, with no breakpoints | 184.3 | 7,047 | 5.57 |

You should keep the deck as it is. KLU gave the same table in the same time, because the transistors' evaluation and not the matrix sets the cost. The tolerances save at most 5% of the time points, and a longer step cap saves 13 to 15% of them but moves the instants by 2 to 5 ps. Device bypass saved about 17%, but it moved the instants by up to 1.07 ps, beyond the 1 ps allowed against the previous tables. The shorter schedule and the smooth phases change the history that the interpolator carries from code to code (see History of the interpolator), so every column moved by several ps, and the turn errors changed too.

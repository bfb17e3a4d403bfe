# Link model run time

The first complete `rxmodel model` on the synthetic tables (`build/model/synthetic`, model) took 59 CPU seconds for its two trainings and eight tracking runs of 1,048,576 decisions, against a goal of well under a minute. A profile showed three costs. Each tracking run built its own pulse response for every boost setting that its training visited, about 20 inverse FFTs of 65,536 points each. The margin scan evaluated the waveform seven more times for every data decision. The tail sum for ln Q took 60 continued-fraction terms for every decision.

The pulse responses are now built once per channel and shared by every run on it, value and slope are stored side by side for the inner sums, the seven scan instants share one pass over the bits, and the scan scores every third decision (both data slicers alternate in it). ln Q uses erfc below 10σ and a six-term asymptotic series above. The same command then took 22 CPU seconds on the synthetic tables and 18 CPU seconds on the typical corner's tables, with the machine loaded by other simulations, and gave the same figures as before the changes within the scan's sampling. A cubic interpolation of a coarser float table was also tried to keep the long pulse in the first-level cache, and it was slower than linear interpolation of the 0.98 ps table, so it was dropped.

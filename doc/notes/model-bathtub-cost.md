# Model bathtub cost

The bathtub scores 33 forced offsets of the data samples in the same run as the margin scan, so its cost is the waveform's evaluation at those offsets. Scored on every third decision, as the margin scan is, the command took 78 CPU seconds on the tables of a `signoff sim signoff/rx.toml model --corner tt_027C_1v80` run (blocks on the schematic with the extracted CTLE stage, model), against 28 CPU seconds for the command before the bathtub on the same tables and the same loaded machine.

Sparser scoring reads the bathtub wider, because it misses some of the few decisions that set the rate near 10⁻¹². The table gives the narrowest opening of the eight runs at each stride, all on the same tt tables (model). The vertical margin does not depend on the stride and was 238.3 mV in each.

| Scored decisions | Every 3rd | Every 9th | Every 15th | Every 27th |
|---|---|---|---|---|
| `bathtub_ui` | 0.6015 | 0.6024 | 0.6168 | 0.6164 |

Every ninth decision was kept, which stays within 0.001 UI of every third. Every 27th would cut the bathtub's part of the cost to a third and read the typical corner's opening 0.015 UI wider.

The first vertical margin took the logarithm of all 1,048,576 decisions of a run in each of its 12 bisection steps. Each step now leaves out the decisions whose term is below e⁻³⁰ of the largest, in one pass, and the figures did not change.

A profile of both commands on the same tables, scaled by the waveform evaluation at the real sampling instants (the same work in both), put the new command at about 1.65 times the CPU time of the old one. The bathtub's waveform evaluation is about 0.35 of that, and the logarithms of the bathtub and the vertical margin most of the rest. The `model_cpu_s` of the model bench at tt was 24.1 s before the bathtub (commit 2abe2be), 38.3 s with it (commit ff80a02) and 39.3 s with the vertical margin in one pass (commit 9a826a8), with other simulations on the machine in every run. The same command gave 30.6 to 45.8 CPU seconds on the same tables within ten minutes, so single runs compare only roughly. Every model bench and every lane bench runs the command once at each of three corners, which adds about 1.5 CPU minutes to a sign-off run.

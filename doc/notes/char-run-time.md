# Run time of the characterisation

The characterisation runs once for every corner of the `model`, `lane`, `lane_short` and `logic` benches and of the planted faults that rerun them, so its CPU time is paid about 14 times in a CI run. Each step reports its own CPU time in the summary (`cpu_s_bias`, `cpu_s_ctle_ac`, `cpu_s_ctle_dc`, `cpu_s_clock_path`, `cpu_s_slicers`, `cpu_s_python` and `cpu_s_total`).

## Before and after

Both columns of each corner come from `python3 benches/characterise.py --corner CORNER --out DIR --jobs 1` on the schematic. The three corners ran side by side on a machine that other simulations kept at a load of 4 to 7, and the same sweep deck took between 216 s and 303 s in different runs, so a figure can be off by 30% from one run to the next.

| Step | tt before (s) | tt after (s) | ss before (s) | ss after (s) | ff before (s) | ff after (s) |
|---|---|---|---|---|---|---|
| bias | 0.8 | 0.6 | 0.7 | 0.5 | 1.2 | 1.3 |
| ctle_ac | 16.1 | 14.0 | 16.3 | 14.9 | 74.8 | 43.2 |
| ctle_dc | 11.3 | 11.5 | 15.1 | 14.4 | 19.5 | 16.6 |
| clock_path | 230.7 | 286.9 | 217.4 | 286.2 | 238.7 | 302.9 |
| slicers | 189.0 | 73.6 | 190.2 | 82.2 | 180.1 | 70.7 |
| total | 449.3 | 387.5 | 441.0 | 399.2 | 515.4 | 435.4 |

A second pair of runs at tt, with the old and new script side by side on a quieter machine (load below 3), gave 480.3 s and 359.1 s in total. Their clock path sweeps took 261.3 s and 248.4 s, the AC decks 26.1 s and 13.2 s and the slicers 175.7 s and 82.9 s.

The slicer runs lost their 5 ps clock corners and two steps of the offset search (see Slicer offset and aperture runs), and the AC deck solves each operating point once (see Operating points of the CTLE AC deck). The clock path sweep is unchanged, because no candidate cut it within the tolerances below (see Clock path sweep of the characterisation, Run time). The sweep is now about 70% of the total, so the characterisation still takes about 360 to 440 s of CPU a corner.

## Agreement with the previous tables

A change was accepted only if its tables agreed with those of the unchanged script at all three corners within these limits: sampling instants within 1 ps, with the step and turn checks passing, apertures within 1 ps, offsets within 0.3 mV, H within 0.05 dB and 0.5 degree up to 4 GHz and the DC transfer within 2 mV.

| Table | tt | ss | ff |
|---|---|---|---|
| Sampling instants, largest change (ps) | 0.05 | 0.05 | 0.04 |
| Apertures, largest change (ps) | 0.04 | 0.05 | 0.04 |
| Offsets, largest change (mV) | 0.14 | 0 | 0 |
| H and Zin | same to 6 digits | same to 6 digits | same to 6 digits |
| DC transfer | same | same | same |

The smallest and largest steps and the turn errors came out the same to 0.01 ps at every corner. The offset at tt moved by one step of the search grid, as explained in Slicer offset and aperture runs.

## Device bypass in the clock path sweep

The sweep was then run with `bypass=1`, which skips the model evaluation of a device whose terminal voltages did not move. With the three corners run side by side on a quieter machine, the sweep took 173 s (tt), 165 s (ss) and 180 s (ff), and the whole characterisation 275 s, 277 s and 307 s. The sampling instants moved by up to 1.07 ps at tt, 1.20 ps at ss and 1.78 ps at ff against the tables above, which is more than the 1 ps set as the goal for the other changes. It was kept, because 1.8 ps is 0.004 UI, a fifth of the interpolator's history error (up to 9 ps) and small against the ±0.1 UI that the trained lane must sample within. The apertures moved by 0.04 ps, and the AC, impedance and DC tables did not change.

## KLU for the clock-path sweep

After the interpolator's hold switches the sweep took 402 to 425 CPU s a corner (clean-clone two-core CI run of 65a1057). The characterisation's decks used ngspice's default Sparse solver, while the lane deck already used KLU. Each deck was tried with KLU on the schematic at tt; the sweep fell from 425 to 240 CPU s, while the slicer decks took over five minutes instead of about 70 s and a 3 ns slice of the memory deck grew past 1.7 GB and was stopped. Only the sweep was changed.

`python3 benches/characterise.py --corner CORNER --jobs 3` with KLU in the sweep, against the tables of that CI run (Sparse), both on the schematic:

| | tt | ss | ff |
|---|---|---|---|
| Sweep, CPU s, Sparse then KLU | 425 then 240 | 402 then 220 | 421 then 238 |
| Sampling instants, largest change (ps) | 0.35 | 0.26 | 0.40 |
| Interpolator output crossings, largest change (ps) | 0.17 | 0.23 | 0.25 |
| Offsets and apertures, largest change | 0 | 0.07 | 0.02 |

Every change lies within the limits above and within the 1.1 ps by which the sweep's own device bypass moves the crossings. Both solvers are direct, so only rounding differs, and it moves the error control's time points. At tt the model bench (`signoff sim signoff/rx.toml model --corner tt_027C_1v80`) then printed the same trained codes, every error-rate and bathtub figure within 0.25 % and the interpolator's INL within 0.5 %. Its DNL moved from 1.427° to 1.375° and the spacing error from 0.162° to 0.141°, more than 1 % of those small figures but 0.05° and 0.02° in all, below the sweep's 0.4° of bypass error.

## Deck cache

`benches/deck_cache.py` keys each deck of the characterisation on its own lines, the subcircuits that it reaches, the header's lines, the model files' size and time, ngspice and the `.spiceinit`. A planted slicer fault changes only the decks that hold a slicer, so in a copy of the project with that fault the model bench at tt reused the memory, bias and sweep decks and took 192 CPU s instead of about 1280 (`signoff sim signoff/rx.toml model --corner tt_027C_1v80` in the copy, with the run's `build/` copied in as signoff copies it for a fault). `tests/test_deck_cache.sh` checks the key, the reuse, failed runs and two benches at once. The deck cache was removed later, since a bench must simulate every figure that it prints.

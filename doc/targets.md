# Make targets

`make lane` and `make check` are the two commands that most users need, and the README describes them with `make setup`. The targets below are for design work. Those that take a corner run at `CORNER`, which is `tt_027C_1v80` unless you set it, for example `make slicer CORNER=ss_100C_1v71`.

## Benches

`make term`, `make ctle`, `make op`, `make slicer`, `make slicer_offset`, `make slicer_trim`, `make cal` and `make logic` each run one bench at `CORNER` through signoff, after `make setup`. They print signoff's verdict on the rows that the bench measures.

`make pi` runs the 64-code clock-path sweep of `benches/pi.sh` at `CORNER` outside sign-off, in `build/pi/CORNER`. It prints the interpolator and clock-buffer figures with no verdict, and is kept for design work. It has no mismatch option yet, so the mismatch samples of the PI spacing that the datasheet needs are still to be run (`pi_mismatch_spacing` in `signoff/pending`). Signoff reads the same rows from the lane bench, which prints them from its own characterisation's sweep at every corner.

| Target | What it does |
|---|---|
| `make test` | Builds the tools and runs the project's tests |
| `make ledger` | Prints the CPU time of each bench of the last test and sign-off run |
| `make characterise` | Writes the tables of `CORNER` into `build/char/` |
| `make margin-plots SIGNOFF_RUN=DIR` | Redraws the model's bathtub and training plots from the folder of a lane bench run ("Link model", section Running it) |
| `make lane-sweep` | Repeats the typical-corner sweep of boost and PI code (ten lane runs), a design aid that no row reads, and rewrites `doc/records/lane_sweep.md` and `benches/lane_codes.csv` |
| `make plots` | Redraws the channel plot and the sweep's eye |
| `make eye-plot` | Draws the slow-corner eye from the long-mode folder of a `make lane CORNER=ss_100C_1v71` run |
| `make transient-cost` | Runs one long-mode transistor lane transient at `CORNER` and the long-mode codes of `benches/lane_codes.csv` (or `BOOST` and `CODE`), pinned to the lowest core of your affinity (or `CORE`), in `build/transient_cost/CORNER`. It prints `transient_cpu_s`, `bits_checked` and `transient_cpu_s_per_bit` and adds a row to `doc/records/transient_cost.md`, also when the run fails |
| `make transient-profile` | Runs a `WINDOW` (default 20 ns) of the same transient from the data's arrival at the pads, once as it is and once with each block replaced by its gate load, pinned to one core like `transient-cost`, and prints the window's CPU seconds and Newton iterations of each copy ("Run time", section Where the lane transient's time goes). `BLOCKS=demux,pi_data` limits it to some blocks, and `BLOCKS=pi_data+pi_edge` replaces both interpolators in one copy |
| `make crossed` | Runs every block bench at the five crossed corners and the lane bench at ss_n40C_1v71 and ff_100C_1v71, then rewrites `doc/records/crossed_corners.md` (about three CPU hours) |
| `make tables` | Writes the kit's gm/ID and FO4 tables that the sizes cite |
| `make clean` | Removes `build/` |

The plot scripts in `tools/` need matplotlib, which CI does not install. `make margin-plots` runs its script with `PLOT_PYTHON` (default `python3`), which you can point at a Python that has matplotlib.

## Layout

| Target | What it does |
|---|---|
| `make layout` | Writes the CTLE stage's GDS |
| `make extract` | Writes Magic's extraction into `build/extracted/` and the merged netlist that every run simulates into `build/pex/` |
| `make layout-png` | Redraws the layout plot with the KLayout module of `$PYTHON_EXE` |

`signoff run signoff/ctle.toml` checks the drawn stage alone.

## Logic

| Target | What it does |
|---|---|
| `make gen` | Writes the generated logic tables |
| `make lint` | Runs Verilator's lint on the logic |
| `make synth` | Synthesises the logic to sky130hd with Yosys and fails on any latch or undriven net, or when the netlist rules of "Lane logic" do not hold |

## Logic flow

| Target | What it does |
|---|---|
| `make clock-timing` | Runs `benches/clock_timing.sp` at tt_027C_1v80, ss_100C_1v71, ff_n40C_1v89 and ss_n40C_1v71 (about 4 CPU minutes) and rewrites `flow/clock_timing.csv`, the table of the divider's insertion delays and the demultiplexer outputs' delays that the flow's SDC is written from. Run it and commit the table whenever the divider, the demultiplexer or the bench changes: the flow refuses a stale table |
| `make flow` | Runs the logic through the stock OpenROAD flow for sky130hd in `build/flow` (or `FLOW_RUN=DIR`), times it at each library corner alone, and prints its CPU and wall time; `python3 tools/flow_report.py build/flow` then prints the flow bench's figures ("Logic flow") |

`signoff sim signoff/rx.toml flow --corner tt_027C_1v80` runs the same flow as the `flow` bench, in the bench's own folder, and judges its rows.

## Packages

`make setup` needs make itself. On a machine without it, `bash tools/setup.sh packages.txt` does the same, and `.ci/run` falls back to it.

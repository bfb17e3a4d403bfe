Design review
=============

Each finding below comes from a review of the plan, made before design work from the specification and the
plan alone, and was worked as a concrete failing case at the worst corner. A second review of the plan added
S1 to S3, a review of the logic and model plan added R11 to R14, a review of the first lane added L1
and L2, a review of the drawn lane and the release plan added F1 to F5, and a review of the crossings, the
shared characterisation and the first flow trial added G1 to G8, a review of the registered logic, its flow and the
benches added H1 to H3, and a review of the plan beyond the specification added H4 to H8. "Pending" means that the test or run which covers the finding is not built yet, and the matching row
or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Two stages of 7 dB peaking lose about 2.1 dB each to output poles that fall to 1.26 GHz at ss and
       100 °C, which leaves about 9.8 dB against the 12 dB boost row.
     - high
     - Each stage gives 8.5 dB or more of zero-pole peaking at ss, keeps RD·Cp at or below 80 ps with its
       real load, and keeps each Cs switch below a tenth of 2/gm.
     - ``ctle`` bench at ss on the extracted stage (``signoff/ctle.toml`` and ``signoff/rx.toml``), with each
       stage's hand-calculated zero, poles, peaking and boost beside the AC result and the extracted output
       node beside its estimate. The drawn stage keeps each output at 10.0 and 10.5 fF of wiring, and gives
       −3.44 to 19.31 dB of boost at ss in the clean-clone sign-off run of commit 0843df9. Stage 1's hand
       boost misses the AC figure by 1.2 dB (note "CTLE hand figures against the extracted stage").
   * - R2
     - A fixed tail current into poly loads moves each stage's output common mode from 0.94 V to 1.35 V over
       corners, and stage 1's pair leaves saturation on the peaks of 800 mVppd.
     - high
     - A V/R bias makes I·RD follow vdd, and vcm comes from an input-device replica. Slicer benches are
       driven from a CTLE stage at the same corner.
     - ``op`` bench rows on each stage's output common mode and every pair's and tail's saturation margin,
       at the three corners and at -40 °C on the slow corner.
   * - R3
     - The model's phase table left out clkbuf, the slicer aperture and the channel delay, so a code trained
       on the model samples at the edge of the transistor eye.
     - high
     - The model uses the measured sampling instant of each slicer from bench phase i0, and its channel has
       the ngspice channel's absolute delay.
     - The ``lane`` bench runs the transistor lane in both modes at the boost settings and PI codes that
       the logic trained to on the model at the same corner, and the project rows ``lane_sample_offset``
       and ``lane_short_sample_offset`` hold each data slicer's sampling instant (its clock edge plus its
       characterised aperture) within ±0.1 UI of the transistor eye's centre at every corner. The channel
       test compares the ngspice pulse response with the inverse FFT of S21 without re-aligning them.
       In the clean-clone sign-off run of commit 0843df9 the worse data slicer sampled 0.0180 to 0.0495 UI
       early of the transistor eye's centre at the trained codes in both modes at every corner (schematic
       with the extracted CTLE stage, with the characterised apertures).
   * - R4
     - At ±200 ppm the PI code wraps every 625 words, and a model that cuts words on a fixed grid drops or
       repeats two bits at each wrap, so training times out on a good channel.
     - high
     - The model cuts words on the recovered clock with the PI phase unwrapped.
     - ``logic`` bench cases ``ppm_plus``, ``ppm_minus``, ``sj_plus`` and ``sj_minus`` (about ten PI turns
       each, with zero checker errors after training), and ``test_model`` on the unwrapping across code 63
       to 0.
   * - R5
     - Training starts in short mode, times out on the long channel and gives up before trying long mode.
     - high
     - A lock time-out only disqualifies a setting. The flag is raised only when no setting qualifies or
       the final check times out.
     - ``logic`` bench cases ``long_from_reset`` (boost 16 or more, no flag) and ``beyond_reach`` (the
       stripline cut to 50 dB ends in the time-out flag within the sequencer's bound). The model found the
       long channel kept at the top short-mode setting by counting noise, so training now needs crossings
       after a run earlier by 1/32 (``train_tb`` in ``tests/test_rtl.sh``).
   * - R6
     - A loop latency of 3 to 4 words makes the bang-bang dither 0.11 to 0.14 UI against 0.06 UI budgeted.
     - high
     - Latency of 2 words or less and a proportional step of half a code, which holds the dither to 0.08 UI.
     - ``cdr_bb`` voted on the word that the gearbox hands over at the same ck8 edge, for a latency of one
       word, until the logic was registered for the slow corner, which gave 2.5 words (G3). The ``lane`` bench (the ``model`` bench before the rows moved to the lane) prints
       ``deviation_ui`` under ±200 ppm and 0.2 UIpp at 2 MHz at every corner, and the ``logic`` bench checks the code's drift and jitter amplitude.
   * - R7
     - A 120 mV, 0.45 UI eye sampled 0.08 UI off centre with a 36 mV offset leaves about 15 mV of margin,
       an estimated rate near 3e-7.
     - high
     - The eye is budgeted jointly at the worst sampling point, with a design target of 170 mV and 0.55 UI
       at ss.
     - The model's margin scan (``scan_m0.15_decades`` to ``scan_p0.15_decades``), printed by the ``lane``
       bench at every corner, with the tracking row on ``lane.ber_decades``.
   * - R8
     - Quadrature error appears twice in the data-to-edge spacing, so a PI inside the 15° row can leave
       30° of spacing error.
     - medium
     - clk_in holds its I-to-Q error within 4°, and a project row holds the spacing error to 9°.
     - ``lane`` bench at the three corners, whose characterisation sweeps the clock path, with the project
       rows ``pi_spacing`` and ``clkbuf_spacing`` on the spacing error at the PI and clock buffer
       outputs. ``make pi-mismatch`` ran the sweep over ten mismatch samples at tt on the tree of commit
       bacc8a4 (record "Interpolator spacing over mismatch samples"), which gave at most 4.80° at the PI
       outputs and 5.73° at the clock buffer outputs.
   * - R9
     - 300 UI less warm-up, channel flight and demux latency left about 244 compared bits on the long line.
     - medium
     - 320 UI a run, with the compare window starting after the channel delay (12.2 ns on the long line,
       which needs 1.67 m for 14 dB), 5 ns of settling and one word, which leaves 272 compared bits.
     - ``prbs_typical_bits``, ``prbs_long_bits`` and ``prbs_short_bits`` rows (254 bits or more).
   * - R10
     - The plan placed the edge clock before the data clock, though pi_edge lags pi_data by 0.5 UI at
       every code.
     - medium
     - The lag is stated, and the phase detector and the model use both PIs' measured phases.
     - The ``lane`` bench prints the spacing of pi_edge from pi_data over every code from the
       characterisation's sweep (``pi_spacing_min_deg``, ``pi_spacing_max_deg``). The model takes all four
       slicers' measured sampling instants from the characterisation, and the ``logic`` bench trains and
       tracks on them.
   * - S1
     - The demux launches on ck4's rising edge, and a gearbox that captures on the same edge behind a
       routed clock tree can take the new word. No row checks the crossing.
     - high
     - The gearbox captures the demux outputs on the falling edge of ck4, and the flow constrains those
       inputs with the demux's simulated delays from ck4 over the corners.
     - ``rx_gearbox`` captures on the falling edge of ck4, checked in ``gearbox_tb`` (``tests/test_rtl.sh``).
       The flow constrains din and ein with the demux's delays from ck4 that ``benches/clock_timing.sp``
       measures at four corners, and the flow bench's rows ``demux_crossing_*`` hold the setup and hold
       slack of those paths at both library corners ("Logic flow").
   * - S2
     - A one-cycle slip of the edge retiming, swapped edge streams or a dead edge slicer pass a lane bench
       that compares only data bits, although the CDR could never lock.
     - high
     - Wherever two neighbouring data bits are equal, the demultiplexed edge bit between them must match
       them, and each mismatch counts in bit_errors.
     - ``lane`` bench in both modes through ``rxmeasure bits``, whose tests include an edge stream
       one bit late.
   * - S3
     - The boost and eye rows call for the extracted CTLE, but a schematic CTLE in the models configuration
       can meet them.
     - high
     - The ctle and lane benches print those figures under the rows' names only when the netlist's
       ``ctle_stage`` carries signoff's "extracted by" header, parasitic capacitors and kit devices
       (``benches/stage_source.py``), and fail on the schematic.
     - ``tests/test_ctle_post.sh`` (a schematic netlist, an unlabelled one and a labelled one with no
       capacitor each fail), and the ``ctle`` and ``lane`` benches of ``signoff/rx.toml`` and
       ``signoff/ctle.toml`` on the drawn stage.
   * - R11
     - Whole codes and a loop latency of two words let the sampling point wander ±0.09 to ±0.14 UI under
       the tracking stimulus, beyond the 0.09 UI that the eye budget allows.
     - high
     - A latency of one word, a half-code proportional step with 20 fractional bits of phase, and the
       margin scan widened to ±0.15 UI. The tracking row on ``ber_decades`` is the gate. The registered
       logic (G3) has a latency of 2.5 words and 12 fractional bits of phase.
     - ``lane`` bench at the three corners, printing ``deviation_ui`` and the margin scan. In the
       clean-clone sign-off run of commit 0843df9, with the registered logic's 2.5 words of latency, the
       deviation was 0.1425 to 0.1462 UI, above the 0.09 UI budget, most of it the loop's own dither, and
       the tracking row was met with 468 decades or more and 74 decades or more left at a forced offset
       of ±0.15 UI (model, block tables from the schematic with the extracted CTLE stage).
   * - R12
     - Nothing tied the model's word layout to the demultiplexer's, and a phase table taken modulo 1 ns
       slips 2 UI at a different code for each slicer.
     - high
     - ``rtl/word_layout.txt`` is the one definition, from which ``cdr_bb``, the model and ``rxmeasure bits``
       are built. The sampling instants are stored unwrapped.
     - ``tests/test_characterise.sh`` on the unwrapping, and the step check of every code in the
       characterisation. The ``lane`` bench feeds the transistor lane's demultiplexed
       words through the Verilated gearbox and PRBS7 checker, with project rows on its errors and on the
       bits it compared while locked. In the clean-clone sign-off run of commit 0843df9 the checker
       counted no error at any corner, with 112 to 128 bits compared while locked (words of the schematic
       lane with the extracted CTLE stage, Verilated logic).
   * - R13
     - Every ck8 edge falls on a falling edge of ck4, so a gearbox that moves a half-word into the ck8
       domain on the edge that captures it races the clock tree.
     - high
     - The gearbox loads its pair only on the falling edge of ck4 at which ck8 falls, and ck8's rising edge
       takes a pair that has been stable for 4 ns.
     - ``gearbox_tb`` with both orders of coincident edges and skews of ±1 ps to ±1 ns, and the ``logic``
       bench case ``clock_skew`` in every divider power-up state. The flow declares ck8 as generated from
       ck4 with its edges on ck4's falling edges, with the divider's simulated insertion delays on both
       ports ("Logic flow").
   * - R14
     - Fourteen characterisations with the real slicer and divider loads would break the CPU budget.
     - high
     - The characterisation uses the capacitor-loaded clock sweep and one aperture run per slicer pair,
       the lane transient was cut, and a ledger of each bench's CPU time is kept.
     - ``make ledger`` after the sign-off run, quoted in the README.
   * - L1
     - The boost table leaves both Rs banks open at every setting, so they only load the source nodes and a
       drawn CTLE would carry dead devices.
     - medium
     - Kept open, with the reason in the note "Rs banks of the CTLE stages". Every closed Rs code lowers the peaking,
       costs 2.3 to 5.1 dB of DC gain per stage and compresses the long-mode gain by up to 4 dB at the
       800 mVppd input, where the model takes the CTLE from its small-signal response. The table already
       reaches −3.75 dB at ss, and neither channel falls in its one wide gap. The bank stays as the only
       control that trades peaking for DC gain.
     - ``ctle`` bench at the three corners over every Rs and Cs code (run ``build/rsbank/sweep``, schematic),
       and the ctle bench's boost over all 32 settings, which now includes the table that ``make gen``
       writes from ``spice/ctle_map.csv`` (``tests/test_ctle_boost.sh`` fails if the two differ).
   * - L2
     - The bias block sourced ``ib_cbd`` and ``ib_cbe`` into open drains, since ``clkbuf`` takes no bias.
     - low
     - Both outputs and their mirror devices are removed from ``bias`` and from every instance.
     - ``op`` bench at tt and at tt −40 °C, whose figures did not change, and the lane's energy at typical,
       11.70 pJ/bit in the clean-clone sign-off run of commit 55c6189 against 11.69 before (schematic).
   * - F1
     - The interpolator remembered the codes held before it. The source nodes of the pairs that the side
       and sign selects turn off floated and charged through their own input devices, so code 0 came 7.6
       to 9.2 ps later after a turn of the code than from its operating point, and at ss, −40 °C and
       1.71 V the characterisation stopped on a 0.82 ps step from code 63 to code 64.
     - high
     - Every deselected source node and side node is pulled to vdd by a minimum PMOS switch, one for each
       select that can turn it off (ten a cell). The gates never rise above vdd, so a held pair carries no
       current, and a reselected node always starts from vdd and is discharged well inside one code. The
       memory is measured in a deck of its own with device bypass off and a 5 ps step cap: three copies of
       the clock path on one time grid, code 0 from its operating point, the codes 56 to 63 and then 0 at
       the sweep's pace, and code 63 from its operating point stepped to code 0 and held one word. Because
       the copies share the time grid, the step sizes cannot move one copy against another. No run at a
       finer step was made to bound the deck's own error.
     - Project row ``pi_memory`` (3 ps), now from the lane bench at every corner on the two decks of G6,
       which replaced this one: 0.77 ps at tt, 1.44 ps at ss and 0.44 ps at ff in the clean-clone run of
       0843df9, and 2.21 ps at ss −40 °C 1.71 V in the crossed-corner record of the tree of c8d375a
       (note "Interpolator code memory", schematic). The interpolator outputs lie within 0.14 ps, and the
       rest comes from the clock buffer's AC-coupled input, so the 2 ps aim is missed at ss −40 °C and
       stands in ``signoff/pending`` as ``pi_memory_aim``. Every interpolator row stays met. The
       trained lane at both crossings is in the crossed-corner record.
   * - F2
     - CI on 8 cores took 25 to 65 minutes and 166 CPU minutes, and 76 minutes pinned to two cores, so on
       the two cores that the machine kind promises, a machine 1.5 times slower passes CI's 120 minutes
       before the flow is added. A runner whose two cores come from a cgroup quota still shows every host
       CPU to ``sched_getaffinity``, so signoff would start about eleven benches at once.
     - high
     - One ``lane`` bench runs both modes after one characterisation, the model bench prints the
       interpolator rows from the characterisation's sweep, and the slicer fault reruns the model bench at
       tt alone (9 characterisations in a run instead of 14, and no pi sweep). ``.ci/run`` prints its
       affinity and its cgroup's CPU quota and pins itself to the smaller.
     - Pending (``cpu_budget``). The clean-clone ``.ci/run`` of commit b365ca3 pinned to two cores was
       green in 98.8 minutes, against 133.0 minutes for the unchanged commit 2c7543c run the same way beside
       busy cores in the same session, and above the 75 minutes that the run must keep (README ledger, note
       "Lane run time on two cores"). Every figure of that run matched the unchanged commit's within 1 %
       ("Run time", section Checks of the cut). ``tests/test_cores.sh`` checks the core count from made-up
       quota files, and the run printed an affinity of 2 CPUs and no quota. The clean-clone ``.ci/run`` of
       commit 65a1057, which adds the interpolator's memory deck and shares the characterisation between
       benches, took 111.5 minutes the same way, with ``make crossed`` on four other cores for its first
       45 minutes.
       The run of commit 5857e32, which keeps each characterisation deck by what it simulates and solves
       the clock-path sweep with KLU, took 113.0 minutes on cores about a fifth slower (the same lane
       transients took 21 % more CPU time), and its slicer fault took 3.1 CPU minutes instead of 21.3.
       Three attempts are recorded ("Run time", section Attempts on the two-core time), and the row stays
       pending with 98.8 minutes.
   * - F3
     - gdstk is not installed on a fresh machine of this kind and only ``.ci/run`` installed it, so the
       README's first command stopped at the layout.
     - medium
     - ``packages.txt`` lists every Debian and PyPI package that the build needs, and ``make setup``
       installs what is missing. ``make lane``, the single-bench targets, ``make pi`` and ``make check``
       run it first, and ``.ci/run`` calls it.
     - ``make lane`` on a fresh clone of commit 31021fd with gdstk uninstalled and an empty HOME: the set-up
       step installed gdstk 1.0.2, and the lane ran to its end in both modes at tt with the checker passing
       both (28 minutes on four cores). ``tests/test_setup.sh`` checks the list and the set-up script.
   * - F4
     - The specification names nfet_01v8_lvt in the slicers and the clock path, but the slicer's clocked
       tail and its latch and buffer NMOS, and the interpolator's side and sign switches, were nfet_01v8.
     - medium
     - Every switching NMOS of the slicer (tail, output inverters and NAND latch) and of the interpolator
       (side and sign switches and their inverters) is nfet_01v8_lvt at the size of the device it replaced,
       since the lvt switch has the lower on-resistance at the same size and nfet_01v8_lvt is binned from
       0.15 µm. The switching NMOS of ``clk_in``, ``clkbuf`` and ``divider`` were lvt already. Their
       nfet_01v8 devices are mirror diodes and DC tails, and the interpolator's tails and bias diode stay
       nfet_01v8 too, because at 1 µm the svt device gives the higher gm·ro (note "Slicer lvt switches").
       The demultiplexer's sampling switches are in the data path and stay nfet_01v8.
     - ``slicer`` and ``slicer_offset`` benches at the three corners before and after the change (resolve
       time at ss 270.1 to 267.4 ps, worst offset bound 19.99 mV at ff, clock load within 0.07 fF), and
       the model bench at tt, ss and ff on the merged tree (note "Slicer lvt switches", note "Interpolator
       code memory").
   * - F5
     - ``tools/crossed.py`` picks a bench's rows by the bench name in each row's figure, so once the
       interpolator rows read ``model.pi_*`` it ran the pi sweep at every crossing and judged nothing.
     - medium
     - The moved rows are mapped onto the figures of the pi sweep, which prints the names that the lane
       bench (at first the model bench) prints,
       and the tool stops on a bench that no row reads. ``make pi`` runs the sweep through
       ``tools/corner_header.sh`` outside sign-off.
     - ``tests/test_crossed.sh``, and the pi sweep alone at the five crossings with the tree of commit
       1f1a03f, which judged all ten interpolator rows at every crossing and met them (note "Interpolator
       rows at the crossed corners").
   * - G1
     - ``benches/char_tables.py`` copies one bench's characterisation into the lane and logic benches, and
       ``benches/deck_cache.py`` keeps deck results for later benches and for the planted faults' reruns,
       so a figure of one bench can come from another bench's simulation or from the design without a fault.
     - high
     - Both were removed with their tests. Every bench characterises in its own run folder, and a planted
       fault's rerun simulates every deck again.
     - The ledger of the clean-clone run, which gives each lane, logic, model and fault bench with its own
       characterisation time (README, section CPU time).
   * - G2
     - The two interpolators hold 874 of the lane's 1,607 transistors, and in every cell 6 of the 8 input
       devices carry no current while their gates swing, which sets most of each lane transient's cost.
     - high
     - Select the quadrant once for each interpolator, with one input pair for each unit current.
     - Pending. A quadrant select on shared gate lines ahead of the cells, or on shared drain lines behind
       them, was simulated at tt and missed pi_memory (56 ps and 6 to 38 ps), pi_swing at ss or the step
       bound, so the cells stay as they are (note "Interpolator with one quadrant select").
   * - G3
     - OpenSTA on the Yosys netlist of the logic gave a worst setup slack of −19.4 ns at ss_n40C_1v60. The
       whole vote of the CDR lay in the 4 ns between the pair's load and ck8's rise, the sequencer formed two
       19 × 13 products in one cycle, and wide adds and compares fed the state logic. Each word added to
       the loop's latency costs the model's bathtub at ss about 0.057 UI.
     - high
     - The edges are scored at the pair's handover, the vote is counted as a tree into a flop, and the loop
       steps on the falling edge of ck8 half a word later from candidates formed in parallel
       (``loop_candidates``). The latency is 2.5 words, because two words leave the slow corner no room (note
       "Loop latency of the registered logic"). The products are formed one bit a word, the checker's flips
       and every word-count compare are registered, and the flow runs at ss_n40C_1v60 and ff_n40C_1v95.
     - The ``flow`` bench's setup and hold rows at both corners, the project rows on the reset's recovery and
       removal slack, and the ``bathtub`` row on the lane bench at every corner. The bathtub at ss was
       0.5261 UI with the taken logic against 0.4990 UI with three words of latency, both from the model on
       one set of ss tables (note "Loop latency of the registered logic"). The clean-clone run of 0843df9
       gave a setup slack of 0.1575 ns and a hold slack of 0.3227 ns at ss_n40C_1v60, 1.3028 and 0.1774 ns
       at ff_n40C_1v95, and the bathtub's 0.5261 UI at ss.
   * - G4
     - The PI thermometer and signs, long mode and the CTLE bank codes left the logic through decoders of
       registered values, so a code step could pulse a line or flip a sign out of step with the thermometer.
     - high
     - The CTLE controls are decoded from the next boost and the PI lines from the step's candidates into
       flops that load with the boost and the phase, so each line changes once at a step and no latency is
       added.
     - ``tools/netlist_rules.py`` in ``make synth`` and ``tests/test_netlist_rules.sh``, which fails when an
       analog output is not the Q of a flop and which failed on the logic of commit bc4c704 (note
       "Netlist rules on the landed logic"). ``cdr_tb`` checks that the lines are the decode of the code at
       every word.
   * - G5
     - ``rst_n`` reached the flops of both clocks directly, so a release near an edge could leave flops a
       cycle apart and start the gearbox's two domains on different words.
     - medium
     - The reset is asserted at once and released through a two-flop synchroniser in each domain, ck4's on
       its falling edge and ck8's on its rising edge.
     - ``tools/netlist_rules.py``, which fails when an asynchronous reset pin is not driven by its own
       domain's synchroniser and which failed on the logic of commit bc4c704, and the ``flow`` bench's
       recovery and removal slack at both corners (1.2724 and 0.1563 ns at ss_n40C_1v60, 1.8053 and
       0.1309 ns at ff_n40C_1v95 in the clean-clone run of 0843df9).
   * - G6
     - The interpolator's memory deck costs more CPU time than the characterisation, and its turn into
       code 0 cannot see a sign select's memory.
     - medium
     - Two decks of two copies each end every case on the first code that loads the newly selected sign:
       codes 56 to 63, 0, 1 on the data interpolator and 8 to 15, 16, 17 on the edge one, and the steps
       0 to 63 and 48 to 47 held a word, each against its code held from the operating point. The cases
       see the sign selects, but four end codes need four reference codes, so the decks took 5 to 30 %
       more CPU time than the old deck on the same core, and the cost finding stays open (note
       "Interpolator code memory").
     - The ``pi_memory`` row on the lane bench at every corner, the lane at two crossings in
       ``make crossed``, and ``tests/test_pi_memory.sh``, which checks each case's codes and reading.
   * - G7
     - Documents quote figures at the wrong corner or from older runs.
     - medium
     - The README, the sign-off results, this table and the datasheet quote the clean-clone run of
       0843df9, each figure once, at its worst corner with the crossings of ``make crossed`` beside it. The
       datasheet gives the slicer offset and code memory at the crossings, the eye range with them, the
       spacing at the clock buffer outputs, model error rates as below 10⁻¹², the analog control ports, the
       register bits and reset values, and the input and clock levels. The eye, margin, training and layout
       plots were redrawn from the run of 0843df9 (the layout plot came out unchanged).
     - The README's table and the datasheet, read against ``build/signoff/rx/report.json`` and the bench
       logs of that run.
   * - G8
     - The demultiplexers take over a third of each lane transient, because their shift flops toggle on
       the 1 GHz clock.
     - medium
     - Each demultiplexer retimes its sample on ck1 and holds it on a pair flop on ck2 and two hold flops
       on ck4b until ck4 loads the word, so 8 flops of the lane run at 1 GHz instead of 20, with the same
       95 transistors a cell and the same bit order. This cut the lane's energy but hardly its CPU time,
       so the finding stays open.
     - ``benches/demux_timing.sp`` at tt, ss and ff with the launches swept, and the lane bench at tt in
       both modes, against the unchanged tree on the same cores (document "Demultiplexer timing", note
       "Demultiplexer on slower clocks").
   * - H1
     - Each limit compare of the training describes the previous word's count, so with a time-out register
       at 0xFFFF the count wraps to 0 on the word on which the compare first holds. Training then stays in
       its wait with no flag, for the settle, the lock and the check limits alike.
     - high
     - Every word count of the training holds at its top instead of wrapping.
     - Pending. The fix and three cases of the training's Icarus bench, one for each limit at 0xFFFF, were
       built beside the offset calibration and wait for its flow (note "Flow setup with the offset
       calibration").
   * - H2
     - ck4 and ck8 are divided from the interpolated clock, so a step of d codes shortens one of their cycles
       by d × 15.6 ps. Manual mode loads MANUAL_CODE straight into the phase (32 codes from 40 to 8), and
       PROP_GAIN at its largest steps 17 codes a vote.
     - high
     - The phase moves at most one code a word in every mode, and the SDC carries one code plus the PI's
       INL bound (0.0573 ns) as setup uncertainty on ck4 and ck8.
     - Pending, built beside the offset calibration with its cases (manual code 40 then 8, both gains at
       0xFFFF). With the calibration, the uncertainty and this step the flow missed setup at ss_n40C_1v60
       in four runs, by 0.22 ns at best.
   * - H3
     - The flow document quoted clock latencies and input delays of an older clock timing table, and the
       datasheet said that 1,024 error-free words end the training where the logic counts 1,025.
     - medium
     - The flow document leaves the table's values to the SDC, the datasheet gives 1,025 words, and the flow
       bench prints the routed logic's slew, capacitance and fanout violations at both library corners.
     - Pending with the calibration logic, beside which the document fixes and the flow bench's three
       violation rows were built.
   * - H4
     - A calibration on the model with a random draw of offsets sets trim codes that cancel offsets which
       the transistor lane, having no mismatch, does not have. A draw of +8.6 mV on sd0 would give the
       transistor lane −7.5 mV of offset where it has +1.5 mV, and no eye row sees it.
     - medium
     - The lane runs at the codes of a second calibration on the model with the systematic offsets alone,
       and prints both sets.
     - Pending (``trim_lane_codes``). The lane runs every slicer at code 0 until the calibration logic and
       the model's trim come in.
   * - H5
     - With h1 at 0 and zero input, each speculative pair's selected stream is one slicer or the other as
       the other phase decides, so a majority vote cannot trim either slicer alone.
     - high
     - The calibration forces the selects and trims the speculative slicers one at a time.
     - Pending until the DFE tap is built.
   * - H6
     - At ss the untrimmed slicer resolves 20 mV in 267 ps and its latch output follows 396 ps after the
       clock. A trim allowed 400 ps of resolve time would leave the DFE's select too little of the UI.
     - high
     - The largest trim code of either sign keeps the resolve time at 20 mV beyond the threshold within
       300 ps at ss, and a select deck prints the setup margin at the demultiplexer's sampling flop.
     - The ``trim_resolve`` row of the ``slicer_trim`` bench at every corner (292.6 ps at ss on the
       schematic in the clean-clone run of 6fd92c1, note "Slicer trim DAC"). The select deck is pending until the DFE tap is built.
   * - H7
     - With an input pair turned off, its gate-drain overlap passes stage 1's steps as 25 to 35 mV pulses,
       and an unlocked CDR samples them anywhere, so a 1 mV rms residual row fails by five times although
       the pulses average to zero.
     - medium
     - The PI code is held during calibration, the mean residual over whole PRBS7 periods is held to
       0.5 mV at four instants across the UI, and its rms to 4 mV.
     - The ``cal`` bench's rows at every corner (note "Lane calibration input"). The calibration path keeps
       the mean within 0.004 mV with the slicer clocks held, but with the four slicers clocked at zero
       input their own kickback leaves up to 3.9 mV at ff, so ``cal_residual_mean`` stands pending with
       five recorded attempts. The held PI code comes with the calibration logic.
   * - H8
     - signoff reruns a planted fault's bench at every corner of its row, so a fault on a lane row would
       rerun the ss lane bench, about 29 CPU minutes, and break the two-core bar.
     - high
     - Every planted fault aims at a short deck's row, and each step gives the CPU time of its additions.
     - ``slicer_trim_sign`` aims at ``slicer_offset_trimmed``, a deck at tt alone, and the README's ledger
       gives the CPU time of the trim and cal benches and of that fault.

# Interpolator with one quadrant select

The interpolator keeps its 16 cells of 27 devices (437 in each interpolator, 874 of the lane's 1,607 transistors). A leaner form that selects the quadrant once for each interpolator, ahead of or behind 16 cells with one I pair and one Q pair each, was simulated in three variants. None met every interpolator row at tt_027C_1v80, so none was taken. This note gives the variants, their figures and the cause of each failure, so that you do not have to repeat them.

## Common cell

Every variant used the same unit cell of 11 devices. Its tail steers one unit current through one side switch to either its I pair or its Q pair, and the source node of the pair that is cut off is pulled to vdd, as in the present cell. A side switch in place of the present side and sign switches in series leaves the tail about 30 mV more headroom.

| Device | Kit device | Size (um) | Use |
|---|---|---|---|
| Tail | nfet_01v8 | 6 / 1, 5 in parallel | 125 uA mirror of the bias diode, as now |
| Inverter of t | nfet_01v8_lvt, pfet_01v8 | 0.42 / 0.15, 0.84 / 0.15 | complement of the cell's thermometer line |
| Side switches | nfet_01v8_lvt | 4 / 0.15 | tail to the I pair (t low) or to the Q pair (t high) |
| Holds | pfet_01v8 | 0.42 / 0.15 | deselected source node to vdd |
| I pair, Q pair | nfet_01v8_lvt | 2 / 0.35 | one pair a unit current, gm/ID near 6 as now |

With a selector of eight devices and the sign inverters, each interpolator has 189 devices (193 with buffered sign drivers), and the lane would have 1,111 (1,119).

## Variants

| Variant | Selector | Devices of the selector |
|---|---|---|
| Gate lines | PMOS pass switches between the four phases and four shared gate lines, so that each line carries +I or -I (+Q or -Q) to the 16 pairs | 8 pfet_01v8 at 8 or 16 um by 0.15 um |
| NMOS drain lines | The pairs' drains on four shared lines, and NMOS cascodes with their gates on si, sq and their complements that connect each line to outp or outn | 8 nfet_01v8_lvt at 12, 24 or 40 um by 0.15 um |
| PMOS drain lines | As above, with PMOS switches in triode in place of the cascodes | 8 pfet_01v8 at 24, 32 or 48 um by 0.15 um |

## Results

Each figure comes from the characterisation's clock-path sweep and memory deck (`sweep_deck` and `memory_deck` in `benches/characterise.py`), simulated on the schematic with the candidate `pi` in place of `spice/pi.sp` in the corner's cell netlist, and read with `rxmeasure pi` and `benches/pi_figures.py` as the lane bench reads them. The candidates and the script that swapped them in were kept outside the repository. The present design ran the same way for the first row.

| Design at tt_027C_1v80 | pi_inl (°) | pi_spacing (°) | clkbuf_inl (°) | clkbuf_spacing (°) | pi_swing (mV) | pi_memory (ps) |
|---|---|---|---|---|---|---|
| Present cells of 27 devices | 3.50 | 0.14 | 3.21 | 0.34 | 274.8 | 1.10 |
| Gate lines, 8 um switches | 3.64 | 1.43 | 4.00 | 1.23 | 243.6 | 55.97 |
| NMOS drain lines, 24 um | 8.07 | 0.75 | 8.60 | 0.51 | 254.3 | 6.00 |
| NMOS drain lines, 40 um | 7.46 | 0.79 | 8.00 | 0.85 | 264.8 | 7.83 |
| PMOS drain lines, 24 um | 6.29 | 0.26 | 6.53 | 1.24 | 217.8 | 30.22 |
| PMOS drain lines, 32 um | 4.66 | 0.51 | 4.74 | 0.91 | 221.1 | 38.42 |

Every variant gave 64 rising steps at both places, a common mode of 1.433 V and 2.03 mA or less. The PMOS variant at 32 um with buffered complementary sign drives ran at all three locked corners:

| Row | Limit | tt_027C_1v80 | ss_100C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| pi_inl | ≤ 15° | 4.60 | 2.84 | 5.91 |
| pi_spacing | ≤ 9° | 0.89 | 1.57 | 0.12 |
| clkbuf_inl | ≤ 15° | 4.51 | 3.50 | 6.05 |
| clkbuf_spacing | ≤ 9° | 1.32 | 1.57 | 0.45 |
| pi_swing | ≥ 150 mV | 221.0 | 143.6 (missed) | 329.9 |
| pi_cm_low, pi_cm_high | 1.25 to 1.6 V | 1.433 | 1.364 | 1.502 |
| pi_supply | ≤ 2.7 mA | 2.031 | 1.636 | 2.549 |
| pi_memory | ≤ 3 ps | 31.29 (missed) | 37.04 (missed) | 15.15 (missed) |

The sweep of every variant took 28 to 43 CPU seconds at tt against 62.8 for the present design, and the memory deck 61 to 90 against 235.8, each memory deck beside its own sweep on one core. A working form would therefore cut the sweep by about half and the memory deck by about two thirds. The crossings were not run.

## Causes

### Gate lines

When si or sq changes, each gate line moves from one phase to the opposite one and takes its charge with it. The line holds of the order of 50 fF of pair gates and switch junctions, so at the moment of the change a charge of C(v_ip - v_in) enters in and the opposite charge enters ip. That kick is differential and reaches every pair on those phases, including the other interpolator's. In the sweep with 16 um switches, the mean of ip - in over the first nanosecond after code 48 was -71 mV, then -15 and -4 mV over the next two, against about 2 mV at a settled code. The kick decays with clk_in's slowest time constant (about 0.6 ns, the 970 ohm loads and both shaping capacitors), so it is still there when the memory deck starts measuring 500 ps after the step. The kick cannot be cancelled with passive devices, because every line that changes phase delivers a charge of the same sign into the same node. Only a change timed to the crossing of the two phases, or much smaller pair gates, would shrink it. With 16 um switches the sweep stopped at its own check, because code 0 came 17.1 ps late after the turn (sd1).

Smaller pair gates were tried at tt with 2 um or 4 um switches. Each phase then sees only 28 to 51 fF, so clk_in's four second-pole capacitors were enlarged by the difference from the present 156 fF (MIM of 8.55 to 9.1 um a side in place of 4.5 um), which keeps the phases' amplitude and edge as they are. The kick shrank but is still over the row, and the smallest pairs lose swing because they run at a current density where their gm/ID is near 3:

| Pairs and switches | Load at each phase (fF) | pi_inl (°) | pi_swing (mV) | pi_memory (ps) |
|---|---|---|---|---|
| 1 / 0.15 um pairs, 2 um switches | 45.2 to 51.2 | 1.34 | 230.0 | 16.29 |
| 0.42 / 0.15 um pairs, 2 um switches | 27.6 to 28.4 | 3.07 | 132.8 | 9.73 |
| 0.42 / 0.15 um pairs, 4 um switches | 43.0 to 43.1 | 3.54 | 135.0 | 18.07 |

In every one of these the memory at the interpolator outputs was 2.8 to 5.5 ps, and the worst shift was the clock buffer's first edge in the word case (eck), 500 to 1000 ps after the sign changed. The next edges of the same case lay within 0.9 ps of the settled code, so the memory of these forms is one disturbed edge after each change of sign, which the memory row counts.

The switches also load the phases. An AC analysis at 1 GHz with both interpolators on quadrature phases at their common mode gave 163 to 176 fF at each phase over the codes with 8 um switches, and 229 to 239 fF with 16 um switches, against 156 to 157 fF for the present design. The larger switches leave no room in clk_in's 40 fF capacitors, and the smaller ones, at about 520 ohm closed, make the load depend on the code by 13 fF.

### NMOS drain lines

A cascode with its gate at vdd holds its line near vdd - 0.8 V. With 40 um cascodes the lines sat at 0.99 to 1.13 V with current and at 1.23 to 1.30 V without, depending on the codes before. With the pair gates at up to 1.65 V, the held pair of a deselected side conducts from its held source into the line, as a follower fed through the hold switch, and adds current of its own phase. That bent the steps to 1.8 to 25 ps and the INL to 7.5 to 8.1°. Three changes to the 40 um form were run at tt and did not help:

| Change | pi_inl (°) | Steps (ps) | pi_swing (mV) | pi_memory (ps) |
|---|---|---|---|---|
| Holds removed, so that a deselected pair sits between the two lines of its side | 7.86 | 0.31 to 22.6 | 263.1 | 8.03 |
| Cascodes in an isolated p-well with the body on the line, which lifts the lines by the body effect | 8.73 | 1.7 to 28.5 | 273.7 | 7.44 |
| The same with a 12.5 uA bleed from each line to vss | | a backward step (-0.47 ps from code 47 to 48, se1) | | |

The isolated well restored the swing, but a line that carries one unit current or none is held only by a cascode near cut-off, so the last step of every quadrant came out at 4 ps and the first at 9 to 12 ps, against 12 to 13 ps for the present design, and the line's level depends on the codes before. The junction of the isolated well to its deep n-well, about 80 fF a line by the kit's diode model for an estimated well of 168 um², was left out of these runs, so they are optimistic.

### PMOS drain lines

At full steering one line carries most of the interpolator's 2 mA at the peaks, and a 32 um switch is about 150 ohm closed, so the line falls far enough below the output that the pairs reach triode at the peaks of their inputs. The swing at code 0 fell from 436 to 259 mV at tt, and at half steering to 143.6 mV at ss. When a sign changes, each line also jumps from one output's level to the other's with its own capacitance (16 drains and two switches), which throws a glitch onto the interpolator's outputs (pdp reached 1.67 V after code 16, against 1.58 V at a settled code). The outputs recover within a nanosecond, but the clock buffer's first edge after the window opens came 31 ps early (eck, tt), and that edge sets pi_memory. Buffered complementary drives of the PMOS gates cut the figure only from 38.4 to 31.3 ps, because the line's own charge, not the gate drive, makes the glitch. A smaller switch lowers the glitch but deepens the triode.

## Phase load of the present design

The AC analysis above gave 156.0 to 157.1 fF at each phase at tt, 156.4 to 160.2 fF at ss_100C_1v71 and 157.9 to 158.0 fF at ff_n40C_1v89. That is the effective load of both interpolators, with the Miller current of each gate to its output, so it is larger than the 110 fF that clk_in's second pole was first sized for. The load most likely stays level over the codes because every phase drives one gate onto each output in every cell, and the two Miller currents cancel. A leaner cell that keeps that symmetry must give each phase equal capacitance to both outputs of each interpolator.

## Lane before the change

For the before figure of the lane's run time, the lane bench ran on the unchanged tree as `taskset -c 2,3 signoff sim signoff/rx.toml lane --corner tt_027C_1v80` (schematic with the extracted CTLE stage), while the candidate sweeps ran on a third core. Every row of the bench was met.

| Figure | Long mode | Short mode |
|---|---|---|
| Trained boost and code | 16, 53 | 5, 7 |
| Eye height (mV) | 579.4 | 658.4 |
| Sampling offset (UI) | -0.0422 | -0.0249 |
| Bits checked | 256 | 272 |
| Energy (pJ/bit) | 11.749 | 9.970 |
| Transient (CPU s) | 270.5 | 359.6 |
| Transient per checked bit (CPU s) | 1.06 | 1.32 |

The model's bathtub was 0.5382 UI, the characterisation took 115.2 CPU s and the memory deck 167.6 CPU s.

# Slicer trim DAC

The slicer's offset is trimmed by a current DAC on the integration nodes xn and xp. Each set magnitude bit k switches on 2^k current units on one side, and the sign bit chooses the side. A positive code sinks current from xp, so xp falls early as it would with a higher inn, and the threshold moves positive. A negative code does the same on xn.

| Port | Meaning |
|---|---|
| trim_5 | Sign, high for a negative code |
| trim_4 to trim_0 | Magnitude, trim_4 the MSB |

Code 0 (every magnitude bit low) adds nothing, whatever the sign, because every bit switch is then off. The lane gives each slicer its own six ports (`trd0_*`, `trd1_*`, `tre0_*`, `tre1_*` for sd0, sd1, se0 and se1), and the lane bench holds them at code 0 until the lane runs at the codes of a calibration on the model.

## Design

Each unit is an nfet_01v8 of 0.42/1 µm with its drain on xn or xp and its gate on a shared reference, switched at its source by a minimum lvt switch that trim_k drives directly. The switches of one half meet on a node of their own, and one lvt sign switch of 32 µm (nf=16) takes that node to vss. The sign switch is gated by the inverse of trim_5 on the xp half and by trim_5 on the xn half. Only a sign inverter is left of logic, so the DAC is 26 devices and the slicer 54 (it was 102 with the decoder).

The reference is a diode of four units fed from vdd through 48 µm of res_xhigh_po_0p35, so one unit carries a quarter of the reference current. The resistor sets the current, and the mirror removes the mobility, so the DAC current rises with vdd and falls with the resistor corner while the pair's sensitivity to it moves the other way. The range at code 31 is 3.3 mV smaller at ss than at tt.

The idle half's node floats. Its set bits still join their unit sources to it, which fill it from x while x is high and empty it into x late in each decision, so the idle half takes back part of the range at the high codes. The resistor is 48 µm rather than the decoder's 51 µm to make up that loss at ss. The same node makes code 0 differ slightly between its two signs (0.10 mV at ss with 51 µm, in "A DAC without the decoder loses range at ss"), well under one step.

The reference draws 3.1 µA from vdd in every slicer at tt. The DAC itself draws up to 26 µA at the largest code (0.84 µA a unit), in both clock phases, through the precharge devices while clk is low.

## Results

Every figure is from `signoff sim signoff/rx.toml slicer_trim --corner C` on the schematic of the slicer and bias with the extracted CTLE stage. The runs were made on a copy of the tree of commit d5dd79b with a slicer that differs from that of commit 0c74b2c in comments only. Each run was pinned to one core with `taskset`, four at once.

| Corner | Range (mV) | Largest step (mV) | Rising steps | Resolve at ±31 (ps) | CPU of the command (s) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 49.76 | 1.86 | 62 | 223.5 | 86 |
| ss_100C_1v71 | 46.50 | 1.86 | 62 | 294.6 | 90 |
| ff_n40C_1v89 | 54.58 | 2.18 | 62 | 164.6 | 96 |

The range is the smaller of the shifts from code 0 to +31 and to −31 at the slicer pins. The resolve time is that of the slicer bench, taken with the input 20 mV beyond the threshold of code +31 or −31. The ss range keeps 1.5 mV over the row, the ss resolve 5.4 ps under it, and the ff step 0.32 mV under it.

The units' drains and overlaps add the same load to xn and xp at every code. At code 0 the slicer bench at ss (`signoff sim signoff/rx.toml slicer --corner ss_100C_1v71`, tree of commit 0c74b2c) gave a resolve time of 271.3 ps and a clock-to-q delay of 409.8 ps, against 271.1 ps and 409.9 ps with the decoded DAC and 267.4 ps and 396.1 ps before the trim.

## Design failures

The trials below ran outside signoff, in ngspice on a copy of the offset search with the schematic slicer and the extracted CTLE stage, at the corner named.

### A capacitor DAC needs steps below the kit's smallest capacitor

A plain 2 fF capacitor on xn moved the threshold by 36 mV at tt (the same on outn), so a 2.5 mV step needs about 0.11 fF. A minimum switched MOS capacitor changes by an estimated 0.35 fF between its states (8.3 fF/µm² over a channel of 0.42 by about 0.1 µm), so the capacitor form was dropped.

### Long current units load x with their channel

Units of 0.42/8 µm gated from the sign line, with a magnitude switch between them and xp, moved the threshold the wrong way at code +1 (−10.8 mV at tt), because the switch passed the long channel's charge onto xp. The units now sit in saturation at a low overdrive from the reference, with the switches at their sources.

### A cascode that floats at code 0

A cascode on each side, gated by the sign, gave −12.1 and +13.2 mV at code 0 with the two signs at tt, because the node under the on cascode floated and emptied into x as x fell. The sign then moved to the decoded enables.

### Stacked and long units are not binary

The low bits were first built as stacks of 4 and 2 units, and then as single units of 4 and 2 µm length. Code 1 gave −0.7 mV at ss with the stacks, whose upper devices sit in triode, and +6.4 mV at ff with the long unit, whose channel charge reached x. Every bit is now 2^k parallel units of one size, which gave 2.1 mV at code 1 and 55 mV at code 31 at ss with a 45 µm resistor.

### A fault that moved code 0

The first planted fault put the drains of the xn units on xp. That gave xp all 62 units of drain load and xn none, so code 0 itself moved beyond the search's ±64 mV, and neither offset figure was printed in any sample. A fault that yields no figure is not a catch, so the fault now miswires the sign select alone and leaves code 0 as it is.

### A DAC without the decoder loses range at ss

The DAC is 74 of the slicer's 102 devices, and the lane holds four slicers, so a form with fewer devices was tried. Each bit's switch took trim_k straight, the switches of one half met on a node of their own, and one lvt switch of 32 µm (nf=16, 0.5 mV at 31 units) took that node to vss, gated by the inverse of trim_5 on the xp half and by trim_5 on the xn half. Only the sign inverter was left of the decoder, which made 26 DAC devices and a slicer of 54. It was run with `signoff sim signoff/rx.toml slicer_trim --corner C` on the tree of commit 6fd92c1 with that DAC in spice/slicer.sp (schematic slicer and bias, extracted CTLE stage), and with the same command on commit 6fd92c1 itself for the old DAC. Every run was pinned to one core with `taskset`.

| Corner | DAC | Range (mV) | Largest step (mV) | Rising steps | Resolve at ±31 (ps) | CPU of the command (s) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | decoded, 74 devices | 48.92 | 1.86 | 62 | 219.7 | 145 |
| tt_027C_1v80 | shared sign switch, 26 devices | 47.87 | 1.86 | 62 | 220.9 | 85 |
| ss_100C_1v71 | shared sign switch, 26 devices | 44.60 | 1.86 | 62 | 292.3 | 83 |

The range at ss missed its 45 mV row (46.71 mV with the decoded DAC, in Cost of the decks below), so the form was not kept, and its ff, slicer and offset runs were not made. The loss is not the sign switch's drop, since a 64 µm switch gained only 0.4 mV over a 16 µm one at code 31 at tt, and the 16 µm form lost 4.7% of the shift at code 15 at ss against 4.5% at code 31. It points to the idle half instead, where every set bit joins its unit sources to the floating node under the sign switch. The units fill that node from x while x is high and empty it into x late in each decision, so the idle half sinks current early and the range shrinks at the high codes. The same floating node also moves code 0 between the two signs, because the off switches leak into a grounded node on one half and into a floating one on the other.

Two more forms were run through a search of the threshold at ten codes (12 halvings over ±64 mV at the CTLE stage input, code 0 with both signs) in ngspice on a copy of the trim deck. The figures are at the pins, from the schematic slicer with the extracted CTLE stage.

| Form | DAC devices | Code 0 between the signs, tt / ss (mV) | Range at ss (mV) |
|---|---|---|---|
| Decoded (commit 6fd92c1) | 74 | 0.00 / 0.02 | 46.82 |
| Shared sign switch of 16 µm | 26 | 0.11 / 0.16 | 44.72 |
| Shared sign switch of 32 µm | 26 | not run / 0.10 | 44.65 |
| A sign switch under each bit's switch, both 0.84 µm | 34 | 0.21 / 0.58 | 45.56 |
| Idle half's node driven to vdd by two inverters | 26 | 0.17 / 0.74 | 49.29 |

A sign switch for each bit keeps the idle nodes small, but its wider switches leak more into the nodes under them, and code 0 moved by 0.58 mV at ss. Driving the idle node to vdd stops the early sinking, but the idle units then source current into x once x falls below about 0.2 V, which raised the step of code 1 by about 6%, and the off switches leak from vdd into the unit sources at 100 °C. The decoded DAC was kept at that point, because only it left both halves identical at code 0. The next section trades that for the resistor.

The saving was measured on the lane deck of the CI run at tt (long mode, 154 ns stopped at 30.8 ns), with the old slicer and with the 16 µm form, run side by side on cores 0 and 1. The old deck took 112.5 CPU s and the new one 87.8 CPU s (22% less), at 3789 and 3742 time points. The 32 µm form stopped at 3.9 ps with "Timestep too small" at the pad's diode, the solver path that the lane bench retries (Aborted lane transient, section Pad diode at typical, short mode).

### A shorter resistor or two-device enables

Two smaller forms were then run side by side. Form A is the shared sign switch above with the reference resistor cut from 51 µm to 48 µm, which raises the DAC current by about 6%. Form B keeps the decoded enables and the 51 µm resistor but builds each enable from two nfet_01v8 of 0.42/0.15 µm. A pass device feeds trim_k to the enable, gated by the inverse of trim_5 on the xp half and by trim_5 on the xn half, and a pull-down gated by the opposite holds it low. Every enable is driven low at code 0 whatever the sign, and rises to vdd less a threshold when set. Form B has 22 decode devices and a slicer of 72.

Both ran with `signoff sim signoff/rx.toml slicer_trim --corner C` on copies of the tree of commit d5dd79b, with the schematic slicer and bias and the extracted CTLE stage, each pinned to one core and four at once. Form A's figures are those under Results, and form B's are below.

| Form | Corner | Range (mV) | Largest step (mV) | Rising steps | Resolve at ±31 (ps) | CPU of the command (s) |
|---|---|---|---|---|---|---|
| B, two-device enables | tt_027C_1v80 | 48.50 | 1.86 | 62 | 219.2 | 102 |
| B, two-device enables | ss_100C_1v71 | 46.08 | 1.65 | 62 | 291.9 | 111 |
| B, two-device enables | ff_n40C_1v89 | 53.02 | 2.18 | 62 | 160.6 | 107 |

Both forms meet every row. In form B the set enable sits at 1.10 V at ss, 1.71 V and −40 °C, and at 1.29 V at 100 °C (operating point of the slicer alone in ngspice, clk low, code +31). The bit switch then drops 2.7 mV where the decoder's full-swing enable gives 1.3 mV, and the units lose 2.9% of their current. At 100 °C they lose 1.4%, which is the 0.6 mV that form B gives up against the decoded DAC at ss_100C_1v71.

Form A is kept. Its trim deck took 10 to 19% less CPU than form B's at each corner, its slicer is 18 devices smaller, and it keeps 1.5 mV over the range row at ss against 1.1 mV. The price is the small difference of code 0 between its two signs, which form B does not have.

## Trimmed offset

The slicer_offset bench searches the code as the calibration does, at zero differential input at the pins, and then measures the residual at that code. The run of `taskset -c 0,1 signoff sim signoff/rx.toml slicer_offset --corner tt_027C_1v80` on the tree of commit 0c74b2c (schematic slicer, extracted CTLE stage) gave the following over its 40 mismatch samples. The untrimmed figure is within 0.05 mV of the decoded DAC's (−14.97 to +18.72 mV).

| Figure | Mean ± 3σ (mV) | Codes |
|---|---|---|
| offset_mv, code 0 | −14.92 to +18.69 | |
| trimmed_offset_mv | −2.52 to +3.24 | −6 to +5 |

The command took 276 CPU s (141 s of wall time) for the 40 samples.

The planted fault `tests/faults/slicer_trim_sign.patch` gates the xn half's sign switch by the inverse of trim_5 instead of trim_5, so a positive code turns on both halves and a negative code neither. The same command on a patched copy of commit 0c74b2c gave −16.15 to +19.23 mV for the trimmed figure, which misses its 5 mV row, with codes out to −31 and +31. The untrimmed figure was −14.93 to +18.62 mV, within 0.07 mV of the clean run, since code 0 turns no unit on in either. The run took 329 CPU s.

## Cost of the decks

Both decks keep their searches and their figures but simulate less. Every run of a search now starts its first clock edge at 100 ps instead of 490 ps and stops at 1.57 ns, so the decision is still read 460 ps after the second edge and the pins 40 ps before it. The first decision is thrown away, but you must keep it. A run that takes its only decision straight from the operating point read thresholds up to 0.4 mV off at tt, because the precharge after a real decision does not leave the slicer in its DC state. The search inputs are set with `alter` on the stimulus sources instead of `alterparam` and `reset`, which reloads the circuit and the kit's models before every run.

The residual of the offset bench is searched from a bracket of ±3 mV around the input that puts zero at the pins, which takes 5 halvings instead of 11. The search gives up on a side that no decision reaches once the bracket is below 0.25 mV at the pins, and moves that side out to four times the last width, up to ±128 mV at the CTLE stage input. A DAC that moves the threshold the wrong way therefore still gives a figure, after about 12 runs instead of 5. The code search is the calibration's, unchanged. The trim sweep starts each code from a 3 mV bracket (0.5 mV below the last code's threshold to 2.5 mV beyond it) and halves it 4 times to the same 0.19 mV grid as before. Code 0 takes 10 halvings instead of 11.

The time step must stay at 5 ps. A limit of 15 ps or 20 ps halved the CPU time, but it moved the threshold at code 31 by 0.3 to 0.65 mV at tt and that of one mismatch sample by 0.24 mV.

Every run below was pinned with `taskset` to cores among 4 to 7 and timed with `/usr/bin/time`, with at most two simulations at once. The old decks are those of commit 8856a58, and the new ones those of commit ec9f3b0 (the trim sweep's deck is the same in commit fc66ef6, on which its runs were made). The slicer and bias are schematics and the CTLE stage is extracted. The offset bench was run as `taskset -c 4,5 signoff sim signoff/rx.toml slicer_offset --corner tt_027C_1v80` and the trim sweep as `taskset -c 4 signoff sim signoff/rx.toml slicer_trim --corner C` (tt and ss side by side, one core each).

| Run | CPU before (s) | CPU after (s) | Figures before | Figures after |
|---|---|---|---|---|
| slicer_offset, tt | 507 | 372 to 421 | offset −14.97 to +18.72 mV, trimmed −2.91 to +3.51 mV | offset −14.97 to +18.72 mV, trimmed −2.95 to +3.53 mV |
| slicer_trim, tt | 190 | 157 | range 48.99 mV, step 1.93 mV, 62 rising, resolve 219.6 ps | range 48.92 mV, step 1.86 mV, 62 rising, resolve 219.7 ps |
| slicer_trim, ss | 209 | 149 | range 46.77 mV, step 1.73 mV, 62 rising, resolve 292.5 ps | range 46.71 mV, step 1.66 mV, 62 rising, resolve 292.6 ps |

The two offset runs on the new deck gave the same figures and differ in CPU time only with the load of the machine. The untrimmed offset of every sample is the same as before, and every sample keeps its code. The residuals moved by at most 0.16 mV, the search's grid. The ff corner was not run.

The planted fault was run with the same command on a patched copy of the new decks. Every sample printed trimmed_offset_mv, and the row missed with −14.49 to +18.45 mV (untrimmed −14.97 to +18.72 mV). The run took 452 CPU s. The fault's run on the old decks was not timed here.

The decks now cost 73 to 83% (offset) and 71 to 82% (trim) of their old CPU time, short of half. The ideas left untried are a narrower first bracket for the untrimmed search, which widens the way the residual's does, and reading the decision earlier than 460 ps after the edge.


With the kept DAC (commit 0c74b2c), the trim sweep took 86, 90 and 96 CPU s at tt, ss and ff (Results, four runs at once), and the offset bench 276 CPU s. The slicer bench at ss took 23 CPU s.

The lane deck of the CI run at tt was copied with only the slicer in its cells.spice replaced, stopped at 30.8 ns of its 154 ns (long mode), and run with ngspice side by side on cores 4 and 5. It took 144.7 CPU s with the decoded slicer and 114.1 CPU s with the kept one (21% less), at 3309 and 3373 time points. The kept form ran through to 30.8 ns, where the first round's 32 µm form with a 51 µm resistor had stopped at 3.9 ps with "Timestep too small".

## The decoder-free DAC taken out again

The DAC without its decoder (commit 0c74b2c) met every trim row, but in the clean-clone `.ci/run` of e23e7cc the lane's tt long-mode transient stopped at the pad diode in all three attempts, and its ff short-mode transient had not finished after 54 minutes, where it took about 9 CPU minutes with the decoded DAC (note "Lane transient solver settings"). The decoded DAC of 8856a58, whose clean-clone run of 6fd92c1 finished every lane transient in its first attempt, is therefore back in the tree until the lane's transients with the slimmer DAC are understood. The figures of the decoded DAC in the README and the datasheet come from that run.

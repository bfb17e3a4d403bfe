# Slicer trim DAC

The slicer's offset is trimmed by a current DAC on the integration nodes xn and xp. Each set magnitude bit k switches on 2^k current units on one side, and the sign bit chooses the side. A positive code sinks current from xp, so xp falls early as it would with a higher inn, and the threshold moves positive. A negative code does the same on xn.

| Port | Meaning |
|---|---|
| trim_5 | Sign, high for a negative code |
| trim_4 to trim_0 | Magnitude, trim_4 the MSB |

Code 0 (every magnitude bit low) adds nothing, whatever the sign, because every enable is then low and both sides are identical. The lane gives each slicer its own six ports (`trd0_*`, `trd1_*`, `tre0_*`, `tre1_*` for sd0, sd1, se0 and se1), and the lane bench holds them at code 0 until the lane runs at the codes of a calibration on the model.

## Design

Each unit is an nfet_01v8 of 0.42/1 µm with its drain on xn or xp and its gate on a shared reference, switched at its source by a minimum lvt switch. The reference is a diode of four units fed from vdd through 51 µm of res_xhigh_po_0p35, so one unit carries a quarter of the reference current. The resistor sets the current, and the mirror removes the mobility, so the DAC current rises with vdd and falls with the resistor corner while the pair's sensitivity to it moves the other way. The range at code 31 is 2.2 mV smaller at ss than at tt.

Sign and magnitude are decoded into one enable per side and bit by static CMOS (an inverter per bit and a NOR2 per side and bit), so no node of an idle side differs between the two signs of code 0.

The reference draws 2.9 µA from vdd in every slicer at tt. The DAC itself draws up to 24.8 µA at the largest code (0.8 µA a unit), in both clock phases, through the precharge devices while clk is low.

## Results

Every figure is from `signoff sim signoff/rx.toml slicer_trim --corner C` on the schematic of the slicer and bias with the extracted CTLE stage. The ss and ff runs were on the tree of commit ea6d198. The tt run was on the same tree before commit, with 6 halvings a code instead of 5.

| Corner | Range (mV) | Largest step (mV) | Rising steps | Resolve at ±31 (ps) | CPU of the command (s) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 48.94 | 1.88 | 62 | 219.8 | 271 |
| ss_100C_1v71 | 46.77 | 1.73 | 62 | 292.5 | 201 |
| ff_n40C_1v89 | 53.32 | 2.26 | 62 | 161.1 | 222 |

The range is the smaller of the shifts from code 0 to +31 and to −31 at the slicer pins. The resolve time is that of the slicer bench, taken with the input 20 mV beyond the threshold of code +31 or −31. The ss range keeps only 1.8 mV over the row, and the ss resolve 7.5 ps under it.

The units' drains and overlaps add the same load to xn and xp at every code. At code 0 the slicer bench at ss (`signoff sim signoff/rx.toml slicer --corner ss_100C_1v71`, tree of commit ea6d198) gave a resolve time of 271.1 ps against 267.4 ps before the trim, and a clock-to-q delay of 409.9 ps against 396.1 ps.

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

## Trimmed offset

The slicer_offset bench searches the code as the calibration does, at zero differential input at the pins, and then measures the residual at that code. The run of `signoff sim signoff/rx.toml slicer_offset --corner tt_027C_1v80` on the tree of commit ea6d198 (schematic slicer, extracted CTLE stage) gave the following over its 40 mismatch samples. The untrimmed figure comes from a different draw than before the trim, because the new devices change how the kit's random draws fall.

| Figure | Mean ± 3σ (mV) | Codes |
|---|---|---|
| offset_mv, code 0 | −14.97 to +18.72 | |
| trimmed_offset_mv | −2.91 to +3.51 | −6 to +5 |

The command took 572 CPU s for the 40 samples.

The planted fault `tests/faults/slicer_trim_sign.patch` decodes the xn half's enables from trim_5 instead of its inverse, so a positive code turns on both halves and a negative code neither. The same command on a patched copy of commit 4a82a16 left the untrimmed figure as it was (−14.97 to +18.72 mV) and gave −14.51 to +18.45 mV for the trimmed figure, which misses its 5 mV row. Every sample's code ended at −31 or +31.

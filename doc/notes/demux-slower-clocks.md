# Demultiplexer on slower clocks

## Cost of the shift registers

The design review (finding G8) found that the demultiplexers took over a third of each lane transient, because the sixteen shift flops of the four cells were clocked at 1 GHz. The shift register of each `demux` was replaced by a retiming flop on ck1, a pair flop on ck2 and two hold flops on ck4b, and the divider gained a ck4b buffer. The bit order and the word flops on ck4 are unchanged, and "Demultiplexer timing" describes the result.

The versions were compared on a standalone long-mode lane (`python3 benches/lane.py long --boost 20 --code 56 --corner tt_027C_1v80`, schematic with the extracted CTLE stage), with the two trees run side by side on cores 5 and 6 so that both saw the same load.

## Four phases of ck4

The first version held each of the four samples on its own phase of ck4 (ck4, ck4b and two quadrature phases from an added divider flop on ck1), and the streams sampled on ck1b had their own cell with a retiming flop. It passed the demultiplexer bench with both launches at 450 ps and at 100 ps at tt, ss and ff, and the lane had no bit error. Its transient took 309.7 CPU s against 335.0 s for the unchanged tree, with 11.699 pJ/bit against 11.764 pJ/bit. It was not kept, because the divider's extra flop has 26 transistors switching at 1 GHz and three more buffers, so the lane held 24 transistors more than before.

## Pair flop on ck2

The second version held the two odd-numbered samples in turn on one flop clocked by ck2, and needed only ck4b from the divider. In the cell for the streams sampled on ck1b, the pair flop took its input through the inverter that also feeds the newest word bit. Its transient took 290.7 CPU s against 309.9 s for the unchanged tree, with 11.680 pJ/bit and no bit error.

With the wire estimate on that inverter's output raised from 5 to 8 fF, the lane at tt gave 14 bit errors in d1, d5, e1 and e5, while the demultiplexer bench still passed at every corner. A probe of the lane showed the inverter's output settling 288 ps after ck1 rose and only 79 ps before ck2 rose, so the pair flop kept its old bit. Behind the clock buffer ck1 rose 70 ps after dck, against 34 ps in the bench with its 20 ps source edges, and the retiming flop's output rose 162 ps after ck1. The pair flop now takes the retiming flop's output directly, and its own output is inverted once for the hold flop that follows it.

## One cell for all four streams

The sign-off run failed the lane bench at once on the separate cell for the streams sampled on ck1b, because the netlist that signoff gives a bench holds each library cell's subcircuit and those it instantiates, and nothing else from the file. The streams sampled on ck1 could be held without retiming, but one `demux` now serves all four streams, so every sample is retimed on ck1. This costs two more flops at 1 GHz in the lane than the two-cell version.

## Result

The lane bench (`signoff sim signoff/rx.toml lane --corner tt_027C_1v80`, schematic with the extracted CTLE stage) passed in both modes at the codes that the model trained (boost 16 and code 53 long, boost 5 and code 7 short). It checked 256 bits in long mode and 272 in short mode with no bit error, and the logic's checker counted no error in either. The unchanged tree's lane bench then ran in a clone on the same two cores, while other work ran on the other cores.

| Figure | Unchanged tree | This change |
|---|---|---|
| transient_cpu_s, long | 285.4 | 298.1 |
| transient_cpu_s_per_bit, long | 1.11 | 1.16 |
| transient_cpu_s, short | 362.7 | 359.1 |
| transient_cpu_s_per_bit, short | 1.33 | 1.32 |
| energy_pj_per_bit, long | 11.7488 | 11.5404 |
| energy_pj_per_bit, short | 9.97015 | 9.75962 |
| eye_height_mv and eye_width_ui, long | 579.386, 0.916651 | 582.05, 0.916444 |
| eye_height_mv and eye_width_ui, short | 658.446, 0.976971 | 656.641, 0.977225 |
| sample_offset_ui, long and short | −0.0422, −0.0249 | −0.0423, −0.0199 |

Run one after the other, the two benches differ in CPU time by less than the spread of the machine. Side by side at fixed codes, as above, the long-mode transient took 291.9 against 295.7 CPU s, and 270.1 against 277.9 CPU s with the cores swapped, so the change saves 1 to 3 % of the transient. Both pairs gave 11.5484 against 11.7639 pJ/bit. About 0.14 pJ/bit of the saving comes from `divider_load`, whose capacitors fell from 110 fF to 23 fF when they were matched to the data divider's simulated ck1 and ck1b loads. The rest comes from the divider and demultiplexers, which drew 415 uA against 499 uA in their bench at tt.

## What is left

With the four cells cut to their sampling flops, the same transient took 197.9 CPU s, while the pair-flop version run beside it took 274.0 s. The rest of the demultiplexers therefore still costs about 76 CPU s, although most of their flops switch at 250 MHz. The cells have as many transistors as before, and each is still evaluated at every time point at which its terminals move. The demultiplexer bench is no guide to this saving. With the lane's solver settings it spent 7.66 s loading devices for the four-phase version against 7.50 s for the unchanged tree.

The two-cell version saved 6 % side by side because its streams sampled on ck1 were not retimed. A library cell that holds the demultiplexers of one pair of streams (sd0 with sd1, se0 with se1) would pass signoff's netlist with both variants inside it, and would recover that saving.

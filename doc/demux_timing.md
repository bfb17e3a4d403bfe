# Demultiplexer timing

Each slicer stream is brought down to 250 MHz by its own `demux`, and all four are retimed onto the data clock. The divider counts on ck1, a copy of dck made by one inverter from dckb, and makes ck2, ck4 and ck8 from it. Every demultiplexer samples its slicer's output on one data-clock phase, shifts the bit through a four-stage register on ck1, and loads the four bits into its output flops on the rising edge of ck4. The outputs q_0 to q_3 then change shortly after that edge and hold for 4 ns.

The flops are true single-phase clocked (TSPC) flops with no local clock inverters. A shift flop has nine transistors and inverts, so two of the four register taps carry complement data and are inverted once before the word flops. Each word flop adds an output inverter, so q_0 to q_3 are driven statically while the flop's own nodes float. The sampling flop (`demux_sample`) has an input inverter and is skewed to sample early, as described under Timing. A demultiplexer holds 95 transistors and the four in the lane hold 380.

| Cell | Transistors | Gate width on its clock (um) |
|---|---|---|
| demux_sample | 11 | 2.52 |
| demux_flop | 9 | 1.68 |
| demux_word | 11 | 1.68 |
| demux (one sampler, four shift flops, two inverters, four word flops) | 95 | 6.72 on ckr, 2.52 on ck, 6.72 on ck4 |

## Ports

| Cell | Port | Meaning |
|---|---|---|
| divider | ck, ckb | Data clock from its clkbuf (dck, dckb), CMOS 0 to vdd at 1 GHz |
| divider | ck2, ck4, ck8 | 500, 250 and 125 MHz, each changing a fixed delay after a rising edge of ck |
| divider | ck1 | Buffered copy of ck (inverted ckb), clocks the counter and the demultiplexers |
| divider | ck1b | Buffered copy of ckb (inverted ck), clocks the odd-phase sampling flops |
| demux | d | Slicer SR latch output q |
| demux | ck | Sampling clock, ck1 or ck1b as in the table below |
| demux | ckr | Shift clock, always ck1 of the data divider |
| demux | ck4 | Word clock from the data divider |
| demux | q_0 to q_3 | Four bits in time order, q_0 the earliest |

Both dividers in the lane are the same cell. The one on the edge clock (ck = eck, ckb = eckb) only loads that clkbuf as the data divider loads its own, and its outputs are left open. Each divider input is one inverter of the same size, so the two clkbufs see equal loads.

## Connections and bit order

| Stream | Slicer clock | d valid (ps after slicer clock rises) | Demux ck | Demux ckr | Word bits |
|---|---|---|---|---|---|
| sd0 | dck | 450 to 1100 | ck1 | ck1 | d0 = q_0, d2 = q_1, d4 = q_2, d6 = q_3 |
| sd1 | dckb | 450 to 1100 | ck1b | ck1 | d1 = q_0, d3 = q_1, d5 = q_2, d7 = q_3 |
| se0 | eck | 450 to 1100 | ck1 | ck1 | e0 = q_0, e2 = q_1, e4 = q_2, e6 = q_3 |
| se1 | eckb | 450 to 1100 | ck1b | ck1 | e1 = q_0, e3 = q_1, e5 = q_2, e7 = q_3 |

The word d0 to d7 is in serial time order and starts with an sd0 bit. Edge bit e_k is sampled between data bits d_k and d_k+1, so e7 lies between d7 and d0 of the next word. In terms of the data clock, let D(2n) be the sd0 decision at the rising edge n of dck and D(2n+1) the sd1 decision at the falling edge that follows it. The ck4 edge that follows rising edge m of dck then loads d0 to d7 with D(2m−10) to D(2m−3), and e_k with the edge decision taken between D(2m−10+k) and D(2m−9+k). The word boundary depends on the divider's state at power-up, which the logic does not need to know.

## Timing

A slicer output is valid from its clock's rising edge plus its resolution time until the next rising edge plus the least resolution time. The design allows for a resolution of up to 450 ps (ss, 20 mV of input) and as little as 100 ps (ff, large input), so each stream is valid from 450 ps to 1100 ps after its own clock edge. The edge clock lags the data clock by 250 ps (0.5 UI).

The data streams are sampled one period after their own slicer clock edge, as in any flop-to-flop path, and the edge streams three quarters of a period after theirs. A data stream sampled on the opposite phase, 500 ps after its edge, would meet the 450 ps resolution with no room for setup at ss, and an edge stream has no other data-clock edge inside its window.

The sampling flop of sd0 and se0 is clocked by ck1, one inverter after dck, and a 100 ps slicer changes its output only 30 to 45 ps after ck1 rises. That hold is the tightest path in the demultiplexer. In a plain TSPC flop a falling input that arrives just after the edge pulls the first-stage node low while the precharged node is still discharging, so the flop can resolve the new bit. The sampling flop therefore delays a falling d (weak pull-up in its input inverter) and speeds a rising one (strong pull-down and a wide first-stage pull-up), and its discharge path is twice the minimum width. This moves its aperture ahead of the clock edge, where the setup side has room to spare.

The shift registers run on ck1, so their outputs change one ck1 delay and one flop delay after each rising edge of dck and then hold for 1 ns. ck4 rises 415 to 736 ps after the dck edge, inside that window, so the word load has no race with the shift. A sampling flop on ck1b hands its bit to the ck1 shift register half a period later.

## Margins

The margins below come from benches/demux_timing.sp, run at each corner with the launch of every stream moved in steps. The data streams were launched at tres of 0, 10, 20, 30, 50, 100, 450, 650, 850, 900, 950 and 1000 ps, and the edge streams at −300, −250, −225, −200, −100, 100, 450, 650, 675, 700, 750 and 850 ps. The d pin changes 25 ps (tt), 29 ps (ss) and 21 ps (ff) after tres, because of the source edge and the stand-in latch inverter, and the table is given at the d pin. Setup margin is the latest passing change less 450 ps, and hold margin is 100 ps less the earliest passing change. The true margin lies between the value shown and the next step that failed, which is given in parentheses. A hold margin with no bound did not fail at the earliest launch tried.

| Corner | Stream | Sampling instant, demux ck after slicer clock (ps) | d changes that passed (ps) | Setup margin (ps) | Hold margin (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | sd0 | 1063 | 55 to 975 | 525 (575) | 45 (55) |
| tt_027C_1v80 | sd1 | 1022 | 25 to 975 | 525 (575) | at least 75 |
| tt_027C_1v80 | se0 | 813 | −175 to 725 | 275 (325) | 275 (300) |
| tt_027C_1v80 | se1 | 772 | −225 to 725 | 275 (325) | 325 (375) |
| ss_100C_1v71 | sd0 | 1073 | 59 to 979 | 529 (579) | 41 (51) |
| ss_100C_1v71 | sd1 | 1027 | 29 to 929 | 479 (529) | at least 71 |
| ss_100C_1v71 | se0 | 823 | −196 to 729 | 279 (329) | 296 (321) |
| ss_100C_1v71 | se1 | 777 | −221 to 704 | 254 (279) | 321 (371) |
| ff_n40C_1v89 | sd0 | 1054 | 51 to 971 | 521 (571) | 49 (59) |
| ff_n40C_1v89 | sd1 | 1018 | 21 to 971 | 521 (571) | at least 79 |
| ff_n40C_1v89 | se0 | 804 | −179 to 721 | 271 (321) | 279 (304) |
| ff_n40C_1v89 | se1 | 768 | −229 to 721 | 271 (321) | 329 (379) |

The thinnest margin is still the hold of sd0 against a 100 ps slicer, at 41 ps or more at ss. Its sample comes 54 to 73 ps after the slicer's own edge. At ff a change 51 ps after the edge passed and one 41 ps after it failed, so you should check the slicer's least resolution time at ff against this. The edge streams have the least setup margin, 254 ps or more, and every stream met the 450 ps and 100 ps launches with no error at all three corners.

| Corner | ck1 after dck rises (ps) | ck1b after dck falls (ps) | ck4 after dck rises (ps) | Divider and four demultiplexers (uA) |
|---|---|---|---|---|
| tt_027C_1v80 | 63 | 22 | 552 | 499 |
| ss_100C_1v71 | 73 | 27 | 736 | 481 |
| ff_n40C_1v89 | 54 | 18 | 415 | 514 |

The TSPC flops put more gate on ck1 and ck4 than flops with a local clock inverter, so ck1 and ck4 rise later than the divider's own load estimate would give. ck4 was loaded only by the 16 word flops in these runs, with no wire estimate, and the case with 60 fF on ck4 was not run with these flops.

## Power-up

The divider has no reset. Every state of its three bits is part of the count, so it counts correctly from whatever state the supply leaves it in. It was started from 0 V with supply ramps of 1 ns and 100 ns at each corner, and in the last 10 ns of each run ck2 and ck4 had their 2 ns and 4 ns periods and ck8 was counting.

The demultiplexers have no reset either. Every node of a TSPC flop is driven once in each clock period, so each output is defined after the first ck4 edge that follows a full shift of the register. With a 1 ns supply ramp from 0 V and the clocks running, q_0 to q_3 of every demultiplexer were at a rail from 6 ns on except while switching, and every word compared after the third ck4 edge was correct at all three corners. The 100 ns ramp was not run with these flops.

## Checking the timing

benches/demux_timing.sp drives dck and dckb from the bench (50 ohm, 20 ps edges, with 40 fF for two slicer clock inputs on each phase), the divider and the four demultiplexers. Each slicer output is a pulse source of the 31-bit sequence x^5 + x^3 + 1 through 50 ohm into an inverter of the SR latch's size, launched tres_d (data) or tres_e (edge) after its clock edge. The edge streams carry a different sequence, so an edge bit one position off is counted as an error. The deck loads its models from corner.spice in the working directory and its cells from ../spice relative to the deck, for example:

```
cd /work/scratch/demux
/work/main/tools/corner_header.sh ss_100C_1v71 > corner.spice
ngspice -b /work/main/benches/demux_timing.sp
```

It prints the clock delays, the current of the divider and demultiplexers, the number of words compared and the errors of each stream. Change tres_d and tres_e in the deck to move the launch.

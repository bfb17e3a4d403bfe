# Demultiplexer timing

Each slicer stream is brought down to 250 MHz by its own `demux`, and all four are retimed onto the data clock. The divider counts on ck1, a copy of dck made by one inverter from dckb, and makes ck2, ck4, ck4b and ck8 from it. Every demultiplexer samples its slicer's output on one data-clock phase and retimes the sample on ck1. A pair flop on ck2 and two hold flops on ck4b keep the samples until the rising edge of ck4 loads four of them into the output flops. The outputs q_0 to q_3 then change shortly after that edge and hold for 4 ns.

Only the sampling flop and the retiming flop run at 1 GHz. In the lane that is 8 flops, where the shift-register design clocked 20 flops at 1 GHz. The pair flops run at 500 MHz and the hold and word flops at 250 MHz.

The flops are true single-phase clocked (TSPC) flops with no local clock inverters. The retiming, pair and hold flops have nine transistors each and invert, so two inverters put every bit back in its own sense before the word flops. Each word flop adds an output inverter, so q_0 to q_3 are driven statically while the flop's own nodes float. The sampling flop (`demux_sample`) has an input inverter and is skewed to sample early, as described under Timing.

| Cell | Transistors | Gate width on each clock (um) |
|---|---|---|
| demux_sample | 11 | 2.52 |
| demux_flop | 9 | 1.68 |
| demux_word | 11 | 1.68 |
| demux (sampler, retiming flop, pair flop, two hold flops, two inverters, four word flops) | 95 | 2.52 on ck, 1.68 on ckr, 1.68 on ck2, 3.36 on ck4b, 6.72 on ck4 |

A demultiplexer holds 95 transistors, as many as the shift-register design, and the four in the lane hold 380. The divider gained two transistors for the ck4b buffer. What changed is the gate on the 1 GHz clock. ck1 now carries 11.76 um of demultiplexer gate (two samplers and four retiming flops) where it carried 31.92 um (two samplers and sixteen shift flops).

## Ports

| Cell | Port | Meaning |
|---|---|---|
| divider | ck, ckb | Data clock from its clkbuf (dck, dckb), CMOS 0 to vdd at 1 GHz |
| divider | ck2, ck4, ck8 | 500, 250 and 125 MHz, each changing a fixed delay after a rising edge of ck |
| divider | ck4b | Complement of ck4, buffered from the true counter bit |
| divider | ck1 | Buffered copy of ck (inverted ckb), clocks the counter, two samplers and the retiming flops |
| divider | ck1b | Buffered copy of ckb (inverted ck), clocks the other two samplers |
| demux | d | Slicer SR latch output q |
| demux | ck | Sampling clock, ck1 or ck1b as in the table below |
| demux | ckr | Retiming clock, always ck1 of the data divider |
| demux | ck2, ck4b | Pair and hold clocks from the data divider |
| demux | ck4 | Word clock from the data divider |
| demux | q_0 to q_3 | Four bits in time order, q_0 the earliest |

The divider in the lane counts on the data clock only. The edge clock's buffer is loaded by `divider_load` in `rx_lane`, which repeats the divider's two input inverters with a capacitor on each output, so the two clkbufs see equal loads. The capacitors (18 fF on ck1 and 5 fF on ck1b) give the same ck1 and ck1b delays as the data divider with its four demultiplexers at tt_027C_1v80 (39.2 and 22.4 ps after the dck edge, with 20 ps source edges). The charge that each input draws on a rising edge then differs by less than 0.01 fF between the two. These figures come from a deck, not kept in the project, that drives the data divider with its four demultiplexers and `divider_load` from equal sources.

## Connections and bit order

| Stream | Slicer clock | d valid (ps after slicer clock rises) | Demux ck | Demux ckr | Word bits |
|---|---|---|---|---|---|
| sd0 | dck | 450 to 1100 | ck1 | ck1 | d0 = q_0, d2 = q_1, d4 = q_2, d6 = q_3 |
| sd1 | dckb | 450 to 1100 | ck1b | ck1 | d1 = q_0, d3 = q_1, d5 = q_2, d7 = q_3 |
| se0 | eck | 450 to 1100 | ck1 | ck1 | e0 = q_0, e2 = q_1, e4 = q_2, e6 = q_3 |
| se1 | eckb | 450 to 1100 | ck1b | ck1 | e1 = q_0, e3 = q_1, e5 = q_2, e7 = q_3 |

The word d0 to d7 is in serial time order and starts with an sd0 bit. Edge bit e_k is sampled between data bits d_k and d_k+1, so e7 lies between d7 and d0 of the next word. In terms of the data clock, let D(2n) be the sd0 decision at the rising edge n of dck and D(2n+1) the sd1 decision at the falling edge that follows it. The ck4 edge that follows rising edge m of dck then loads d0 to d7 with D(2m−10) to D(2m−3), and e_k with the edge decision taken between D(2m−10+k) and D(2m−9+k). The word boundary depends on the divider's state at power-up, which the logic does not need to know.

ck4 rises after the dck edges m, m ± 4 and so on, and ck4b after the edges m ± 2. ck2 rises after the odd edges m ± 1 and m ± 3 and falls after the even ones. A sample retimed on ck1 at edge k holds D(2k−4) in sd0's demultiplexer and D(2k−3) in sd1's, and the table gives the path of each bit to the word that ck4 loads after edge m.

| Bit | Retimed at ck1 edge | Held by | Then |
|---|---|---|---|
| q_0 | m−3 | pair on ck2 at m−3 | inverter, hold1 on ck4b at m−2, word flop |
| q_1 | m−2 | hold2 on ck4b at m−2 | word flop |
| q_2 | m−1 | pair on ck2 at m−1 | word flop |
| q_3 | m | none | inverter, word flop |

## Timing

A slicer output is valid from its clock's rising edge plus its resolution time until the next rising edge plus the least resolution time. The design allows for a resolution of up to 450 ps (ss, 20 mV of input) and as little as 100 ps (ff, large input), so each stream is valid from 450 ps to 1100 ps after its own clock edge. The edge clock lags the data clock by 250 ps (0.5 UI).

The data streams are sampled one period after their own slicer clock edge, as in any flop-to-flop path, and the edge streams three quarters of a period after theirs. A data stream sampled on the opposite phase, 500 ps after its edge, would meet the 450 ps resolution with no room for setup at ss, and an edge stream has no other data-clock edge inside its window.

The sampling flop of sd0 and se0 is clocked by ck1, one inverter after dck, and a 100 ps slicer changes its output about 85 ps after ck1 rises. That hold is the tightest path at the demultiplexer's input. In a plain TSPC flop a falling input that arrives just after the edge pulls the first-stage node low while the precharged node is still discharging, so the flop can resolve the new bit. The sampling flop therefore delays a falling d (weak pull-up in its input inverter) and speeds a rising one (strong pull-down and a wide first-stage pull-up), and its discharge path is twice the minimum width. This moves its aperture ahead of the clock edge, where the setup side has room to spare.

Every sample is retimed on ck1 at the next rising edge, as the first shift flop did before. A sample taken on ck1b changes 0.6 to 0.7 ns after dck rises, where ck2, ck4 and ck4b change, so it cannot be held on them directly. A sample taken on ck1 could be, but the lane's sign-off netlist carries one subcircuit for each library cell (and those it instantiates), so one cell serves all four streams and the retiming flop costs two flops at 1 GHz in the lane. The retimed sample changes one ck1 delay and one flop delay after each rising edge of dck and holds for 1 ns. ck2, ck4 and ck4b come from the counter on ck1 and change 0.33 to 0.69 ns after the same dck edge, inside that window, so no capture races the retiming.

The pair flop takes the retimed sample itself, with no inverter ahead of it, because it is the path with the least setup (see the table of internal paths). Every held bit reaches its word flop at least 1 ns before ck4 rises, except the newest, which the word flop takes from the retiming flop through one inverter, as it did from the first shift flop before.

| Corner | ck1 after dck rises (ps) | ck1b after dck falls (ps) | ck2 (ps) | ck4 (ps) | ck4b (ps) | Divider and four demultiplexers (uA) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | 39 | 22 | 430 | 511 | 483 | 415 |
| ss_100C_1v71 | 45 | 26 | 576 | 688 | 649 | 402 |
| ff_n40C_1v89 | 32 | 18 | 327 | 380 | 365 | 419 |

ck2, ck4 and ck4b are given after the dck rise that they follow. The figures come from benches/demux_timing.sp with both launches at 450 ps, on the schematic. With the shift registers the same bench drew 499, 481 and 514 uA. In this bench dck and dckb have 20 ps edges. Behind the clock buffer in the lane at tt, ck1 rose 75 ps, ck2 445 ps and ck4 533 ps after dck. ck4 is loaded by the 16 word flops with no wire estimate or logic load.

## Margins

The margins below come from benches/demux_timing.sp at each corner, built with its header and cells as `make crossed` builds it, on the schematic, with the launch of every stream moved in steps. The data streams were launched at tres_d of −50, −25, 0, 10, 20, 30, 50, 100, 450, 650, 850, 900, 925, 950 and 1000 ps, and the edge streams at tres_e of −350, −300, −275, −250, −225, −200, −100, 100, 450, 600, 650, 675, 700, 750 and 850 ps. The d pin changes 25 ps (tt), 29 ps (ss) and 21 ps (ff) after tres, because of the source edge and the stand-in latch inverter, and the table is given at the d pin. Setup margin is the latest passing change less 450 ps, and hold margin is 100 ps less the earliest passing change. The true margin lies between the value shown and the next step that failed, which is given in parentheses.

| Corner | Stream | Sampling instant, demux ck after slicer clock (ps) | d changes that passed (ps) | Setup margin (ps) | Hold margin (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | sd0 | 1039 | 25 to 975 | 525 (575) | 75 (100) |
| tt_027C_1v80 | sd1 | 1022 | 0 to 975 | 525 (575) | 100 (125) |
| tt_027C_1v80 | se0 | 789 | −225 to 725 | 275 (325) | 325 (350) |
| tt_027C_1v80 | se1 | 772 | −250 to 725 | 275 (325) | 350 (375) |
| ss_100C_1v71 | sd0 | 1045 | 29 to 954 | 504 (529) | 71 (96) |
| ss_100C_1v71 | sd1 | 1026 | 4 to 954 | 504 (529) | 96 (121) |
| ss_100C_1v71 | se0 | 795 | −221 to 704 | 254 (279) | 321 (346) |
| ss_100C_1v71 | se1 | 776 | −246 to 704 | 254 (279) | 346 (371) |
| ff_n40C_1v89 | sd0 | 1032 | 21 to 971 | 521 (571) | 79 (104) |
| ff_n40C_1v89 | sd1 | 1018 | 21 to 971 | 521 (571) | 79 (104) |
| ff_n40C_1v89 | se0 | 782 | −229 to 721 | 271 (321) | 329 (354) |
| ff_n40C_1v89 | se1 | 768 | −229 to 721 | 271 (321) | 329 (354) |

Every stream met the 450 ps and 100 ps launches with no error at all three corners, and also at the five crossed corners of `make crossed` (ss_n40C_1v71, ff_100C_1v71, ss_100C_1v71_rlow, ff_n40C_1v89_rhigh and ss_n40C_1v71_rlow), whose decks were built the same way but not run through `make crossed` itself. The thinnest margin is still the hold of sd0 against a 100 ps slicer, now 71 ps or more at ss against 41 ps with the shift registers. ck1 carries less gate than before and rises 22 to 28 ps earlier, so the instants on ck1 moved earlier by about one step of the sweep. The setup of sd0 and se0 at ss is therefore one step less than before (504 and 254 ps), and the edge streams keep the least setup margin, 254 ps at ss, as before.

## Internal paths

The paths inside the demultiplexer were timed in a copy of the same bench that also writes the waveforms of the internal nodes of all four cells, with both launches at 450 ps. For each flop the table gives the least time from a change of its input to its clock's rising edge, then the least time from that edge to the input's next change, over every edge after 8 ns.

| Flop | Input | Clock | tt_027C_1v80 (ps) | ss_100C_1v71 (ps) | ff_n40C_1v89 (ps) |
|---|---|---|---|---|---|
| retiming | a | ck1 | 408 / 75 | 379 / 113 | 430 / 52 |
| pair | r | ck2 | 185 / 732 | 266 / 645 | 131 / 795 |
| hold2 | r | ck4b | 253 / 674 | 357 / 567 | 184 / 751 |
| hold1 | pairb | ck4b | 812 / 1196 | 725 / 1274 | 867 / 1133 |
| word flops of q_0, q_1 | h1, h2 | ck4 | 1877 / 2069 | 1831 / 2105 | 1901 / 2052 |
| word flop of q_2 | pair | ck4 | 901 / 1016 | 873 / 1038 | 920 / 1013 |
| word flop of q_3 | rb | ck4 | 193 / 794 | 251 / 711 | 143 / 850 |

The retiming flop's time after the edge is the sampling flop's delay, because both are clocked by ck1 in the cells of sd0 and se0. The least setups are those of the pair flop and of the newest word bit, 131 and 143 ps at ff. In the long-mode deck of the lane bench at tt, rerun for its first 40 ns with the internal nodes saved, they were 194 and 182 ps.

## Power-up

The divider has no reset. Every state of its three bits is part of the count, so it counts correctly from whatever state the supply leaves it in. It was started from 0 V with supply ramps of 1 ns and 100 ns at each corner with the shift-register demultiplexers, and in the last 10 ns of each run ck2 and ck4 had their 2 ns and 4 ns periods and ck8 was counting. ck4b is one inverter from the counter bit that ck4 follows.

With a 1 ns supply ramp from 0 V and the clocks running, every word that benches/demux_timing.sp compared from the third ck4 edge on was correct at all three corners, with both launches at 450 ps. The 100 ns ramp was not run with these flops.

## Checking the timing

benches/demux_timing.sp drives dck and dckb from the bench (50 ohm, 20 ps edges, with 40 fF for two slicer clock inputs on each phase), the divider and the four demultiplexers. Each slicer output is a pulse source of the 31-bit sequence x^5 + x^3 + 1 through 50 ohm into an inverter of the SR latch's size, launched tres_d (data) or tres_e (edge) after its clock edge. The edge streams carry a different sequence, so an edge bit one position off is counted as an error. The deck loads its models from corner.spice in the working directory and its cells from ../spice relative to the deck, for example:

```
cd /work/scratch/demux
/work/main/tools/corner_header.sh ss_100C_1v71 > corner.spice
ngspice -b /work/main/benches/demux_timing.sp
```

It prints the clock delays, the current of the divider and demultiplexers, the number of words compared and the errors of each stream. Change tres_d and tres_e in the deck to move the launch. `make crossed` runs the same deck at the crossed corners as `demux_setup` (both launches at 450 ps) and `demux_hold` (both at 100 ps).

# Demultiplexer timing

Each slicer stream is brought down to 250 MHz by its own `demux`, and all four are retimed onto the data clock. The divider counts on ck1, a copy of dck made by one inverter from dckb, and makes ck2, ck4 and ck8 from it. Every demultiplexer samples its slicer's output on one data-clock phase, shifts the bit through a four-stage register on ck1, and loads the four bits into its output flops on the rising edge of ck4. The outputs q_0 to q_3 then change shortly after that edge and hold for 4 ns.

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

The shift registers run on ck1, so their outputs change one ck1 delay and one flop delay after each rising edge of dck and then hold for 1 ns. ck4 rises 390 to 700 ps after the dck edge, inside that window, so the word load has no race with the shift. A sampling flop on ck1b hands its bit to the ck1 shift register half a period later.

## Margins

The margins below come from benches/demux_timing.sp, run at each corner with the launch of every stream moved in steps (tres of 0, 50, 100, 450, 650, 850 and 1000 ps for the data streams, and −200, −100, 100, 450, 650, 750 and 850 ps for the edge streams). The d pin changes 21 to 28 ps after tres, because of the source edge and the stand-in latch inverter, and the table is given at the d pin. Setup margin is the latest passing change less 450 ps, and hold margin is 100 ps less the earliest passing change. The true margin lies between the value shown and the next step that failed, which is given in parentheses. A hold margin with no bound did not fail at the earliest launch tried.

| Corner | Stream | Sampling instant, demux ck after slicer clock (ps) | d changes that passed (ps) | Setup margin (ps) | Hold margin (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | sd0 | 1051 | 74 to 1024 | at least 574 | 26 (76) |
| tt_027C_1v80 | sd1 | 1019 | 24 to 874 | 424 (574) | at least 76 |
| tt_027C_1v80 | se0 | 801 | −176 to 774 | 324 (424) | at least 276 |
| tt_027C_1v80 | se1 | 769 | −176 to 674 | 224 (324) | at least 276 |
| ss_100C_1v71 | sd0 | 1059 | 78 to 878 | 428 (578) | 22 (72) |
| ss_100C_1v71 | sd1 | 1023 | 28 to 878 | 428 (578) | at least 72 |
| ss_100C_1v71 | se0 | 809 | −172 to 678 | 228 (328) | at least 272 |
| ss_100C_1v71 | se1 | 773 | −172 to 678 | 228 (328) | at least 272 |
| ff_n40C_1v89 | sd0 | 1043 | 71 to 1021 | at least 571 | 29 (79) |
| ff_n40C_1v89 | sd1 | 1015 | 21 to 871 | 421 (571) | at least 79 |
| ff_n40C_1v89 | se0 | 793 | −179 to 771 | 321 (421) | at least 279 |
| ff_n40C_1v89 | se1 | 765 | −179 to 671 | 221 (321) | at least 279 |

The thinnest margin is the hold of sd0 against a 100 ps slicer. Its sampling flop is clocked by ck1, one inverter after dck, so the sample comes 43 to 59 ps after the slicer's own edge. At ff a change 71 ps after the edge passed and one 21 ps after it failed, so you should check the slicer's least resolution time at ff against this. The edge streams have the least setup margin, about 220 ps, and every stream met the 450 ps and 100 ps launches with no error at all three corners.

| Corner | ck1 after dck rises (ps) | ck1b after dck falls (ps) | ck4 after dck rises (ps) | Divider and four demultiplexers (uA) |
|---|---|---|---|---|
| tt_027C_1v80 | 51 | 19 | 517 | 846 |
| ss_100C_1v71 | 59 | 23 | 694 | 820 |
| ff_n40C_1v89 | 43 | 15 | 389 | 872 |

ck4 was loaded only by the 16 word flops in these runs, with no wire estimate. With 60 fF on ck4 it rises 833 ps after dck at ss. By estimate (59 ps of ck1 delay and about 120 ps of flop delay) that is still some 350 ps before the next shift, but this load was not run through the deck.

## Power-up

The divider has no reset. Every state of its three bits is part of the count, so it counts correctly from whatever state the supply leaves it in. It was started from 0 V with supply ramps of 1 ns and 100 ns at each corner, and in the last 10 ns of each run ck2 and ck4 had their 2 ns and 4 ns periods and ck8 was counting.

## Checking the timing

benches/demux_timing.sp drives dck and dckb from the bench (50 ohm, 20 ps edges, with 40 fF for two slicer clock inputs on each phase), the divider and the four demultiplexers. Each slicer output is a pulse source of the 31-bit sequence x^5 + x^3 + 1 through 50 ohm into an inverter of the SR latch's size, launched tres_d (data) or tres_e (edge) after its clock edge. The edge streams carry a different sequence, so an edge bit one position off is counted as an error. The deck loads its models from corner.spice in the working directory and its cells from ../spice relative to the deck, for example:

```
cd /work/scratch/demux
/work/main/tools/corner_header.sh ss_100C_1v71 > corner.spice
ngspice -b /work/main/benches/demux_timing.sp
```

It prints the clock delays, the current of the divider and demultiplexers, the number of words compared and the errors of each stream. Change tres_d and tres_e in the deck to move the launch.

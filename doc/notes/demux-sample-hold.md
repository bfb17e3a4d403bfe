# Demultiplexer sampling flop hold

## Plain TSPC flop as the sampler

The first single-phase demultiplexer used the same nine-transistor flop for sampling, shifting and the word. At ss_100C_1v71 it failed the hold of sd0 with a 50 ps launch (d changing 78 ps after dck) and of se0 with a −200 ps launch, which the old static flop had passed. An inverter ahead of the flop did not fix it, and sd0 still failed with a 70 ps launch. Two effects added up. The flops load ck1 more than the old ones did, so ck1 rose 70 to 77 ps after dck instead of 59 ps and the sampling instant moved later. Also, a falling d that reaches the first stage just after the clock edge pulls x low through the unclocked nfet while y is still discharging through two minimum nfets, so y stops partway and the flop resolves the new bit.

## Fix

The sampling flop is now its own cell, `demux_sample`. Its input inverter has a weak pull-up and a strong pull-down, its first stage has a wide pull-up, and the discharge path of y is twice the minimum width. A falling d then reaches x late and a rising d early, and y falls quickly once ck rises. With this cell, sd0 passed a 30 ps launch and a 950 ps launch at ss_100C_1v71. The shift and word flops keep minimum clocked devices to hold the ck1 and ck4 loads down.

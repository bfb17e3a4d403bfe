# CTLE stage layout

`layout/ctle_stage.py` draws the stage with gdstk, and `signoff run signoff/ctle.toml` checks it with Magic's full rules, the kit's KLayout deck and Netgen. The first drafts failed in the ways below. Each was found by those checks or by the extraction, and each fix is in the script.

## PMOS read as substrate taps

The first draft drew one n-well in the top cell over the headers and the enable inverter. Magic reads GDS cell by cell, so inside each PMOS cell it found p+ diffusion with no well, called it a substrate tap and reported p-tap to n-well spacing at every finger. Each PMOS cell now carries its own n-well, 0.2 µm around the diffusion, and the top cell's well merges with them.

## Tail gate shorted to ibias

LVS found `tgate` merged into `ibias`. The bias diode had its gate bar under the device, on the same met1 track as the tails' gate bar, which ran past it to the tail gate switches. The diode's gate bar is now above the device, where it is strapped to the drain bus through a via1 stack, and the tail gate track passes below it alone.

## Header gate shorted to vdd

LVS found `enb` merged into `vdd`. The met1-to-met3 stack that takes the headers' gate line to the enable line sat at the left end of the gate bar, inside the first met2 strap from the header's source bus to the supply rail. The gate bar is now carried 1.2 µm past the header and the stack sits there, clear of every strap.

## MIM cap beside the source trunks

Magic's capm.11 rule keeps a MIM top plate 1.34 µm from any met3 of another net. The met3 landings of the via stacks that join the switch sources to the srcp and srcn trunks were 0.86 µm from the nearest top plates. The caps moved 0.5 µm outwards, and the landings now sit on the inner half of each trunk.

## Guard ring corners

The kit's KLayout deck refused the licon at the four corners of the pair's guard ring (licon.1, not a rectangle), because the contact rows of the horizontal and vertical sides overlapped there. The vertical sides now start and end inside the horizontal ones, and a separate li1 strip joins the sides. The first try of that fix left 0.16 µm of li1 between the sides, which both decks refused (li.3), so the li1 strip now runs the full height.

## Output node capacitance

The first extraction gave 16 fF on each output of the stage, against the 5 fF wire estimate that the schematic carried. About 10 fF of it was coupling from the pair's drain strips to the source strips beside them, because every met1 strip ran the full 6 µm finger. The pair's met1 strips now cover only their own bus (sources the lower half, drains the upper half), and li1 carries the current along the rest of the finger. The output lines were also cut to the width of the pair and moved 1 µm apart. The extraction then gave 10.0 fF on outp and 10.5 fF on outn (`signoff extract signoff/rx.toml ctle_stage`, capacitance only).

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

## Floating dummy poly

The dummy poly at the ends of the pair's row was first left floating. signoff ties every floating net of an extraction to ground through 1e15 Ω, and the lane bench's netlist guard refused that resistor as an element that is not a kit device, so the first lane run on the drawn stage stopped before its transient. Each dummy now ends in a poly contact whose li1 runs to the guard ring, so the dummies sit at the substrate's potential and the extraction has no floating net.

## Run time of the extraction

Magic extracts every finger as a device of its own, so the extracted stage held 161 devices where the schematic holds 36. In the first lane run on it at ss_100C_1v71 (`make lane CORNER=ss_100C_1v71`), the characterisation took 614 CPU s against about 400 s on the schematic, and its slicer runs, which the CTLE drives, took 259 s against 82 s. `tools/merge_fingers.py` now writes each group of equal fingers in parallel (same model, gate, bulk, length and width, the same two nets) as one device with `nf`, summing the width and each net's junction area and perimeter. It keeps every capacitor of Magic's extraction, and both configurations simulate this netlist through their `extracted` key, which signoff's pex check holds to the schematic and to Magic's capacitance. On the ctle bench at ss_100C_1v71 the merged netlist gave −3.419 and 19.323 dB of boost against −3.469 and 19.310 dB with Magic's own, and DC gains within 0.01 dB, in 14 s against 28 s.

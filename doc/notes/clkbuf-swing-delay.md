# Clock buffer delay and input swing

## Delay that followed the swing

The first buffer coupled the interpolator output through MIM capacitors straight into self-biased inverters. An inverter held near its threshold switches with a delay set by its overdrive, so the delay followed the interpolator swing. That swing falls to about 0.7 of its peak in the middle of each quadrant, and the buffer bent the phase curve by about 22 ps at tt and by more than 130 ps at ss, where the swing is smallest.

## Limiting ahead of the inverters

Three resistively loaded nfet_01v8_lvt pairs now sit between the interpolator and the coupling capacitors. Each pair is 8/0.35 um on a 190 uA tail with 3.4 kohm loads, and the third stage delivers 0.62 to 0.77 V peak to peak per side at every input swing and corner. The coupled inverters therefore always see the same swing and edge, and what is left of the swing dependence comes from the pairs.

| Corner | Input common mode (V) | Delay at 170 mV (ps) | Delay at 300 mV (ps) | Delay at 600 mV (ps) | Spread (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 1.44 | 432.1 | 417.9 | 407.5 | 24.6 |
| ss_100C_1v71 | 1.37 | 548.3 | 532.8 | 522.4 | 25.9 |
| ff_n40C_1v89 | 1.51 | 334.5 | 322.2 | 312.5 | 22.0 |

The swings are peak to peak per side, sine inputs at 1 GHz behind 50 ohm, with two slicers and a divider as load. The delay is from the differential input crossing to ck rising through vdd/2. Within one corner the interpolator swing changes by less than 1.5 times over the codes, which moves the delay by about 6 ps at tt and 10 ps at ss. With 300 mV trapezoids instead of sines, edges of 400 ps give 17 to 21 ps more delay than edges of 100 ps.

In the pi bench the buffer outputs now track the interpolator outputs closely. The earlier figures came from the bench of that time, which loaded the buffers with the real slicers and dividers.

| Corner | clkbuf_inl_deg | clkbuf_rising_steps | clkbuf_spacing_error_deg | Earlier buffer (INL, steps, spacing) |
|---|---|---|---|---|
| tt_027C_1v80 | 3.98 | 64 | 0.66 | 10.0, 63, 1.8 |
| ss_100C_1v71 | 2.83 | 64 | 0.96 | 29.6, 55, 14.6 |
| ff_n40C_1v89 | 5.63 | 64 | 0.36 | 7.4, 63, 0.7 |

## Stages that did not limit

Two stages of 370 uA gave 35 ps of spread at tt, because the first stage was still linear at 170 mV and its output edge reached the inverters at a different rate. Narrow 2 um pairs kept the pairs' own timing within 2 ps but did not clip, so the inverters saw 0.40 V at 170 mV against 0.56 V at 600 mV and added 46 ps. A narrow first stage ahead of wide ones did no better (42 to 51 ps). Every one of these spreads was set by the stage where clipping begins, so the remaining spread can only shrink with faster stages, at a cost in current.

## Bias without a port

The tails are mirrored from a res_high_po reference inside the buffer, so the port list is unchanged. Because the reference current is (vdd - Vgs)/R of the load's own resistor type, the tail current moves from 150 uA at ss to 245 uA at ff but the swing holds within 0.15 V. The buffer draws 0.98 mA at ss, 1.14 mA at tt and 1.35 mA at ff with its load.

## Decks outside signoff

A deck run with `ngspice -b` at ff_n40C_1v89 stopped in parameter checking on the slicer's 0.15 um nfet_01v8 tail (u0 negative at -40 C), which is now nfet_01v8_lvt. Put `set ngbehavior=hsa` in the `.spiceinit` of the run directory anyway, beside `set num_threads=1`, because signoff runs with it and the slicer bench's figures differ slightly without it.

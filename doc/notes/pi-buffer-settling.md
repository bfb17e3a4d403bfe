# Phase sweep at the clock buffer outputs

## Alternating steps

A sweep that held each code for 1.5 ns and opened its window 460 ps after the code change gave, at the clock buffer outputs at tt, an INL of 11.4 degrees, a DNL of 9 degrees and 63 rising steps of 64. The steps alternated between large and small from one code to the next, and the data-to-edge spacing alternated between about 240 and 251 ps. Windows of even and odd codes sat 500 ps apart relative to the code change, so a crossing early in a window was taken before the clk_in lines and the clock buffer's coupled input had settled. Each code is now held for 2 ns and its window opens 810 ps after the change, and the alternation is gone.

## Delay that follows the swing

With 2 ns a code, the interpolator outputs at tt give an INL of 4.8 degrees and 64 rising steps, but the clock buffer outputs still give 10 degrees and 63. The buffer's delay is about 22 ps longer at half steering, where the interpolator swing is 0.26 V per side, than at full steering, where it is 0.42 V. The swing follows the vector sum of the I and Q currents, so it falls to about 0.7 of its peak in the middle of each quadrant and the buffer bends the phase curve the same way in every quadrant. The step from code 63 to code 0 came out at -3.7 ps.

The rows therefore take the rising crossing of each interpolator's differential output. The clock buffer outputs are measured in the same windows and reported under names that begin with clkbuf_, so the buffer's part can be followed as it changes. Because the data and edge buffers see the same swing pattern, their spacing error stays small (1.8 degrees at tt).

The swing-dependent delay was then removed from the clock buffer itself by three limiting stages ahead of its CMOS stages, which brings the clkbuf_ figures to the interpolator's own (see the note on the clock buffer's swing and delay).

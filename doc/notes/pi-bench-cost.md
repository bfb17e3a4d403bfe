# Interpolator bench run time

## Second-level loads

The sweep used to carry four slicers, both dividers and a CTLE stage to drive the slicer inputs, and took 10 to 15 CPU minutes a corner. Without them a short sweep ran in less than half the time. Each buffer output now carries a 32 fF capacitor in their place. Two slicer clk inputs and one divider input draw 31.3 to 31.9 fF of charge per volt on a rising edge of ck at ss, tt and ff, and the buffer delay with the capacitor is within 2 ps of its delay with the real cells. The clock buffers themselves stay in the deck, because they are the interpolators' real load.

## Code timing

Each code is held for 1.55 ns and its window opens 500 ps after the change. The phase is taken modulo 1 ns from the i0 edge at 510 ps, so a window need not start on an i0 edge. The first code of each quadrant is held 500 ps longer, because the sign select moves the interpolator output by up to 5 ps for about 600 ps after it flips.

A first try measured the buffer outputs in the same windows as the interpolator outputs, with 1.5 ns a code. The buffer lags by its own delay (300 to 560 ps), so an edge early in a window still belonged to the previous code, and some codes came out 14 ps early. The bench now keeps the first two buffer edges after the window opens and takes the first one after the interpolator crossing of the same code.

## Control-mode measures

Measures written in a `.control` block, which can take their window from an earlier result, made the same run about twice as slow as plain `.meas` lines. The bench therefore keeps `.meas` lines and picks the buffer edge in the script.

## Result

The sweep simulates 107 ns. Run alone under `signoff sim signoff/rx.toml pi --corner CORNER`, it took the CPU times below.

| Corner | CPU time (s) | inl_deg | spacing_error_deg | clkbuf_inl_deg |
|---|---|---|---|---|
| tt_027C_1v80 | 188 | 4.74 | 0.18 | 3.98 |
| ss_100C_1v71 | 172 | 3.24 | 1.01 | 2.83 |
| ff_n40C_1v89 | 183 | 6.38 | 0.11 | 5.63 |

At tt the interpolator phases agree with a sweep of 2 ns a code, run with the same loads, within 0.5 ps at every code except the first codes of the second, third and fourth quadrants (up to 2.5 ps), and the INL agrees within 0.1 degree.

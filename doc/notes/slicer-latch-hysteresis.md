# Slicer latch hysteresis

The first slicer fed the NAND latch straight from the StrongARM outputs. With the input flipping between +20 mV and −20 mV on alternate clocks at tt, it made the same decision every time. Each output drove the NAND nfet next to the latch output, whose channel forms only while that latch output is low, so each output node was loaded according to the stored state. The StrongARM with the latch removed followed the input on every clock.

Each output now drives a small inverter pair (0.42/0.84 µm, then 0.84/1.68 µm) and the second inverter drives the NAND. During precharge both inverter outputs are low whatever the latch holds, so the StrongARM sees the same load on both sides. The NAND inputs also moved to the nfet next to vss. The inverters add to the clock-to-q delay (423 ps at ss with 20 mV), which resolve_ps does not include.

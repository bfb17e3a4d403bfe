# Slicer precharge

## Incomplete precharge at ss

The latch nfets were widened from 3 µm to 8 µm to cut their share of the offset (see Slicer offset). The 1 µm precharge pfets then left the low output at 1.54 to 1.63 V when the next clock rose at ss (100 °C, 1.71 V), and the slicer repeated its last decision against a 20 mV input of the other sign. The output pfets are now 1.5 µm and the pfets on the input pair's drains are 2 µm. Both outputs are within 1 mV of vdd at the next rising edge at tt, ss and ff.

## Overshoot above vdd

When precharge starts, the low output rises by a full vdd and pulls the high output up through the gates of the cross-coupled pair. The high output peaked 0.3 V above vdd at tt and ff. A 2 µm pfet between outp and outn, driven by clk, now shares that charge and holds the peak to 0.13 V above vdd or less at every corner. It adds about 1 fF on clk, has no measurable weight on the offset, and shortens the resolution time by up to 3%.

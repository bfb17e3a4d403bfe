# Load of the disabled stage in short mode

## Shared header

The stage first had one load header feeding both RD resistors. When stage 2 is disabled, that header node floats, so the two RD resistors in series (about 1 kΩ) sat across the CTLE outputs and halved stage 1's gain through the bypass. Each side now has its own header, so a disabled stage leaves each RD hanging from its own open header and no differential path remains.

## Bypass bandwidth

With 10 µm bypass PMOS devices the bypass lost 2.7 dB at 1 GHz. They are now 40 µm, which leaves 0.4 dB. Stage 1 still drives stage 2's output node as well as its own in short mode, so its output pole falls near 1 GHz and the top short-mode setting gives 5.1 dB of boost at ss against 9.4 dB from the same stage in long mode. The lowest short-mode settings fall by up to 3.8 dB at 1 GHz. Halving the stage 2 headers recovered only 0.4 dB in a trial, so most of this load is the slicers and stage 2's own devices. This has not been fixed.

# Sampling instant of the trained lane

## Symptom

At the codes that the logic trained to on the model, the lane bench put the data clock's rising crossing 0.145 UI (tt) and 0.151 UI (ss) before the centre of the transistor eye on the long channel, beyond the ±0.1 UI that the sampling-offset row allows (standalone runs `python3 benches/link.py long --corner ...`, schematic).

## Cause

The figure was the clock's 50 % crossing against the eye centre. A StrongARM slicer decides on the input some time after its clock crosses, and the characterisation measures that aperture as 34 ps at tt, 48 ps at ss and 23 ps at ff. The model already samples at the crossing plus the aperture, so the code that it trains puts the slicer's real instant, not the clock edge, at its eye centre. The recorded typical-corner sweep had chosen its codes by the clock crossing alone, so those codes sampled about 0.07 UI late.

## Fix

The lane benches now add the same corner's characterised aperture of slicers 0 and 1 to the offsets of dck and dckb and print the worse of the two as `sample_offset_ui`. The long channel then samples 0.077 UI (tt) and 0.055 UI (ss) early, within the row.

## What remains

The model's noiseless eye on the lane's bits lies about 0.045 UI earlier than the transistor eye at tt and ss (eye centres at 0.13 and 0.19 UI against 0.175 and 0.235 UI from the start of a bit), so most of the remaining early offset comes from the model's delay through the pads, termination and CTLE, which it takes from small-signal AC tables, while the transistor CTLE slews at the full swing. The PI's dependence on the codes held before (up to 9 ps, `doc/notes/char-clock-sweep.md`) adds up to 0.018 UI in the same direction. Both sit inside the row, so neither the model nor the PI was changed.

# Drawn CTLE stage

The CTLE stage is the only block drawn. `layout/ctle_stage.py` draws it with gdstk into `build/gds/ctle_stage.gds` at build time, and both stages of `ctle` instantiate it.

## Floorplan

| Part | Drawn as |
|---|---|
| Input pair | Four units of 4 fingers in ABBA order with dummy poly at the row ends, inside a p+ guard ring. Each met1 strip covers only its own bus, so the drain strips do not run beside the source strips. |
| Split tails | Two 32-finger devices side by side at the bottom, each drain bus stacked up to its own source trunk |
| Source nodes | Two vertical met4 trunks, srcp on the left and srcn on the right, from the tails to the pair |
| Rs bank | The fixed leg and both switched legs across the trunks, each switch in the middle of its row |
| Cs bank | Mirrored cap_mim_m3_1 halves outside the trunks, each bottom plate crossing the centre on met3 to the switch on the far side |
| Loads and headers | The two res_high_po loads just above the pair, the two LVT headers in one n-well at the top with the enable inverter's PMOS |
| Bias | The tail current diode and the tail gate switches at the lower left, with the enable lines on met3 up the left edge |

## Sign-off configuration

The stage has its own configuration of kind analog, `signoff/ctle.toml`. It checks the stage with Magic's full rules and the kit's KLayout deck, compares it with `spice/ctle_stage.sp` in Netgen, and runs the ctle bench on the extraction at the three locked corners. `signoff run signoff/ctle.toml` checks the drawn stage alone in under a minute.

## Extraction

Extraction is capacitance only. Magic extracts each finger as a device of its own, and `make extract` merges each group of equal parallel fingers into one device with `nf` (`tools/merge_fingers.py`), keeping every capacitor. Both configurations simulate that netlist through their `extracted` key, which signoff's pex check holds to the schematic and to Magic's capacitance.

In `signoff/rx.toml` the stage has its layout key, so every bench there (term, ctle, op, slicer, slicer_offset, model, lane and logic) simulates the extraction, and the model trains on tables characterised from it. The pi sweep that `make pi` runs outside sign-off has no CTLE. The wire estimates in the stage's schematic are gone. The ones between the stages and on the bypass in `spice/ctle.sp` stay, because that level is not drawn.

The extraction puts 10.0 fF on outp and 10.5 fF on outn (`ctle_report.md` of the ctle bench at ss in the clean-clone run of fc1c9a0), against the 5 fF that the schematic used to estimate (note "CTLE stage layout"). The ctle bench sets the hand figures beside the AC result in `ctle_report.md` of each run (note "CTLE hand figures against the extracted stage").

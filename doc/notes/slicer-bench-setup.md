# Slicer bench setup

## Kickback from the other slicers

The resolution bench first clocked all four slicers on the CTLE stage output, with the two edge slicers a quarter period behind. The other slicers' kickback moved the differential input at the sampling edge to between 18.7 and 22.6 mV while the DC trim was set for 20 mV. The bench now holds the three other slicers in precharge, so the CTLE stage still carries their input capacitance but the device under test sees 20.0 mV ± 0.1 mV. The lane bench clocks all four slicers together.

## Decks run outside signoff

signoff runs ngspice with `set ngbehavior=hsa`, as the kit's spinit does. If you rerun a deck from its run folder with plain `ngspice -b`, put a `.spiceinit` with that line and `set num_threads=1` beside it. Without it the ff −40 °C deck stopped with a fatal BSIM4 parameter check (negative u0 in the nfet_01v8 bin of the slicer's old 6/0.15 µm tail, 3 µm a finger). The tail is now nfet_01v8_lvt and the deck runs without the setting, but the resolution time then reads 143.6 ps against 143.1 ps at ff, so keep it.

# Trim sweep in the characterisation

The characterisation searches the threshold of sd0 and se0 at nine trim codes and writes the shifts from code 0 into `trim.txt`. The trials below ran at tt_027C_1v80 on the schematic blocks with the extracted CTLE stage, outside signoff.

## Idle slicers

The first deck was a copy of the offset deck, with the three idle slicers in precharge on the CTLE stage and every code searched over ±80 mV about zero. In a run of `benches/characterise.py --corner tt_027C_1v80 --jobs 2` the two decks took 86.2 and 83.6 CPU s, close to the 218 CPU s of the two offset and aperture decks.

Ten halvings at code 0 alone took these times:

| Deck | CPU s |
|---|---|
| Idle slicers, the sweep's clock, step cap 10 ps, tstep 2 ps | 13.0 |
| The same with tstep 5 ps | 12.5 |
| Idle slicers, a 20 ps pulse clock through 50 Ω | 6.9 |
| No idle slicers, the sweep's clock | 2.5 |

The time step is set by the slicers and not by the cap. Every idle slicer carries its own trim DAC reference, and these took 78 % of the run. The deck now leaves them out and keeps the clock that the sweep measured. The two decks then took 19.0 and 18.7 CPU s. The shift at ±31 came out 0.4 to 0.6 mV larger without the idle slicers (−47.51 and +47.37 mV against −46.99 and +46.99 mV on sd0), and every code of ±16 or less moved by 0.35 mV or less.

## Slicers with a large offset

The first deck searched every code within ±80 mV of zero at the stage input. The planted pair-width fault gives every slicer about −170 mV of offset at tt, so that search would never see the decision flip, and the characterisation would stop before the model could run. The tracking row would then catch the fault by a failed bench and not by its figure. Code 0 is now searched over ±500 mV in 13 halvings, as the offset is, and every other code over ±64 mV about it. On the nominal design the shifts moved by 0.002 mV at most. The fault itself was not rerun.

## Model figures after the sweep

The calibration's decisions reach the logic as words while `cal` is high, so a different trim table changes the later path of every run, even though the codes are left out of the tracking runs. On the tables of the first deck, `rxmodel model` gave the same figures as before the sweep in seven of its eight tracking runs. The run on the long channel at +36 mV and −200 ppm went from 622.43 to 553.62 decades and its vertical margin from 226.1 to 220.2 mV, which became the least of the eight (223.1 mV before). With a table of exactly 1.5 mV a code, which the nominal step gave, the new command printed every figure of the old one unchanged. The command took 25.4 CPU s against 17.5 s before, for the two calibrations and the four trimmed runs.

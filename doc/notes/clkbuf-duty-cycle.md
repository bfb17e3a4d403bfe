# Clock buffer duty cycle

## Latched cross-coupling

The first buffer biased each input inverter through its own feedback resistor, with nfet_01v8_lvt at 1 um and pfet_01v8 at 1.5 um, and coupled the two restoring stages with inverters of 0.5/0.75 um. The input inverter reached only 1.5 V on its slow rising edge, so the coupling pair won against the restoring stage and held ck high. The coupling inverters are now 0.42/1.68 um, a quarter of the restoring stage, and the input stage is sized so that its output reaches both rails within a quarter period.

## Threshold set by the replica

With feedback around each input inverter, ck ran at 55% to 72% duty at tt. Feedback forces the mean of the inverter's output to equal the mean of its input, and the clipped, asymmetric output moved the input mean 90 mV above the switching point. Both inputs are now biased through 22 kohm from a shorted replica of the input inverter, so their mean is the switching point. The n:p ratio of 1:4 (nfet_01v8_lvt at 0.35 um, pfet_01v8 at 0.15 um) keeps that point at 0.87 to 0.88 V at all three corners.

## Coupling settling time

The first replica bias used 250 kohm, which with the 128 fF coupling capacitor settles in 32 ns. A clock that starts at one rail offsets both inputs by 0.2 V, and the duty cycle is wrong until that decays. At 22 kohm the time constant is 2.9 ns. You should still allow 20 ns of clock before the first measured edge.

## Crossing at ss

At ss the final stage rises more slowly than it falls, so ck and ckb crossed at 0.41 V and each was high for only 44% of the period. A pair of cross-coupled inverters on ck and ckb, a quarter of the driver, holds the crossing between 0.77 and 1.14 V and the duty cycle between 48.2% and 51.3% at all corners and input edges of 100 to 400 ps, with the divider as load.

# Known-answer cases for the bench measurements

## Ideal switches in an AC sweep

The first known network for the boost test switched its bank capacitors with ngspice `sw` elements driven by the control pins. Every setting then gave the response of the first one, because ngspice 45 keeps a switch in its first state through `alter` and a following `ac`. The bank is now switched by B-source conductances scaled by the control voltage (100 S when the bit is set). ngspice linearizes these at each new operating point, and all 32 settings agree with the hand figures within 0.002 dB.

## Offset beyond the gate shift

With an ideal source in series with one input gate, the gates see exactly the pin difference plus the shift. The search still lands slightly beyond the shift at tt: 10.3 mV for 10 mV on the inn gate and −30.9 mV for 30 mV on the inp gate, after the unshifted run's −0.07 mV is subtracted. Near the threshold of the 30 mV case, the pin difference moves by about 1.2 mV between 1.45 ns, where the bench reads it, and 1.52 ns, during evaluation. The test allows 1.5 mV, which covers this and still fails if the offset is read at the CTLE stage input (27.6 mV for the 30 mV case).

## Margin case that missed its peak

The first stage 2 case for the margin test moved the pair's source against the input so that the negative peak would set the worst pair margin. The positive peak also raised the stage 2 gate by 100 mV, and the larger vdsat made that peak the worst anyway (715.5 mV against 734.1 mV). The stage 2 source now moves against its input at 1 V per volt, so the negative peak is the worst by 141 mV. The test checks the place of every worst before it compares figures, so a case that stops separating them fails.

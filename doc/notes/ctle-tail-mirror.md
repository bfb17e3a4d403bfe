# Tail mirror and output common mode

The tails first mirrored the 50 µA input at 0.3 µm. The input diode sits near 0.75 V while stage 1's tails see about 0.32 V, so channel-length modulation left the tails about 8 % short of twenty times their input. Stage 1's output common mode then reached 1.41 V at ff −40 °C, outside the 1.2 to 1.4 V window of the slicers in short mode. The diode and tails are now 0.5 µm long (16 µm and 320 µm wide), and the stage output common mode stays between 1.24 V and 1.39 V over the three corners and ss −40 °C.

# Channel beyond the CTLE's reach

The channel that must end in the time-out flag was first the stripline cut to 30 dB at 1 GHz. On the synthetic tables it did time out, but on the typical corner's tables (`benches/characterise.py --corner tt_027C_1v80`, schematic) the lane trained on it at boost setting 30, with settings 21 to 30 qualified, because the schematic CTLE gives 18.2 dB of boost at setting 31 where the synthetic one gave about 12 dB. Training from reset on the model at tt then trained at 36 dB and 40 dB (settings 30 and 31 qualified at 40 dB), and qualified no setting at 45 dB and 50 dB, where it raised the time-out flag after 41,023 words. The channel beyond reach now loses 50 dB at 1 GHz, which leaves 10 dB between it and the longest channel that trained.

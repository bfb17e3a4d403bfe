# Termination legs and their contact heads

res_generic_po has no head resistance of its own, so each leg carries its contacts in the model's `r` parameter, written from the kit's licon and mcon resistances so that it follows the resistor corner.

The first legs were 10 um wide with 27 contacts per end. The heads were then 11.4 ohm of the 50 ohm at tt, and the contact corner (61 to 229 ohm per licon) added to the body's sheet and temperature spread. The legs came to 67.6 ohm at ss 100 °C and 36.3 ohm at ff −40 °C. The legs are now 20 um wide with 55 contacts per end, which halves the head and brings the legs to about 64 and 39 ohm. With both CTLE stages as the load, the return loss is then 17.0 dB at ss and 17.5 dB at ff.

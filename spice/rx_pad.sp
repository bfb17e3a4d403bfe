* Receiver pad with ESD diodes

.subckt rx_pad pad core vdd vss

* clamp the pad to both rails, about 0.9 V reverse at the common mode
* The kit's pd2nw model leaves a residual of 10 to 30 uA at its anode in DC analysis, in power-of-two steps that point to rounding. It reaches no supply and moves the pad by about 1 mV.
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=64 ; 30 x 2 um, 38 fF at tt
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=45 perim=49 ; 22.5 x 2 um, 44 fF at tt

* add the pad plate
XCP pad vss sky130_fd_pr__cap_mim_m3_1 w=7.55 l=7.55 ; 119 fF, brings the pad to 201 fF at tt

* route to the termination
RW pad core sky130_fd_pr__res_generic_m4 w=10 l=30 ; met4, about 0.14 ohm

.ends rx_pad

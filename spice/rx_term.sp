* AC-coupled 100 ohm termination

.subckt rx_term padp padn outp outn vcm vdd vss

* split at a centre tap, 44.4 ohm body plus 5.6 ohm of contact heads at tt
XRP padp tap sky130_fd_pr__res_generic_po w=20 l=18.3 r={2*(sw_rcp1+sw_rcl1)/55} ; 55 licon and mcon per end
XRN padn tap sky130_fd_pr__res_generic_po w=20 l=18.3 r={2*(sw_rcp1+sw_rcl1)/55} ; 55 licon and mcon per end

* add the leg plates over field oxide
XPP1 padp vss sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=20.4 m=0.5
XPP2 tap vss sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=20.4 m=0.5
XPN1 padn vss sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=20.4 m=0.5
XPN2 tap vss sky130_fd_pr__model__parasitic__cap_p2ps w=20 l=20.4 m=0.5

* return common mode at the tap
XCT tap vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, 25 ohm at 2 GHz

* couple into the CTLE, top plate on its side
XCCP outp padp sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5 ; 2.5 pF, corner 0.8 MHz with 80 kohm
XCCN outn padn sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5 ; 2.5 pF
CWBP padp vss 20f ; wire estimate, met3 plate and route to substrate
CWBN padn vss 20f ; wire estimate, met3 plate and route to substrate

* bias the CTLE inputs from vcm
XRBP outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm at tt, 69 kohm at ff
XRBN outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kohm at tt

.ends rx_term

* Clock input quadrature buffer
.subckt clk_in i0 i90 i180 i270 ip in qp qn ibias vdd vss

* bias diode
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; 50 uA, long L for mirror match

* I buffer
XMTI taili ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10 ; 0.5 mA tail
XMI0 din i0 taili vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 ; fully switched by the CMOS phases
XMI2 dip i180 taili vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XRIP1 vdd ipm vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1 ; bias replica unit, 485 ohm
XRIP2 ipm dip vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRIN1 vdd inm vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRIN2 inm din vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1

* I edge shaping
* Two RC poles of about 150 ps each turn the switched current into a near-sinusoid.
* A single pole leaves an exponential edge, which gave an S-shaped phase curve.
XCIP1 dip vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=1 m=1 ; 144 fF with 970 ohm
XCIN1 din vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=1 m=1
XRIP3 dip ip vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRIN3 din in vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XCIP2 ip vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1 m=1 ; 40 fF beside about 110 fF of PI gates
XCIN2 in vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1 m=1

* Q buffer
XMTQ tailq ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
XMQ1 dqn i90 tailq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMQ3 dqp i270 tailq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XRQP1 vdd qpm vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRQP2 qpm dqp vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRQN1 vdd qnm vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRQN2 qnm dqn vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1

* Q edge shaping
XCQP1 dqp vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=1 m=1
XCQN1 dqn vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mult=1 m=1
XRQP3 dqp qp vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XRQN3 dqn qn vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=1 m=1
XCQP2 qp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1 m=1
XCQN2 qn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1 m=1

* wire estimate
CWIP ip vss 15f
CWIN in vss 15f
CWQP qp vss 15f
CWQN qn vss 15f
.ends clk_in

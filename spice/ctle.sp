* Two-stage CTLE with short-mode bypass
.subckt ctle inp inn outp outn long rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ibias1 ibias2 vdd vss

* stage 1, always on
XS1 inp inn mid_p mid_n vdd rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 ibias1 vdd vss ctle_stage

* stage 2, on in long mode
XS2 mid_p mid_n outp outn long rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ibias2 vdd vss ctle_stage

* mode inverter
XMLONGP longb long vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLONGN longb long vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass gates
* The PMOS carries most of the current because both sides sit near 1.3 V.
XMBYPP mid_p long outp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBYNP mid_p longb outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBYPN mid_n long outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBYNN mid_n longb outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1 to stage 2 route
* wire estimate
CWMP mid_p vss 10f
* wire estimate
CWMN mid_n vss 10f

.ends ctle

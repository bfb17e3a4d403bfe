* The cells of bench ctle
* ctle_stage, extracted by Magic
.subckt ctle_stage inp inn outp outn en rs_0 rs_1 cs_0 cs_1 cs_2 cs_3 ibias vdd vss
XMINP outn inp srcp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMINN outp inn srcn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XRDP headp outn vss sky130_fd_pr__res_high_po w=2.85 l=3
XRDN headn outp vss sky130_fd_pr__res_high_po w=2.85 l=3
XMHEADP headp enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XMHEADN headn enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XCS0P srcp cs0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Cw0 outn outp 1.5e-15
Cw1 outp vss 3.25e-15
Cw2 headn outp 7.5e-16
Cw3 outn vss 2e-15
Cw4 srcn srcp 4e-16
Cw5 inp
+ vss 1.1f
.ends ctle_stage

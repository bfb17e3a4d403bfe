* Receive lane top

.subckt rx_lane padp padn i0 i90 i180 i270 iref long
+ rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3
+ t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 si sq
+ trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5
+ tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 ck4 ck8 cal vdd vss

* pads, termination and bias
Xpadp padp padp_core vdd vss rx_pad
Xpadn padn padn_core vdd vss rx_pad
Xterm padp_core padn_core inp inn vcm vdd vss rx_term
Xbias iref vcm ib_ctle1 ib_ctle2 ib_pid ib_pie ib_clkin vdd vss bias

* equaliser into the slicer inputs
Xctle inp inn slp sln long cal rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3
+ ib_ctle1 ib_ctle2 vdd vss ctle
* wire estimate, slicer input bus across four slicers
CWSLP slp vss 15f
* wire estimate
CWSLN sln vss 15f

* quadrature clocks and both interpolators on one code
Xclkin i0 i90 i180 i270 ip in qp qn ib_clkin vdd vss clk_in
Xpid ip in qp qn t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 si sq
+ pdp pdn ib_pid vdd vss pi
Xpie qp qn in ip t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 si sq
+ pep pen ib_pie vdd vss pi

* CMOS data and edge clocks
Xcbd pdp pdn dck dckb vdd vss clkbuf
Xcbe pep pen eck eckb vdd vss clkbuf

* slicers, data on dck and dckb, edges 0.5 UI later
Xsd0 slp sln dck qd0 qd0b trd0_0 trd0_1 trd0_2 trd0_3 trd0_4 trd0_5 vdd vss slicer
Xsd1 slp sln dckb qd1 qd1b trd1_0 trd1_1 trd1_2 trd1_3 trd1_4 trd1_5 vdd vss slicer
Xse0 slp sln eck qe0 qe0b tre0_0 tre0_1 tre0_2 tre0_3 tre0_4 tre0_5 vdd vss slicer
Xse1 slp sln eckb qe1 qe1b tre1_0 tre1_1 tre1_2 tre1_3 tre1_4 tre1_5 vdd vss slicer

* data divider, and its input stage as the edge clock's matching load
Xdivd dck dckb ck2 ck4 ck4b ck8 ck1 ck1b vdd vss divider
Xloade eck eckb vdd vss divider_load

* demultiplexers retimed onto the data clock
Xdmd0 qd0 ck1 ck1 ck2 ck4 ck4b d0 d2 d4 d6 vdd vss demux
Xdmd1 qd1 ck1b ck1 ck2 ck4 ck4b d1 d3 d5 d7 vdd vss demux
Xdme0 qe0 ck1 ck1 ck2 ck4 ck4b e0 e2 e4 e6 vdd vss demux
Xdme1 qe1 ck1b ck1 ck2 ck4 ck4b e1 e3 e5 e7 vdd vss demux
.ends rx_lane

* The edge clock buffer must see what the data one sees. Only the divider's two input inverters load it, so those
* are repeated here with their output load, and the rest of a second divider is left out.
.subckt divider_load ck ckb vdd vss
XMN1 ck1 ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as the divider's input stage
XMP1 ck1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN2 ck1b ck vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 ck1b ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* load of the data divider's ck1 net (counter, two samplers, four retiming flops)
* The value gives the same ck1 delay as the data divider at tt_027C_1v80 (39.2 ps after dck).
CWL1 ck1 vss 18f
* load of the data divider's ck1b net (two samplers), matched the same way (22.4 ps)
CWL1B ck1b vss 5f
.ends divider_load

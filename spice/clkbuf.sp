* CML to CMOS clock buffer

.subckt clkbuf inp inn ck ckb vdd vss

* couple the CML input
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF, over 10x the inverter input with Miller
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias both inputs at the threshold of a shorted replica
* The replica holds the input mean at the switching point. Feedback around each inverter
* does not, because its clipped output shifts the mean and with it the duty cycle.
XRP gp vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 ; 22 kohm, settles the coupling in 3 ns (55 MHz corner)
XRN gn vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=3
XMN0 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the input inverter scaled by 0.42
XMP0 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* amplify each side
XMN1 ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; n:p 1:4 puts the threshold at 0.87 V at all corners
XMP1 ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 an gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* restore full swing
XMN3 bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP3 bp ap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN4 bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP4 bn an vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* couple the two sides
XMN5 bn bp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a quarter of the stage it loads, too weak to latch
XMP5 bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6 bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 bp bn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* drive two slicers and the divider
XMN7 ck bn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; about 60 fF of load, fanout 3
XMP7 ck bn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMN8 ckb bp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMP8 ckb bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* pull the crossing of ck and ckb to mid-rail
XMN9 ckb ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of the driver, corrects the slow rise at ss
XMP9 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN10 ck ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
CWCK ck vss 15f
* wire estimate
CWCKB ckb vss 15f
.ends clkbuf

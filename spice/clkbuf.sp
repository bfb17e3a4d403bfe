* CML to CMOS clock buffer

.subckt clkbuf inp inn ck ckb vdd vss

* bias the tails from vdd
* The tail current follows (vdd - Vgs)/R of the load's own resistor type, so the swing of
* each stage stays near 0.65 V at every corner without a port from the bias block.
XRREF vdd nref vss sky130_fd_pr__res_high_po w=0.35 l=25 ; 26 kohm, 33 uA at tt
XMREF nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* limit in the first stage
XMT1 t1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6 ; 190 uA at tt, 150 at ss, 245 at ff
XMA1 o1n inp t1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; gm/ID 11 at 12 uA/um (build/tables/gmid_nfet_01v8_lvt.txt)
XMB1 o1p inn t1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP1 vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=2.5 ; 3.4 kohm, gain about 3.5 a stage
XRN1 vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=2.5

* limit in the second stage
XMT2 t2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMA2 o2n o1p t2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB2 o2p o1n t2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP2 vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=2.5
XRN2 vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=2.5

* limit in the third stage
XMT3 t3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMA3 o3n o2p t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMB3 o3p o2n t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRP3 vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=2.5
XRN3 vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=2.5

* couple the limited swing
XCP o3p gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 128 fF, 9x or more the inverter input with Miller
XCN o3n gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bias both inputs at the threshold of a shorted replica
* The replica holds the input mean at the switching point. Feedback around each inverter
* does not, because its clipped output shifts the mean and with it the duty cycle.
XRP gp vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=3 ; 22 kohm, settles the coupling in 3 ns
XRN gn vb vss sky130_fd_pr__res_xhigh_po w=0.35 l=3
XMN0 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; the input inverter scaled by 0.21
XMP0 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* amplify each side
XMN1 ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n:p 1:4 puts the threshold at 0.87 V at all corners
XMP1 ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2x, so that the level of gp moves its delay less (code memory)
XMN2 an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 an gn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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

* StrongARM slicer with SR latch

.subckt slicer inp inn clk q qb vdd vss

* switch the tail on clk
* The kit bins nfet_01v8_lvt from 0.15 um (pfet_01v8_lvt only from 0.35 um), so the
* switching nfets keep the sizes of the svt devices they replace and the clk load stays put.
XM7 tail clk vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 0.15 um for the least clk load, lvt turns on 0.1 V lower (build/tables/gmid_nfet_01v8_lvt.txt at 0.35 um)

* sense with the input pair
* The kit's 5.46 mV um per device gives a Vt sigma of 4.7 mV for the pair. At 1.9 fF/um
* each side loads the CTLE with about 15 fF in saturation (build/tables/gmid_nfet_01v8_lvt.txt).
XM1 xn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; lvt 8/0.35, offset weight 1.0
XM2 xp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* regenerate
XM3 outn outp xn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; offset weight 0.6, 2.8 mV sigma at the input
XM4 outp outn xp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; offset weight 0.03, so kept small
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge while clk is low
XM8 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; back to vdd within the low phase at ss
XM9 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wider for the pair's drains
XM11 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Short outp to outn while they precharge. The high side is otherwise lifted
* 0.3 V above vdd by the rising low side through the cross-coupled gates.
XM28 outp clk outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overshoot down to 0.12 V

* buffer the StrongARM outputs
* A NAND input's gate charge depends on the stored state, which appeared as
* hysteresis of over 20 mV, so the latch is driven through inverters.
XM12 setb1 outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; x1 then x2, faster than the svt FO4 of 79 ps at ss (build/tables/fo4.txt)
XM13 setb1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM14 setb setb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM15 setb setb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM16 resetb1 outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM17 resetb1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM18 resetb resetb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19 resetb resetb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* hold the decision in a NAND latch
XM20 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the demultiplexer and wire
XM21 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 q qb stackq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 stackq setb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 qb q stackqb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 stackqb resetb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends slicer

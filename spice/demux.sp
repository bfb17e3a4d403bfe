* Four-bit demultiplexer

* True single-phase clocked flop, inverting. x, y and qb are dynamic nodes. They hold for at most
* 2 ns (half a period of ck4), which leakage at ss 100 C does not disturb.
.subckt demux_flop d ck qb vdd vss

* invert d while ck is low
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; svt at 0.15 um, FO4 79 ps at ss (build/tables/fo4.txt), low leakage on the dynamic nodes
XMP2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width on every clocked device, 1.68 um of gate on ck
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge y while ck is low
XMP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge y while ck is high and x is high
XMN2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive qb while ck is high
XMP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; drives the next flop and 8 fF of wire
XMN4 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_flop

* Sampling flop, non-inverting. The input inverter has a weak pull-up and the first stage a weak
* pull-down, so a falling d reaches x late and a rising d early. This moves the aperture ahead of
* the ck edge, because the hold of sd0 against a fast slicer is the tighter side.
.subckt demux_sample d ck q vdd vss

* invert d
XMN1 db d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, delays a falling d

* invert db while ck is low
XMP2 p1 db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fast rise of x, sets the setup time
XMP3 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 x db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge y while ck is low
XMP4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* discharge y while ck is high and x is high
XMN3 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; y low before a late falling d pulls x down
XMN4 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive q while ck is high
XMP5 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN5 q ck n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN6 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends demux_sample

* Word flop, non-inverting, with a static output
.subckt demux_word d ck q vdd vss
Xflop d ck qb vdd vss demux_flop
XMN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives one logic input and 10 fF of wire
XMP1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
.ends demux_word

.subckt demux d ck ckr ck2 ck4 ck4b q_0 q_1 q_2 q_3 vdd vss

* sample on the rising edge of ck
Xsample d ck a vdd vss demux_sample

* retime on ckr
* ckr must be ck1. A sample taken on ck1b changes near the middle of a ck1 period, where ck2, ck4
* and ck4b change too, so every sample is moved onto ck1 before it is held.
Xretime a ckr r vdd vss demux_flop
XMN1 rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* hold the sample taken on ck4b for 4 ns
Xhold2 r ck4b h2 vdd vss demux_flop

* hold the two samples around it on ck2, and move the first onto ck4b
* The pair flop takes r itself, because an inverter ahead of it left 79 ps of setup in the lane at tt.
Xpair r ck2 pair vdd vss demux_flop
XMN2 pairb pair vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 pairb pair vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xhold1 pairb ck4b h1 vdd vss demux_flop

* load the word on ck4, oldest bit in q_0, newest straight from the retiming flop
Xword0 h1 ck4 q_0 vdd vss demux_word
Xword1 h2 ck4 q_1 vdd vss demux_word
Xword2 pair ck4 q_2 vdd vss demux_word
Xword3 rb ck4 q_3 vdd vss demux_word

* wire estimate
CWA a vss 5f
* wire estimate
CWR r vss 8f
* wire estimate
CWRB rb vss 5f
* wire estimate
CWP pair vss 8f
* wire estimate
CWPB pairb vss 5f
* wire estimate
CWH1 h1 vss 5f
* wire estimate
CWH2 h2 vss 5f
.ends demux

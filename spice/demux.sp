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

.subckt demux d ck ckr ck4 q_0 q_1 q_2 q_3 vdd vss

* sample on the rising edge of ck
Xsample d ck a vdd vss demux_sample

* shift on ckr
* ckr must be ck1, the phase the divider counts on. The register then changes early in
* each period and ck4 loads it mid-period, with no race.
Xshift0 a ckr s0 vdd vss demux_flop
Xshift1 s0 ckr s1 vdd vss demux_flop
Xshift2 s1 ckr s2 vdd vss demux_flop
Xshift3 s2 ckr s3 vdd vss demux_flop

* invert the taps that carry complement data
XMN1 s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN2 s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* load the word on ck4, oldest bit in q_0
Xword0 s3 ck4 q_0 vdd vss demux_word
Xword1 s2b ck4 q_1 vdd vss demux_word
Xword2 s1 ck4 q_2 vdd vss demux_word
Xword3 s0b ck4 q_3 vdd vss demux_word

* wire estimate
CWA a vss 5f
* wire estimate
CWS0 s0 vss 8f
* wire estimate
CWS1 s1 vss 8f
* wire estimate
CWS2 s2 vss 8f
* wire estimate
CWS3 s3 vss 5f
.ends demux

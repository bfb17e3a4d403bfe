* Four-bit demultiplexer

.subckt demux_flop d ck q vdd vss

* split the clock locally
XMN1 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; svt at 0.15 um, FO4 79 ps at ss (build/tables/fo4.txt)
XMP1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN2 ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* pass d to the master while ck is low
XMN3 di d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 di d vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN4 di ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 di ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN5 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN6 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, gated off while the master writes
XMP6 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN7 mf ckp m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 mf ckn m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass the master to the slave while ck is high
XMN8 mb ckp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 mb ckn s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN9 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP9 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XMN10 sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP10 sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 sf ckn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 sf ckp s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer the outputs
XMN12 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives one flop and 10 fF of wire, or the logic
XMP12 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
.ends demux_flop

.subckt demux d ck ckr ck4 q_0 q_1 q_2 q_3 vdd vss

* sample on the rising edge of ck
Xsample d ck a vdd vss demux_flop

* shift on ckr
* ckr must be ck1, the phase the divider counts on. The register then changes early in
* each period and ck4 loads it mid-period, with no race.
Xshift0 a ckr s0 vdd vss demux_flop
Xshift1 s0 ckr s1 vdd vss demux_flop
Xshift2 s1 ckr s2 vdd vss demux_flop
Xshift3 s2 ckr s3 vdd vss demux_flop

* load the word on ck4, oldest bit in q_0
Xword0 s3 ck4 q_0 vdd vss demux_flop
Xword1 s2 ck4 q_1 vdd vss demux_flop
Xword2 s1 ck4 q_2 vdd vss demux_flop
Xword3 s0 ck4 q_3 vdd vss demux_flop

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

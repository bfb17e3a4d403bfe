* Clock divider by 2, 4 and 8

.subckt divider_flop d ck q qb vdd vss

* split the clock locally
XMN1 ckn ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lvt n at 0.35 um with svt p at 0.15 um, n:p 1:1.5 balances edges
XMP1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN2 ckp ckn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* pass d to the master while ck is low
XMN3 di d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 di d vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4 di ckn m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 di ckp m vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 mb m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP5 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN6 mf mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum size, gated off while the master writes
XMP6 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN7 mf ckp m vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 mf ckn m vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pass the master to the slave while ck is high
XMN8 mb ckp s vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 mb ckn s vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN9 sb s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN10 sf sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10 sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN11 sf ckn s vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP11 sf ckp s vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer the outputs
XMN12 q sb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP12 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN13 qb s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP13 qb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends divider_flop

.subckt divider ck ckb ck2 ck4 ck4b ck8 ck1 ck1b vdd vss

* buffer ck and ckb alike, one stage each
XMN1 ck1 ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; counter, two samplers and four retiming flops, kept at the size that the clock buffers were set for
XMP1 ck1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN2 ck1b ck vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sized as ck1 to load ck and ckb equally
XMP2 ck1b ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* count on ck1, all bits change together
* Every state of the three bits is a valid count, so the divider needs no reset.
Xbit0 qb0 ck1 q0 qb0 vdd vss divider_flop ; toggles on every edge
Xbit1 d1 ck1 q1 qb1 vdd vss divider_flop
Xbit2 d2 ck1 q2 qb2 vdd vss divider_flop

* toggle bit 1 when bit 0 is high
XMN3 q1 qb0 d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 q1 q0 d1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN4 qb1 q0 d1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP4 qb1 qb0 d1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* toggle bit 2 when bits 0 and 1 are high
XMN5 carryb q0 stack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 stack q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 carryb q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP6 carryb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN7 carry carryb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP7 carry carryb vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN8 q2 carryb d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP8 q2 carry d2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN9 qb2 carry d2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9 qb2 carryb d2 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* buffer the outputs from the complements
XMN10 ck2 qb0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four pair flops and wire, about 20 fF
XMP10 ck2 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN11 ck4 qb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 16 word flops and wire, about 75 fF
XMP11 ck4 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN12 ck8 qb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP12 ck8 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* buffer ck4's complement from the true bit
XMN13 ck4b q1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; eight hold flops and wire, about 30 fF, as ck2
XMP13 ck4b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends divider

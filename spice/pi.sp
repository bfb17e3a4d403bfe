* Current-mode phase interpolator

* One unit cell. Its tail goes to the I side when t is low and to the Q side when t is high.
* Each side has a straight pair and a crossed pair, and si (sq) high selects the crossed one.
.subckt pi_cell ip in qp qn t si sib sq sqb outp outn vbias vdd vss

* tail
* The tail and the bias diode are a current mirror rather than switches, so both keep the
* regular-threshold device at l=1, whose ratio and output resistance the 125 uA unit was sized on.
XMT tail vbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=5 m=5 ; 125 uA, wide to stay saturated at 0.4 V

* side select
XMN tb t vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XMP tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
XSI sidei tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1 ; triode, under 60 mV at 125 uA
XSQ sideq t tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* sign select
XSIP srcip sib sidei vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XSIN srcin si sidei vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XSQP srcqp sqb sideq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XSQN srcqn sq sideq vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* hold deselected nodes at vdd
* A source node cut off by its side or sign select would float and charge through its own
* input devices, so the phase of each code depended on the codes before it. Each node is
* pulled to vdd by one switch for every select that can turn it off. The gates never rise
* above vdd, so a held pair stays off, and every reselected node starts from the same level.
XHI sidei tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1 ; least junction on the tail path
XHQ sideq t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHIPT srcip tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHIPS srcip sib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHINT srcin tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHINS srcin si vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHQPT srcqp t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHQPS srcqp sqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHQNT srcqn t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XHQNS srcqn sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1

* input pairs
XIP1 outn ip srcip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1 ; linear over the 0.25 V input swing
XIP2 outp in srcip vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XIN1 outp ip srcin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XIN2 outn in srcin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XQP1 outn qp srcqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XQP2 outp qn srcqp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XQN1 outp qp srcqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XQN2 outn qn srcqn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends pi_cell

.subckt pi ip in qp qn t_0 t_1 t_2 t_3 t_4 t_5 t_6 t_7 t_8 t_9 t_10 t_11 t_12 t_13 t_14 t_15 si sq outp outn ibias vdd vss

* bias diode
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2 ; 25 uA a unit, 16 cells of 5 units give 2 mA

* sign inverters
XMSIN sib si vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XMSIP sib si vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1
XMSQN sqb sq vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
XMSQP sqb sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1 m=1

* loads
* Three bias replica units in series, four in parallel (364 ohm). The tail current follows
* vdd/R of the same unit, so the swing holds at every resistor corner.
XRP1 vdd outp1 vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4
XRP2 outp1 outp2 vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4
XRP3 outp2 outp vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4
XRN1 vdd outn1 vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4
XRN2 outn1 outn2 vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4
XRN3 outn2 outn vss sky130_fd_pr__res_high_po w=2.85 l=3 mult=4 m=4

* unit cells
XC0 ip in qp qn t_0 si sib sq sqb outp outn ibias vdd vss pi_cell
XC1 ip in qp qn t_1 si sib sq sqb outp outn ibias vdd vss pi_cell
XC2 ip in qp qn t_2 si sib sq sqb outp outn ibias vdd vss pi_cell
XC3 ip in qp qn t_3 si sib sq sqb outp outn ibias vdd vss pi_cell
XC4 ip in qp qn t_4 si sib sq sqb outp outn ibias vdd vss pi_cell
XC5 ip in qp qn t_5 si sib sq sqb outp outn ibias vdd vss pi_cell
XC6 ip in qp qn t_6 si sib sq sqb outp outn ibias vdd vss pi_cell
XC7 ip in qp qn t_7 si sib sq sqb outp outn ibias vdd vss pi_cell
XC8 ip in qp qn t_8 si sib sq sqb outp outn ibias vdd vss pi_cell
XC9 ip in qp qn t_9 si sib sq sqb outp outn ibias vdd vss pi_cell
XC10 ip in qp qn t_10 si sib sq sqb outp outn ibias vdd vss pi_cell
XC11 ip in qp qn t_11 si sib sq sqb outp outn ibias vdd vss pi_cell
XC12 ip in qp qn t_12 si sib sq sqb outp outn ibias vdd vss pi_cell
XC13 ip in qp qn t_13 si sib sq sqb outp outn ibias vdd vss pi_cell
XC14 ip in qp qn t_14 si sib sq sqb outp outn ibias vdd vss pi_cell
XC15 ip in qp qn t_15 si sib sq sqb outp outn ibias vdd vss pi_cell

* wire estimate
CWP outp vss 20f
CWN outn vss 20f
.ends pi

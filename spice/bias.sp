* V/R bias reference
.subckt bias iref vcm ib_ctle1 ib_ctle2 ib_pid ib_pie ib_clkin vdd vss

* reference input
* 50 uA from the bench, mirrored 2:5 into the amplifier tail
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMTAIL tail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
* NMOS pair at about 1.3 V, 10 uA a side
XMINA mirror vrep tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMINB ngate vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLDA mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDB ngate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop, about 0.8 pF
XCC ngate vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* take 11/15 of vdd
XRDIVT0 vdd divt1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVT1 divt1 divt2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVT2 divt2 divt3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVT3 divt3 vref vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB0 vref divb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB1 divb1 divb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB2 divb2 divb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB3 divb3 divb4 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB4 divb4 divb5 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB5 divb5 divb6 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB6 divb6 divb7 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB7 divb7 divb8 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB8 divb8 divb9 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB9 divb9 divb10 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRDIVB10 divb10 vss vss sky130_fd_pr__res_high_po w=0.35 l=20

* replica of 20 load units hung from vdd
* The amplifier holds 4/15 of vdd across the string, so 20 times this current through
* one unit drops the same voltage at every resistor corner.
XRREP0 vdd rep1 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP1 rep1 rep2 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP2 rep2 rep3 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP3 rep3 rep4 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP4 rep4 rep5 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP5 rep5 rep6 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP6 rep6 rep7 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP7 rep7 rep8 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP8 rep8 rep9 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP9 rep9 rep10 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP10 rep10 rep11 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP11 rep11 rep12 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP12 rep12 rep13 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP13 rep13 rep14 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP14 rep14 rep15 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP15 rep15 rep16 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP16 rep16 rep17 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP17 rep17 rep18 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP18 rep18 rep19 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRREP19 rep19 vrep vss sky130_fd_pr__res_high_po w=2.85 l=3
* 50 uA sink, long so that ngate sits well above the pair tail
XMREP vrep ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCOPY pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source the outputs
* lvt at 1 um keeps vdd - pgate near 0.7 V, since the plain PMOS needs 1.3 V here
XMPD pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMOUTCTLE1 ib_ctle1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMOUTCTLE2 ib_ctle2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMOUTPID ib_pid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMOUTPIE ib_pie pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMOUTCLKIN ib_clkin pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* vcm from an input pair replica
* 2.4 um at the pair's 21 uA/um, standing on 12 load units
XMVCMP vcm pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMVCMN vcm vcm vtail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XRVCM0 vtail vt1 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM1 vt1 vt2 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM2 vt2 vt3 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM3 vt3 vt4 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM4 vt4 vt5 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM5 vt5 vt6 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM6 vt6 vt7 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM7 vt7 vt8 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM8 vt8 vt9 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM9 vt9 vt10 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM10 vt10 vt11 vss sky130_fd_pr__res_high_po w=2.85 l=3
XRVCM11 vt11 vss vss sky130_fd_pr__res_high_po w=2.85 l=3

.ends bias

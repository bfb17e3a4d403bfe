* Two-stage CTLE with short-mode bypass
.subckt ctle inp inn outp outn long cal rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 ibias1 ibias2 vdd vss

* stage 1, always enabled
XS1 inp inn mid_p mid_n vdd rs1_0 rs1_1 cs1_0 cs1_1 cs1_2 cs1_3 ibias1 vdd vss ctle_stage

* stage 2, enabled in long mode and during calibration
XS2 mid_p mid_n outp outn stage2 rs2_0 rs2_1 cs2_0 cs2_1 cs2_2 cs2_3 bias2 vdd vss ctle_stage

* decode mode and calibration
* bypass = not (long or cal), stage2 = long or cal
XMNORP1 norx long vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two in series
XMNORP2 bypass cal norx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNORN1 bypass long vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNORN2 bypass cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Both bypass PMOS gates hang on stage2, where the differential signal cancels, so its
* driver can be small.
XMST2P stage2 bypass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMST2N stage2 bypass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCALBP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCALBN calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass gates
* The PMOS carries most of the current because both sides sit near 1.3 V.
XMBYPP mid_p stage2 outp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBYNP mid_p bypass outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBYPN mid_n stage2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBYNN mid_n bypass outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1 to stage 2 route
* wire estimate
CWMP mid_p vss 10f
* wire estimate
CWMN mid_n vss 10f

* turn both stage tails off during calibration
* Both stages keep their loads. mid_p and mid_n then rest at vdd and move only by the overlap
* charge of stage 1's pair, and stage 2's pair, with no tail, passes a small part of that on
* through its own overlap. A stage 2 left running would amplify it instead.
XMOFF1 ibias1 cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks the 50 uA within 0.1 V of vss
XMON2 bias2 calb ibias2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt, because an svt switch with its source at 0.75 V barely conducts at ss -40 C
XMOFF2 bias2 cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steer stage 2's bias into the calibration mirror
XMCALON caldiode cal ibias2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCALOFF caldiode calb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink the stage 2 load current during calibration
* 1:21 rather than the stage's 1:20, so that the common mode lies within 10 mV of long mode at
* tt, ss and ff
XMCALD caldiode caldiode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the stage's current density
XMCALTP calsrcp caldiode vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=12 ad=24.36 as=28.42 pd=171.48 ps=200.06
XMCALTN calsrcn caldiode vss vss sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=12 ad=24.36 as=28.42 pd=171.48 ps=200.06
* The cascodes switch the sinks. They are the only calibration devices on the slicer inputs, so
* they are as narrow as the tails' saturation margin at ss allows (137 mV).
XMCALCP outp cal calsrcp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; shared drain halves the junction on each output
XMCALCN outn cal calsrcn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

.ends ctle

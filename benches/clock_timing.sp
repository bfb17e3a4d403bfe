* Clock and input timing of the logic: the divider's insertion delays to ck4 and ck8 and the
* demultiplexer outputs' delay from ck4, for the flow's SDC (tools/clock_timing.py runs it)
*
* Driven and loaded as in the lane, after benches/demux_timing.sp: dck and dckb from the bench
* through 50 ohm with 20 ps edges and two slicer clock inputs on each phase, one divider, and the
* four demultiplexers of rx_lane on its ck1, ck1b, ck2, ck4 and ck4b. The logic's ports are stand-ins:
* 5 fF on each demultiplexer output (one input pin and wire) and 10 fF on ck4 and ck8 (the root of
* each clock tree and the wire to it).
* The deck writes its waveforms to clock_timing.txt, and tools/clock_timing.py finds every crossing.

.include corner.spice
.include ../spice/divider.sp
.include ../spice/demux.sp

.param tres_d=450p
.param tres_e=450p

* supplies
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* data clock from the bench
VDCK dck_src 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)
VDCKB dckb_src 0 pulse({vdd} 0 1n 20p 20p 480p 1n)
RDCK dck_src dck 50
RDCKB dckb_src dckb 50

* stand-ins for two slicer clock inputs on each phase
CSLK dck 0 40f
CSLKB dckb 0 40f

XDIV dck dckb ck2 ck4 ck4b ck8 ck1 ck1b vddc 0 divider
* stand-ins for the logic's clock ports: the root of its tree and the wire to it
CCK4 ck4 0 10f
CCK8 ck8 0 10f

* slicer outputs, each launched tres after its clock edge
* The sources are inverted because an inverter of the SR latch's size drives each d.
VSD0 src_sd0 0 pwl(0.000n 0 2.000n 0 2.020n {vdd} 3.000n {vdd} 3.020n 0 4.000n 0 4.020n {vdd}
+ 5.000n {vdd} 5.020n 0 6.000n 0 6.020n {vdd} 10.000n {vdd} 10.020n 0 11.000n 0 11.020n {vdd}
+ 13.000n {vdd} 13.020n 0 14.000n 0 14.020n {vdd} 15.000n {vdd} 15.020n 0 17.000n 0 17.020n {vdd}
+ 19.000n {vdd} 19.020n 0 24.000n 0 24.020n {vdd} 27.000n {vdd} 27.020n 0 29.000n 0 29.020n {vdd}
+ 30.000n {vdd} 30.020n 0 33.000n 0 33.020n {vdd} 34.000n {vdd} 34.020n 0 35.000n 0 35.020n {vdd}
+ 36.000n {vdd} 36.020n 0 37.000n 0 37.020n {vdd} 41.000n {vdd} 41.020n 0 42.000n 0 42.020n {vdd}
+ 44.000n {vdd} 44.020n 0 45.000n 0 45.020n {vdd}) td={tres_d}
VSD1 src_sd1 0 pwl(0.000n {vdd} 3.500n {vdd} 3.520n 0 8.500n 0 8.520n {vdd} 11.500n {vdd} 11.520n 0
+ 13.500n 0 13.520n {vdd} 14.500n {vdd} 14.520n 0 17.500n 0 17.520n {vdd} 18.500n {vdd} 18.520n 0
+ 19.500n 0 19.520n {vdd} 20.500n {vdd} 20.520n 0 21.500n 0 21.520n {vdd} 25.500n {vdd} 25.520n 0
+ 26.500n 0 26.520n {vdd} 28.500n {vdd} 28.520n 0 29.500n 0 29.520n {vdd} 30.500n {vdd} 30.520n 0
+ 32.500n 0 32.520n {vdd} 34.500n {vdd} 34.520n 0 39.500n 0 39.520n {vdd} 42.500n {vdd} 42.520n 0
+ 44.500n 0 44.520n {vdd} 45.500n {vdd} 45.520n 0) td={tres_d}
VSE0 src_se0 0 pwl(0.000n {vdd} 3.250n {vdd} 3.270n 0 6.250n 0 6.270n {vdd} 8.250n {vdd} 8.270n 0
+ 9.250n 0 9.270n {vdd} 12.250n {vdd} 12.270n 0 13.250n 0 13.270n {vdd} 14.250n {vdd} 14.270n 0
+ 15.250n 0 15.270n {vdd} 16.250n {vdd} 16.270n 0 20.250n 0 20.270n {vdd} 21.250n {vdd} 21.270n 0
+ 23.250n 0 23.270n {vdd} 24.250n {vdd} 24.270n 0 25.250n 0 25.270n {vdd} 27.250n {vdd} 27.270n 0
+ 29.250n 0 29.270n {vdd} 34.250n {vdd} 34.270n 0 37.250n 0 37.270n {vdd} 39.250n {vdd} 39.270n 0
+ 40.250n 0 40.270n {vdd} 43.250n {vdd} 43.270n 0 44.250n 0 44.270n {vdd} 45.250n {vdd} 45.270n 0) td={tres_e}
VSE1 src_se1 0 pwl(0.000n 0 4.750n 0 4.770n {vdd} 5.750n {vdd} 5.770n 0 7.750n 0 7.770n {vdd}
+ 8.750n {vdd} 8.770n 0 9.750n 0 9.770n {vdd} 11.750n {vdd} 11.770n 0 13.750n 0 13.770n {vdd}
+ 18.750n {vdd} 18.770n 0 21.750n 0 21.770n {vdd} 23.750n {vdd} 23.770n 0 24.750n 0 24.770n {vdd}
+ 27.750n {vdd} 27.770n 0 28.750n 0 28.770n {vdd} 29.750n {vdd} 29.770n 0 30.750n 0 30.770n {vdd}
+ 31.750n {vdd} 31.770n 0 35.750n 0 35.770n {vdd} 36.750n {vdd} 36.770n 0 38.750n 0 38.770n {vdd}
+ 39.750n {vdd} 39.770n 0 40.750n 0 40.770n {vdd} 42.750n {vdd} 42.770n 0 44.750n 0 44.770n {vdd}) td={tres_e}
RSD0 src_sd0 in_sd0 50
RSD1 src_sd1 in_sd1 50
RSE0 src_se0 in_se0 50
RSE1 src_se1 in_se1 50
XMNsd0 q_sd0 in_sd0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPsd0 q_sd0 in_sd0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNsd1 q_sd1 in_sd1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPsd1 q_sd1 in_sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNse0 q_se0 in_se0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPse0 q_se0 in_se0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNse1 q_se1 in_se1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPse1 q_se1 in_se1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* demultiplexers on the data clock phases, as in rx_lane
XDSD0 q_sd0 ck1 ck1 ck2 ck4 ck4b sd0_0 sd0_1 sd0_2 sd0_3 vddc 0 demux
XDSD1 q_sd1 ck1b ck1 ck2 ck4 ck4b sd1_0 sd1_1 sd1_2 sd1_3 vddc 0 demux
XDSE0 q_se0 ck1 ck1 ck2 ck4 ck4b se0_0 se0_1 se0_2 se0_3 vddc 0 demux
XDSE1 q_se1 ck1b ck1 ck2 ck4 ck4b se1_0 se1_1 se1_2 se1_3 vddc 0 demux

* stand-ins for the logic's din and ein pins
CSD0 sd0_0 0 5f
CSD1 sd0_1 0 5f
CSD2 sd0_2 0 5f
CSD3 sd0_3 0 5f
CSD4 sd1_0 0 5f
CSD5 sd1_1 0 5f
CSD6 sd1_2 0 5f
CSD7 sd1_3 0 5f
CSE0 se0_0 0 5f
CSE1 se0_1 0 5f
CSE2 se0_2 0 5f
CSE3 se0_3 0 5f
CSE4 se1_0 0 5f
CSE5 se1_1 0 5f
CSE6 se1_2 0 5f
CSE7 se1_3 0 5f

.control
set num_threads=1
* The solver's own steps (at most 10 ps) gave every figure within 0.3 ps of a run with its steps
* capped at 2 ps, at a third of the CPU time (tt, 53 against 148 CPU s).
tran 10p 46n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clock_timing.txt v(dck) v(ck4) v(ck8) v(sd0_0) v(sd0_1) v(sd0_2) v(sd0_3) v(sd1_0) v(sd1_1) v(sd1_2) v(sd1_3) v(se0_0) v(se0_1) v(se0_2) v(se0_3) v(se1_0) v(se1_1) v(se1_2) v(se1_3)
echo "clock_timing: wrote clock_timing.txt"
.endc

.end

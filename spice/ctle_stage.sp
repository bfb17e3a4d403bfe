* Source-degenerated CTLE stage
.subckt ctle_stage inp inn outp outn en rs_0 rs_1 cs_0 cs_1 cs_2 cs_3 ibias vdd vss

* enable inverter
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias diode and tail gate switch
* 50 uA in, 1:20 into each tail at 0.5 um so both see similar drain voltages
XMDIODE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMGPASS tgate en ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGOFF tgate enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split tails
* 1 mA each, vdsat 0.12 V at ss, build/tables/gmid_nfet_01v8.txt
XMTAILP srcp tgate vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9
XMTAILN srcn tgate vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9

* input pair
* gm/ID 10.6 at 21 uA/um (build/tables/gmid_nfet_01v8.txt), gm 10 mS at tt
XMINP outn inp srcp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMINN outp inn srcn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* loads and headers
* one load unit each, as in the bias replica
XRDP headp outn vss sky130_fd_pr__res_high_po w=2.85 l=3
XRDN headn outp vss sky130_fd_pr__res_high_po w=2.85 l=3
* One header per side, because a shared one would leave 2 RD across a disabled stage's outputs.
* about 25 ohm at ss, so each drops near 20 mV
XMHEADP headp enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
XMHEADN headn enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* fixed degeneration
* 600 ohm at tt sets 1 + gm Rs/2 near 4 with every Rs switch open
XRS srcp srcn vss sky130_fd_pr__res_high_po w=5.73 l=9.3

* switched degeneration, switch at the midpoint
* 1200 and 600 ohm branches including the switch
XRS0P srcp rs0p vss sky130_fd_pr__res_high_po w=5.73 l=8.23
XRS0N rs0n srcn vss sky130_fd_pr__res_high_po w=5.73 l=8.23
XMRS0 rs0p rs_0 rs0n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRS1P srcp rs1p vss sky130_fd_pr__res_high_po w=5.73 l=3.47
XRS1N rs1n srcn vss sky130_fd_pr__res_high_po w=5.73 l=3.47
XMRS1 rs1p rs_1 rs1n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* switched capacitors
* Each bit is two mirrored halves so that both sources see the same switch junction.
* Switch width follows capacitance, so the whole bank has the RC of one 14 ohm switch at ss
* against 2/gm = 240 ohm. Bit k is 100 fF times 2^k.
XCS0P srcp cs0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMCS0P cs0p cs_0 srcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS0N srcn cs0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XMCS0N cs0n cs_0 srcp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCS1P srcp cs1p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMCS1P cs1p cs_1 srcn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS1N srcn cs1n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMCS1N cs1n cs_1 srcp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCS2P srcp cs2p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XMCS2P cs2p cs_2 srcn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XCS2N srcn cs2n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XMCS2N cs2n cs_2 srcp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XCS3P srcp cs3p sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XMCS3P cs3p cs_3 srcn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XCS3N srcn cs3n sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XMCS3N cs3n cs_3 srcp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.ends ctle_stage

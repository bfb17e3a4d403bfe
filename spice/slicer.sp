* StrongARM slicer with SR latch

.subckt slicer inp inn clk q qb trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vdd vss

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

* trim DAC
* A capacitor DAC on xn and xp would need 0.11 fF steps, because 1 fF there moves the threshold by
* 18 mV at tt, and no switched MOS capacitor of the kit comes below about 0.35 fF. Each code instead
* sinks a mirrored current from xp (positive codes) or xn (negative codes), which discharges that
* side early, as a higher inn or inp would.

* reference current, set by a resistor so that the DAC gain follows the pair across corners
XRREF vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=51 ; 2.9 uA at tt, for 49 mV of range at code 31
XMREF vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4 ; four units, so one unit carries a quarter of the reference

* decode sign and magnitude into one enable for each side and bit
* At code 0 every enable is low whatever the sign, so both sides stay identical.
XMSGN signb trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic, static
XMSGP signb trim_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMAGN0 magb_0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMAGP0 magb_0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMAGN1 magb_1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMAGP1 magb_1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMAGN2 magb_2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMAGP2 magb_2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMAGN3 magb_3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMAGP3 magb_3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMAGN4 magb_4 trim_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMAGP4 magb_4 trim_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP0A enp_0 magb_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP0B enp_0 trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP0C enp_0 trim_5 stackp_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP0D stackp_0 magb_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP1A enp_1 magb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP1B enp_1 trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP1C enp_1 trim_5 stackp_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP1D stackp_1 magb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP2A enp_2 magb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP2B enp_2 trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP2C enp_2 trim_5 stackp_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP2D stackp_2 magb_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP3A enp_3 magb_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP3B enp_3 trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP3C enp_3 trim_5 stackp_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP3D stackp_3 magb_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP4A enp_4 magb_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP4B enp_4 trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP4C enp_4 trim_5 stackp_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP4D stackp_4 magb_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN0A enn_0 magb_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN0B enn_0 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN0C enn_0 signb stackn_0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN0D stackn_0 magb_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN1A enn_1 magb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN1B enn_1 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN1C enn_1 signb stackn_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN1D stackn_1 magb_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN2A enn_2 magb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN2B enn_2 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN2C enn_2 signb stackn_2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN2D stackn_2 magb_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN3A enn_3 magb_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN3B enn_3 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN3C enn_3 signb stackn_3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN3D stackn_3 magb_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN4A enn_4 magb_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN4B enn_4 signb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN4C enn_4 signb stackn_4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN4D stackn_4 magb_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* current units on xp and xn, 2^k units for bit k
* The units sit in saturation with their drains on x and are switched at their sources, so a
* unit's channel charge stays off x. Longer units, or stacks of them for the low bits, put enough
* charge on x to outweigh their current, and the low codes stepped by up to 6 mV.
XMUP0 xp vref srcp_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=1 ; 1/0.42 um units at 0.8 uA, drains shared in pairs
XMWP0 srcp_0 enp_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1 ; lvt switch, minimum size
XMUP1 xp vref srcp_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=2
XMWP1 srcp_1 enp_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMUP2 xp vref srcp_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=4
XMWP2 srcp_2 enp_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMUP3 xp vref srcp_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=8
XMWP3 srcp_3 enp_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMUP4 xp vref srcp_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=16
XMWP4 srcp_4 enp_4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
XMUN0 xn vref srcn_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=1
XMWN0 srcn_0 enn_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
XMUN1 xn vref srcn_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=2
XMWN1 srcn_1 enn_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XMUN2 xn vref srcn_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=4
XMWN2 srcn_2 enn_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
XMUN3 xn vref srcn_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=8
XMWN3 srcn_3 enn_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
XMUN4 xn vref srcn_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=16
XMWN4 srcn_4 enn_4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16

.ends slicer

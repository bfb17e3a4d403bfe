* Two-stage lane for the profile tests

.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ; twice the n width
.ends inv

.subckt pair a y ib vdd vss
XA a mid vdd vss inv
XB mid y vdd vss inv
XMD ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 m=2
XDP a vdd sky130_fd_pr__diode_pd2nw_05v5 area=60 perim=64
CW mid vss 5f
.ends pair

.subckt top in out ib_pair vdd vss
Xfirst in mid ib_pair vdd vss pair
Xsecond mid out ib_pair
+ vdd vss pair
CWT mid vss 3f
.ends top

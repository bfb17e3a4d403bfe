* cell, extracted by Magic
.subckt cell a b g h vss
X1 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
C1 a vss 1e-15
X2 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=7 as=6 ps=8 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=2 l=0.15
X4 a h b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=2 l=0.15
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=1 ps=3 w=3 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
.ends cell

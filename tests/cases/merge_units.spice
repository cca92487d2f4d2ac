* cell, a small extraction written for the merge tests
.subckt cell a b y vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X1 y a vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X2 vss a y vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0 w=2 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=9 ps=40 w=2 l=0.15
X4 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X6 y net_1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
Cw0 y vss 1.5e-15
.ends cell

* small cell for the inner-net capacitance
.subckt cell a out vdd vss
X1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 mid vdd 2e-15
Cw1 mid vss 3e-15
Cw2 mid big 1e-15
Cw3 big vss 9e-15
Cw4 out vss 20e-15
Cw5 net_1_2_3 mid 0.5e-15
Cw6 a vss 4e-15
.ends cell

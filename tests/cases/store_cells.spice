* cells for the deck store's tests

* differential pair, reached through stage
.subckt pair a b out vdd vss
XM1 out a tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XM2 vdd b tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XR1 vdd out vss sky130_fd_pr__res_high_po_1p41 l=4
.ends pair

* two pairs and a local load
.subckt stage in out vdd vss
X1 in vss mid vdd vss pair
X2 mid vss out vdd vss
+ pair
Xload out vss cap
.subckt cap a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap
.ends stage

* filter, reached only from the top level
.subckt filter in vss
XR1 in zero vss sky130_fd_pr__res_high_po_1p41 l=11.8
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ C1
.ends filter

* reached by no deck
.subckt spare a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends spare

* Passive loop filter

.subckt lf vtune vss

* R1, 12 kohm in four 3 kohm segments of 1.41 um high-resistance poly
XR1 vtune r1 vss sky130_fd_pr__res_high_po_1p41 l=11.8
XR2 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=11.8
XR3 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=11.8
XR4 r3 zero vss sky130_fd_pr__res_high_po_1p41 l=11.8
Cw1 r2 vss 3f $ estimated wire

* C1, 40 pF in eight 50 x 50 um MIM plates
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC5 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC6 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC7 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC8 zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cw2 zero vss 20f $ estimated wire

* C2, 0.25 pF here; the varactor's 0.5 pF local capacitor, the pump output and the wire
* add the rest of 0.8 pF
XC9 vtune vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
Cw3 vtune vss 10f $ estimated wire
.ends lf

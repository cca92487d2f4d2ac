* Clock-tree input load

* The input stage of sky130_fd_sc_hd__clkbuf_16 is kept with its own device
* widths (four 1 um hvt PMOS and four 0.42 um NMOS). Its 32 output
* devices are replaced by gate-only devices of the same total width on the
* inner node, so the output sees the real cell's input without the cost of
* the output stage in long transients.
.subckt treeload in vdd vss
Cwtree in vss 50f $ estimated wire

* input inverter of the cell
XMp1 inner in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 inner in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 inner in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 inner in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 inner in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn2 inner in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn3 inner in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn4 inner in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output stage gates on the inner node
* Single wide devices, because the kit models fail to converge with fingers
* when drain, source and body share a node, or on hvt PMOS at the slow corner.
XMpo vdd inner vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMno vss inner vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02
.ends treeload

* CML-to-CMOS clock buffer with gate

.subckt clkbuf inp inn en out gated vdd vss

* couple each CML output onto a self-biased inverter
* The CML common mode (about 1.5 V) is too high for a converter that swings to
* the rails, so both sides are AC-coupled (98 fF against about 20 fF of gate).
* Each input is biased through 59 kohm from its own inverter's output, so the
* input mean follows the output mean. This pulls the duty toward 50 % although
* a single CML output is not symmetric about its mean.
XCcp inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcn inn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRbp bn ap vss sky130_fd_pr__res_xhigh_po_1p41 l=40
XRbn bp an vss sky130_fd_pr__res_xhigh_po_1p41 l=40

* input inverters, trip near mid-supply, 2 um2 of gate a side for matching
XMpinp bn ap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMninp bn ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpinn bp an vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMninn bp an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* restore full swing
XMpcp cp bn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMncp cp bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpcn cn bp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMncn cn bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample the enable while the clock is high
* en comes from the reference domain at any phase. This extra latch makes the
* gate latch below change only just after a falling edge, so an enable edge
* near a rising edge can never shorten the first or last pulse.
XMnt1 en cp m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpt1 en cn m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpm1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnm1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpm2 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnm2 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnt2 mf cn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpt2 mf cp m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* gate latch, transparent while the clock is low
XMnt3 mb cn s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpt3 mb cp s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMps1 enl s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns1 enl s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMps2 gated enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMns2 gated enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnt4 gated cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpt4 gated cn s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* AND with the clock
XMpnd1 nd cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpnd2 nd enl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnnd1 nd cp k vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnnd2 k enl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the clock-tree input
* PMOS at 4 um, not 6, trims out the 3 % duty left by the input stage at tt.
XMpdrv out nd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMndrv out nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

Cwap ap vss 2f $ estimated wire
Cwan an vss 2f $ estimated wire
Cwbp bp vss 2f $ estimated wire
Cwbn bn vss 2f $ estimated wire
Cwcp cp vss 3f $ estimated wire
Cwcn cn vss 3f $ estimated wire
Cwm m vss 2f $ estimated wire
Cws s vss 2f $ estimated wire
Cwenl enl vss 2f $ estimated wire
Cwnd nd vss 2f $ estimated wire
Cwgated gated vss 5f $ estimated wire
.ends clkbuf

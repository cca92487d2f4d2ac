* CML-to-CMOS clock buffer with gate

.subckt clkbuf inp inn en bias_en clear_n out rail gated vdd vss

* couple the CML pair down to the slicers' input range
* Both inputs are biased from one divider through equal resistors. No DC
* flows in them, so their mismatch adds no differential offset. 98 fF in
* series with the slicer gates keeps the divider's load near 20 fF a buffer.
XCcp inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcn inn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRtop vdd vb vss sky130_fd_pr__res_xhigh_po_1p41 l=32 $ vb near 1.0 V, room for the tails
XRbot vb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=40
XRbp vb ap vss sky130_fd_pr__res_xhigh_po_1p41 l=40
XRbn vb an vss sky130_fd_pr__res_xhigh_po_1p41 l=40

* slicer A, ya follows inp
* Each slicer is a differential pair with a mirror load, so it trips at the
* differential crossing. The tail runs from vb, about 360 uA at tt, so the
* pair charges the drawn wiring on ya in a few tens of ps.
XMna1 xa ap sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.8 um2 for matching
XMna2 ya an sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpa1 xa xa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l=0.3 for mirror matching
XMpa2 ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMta sa vb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ w=20 for the 360 uA

* slicer B, the same with the inputs swapped, yb follows inn
XMnb1 xb an sb vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnb2 yb ap sb vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpb1 xb xb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpb2 yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtb sb vb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* square up each slicer
* The one inverter of each side has resistive feedback, so it takes the
* slicer's output current at a low impedance. The slicer then switches in
* current instead of slewing its drain across the supply, and a1 crosses
* mid-supply where that current crosses zero.
XRfa ya a1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2 $ about 3 kohm
XRfb yb b1 vss sky130_fd_pr__res_xhigh_po_1p41 l=2
XMpqa1 a1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the rail inverter and 12 fF of wire
XMnqa1 a1 ya vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpqb1 b1 yb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnqb1 b1 yb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tie the two sides together
* The slicers are equal, with the inputs swapped, so a late rising edge on
* one side meets a late falling edge on the other. The cross-coupled pair
* makes each side switch with the other and splits that difference.
XMpka a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, 4/2 um costs 5 ps and 0.36 mW
XMnka a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpkb b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnkb b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock rails for the gate
XMpcn cn b1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMncn cn b1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpcp cp a1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ NAND, latch gates and rail wiring
XMncp cp a1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate latch, transparent while cp is low
* s drives the clock's NAND itself, so an enable reaches the AND through this
* pass gate alone, well inside the time that the synchroniser leaves it.
XMnti en cn s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpti en cp s vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ s carries 14 um of gates and 15 fF of wire
XMntf en_q cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, the smallest device
XMptf en_q cn s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear the latch
* clear_n low resets s itself, so no state left from power-up or picked up
* while the clocks start can open the gate. clear_n is low while bias_en is
* low and until three rail cycles after it rises.
XMpcl clear clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, the smallest inverter
XMncl clear clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnrs s clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outweighs the keeper

* gated and the latch's feedback
XMpg gated s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the logic's input and 25 fF of wire
XMng gated s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpq en_q gated vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the keeper alone
XMnq en_q gated vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AND with the clock
* The NAND's cp pull-up and its pull-down stack are sized so that nd rises
* and falls alike, which holds the output duty within 2 % of 50 % at every
* corner. The pull-up on s only holds nd high while the gate is shut, as cp
* pulls it up before s can fall, so it is small and keeps s light.
XMpnd1 nd cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio of the 3/2.7 NAND kept
XMpnd2 nd s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds nd only while the gate is shut
XMnnd1 nd cp k vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMnnd2 k s vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* clock rail for the synchroniser
* Every buffer carries this inverter, so the synchroniser's load on
* the one rail that clocks it skews no output against the others.
XMprl rail cn vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ the synchroniser's clock and 10 fF of wire
XMnrl rail cn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* drive the clock-tree input
XMpdrv out nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 65 fF of tree input
XMndrv out nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends clkbuf

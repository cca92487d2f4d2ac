* CML-to-CMOS clock buffer with gate

.subckt clkbuf inp inn en bias_en clear_n out rail gated vdd vss

* couple the CML pair into the slicers
* 98 fF in series with about 35 fF at ap and bp keeps the divider's load
* near 20 fF a buffer and leaves about 0.45 V of the 0.6 V swing.
XCca inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcb inn bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* slice each side at its own trip point
* The feedback resistor holds each inverter's input at its own trip point,
* so its threshold offset sits on the coupling capacitor and does not move
* the edges. ya and yb are inverted, a1 and b1 follow inp and inn.
XRfa ya ap vss sky130_fd_pr__res_xhigh_po_1p41 l=36 $ about 50 kohm, settles ap in a few ns
XMpsa ya ap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input cap within the divider's load
XMnsa ya ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the pfet, trip near mid-supply
XRfb yb bp vss sky130_fd_pr__res_xhigh_po_1p41 l=36
XMpsb yb bp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnsb yb bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* park the slicers while bias_en is low
* The divider does not run then, and a self-biased inverter would sit at
* mid-supply. ap is held low and bp high against the 36 uA in each
* feedback resistor, so a1 idles low and b1 high.
XMpid idle bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one small gate
XMnid idle bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnpa ap idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, under 0.5 fF on ap
XMppb bp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* square up each side
XMpqa a1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rail inverter, cross pair and 15 fF of wire
XMnqa a1 ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpqb b1 yb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnqb b1 yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tie the two sides together
* a1 and b1 switch in opposite directions, so the weak cross-coupled pair
* makes each side switch with the other and splits their difference.
XMpka a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so neither side holds the other back
XMnka a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpkb b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnkb b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock rails for the gate
* cp, in phase with inp and the output, comes from side B.
XMpcp cp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NAND, latch gates and 15 fF of wire, about 55 fF
XMncp cp b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpcn cn a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ latch gates, rail inverter and 15 fF of wire, about 25 fF
XMncn cn a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58

* gate latch, transparent while cp is low
* Each gate takes its enable straight from the synchroniser, which changes it
* while the latch is closed, so the path from cp falling through s, gated and
* en_q has half a cycle (308 ps) to settle before cp rises.
XMnti en cn s vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpti en cp s vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ s carries 5 um of gates and 15 fF of wire
XMntf en_q cp s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMptf en_q cn s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear the latch
* clear_n low resets s itself, not only gated, so no state left from power-up
* or picked up while the clocks start can open the gate. clear_n stays low
* while bias_en is low and for some cycles after the divider starts.
XMpcl clear clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMncl clear clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnrs s clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ outweighs the feedback gate

* gated and the latch's enable
XMpg1 gated s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpg2 gated clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMng1 gated s g vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ en_q's inverter, the logic and 25 fF of wire
XMng2 g clear_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpo en_q gated vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NAND input and 15 fF of wire
XMno en_q gated vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* AND with the clock
* The NAND's pull-down and pull-up are sized so that nd rises and falls
* alike, which holds the output duty within 2 % of 50 % at every corner.
XMpnd1 nd cp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ratio of the 3/2.7 NAND kept
XMpnd2 nd en_q vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMnnd1 nd cp k vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMnnd2 k en_q vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* clock rail for the synchroniser
* Every buffer carries this small inverter, so the synchroniser's load on
* the one rail that clocks it skews no output against the others.
XMprl rail cn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the synchroniser's clock and 10 fF of wire
XMnrl rail cn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* drive the clock-tree input
XMpdrv out nd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 65 fF of tree input
XMndrv out nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends clkbuf

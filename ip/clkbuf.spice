* CML-to-CMOS clock buffer with gate

.subckt clkbuf inp inn en bias_en clear_n out rail gated vdd vss

* couple the CML pair into the slicers
* 98 fF in series with about 28 fF at ap and bp, wire included, loads
* each divider output with about 22 fF and passes 0.8 of its swing.
XCca inp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCcb inn bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* slice each side at its own trip point
* The feedback resistor holds each inverter's input near its own trip
* point, so most of its threshold offset sits on the coupling capacitor.
* ya and yb are inverted, a1 and b1 follow inp and inn.
XRfa ya ap vss sky130_fd_pr__res_xhigh_po_1p41 l=36 $ about 50 kohm, settles ap in a few ns
XMpsa ya ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives ya at about 11 mV/ps, input cap within the divider's load
XMnsa ya ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet, trip near mid-supply
XRfb yb bp vss sky130_fd_pr__res_xhigh_po_1p41 l=36
XMpsb yb bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnsb yb bp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park the slicers while bias_en is low
* The divider does not run then, and a self-biased inverter would sit at
* mid-supply. ap is held low and bp high against the 36 uA in each
* feedback resistor, so a1 idles low and b1 high.
XMpid idle bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one small gate
XMnid idle bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnpa ap idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, under 0.5 fF on ap
XMppb bp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* square up each side
* Side A's nfet is wider, so that inverter trips 24 to 39 mV under its
* first stage and a1 sits low and b1 high at the operating point. With both
* sides alike the operating point failed in one fast mismatch sample, with
* the cross-coupled pair balanced between its two states. Skewing both
* sides alike moved the output duty by 3.5 %.
XMpqa a1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ rail inverter, cross pair and 15 fF of wire
XMnqa a1 ya vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 4.5 um for the skew above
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
XMpcp cp b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NAND, latch gates and 13 fF of wire, about 40 fF
XMncp cp b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpcn cn a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ latch gates, rail inverter and 15 fF of wire, about 25 fF
XMncn cn a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58

* gate latch, transparent while cp is low
* s drives the clock's NAND itself, so an enable reaches the AND through this
* pass gate alone, well inside the time that the synchroniser leaves it.
XMnti en cn s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpti en cp s vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ s carries 10.4 um of gates and 15 fF of wire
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
XMpnd1 nd cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio of the 3/2.7 NAND kept, for the 12/6 driver and 13 fF of nd wire
XMpnd2 nd s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds nd only while the gate is shut
XMnnd1 nd cp k vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
XMnnd2 k s vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38

* clock rail for the synchroniser
* Every buffer carries this inverter, so the synchroniser's load on
* the one rail that clocks it skews no output against the others.
XMprl rail cn vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ the synchroniser's clock and 10 fF of wire
XMnrl rail cn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* drive the clock-tree input
XMpdrv out nd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 65 fF of tree input, 12/6 rather than 20/10 for power
XMndrv out nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clkbuf

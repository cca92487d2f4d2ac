* CML-to-CMOS clock buffer with gate

.subckt clkbuf inp inn en bias_en clear_n out rail gated vdd vss

* pre-amplifier reference, off while bias_en is low
* The reference and the loads are the same poly, so the pre-amplifier's
* swing holds over the passives' corners and falls only with vdd less the
* diode's Vgs.
XMpsw pr idle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops a few mV at 65 uA
XRpr pr pg vss sky130_fd_pr__res_high_po_0p35 l=11.5 $ about 12.5 kohm, 65 uA at tt
XMpm pg pg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um2, the tail current matches to about 1.5 %
XMpof pg idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the tail off

* pre-amplifier
XMpt pt pg vss vss sky130_fd_pr__nfet_01v8 w=45 l=1 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 45 um in 5 um units, about 0.7 mA at tt by the mirror ratio; the drawn units carry less than one wide device, and ss -40 C needs the swing
XMpin pn inp pt vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 um2, light on the divider, whose swing dies at ss -40 C under a 24 um pair's load
XMpip pp inn pt vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRln vdd pn vss sky130_fd_pr__res_high_po_1p41 l=5.6 $ about 1.5 kohm, about 1 V of swing (I R) at tt into the slicer
XRlp vdd pp vss sky130_fd_pr__res_high_po_1p41 l=5.6

* couple the pre-amplifier into the slicers
* The pair's offset only moves the DC level of pn and pp, which the
* coupling removes, so the pair adds little to the delay spread. The tail
* current sets each buffer's delay, so the mirror is drawn for matching.
XCca pn ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, passes about 0.76 of the swing at tt
XCcb pp bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* slice each side at its own trip point
* The feedback resistor holds each inverter's input near its own trip
* point, so most of its threshold offset sits on the coupling capacitor.
* The pre-amplifier inverts, so a1 follows inp and b1 follows inn.
XRfa a1 ap vss sky130_fd_pr__res_xhigh_po_1p41 l=36 $ about 50 kohm, settles ap in a few ns
XMpsa a1 ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the cross pair, a rail and 15 fF of wire
XMnsa a1 ap vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pfet, trip near mid-supply
XRfb b1 bp vss sky130_fd_pr__res_xhigh_po_1p41 l=36
XMpsb b1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnsb b1 bp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park the slicers while bias_en is low
* The divider does not run then, and a self-biased inverter would sit at
* mid-supply. ap is held high and bp low against the 36 uA in each
* feedback resistor, so a1 idles low and b1 high.
XMpid idle bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four small gates
XMnid idle bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMppa ap bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest, under 0.5 fF on ap
XMnpb bp idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XMncp cp b1 vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ over half the pfet, which centres the output duty over temperature with the drawn wire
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

* CML divide-by-2 with I and Q outputs

.subckt cmldiv ckp ckn ibias ip in qp qn vdd vss

* tail reference
* The 100 uA diode sets 1.5 mA in each tail (15 times its two fingers).
* Low density (12.5 uA/um) for a small saturation voltage, since only about
* 0.26 V is left across the tails at the clock crossing.
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* clock coupling
* The tank is AC-coupled so the clock pairs sit at vcb whatever the tank's common mode.
* 290 fF in series with the clock-pair gates leaves about 33 fF on each tank
* node (schematic, AC run at tt, 3.2 GHz).
XCcp ckp ckpi sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCcn ckn ckni sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRbp vcb ckpi vss sky130_fd_pr__res_xhigh_po_1p41 l=10
XRbn vcb ckni vss sky130_fd_pr__res_xhigh_po_1p41 l=10

* clock bias near 0.62 vdd
* Keeps the tails saturated at the clock crossing and the data pairs out of triode.
XRtop vdd vcb vss sky130_fd_pr__res_xhigh_po_1p41 l=14
XRbot vcb vss vss sky130_fd_pr__res_xhigh_po_1p41 l=23
XCvcb vcb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* latch I, tracks on ckp, takes the inverted Q
XMtaili tsi ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=240.6 ps=240.6
* low-threshold pairs for headroom in the three-high stack
* clock pair 1.8 um2 for quadrature matching
XMcki1 sni ckpi tsi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcki2 hni ckni tsi vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdi1 in qn sni vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdi2 ip qp sni vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* hold pair, loop gain about 3
XMhi1 in ip hni vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhi2 ip in hni vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 400 ohm loads, 0.6 V swing at 1.5 mA
XRip1 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRip2 vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRin1 vdd in vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRin2 vdd in vss sky130_fd_pr__res_high_po_1p41 l=2.3

* latch Q, tracks on ckn, takes I
XMtailq tsq ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=34.8 as=34.8 pd=240.6 ps=240.6
XMckq1 snq ckni tsq vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMckq2 hnq ckpi tsq vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMdq1 qn ip snq vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdq2 qp in snq vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMhq1 qn qp hnq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhq2 qp qn hnq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRqp1 vdd qp vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRqp2 vdd qp vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRqn1 vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2.3
XRqn2 vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2.3

.ends cmldiv

* LC VCO

.subckt vco vtune band0 band1 band2 tail0 tail1 tail2 tail3 vbp vvar lp ln vdd vss

* cross-coupled pairs, low threshold
* At ss, -40 C and 1.71 V a standard pair needs 1.72 V of Vgs and Vsg before
* any overdrive, so both pairs are low-threshold devices. The PMOS wells sit on
* top, so their sources see no body effect.
XMN1 lp ln vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=183 ps=183 $ 80 um keeps Vgs near 0.75 V at code 7 and starts code 0 at ss, -40 C
XMN2 ln lp vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=23.2 as=23.2 pd=183 ps=183 $ same as XMN1
XMP1 lp ln top top sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=46.4 as=46.4 pd=343 ps=343 $ shortest bin of the kit; 160 um leaves the tail 0.19 V at code 7 at ss, -40 C, 1.71 V
XMP2 ln lp top top sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=46.4 as=46.4 pd=343 ps=343 $ same as XMP1
Cwtop top vss 8f $ estimated wire

* tail DAC, unit 80/0.5, 16 fingers of the bias reference (about 0.25 mA)
* Five base units stay on, so code 0 still starts the tank at the slow corner,
* where three units (0.77 mA) did not.
XMT0a top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XMT0b top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XMT0c top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XMT0d top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XMT0e top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170

* switched units
* Switches sit in the drains, not the gates, because parking a gate at vdd dumps
* its charge onto vbp and starves every unit for tens of ns after a code step.
XMT1 d0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=170 ps=170
XMT2 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=340 ps=340
XMT3 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=64 ad=92.8 as=92.8 pd=680 ps=680
XMT4 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.5 nf=128 ad=186 as=186 pd=1360 ps=1360
XSW0 top tailb0 d0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=26 ps=26
XSW1 top tailb1 d1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=52 ps=52
XSW2 top tailb2 d2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=11.6 pd=104 ps=104
XSW3 top tailb3 d3 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=23.2 pd=208 ps=208
Cwd0 d0 vss 4f $ estimated wire
Cwd1 d1 vss 6f $ estimated wire
Cwd2 d2 vss 10f $ estimated wire
Cwd3 d3 vss 20f $ estimated wire

* tail bit inverters
XIT0n tailb0 tail0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0p tailb0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT1n tailb1 tail1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1p tailb1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2n tailb2 tail2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2p tailb2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XIT3n tailb3 tail3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT3p tailb3 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cwtb0 tailb0 vss 2f $ estimated wire
Cwtb1 tailb1 vss 2f $ estimated wire
Cwtb2 tailb2 vss 3f $ estimated wire
Cwtb3 tailb3 vss 4f $ estimated wire

* vbp filter, the capacitor half, beside the tail gates
* 10 pF in two 50 x 50 um plates with the bias's 100 kohm and the gates' own
* 6 pF puts the pole near 100 kHz. It sits here, on vdd, so the tank's
* feedthrough and the supply reach the tail's gates and sources alike.
XCbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCbp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cwbp vbp vss 20f $ estimated wire

* fixed tank capacitance, sets band 4 near 3.2 GHz with vtune at 0.9 V (tt)
* Most of it is accumulation-mode PMOS (well and S/D on vss, gate on the tank),
* whose capacitance falls slightly at the slow corner while MIM rises 11 %. The
* MIM share is chosen so that the two nearly cancel, since an all-MIM fixed
* part moved the band plan by 10.7 % between the slow and fast corners.
* L = 0.5 keeps the well's series resistance small at 3.2 GHz.
* 15 accumulation devices a side, not 19, give back the low-threshold pairs'
* gate capacitance.
XCfp lp vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCfn ln vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XCap vss lp vss vss sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=15 mult=15 ad=5.8 as=5.8 pd=41 ps=41
XCan vss ln vss vss sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=15 mult=15 ad=5.8 as=5.8 pd=41 ps=41

* band bank, 6x6 um LSB pair for about 1.1 %, a set bit removes its capacitor so a higher code runs faster
* Each bit is a pair of MIMs joined by a switch. The small devices hold the
* open plates at vdd to keep the switch junctions reverse biased.
XIB0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCB0p lp bp0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCB0n ln bn0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XSB0 bp0 bandb0 bn0 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=1.45 pd=13 ps=13
XDB0p bp0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB0n bn0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB0p bp0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB0n bn0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwbp0 bp0 vss 2f $ estimated wire
Cwbn0 bn0 vss 2f $ estimated wire
Cwbb0 bandb0 vss 2f $ estimated wire
XIB1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCB1p lp bp1 sky130_fd_pr__cap_mim_m3_1 w=6 l=12
XCB1n ln bn1 sky130_fd_pr__cap_mim_m3_1 w=6 l=12
XSB1 bp1 bandb1 bn1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=2.9 pd=26 ps=26
XDB1p bp1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB1n bn1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB1p bp1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB1n bn1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwbp1 bp1 vss 3f $ estimated wire
Cwbn1 bn1 vss 3f $ estimated wire
Cwbb1 bandb1 vss 2f $ estimated wire
XIB2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCB2p lp bp2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCB2n ln bn2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XSB2 bp2 bandb2 bn2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=16 ad=5.8 as=5.8 pd=52 ps=52
XDB2p bp2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDB2n bn2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB2p bp2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XUB2n bn2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwbp2 bp2 vss 4f $ estimated wire
Cwbn2 bn2 vss 4f $ estimated wire
Cwbb2 bandb2 vss 2f $ estimated wire

* varactor, three slices with staggered gate biases, S/D and well on vtune
* One slice's C-V spans only about 0.6 V of vtune under the tank swing, so the
* slices sit at vss, vvar and about vvar + 0.65 V (slice 3, from the ladder below) to
* spread the gain over the lock window. Slice 1 is the largest because the low
* end of the window has no slice below it. The well sits on vtune (no body
* effect), which brings the C-V midpoint down to vtune near 0.9 V.
* Each coupling MIM is about 7 times its slice's largest capacitance, so about
* 0.85 of the tank swing reaches the gates. The gate resistors (4.3, 7.1 and
* 5 kohm) load the tank by about 9 % of Rp all together. They settle the gates
* in about 13 ns, because a vtune step first moves the gates by about a tenth
* of the step, and the tuning curve only holds once they have returned.
XCv1p lp g1p sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCv1n ln g1n sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCv2p lp g2p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCv2n ln g2n sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCv3p lp g3p sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XCv3n ln g3n sky130_fd_pr__cap_mim_m3_1 w=34 l=34
XRv1p g1p vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3
XRv1n g1n vss vss sky130_fd_pr__res_xhigh_po_1p41 l=3
XRv2p g2p vvar vss sky130_fd_pr__res_xhigh_po_1p41 l=5
XRv2n g2n vvar vss sky130_fd_pr__res_xhigh_po_1p41 l=5
XRv3p g3p vhi vss sky130_fd_pr__res_xhigh_po_1p41 l=3.5
XRv3n g3n vhi vss sky130_fd_pr__res_xhigh_po_1p41 l=3.5
XMV1p vlocal g1p vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=45 ad=26.1 as=26.1 pd=207 ps=207
XMV1n vlocal g1n vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=45 ad=26.1 as=26.1 pd=207 ps=207
XMV2p vlocal g2p vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=46.4 ps=46.4
XMV2n vlocal g2n vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=46.4 ps=46.4
XMV3p vlocal g3p vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=38 ad=21.8 as=21.8 pd=173 ps=173
XMV3n vlocal g3n vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=38 ad=21.8 as=21.8 pd=173 ps=173
Cwg1p g1p vss 3f $ estimated wire
Cwg1n g1n vss 3f $ estimated wire
Cwg2p g2p vss 3f $ estimated wire
Cwg2n g2n vss 3f $ estimated wire
Cwg3p g3p vss 3f $ estimated wire
Cwg3n g3n vss 3f $ estimated wire
Cwvt vtune vss 10f $ estimated wire

* slice 3 bias, 5 uA from the tail reference through a resistor above vvar
* An equal mirrored sink on vvar takes the current back, so the replica's level
* is not moved.
XML1 vhi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
XRL1 vhi vvar vss sky130_fd_pr__res_xhigh_po_1p41 l=75
XML2 nsk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
XML3 nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML4 vvar nsk vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XChi vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwnsk nsk vss 2f $ estimated wire
Cwhi vhi vss 5f $ estimated wire

* varactor feed
* The varactor channels draw their charge at twice the tank frequency. A local MIM
* and a 0.9 kohm feed keep that ripple off vtune, where the pump would rectify it
* into a static phase offset. With the channels' own capacitance on vlocal
* (about 1 pF) the feed's pole sits near 100 MHz, far above the loop.
XRfeed vtune vlocal vss sky130_fd_pr__res_high_po_1p41 l=4
XClocal vlocal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Cwvl vlocal vss 5f $ estimated wire
Cwvv vvar vss 10f $ estimated wire

* tank wiring
Cwlp lp vss 20f $ estimated wire
Cwln ln vss 20f $ estimated wire
.ends vco

* Bias generator

.subckt bias en bypass band0 band1 band2 vbp ibias iref vmid vvar vth vdd vss

* enable inverter
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwenb enb vss 4f $ estimated wire

* beta multiplier, K = 4, about 20 uA a branch
* Long channels keep the loop gain's dependence on Vds low.
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pg nb rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XRS rs vss vss sky130_fd_pr__res_high_po_1p41 l=26
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMP2 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
Cwnb nb vss 6f $ estimated wire
Cwpg pg vss 10f $ estimated wire
Cwrs rs vss 2f $ estimated wire

* start-up
* The weak pull-up holds su high until nb rises, and su then pulls pg down once.
XMS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwsu su vss 2f $ estimated wire

* shutdown
XMO1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 vbr en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 og enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* parked levels while en is low
* Every node that is otherwise held only by a diode or by devices that are
* off gets a switch to a rail. At ss and -40 C those leak too little for the
* operating point to converge. None of them carries current while en is low.
XMO5 ot enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO6 oa enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO7 pi en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO8 iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO9 ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO10 mb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO11 bt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO12 bl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO13 vmid enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO14 nl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO15 vtr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail reference, four 5/0.5 fingers of the VCO's 16-finger unit at 20 uA each
* With the filter bypassed vbp sees about 17 pF (the tail gates and the VCO's
* filter capacitor). Four fingers bring the reference's impedance down to about
* 1.3 kohm, so vbp still settles in tens of ns after a code step.
XMRT1 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMRT2 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMRT3 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMRT4 vbr vbr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMN3a vbr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3b vbr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3c vbr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3d vbr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwvbr vbr vss 10f $ estimated wire

* vbp filter, the resistor half
* 100 kohm with the VCO's 10 pF and the tail gates' 6 pF puts the pole near
* 100 kHz, a decade under the 1 MHz offset, so the reference's flicker noise
* is taken off the tail. Only gates hang on vbp, so no DC drop appears across it.
XRF1 vbr rf vss sky130_fd_pr__res_xhigh_po_1p41 l=34
XRF2 rf vbp vss sky130_fd_pr__res_xhigh_po_1p41 l=34
Cwrf rf vss 2f $ estimated wire
Cwvbp vbp vss 10f $ estimated wire

* filter bypass, closed while the sequencer steps the tail
* A transmission gate, because vbp sits from about 0.6 V (ss, -40 C, 1.71 V)
* to 1.3 V (ff, 1.89 V). About 300 ohm in series with the reference's 1.3 kohm,
* and small enough that its charge moves vbp by well under 1 mV on opening.
XIBn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSBn vbr bypass vbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBp vbr bypassb vbp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwbypassb bypassb vss 2f $ estimated wire

* divider bias, 2.5 times the pump reference's V/R current into the divider's diode
* The divider's loads are the same poly as XRI, so its swing (I R) holds over
* the passives' corners and temperature. A beta multiplier's current would
* fall by a third at ss, -40 C with high passives and take the swing with it.
XMP3 ibias pi vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ about 100 uA at tt, 83 to 132 uA over the corners

* pump reference, vr across a resistor of the filter's type
* vr is about four fifths a ratio of vdd and one fifth the beta multiplier's
* current through the divider. That current's share rises with temperature
* and slow process by about as much as the supply falls at the slow corner,
* and the other way at the fast corner, so Icp*R1 holds within about 1 %.
XRA vdd vr vss sky130_fd_pr__res_high_po_1p41 l=309
XRB vr rbb vss sky130_fd_pr__res_high_po_1p41 l=45.3
XMRB rbb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRI vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=2 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMA1 ot pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 oa vr ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 og vfb ot vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5 og oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCC og vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMF pi og vfb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XRI vfb vss vss sky130_fd_pr__res_high_po_1p41 l=29.5
XMI1 pi pi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMI2 iref pi vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
Cwvr vr vss 4f $ estimated wire
Cwrbb rbb vss 2f $ estimated wire
Cwot ot vss 2f $ estimated wire
Cwoa oa vss 2f $ estimated wire
Cwog og vss 4f $ estimated wire
Cwfb vfb vss 4f $ estimated wire
Cwpi pi vss 4f $ estimated wire

* mid-supply divider, switched at both ends so vmr stays at vdd/2
* The buffer draws nothing from it, so it is 200 kohm of the high-value poly.
XMM1 mt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM1 mt vmr vss sky130_fd_pr__res_xhigh_po_1p41 l=68
XRM2 vmr mb vss sky130_fd_pr__res_xhigh_po_1p41 l=68
XMM2 mb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwmt mt vss 2f $ estimated wire
Cwmb mb vss 2f $ estimated wire
Cwvmr vmr vss 2f $ estimated wire

* vmid buffer, NMOS pair into a PMOS source with a 60 uA sink
* Force ties vtune and, through R1, the 40 pF C1 to vmid. The sink covers the
* 46 uA that C1 draws from the top of the window, and the source stage
* covers the bottom, so vtune holds within a few mV while C1 moves.
XMB1 bt nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 bl vmid bt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 bo vmr bt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 bl bl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 bo bl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 vmid bo vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMB7 vmid nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 vmid nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB9 vmid nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB10 bo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB bo vmid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwbt bt vss 2f $ estimated wire
Cwbl bl vss 2f $ estimated wire
Cwbo bo vss 2f $ estimated wire
Cwvm vmid vss 10f $ estimated wire

* varactor bias, an LVT varactor finger hanging from vmid, well on its source as in the VCO
* The same current is fed into vmid from above, so the divider carries no load.
* The 0.42/1 finger runs at about 6 uA a square, near the middle of the C-V
* transition, so vvar sits where the middle slice's midpoint lands on vmid.
XMV1 vmid pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVR vmid vvar vvar vmid sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV2 nl pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 nl nl vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMV4 vvar nl vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
XMV5 vvar enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwnl nl vss 2f $ estimated wire
Cwvv vvar vss 10f $ estimated wire

* amplitude threshold from the tail's headroom
* A tail finger at the unit's current density sets vtr = vdd - Vsg. A wide PMOS
* follower in weak inversion adds back about one threshold, so vsat sits near
* vdd - Vdsat of the tail. vth is a share of vsat that rises with the band:
* the border code stays near 7 to 9 in every band, while the amplitude at a
* code grows with the band's tank resistance, so a fixed share trips late in
* the low bands and early in the top ones. The share runs from 0.559 (band 0)
* to 0.620 (band 7), fitted to the border codes of the low-threshold core
* behind the vbp filter and its bypass at tt, slow and fast. That core's
* border amplitude falls with temperature, but more slowly than vsat, so off
* the corners' temperatures the trip leaves the border by 3 to 5 codes.
XMH1 vtr vtr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ one tail finger
XMH2 vtr nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one reference share, as each XMN3 leg
XMH3 vsat vtr vss vsat sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMH4 vsat pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRH1 vsat vth vss sky130_fd_pr__res_xhigh_po_1p41 l=123 $ top of the divider, about 174 kohm
XRH2 vth ht3 vss sky130_fd_pr__res_xhigh_po_1p41 l=155.5 $ bottom at band 0: 0.559 of vsat
* band segments of the bottom, each shorted while its band bit is low
* The weights are not binary: the amplitude at the border grows faster in the
* upper bands, and the lengths are the best fit over all eight bands at the
* three corners. Band 7 has a segment of its own, because at slow its trip
* fell two codes under the border with the three bit segments alone. The
* switches sit at the vss end (under 0.2 V), so their gates see nearly the
* full supply and each is about 230 ohm by hand estimate, a sixth of a
* micron of this poly, against segments of 5.5 to 16.
XRS3 ht3 ht2 vss sky130_fd_pr__res_xhigh_po_1p41 l=5.5 $ band 7 alone, about +0.007 of vsat
XRS2 ht2 ht1 vss sky130_fd_pr__res_xhigh_po_1p41 l=16 $ band2, about +0.024 of vsat over band 0
XRS1 ht1 ht0 vss sky130_fd_pr__res_xhigh_po_1p41 l=12.5 $ band1, about +0.019
XRS0 ht0 vss vss sky130_fd_pr__res_xhigh_po_1p41 l=10.5 $ band0, about +0.016
XMS3h ht3 n7 ht2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2h ht2 bb2 ht1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1h ht1 bb1 ht0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0h ht0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* band bit inverters, minimum size: each drives one switch gate
XIB0n bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB0p bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB1n bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1p bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB2n bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB2p bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* NAND of the three band bits for band 7's own segment, minimum size: it
* drives one switch gate and settles within the sequencer's wait after a band
* write
XN7p1 n7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7p2 n7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7p3 n7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7n1 n7 band0 n7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7n2 n7a band1 n7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN7n3 n7b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwvtr vtr vss 4f $ estimated wire
Cwvsat vsat vss 4f $ estimated wire
Cwvth vth vss 10f $ estimated wire
Cwht ht3 vss 2f $ estimated wire
Cwn7 n7 vss 2f $ estimated wire
Cwbb0 bb0 vss 2f $ estimated wire
Cwbb1 bb1 vss 2f $ estimated wire
Cwbb2 bb2 vss 2f $ estimated wire
.ends bias

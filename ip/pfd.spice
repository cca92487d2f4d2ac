* Tri-state PFD with reset delay and phase-error flag

.subckt pfd ref fb up upb dn dnb pe_wide vdd vss

* Gates local to the PFD
.subckt inv a y vdd vss wn=0.5 wp=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends inv

.subckt nand2 a b y vdd vss wn=1 wp=1
XN1 y a x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 x b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nand2

.subckt nor2 a b y vdd vss wn=0.5 wp=2
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP1 x a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XP2 y b x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends nor2

.subckt tg a b gn gp vdd vss w=0.42
XN a gn b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XP a gp b vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends tg

* Flop with D tied high and asynchronous reset
* Reset pulls the master node low directly, so the master has flipped
* before reset ends and Q cannot set again while the clock stays high.
.subckt dffr ck q rst vdd vss
Xckb ck ckb vdd vss inv
Xckd ckb ckd vdd vss inv
Xt1 vdd m ckb ckd vdd vss tg
XNr m rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xmb m mb vdd vss inv wn=1 wp=2
Xmf mb mf vdd vss inv wn=0.42 wp=0.42
Xt2 mf m ckd ckb vdd vss tg
Xt3 mb s ckd ckb vdd vss tg w=0.84
Xq s rst q vdd vss nor2 wn=1 wp=2
Xsf q sf vdd vss inv wn=0.42 wp=0.42
Xt4 sf s ckb ckd vdd vss tg
Cw1 m vss 2f $ estimated wire
Cw2 s vss 2f $ estimated wire
.ends dffr

* Plain flop
.subckt dff ck d q vdd vss
Xckb ck ckb vdd vss inv
Xckd ckb ckd vdd vss inv
Xt1 d m ckb ckd vdd vss tg
Xmb m mb vdd vss inv
Xmf mb mf vdd vss inv wn=0.42 wp=0.42
Xt2 mf m ckd ckb vdd vss tg
Xt3 mb s ckd ckb vdd vss tg
Xq s q vdd vss inv
Xsf q sf vdd vss inv wn=0.42 wp=0.42
Xt4 sf s ckb ckd vdd vss tg
Cw1 m vss 2f $ estimated wire
Cw2 s vss 2f $ estimated wire
.ends dff

* Input buffers, identical on ref and fb
* The first stage is skewed to a strong NMOS. A slow rising edge then trips
* it early by about as much as its slower output adds, which narrows the
* skew between fb's slow TSPC edge and ref's sharp one at the flops.
Xir1 ref ir vdd vss inv wn=4 wp=0.42
Xir2 ir bref vdd vss inv wn=1 wp=2
Xif1 fb if vdd vss inv wn=4 wp=0.42
Xif2 if bfb vdd vss inv wn=1 wp=2
Cw11 ir vss 2f $ estimated wire
Cw12 if vss 2f $ estimated wire
Cw13 bref vss 4f $ estimated wire
Cw14 bfb vss 4f $ estimated wire

* Phase flops, each buffered by two inverters
* A flop's q is its NOR, whose series pfets rise slowly under load. Each q
* drives one small inverter alone, so its edge stays sharp and the later
* pulse keeps its width within a few ps whatever the error; the balance
* decks' charge per unit phase near the balance is then 1.1 to 1.2 times
* the pump's DC current, not up to twice it.
Xfup bref qf rst vdd vss dffr
Xfdn bfb qg rst vdd vss dffr
Xqu1 qf quf vdd vss inv wn=1 wp=2 $ least load on q
Xqu2 quf qu vdd vss inv wn=2 wp=4 $ drives the up chain as the flop did
Xqd1 qg qdf vdd vss inv wn=1 wp=2 $ as Xqu1
Xqd2 qdf qd vdd vss inv wn=2 wp=4 $ as Xqu2, so up and dn keep their matched chains
Cw18 qf vss 2f $ estimated wire
Cw19 qg vss 2f $ estimated wire
Cw20 quf vss 2f $ estimated wire
Cw21 qdf vss 2f $ estimated wire
Cw1 qu vss 3f $ estimated wire
Cw2 qd vss 3f $ estimated wire

* Reset delay
* A NOR of the first buffers' outputs and the flop's NOR set the pulse,
* 143 ps at fast and 205 ps at slow, inside the 120 to 250 ps window. The
* NOR's series pfets set its delay: 4 um gives 251 ps at slow, and 8 um a
* pulse short enough at fast that the gain near the balance rises again.
Xrn quf qdf rst vdd vss nor2 wn=1 wp=6
Cw4 rst vss 4f $ estimated wire

* Pump switch drivers
* Every switch gate is one inverter, then an inverter or a pass gate, then
* a driver, so each complementary pair crosses at the same time. The dn
* chain is scaled about 3x for the pump's wide gates on the dn side, which
* drive its 60 fF low-threshold PMOS switches, so that up and dn see the
* same delay from their flops.
Xu1 qu u1 vdd vss inv wn=2 wp=4
Xu2 u1 u2 vdd vss vdd vss tg w=1
Xu3 u1 u3 vdd vss inv wn=1 wp=2
Xu4 u2 up vdd vss inv wn=1.5 wp=3
Xu5 u3 upb vdd vss inv wn=1.5 wp=3
Xd1 qd d1 vdd vss inv wn=2 wp=4
Xd2 d1 d2 vdd vss vdd vss tg w=2
Xd3 d1 d3 vdd vss inv wn=2 wp=4
Xd4 d2 dn vdd vss inv wn=5 wp=10
Xd5 d3 dnb vdd vss inv wn=5 wp=10
Cw7 u2 vss 2f $ estimated wire
Cw8 u3 vss 2f $ estimated wire
Cw9 d2 vss 2f $ estimated wire
Cw10 d3 vss 2f $ estimated wire

* Phase-error flag
* Each input, delayed by the flag threshold, samples the other input. A low
* sample means the other edge is later than the threshold, so the flag
* depends on one short delay chain rather than on the reset timing.
Xa1 bref a1 vdd vss inv l=0.25
Xa2 a1 dref vdd vss inv l=0.25
Xb1 bfb b1 vdd vss inv l=0.25
Xb2 b1 dfb vdd vss inv l=0.25
Xsu dref bfb fseen vdd vss dff
Xsd dfb bref rseen vdd vss dff
Xor fseen rseen sor vdd vss nand2 wn=0.5 wp=0.5
Cw5 dref vss 2f $ estimated wire
Cw6 dfb vss 2f $ estimated wire
Cw15 a1 vss 2f $ estimated wire
Cw16 b1 vss 2f $ estimated wire

* Retime to ref
* The retime flop's clock load on bref is matched by a dummy input on bfb.
Xrt bref sor pe vdd vss dff
Xdm bfb dm vdd vss inv
Xpe pe peb vdd vss inv
Xpw peb pe_wide vdd vss inv wn=1 wp=2
Cw17 dm vss 2f $ estimated wire
.ends pfd

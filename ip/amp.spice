* Amplitude detector

.subckt amp lp ln en vth amp_ok vdd vss

* enable inverter
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwenb enb vss 4f $ estimated wire

* peak detector, small followers so the tank sees under 5 fF a side
XMD1 vdd lp pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 vdd ln pk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 pk en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD4 pk enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD pk vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwpk pk vss 4f $ estimated wire

* threshold copy of the detector
* vth passes through the same followers, sink and capacitor, so their Vgs cancels.
XMR1 vdd vth rf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 vdd vth rf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 rf en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR4 rf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR rf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cwrf rf vss 4f $ estimated wire

* comparator, o2 rises when pk passes rf
* PMOS inputs because pk and rf sit near 0.4 V, a follower's Vgs under the tank peak.
XMC1 o1 pk ct vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 o2 rf ct vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 o1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC5 ct enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold o2 low while disabled, because its floating high state outlived the
* first 4 ns after enable at ss and -40 C and read as a trip at code 0.
XMC6 o2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwo1 o1 vss 2f $ estimated wire
Cwo2 o2 vss 2f $ estimated wire
Cwct ct vss 2f $ estimated wire

* output, amp_ok = trip and en
XMO1 ob o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO2 ob o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMO3 amp_ok ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO4 amp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMO5 nor ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMO6 amp_ok enb nor vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cwob ob vss 2f $ estimated wire
Cwnor nor vss 2f $ estimated wire
Cwok amp_ok vss 4f $ estimated wire
.ends amp

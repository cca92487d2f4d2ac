* TSPC divide-by-2

.subckt tspc clk q qb vdd vss

* input stage, transparent while clk is low
* The state node s is fed back as data, so each rising clk edge toggles it.
XMp1 n1 s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 x s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge and evaluate
XMp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, holds s while clk is low
XMp4 s y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 s clk n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static outputs
* Both outputs are buffered so the next stage never loads the dynamic node s.
XMpq q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMnq q s vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMnqb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* keepers for the dynamic nodes
* s, y and x float while the clock is parked, so the operating point would
* rest on leakage alone. Small weak devices hold each node at its value: s
* from q, y high from s low, y low from s and clk both high, and x low from
* clk and q both high. Each keeper opposes its node's own driver only until
* s has toggled, and loses to it by at least three to one.
XMks_p s q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMks_n s q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMky_p y s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMky_n1 y s ky vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMky_n2 ky clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkx_n1 x clk kx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkx_n2 kx q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

Cwx x vss 2f $ estimated wire
Cwy y vss 2f $ estimated wire
Cws s vss 2f $ estimated wire
Cwq q vss 3f $ estimated wire
Cwqb qb vss 3f $ estimated wire
Cwky ky vss 2f $ estimated wire
Cwkx kx vss 2f $ estimated wire
.ends tspc

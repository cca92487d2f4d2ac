* Cascoded charge pump

* Kvco is negative, so up (reference leads) sinks from vtune and dn
* sources into it, the reverse of the usual convention.
.subckt cp up upb dn dnb en force vmid iref trim0 trim1 trim2 vtune vdd vss

* Decode the enable, pon = en and not force
XN1 forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 ponb en nx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 nx forceb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 ponb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP3 ponb forceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4 pon ponb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 pon ponb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cw1 pon vss 4f $ estimated wire
Cw2 ponb vss 4f $ estimated wire

* Switch gates, parked while pon is low
* Every switch is driven through a gate on pon, so a disabled or forced pump
* keeps its vtune switches off while the PFD runs, and steers both sides to dump.
XG1 g1 ponb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ scaled with XN48 to keep its edge
XG2 su upb g1 vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ as XG1
XG3 su upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width
XG4 su ponb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XG3
XG5 sub up g2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ scaled with XN49 to keep its edge
XG6 g2 pon vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XG5
XG7 sub up vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XG5
XG8 sub pon vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XG5
XG9 sdb dn g3 vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ scaled with XP31 to keep its edge
XG10 g3 pon vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XG9
XG11 sdb dn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XG9
XG12 sdb pon vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XG9
XG13 g4 ponb vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ scaled with XP32 to keep its edge
XG14 sd dnb g4 vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XG13
XG15 sd dnb vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ scaled with XP32 to keep its edge
XG16 sd ponb vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as XG15
Cw22 su vss 2f $ estimated wire
Cw23 sub vss 2f $ estimated wire
Cw24 sdb vss 4f $ estimated wire
Cw25 sd vss 4f $ estimated wire

* Tie vtune to vmid while forced; low-threshold devices, since both see
* only half the supply of gate drive at vmid
XN5 vtune force vmid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XP5 vtune forceb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Take iref in a diode of four 10 uA units; disconnect and ground it when off
* The switch sees only vdd less the diode's Vgs, with body effect, as gate
* drive. At 2 um it saturated near 36 uA and pushed the bias mirror into
* triode, so it is 8 um wide and stays in triode at every corner.
XN6 iref pon vref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN7 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN9 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10 vref vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN11 vref ponb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw3 vref vss 5f $ estimated wire

* Sum 10 uA x (4 + trim) into the PMOS reference
XN12 t4 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN13 t4 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN14 t4 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN15 t4 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN16 vbp pon t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN17 t0 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN18 vbp trim0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN19 t1 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN20 t1 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN21 vbp trim1 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN22 t2 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN23 t2 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN24 t2 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN25 t2 vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN26 vbp trim2 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror units are repeated so that every ratio is a count of equal devices.
* A unit carries 40 uA at trim 4: NMOS 16/0.5 and PMOS 24/0.5 for about
* 0.2 V of overdrive, cascodes 6/0.15 and 16/0.15 to keep the steered nodes
* small; the stack then fits 0.45 V at either end of the lock window.
* Each output has five units, so Icp is 25 uA x (4 + trim) and the loop's
* default trims sit in the middle of the register. Fewer units at the same
* current density keep every overdrive, compliance and switch voltage.
* PMOS reference, two units with their cascodes, gate at the cascode drain
XP6 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP7 vbp vcp p0 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP8 p0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP9 vbp vcp p0 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP10 vbp pon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw4 vbp vss 20f $ estimated wire

* NMOS reference, one unit fed by three quarters of a PMOS unit
* The replica amplifier below adds the rest, so it can move vbn either way.
XP11 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18.0 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XP12 vbn vcp p1 vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN27 vbn vcn n1 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN28 n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN29 vbn ponb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw5 vbn vss 20f $ estimated wire

* Cascode gate biases, set so each mirror device sits about 0.05 V above
* saturation (n2 0.25 V, p2 0.32 V below vdd at tt)
* The PMOS cascode bias hangs from vref, not vbn. Taken from vbn it held
* vbn, vbp and vcp in a zero-current state for tens of ns after en rose.
XP13 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN30 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN31 vcp vref vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP14 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw6 vcn vss 10f $ estimated wire
Cw7 vcp vss 10f $ estimated wire

* Output sink, five units, steered to vtune while up is high
XN32 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN33 xn vcn n2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN34 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN35 xn vcn n2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN36 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN37 xn vcn n2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN38 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN39 xn vcn n2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN40 n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN41 xn vcn n2 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN48 vtune su xn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.5 um an output unit, so Vds and charge per uA hold
XN49 dump sub xn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XN48, so xn sees one load either way
Cw8 n2 vss 5f $ estimated wire
Cw9 xn vss 2f $ estimated wire

* Output source, five units, steered to vtune while dn is high
* Low-threshold switches keep their drive at vtune = 1.35 V, where a
* standard PMOS has only about 0.3 V of overdrive.
XP15 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP16 xp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP17 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP18 xp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP19 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP20 xp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP21 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP22 xp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP23 p2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP24 xp vcp p2 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP31 vtune sdb xp vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 um an output unit, so Vsd and charge per uA hold
XP32 dump sd xp vdd sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XP31
Cw10 p2 vss 5f $ estimated wire
Cw11 xp vss 2f $ estimated wire

* Replica of one output unit on each side, both switches held on
* An error amplifier moves vbn until the replica's sink equals its source
* with the replica node at vtune, so up and dn match wherever the PMOS side
* runs short of headroom near the top of the window.
XP38 p3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP39 xr vcp p3 vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP40 rep vss xr vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN55 rep vdd yr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN56 yr vcn n3 vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN57 n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 rep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cw14 p3 vss 2f $ estimated wire
Cw15 xr vss 2f $ estimated wire
Cw16 yr vss 2f $ estimated wire
Cw17 n3 vss 2f $ estimated wire
Cw18 rep vss 4f $ estimated wire

* Replica error amplifier, a low-threshold PMOS pair for the lower half of
* the window and a standard NMOS pair for the upper half. Each adds current
* into the vbn diode as the replica node rises above vtune.
XP41 ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP42 vss rep ta vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP43 vbn vtune ta vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN58 tb vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN61 tb vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN59 mp rep tb vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN60 vdd vtune tb vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP44 mp mp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP45 vbn mp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP46 mp pon vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw19 ta vss 2f $ estimated wire
Cw20 tb vss 2f $ estimated wire
Cw21 mp vss 2f $ estimated wire

* Hold the dump node at vtune with two followers, PMOS pair for the low
* end and NMOS pair for the high end, so that the steered nodes do not
* share charge with vtune when they switch over.
XP33 tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24.0 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP34 ap vtune tp vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP35 dump dump tp vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN50 ap ap vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN51 dump ap vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN52 tn vbn vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN53 an vtune tn vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN54 dump dump tn vss sky130_fd_pr__nfet_01v8_lvt w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP36 an an vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP37 dump an vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC1 dump vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
Cw12 dump vss 5f $ estimated wire
Cw13 vtune vss 5f $ estimated wire
.ends cp

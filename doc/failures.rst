Design failures
===============

Each entry is a failure met while the first-cut blocks were designed, with its cause and the fix. Figures come from schematic runs at the corner named.

VCO tail switched at the gates
------------------------------
Switching a tail unit off by parking its gate at vdd dumped about 3 pF of gate charge onto vbp, and the 20 uA reference took tens of nanoseconds to recover, so every unit was starved after a code step. The switches now sit in the drains of the units.

VCO core took the headroom
--------------------------
With 24/48 um cross-coupled pairs at 1.8 V the tail node sat at 1.70 V, and the current was limited by the pairs instead of the tail. The pairs were widened to 60/120 um.

Varactor midpoint near 1.2 V
----------------------------
A standard-threshold PMOS varactor with its well on vdd needed vvar below 0 V to centre its C-V curve at vmid. The varactor is now a low-threshold PMOS, centred near 0.9 V with vvar at about 0.21 V at tt.

Amplitude comparator dead at its input level
--------------------------------------------
The comparator's NMOS input pair could not conduct with the detector output near 0.4 V, so amp_ok read high at tail code 0. The comparator now has a PMOS input pair.

Border found on the start-up transient
--------------------------------------
At the slow corner, taking the low-code slope as the steepest of the first three tail steps picked up the start-up of code 0 and placed the border at code 2. The low-code slope is now the median of the first four steps.

VCO range shifts by 5 % over corners
------------------------------------
The tank was mostly MIM (two 2.4 pF fixed capacitors and the band bank), and MIM moves by about 11.5 % at the capacitor corners, so the band plan shifted by a ratio of 1.107 between the slow and fast corners. An all-MOS fixed part overshot the other way (0.965), because accumulation-mode PMOS capacitance falls slightly at the slow corner. The fixed part is now a mix of 18.4 um MIM squares and 19 accumulation-mode PMOS devices a side, sized so the two trends cancel. The top band's highest frequency moves by 1.017 from slow to fast (vco bench, schematic).

Kvco falls at the ends of the lock window
-----------------------------------------
One large-swing varactor gave about -132 MHz/V at 0.9 V but only -36 to -65 MHz/V at 0.45 and 1.35 V (vco bench at tt). The varactor is now three slices with their well on vtune, whose gates sit at vss, vvar and about vvar + 0.65 V. Kvco is now -80 to -192 MHz/V over bands and corners. What is left comes from the f cubed spread across bands and from the lowest slice, which cannot be biased below ground, so the kvco_window item stays open.

CML divider stack out of headroom
---------------------------------
The standard nfet_01v8 threshold left no room for 1.5 mA in the divider's three-device stack (about 0.77 mA at 1.0 V of gate drive for 10 um). The clock, data and hold pairs are low-threshold devices, the clock bias was raised to about 1.1 V and the tails were widened to 120/0.5.

Kit transistors with several fingers failed the operating point
---------------------------------------------------------------
An nfet with nf above 1 whose drain, source and body share one node did not converge, and an hvt pfet with nf=4 failed at the slow corner. The clock-tree load model uses single-finger devices.

Buffer input inverters held by the latch
----------------------------------------
A cross-coupled pair after the AC-coupled input inverters of the clock buffer was stronger than the inverters and held its state. It was removed.

Buffer duty near 60 %
---------------------
A single CML output is not symmetric about its mean (resistive rise, current-steered fall), so an inverter biased from a replica slices off-centre. Each input inverter is now biased from its own output through a resistor, and the driver's P/N ratio takes out the remaining 3 % at tt. The duty therefore depends on a ratio set at tt, and holds 48.0 to 52.1 % at the slow and fast corners.

Generated devices sharing a cell name
-------------------------------------
Magic names each generated device cell by a 30-bit hash of its parameters and reuses any cell of that name. In the clock buffer the 3/0.15 driver nfet hashed to the name of the 4/0.15 nfet, so it was drawn 4 um wide, and the extraction found out shorted to the substrate (divider sign-off, lvs and drc). The layout script now adds a parameter that the generator ignores until every parameter set has a name of its own.

Guard rings of abutting units
-----------------------------
The single-finger units of a row abut with their guard rings overlapping. Where two units differ in width, the contact columns of the two rings are centred on different heights and fell under 0.17 um apart (licon.2, 249 errors in both decks), and the shorter pfets left notches in the well (nwell.2a). Every unit but the last in a row now leaves out the contacts on its right ring side, and each pfet row lies in one well.

Via pads 0.44 um apart
----------------------
Two stubs of one net that meet a channel line at the two strips of a unit, or of two units in facing rows, leave 0.12 um between their via pads, under the 0.14 um spacing of metal1 and metal2 (met1.2, met2.2). Pads closer than 0.6 um are now joined in metal1, and the channel lines are as wide as the pads.

Buffer's cross-coupled lines on one side
----------------------------------------
The gate lines of the cross-coupled pair first ran across the whole cell at fixed heights, so a1's line lay beside a2 for its full length while b1's lay beside nothing. a1 and a2 carried 0.51 and 0.50 fF more wiring than b1 and b2 (clkbuf extraction). The two lines now change heights in the middle, over a dummy column, and the differences are 0.10 and 0.07 fF.

Buffer chain held by its own wiring
-----------------------------------
The first extracted clock buffer did not switch. Its outputs stayed low and the feed reached only 1.43 V (divider_check, tt, extracted divider and buffers). Every slicer and chain net ran on long lines to risers at the sides of the cell, beside the net of the next stage, so a1 and a2 shared 4.2 fF and xa and ya 4.4 fF, which the inverting stages multiply. The risers now stand beside their devices and successive stages are kept off neighbouring lines, which leaves 0.2 and 0.8 fF, and in the same bench the buffers now switch with 534 to 541 ps of delay and 51.2 % duty.

Gate stubs of facing rows split unequally
-----------------------------------------
When the widened clock buffer was first drawn, its inverter pfets were split into 4 um units and the nfets below them into fewer 4 um units, and the latch rows likewise. The gate stubs of the two rows that share a gate channel then met at the same x on different nets and overlapped in metal1, which shorted ya to a1 and b1 and clear_n to the clock rails (divider sign-off, lvs). Two rows that share a gate channel are now split into the same columns, each column with one gate net.

Varactor gates settled for tens of nanoseconds
----------------------------------------------
The varactor gates were biased through 14 kohm behind 2.4 pF of coupling, so their average took about 40 ns to follow the tank's common mode after the swing built up, and the varactors drew charge from vtune all that time. The gate resistors are now 3.5 kohm, which settles the gates within about 10 ns and loads the tank by under 4 % of Rp.

Varactor ripple rectified by the pump
-------------------------------------
The varactor channels draw their charge from their source and drain at twice the tank frequency, which put about 130 mV peak to peak on vtune with only C2 to absorb it. The pump's output devices rectified it into a steady 4 uA, which drained C1 with the pump off and would hold a static phase offset of over 100 ps in lock. The varactors are now fed from vtune through 2 kohm with a 0.5 pF MIM beside them, and the filter's own C2 was cut to 0.25 pF so that vtune still sees about 0.8 pF.

PFD flop oscillated on reset
----------------------------
The first flop cleared only its slave latch while the clock was high. The reset ended before the master flipped, so Q set again and the PFD oscillated. The reset now also pulls the master node low.

Pump mirrors mismatched by 12 %
-------------------------------
Up and down currents were 12 % apart because mirror devices of different widths got different thresholds from the model. Every ratio in the pump is now a count of identical units.

Pump charge sharing at the ends of the window
---------------------------------------------
A dump node held at mid-supply put (Cxn + Cxp)(vdump - vtune) into vtune at every switch event, about 40 ps of offset at the ends of the window. Two small amplifiers now hold the dump node at vtune.

Pump switches out of order
--------------------------
dnb switched one stage after dn, so the PMOS node floated up and dumped its charge into vtune, a +94 ps offset. The vtune switch now leads the dump switch on both sides.

Pump source current sagged at 1.35 V
------------------------------------
The standard PMOS switches had about 0.3 V of gate drive at the top of the window, and the source current fell by 6 %. They are low-threshold PMOS devices of 0.35 um length, the shortest that device allows.

PFD switch drivers out of step
------------------------------
The dn gate signal ran one inverter stage behind dnb through an undersized inverter, so the pump's vtune and dump switches on the source side did not hand over together, and the pump sank net charge with ref and fb aligned: -12 ps of offset at vtune 0.9 V with vtune held (pump_check bench at tt). Every switch gate is now driven through an equal inverter or pass-gate path, with the dn chain scaled for its gate load. The held offset at 0.9 V is now -4.5 ps, and the offset in the loop's own setting at vtune 0.97 V is -2.1 ps (pump_check bench at tt, pump fed from the bias block). At the slow and fast corners it was +2.1 and -5.5 ps in an earlier version of the bench that fed the pump from a 40 uA bench source. The 34 ps that the first loop run showed was later traced to the settling run's PFD start state, described below.

Pump offset at the top of the window
------------------------------------
With vtune held at 1.35 V the pump's offset was -53 ps at tt and -94 ps at the slow corner (pump_check bench). The dump follower sat about 106 mV below vtune there, so the PMOS steered node jumped at each hand-over and its charge landed on vtune. A replica output unit is now held at vtune by an error amplifier that trims the sink mirror. The offset in the loop's own setting is now -12.8, -9.6 and -20.9 ps at 0.45, 0.9 and 1.35 V at tt (pump_check bench, schematic), which is still over the 10 ps aimed at, so pump_offset_window stays open.

Pump dead after enable
----------------------
The pump's PMOS cascode bias was taken from a node that itself needed that bias, so the pump carried almost no current for about 25 ns after en rose. The bias now comes from the iref diode.

Phase-model start state in the operating point
----------------------------------------------
OpenVAF's analysis("static") is false during ngspice's transient operating point, so a start-phase branch keyed on it left the oscillator's internal nodes singular. The model keys its start state on $abstime instead.

Bounded time steps with kit transistors
---------------------------------------
The phase model bounds the time step near fb's rising edge so the XSPICE PFD sees each crossing at once. With kit transistors in the deck, that bound ended in "timestep too small" at the next source breakpoint, so the bound is applied only when the PFD and pump are both behavioural.

Tail bias settled for 40 ns after start-up
------------------------------------------
The tail reference was one 5/0.5 finger at 20 uA driving about 6 pF of tail gates, so vbp recovered from the start-up kick with a time constant near 35 ns. The amplitude, and through the varactor the frequency, drifted for over 100 ns. The reference is now four fingers at 20 uA each, which settles the amplitude within about 40 ns of start-up.

PFD state from the operating point
----------------------------------
With the pump enabled from the start of a transistor run, the PFD took a state with dn high in the operating point, and the pump drove vtune to 1.58 V before the first reference edge. The loop bench now starts the reference a period before the first fb edge, which clears that state, and enables the pump only once the PFD runs in step, as the sequencer will.

Pump draws current while disabled
---------------------------------
With en low and the PFD still switching (reference and fb both running), the pump drew about 3.3 uA from vtune, and C1 fell by about 0.08 mV/ns (transistor loop deck at tt, pump disabled for 90 ns). A NOR or NAND gate on the pump's enable now sits in front of every switch, so a disabled or forced pump keeps its switches off. The leak with the PFD switching is 0.032 nA at tt and 0.048 nA at the fast corner (pump_check bench, schematic).

Phase-model settling run started in the wrong PFD state
-------------------------------------------------------
The settling run enabled the pump from the start, and the PFD took a dn state in the operating point. The loop swung through several nanoseconds of phase error before it caught the reference, and was still 25 ps off after 2 us (loop bench at tt). The run now clears the PFD with an early reference pulse and enables the pump after the first reference and fb edges.

Transistor loop settles 32 ps early
-----------------------------------
Started 30 ps late, the first whole transistor loop corrected with the right sign but converged near -32 ps (ten reference cycles at tt). Most of that was the kick of the pump's late enable (review L1), and the rest the different edges of ref and fb at the PFD (review L2). The bench now runs the loop closed from the start, and the PFD has identical input buffers. Closed runs of 250 ns on the repaired blocks end at -21 ps at tt and are still moving, so lock is not yet shown.

Repeated time point in a waveform
---------------------------------
ngspice wrote one time point twice at a reference breakpoint in the settling run, and the waveform reader refused the file, so the loop bench stopped at tt. The reader now refuses only a step back in time, and a crossing across a repeated point is taken at that point.

Tank would not start at the slow corner
---------------------------------------
Once the fixed tank capacitance became mostly MOS, tail code 0 (three base units, 0.77 mA) no longer started the oscillator at the slow corner. The tail now keeps five base units on. At the slow corner, band 0 and code 0 grow from a 5 fC kick to 0.26 V of differential swing in 60 ns (hand run, schematic).

Varactor gates settled slower than the tuning steps
---------------------------------------------------
With 10 kohm gate resistors behind about 2 pF of coupling, the varactor gates took about 20 ns to return after a vtune step, so hand decks with 8 ns steps read Kvco up to 50 % high. The gate resistors are now 4.3, 7.1 and 5 kohm (about 13 ns), and tuning points are read after 20 ns.

Varactor feed lagged the tuning ramp
------------------------------------
The larger varactor made the vtune feed lag the bench's ramp by about 70 mV, so the curve at the fast corner ended short of the window's top (1.514 V against 1.54 V) and the bench stopped. The feed resistor is now 0.9 kohm, each curve point takes the feed's own mean voltage as its vtune, and the ramp runs to 1.70 V.

VCO bench over its time limit
-----------------------------
Loading the divider with the six real clock buffers, their tree loads and the TSPC chain, as ip/pll.spice does, made each band deck about 2.5 times dearer, so the vco bench passed its 20 minute limit on a loaded machine. The ramp is now faster, the tail steps are 4 ns, and the bench's limit is an hour.

Threshold trips two codes late at the slow corner
-------------------------------------------------
With vth taken 0.68 of the way from a tail finger's headroom towards its gate voltage, the comparator trips within one code of the border at tt and fast, but two codes late in five bands at the slow corner, because vth falls less than the border amplitude from tt to slow. This is not fixed yet, and trim_border stays pending.

Pump reference held only by the ratio of vdd
--------------------------------------------
With the pump's reference voltage a pure ratio of vdd, Icp times R1 moved by -4.7 % at the slow corner and +5.1 % at the fast corner. A fifth of the reference voltage now comes from the beta multiplier's current through the divider, and Icp times R1 holds within 1.1 % (pump_check bench).

Icp of 282 uA
-------------
The pump's 2 um reference input switch had only vdd less the diode's Vgs as its gate drive. It saturated near 36 uA and pushed the bias mirror's output into triode. The switch is now 8 um, and Icp is 320.9 uA at tt.

Replica amplifier could only raise vbn
--------------------------------------
With a whole unit feeding the vbn diode, the replica amplifier could only add current, so the replica node sat 0.12 to 0.7 V below vtune and the mismatch reached 4.2 % at the slow corner. The diode is now fed by three quarters of a unit, and the mismatch is under 1.6 % at every corner.

Force switches carried C1's current
-----------------------------------
With vmid buffered, vtune still took about 0.4 us to settle under force, because the 260 ohm force switches carried C1's charging current. They are now 32 um wide (about 58 ohm at tt), and vtune settles within 5 mV in 22 ns at tt. C1 itself still needs R1 C1 (0.48 us) several times over.

PFD inputs saw different edges
------------------------------
Plain input buffers left 30 ps of skew between the 190 ps TSPC edge and the 65 ps reference edge. The first stage of both buffers now has a strong NMOS, and both edges reach the flops in 104 and 106 ps at tt.

Band search rejected the lowest band at 98.5 MHz
------------------------------------------------
With a band-search miss of 3 counts taken as BAND_RANGE, a bottom band that meets vco_low only at the edge of the window misses a 98.5 MHz target by 5.3 counts at vmid, so band search failed (logic bench, floor band plan). The threshold is now 6 counts, and the 110 MHz case still misses by 9.5 counts on the ceiling plan.

Lock flagged with 29 ps of error
--------------------------------
Lock after 64 clean periods left 28.7 to 29.7 ps of phase error when lock rose (logic bench), because the slow closed-loop pole near 1/(R1 C1) takes about 400 ns. Lock now needs 128 clean periods.

Phase model ran slow under trapezoidal integration
--------------------------------------------------
The oscillator model rotated a unit vector, which trapezoidal integration slows by (omega h) squared over 12, about 4 MHz at 50 steps a cycle. The model now integrates phase directly.

Model saw fb edges late
-----------------------
A step bound narrower than one maximum step let the XSPICE PFD see fb's crossings up to about 100 ps late at the next breakpoint, which put a plateau of about 1 us in the settling. The step now shrinks geometrically towards each rising fb edge.

Whole deck's operating point failed at the fast corner
------------------------------------------------------
With the clock parked, each TSPC stage's dynamic nodes have no DC path (s while the clock is low, x and y while it is high), so the operating point rested on leakage, each stage's s sat near mid-rail, and gmin stepping failed down the chain. The clock buffers' inputs were not the cause. Long-channel keepers of 2 to 4 um stopped the chain dividing at 3.47 GHz, and a y keeper driven from qb gave double fb edges. Weak keepers now hold s from q, y high from s and low through a stack with the clock, and x low through a stack with the clock. The whole deck converges by dynamic gmin stepping at every corner, and the chain divides 3.47 GHz at the slow and fast corners (divider_check bench).

Model's PFD sequence started in the wrong divider phase
-------------------------------------------------------
With the TSPC keepers, the stage that makes fb in the model's PFD sequence came out of the operating point in the other state, so fb rose 2.5 ns away from the reference edges and the flag fit failed at every corner. The deck now starts that stage with s high, and the fit passes at tt, slow and fast.

Model bench measurements that failed on the blocks
--------------------------------------------------
Four faults in the model bench's own measurements each stopped a corner before it was fixed. The PFD delays were first taken from the 50 ohm node, so they included the reference buffer and the flag thresholds looked lopsided; they now run from the PFD's pins. The slow corner's lead threshold lay outside the first PFD sequence, which now spans +/-500 ps. A fixed-point fit of vtune's admittance converged on the wrong root and was replaced by the closed form. A 32 ns divider run gave only two fb edges at the slow corner, so it now runs 44 ns.

Model settled at the pin delays' offset
---------------------------------------
The model took the PFD's static offset from the delays between its pins and the pump switches (-62 ps at tt), while the transistor loop settles near 0 ps, so the transistor run began 62 ps from its balance and still moved 9.9 ps a period in the judged window. A balance deck now finds the phase at which C1 does not drift (-10.3 ps at tt), and the model's fb delay is moved so that it settles there. The loop locks at tt (loop bench, schematic). The deck has no running tank, so the ripple that the pump rectifies is still left out.

Closed run started in another divider state
-------------------------------------------
At the fast corner the closed run's first fb edge came 624 ps (two VCO cycles) after its open-loop probe's, although both started from the same vtune. The pump enable differed between the two decks, and the operating point settled the TSPC chain in another state; the CML latches sat balanced, since no DC reaches their clock inputs, so their first decision rested on numerical noise. Pinning the TSPC states with .ic made dynamic gmin stepping fail in one deck or the other at the fast corner, whichever states were pinned. The closed run now holds the pump enable low through the operating point and raises it at 1 ns, before the first reference edge, as the logic would, so both decks share one operating point; the CML latches start in one state from .ic.

Balance deck passed a failed operating point
--------------------------------------------
The balance deck wired the pump trim to a node named after the supply expression, so its operating point failed and ngspice fell back to a transient one, and the bench read a balance of +163 ps without an error. Every ngspice run now fails when the operating point falls back, and the trim bits are wired to vdd and ground.


Whole run at the slow corner had not settled
--------------------------------------------
The whole closed run at the slow corner started at the model's vtune, where the VCO ran 688 ppm fast, and the charge that this frequency error left on C1 settled only with the slow pole near 1/(R1 C1): after 1.35 us the phase error was -53.5 ps and still moved 0.6 ps a period, so the loop was not judged locked. The whole run now starts from the preset's vtune corrected by the open-loop probe's frequency error at the preset's gain, and it locks at -20.0 ps with a trend of 0.003 ps a period (loop bench, slow, schematic).

Pump enable disturbed the two-run lead-in
-----------------------------------------
Once the closed run raised the pump enable at 1 ns, the enable moved the phase error from -16 to -80 ps at the slow corner, and after a 150 ns lead-in the loop still moved 3.88 ps in one judged period. A lead-in of 250 ns is now used, and the slow corner locks with its largest move 1.22 ps a period (loop bench, two-run method, schematic).

Loop bench method followed the machine's load
---------------------------------------------
The loop bench estimated each corner's whole run from the CPU cost of its own open-loop probe, which rose from about 1.0 to 1.9 CPU s per simulated ns as other benches shared the machine. In one CI run the slow and fast corners took the two-run method, while earlier runs of the same tree ran them whole, so one tree could meet or miss lock_corners by different methods. The method is now chosen from the simulated length at a fixed 1.054 CPU s per ns, from a 100 ns probe of the whole deck at tt on an idle core, and the bench prints the method it took.

Model's Kvco from a quadratic at tail code 7
--------------------------------------------
The model took each band's curve from a vtune ramp at tail code 7 and fitted a quadratic over 0.4 to 1.4 V, while the loop runs at the trimmed code (5 at tt, 6 at fast) and the three-slice varactor curve is not a quadratic. The model's Kvco at the fast corner's lock point was -146 MHz/V where the whole deck's probes measured -180 MHz/V, and the preset missed the target by -376, +688 and +875 ppm at tt, slow and fast. Each lock band is now started at its trip code at the lock vtune and 50 mV either side, and its curve is a quadratic about the lock vtune that holds that frequency and slope. The probes find the VCO -15.0, +6.9 and -14.5 ppm off the target, and the fast corner's Kvco is -180.3 MHz/V (loop bench's fit and probe, schematic).

Settled tuning curves did not predict the probe
-----------------------------------------------
At a fixed vtune the tank's frequency creeps for hundreds of nanoseconds after it starts (about +590 ppm from 25 to 160 ns in band 4 at tt, tail code 5, the VCO alone with vtune on a source, schematic), so a curve taken from settled points could not predict the 30 ns open-loop probe. The lock-point starts now run 30 ns from the operating point, as the probe does, and take the frequency over the last 32 cycles.

Lock-point starts with vtune on a source
----------------------------------------
With vtune held by a source the starts left the probe +206, +206 and +237 ppm off at tt, slow and fast, because on the real filter vtune sags by 3.5 to 4.9 mV while the tank starts. The starts now carry the loop filter on vtune, each point is taken at the varactor feed's mean voltage, and the transistor preset is raised by the band's mean sag. A check start at tt matched the whole deck's probe within 4 ppm.

Cubic band curve turned over
----------------------------
A cubic that also held the measured local curvature lost its gain at 1.44 V in band 1 at the fast corner, and the model bench stopped. The band curve is a quadratic again, and the fit checks that each lock band's gain keeps its sign over the span that the model can reach.

Loss of lock on a small reference step
--------------------------------------
The lock detector raised LOL after four consecutive periods with pe_wide. After a 0.3 % reference step the error decays with the slow pole near 1/(R1 C1), so pe_wide stayed high for more than four periods, LOL rose and the clock stopped for about 10 us while band search ran again (logic bench, RTL). While locked, each period with pe_wide now adds one to a score and each clean period takes one away, and LOL rises when the score reaches 256 periods. A count miss of more than one in a window still raises LOL at once. The 0.3 % steps ride through, and a VCO pinned at a band end raises LOL after 2.59 us (logic bench, RTL).

Two-run deck found another divider state at the fast corner
-----------------------------------------------------------
Once the pump trims sat at code 0, the two-run closed deck at the fast corner failed dynamic gmin stepping, and the bench stopped it as a failed operating point. Left to run, true gmin stepping converged, but the TSPC chain came out in another state, with the first fb edge at 12.89 ns against the probe's 6.65 ns, 20 VCO cycles away, so the transistors could not have started in lock. The probe had its pump enable tied to ground while the closed run drove it through 1 kohm from a source, so the two decks were different circuits at the operating point. The probe now has the same source, held low, and both decks put the first fb edge at 12.892 ns at fast. An operating point that true gmin stepping finds after dynamic stepping fails is now accepted, while failed true gmin or source stepping and a fall-back to a transient operating point still fail the run.

Pump gain taken from the DC current
-----------------------------------
The model's pump ran at the DC current of the pump deck, while in the loop the PFD and pump deliver 1.47 to 1.53 times that charge per unit phase error while fb lags and 1.13 to 1.28 times while it leads (balance decks at trim 4, schematic). Together with the low Kvco this made the model's loop slower than the transistors' after a reference step. The model's pump now takes the measured currents of each sign.

Balance copies in one deck
--------------------------
Eleven balance copies in one deck cost 635 CPU s at tt, because every copy's edges refined the time step of all the others. As eleven decks they cost 172 to 189 CPU s in all.

Filter capacitance read at 100 kHz
----------------------------------
C1 read from an AC run at 100 kHz came out 5 to 7 % low, because R1 hides part of C1 there. It is read at 1 kHz, and a test catches the error.

Model's own gain check interpolated across its kink
---------------------------------------------------
The check of the model's own charge per unit phase error read 4.7 % low at fast on a 25 ps grid of phases, because it interpolated across the sharp kink at the balance. It uses a 10 ps grid and agrees within 0.9 %.

Offset calibration with unequal up and dn gains
-----------------------------------------------
Once the model's up and dn gains differed, one step of moving the PFD's fb delay no longer put the model's static offset on the balance deck's, since the offset does not follow the delay one for one (0.2 to 1.4 times at tt). The calibration now repeats up to four times and keeps the pass nearest the balance. At tt and fast it ends within 2.2 and 1.0 ps. At the slow corner the model still settles at -35.9 ps against the balance's -21.0 ps (loop bench's fit), which is not understood yet (model_pfd_offset in ``signoff/pending``).

Bandwidth over its limit once the loop gain was fitted
------------------------------------------------------
With Kvco at the lock point and the pump's measured gain, the model's bandwidth at the old pump trims (5, 5, 4, 4, 4, 4, 3, 3) was 5.4 to 6.0 MHz at tt and 6.3 to 6.4 MHz at fast (model bench, model). At trims three codes lower it was 3.6 to 4.4 MHz at tt and fast, and the trims are now 1, 1, 0, 0, 0, 0, 0, 0, which give 2.54 to 3.72 MHz over the corners and references.

Step figures stopped the loop bench
-----------------------------------
The first form of the step figures required each response to cross zero within the 150 ns window. At the re-centred trims the responses settle without crossing at tt and slow, so the loop bench stopped after printing step_error_pct, and lock_typical would have read as not measured. The figures now give the time at which each response is back by half the step, and the zero crossing only where there is one.

Complementary slicer without headroom
-------------------------------------
A self-biased slicer with an NMOS and a PMOS input pair on the AC-coupled inputs near 0.9 V left the standard-threshold PMOS pair and its tail no headroom, so its output swung only 0.6 to 1.0 V and the buffer did not switch (divider and buffers, tt, schematic). Low-threshold pairs still gave 0.6 to 1.0 V. The slicers are now NMOS pairs with mirror loads, biased at about 1.0 V.

Slicer slewing across the supply
--------------------------------
With about 100 uA a slicer took its high-impedance drain from 0.2 to 1.5 V in a ramp that filled half a cycle, so the buffer's delay from the crossing was over 450 ps and set by slew (slow corner, schematic). The first inverter after each slicer now has 12 kohm of resistive feedback and takes the slicer's current at a low impedance.

Duty from a shared output node
------------------------------
Driving one rail from both slicers through two inverters in parallel held the duty at 46.5 % at the slow corner, because while the two drivers disagreed the rail followed the stronger NMOS (divider and buffers, schematic). A C-element in the same place switched each edge on a path with one more inverter in one direction than the other and gave 54 to 57 %. The rails are now two inverter chains joined by a cross-coupled pair at half their drive.

Gate chain slower than a quarter cycle
--------------------------------------
Each gate latch passed the enable in about 200 ps at tt, more than the 156 ps between the outputs, so the 90- and 270-degree outputs started a cycle late and one latch closed on a half-written node (divider_check, tt, schematic). At the slow corner a clocked-inverter latch and a latch whose AND took two inverters after the storage node were slower still. The latch is now a transmission gate, a NAND with clear_n and a wide inverter that drives en_out, the AND and the feedback, and the synchroniser's second stage takes the clock without an inverter.

Generated devices came out empty
--------------------------------
Magic's device generator reads a cell of the same name from the working folder before it draws one, and a folder left from an earlier run held empty copies, so every device in the GDS was blank. The layout script now deletes and recreates its own folder under build/ before it places anything.

Resistor guard rings abutted at different heights
-------------------------------------------------
The two clock bias resistors were first abutted, but their lengths differ (14 and 23 um), so the contacts of the shared guard-ring side were offset and broke licon.2, li.3 and difftap.3 in both decks. The resistors now stand 0.86 um apart, each with its own tie to ground. Units of equal height in the latch rows still share their guard rings.

Via enclosures that pass Magic fail the kit deck
------------------------------------------------
Vias drawn as Magic's bare contact boxes met Magic's rules but failed via.5a, m2.5 and via2.5 in the kit's KLayout deck, which asks for 0.085 um of metal on two adjacent sides. Every via in the script now carries a square pad on both metals (0.32 um for via1, 0.4 um for via2 and via3).

Metal3 too close to the MIM plates
----------------------------------
The middle risers ended 0.85 um above the vcb capacitor's bottom plate, against 1.2 um (capm.2b_a) and 1.34 um (capm.11). Two empty tracks now sit between the capacitors' tops and the bias channel.

Clock nets coupled along the bias channel
-----------------------------------------
With ckpi and ckni on adjacent full-width lines, extraction gave 14.6 fF between them and 6.7 fF from ckpi to ibias against 0.8 fF from ckni. The two nets now share one track, ckpi on the left and ckni on the right, with two short links across the middle, and the ibias line spans only the bias devices. Their extracted capacitance now matches within 0.5 % (39.8 and 40.0 fF, `signoff extract`).

Output lines with unequal neighbours
------------------------------------
In the first layout the four outputs differed by 7 % in extracted capacitance (53.6 to 57.4 fF), because op ran beside hn and sn while on ran at the edge of its channel, and the middle risers were neighbours of one another. Grounded lines now lie between the output and data lines, the middle risers are shielded, and each drain, gate and load stub of a matched pair reaches the farther of the pair's two lines, so the spread is 2.4 % (65.2 to 66.8 fF).

Delay spread from slow edges after the slicers
----------------------------------------------
With the mismatch of one group of devices at a time (the others given a large mult, which the kit uses only in its mismatch terms), the delay spread of the first mirror-load buffer came from every stage rather than one. With no buffer mismatch at all 0.75 ps remained over 10 tt seeds. Taking that out in quadrature, the pairs gave 1.1 ps, the mirrors 1.5, the feedback inverters 1.1, the second inverters 1.7, the rails 1.3, the cross-coupled pair 0.5 and the gate 0.8 (divider and six buffers, schematic). Each trip point is read on an edge of at most 17 to 28 mV/ps, so the second inverters were removed and the pairs made shorter.

Wider inverters and rails
-------------------------
Doubling the width of both inverters of each side, the cross-coupled pair and the rails took the delay sigma only from 3.5 to 2.9 ps a buffer (10 tt seeds, schematic), and added 0.25 mW.

More slicer current with a lower feedback resistor
--------------------------------------------------
Twice the tail, mirror and first-inverter widths with 6 kohm of feedback gave 3.0 ps against 2.3 ps without them (10 tt seeds, schematic), probably because the lower resistor gives back the gain that the current adds.

Longer mirror devices
---------------------
Mirror devices of 4/0.6 um beside the short pairs gave 2.2 ps against 1.8 ps with 4/0.3 um, and the duty under mismatch fell to 44.9 % (10 tt seeds, schematic), which points to the longer mirror's slower pole skewing the slicer's rising edge against its falling edge.

Larger feedback, first inverters, rails and pairs
-------------------------------------------------
On the short pairs a 24 kohm feedback resistor gave 2.0 ps, doubling the first inverters 1.8 ps, doubling them with the rails and the cross-coupled pair 1.8 ps, and pairs of 3 um2 as well 2.2 ps, against 1.8 ps without any of these (10 tt seeds, schematic). None is beyond the spread of ten samples, so the smaller cell is kept.

Short pairs with one inverter a side
------------------------------------
With the second inverters removed, each rail driven from a first inverter and the slicer pairs at 6/0.25 um, the delay sigma fell to 1.8 ps at tt, 3.0 ps at slow and 1.5 ps at fast (10 seeds each, divider and six buffers, schematic), and the quadrature error to 4.58, 6.11 and 3.04 deg worst of 10 at tt, slow and fast (divider_check, schematic). That is still about three times the 0.6 ps a buffer that the 2.0 deg row allows. The gate alone adds about 1 ps at tt, and the deck keeps 0.75 ps with no buffer mismatch.

Wide slicers behind a narrow chain
----------------------------------
With slicer pairs of 6/0.3 um at about 250 uA ahead of the 1.5 to 6 um inverters, one buffer's delay from the input crossing was 331 ps at tt and 420 ps at slow with 12 fF of wire on every inner net, and at slow the gate chain fell out of order (divider_check, scratch runs at tt and slow, schematic with wire loads). The feedback inverter and the rail inverters spent about 90 and 55 ps charging their wiring. The chain devices are now 8 to 20 um wide and each side has one inverter ahead of its rail.

Gate chain behind a wide clock NAND
-----------------------------------
Widening the clock NAND to 10/9 um while the latch kept its 1.26/2.52 um transmission gate made the 180-degree output's first pulse a 236 ps runt at slow and started the 270-degree output a cycle late (divider_check, a scratch run at slow, schematic with 12 fF wire loads). The transmission gate is now 2.52/5.04 um and the gated NAND 8/10 um, which restores the order with 301 ps of shortest phase.

Drawn gate chain out of time at the slow corner
-----------------------------------------------
With the widened buffer drawn, the latch, its NAND and the en_out inverter each drive 12 to 24 fF of wire, so at the slow corner the enable no longer crosses from one gate to the next within the quarter cycle between outputs. The outputs lost their order and a pulse was cut to 76.2 ps, and at the fast corner the 180- and 270-degree outputs each gave one pulse during the cold start (gate bench, extracted divider and buffers). Passing the enable 0 to 90 to 270 and 0 to 180 gave 261.3 ps at slow in a scratch run, still short. The en_out path needs drive for its drawn load, and the cold-start pulses are not explained yet, so the runt row stays open.

Drawn cells tripled the cost of the whole-IP decks
--------------------------------------------------
The layouts split wide devices into units of 5 um or less and add dummies, so the extracted buffer has 116 device instances against 46 and the divider 120 against 31. With them in every bench the vco bench took 2,147 to 2,509 CPU s a corner against 664 to 727, and CI was stopped after 77 minutes with the loop bench unfinished. The benches now simulate Magic's extraction with the parallel units merged (layout/merge.tcl): units with the same model, gate, bulk, length and width between the same two nets become one instance with m and mult set to their count, so the buffer has 38 transistors and the divider 15, and the shorted dummies are dropped; signoff checks that the merged netlist matches the schematic and holds Magic's capacitance. With it the gate bench took 247.9 CPU s at tt against 428 to 457, the vco bench 1,122 CPU s at tt and a quad sample 57.5 CPU s against 126 to 161 (single-corner runs). Without mismatch the quad bench gives the same four spacings and duties on the merged netlist and on Magic's own to the fourth decimal, 0.0184 degree of error on both, for 57.0 against 97.4 CPU s (scratch runs of the quad bench with the tt header and no mismatch).

Probe too short for the drawn buffers at the slow corner
--------------------------------------------------------
The loop bench's 30 ns open-loop probe found no fb edge at the slow corner on the merged extraction. The decks started the divider in one latch state (ip and qn at vdd, in and qp 0.4 V lower), the buffers' coupling capacitors took that state into the operating point, and the feed buffer gave its first edge only 8.5 ns in, with a duty that grew from about 16 % over the next 14 ns, so the first TSPC stage toggled only from 22 ns. A 60 ns probe found fb at 34.7 ns, but the closed run, whose pump is enabled at 1 ns, lost that edge and the next, because the enable changed how many of the narrow pulses the TSPC stage missed, and the loop started 4.8 ns off and did not lock (loop bench at slow, and scratch copies of its probe with the pump enabled at 1 and at 28 ns). The loop and lock-point start decks now start the divider's outputs balanced at vdd - 0.2 V, as they stand before the bias comes up: the feed starts within 2.2 ns, fb comes at 7.8 ns, and the probe and a run with the pump enabled at 1 ns give the same first fb edges within 1 ps (scratch copies of the slow probe). The probe runs 40 ns and still reads the VCO's frequency over the 32 cycles before 30 ns, where the model's lock-point starts read it.

Loop closed while the tank still crept
--------------------------------------
With the divider started balanced, the two-run method's reference and pump both ran from the first fb edge at 7.8 ns. The tank's frequency was still creeping, so at the slow corner the phase error grew from -13.5 to -169 ps in 120 ns and was still moving 7.4 ps a period in the judged window after the 26-period lead-in, and lock_corners was missed at slow (loop bench at slow). The reference then still ran from the first fb edge (it now runs from the first one in step with its neighbour, see the note on the first fb edge at slow), but the pump enable now rises half a period after the first reference edge past 30 ns, when the PFD is between events and the VCO is where the probe read its frequency, as the logic closes the loop while both clocks run. The excursion stayed: vtune fell 76 mV between 40 and 80 ns, while C1 moved 5 mV, because the pump's bias takes tens of ns to settle after its enable and the PFD's pulses leave charge meanwhile, and the phase error reached -166 ps at slow against about 11 ps at tt and fast (loop bench at three corners). The loop rings out of it in about 400 ns, so the lead-in after the enable is now 450 ns (item pump_enable_transient).

Every bench that fits the model characterised the blocks again
--------------------------------------------------------------
The model, loop and power benches each simulated the same block characterisation at a corner, one deck at a time, about 1,300 CPU s each at tt (model bench, merged extraction), and the loop and power runs started only after the 30 quad samples. The first of them now makes the characterisation with three decks at once and stores it under build/characterise, keyed by the corner's header, the cells' netlist and the sources; the others wait for it and read it. The loop bench therefore fits the model to all three references, as the model bench does, and judges its preset on that same fit.

A change to one cell reran the whole characterisation
-----------------------------------------------------
The shared characterisation was stored as one dict, keyed by the corner's header, the whole cells netlist and every source, so a change to any cell, such as the planted C1 fault in a copy of the project, simulated all of it again at every corner. Each deck's log and the files that it writes are now stored under build/characterise by their own key (``store::key``): the corner's header, the deck's text with its run folder and included paths made neutral, and the text of exactly the subcircuits that its instances reach through the included netlists. A deck that reaches a changed cell runs again, and the others are copied from the store. A deck is locked only while it runs, so two benches that need the same decks at a corner share them: the loop and power benches take the model bench's decks, and the vco bench's band decks are the characterisation's. With C1 drawn at half its area, the model bench at tt simulated 25 of 34 decks (the PFD, filter, balance and VCO start decks) and took the band scan, pump, tuning curve, divider and admittance decks from the store, and its characterisation took 736 s against 1,537 s with an empty store, and the whole bench 857 against 1,639 CPU s, one deck at a time (model bench at tt, schematic with the merged extraction of the divider and buffers, PLL_JOBS=1).

Model bench stopped at the slow corner on an unmeasured band
------------------------------------------------------------
At the slow corner the fit put 98.5 MHz (3.152 GHz) in band 3, 18 MHz from its centre against 22 MHz from band 4's, while the characterisation, which picks its bands from the band scan, had measured tuning curves only in bands 4 to 6. The bench stopped with no figure for bandwidth, peaking, cold_start or ref_loss (model bench in the `.ci/run` of 4f679ef). Where the fit's band has no measured curve, the nearest measured band now serves and the bench prints it. The slow corner then gives 2.33 to 2.71 MHz and 1.07 dB at worst, with band 4 serving 98.5 MHz (model bench at slow, merged extraction). The two band choices still come from two frequency estimates, the scan's and the fit's.

Band-search path missed 100 MHz at the slow Liberty corner
----------------------------------------------------------
The first routed run of the logic had a worst setup slack of -4.31 ns at ss_100C_1v60 with the 5 % derate (flow bench). One path carried the Gray-to-binary conversion of the fb count folded bit by bit (9 XOR levels), then the subtract, compare, subtract and compare chain of the band search, built from the kit's rippling adder cells and from three-input XNOR and four-input OR cells that cost about 1.1 ns each at the slow corner. The conversion now folds in doubling shifts (4 levels), ABC builds the adders, those cells are on the dont-use list, and the band-search miss is judged against its bounds beside the subtractions instead of after them. The routed slacks are then +0.19 ns at slow and +0.13 ns at fast. A yosys equivalence proof (equiv_simple and equiv_induct) shows the old and new RTL equal, and the logic bench gives the same figures.

Pump bench balance search overshot
----------------------------------
The net charge per reference period is a strongly nonlinear function of fb's phase (about 0.13 fC/ps far from the balance and 0.22 to 0.29 fC/ps near it), so extrapolating from the last pair of runs overshot three times at tt. The ripple's first harmonic also depends on any charge left over (10.7 fC a period read as 3.8 mV, -51 dBc), so one run at an estimated balance was not accurate enough. The bench now keeps every run, interpolates between runs that straddle zero charge, and takes the ripple's complex harmonics from two long runs either side of the balance, interpolated to zero charge. At the fast corner both long runs first fell on one side, because the balance moves with vtune, so a third long run is made at the extrapolated zero when needed (pump bench at three corners).

ISF read through the tank's frequency creep
-------------------------------------------
The VCO's period still moved from 311.0 to 312.06 ps over the 47 ns of the ISF run, which biased the phase steps read from straight lines fitted before and after each kick. Each kick's step is now fitted with one quadratic and a step across the windows before and after it. A kick into one tank node also carries a common-mode part, which added the same positive drift to every kick, so the budget uses the differential ISF, Gamma(phi) - Gamma(phi + pi). At the fast corner a fully-on band switch printed -nan for one noise component of its drain, while its total was finite, and the reader now takes only the totals (model bench at three corners).

VCO dead at the slow and cold crossing
--------------------------------------
At ss, -40 C and 1.71 V with high passives, a crossing that CI's corners do not reach, the VCO oscillates in no band at any tail code and draws 0.30 to 0.37 mA whatever the code (vco bench at the crossing). A DC sweep of the VCO and bias at code 7 puts the tail's drain 18 mV under vdd at -40 C, against 1.59 V at 125 C, so the complementary core's NMOS Vgs and PMOS Vsg take the whole supply and the tail leaves saturation. The low-threshold core described under VCO core out of headroom at ss, -40 C and 1.71 V mends it.

Logic flow raced under the calling make's job server
----------------------------------------------------
In the CI run of bc3ba2e the flow bench stopped in the floorplan stage ("No rule to make target 2_1_floorplan.sdc"), while two runs of the same bench alone had passed. CI runs the two sign-off configurations under `make -j2`, and the stock flow's make, started from the bench, inherited the job server through MAKEFLAGS and ran the stage's steps in parallel. The bench now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the flow.

Self-biased slicer too slow to gain
-----------------------------------
The first AC-coupled slicer had a 2/4 um first stage driving a 3/6 um inverter and 15 fF of wire. Its output ya moved at about 5 mV/ps, no faster than its input, and swung only from 0.26 to 1.38 V at 1.6 GHz, so the next inverter read its own trip offset on a slow edge. The quadrature error was 6.41 degrees worst of 10 samples at tt, and the first stage's mismatch alone gave about 1.4 ps a buffer (quad bench at tt, schematic with 15 fF of estimated wire on each inner net of the buffer). The first stage was widened to 4/8 um, which drives ya rail to rail at about 11 mV/ps.

Wide first stage with a small second inverter
---------------------------------------------
To keep ya light, the wider first stage was paired with a 1.5/3 um second inverter. The quadrature error rose to 6.74 degrees worst of 10 samples at tt (same bench and wiring). With three samples of each stage's mismatch alone, the second inverter gave about 2.3 ps a buffer, and a 10 mV threshold shift on its nfet moved the output edge by 1.5 ps (a sensitivity run at tt without mismatch), because its 7 mV of threshold spread was read on ya's edge. The second inverter went back to 3/6 um.

Self-biased slicer set by its output's mean
-------------------------------------------
Once the first stage swings to the rails, its feedback resistor no longer holds the input at the trip point. It holds the input where the mean of ya equals the mean of ap, and that mean follows the shape of ya's edges, so the first stage's pull-up and pull-down strengths still move the edge. A 10 mV threshold shift on the first-stage pfet of side B moved the output's rising edge by 2.7 ps and one on its nfet by 1.2 ps (sensitivity runs at tt without mismatch, 4/8 um first stage). With the wide inverters back at 3/6 um the quadrature error was 5.23 and 5.10 degrees worst of 10 samples at tt and slow and 4.31 degrees in the nine samples that ran at fast (quad bench, schematic with 15 fF of wire estimates), and the present buffer, with side A's wide inverter skewed, gives 5.32, 5.18 and 4.46 degrees. No sizing within this topology met the 0.6 ps a buffer. The next step is weak coupling between adjacent phases, which averages each output's spread with its neighbours' (item divider:spec:quadrature).

Slicers balanced at the operating point
---------------------------------------
With both sides of the buffer alike, the first stages sit at their trip points and the wide inverters sit at theirs, so a1 and b1 start between the two states of the cross-coupled pair. In one of ten mismatch samples at the fast corner, gmin and source stepping both failed and ngspice fell back to a transient operating point, which the quad bench rejects. A 3/9 um wide inverter on both sides put the operating point on one side, but moved the output duty from 49.5 to 51.9 % down to 46.0 to 48.4 % at tt. Only side A's inverter is now skewed, with a 4.5 um nfet, which holds a1 low and b1 high at the operating point. That sample then converged by gmin stepping, every sample at the three corners found its operating point, and the duty is 48.0 to 52.3 % (quad bench, 10 samples at each corner).

Output gates passed the enable in a chain
-----------------------------------------
Each gate latch passed the enable on to the next phase, 0 to 90 to 180 to 270 degrees, so the last latch had 5T/16 (192 ps at 101.5 MHz) to pass it, and the synchroniser was clocked by the feed buffer, which bounds nothing about the gates' own clocks. On the drawn buffers the 180-degree gate missed its window in every case at the slow corner, the outputs lost their order and clk270 gave a 76.2 ps pulse. At the fast corner clk180 and clk270 each gave one pulse during the cold start, because the latch node had no reset and the gates' clear released on the edge that started the divider (gate bench, CI run of 4f679ef, extracted divider and buffers). The synchroniser is now clocked by the 90-degree gate's rail and gives ea to the 0- and 90-degree gates and eb, half a cycle later, to the 180- and 270-degree gates, so each gate has close to half a cycle. clear_n resets every gate's latch node, and it rises on the third rising edge of the rail after bias_en.

Synchroniser clock loaded by every latch
----------------------------------------
In the first cut of the two enables, one 1.68/0.84 um inverter gave ckb to all nine latches of the synchroniser, the slave that drives ea waited for it, and two inverters followed the slave. ea changed about 260 ps after rail90 rose at tt, eb was as late after rail90 fell, and clk180 stopped after clk270 and gave an 81.6 ps pulse (gate bench at tt on a copy of the cells with 15 fF on every inner net of the buffer). ckb now serves only the second stage and the half-cycle latch, s2 holds the enable inverted so that the pass gate's nfet on rail itself starts ea, and one inverter drives ea.

Gate enable two stages behind the latch
---------------------------------------
With the latch node driving a NAND with clear_n and an inverter before the clock's NAND, the path from the 90-degree clock's rise through the synchroniser to the 0-degree gate's NAND input took 469 ps at the slow corner, against the 463 ps until the 0-degree clock rose, and clk0 gave a 27.5 ps pulse (gate bench at slow, copy with 15 fF wire estimates). The latch node now drives the clock's NAND itself, with a 2 um pull-up on that input, which only holds nd high while the gate is shut. The clear resets the latch node directly, and gated is an inverter on it.

Half-cycle latch behind a weak pass gate
----------------------------------------
The latch that gives eb first took ea through a 0.42/0.84 um pass gate and drove eb through two inverters, so eb changed 305 ps after rail90 fell at the slow corner. The 180-degree latch took eb as its clock rose, cut its first pulse and lost the outputs' order (159.5 ps, gate bench at slow, copy with 15 fF wire estimates). The latch now takes s2f, the enable inverted one inverter after ea, through a 3/4 um pass gate, holds it inverted and drives eb through one inverter. With the wider devices of the final sizing, ea changes 183 ps after rail90 rises and eb 164 ps after it falls at slow.

Gate bench stopped in the operating point of the bias
-----------------------------------------------------
With the synchroniser's new latches forced at power-up, ngspice's first Newton pass for the operating point at the slow corner overflowed the voltage term of XRH2, an xhigh_po resistor of the bias (``5.79613e+176, 2 out of range for ^``). gmin stepping then converged, but the bench stops on any error. Leaving out some of the forced nodes made the error come and go, and a shutdown device on vtr did not prevent it. The gate bench now starts the operating point with gmin stepping (``noopiter``), and a failed stepping still stops the run.

Clock buffer units drawn narrow
-------------------------------
The first drawing of the AC-coupled clock buffer divided each transistor's width by its number of units in integer arithmetic, so the 3, 5, 9 and 10 um nfets, split into units of 1.5, 2.5 and 4.5 um, were drawn in units of 1, 2 and 4 um. The extraction's match found XMnqa at 2 um against 3 um in the schematic, and likewise XMnqb, XMncp, XMnnd1, XMnnd2 and XMndrv (``make merged``). The layout script now divides the width as a real number.

Clock buffer sides unequal at ap and bp
---------------------------------------
In the first clean drawing of the AC-coupled buffer, ap carried 14.00 fF and bp 13.23 fF (clkbuf extraction). ap's line in the slicer's gate channel ran from its capacitor past the idle inverter, beside the idle and bias_en lines, the parking nfet's drain stub crossed three lines against one for the parking pfet's, and only the left side of the resistors' guard ring was tied to vss, by a stub across ap's line. ap now reaches the gates by a short riser beside them, both parking drains sit on the inner strip with stubs of the same length, side B's vdd line mirrors the idle line, and the ring is tied on both sides. ap and bp now carry 13.53 and 12.92 fF, and the 0.61 fF left comes from the parking nfet and the idle inverter, which the schematic puts on side A alone.

Benches shared their deck results
---------------------------------
The deck store under build/characterise let one bench take another's deck results by key, so in one run the vco bench took three of its eight band decks from runs that another bench had made, and a figure could come from a netlist other than its own run's. The store is removed. Every bench simulates its own decks in its own run, and the loop and power benches characterise only the 100 MHz lock point, which is all their preset needs (7.0 minutes of wall time with two decks at once, loop bench at tt, schematic).

Sign-off ran more simulations than cores
----------------------------------------
The IP's configuration ran ten benches at once and the divider's two, on eight cores, and the model, loop, power and pump benches each started two or three decks of their own. In the CI run of bc3ba2e the load stood near 17 for the first 50 minutes, the model bench took 3,056 to 3,141 s of wall time at each corner against about 1,650 s alone, and the loop runs, whose rows came last, started only after 50 minutes, so CI took 94 minutes. Every ngspice of both configurations now goes through the slot limiter with eight slots, the loop rows stand first, and the loop bench's decks go ahead of the others in the limiter's queue.

Planted C1 fault reran the longest bench
----------------------------------------
C1 at half its area was caught only by the model bench's peaking row, so its rerun at three corners added the model bench's whole wall time after every other check. It is replaced by the VCO's fixed MIM at half its area, which the vco bench's vco_ceiling row catches.

Phase averaging between buffers
-------------------------------
Each buffer's a1 and b1 were tied, through a transmission gate (2/4 um, about 1.5 kohm) that bias_en closes, to b1 and a1 of the buffer that slices the same pair swapped (0 with 180 degrees, 90 with 270), so each edge is the mean of two slicers. Coupling a node to the same node of the buffers 90 degrees away cannot average the phases, because those neighbours sit at their levels while the node crosses, and their sum is zero for any small error. A first version also split each coupling capacitor into halves from its own pair and the next phase's, which slices at 45 degrees and cancels the divider's I/Q skew. It read 5.37, 3.57 and 6.46 degrees in three samples at tt, against 1.36, 3.46 and 2.25 degrees for the buffer without coupling, because each slicer's input then swings only 0.7 of its former amplitude and its trip offsets are read on a slower edge, so the capacitors were restored. The feed and dummy buffers first joined the ties, which put two A sides and one B side on one node, and the spacings moved by 4.3 degrees without mismatch. They then kept their switches on nets of their own. The tied buffer gave 4.16 degrees worst and 0.96 degrees best of 10 samples at tt, with the delay sigma a buffer down from 2.43 to 2.00 ps (quad bench, run pa_tt, schematic with 15 fF of estimated wire on each inner net and on each tie port). The tie also raised each buffer's power from 2.00 to 2.29 mW to 2.27 to 2.48 mW (divider check at tt, schematic) and needs two more ports, so the drawn buffer does not carry it, and the quadrature row stays open (item divider:spec:quadrature). Averaging two slicers cannot remove the 1.01 ps that the divider, bias and loads give outside the buffers, which already takes most of the budget.


Clock buffer gate section redrawn
---------------------------------
The first redrawing for the present schematic stopped in the layout script twice. With gated's gate line shared with cn in the gate channel of the logic rows, the two lines overlapped, because cn runs from the rail inverter to the gate latch across the en_q inverter. gated now shares a line with s. The gated riser then fell on the same column edge as the cn riser, so the clear and gated risers were moved to the left edges of their columns. The first complete drawing passed DRC and LVS but gave s 16.24 fF (clkbuf extraction, ``make merged``), since s's line in the lower channel ran from the latch clear, beside the rail inverter, to the gate latch. The latch clear now stands beside the gate latch, with its gate on the cp line of the gate channel, and s carries 15.48 fF.

Enable path too slow at the slow and cold crossing
--------------------------------------------------
At ss, -40 C and 1.71 V a pfet gives about a quarter of an nfet's current (98 against 367 uA/um at vdd/2, DC operating point of one device), so inverters sized 2:1 switch well below mid-supply and every rising edge on the enable path came late. ea changed 360 ps after rail90 rose, when the 90-degree latch had opened again, clk90 started a cycle early and clk0's first pulse was cut (48.12 ps, order_ok 0, gate bench at slow_cold, schematic of commit 4b322a3). The rail inverter, ckb, the ea and eb drivers, s3's pass gate, s3f and the half-cycle pass gate are now about 3:1, and the gate's input pfet is 6 um.

Synchroniser stuck at -40 C
---------------------------
The first 3:1 sizing widened the inverter behind the second stage's master to 6/2 um, which raised its threshold, while q1 still came from a 0.84/0.42 um inverter through a 0.42/0.84 um pass gate. At slow_cold the master's node reached only 0.6 to 1.0 V and its keeper pulled it back, so ea never rose and no output ever switched (gate bench at slow_cold, schematic). The stage that drives that master now has a 2/1 um output behind a 1.68/0.84 um inverter, and the master's pass gate is 1/2 um.

Late enable after a near miss
-----------------------------
With two stages, a case whose out_en edge fell near a rising edge of rail90 left the first stage resolving into the second stage's sampling edge, so the master that feeds s3 was still moving when it was sampled. ea then changed about 305 to 350 ps after rail90 rose instead of about 180 ps, and at slow one case lost the outputs' order (order_ok 0, ena_margin_ps 8.3, gate bench at slow, schematic). Which of the eight phases hit the edge changed with every resizing. A plain stage now sits between the first stage and the one that drives ea, so the first stage has a whole cycle to settle and the last always takes a settled input. The latest change of ena then lies within 45 ps of the earliest at every corner and crossing, and the same holds with every out_en edge moved by a sixteenth of a cycle (gate bench at slow and ss_passives_low, scratch copy).

First stages on the slow clock pair
-----------------------------------
The synchroniser's first two stages first ran on ck and ckl, two and three inverters after rail90, which also clocked the clear's shift register and lagged rail90 by about 140 ps at ss_passives_low. With 0.42/0.84 um pass gates and inverters, an out_en edge late in the master's transparent phase passed on as a weak high that regenerated slowly, so q2 reached the third stage as rail90 rose. The first enable came 116 ps late, clk90 started first and clk0 gave a 109.2 ps pulse (gate bench at ss_passives_low, schematic). The first two stages now run on ckb and a lightly loaded ck, with 0.84/1.68 um pass gates and 1.68/0.84 um inverters, and only the shift register uses ckl.

Quadrature samples timed out behind the loop decks
--------------------------------------------------
In the CI run of 46b50ad, four of the ten quadrature samples at tt had not finished after the quad bench's 10 minutes, so the drawn block's configuration read six samples there. Every ngspice of both configurations waits for one of eight slots, and the loop bench's decks stand ahead of the others, so a sample of about 90 CPU s waited most of its time for a slot. The quad bench's time-out is now 45 minutes, as for the other short benches, whose time-outs already held their slot wait.

TSPC chain clocked from the feed's rail
---------------------------------------
To stop the feed buffer's NAND and driver, its gate was held shut and the first TSPC stage took its clock from the feed's rail, the 7.5/2.5 um inverter that every buffer carries for the synchroniser. At the slow corner the rail's falling edge took 55 ps from 80 to 20 % into the stage and 10 fF of wire, against 29 to 36 ps for the feed's output, and from about 80 ns in the gate bench the chain gave 18 to 24 feed cycles in an fb period instead of 16 (gate bench at slow, scratch copies on the extracted divider and buffers). A TSPC stage needs a sharp falling clock, because its evaluate nfet is still on while the precharge pfet raises y, and the state node can lose its charge meanwhile. The same deck with the feed's output on the chain divided correctly throughout, with either driver size. The feed's gate is open again and the chain takes its clock from the feed's output. Only the dummy's gate is held shut.

Closed transistor loop at 32 steps a cycle
------------------------------------------
At 32 steps a VCO cycle with KLU the whole transistor deck costs 1.30 CPU s per simulated ns, but the loop bench at tt settled with its static offset at -0.88 ps, 1.57 ps from the +0.68 ps of the 50-step CI run of 46b50ad. The pump's enable leaves more charge on C1 at a coarser step (the deepest error after the enable was -22.7 ps against -9.4 ps at 50 steps), the error then crossed zero near 470 ns, where the pump's gain changes with the sign of the error, and the two runs settled 1.57 ps apart. The decks now run at 40 steps, where the static offset lies within 0.7 ps of the 50-step run.

KLU found another state of the TSPC chain
-----------------------------------------
With ``.options klu`` in the whole transistor deck, the loop bench at slow stopped after its probe, because fb rose at 1.76 ns, too early for a reference edge 0.3 rad ahead of it. The operating point's gmin stepping had left div4 and fb low, where the default Sparse solver leaves them high and fb first rises near 9.8 ns (a 3 ns scratch copy of the slow probe with each solver, at 40 and 50 steps a cycle). At tt both solvers find the same state and the same edges. The decks keep Sparse.

CI over an hour with the cheaper decks
--------------------------------------
The CI run of d82e7e2 took 69.0 minutes, 7.8 more than the run of 46b50ad, although its transistor loop decks run at 40 steps a cycle and its fault reruns took 306 s instead of 589 s. Every bench's CPU time rose, by 28 to 46 % for the model, power and pump benches, whose steps did not change, and the loop probe ran at 2.07 to 2.38 CPU s per ns against 1.98 on an idle machine, so the machine ran slower under that load than in the earlier run. The benches printed about 26,500 CPU s of ngspice, which fills eight cores for 55 minutes before the build and the fault reruns. CI under an hour needs less simulated work, not a better order (item ci_cost).

Slot limiter test without overlap
---------------------------------
The limiter's test of five runs on two slots expected two runs at once, but its stand-in simulator ran for 400 ms while a waiting run looks for a free slot every 500 ms, so now and then each run ended before the next took its slot, and the test read one (one failure in about eight runs of ``make test``). The stand-in now runs for 1.5 s, longer than the poll.

Pump trims at the bottom of the register
----------------------------------------
Once the model took the pump's charge per unit phase error (1.2 to 1.5 times its DC current) and Kvco at the lock points (-127 to -181 MHz/V), the trims that held the bandwidth near 3 MHz at tt were code 1 in bands 0 and 1 and code 0 in the others, because the eight-unit pump gave 160 uA at code 0. ICP could raise the loop gain but not lower it. The pump's outputs are now five units a side, 25 uA x (4 + trim) at tt, and the defaults are codes 3 and 4.

Pump bench's charge slope against the model's gain
--------------------------------------------------
A trim printed by the pump bench from its own charge slope asked for code 2 at tt where the table, from the model's gain, gives code 3. The pump bench takes the slope between two short decks a few ps either side of the balance, 296.5 uA at code 3 (1.68 times the DC current), while the model fits the charge 20 to 80 ps either side (1.40 times). The model's figure sets the bandwidth, so the rule takes it and the pump bench no longer prints a trim.

Peaking at the fast, hot crossing
---------------------------------
At ff, 125 C and 1.71 V with low passives, the lock points sit where Kvco is -89 to -103 MHz/V, and the default trims, set at tt, leave the peaking over 1.5 dB. Band 1 holds both this crossing's 100 MHz lock point and the fast corner's 98.5 MHz one, whose Kvco is about 1.75 times higher, so no single code holds both with margin (item crossing_fast_hot_loop).

Bias operating point with bias_en low at ss and -40 C
-----------------------------------------------------
With bias_en low, several nodes of the bias block hung only on a diode-connected device or on devices that were all off (vmid, the mid-supply divider, the buffer's tail and load, the pump reference's amplifier, the threshold replica), so their level was left to leakage, which at ss and -40 C is tiny. In the gate bench's deck at slow_cold the old block's operating point left vmid at 0.29 V, vth at 1.11 V and the divider's middle at 0.86 V, and the gate bench at that crossing stopped in its operating point. Every such node now has a small switch to a rail while en is low. The first placement parked the divider at its top end, and the direct Newton pass of the gate bench's deck then overflowed in the divider's xhigh_po resistor, so the divider is parked at its lower end. The operating point of the bias and VCO, of the whole IP and of the gate bench's deck now converges by the direct Newton pass at slow_cold, and at tt and slow with -40 C where run (DC runs, schematic).

Tail's flicker term from the ISF alone
--------------------------------------
The noise budget takes the tail's and the bias's flicker noise through the differential ISF, weighted by the tail's share of each side. The VCO's pushing measured at the 100 MHz lock point at tt is -12.3 MHz/mA, while that ISF treatment gives +0.58 MHz/mA, 21 times less and of the other sign, and adding the common-mode ISF gives -7.7 MHz/mA (scratch runs at band 4, code 8, vtune 0.9 V, schematic). The tail's current reaches the frequency mostly through the common-mode voltage of the tank, which the differential treatment leaves out, so the budget's tail and bias flicker terms read low. The model bench now prints both figures (pushing_mhz_per_ma, pushing_isf_mhz_per_ma) and their ratio.

VCO core out of headroom at ss, -40 C and 1.71 V
------------------------------------------------
With standard-threshold pairs (nfet_01v8 60/0.15 um and pfet_01v8 120/0.15 um) the VCO oscillated in no band at any tail code at the slow_cold crossing. There the nfet needs 0.644 V and the pfet 1.081 V at 100 nA times W/L, 1.72 V together before any overdrive, so the tail's drain sat 18 mV under vdd and the core, not the DAC, set 0.34 mA at code 7 (DC sweep of the VCO and bias, schematic). The pairs are now nfet_01v8_lvt 80/0.15 um and pfet_01v8_lvt 160/0.35 um with the PMOS wells on top, which leave the tail 0.195 V at code 7 in the same DC run. Their gate capacitance took band 4 at tt from about 3.2 to 3.05 GHz, so the accumulation-mode part of the fixed tank capacitance went from 19 to 15 devices a side.

Comparator read a trip at code 0 after enable
---------------------------------------------
With the low-threshold core and a threshold about 33 mV lower at ss and -40 C, the vco bench read amp_ok high at tail code 0 in every band, 3.9 ns after the detector was enabled, and low from code 1 to 5. The comparator's output o2 floats while it is disabled and kept the high state of the vtune ramp, and the weak tail of the comparator did not pull it down within the 4 ns step. A small nfet now holds o2 low while en is low.

Amplitude threshold against the low-threshold core's border
-----------------------------------------------------------
The low-threshold core leaves the tail 0.2 to 0.8 V of headroom while it oscillates, so the amplitude no longer stops at the tail's saturation. It bends over gradually as the swing reaches the rails, and the border that the bench finds (the first step that gains under half the low-code slope) sits at code 6 to 9 at every corner. The amplitude there follows the tail current and the tank's loss, which moves with the transistors' output conductance and with temperature, from 0.89 V at ss and -40 C to 1.33 V at ss_passives_low. The threshold of the former core, 0.32 of the way from vtr to vsat, tripped at codes 3 and 4 at ss_passives_low and never at ff_passives_high (short tail sweeps of bands 0 and 7 at vtune 0.9 V, schematic with the merged divider and buffers). A weighted mean of vtr, vsat and vir, a tail finger's current from vbp through 25 kohm of xhigh poly, fitted to those sweeps, tripped 3 codes below the border in band 0 at ss and -40 C and 3 codes above it at slow (bench decks of band 0). No divider of vtr, vsat, vir and vdd holds the trip within one code at ss_passives_low and ff_passives_high together, because the border amplitude there moves by 0.28 V while vir moves by 0.12 V. The threshold is now 0.557 of vsat, whose fall with temperature matches the border amplitude's.

First fb edge too early at slow on the merged tree
--------------------------------------------------
With the low-threshold core, the bias's parked nodes and the filter's bypass in one deck, the loop bench's probe at slow found the first fb edge at 1.77 ns, and the bench stopped since no whole reference edge fits 0.3 rad ahead of it. The first fix anchored the reference to the first fb edge with 1 ns of room ahead of it, which the edge at 1.78 ns has in the two-run method. That edge is a lone edge of the divider chain's first count: the next comes 12.4 ns later and the steady sequence only then (14.19, 24.19, 34.19 ns). The transistors therefore started 2.4 ns off lock instead of in lock, the loop pulled in through a large swing of vtune and was still 306 ps off in the judged window (locked 0, step_error_pct 52.6 in CI and in ``signoff sim signoff/pll.toml loop --corner slow``, cells of 2d6282d). The bench now anchors to the first fb edge that keeps step with a neighbour one period away, within 5 %, and has the room.

Lower loop-gain target
----------------------
To take the fast corner's 4.497 MHz at 100 MHz off the 4.5 MHz limit, the default trims were taken from a loop-gain target of 37,000 in place of 41,000 uA MHz/V. In the fitted linear loop that lowers the fast corner's bandwidth to 3.93 MHz, but it lowers that of the ff, 125 C, 1.71 V crossing from 2.19 to 1.93 MHz and raises its peaking from 1.61 to 1.77 dB (the loop's AC deck of each model bench run with the pump's gain scaled by 7/8; the crossing's deck was that of the former standard-threshold core, with Kvco -101 MHz/V at its lock point against -187 MHz/V at the fast corner). The two differ mostly in Kvco, with the same low passives, so no common scale of the pump holds both with margin, and the target was restored. A larger R1 with a smaller Icp raises the damping: R1 1.5 times with the pump's gain 0.625 times gives 4.06 and 1.98 MHz and 0.91 and 1.33 dB on the same decks, so the bandwidth ratio between the two stays near 2.05 against the 2.25 that the limits allow.

Larger R1 with a three-unit pump
--------------------------------
To give the loop more damping at ff, 125 C and 1.71 V and a margin under 4.5 MHz at the fast corner, R1 went to 19.2 and then 20.2 kohm with the pump cut from five output units to three. In the fitted loop every corner and that crossing met both rows with about 7 % to spare, and the model bench in CI agreed (CI run of 9587f7d). The zero moved from 332 to 197 kHz, and the model's settling time fell enough that the loop bench took the whole closed run at tt, 884 ns: the transistors ended 27.95 ps off, still moving by 0.32 ps a period, against the 25 ps lock window, so lock_typical and lock_corners missed at tt. With 0.6 times the current the pump's fixed offset charge also gives a larger phase (the model settled at -21.5 ps at tt). R1 and the pump are back at 12 kohm and five units.

Amplitude threshold behind the vbp filter
-----------------------------------------
The threshold of 0.557 of vsat was fitted on the low-threshold core with the tail's reference driving vbp directly. With the vbp filter and its bypass the same threshold tripped 3 codes below the border in bands 5 to 7 at tt (vco bench at tt, cells of 101160c): the tail draws a little more at code 0 and each of the first code steps adds about 10 % less current, so the border's half-slope test moves it from code 7 to 8 or 9. The threshold is now 0.590 of vsat, which gives 2, 2 and 1 steps at tt, slow and fast (item pll:spec:trim_border).

One share of vsat for every band
--------------------------------
At 0.590 of vsat the comparator tripped from one code above the border in band 0 to two codes below it in band 7 at tt and slow (trim_offset_steps 2, 2 and 1 at tt, slow and fast, vco bench at each corner, cells of eedc5c1). The border stays at code 7 to 9 in every band, while a higher band's larger tank resistance raises the amplitude at every code, so the trip moves down against the border as the band rises, and no single share holds every band within one code at tt and slow together. The share now rises with the band: the bottom of vth's divider has a segment for each band bit, shorted while the bit is low. With the three bit segments alone band 7 still tripped two codes under its border at slow (1, 2 and 1 steps at tt, slow and fast, cells of the same bias without band 7's segment), since a longer band-2 segment would lift bands 4 to 6 with it, and at fast the trips of bands 5 and 6 already sat one code above their borders (estimate from the band decks' detector levels). A fourth segment for band 7 alone, switched through a NAND of the bits, gives 1 step at each corner (vco bench at tt, slow and fast, cells of 8f9fe57). Off the corners' temperatures the same threshold misses by 3 to 5 codes, since vth falls with temperature faster than the border amplitude, and at the crossings by 3 to 6 codes, since the passives move the tail current that sets the amplitude at each code while vth follows only the transistors; there is no fix in place for either (items trim_border_temperature and crossing_trim_border).

Bias decks without the band pins
--------------------------------
When the bias took the band bits for its threshold, five of the decks that instantiate it were given the new pins, but the model's pump decks and four of the pump bench's decks were not, and the model bench stopped at every crossing on ``Too few parameters for subcircuit type "bias"`` in its balance decks (make crossings, cells of 8f9fe57). Those decks now tie the band pins to ground, as every deck without a VCO does, and the four model runs were made again (cells of 71563e4).

Drawn buffers at ss, -40 C and 1.71 V
-------------------------------------
At slow_cold no clock reaches the outputs on the drawn clock path (gate, quad and model benches of make crossings, cells of 8f9fe57 and 71563e4). The CML divider divides there (0.59 V peak to peak between its I outputs in the model bench's divider deck), but the AC-coupled buffers do not switch: the first-stage inverter, self-biased at 0.77 V, swings only 0.52 to 0.92 V at 1.6 GHz, since both its devices sit near threshold at the trip point at ss, -40 C and 1.71 V, and the wide inverters with the weak cross-coupled pair stay with a1 low and b1 high (scratch 8 ns run of that deck). There is no fix yet; low-threshold devices in the first stage are the next step (item crossing_slow_cold_gate).

Bench decks that named the old VCO
----------------------------------
On the merged tree the model bench's noise deck asked for the internal device of a standard-threshold pair transistor, which the low-threshold core no longer has, and the vco bench's pushing decks put the loop filter on vtune without the filter cell in the bench's netlist (model bench at fast and vco bench at tt). The noise deck now reads the pair's model from the cell netlist, and the vco bench's cells include the loop filter. With the fix the model bench's noise decks ran at tt, slow and fast, and the vco bench's pushing decks at tt, slow, fast and slow_cold (single-bench runs of cells a118ab9 and eedc5c1).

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
The tank is mostly MIM (two 2.4 pF fixed capacitors and the band bank), and MIM moves by about 11.5 % at the capacitor corners, so the band plan shifts by about 5.3 %. No placement at tt can then meet 3.25 GHz at the slow corner and the 3.47 GHz ceiling at the fast corner. This is not fixed yet: the fixed capacitance must come mostly from MOS devices so the shift stays within 3 %. The rows vco_low, vco_high, vco_ceiling and lock_corners stay pending.

Kvco falls at the ends of the lock window
-----------------------------------------
One large-swing varactor gives about -132 MHz/V at 0.9 V but only -36 to -65 MHz/V at 0.45 and 1.35 V (vco bench at tt). This is not fixed yet: splitting the varactor into halves biased either side of vvar flattens the curve, and needs a second bias output.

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
With vtune held at 1.35 V the pump's offset is still -53 ps at tt and -94 ps at the slow corner (pump_check bench). The dump follower sits about 106 mV below vtune there, so the PMOS steered node jumps at each hand-over and its charge lands on vtune. This is not fixed yet. The loop at tt locks near 0.96 V, where the offset is small.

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
With en low and the PFD still switching (reference and fb both running), the pump drew about 3.3 uA from vtune, and C1 fell by about 0.08 mV/ns (transistor loop deck at tt, pump disabled for 90 ns). The sequencer disables the pump only with force high or with the reference lost, when vtune is held or the PFD stops switching, so the loop bench keeps the reference off while the pump is disabled. This is not fixed yet: the switches must be parked when en is low.

Phase-model settling run started in the wrong PFD state
-------------------------------------------------------
The settling run enabled the pump from the start, and the PFD took a dn state in the operating point. The loop swung through several nanoseconds of phase error before it caught the reference, and was still 25 ps off after 2 us (loop bench at tt). The run now clears the PFD with an early reference pulse and enables the pump after the first reference and fb edges.

Transistor loop settles 32 ps early
-----------------------------------
Started 30 ps late, the whole transistor loop corrects with the right sign but converges near -32 ps (ten reference cycles at tt), while the pump alone holds -2.1 ps in the same setting (pump_check bench at tt). The difference must come from the VCO and divider side, for example a current that the VCO's vtune input draws while running or the fb edge's shape at the PFD. This is not traced yet, and lock_typical stays pending.

Repeated time point in a waveform
---------------------------------
ngspice wrote one time point twice at a reference breakpoint in the settling run, and the waveform reader refused the file, so the loop bench stopped at tt. The reader now refuses only a step back in time, and a crossing across a repeated point is taken at that point.

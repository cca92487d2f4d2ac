Prairie-Strobe design guide
===========================

Prairie-Strobe's analog blocks are hand-written SPICE subcircuits under ``ip/``, one block a file, instantiated by ``ip/pll.spice``. The coil (``ip/coil.spice``) is a pi model of 1.5 nH with Q = 10 at 3.2 GHz and sits outside the IP. The logic under ``rtl/`` (SystemVerilog, synthesised to sky130_fd_sc_hd) holds the start-up sequencer, lock and loss-of-lock detection, the loss-of-reference counter and the registers. The behavioural loop under ``model/`` (an OpenVAF oscillator, an XSPICE PFD, a behavioural pump and the RTL itself through d_cosim in Icarus) is fitted to transistor runs of the blocks at each corner. The datasheet gives the pins, registers and start-up sequence.

Unless a figure says otherwise, it comes from the CI run of commit dd20369 (one ``.ci/run`` on a clean clone with an empty home). Every sign-off bench simulates the CML divider and its six clock buffers from Magic's extraction of the drawn cells with the parallel units merged ("extracted"), and every other block from its schematic. Figures of the behavioural loop are marked "model". The design failures give every attempt that was not kept, each with its figure, run and cause.

VCO
---

The VCO (``ip/vco.spice``) is a complementary cross-coupled LC oscillator with a PMOS tail DAC. Both pairs are low-threshold devices, nfet_01v8_lvt 80/0.15 um and pfet_01v8_lvt 160/0.35 um (the kit's shortest bin for that pfet), with the PMOS wells on the common source node. The pairs are sized for headroom at ss, -40 C and 1.71 V, where a standard-threshold pair needs about 1.72 V of Vgs and Vsg at 100 nA a square and a low-threshold pair about 1.03 V. 80/160 um is the narrowest pair that leaves the tail over 150 mV at code 7 there (DC runs of the VCO with its bias, schematic) without more gate capacitance than the band plan can give back.

The tank's fixed capacitance mixes 18.4 um MIM squares with 15 accumulation-mode PMOS devices a side (20/0.5 um), sized so that the MIM's shift at the capacitor corners and the MOS devices' opposite shift cancel, and the band plan moves mostly with temperature. A three-bit band bank steps the frequency by about 1 % a band. The varactor is three low-threshold PMOS slices with their wells on vtune, whose gates are biased at vss, vvar and about vvar + 0.65 V, so that Kvco stays usable over the lock window of 0.45 to 1.35 V. The varactors are fed from vtune through 0.9 kohm with 0.5 pF of MIM beside them, which keeps their rectified ripple out of the pump.

The tail DAC has five base units that are always on, so the tank starts at code 0 at every corner, and four binary-weighted bits switched in the units' drains, so a code step does not dump gate charge onto vbp.

.. list-table:: vco bench at the corners (CI run of dd20369, schematic VCO loaded by the extracted divider and buffers)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - f_low (GHz)
     - at most 3.15
     - 3.003
     - 2.963
     - 3.044
   * - f_high (GHz)
     - 3.25 to 3.47
     - 3.368
     - 3.328
     - 3.405
   * - band overlap (%)
     - at least 30
     - 76.2
     - 68.8
     - 80.7
   * - trim_offset_steps
     - at most 1
     - 1
     - 1
     - 1
   * - trip less border, bands 0 to 7 (codes)
     -
     - -1, 0, 0, 0, 0, -1, -1, 0
     - 0, 0, 0, 0, -1, -1, -1, -1
     - 0, +1, +1, +1, 0, +1, +1, +1
   * - tail headroom at code 7 (V)
     -
     - 0.419
     - 0.323
     - 0.564
   * - Kvco over the bands at 0.45 to 1.35 V (MHz/V)
     -
     - -93 to -181
     - -91 to -140
     - -86 to -204
   * - Kvco at the lock point (MHz/V)
     -
     - -161.3
     - -138.8
     - -179.9

The headroom is vdd less the tail's drain at code 7, from an operating point. The lock point is the band nearest 3.2 GHz at the vtune that gives 3.2 GHz.

Amplitude threshold and tail trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer trims the tail to the border of the oscillator's current- and voltage-limited regimes, which the vco bench defines as the first tail step that gains less than half the slope of the low codes. The amplitude detector (``ip/amp.spice``) compares the peak of lp and ln, through low-threshold followers, with vth through a copy of the same followers. While the comparator is disabled its output is held low, so a stale high state is never read as a trip.

vth is a share of vsat, a level one threshold above vdd less a tail finger's Vsg, since the border amplitude falls with temperature as vsat does. The share rises with the band from 0.559 in band 0 to 0.620 in band 7, since a higher band's tank resistance raises the amplitude at every code while the border stays at codes 7 to 9. The bottom of vth's divider is a 155.5 um resistor of xhigh poly in series with four segments: 10.5, 12.5 and 16 um for band bits 0, 1 and 2, and 5.5 um for band 7 alone. Each segment is shorted by a 2/0.15 um nfet while its bit is low (band 7's through a NAND of the three bits). The segments sit at the vss end, so each switch sees nearly the full supply as Vgs and adds about 230 ohm (hand estimate). The weights, fitted over the eight bands at the three corners, are not binary. The sequencer retrims the tail in the band that band search chooses, so each trim reads its own band's threshold.

Off the corners' temperatures the trim misses the border. The table gives the vco bench at -40 and 125 C of each corner (``signoff sim signoff/pll.toml vco --corner C --at temp=-40,125``, cells of 8f9fe57, schematic VCO, extracted divider and buffers). The range rows hold at every point, with at least 0.195 V of tail headroom at code 7.

.. list-table:: vco bench off the corners' temperatures (cells of 8f9fe57)
   :header-rows: 1

   * - Point
     - f_low to f_high (GHz)
     - trim_offset_steps
     - Kvco at the lock point (MHz/V)
   * - tt, -40 C
     - 3.018 to 3.423
     - 4
     - -210.2
   * - tt, 125 C
     - 3.000 to 3.329
     - 3
     - -116.0
   * - slow, -40 C
     - 2.973 to 3.407
     - 3
     - -235.8
   * - fast, 125 C
     - 3.028 to 3.318
     - 5
     - -85.7

vth falls with temperature faster than the border amplitude, and at slow and -40 C the border itself moves from code 12 in band 0 to 9 in band 7. The locked row trim_border_temperature is read from the lockpoint bench, which is not built yet, and its open item gives these figures. The next design finds the border as the bench defines it, by the amplitude's slope, with a threshold DAC and a search in the sequencer (design review, Review of the range, L24).

Tail bias and its filter
~~~~~~~~~~~~~~~~~~~~~~~~

The VCO's tail units mirror the bias block's tail reference, four diode-connected 5/0.5 um fingers at 20 uA each. Their gate line vbp is low-passed so that the reference's flicker noise does not reach the tank. The filter's 100 kohm of xhigh_po sits in the bias block between the reference (vbr) and vbp, and its 10 pF of MIM sits in the VCO beside the tail gates, returned to vdd as the tail sources are. With the tail gates' own 6 pF the pole lies at 98, 81 and 123 kHz at tt, slow and fast (AC runs of the bias and VCO at code 8 in band 4, schematic). The third varactor slice is biased from vbp on the filtered side. The threshold replica stays on the reference's side, where it settles with the bias and does not see the tail's code steps.

A transmission gate (4/0.15 um nfet and pfet) across the resistor bypasses the filter whenever the sequencer needs vbp to settle quickly: from reset through the tail trim, band search and retrim, and whenever the logic leaves lock. With the filter in, vbp would need 11 to 14 us after power-up and about 1.8 time constants after each code step, over 60 us at tt against the 30 us of the cold-start row. The bypass opens 20 periods into the loop-close step, and the loop closes 44 periods later.

.. list-table:: Sequencer waits (parameters of pll_seq, reference periods)
   :header-rows: 1

   * - Parameter
     - Periods
     - Covers
     - Longest settling measured (schematic)
   * - BIAS_WAIT
     - 100
     - bias start-up and vbp through the bypass, before the detector is first cleared
     - 478 ns (slow)
   * - TAIL_SETTLE
     - 20
     - vbp within 0.2 mV and the amplitude within 0.2 % after a code step
     - 66 ns (slow)
   * - READ_WAIT
     - 5
     - the comparator and the two-flop synchroniser of amp_ok
     -
   * - OPEN_WAIT
     - 16
     - the charge step of the bypass opening, before the loop closes
     - under 40 ns

The settling times come from short decks of the bias, the VCO in band 4, the coil, the detector and the divider as load (schematic, each corner). The logic bench's case filter_waits checks every wait and fails with the bypass held open.

With the tank running at code 8 the VCO draws 38, 28 and 9 nA of DC from vbp at tt, slow and fast (300 ns runs in band 4, schematic), so once the filter opens vbp settles 3.8, 2.8 and 0.9 mV below its trimmed level and the tail runs about 2.7 % (a third of a code step) high at tt (item vbp_lock_offset).

Every node of the bias block that would hang on a diode or on devices that are off while bias_en is low has a small switch to a rail, and vbp reaches vbr, which is pulled to vdd, through the filter resistor. The operating points of the bias and VCO, of the whole IP and of the gate bench's deck then converge by the direct Newton pass at tt and at ss, -40 C and 1.71 V with high passives (DC runs, schematic).

Charge pump and loop gain
-------------------------

The pump's outputs are five mirror units a side, so Icp is 25 uA x (4 + trim) at tt and every ratio is a count of identical units. A reference of V/R, whose resistor is of R1's type, holds Icp R1 over the corners, so Icp itself follows R1 (item icp_corners). A replica output unit is held at vtune by an error amplifier that trims the sink mirror, two small amplifiers hold the dump nodes at vtune, and a gate on the pump's enable keeps every switch off while the pump is disabled or forced.

Icp at vtune 0.9 V rises from 101.1 uA at code 0 to 200.5 uA at code 4 and 274.5 uA at code 7 at tt, from 84.4 to 167.8 and 230.7 uA at slow, and from 122.1 to 241.9 and 330.9 uA at fast (scratch DC deck of the bias and pump, schematic). At tt and trim 4 up and dn are 200.5 and 200.1 uA, within 0.49 % of each other over vtune 0.45 to 1.35 V, the static offset in the loop's setting is -8.2, -5.8 and -21.5 ps at vtune 0.45, 0.9 and 1.35 V (item pump_offset_window), and the pump draws 500 uA in lock (``benches/pump_check.tcl`` at tt, schematic). Slow and fast have not been run on the five-unit pump.

The model's loop gain is the transistors' at the lock point. The model bench starts the VCO at each lock band's trip code, with the divider, buffers, TSPC stages and the loop filter on vtune, at the lock vtune and 50 mV either side, and reads the frequency over the last 32 cycles of a 31 ns start, where the loop bench's probe reads it. In lock the loop works within a few ps of the PFD's balance, so its small-signal gain is the charge slope there. Seven balance decks 25 ps apart at the lock band's trim find the balance, and seven more 5 ps apart within 15 ps of it, at reltol 1e-4, give the charge a period against fb's phase; the model's pump takes each side's slope 2.5 to 10 ps from the balance (1.17 and 1.21, 1.20 and 1.21, and 1.17 and 1.20 times the DC current at tt, slow and fast, CI run of eea2c3b, schematic). Because each PFD flop drives one small inverter alone, the later pulse keeps its width within a few ps at any error (design failures, Loop gain at the balance twice the pump's current).

Each band's default pump trim brings the loop gain, the charge per unit phase error times \|Kvco\| at the band's lock point at tt, nearest 39,000 uA MHz/V (``tuning::pump_trim``)::

   code = round(39,000 uA MHz/V / (r x 25 uA x |Kvco|)) - 4, held to 0 to 7

Here r is the mean of the two ratios at tt, 1.13 in run m2_tt, whose dn chain was scaled up. The present cells give 1.19 (CI run of eea2c3b), with which the rule asks for one code less in bands 0 to 3 and 6 and 7; the table has not been changed for it. When the VCO changes, run the model bench at tt, update r and apply the rule to the new lock points. The vco bench prints the rule's code for every band as pump_trim_bN.

.. list-table:: Default pump trims (lock points of the model bench at tt, run m2_tt, schematic VCO with the extracted divider and buffers)
   :header-rows: 1

   * - Band
     - 0 to 3
     - 4 and 5
     - 6 and 7
   * - Lock point at tt
     - 98.5 MHz in band 3, the lower bands take its Kvco
     - 100 MHz in band 4, band 5 takes its Kvco
     - 101.5 MHz in band 6, band 7 takes its Kvco
   * - Kvco there (MHz/V)
     - -162.0
     - -163.8
     - -175.2
   * - Default trim
     - 5
     - 4
     - 4

.. list-table:: Loop dynamics at 98.5, 100 and 101.5 MHz (model bench, model fitted to the transistor blocks, CI run of eea2c3b)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - bandwidth (MHz)
     - 2.0 to 4.5
     - 3.28 to 3.68
     - 2.68 to 2.92
     - 3.18 to 4.21
   * - peaking, worst (dB)
     - at most 1.5
     - 1.04
     - 0.97
     - 1.32
   * - cold start, worst (us)
     - at most 30
     - 16.25
     - 15.79
     - 16.01
   * - reference loss (periods)
     - at most 8
     - 5.95
     - 5.80
     - 5.91

model_agreement is met beside these figures: 14.4, 8.9 and 18.4 % at tt, slow and fast, the worse of the 10 and 100 ps steps (loop bench runs rt1_tt, rt1_slow and rt1_fast, transistor decks at reltol 1e-4). At fast the 100 MHz lock point lies in band 4 at vtune 1.09 V, where the fit's band table and the band scan pick neighbouring bands, which is why its bandwidth is the corner's lowest.

One table of trims holds the three corners, but not the temperature range. Kvco at the lock point spans 2.75 times over -40 and 125 C at the corners (-86 to -236 MHz/V, vco bench, cells of 8f9fe57), while the bandwidth window is 2.25 times wide, so the cold bandwidth and the hot peaking leave their rows (design review, Review of the range, L23, estimates). The lockpoint bench that holds those rows is not built yet. The planned fix is a pump reference whose share rises with temperature, so that Icp Kvco spans about 1.6 times.

Noise budget
~~~~~~~~~~~~

ngspice has no periodic noise analysis, so jitter and phase noise are estimates. The model bench (``model/noise.tcl``) measures the VCO's impulse sensitivity function at the 100 MHz lock point with 20 charge kicks of 10 fC into one tank node, runs ``.noise`` with the tank held at 12 points of its cycle and ``.noise`` of the pump with up and dn both on. The Python budget (``python3 -m noise``) combines these with the coil's loss and R1's thermal noise through the fitted loop and integrates from 10 kHz to 50 MHz at each reference's lock point. The reference buffer, PFD and dividers are left out.

.. list-table:: Noise estimates (model bench, runs m2_tt, m2_slow and m2_fast on the cells of dd6da7a, model)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - jitter, worst of three references (ps rms, at most 1.5)
     - 0.684
     - 0.664
     - 0.803
   * - share from the VCO, the pump and R1 (%)
     - 16, 82, 2
     - 4, 93, 3
     - 33, 66, 1
   * - VCO phase noise at 1 MHz, and the bias block's term (dBc/Hz)
     - -106.0, -106.1
     - -113.7, -114.6
     - -100.0, -100.0
   * - vco_fom (dB, stretch 174)
     - 168.1
     - 176.3
     - 161.4

The bias block's term sets the close-in noise at tt and fast by a path outside the vbp filter, most likely the varactor bias (item vco_fom). The tail's and the bias's flicker terms go through the differential ISF, which gives 3.6 to 8.4 times less pushing than the VCO's pushing that the model bench measures at the 100 MHz lock point, so those terms are uncertain by more than 10 dB. The jitter meets its row because the loop suppresses the VCO's noise inside its bandwidth. The datasheet plots the phase noise by source.

Closed loop on transistors
--------------------------

The loop bench (``benches/loop.tcl``) characterises the blocks at the 100 MHz lock point in its own run, fits the model to them and takes from it the band, tail code, pump trim and vtune of the preset. It then probes the whole transistor deck open-loop for 40 ns with the pump parked, which gives the VCO's frequency and the first fb edge. The decks start the CML divider's outputs balanced at vdd - 0.2 V, and every deck runs at 40 steps a VCO cycle (7.8125 ps) with trapezoidal integration. The band, scan and start decks of every bench take the same largest step (the ISF deck alone runs at 200 steps a cycle for its 10 ps kicks), since the trapezoidal rule slows the tank by about (omega h)^2/12, some 2,000 ppm here, so the preset is characterised at the loop deck's own numerical frequency.

The whole run closes the loop from the preset with the reference 0.3 rad ahead of fb, for twice the model's settling time plus ten judged periods. Locked means that in each of the last ten reference periods the VCO gives exactly 32 cycles and the phase error at the PFD stays within 25 ps and moves less than 2 ps. Where the whole run would take too long, the bench uses the two-run method: the model settles, and the transistors start in lock at the model's offset, with vtune moved by up to three probes until the VCO is within 20 ppm of the target and the pump running 250 ns (450 ns at slow, where its enable moves the phase error most) before the judged window. After the judged window the reference steps 10 ps later, within the few ps of the balance where the loop works in lock, and 100 ns after that 100 ps later again; each response over 100 ns, less the line through the ten errors before its step (the loop started in lock may still drift by a few tenths of a ps a period), is compared with the model's response to the same step from lock, and model_agreement takes the worse. The model's step runs take reltol 1e-6, where they converge, and the transistor decks 1e-4, since a 10 ps step moves vtune by only about 50 uV a period: at ngspice's default of 1e-3 the closed run at tt stalled short of the small step (28.5 % against the model, CI run of eea2c3b).

The method is chosen from the simulated length at a fixed cost (``cpu_s_per_ns`` in ``benches/loop.tcl``, 2.85 CPU s per ns at reltol 1e-4, make loop-cost on the present cells), never from the run's own cost, so every run of one tree takes the same method. The length counts the whole deck, the 100 ns after each reference step included, and the whole run is taken up to 30 CPU minutes at every corner, the specification's limit. With the steps, the whole run comes to about 80, 50 and 74 CPU minutes at tt, slow and fast (the simulated lengths of the runs rt1_tt, rt1_slow and rt1_fast at that cost), so every corner takes the two-run method (item loop_whole_tt). Measure the constant again whenever the cells in the deck change, with ``make loop-cost LOOP_COST_OPTIONS=`` on an idle machine after ``make layout merged``; it prints ``cost_cpu_s_per_ns`` and ends with an error, since the rows report no value in that mode.

.. list-table:: Loop bench (runs rt1_tt, rt1_slow and rt1_fast at reltol 1e-4, transistors with the extracted divider and buffers, two-run method)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - locked
     - 1
     - 1
     - 1
     - 1
   * - static offset at the end (ps)
     -
     - -0.46
     - -5.07
     - +2.57
   * - step_error_pct, 10 ps step
     - at most 20
     - 4.0
     - 2.2
     - 7.8
   * - step_error_pct, 100 ps step
     - at most 20
     - 14.4
     - 8.9
     - 18.4

.. figure:: lock.png
   :alt: Closed transistor loop and reference step at three corners

   Closed loop on transistors started in lock, and the reference step against the model, loop bench in the CI run of commit 4f679ef (extracted divider and buffers).

Lock detection
--------------

While locked, the logic raises LOL when a window of 16 reference periods holds more than one fb count too many or too few, or when pe_wide has outscored the clean periods by 256 reference periods (2.56 us). Each flagged period adds one to the score and each clean period takes one away, so a reference step that the loop follows without a cycle slip rides through, while a VCO held at a band end reaches the limit. LOL gates the outputs on the edge that raises it, is sticky, and restarts the sequence at band search.

.. list-table:: Reference steps and loss of lock
   :header-rows: 1

   * - Case
     - Peak phase error
     - LOL
     - Source
   * - reference +0.3, -0.3, +1.5 and -1.5 %
     - 276.9, 278.3, 1370.8 and 1406.1 ps
     - 0
     - ``make logic``, RTL with its analog model
   * - VCO pinned at the low or high end of its band
     -
     - after 2.59 us, outputs gated 3.0 ns later
     - ``make logic``, RTL
   * - reference +20 % in lock
     -
     - after 0.126 us
     - ``make logic``, RTL
   * - reference +0.3 % at 100 MHz and back, tt, slow and fast
     - +193.6 and -224.5, +187.0 and -281.4, +166.2 and -185.6 ps
     - 0
     - ``signoff sim signoff/pll.toml model --corner C``, model with the RTL

The logic bench's analog model uses the plan's Kvco, so its steps peak higher than the fitted model's. It runs every case twice, with its source files in order and reversed, so a race at time 0 fails a case.

Power
-----

The loop bench gives the IP's supply power from its settled transistor run, with a supply for each instance of ``ip/pll.spice`` averaged over whole reference periods. It prints each block, each instance of a repeated cell and ``total_mw``, which leaves out the logic (standard cells, 0.5 mW in the budget). On the cells of 9c19aa8 it gives 31.57 mW at tt (run loop_new_tt, extracted divider and buffers), of which the six buffers draw 17.44 mW and the divider 5.31 mW, and 26.47 and 38.17 mW at slow and fast (runs loop_new_slow and loop_new_fast). The bias block draws 0.79 mW against 0.5 mW in the plan, because it also holds the divider's reference and the tail reference (item bias_power).

Dividers, PFD and filter
------------------------

The CML divide-by-2 (``ip/cmldiv.spice``) has two latches of low-threshold clock, data and hold pairs, for headroom in the three-high stack, with 1.5 mA in each tail and 400 ohm loads for a 0.6 V swing. Its tail reference comes from the bias block as 2.5 times the pump reference's V/R current, 102.1 uA at tt. That resistor and the divider's loads are the same high_po poly, so the swing (I R) holds over the passives' corners and temperature while the current runs from 82.6 uA (ss, -40 C, 1.71 V, high passives) to 131.6 uA (ff, 125 C, 1.89 V, low passives) (DC runs of the bias, schematic, kit's hsa mode). The tank is AC-coupled into the clock pairs, which are biased near 0.62 vdd so that the tails stay saturated at the clock crossing. Four TSPC divide-by-2 stages (``ip/tspc.spice``) follow the feed buffer. Weak keepers hold their dynamic nodes while the clock is parked, so the operating point never rests on leakage. The PFD (``ip/pfd.spice``) has identical input buffers on ref and fb, whose first stage is skewed to a strong nfet so that fb's slow TSPC edge and ref's sharp one reach the flops together, and a reset pulse, the later pulse at the pump's switch drive, of 169, 205 and 143 ps at tt, slow and fast (model bench fits in the CI run of 3063415, schematic), inside the plan's 120 to 250 ps. Each flop drives one small inverter alone, which feeds the reset NOR and a second inverter into the switch drivers. The filter (``ip/lf.spice``) is R1 12 kohm of poly with C1 40 pF and C2 0.25 pF of MIM, which with the vtune load makes 0.8 pF.

Clock buffers and output gates
------------------------------

Six clock buffers (``ip/clkbuf.spice``) sit on the divider's outputs: clk0 to clk270, the feed, which clocks the first TSPC stage, and a dummy, which loads the Q pair as the feed loads the I pair. Each buffer amplifies its CML pair, slices it, gates it and drives one clock-tree input. Its ports are ``inp inn en bias_en clear_n out rail gated vdd vss``.

.. list-table:: Clock buffer stages
   :header-rows: 1

   * - Stage
     - Devices
     - Why
   * - Pre-amplifier
     - standard nfet_01v8 pair XMpin and XMpip (12/0.25 um), 1.5 kohm high_po_1p41 loads XRln and XRlp, tail XMpt (45/1 um in 5 um units) mirrored from XMpm (4/1 um), fed by XRpr through the switch XMpsw
     - gain of about 2 at 1.6 GHz, with the pair limiting near I R, so the slicer reads an edge about twice as steep; the pair is kept small because its load on the divider sets the divider's swing at ss and -40 C
   * - Coupling
     - MIM XCca and XCcb (98 fF) from pn and pp into ap and bp
     - the slicers set their own DC level
   * - Slicer
     - one self-biased inverter a side, held at its trip point by a feedback resistor
     - most of the first stage's threshold offset is stored on the coupling capacitor
   * - Cross-coupled pair and rails
     - weak pair between a1 and b1, and the rails cp (from b1) and cn (from a1)
     - a late rising edge on one side meets a late falling edge on the other, so the two sides switch together
   * - Gate and driver
     - latch transparent while cp is low, NAND of cp and the latch node, inverter into the clock-tree input
     - a pulse can start only on a rising cp with the latch node settled

The pre-amplifier inverts, so the drain of the inp device (pn) couples into side A and a1 follows inp. Its tail reference is XRpr, about 12.5 kohm of high_po_0p35, from a pfet switch into the diode-connected XMpm, which gives 65 uA and, by the mirror ratio, a tail of about 0.7 mA at tt. While bias_en is low, XMpsw is off and XMpof pulls the mirror's gate to vss, so the pre-amplifier draws no current, and XMppa holds ap high and XMnpb holds bp low, so a1 idles low, b1 high, cp low and cn high. Every node keeps a DC path.

At tt the edge at ap rises at 6.3 to 9.3 mV/ps, and at slow and -40 C with the drawn inner-net loads ap swings from 0.45 to 1.02 V (schematic). A buffer input presents 66.3 fF at 1.6 GHz (AC run at tt, schematic), so each divider output carries about 200 fF of buffers.

At tt the six buffers draw 17.44 mW in lock, from 2.32 mW for the dummy to 3.20 mW for clk90 (loop bench, run loop_new_tt on the cells of 9c19aa8, extracted). The pre-amplifier's tail accounts for about 1.3 mW of each by the mirror ratio.

Gates and synchroniser
~~~~~~~~~~~~~~~~~~~~~~

Every gate takes its enable straight from the synchroniser (``ip/ensync.spice``), never from another gate.

.. list-table:: Gating nets
   :header-rows: 1

   * - Net
     - From
     - To
     - Function
   * - rail90
     - 90-degree buffer (rail)
     - synchroniser
     - clock of the synchroniser, in phase with clk90
   * - ena
     - synchroniser (ea)
     - 0- and 90-degree gates (en)
     - enable, changes just after rail90 rises
   * - enb
     - synchroniser (eb)
     - 180- and 270-degree gates (en)
     - enable, changes just after rail90 falls
   * - clear_n
     - synchroniser
     - every output gate
     - low resets each gate's latch node
   * - gated
     - 270-degree gate
     - logic
     - high while the last gate is shut

out_en passes three stages clocked on the rising edge of rail90, so the first has a whole cycle to settle and the third always takes a settled input. The third stage changes ea just after the 90-degree latch has closed, and a latch transparent while rail90 is low gives eb just after the 270-degree latch has closed. With T the output period (616 ps at 101.5 MHz) and d a gate's delay, ea must change between T/4 and T - d - setup after the 0-degree clock rises, and eb in the same window after the 180-degree clock rises. The outputs then start and stop in the order 0, 90, 180 and 270 degrees within one cycle.

bias_en low clears the synchroniser and holds clear_n low, which resets every gate's latch node, so gated is high and the outputs stay low while the bias and the divider start. A three-flop shift register on rail90 raises clear_n on the third rising edge of rail90 after bias_en, so the clear never lifts on the edge that starts the divider. The logic holds out_en low until lock.

The feed has its enable and clear_n tied high, so its gate is always open and its output clocks the first TSPC stage, which needs a sharp falling clock. The dummy has them tied low, so its gate stays shut while its input stages still load the divider as the feed does.

Gate bench
~~~~~~~~~~

The gate bench (``benches/gate.tcl``) holds the runt and runt_temperature rows. Its decks hold the CML divider with its bias, the six buffers and the synchroniser as the top level wires them, the four TSPC stages to fb, and a clock-tree load on every output and on the dummy. A tank-like differential clock at 3.248 GHz, the rate of a 101.5 MHz reference and the worst case for the row, drives the divider through 100 ohm a side. out_en and bias_en reach the synchroniser through sky130_fd_sc_hd__buf_2 from sources with 100 ps edges. Both decks run in the kit's hsa compatibility mode, and the bench fails unless the log confirms it.

The gates are judged in the settled deck. bias_en is high from the operating point on, so the bias starts settled, as it is on a chip when the outputs are first ungated some 16 us after bias_en, and the clock ramps up from 1 to 4 ns, as the VCO starts after the bias. From 10 ns to the first case the outputs must stay low and gated high while the feed rises once a cycle (quiet_ok), and the bench fails otherwise. The cold start runs in a deck of its own, whose edges never enter min_phase_ps.

.. list-table:: Gate bench cases
   :header-rows: 1

   * - Case
     - Deck
     - Stimulus
   * - Cold start
     - cold, 100 ns
     - every latch forced open at power-up with bias_en low and the clock stopped, the clock ramped up from 2 to 5 ns, bias_en raised at 3 ns and out_en held low
   * - Eight phases
     - settled, from 20 ns
     - out_en raised for six output cycles at eight phases an eighth of a cycle apart
   * - Band change
     - settled
     - out_en dropped, the clock stepped down by 36 MHz 8 ns later with a 2.1 rad phase slip, and out_en raised 3 ns after the step
   * - Reset
     - settled
     - out_en dropped, bias_en dropped 8 ns later, and the clock ringing down over 1 ns

min_phase_ps is the shortest high or low phase of the four outputs in the settled deck from 10 ns on, at vdd/2, a pulse that a gate cuts counting with its real length. order_ok is 1 when in every case the first rising and last falling edges come in the order 0, 90, 180 and 270 degrees within one output period. cold_pulses counts output pulses in the cold deck, which runs 100 ns so that it holds at least four rail cycles after clear_n rises and the whole rise of the divider's current, which follows the pump reference's V/R loop and comes up 30 to 100 ns after bias_en. divider_bias_ua is the divider's mean reference current over the cases. The two decks run side by side in the kit's hsa mode, at a largest step of a 20th of the VCO cycle. Both decks take every step at that bound. A 50th moved min_phase_ps from a 25th by at most 0.08 ps (tt and fast at -40, 27 and 125 C, slow at -40 C), and a 20th moved it by 0.14 ps at tt for 0.83 times the CPU.

.. list-table:: Gate bench, settled deck, merged extraction: min_phase_ps (at least 281 ps) and the divider's current
   :header-rows: 1

   * - Corner
     - Own temperature
     - -40 C
     - 125 C
   * - tt
     - 297.57 ps, 102.1 uA
     - 293.81 ps, 99.2 uA
     - 303.21 ps, 104.6 uA
   * - slow (125 C)
     - 301.54 ps, 86.5 uA
     - 300.85 ps, 82.6 uA
     - the corner itself
   * - fast (-40 C)
     - 294.88 ps, 122.9 uA
     - the corner itself
     - 304.39 ps, 131.6 uA

Every point has order_ok 1, quiet_ok 1 and no cold-start pulse (CI run of eea2c3b, 20 steps a cycle). At slow and -40 C the TSPC chain gives no fb edge in either deck (fb_phases 0, item fb_slow_cold).

min_phase_ps is set by the outputs' duty, not by the gates.

Quadrature
~~~~~~~~~~

The quad bench (``benches/quad.tcl``) runs in the drawn block's own configuration (``signoff/divider.toml``). It drives the divider from a tank-like clock at 3.2 GHz (0.7 V a side through 100 ohm) with the six buffers enabled, and measures 24 output cycles after 20 ns of settling, at a largest step of a 50th of the cycle (a 100th gave the same spacings within 0.013 deg on two samples at tt). Each spacing (clk0 to clk90, and so on to clk270 to clk0) is the mean time between successive outputs' rising mid-supply crossings, in degrees of the mean period, and ``error_deg`` is the largest deviation of the four from 90 degrees. The row takes the worst of ten fixed-seed mismatch samples at each corner.

2.0 degrees is 3.47 ps at 1.6 GHz. The budget allows 0.6 degrees of sigma a spacing, so that the worst of 40 spacings stays within the row, which is 0.737 ps of delay sigma an output, shared as about 0.6 ps for each buffer and 0.43 ps for the divider. A buffer's delay sigma is the rms deviation of the spacings divided by the square root of two. Each stage's share is measured with the mismatch of that group alone, the others at mult=1e6, which the kit's subcircuits use only in their mismatch terms.

.. list-table:: Delay sigma a buffer by stage at tt with the pre-amplifier (quad bench, 10 samples, schematic with estimated wire loads)
   :header-rows: 1

   * - Mismatch on
     - Delay sigma
   * - every device
     - 0.987 ps (1.605 deg worst)
   * - pre-amplifier
     - 0.340 ps
   * - first stages, feedback resistors, coupling capacitors and park switches
     - 0.853 ps
   * - cross-coupled pair
     - 0.115 ps
   * - clock rails
     - 0.390 ps
   * - gate latch, NAND, driver and rail inverter
     - 0.332 ps
   * - divider, bias, synchroniser, TSPC stage and tree loads
     - 0.385 ps

The first two rows take the cells of 6cf5f50 and the rest those of c0b56d0, the first pre-amplifier.

The divider's own share falls about as its current to the -0.56: 0.782, 0.518 and 0.362 ps an output at one, two and four times 1.5 mA a latch, with 4.77, 9.49 and 18.92 mW of divider supply (``make divider-scaling``, mismatch on the divider and bias alone, 20 samples each, runs x1_*, x2_* and x4_*, schematic at tt). A divider share of 0.43 ps needs about 2.9 times the current (2.5 to 3.6 within the fit's error), which puts the IP at about 41 mW at tt against the 36 mW row. The row allows at most 1.9 times the current, which leaves each buffer 0.50 ps. A larger divider also loads the tank with more gate capacitance.

.. list-table:: Quadrature, worst and best of 10 samples (deg, at most 2.0)
   :header-rows: 1

   * - Buffer and run
     - tt
     - slow
     - fast
   * - with the pre-amplifiers, runs q2_tt, q2_slow and q2_fast, schematic
     - 1.605 and 0.168
     - 2.274 and 0.303
     - 1.315 and 0.236

The schematic runs are ``signoff sim signoff/divider.toml quad --corner C --samples 10 --schematic`` on the cells of 6cf5f50. On the extracted cells the bench gives 3.28, 4.64 and 2.16 deg worst and 0.94, 0.94 and 0.74 deg best at tt, slow and fast (CI run of 4430d89), so the row stays open (item divider:spec:quadrature). The design failures, Clock buffers and quadrature, give the six buffer designs.

Layout
------

The divider is drawn in Magic by ``layout/cmldiv.tcl`` (``make layout``) from the kit's generated devices. The I and Q latches are one cell placed twice, the Q copy mirrored, and their pairs are interleaved single-finger units with dummies at the row ends. The four outputs run as shielded metal4 trunks along the top edge with three taps each for the six buffers: clk0, clk180 and the feed over the I latch, and clk90, clk270 and the dummy over the Q latch.

The clock buffer is drawn by ``layout/clkbuf.tcl`` in the same way, with its two sides and the pre-amplifier's halves mirrored about the cell's middle. The sizes live in one table at the head of the script, a line per device of ``ip/clkbuf.spice``, and the script splits each transistor into the fewest units of 5 um or less. Every row has a dummy at each end and one in the middle.

.. list-table:: Drawn cells (``signoff run signoff/divider.toml --only drc,lvs,pex``, then ``make merged``)
   :header-rows: 1

   * - Figure
     - cmldiv
     - clkbuf
   * - size
     - 77.8 by 83.9 um (6,529 um2)
     - 43.4 by 91.3 um (3,962 um2)
   * - DRC, Magic's full rules and the kit's KLayout deck
     - no error
     - no error
   * - LVS, Magic extraction and netgen
     - 31 devices and 9 ports match
     - 48 devices and 10 ports match
   * - transistors after merging
     - 15
     - 41 of 99, 27 shorted dummies dropped
   * - extracted wiring
     - ip, in, qp, qn 66.8, 65.2, 66.5 and 65.4 fF (2.4 % spread)
     - pn and pp 17.43 and 16.95 fF
   * - largest inner nets
     -
     - pt 30.67 fF, and b1 and a1 18.40 and 17.57 fF against 15 fF assumed by their drivers

The outputs were aimed at 2 % of one another and reach 2.4 %, because op couples about 1.5 fF more than on does inside each latch. The buffer figures are ``make layout merged`` of the present cells (12/0.25 um pair, 45/1 um tail), with its inner nets read by ``tclsh layout/netcap.tcl build/merged/clkbuf.spice 15 a1=15 b1=15 cn=15 cp=13 s=15 nd=13``. The pre-amplifier's nets carry no assumed wire in the schematic.

The pre-amplifier sits at the bottom edge, facing the divider. Its input pair is twelve 4 um units in A B B A order between dummies, the tail's eight units hold the mirror diode in their middle, and the loads stand under the coupling capacitors. An empty track keeps vss as far from pp as the guard ring is from pn, so the drain lines match. The reference resistor is one piece, because each kit segment adds about 0.6 kohm of end resistance.

The datasheet shows both cells, drawn by ``doc/layout.py`` (``make layout-plot``) from the GDS that ``make layout`` builds.

Logic flow
----------

The logic is taken to a routed layout by the kit's stock OpenROAD flow on sky130hd (bench ``flow``, ``make flow``, configured under ``flow/``). Synthesis reads the RTL with slang, and the flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with 0.1 ns of hold margin. The reference and fb are asynchronous 100 MHz clocks, and the routed design is timed at each corner with its own extraction, a 5 % derate and 0.2 ns of setup uncertainty. The router's DRC, the last antenna check and KLayout's DRC of the GDS are summed into the violation count, and the bench stops with the stage's name when a stage fails or a report is missing.

In the CI run of dd20369 the worst slack is 0.147 ns at the slow corner and 0.134 ns at the fast corner, with no violation.

Reference spur
--------------

The pump bench (``benches/pump.tcl``) takes the reference spur from the ripple on vtune with the PFD, pump, filter and varactor feed in lock at the band's default trim, interpolated to fb's phase of zero net charge, with Kvco measured on the transistor VCO at the lock point. The spur is the narrow-band FM sideband 20 log10(\|Kvco\| A1 / (2 fref)), with A1 vtune's component at fref. In the CI run of dd20369 it is -86.39, -85.20 and -109.58 dBc at tt, slow and fast, against the stretch limit of -42 dBc.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project after every other check. It reruns the benches of its row at every corner of the row, so the circuit faults are aimed at the short gate bench.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault (patch in ``tests/faults/``)
     - Caught by
   * - loss-of-reference counter clocked from the reference (``lor_on_reference``)
     - logic bench
   * - Q latch's data pair swapped at the trunks (``layout_q_data_swapped``)
     - LVS of the drawn divider
   * - clock-tree input's wire typed as 500 fF instead of 50 fF (``treeload_wire_tenfold``)
     - runt, 116.64, 122.99 and 178.22 ps at tt, slow and fast (fault rerun in the CI run of 2c03559, merged extraction)
   * - synchroniser's last slave on its master's clock phases (``ensync_slave_phase``)
     - runt, 60.80 ps at slow and 253.63 ps at fast, not at tt (297.63 ps) (fault rerun in the CI run of 2c03559, merged extraction)

Crossings of the ranges
-----------------------

The short benches and the model were run once outside CI at four crossings of the ranges that the corners do not reach (``make crossings``). The crossings report gives every result, and the datasheet sums them up.

Bench cost
----------

Every ngspice of a sign-off run goes through the slot limiter ``sweeps/bin/ngspice``, which holds both configurations together to eight simulations, each deck queued at its bench's priority (loop, model, vco, pump, gate, then quad). Each bench runs its own decks and shares no results.

The band, scan and start decks, both gate decks and the quad deck take each time step at their largest step, so the step sets their cost (design failures, Every deck at its largest step). In the CI run of eea2c3b, which took 3,243 s, the loop benches took 2,609, 2,773 and 2,761 CPU s at tt, slow and fast, of which the closed runs took 1,605, 1,899 and 1,690, the model benches 1,783, 1,712 and 2,046, the vco benches 1,027 to 1,115, the pump benches 355 to 467, a gate point 230 to 312 and a quad sample about 65, some 24,000 CPU s in all. The loop bench at slow, 2,743 s of wall time, is the run's longest chain: its characterisation and probe take about 13 minutes before its 792 ns closed run, and the fault reruns follow it. The machine sets the time: the same benches took 7,133 s and ran out of time in the CI run of 87854b2, on a machine where the closed run at tt took 5.28 CPU s per simulated ns against 2.63 here. The transistor decks of the loop bench now take reltol 1e-4, at 1.1 to 1.7 times the closed run's CPU, and the loop bench at fast, 4,313 s of wall time alone (run rt1_fast), becomes the longest chain, which puts the sign-off at about 80 minutes on the machine of that CI run (estimate; item ci_cost).

Running
-------

You need ngspice (with d_cosim and Icarus's ivlng), OpenVAF, Icarus Verilog, Yosys, Magic, netgen, KLayout with its Python module, Tcl 8.6 with tcllib, matplotlib, and ``signoff``, the sign-off command, which is installed on the machine and is not part of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is an open item in ``signoff/pending``.

.. list-table:: Make targets
   :header-rows: 1

   * - Command
     - What it does
   * - ``make check``
     - builds the model and the layout, runs the measurement tests, synthesises the logic and runs ``signoff run`` on both configurations, as CI does (``.ci/run``)
   * - ``make lock``
     - runs the loop bench at tt and prints ``locked``, the static offset and the step comparison
   * - ``make model``, ``make layout``, ``make merged``
     - compile the behavioural oscillator, draw the divider and buffer, and extract and merge the drawn cells
   * - ``make rtl``, ``make logic``, ``make logic-netlist``, ``make flow``
     - synthesise the logic, run its testbench on the RTL and on the netlist, and run the OpenROAD flow
   * - ``make test``
     - runs the measurement tests
   * - ``make plots``, ``make layout-plot``, ``make phase-noise-plot``
     - redraw the plots
   * - ``make spur``, ``make crossings``, ``make loop-cost``
     - run the pump bench at tt, the crossings outside CI, and the loop deck's cost probe
   * - ``make clean``
     - removes ``build/``

While you design, ``signoff sim signoff/pll.toml vco --corner tt`` runs one bench at one corner, and ``--at temp=-40,125`` runs it at both ends of the temperature range. The quad bench runs ten samples, so give ``--samples 2`` for a quick look. ``benches/pump_check.tcl`` and ``benches/divider_check.tcl`` run one block group at one corner outside sign-off, with ``PLL_HEADER`` set to a corner header and ``PLL_RUN_DIR`` to a scratch folder.

The folders are ``ip/`` (blocks), ``rtl/`` (logic and testbench), ``model/``, ``benches/``, ``noise/``, ``flow/``, ``layout/``, ``signoff/`` (configurations, limits and open items), ``sweeps/`` (crossings and slot limiter) and ``tests/`` (measurement tests and planted faults).

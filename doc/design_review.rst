Design review
=============

The plan was reviewed before any circuit was designed. Each finding below is a failing case worked by hand from the requirements and the plan, with the fix that the plan now carries and the run that covers it. Cases C1 to C4 come from a second reading of the plan. A row whose covering run is not built yet says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With 400 uA and 12 kohm the bandwidth is 3.06 MHz at 100 MHz/V but 5.5 MHz at 150 MHz/V with Icp R1 at +15 %, above 4.5 MHz.
     - blocking
     - Icp of 320 uA centred on 122 MHz/V, C2 counts the vtune parasitics, pump trim indexed by band, pump reference a V/R with R1's resistor type.
     - Bench ``model`` rows bandwidth and peaking at 98.5, 100 and 101.5 MHz at three corners (model fitted to schematic runs), and bench ``vco`` Kvco at 0.45, 0.9 and 1.35 V in every band.
   * - R2
     - Varactor gates on the tank with S/D on vtune cannot invert below about 0.7 V of vtune, so Kvco is near zero in the lower half of the window.
     - blocking
     - Gates AC-coupled through MIM and biased at vvar from a PMOS replica, so the C-V midpoint sits at vmid.
     - Bench ``vco`` prints Kvco at 0.45 and 1.35 V in every band.
   * - R3
     - Kvco is negative but up sourced into vtune, so a 0.3 rad lag rails vtune.
     - blocking
     - Up makes the pump sink.
     - Bench ``loop``: the model's settling run starts 0.3 rad behind fb, and the transistor run's phase error and its response to a 100 ps reference step move towards lock at three corners (schematic).
   * - R4
     - A two-flop synchroniser on fb samples a same-frequency reference at a fixed phase and sees no edge, so LOR fires in lock.
     - blocking
     - Reference toggle sampled on fb's falling edge, counter restarts on each change, Gray-coded counts, LOL tolerates one count.
     - Bench ``logic`` case fb_sweep (fb swept across the reference edge in lock, no LOR), and bench ``model`` row ref_loss with the reference stopped high and low at three corners.
   * - R5
     - Rp rises across the bank, so a tail trimmed in the reset band is about one step off the border in another.
     - risk
     - Retrim two codes either side in the chosen band.
     - Bench ``vco`` prints ``trim_offset_steps`` for every band. Bench ``logic`` cases retrim_above and retrim_below run the retrim in a second band.
   * - R6
     - A threshold at a fixed share of vdd trips late or never at the slow corner, and a stale detector trips at code 0.
     - risk
     - vth from a replica of the tail's headroom, detector cleared by en, amp_ok required low at the start, TAIL_RANGE error.
     - Bench ``vco`` ``trim_offset_steps`` at three corners (1 step at tt, slow and fast with the band-switched threshold in the CI run of dd20369; off the corners' temperatures and at the crossings it misses, items pll:spec:trim_border_temperature and crossing_trim_border), and bench ``logic`` case tail_range.
   * - R7
     - Bands of 2 % reach 3.54 GHz at the fast corner, so a 110 MHz reference finds a band and locks.
     - blocking
     - LSB about 1.1 %, top band below 3.47 GHz at every corner, BAND_RANGE when the nearest band misses by more than 3 counts.
     - Bench ``vco`` row vco_ceiling at three corners, and bench ``logic`` case ref_110, which ends in BAND_RANGE with the outputs gated and lock low.
   * - R8
     - Four equal count windows flag lock 0.64 us after close with 200 ps of phase error still moving.
     - risk
     - pe_wide from the PFD, lock after 64 clean periods with counts within one.
     - Bench ``logic`` cold-start cases (lock after 128 clean periods, D2), and bench ``model`` row cold_start, which prints the phase error at the PFD when lock rises.
   * - R9
     - The quadrature budget counted one buffer and one spacing, so the worst of 10 samples fails 52 to 88 % of seed sets.
     - risk
     - 0.6 degree sigma per spacing, about 0.6 ps sigma for the divider and each buffer, input pairs of at least 1.5 um2.
     - Bench ``quad``, 10 samples at three corners on the extracted divider and buffers, in ``signoff/pll.toml`` and ``signoff/divider.toml``. The row is not met (row G1).
   * - R10
     - C1 as an inversion MOS capacitor gives half its capacitance near threshold, and peaking reaches 1.8 dB.
     - blocking if chosen
     - C1 is MIM.
     - ``lf`` uses MIM for C1 and C2, and bench ``model`` simulates the kit's ``lf`` itself in every model run, so its capacitance over the window is the kit's.
   * - R11
     - An asynchronous reset rings the tank down before the gates close, and a band override while ungated gives a 278 ps phase.
     - risk
     - The enable drops first, and tail, band and force change only after ``gated`` returns.
     - Bench ``logic`` cases reset_steps and band_write (the enable drops first, and controls change only after ``gated``). Bench ``gate`` cases band change and reset measure the pulses themselves, with gated high before the band step and before bias_en drops at every corner. On the extracted divider and buffers the shortest phase is 305.6 ps at tt but 76.2 ps at slow and 229.4 ps at fast, so the runt row stands in ``signoff/pending`` (row G3).
   * - R12
     - A duty floor of 46 % leaves 283 ps at 101.5 MHz against 281 ps.
     - minor
     - Duty within 50 +/- 3 %.
     - Bench ``gate`` at 1.624 GHz: min_phase_ps of 305.6, 76.2 and 229.4 ps at tt, slow and fast on the extracted cells, missed at slow and fast (row G3). Bench ``quad`` prints each output's duty over the mismatch samples.
   * - R13
     - At tail code 0 there is no fb clock, so LOR stays low with the reference absent.
     - minor
     - The lowest tail code oscillates at the slow corner, LOR is set by reset.
     - Bench ``vco`` at the slow corner (the lowest tail code starts), and bench ``logic`` case absent_at_reset.
   * - R14
     - The MIM high corner is +13.6 % with its edge term, and one band-search count is 12.5 MHz.
     - minor
     - Numbers corrected in the plan.
     - Bench ``vco`` at the slow corner.
   * - C1
     - With fb leading ref by 2 ns, up is low 400 ps after ref, so a sampler of up alone never flags the error and lock is asserted with fb early.
     - blocking
     - A second sampler takes dn after fb, and the OR of both is retimed to ref. The samplers wait 650 ps, not 400 ps, because the PFD's own clock-to-output delay is about 340 ps.
     - ``benches/pump_check.tcl`` finds the smallest flagged error for each sign on the transistor PFD: 135 ps with ref leading and 105 ps with fb leading at tt, 190 and 145 ps at the slow corner, 90 and 70 ps at the fast corner (schematic). Bench ``logic`` cases wide_lead and wide_lag hold lock low for a wide error of either sign.
   * - C2
     - At power-up a gate latch can wake at 1 with its clock stopped high, so the first narrow pulses of the starting VCO pass, and ``gated`` is undefined.
     - risk
     - Clear the synchroniser and the gate latches asynchronously while the bias is off, and switch the bias off only after ``gated``.
     - Bench ``gate`` cold start with every gate and synchroniser latch forced to 1: gated is high before out_en rises at every corner, and no output pulses at tt and slow, but the 180- and 270-degree outputs give one pulse each at fast (extracted divider and buffers), so the item stands under the runt row in ``signoff/pending``.
   * - C3
     - With the reference stopped, the lock flag sits in the dead reference domain and stays at 1 while the outputs are gated.
     - risk
     - The lock pin and status bit read lock and not LOR, and lock stays low after LOR clears until a new detection.
     - Bench ``logic`` cases stop_high and stop_low.
   * - C4
     - A reference that drops out during the first tail trim restarts at band search, and a retrim of two codes never reaches the border.
     - risk
     - Restart at tail trim unless a full trim has completed, and report an error when retrim finds no border.
     - Bench ``logic`` cases loss_in_trim, retrim_above and retrim_below.

Review of the first transistor loop
-----------------------------------

The first landed loop was reviewed from its netlists, benches and one whole sign-off run. Each finding below names the run that now covers it. A row whose fix is not complete says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ten transistor cycles did not start in lock: enabling the pump 2 ns before the judged edge kicked vtune by 20 mV, and the judged error was that kick's phase.
     - blocking
     - The loop bench runs the whole deck closed from the preset with a 0.3 rad error and the reference running from the first fb edge, and prints the static offset, its trend, the final frequency and the CPU time. The pump enable rises half a period after the first reference edge past 30 ns, between PFD events, as the logic closes the loop while both clocks run. The two-run method remains only where the whole run exceeds 30 CPU minutes, with the pump running 450 ns before the judged window, which waits out the pump's own enable transient (item pump_enable_transient).
     - Bench ``loop`` at three corners. On the merged extraction of the drawn divider and buffers the deck costs 1.655 CPU s per ns, so the whole runs are estimated at 52 to 78 minutes and every corner takes the two-run method, which locks at +2.2, +18.2 and +2.3 ps at tt, slow and fast (single-corner runs of this tree). On the schematics the slow corner ran whole from a 0.3 rad error, settled within 25 ps in 460 ns and locked at -17.7 ps.
   * - L2
     - The fb edge at the PFD rose in 226 ps against 65 ps for the reference, so the flops triggered at different points.
     - blocking
     - Identical input buffers with a strong NMOS first stage; the pump bench drives fb from a real TSPC stage; the model fits fb's edge and both path delays.
     - ``benches/pump_check.tcl``: 104 and 106 ps at the flops at tt, 120 and 122 ps slow, 95 and 97 ps fast (schematic). Bench ``model`` prints the fitted delays.
   * - L3
     - The tank was 72 % MIM, so the band plan moved by 1.107 between the slow and fast corners.
     - blocking
     - Fixed tank capacitance from MIM and accumulation-mode PMOS, whose corner trends cancel.
     - Bench ``vco``: the top band moves by 1.017 from slow to fast, and vco_low, vco_high and vco_ceiling hold at three corners (schematic).
   * - L4
     - Kvco varied by about 5 over the window, bands and corners.
     - blocking
     - Three varactor slices with staggered gate biases, the well on vtune, and a band-indexed pump trim.
     - Bench ``vco`` prints Kvco at 0.45, 0.9 and 1.35 V in every band: -80 to -192 MHz/V over the corners (kvco_window pending). Bench ``model`` meets bandwidth and peaking at 98.5, 100 and 101.5 MHz.
   * - L5
     - vmid came from an 11 kohm source, so force settled C1 slowly and the disabled pump pulled vtune off vmid.
     - risk
     - vmid from a two-stage buffer, 32 um force switches, pump switches parked while disabled, and the logic waits 64 periods after force.
     - ``benches/pump_check.tcl``: vtune within 5 mV of vmid in 12 to 22 ns at tt. C1 itself takes 2.28 us, bound by R1 C1 (force_c1_settling pending). Bench ``model`` uses the measured force path.
   * - L6
     - The model's filter held only lf, while vtune carries about 1.4 pF more.
     - risk
     - The model takes vtune's load from an AC run of the pump output and VCO input at each lock point.
     - Bench ``model``: 0.13 pF shunt plus 1.23 kohm and 1.5 pF in series at tt (model fit to schematic).
   * - L7
     - Icp was 282 uA, not 320 uA.
     - blocking
     - An 8 um reference input switch; a fifth of the reference voltage from the beta multiplier's current, so Icp R1 holds.
     - ``benches/pump_check.tcl``: 320.9 uA at tt, Icp R1 within 1.1 % over corners (icp_corners pending for Icp itself).
   * - L8
     - The pump's offset reached -53 ps at 1.35 V, and a disabled pump drew 3.3 uA.
     - risk
     - A replica branch held at vtune by an error amplifier on the sink mirror; gates in front of every switch park them while disabled.
     - ``benches/pump_check.tcl``: up and dn within 1.6 % at every corner, leak under 0.1 nA at tt and fast; offsets -10 to -21 ps (pump_offset_window pending).
   * - L9
     - The comparator tripped 4 codes from the border at the slow corner.
     - blocking
     - vth from a tail finger at the unit's current density through a weak-inversion follower, divided by a share of that level that rises with the band (a poly segment for each band bit and one for band 7).
     - Bench ``vco``: within 1 step at tt, slow and fast in the CI run of dd20369, but 3 to 5 steps off the corners' temperatures and 3 to 6 at the crossings (design guide and crossings report; items pll:spec:trim_border_temperature and crossing_trim_border).
   * - L10
     - The whole deck's operating point failed at the fast corner and fell back to a transient operating point.
     - blocking
     - Weak keepers on the TSPC stages' dynamic nodes, which had no DC path with the clock parked. The loop bench stops at once on a failed operating point.
     - Whole-deck operating points converge by dynamic gmin stepping at three corners, with the pump parked and the CML latches started in one state; the closed run shares its probe's operating point (loop bench probes and closed runs, schematic). A failed true gmin or source stepping, or a fall-back to a transient operating point, stops the run. The probe and the closed run drive the pump enable from one source, so both decks solve one circuit at the operating point.

Changes to the plan found in simulation
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With a band-search miss of 3 counts as BAND_RANGE, a bottom band that meets vco_low only at the window's edge misses the 98.5 MHz target by 5.3 counts, so cold start fails.
     - blocking
     - BAND_RANGE above 6 counts. The 110 MHz case still misses by 9.5 counts on the ceiling plan.
     - Bench ``logic``: cold_98p5 and ref_110.
   * - D2
     - Lock after 64 clean periods rose with 29 ps of phase error, because the pole near 1/(R1 C1) takes about 400 ns.
     - risk
     - Lock after 128 clean periods.
     - Bench ``logic``: cold starts lock with 6 ps of error in the logic's own analog model.
   * - D3
     - Icp of 320 uA within 5 % at every corner and Icp R1 within 5 % cannot both hold, because R1 moves by +19 and -16 %.
     - minor
     - Icp R1 is held, since the bandwidth follows it.
     - ``benches/pump_check.tcl`` and bench ``model`` bandwidth at three corners.
   * - D4
     - The varactor's well on vdd put its C-V midpoint out of the window once sliced.
     - minor
     - The varactor well sits on vtune.
     - Bench ``vco``.

Review of the locked loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L11
     - The model's loop gain was low: after a 100 ps reference step the transistors' phase error fell 1.45 times as fast as the model's over the first 50 ns at fast (1.23 at tt, 1.13 at slow), because the model's Kvco was a quadratic's slope at tail code 7 (-146 MHz/V at fast where the whole deck measured -180 MHz/V) and its Icp the pump's DC current, so the bandwidth row passed on the model while the transistors ran near 6.5 MHz at fast (estimate).
     - blocking
     - Kvco is the local slope at each lock vtune from 30 ns VCO starts at the trimmed tail code with the top level's loads and the filter, Icp is the charge per unit phase error of each sign from balance decks in the loop's setting (1.13 to 1.53 times the DC current), the preset is solved on that curve, and the default pump trims by band are re-centred on the measured gain (1, 1, 0, 0, 0, 0, 0, 0).
     - Bench ``loop``: the probes find the VCO -14.9, +7.0 and -22.2 ppm off the target at tt, slow and fast with no vtune correction, and step_error_pct is 8.4, 6.8 and 10.9 % (schematic against model, CI run), with the early change and half-way time of both responses printed. Bench ``model``: bandwidth 2.97 to 3.31, 2.54 to 2.77 and 3.45 to 3.72 MHz at tt, slow and fast over 98.5, 100 and 101.5 MHz, peaking at most 1.25 dB (model).
   * - L12
     - The loop bench chose its method from the CPU cost that its probe measured under the machine's load (1.42 to 1.91 CPU s per ns in one CI run), so the same tree ran a corner whole in one run and by the two-run method in another.
     - risk
     - The method is chosen from the simulated length at a fixed cost per simulated ns, and the bench prints the method. The cost is 1.655 CPU s per ns, from a 100 ns probe of the whole deck at tt with the merged extraction of the drawn divider and buffers on a lightly loaded machine (1.054 from the schematics on an idle core).
     - Bench ``loop`` prints the method it takes, ``fallback`` and ``whole_run_estimate_min`` at every corner. The estimate depends only on the tree, so two runs of one tree take the same method.
   * - L13
     - In the logic bench's analog model, locked at 100 MHz, a 0.3 % reference step held pe_wide for four periods, raised LOL, gated the outputs and restarted band search, so the clock stopped for about 10 us.
     - risk
     - While locked, flagged periods score up and clean periods down, and LOL rises when the score reaches 256 periods (2.56 us), or at once on a window count that misses by more than one. A phase excursion that the loop corrects without a slip rides through, and LOL still gates at once.
     - Bench ``logic``: ref_up_0p3 and ref_down_0p3 pass with LOL low and the outputs never gated, ref_up_1p5 and ref_down_1p5 print LOL and the gated time, band_end_low and band_end_high raise LOL 2.59 us after the VCO is pinned at a band end, and ref_jump_20 raises it on a window count after 0.559 us (RTL). Bench ``model`` prints lol_on_step for a 0.3 % step up and back at 100 MHz (model with the RTL).
   * - L14
     - The logic bench's analog model set ``running`` and its band table in an initial block, so with another file first its oscillator loop could run with an unknown ``running`` at time 0.
     - minor
     - Every state of the model takes its value at its declaration.
     - Bench ``logic`` compiles and runs every case and the reset test twice, with the source files in order and reversed.

Output buffers, gates and the drawn divider
-------------------------------------------

Each row below is a fault met while the output buffers and gates were redesigned and the divider and buffers were drawn, with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each buffer sliced each CML output single-ended on its own self-biased inverter, so about 10 mV of one inverter's offset moved that side's edges by about 2 ps, against about 0.6 ps sigma a buffer in the quadrature budget.
     - blocks quadrature
     - Each CML pair is sliced differentially by two pairs with mirror loads and swapped inputs, whose sides are joined into complementary rails by a cross-coupled pair. The slicers run at about 360 uA with one inverter a side, so the buffer has five stages from the crossing to its output.
     - Bench ``quad`` over 10 samples at three corners on the extracted divider and buffers, in both configurations. The row is not met, and its attempts are listed in ``signoff/pending``.
   * - G2
     - The four gates shared one enable, which each buffer sampled on its own clock, so the order in which the outputs started and stopped depended on the phase of the enable.
     - risk
     - One synchroniser in the 0-degree domain, clocked by the feed buffer, and a chain of gate latches that passes the enable 0, 90, 180 and 270 degrees within one cycle. The 270-degree gate reports ``gated``.
     - Bench ``gate`` order_ok and gated_delay_ns at three corners.
   * - G3
     - Drawn, the first differential buffer carried 6 to 18 fF of wire on its inner nets against the 2 fF estimates, so its delay grew from 350 to 545 ps at tt and 717 ps at slow, and at slow its duty reached 55.7 %, its shortest phase 241 ps and the gate chain lost its order (divider check, extracted divider and buffers).
     - blocks runt
     - The buffer was redesigned for 12 fF on every inner net, with wider devices and one inverter a side, and redrawn. Drawn, its inner nets still carry 12 to 24 fF, and the gate chain's en_out path needs more drive.
     - Bench ``gate`` min_phase_ps, order_ok and cold_pulses at three corners on the extracted cells: met at tt only, so the runt row stands in ``signoff/pending`` with its attempts.
   * - G4
     - In the divider's first layout the four outputs differed by 7 % in extracted capacitance, because one line of each pair ran beside the latch's inner nets and the other at the edge of its channel.
     - risk
     - Grounded lines between the output and data lines, shielded risers and matched stubs, which leave 2.4 %.
     - ``signoff extract signoff/divider.toml cmldiv``, and bench ``quad`` on the extracted divider.

Review of the specification as built
------------------------------------

The first tree with every part of the specification built was reviewed from one whole sign-off run of a clean clone, the gate bench's edge times at the slow corner, the buffer, synchroniser, divider, VCO and bias netlists and a stimulus of the logic kept apart from the project's benches. Each finding below names the run that now covers it. A row whose fix is not complete says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L15
     - The gates passed the enable from one to the next, 0 to 90 to 180 to 270 degrees, so the last latch had 5T/16 (192 ps at 101.5 MHz). With the drawn wiring the 180-degree gate missed its window in every case at the slow corner, the outputs lost their order and clk270 gave a 76.2 ps pulse. The synchroniser was clocked by the feed buffer, which bounds nothing about the gates' own clocks.
     - blocking
     - Two enables half a cycle apart. The synchroniser is clocked by the 90-degree buffer's rail, ea feeds the 0- and 90-degree gates and changes just after that rail rises, and eb, ea through a latch transparent while the rail is low, feeds the 180- and 270-degree gates. No gate takes its enable from another, and each latch node drives its clock's NAND directly.
     - Bench ``gate`` at tt, slow and fast on the extracted divider and buffers: min_phase_ps 302.50, 296.25 and 296.32, order_ok 1, ea inside its window by 142, 98.7 and 103.5 ps and the least gate slack 184.7, 100.5 and 226.2 ps (single-corner runs of ``signoff sim signoff/pll.toml gate``).
   * - L16
     - At fast the 180- and 270-degree outputs each gave one pulse during the cold start, and at the ss crossing with low passives clk270 gave one, because a latch's storage node had no reset and the gates' clear released on the edge that started the divider.
     - blocking
     - clear_n resets every gate's latch node and every synchroniser stage while bias_en is low, and a three-flop shift register on the rail raises it on the third rail edge after bias_en. The slicers park with side A low and side B high while bias_en is low.
     - Bench ``gate`` cold start with every storage node forced to its enabled level: cold_pulses 0 and clear_cycles 3, 4 and 3 at tt, slow and fast (extracted divider and buffers), and at the crossings ss_passives_low and slow_cold (``make crossings``, see the crossings report).
   * - L17
     - Quadrature was 5.51, 6.02 and 4.45 degrees worst of ten samples, against about 0.6 ps of delay sigma a buffer, and the six buffers drew 22.5 of the 34.1 mW.
     - blocking
     - AC-coupled inverters held at their own trip points by feedback resistors slice each CML pair, followed by one wide inverter a side, the weak cross-coupled pair, the rails, the gate and the driver. Each stage's share of the delay sigma is measured with mismatch on that stage alone (design guide, clock buffer). Phase averaging between the buffers on the same pair was tried as the fifth attempt and not kept.
     - Bench ``quad``, 10 samples at three corners in ``signoff/divider.toml`` on the extracted divider and buffers: 4.80, 5.86 and 4.17 degrees worst at tt, slow and fast in the CI run of dd20369 (5.10, 5.46 and 4.95 in that of d82e7e2), so the row is not met (item divider:spec:quadrature, with its five attempts). Bench ``power`` at tt in the same run: the six buffers draw 11.56 mW against 12 mW, with the dummy's gate shut and narrower output stages.
   * - L18
     - At ss, -40 C and 1.71 V with high passives the VCO oscillates in no band, because the standard-threshold core's Vgs and Vsg take the supply.
     - fatal at that crossing
     - Low-threshold cross-coupled pairs (nfet_01v8_lvt 80/0.15 um, pfet_01v8_lvt 160/0.35 um with its wells on the tail's drain), the accumulation capacitance cut from 19 to 15 units a side for their gate capacitance, and a DC path to a rail for every bias node with bias_en low. The vco bench prints the tail's headroom at code 7 from an operating point of the VCO and bias.
     - Bench ``vco`` at tt, slow and fast in the CI run of dd20369 (schematic VCO, bias and detector with the merged extraction of the divider and buffers; the same figures as its single-bench runs of 8f9fe57): f_low 3.003, 2.963 and 3.044 GHz, f_high 3.368, 3.328 and 3.405 GHz, overlap 76.2, 68.8 and 80.7 %, and 0.419, 0.323 and 0.564 V of headroom at code 7. At the crossing slow_cold, ss, -40 C and 1.71 V with high passives, ``make crossing-slow_cold-vco`` (cells of 8f9fe57) gives 2.973 and 3.407 GHz, overlap 75.3 % and 0.195 V of headroom at code 7. The runs at -40 and 125 C of each corner (design guide) and at every crossing (``make -k -j3 crossings``, crossings report) on the cells of 8f9fe57 meet vco_low, vco_high, vco_ceiling and band_overlap everywhere, with at least 0.195 V of headroom at code 7. With the band-switched threshold trim_border is met at tt, slow and fast (1 step each, single-bench runs of 8f9fe57), but not off the corners' temperatures (3 to 5 steps) or at the crossings (3 to 6 steps; items pll:spec:trim_border_temperature and crossing_trim_border). At slow_cold the drawn buffers' first stage has too little gain to switch, so the gate, quad and model benches give no figure there (item pll:spec:runt_temperature). Operating points with bias_en low at slow_cold converge by the direct Newton pass (DC runs, schematic).
   * - L19
     - vco_fom is 169.5 dB at tt against the stretch 174 dB, set by the bias's flicker noise mirrored into the tail through vbp.
     - risk
     - 100 kohm of xhigh_po in the bias and 10 pF of MIM beside the tail gates low-pass vbp near 100 kHz (98, 81 and 123 kHz at tt, slow and fast, AC runs). A transmission gate bypasses the resistor while the bias starts and the sequencer steps the tail, so the trim reads the same DC level without microseconds of waiting; the sequencer waits 20 periods after each code step and 16 after the bypass opens, from settling times of 66 ns and 40 ns at worst (schematic). The model bench prints the VCO's pushing by the tail current at the 100 MHz lock point against the ISF's figure.
     - Bench ``model`` at tt, slow and fast in the CI run of dd20369: cold start and ref_loss met at every corner with the filter's waits, and vco_fom and jitter with the share of each source (design guide, noise; item vco_fom: the bias block's term reaches the tank by a path outside the filter with the low-threshold core). The model bench prints the VCO's pushing against the ISF's figure, which reads 3.6 to 8.4 times low at the lock points, so the budget's flicker terms are not trusted to better than 10 dB. The logic bench's case filter_waits checks the waits and fails with the bypass held open.
   * - L20
     - Four benches shared one store of deck results, CI took 94 minutes, the loop runs started last, the quadrature row was judged twice, the C1 fault reran the model bench at three corners, twelve runs shared eight cores, and no whole closed loop ran in CI.
     - rule broken
     - The store is removed and every bench runs its own decks. Every ngspice of both configurations goes through one limiter of eight slots, with the loop bench's decks first. Quadrature is judged only in the drawn block's configuration. The C1 fault gave way to the VCO's fixed MIM at half area, and that to the synchroniser's last slave on its master's clock phases, so both circuit faults rerun only the gate bench. The transistor loop decks run at 40 steps a VCO cycle, and the loop method is chosen from a fixed cost per simulated ns (5.19), measured on the present cells on an idle machine.
     - The CI runs of 46b50ad, d82e7e2 and dd20369 (design guide, Bench cost, and design failures, Bench cost and CI), and ``tests/test_runner.tcl`` and ``tests/test_slots.tcl``. CI took 61.2, 69.0 and 75.1 minutes against 60 (item ci_cost), and the whole closed loop at tt, 53.6 CPU minutes at the bench's fixed cost in the run of dd20369, does not fit in CI (item loop_whole_tt).

Review of the range
-------------------

The tree in which the sign-off corners met every row but quadrature was reviewed from one whole sign-off run of a clean clone, the gate bench's edges and the enables' arrival at three corners, the clock buffer, amplitude detector, bias and sequencer read against the kit's mismatch coefficients, and the rows worked at -40 and 125 C of each corner. The sign-off corners pair each process with one temperature, so the locked limits now add runt, bandwidth, peaking and the tail trim at -40 and 125 C of every corner. A row whose covering bench is not built says so, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L21
     - At ss, -40 C and 1.71 V with high passives, the slow corner's process at -40 C, the drawn buffers give no clock. The slicer's first stage (pfet_01v8 8/0.15 over nfet_01v8 4/0.15, self-biased near 0.77 V) needs 1.081 + 0.644 V of thresholds against 1.71 V, and the 0.23 V that reaches its input moves its output only from 0.52 to 0.92 V, so the wide inverters never flip. Low-threshold pfets are modelled only from L = 0.35 um and would cost about five times the gate area.
     - fatal at the slow corner's -40 C
     - A resistively loaded CML pre-amplifier with a standard nfet pair ahead of each slicer. Its gain is about 2 at 1.6 GHz, since the pair limits near I R, and the slicer reads an edge about twice as steep, with ap swinging 0.45 to 1.02 V at slow and -40 C. The first stages drive the cross-coupled pair and rails directly, and the wide inverters are removed.
     - Bench ``gate`` at -40 and 125 C of every corner (locked row runt_temperature). With the pair at 12/0.25 um and the tail at 45/1 um, so that the drawn buffers do not load the divider's swing away at ss and -40 C, and the divider's reference from the pump's V/R current (L26), the merged extraction meets every point in the settled deck, 293.73 ps at worst at tt and -40 C and 301.19 ps at slow and -40 C (CI run of 2c03559; design guide, Gate bench).
   * - L22
     - Quadrature cannot pass on the buffers alone. The divider, bias and loads give 1.01 ps of delay sigma an output with no buffer mismatch, which over ten samples of four spacings gives a median worst of 1.92 degrees, so even perfect buffers pass a corner with a chance near 0.58. The first stage's 1.21 ps is the kit's mismatch on an 8/0.15 pfet read at 0.27 ps/mV, and the wide inverters' 1.33 ps would need about 44 times their area. A route to about 0.6 ps in all is estimated at 38 to 45 mW against the 36 mW row.
     - blocking, may be out of reach at 36 mW
     - Build the pre-amplifier (L21) as the sixth attempt and measure each stage's share again, and measure the divider's share at its present current and at twice its current with its devices scaled for the same swing, so the power that 2.0 degrees needs is measured rather than estimated.
     - Bench ``quad``, 10 samples at three corners in ``signoff/divider.toml``: 1.605, 2.274 and 1.315 degrees worst with the pre-amplifiers (runs q2_tt, q2_slow and q2_fast, schematic). With the mismatch of one group alone at tt the divider and loads fall from 1.01 to 0.385 ps and the pre-amplifier gives 0.340 ps (design guide, Quadrature, schematic). The divider's share falls about as its current to the -0.56 (``make divider-scaling``, runs x1_*, x2_* and x4_*, schematic), so 2.0 degrees needs about 41 mW at tt against 36 mW. The row stays open (item divider:spec:quadrature, six attempts).
   * - L23
     - One pump setting cannot hold the loop over temperature. Kvco at the lock point spans -86 to -236 MHz/V over -40 and 125 C of the corners, 2.75 times, against a bandwidth window 2.25 times wide, while the reference holds Icp R1. The bandwidth reaches about 4.5 to 5.1 MHz at tt and -40 C and 4.7 to 5.2 MHz at slow and -40 C, and the peaking about 1.6 to 1.8 dB at fast and 125 C (estimates from the measured Kvco). A start-up trim from a measured Kvco would cost about 12 us of the cold start and not follow drift.
     - blocking
     - A pump reference whose share rises with temperature (about T^1.2), so that Icp Kvco spans about 1.6 times and follows drift after lock, with the default trims re-centred.
     - Not built. The lockpoint bench at -40 and 125 C of every corner (locked rows bandwidth_temperature and peaking_temperature) does not exist yet, and the rows stand as pll:spec:bandwidth_temperature and pll:spec:peaking_temperature.
   * - L24
     - The tail trim misses the border by 3 to 5 codes at -40 and 125 C. vth is a share of a replica that follows the transistors only, while the border amplitude follows the tail current, the coil's loss and a detector offset that moves with temperature. A slope search needs about 4 mV of resolution, the comparator's pair leaves saturation once its threshold copy passes about 0.4 V at ss and -40 C, the detector takes about 20 ns to follow a step down, and vbp drops 3.8 mV when the filter opens.
     - blocking, risks the cold start
     - A threshold DAC and a search for the border by the amplitude's slope in the sequencer, a comparator pair that works over the DAC's range, a retrim from code 0 in the lock band when the border moved, and vbp's lock offset removed. The cold start is estimated to rise from 16.4 to about 23 us.
     - Not built. The lockpoint bench's trim_offset_steps at -40 and 125 C of every corner (locked row trim_border_temperature) does not exist yet, and the row stands as pll:spec:trim_border_temperature with the vco bench's 3 to 5 steps. The logic bench's cases of the search and the model's cold start follow with the design.
   * - L25
     - The noise budget's tail and bias flicker terms rest on the differential ISF, which gives 4.7 to 8.4 times less pushing than the VCO's measured pushing at the lock points, so vco_fom and the jitter's VCO share are uncertain by more than 10 dB. The bias block's term, -106.2 dBc/Hz at 1 MHz at tt, bypasses the vbp filter, most likely through the varactor bias vvar.
     - risk
     - Take the tail's and the bias's flicker noise through the measured pushing and vvar's own sensitivity, and filter vvar as vbp is filtered.
     - Not built. The model bench still takes the ISF's figure and prints the measured pushing beside it. The stretch row stands as item vco_fom.
   * - L26
     - ss, -40 C, 1.71 V, high passives: settled bias gives the divider 54.8 uA and runts of 89.8 ps.
     - blocking
     - Divider fed from the pump's V/R current, same poly as its loads.
     - Bench ``gate``, settled deck, every corner and temperature.
   * - L27
     - Near balance PFD and pump gave twice DC Icp per unit phase at fast; bandwidth 4.8 to 5.4 MHz.
     - blocking
     - Buffered flop outputs, NOR reset, trims re-centred.
     - Bench ``model``, gain within 10 ps; ``loop``, 10 ps step.

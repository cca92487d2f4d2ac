Prairie-Strobe datasheet
========================

Prairie-Strobe is a 3.2 GHz LC clock PLL for the DDR PHY of a memory controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C); at ss, 1.71 V and -40 C the loop does not lock, because the TSPC chain gives no fb edge there (failing, item fb_slow_cold). It multiplies a 100 MHz reference (98.5 to 101.5 MHz) by 32 and divides the VCO by 2 in a CML divider, which gives four quadrature clocks at 1.6 GHz for the clock trees of the command, data and write-strobe paths. The outputs stay gated until the loop is locked and are gated again when lock or the reference is lost. The gates take their enables from one synchroniser, two enables half a cycle apart, so that the outputs start and stop in order and no output pulse is cut short.

The VCO tail current is trimmed at start-up to the border of the oscillator's current- and voltage-limited regimes, where the amplitude stops growing with current, so the tank is meant to run at its best phase noise for the current it draws. The phase noise is an estimate from the model bench's noise budget (the jitter and vco_fom rows). A peak detector and a comparator, whose threshold is taken from a replica of the tail's headroom and rises with the band, report that border to the logic. A sequencer in synthesised logic trims the tail, selects one of eight VCO bands, trims again in that band, closes the loop and ungates the outputs.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Supply
     - 1.8 V, 1.71 to 1.89 V
   * - Temperature
     - -40 to 125 C; at ss, 1.71 V and -40 C the loop does not lock, because the TSPC chain gives no fb edge there (failing, item fb_slow_cold)
   * - Reference
     - 98.5 to 101.5 MHz, through 50 ohm
   * - Division ratio
     - 32 (CML divide-by-2, then four TSPC divide-by-2 stages)
   * - VCO
     - 3.152 to 3.248 GHz in use, eight bands
   * - Outputs
     - four clocks at 1.6 GHz, 0, 90, 180 and 270 degrees, each into one clock-tree root
   * - Loop filter
     - R1 12 kohm, C1 40 pF, C2 0.8 pF (vtune parasitics included)
   * - Coil
     - 1.5 nH with Q = 10 at 3.2 GHz, outside the IP

Block diagram
-------------

::

   ref_in --50R--> refbuf --> PFD ==up/dn==> CP --vtune--+--> VCO <== coil (pi model, outside the IP)
                              ^  |pe_wide       |         |    |  ^ band[2:0]  tail[3:0]
                              |  v           LF (R1 C1 || C2)   |  |
                              |  logic                          peak det + comp --> amp_ok
                              |                                 v
    fb (100 MHz) <-- TSPC /2 x4 <-- feed buf <-- CML /2 (I/Q, 1.6 GHz) --> 4 x clkbuf (pre-amp, slice, gate, drive)
                                      dummy buf on Q                        clk0 clk90 clk180 clk270
    bias (beta multiplier + start-up, pump reference V/R, vmid, varactor bias, amplitude threshold)
    logic (SystemVerilog, sky130_fd_sc_hd): sequencer, lock / LOL / LOR, registers

The analog top level is the subcircuit ``pll`` and the logic is the module ``pll_logic``. The six clock buffers are the four outputs, an ungated feed on I for the TSPC chain and a dummy on Q, so that I and Q carry equal loads. Each buffer amplifies its CML pair in a resistively loaded CML pre-amplifier, slices it with AC-coupled self-biased inverters, gates it and drives its clock-tree input.

Pins
----

.. list-table:: Pins of the IP
   :header-rows: 1
   :widths: 22 10 22 46

   * - Pin
     - Direction
     - Domain or level
     - Description
   * - ref_in
     - input
     - CMOS, 0 to vdd
     - Reference clock, 98.5 to 101.5 MHz, fed through 50 ohm. The buffer has a Schmitt input with about 0.25 V of hysteresis.
   * - clk0, clk90, clk180, clk270
     - output
     - CMOS, 0 to vdd, 1.6 GHz
     - Quadrature clocks, held low while gated. Each drives the input of one sky130_fd_sc_hd__clkbuf_16 (the root of its clock tree) through about 50 fF of wire.
   * - lp, ln
     - analog
     - tank
     - Coil terminals. The coil is not part of the IP.
   * - vtune
     - analog
     - 0.45 to 1.35 V in lock
     - VCO control voltage on the loop filter, brought out for observation. Any load on it adds to C2.
   * - rst_n
     - input
     - asynchronous, active low
     - Reset of the logic. lor rises at once and gates the outputs, and the rest of the logic is reset once the gates report ``gated``.
   * - addr[2:0], wdata[7:0], we
     - input
     - reference domain
     - Register port, sampled on the rising edge of the buffered reference.
   * - rdata[7:0]
     - output
     - reference domain
     - Register read data, selected by addr without a clock.
   * - lock
     - output
     - reference domain
     - The loop is locked. It rises one reference period before the outputs are enabled, and drops at once with lor.
   * - lol
     - output
     - reference domain
     - Loss of lock, sticky until it is cleared through STATUS.
   * - lor
     - output
     - asynchronous
     - Loss of reference. It is set at once by rst_n or by the fb-domain counter and cleared in the reference domain.
   * - vdd, vss
     - supply
     - 1.8 V
     - Supply of every block.

The analog top level and the logic are joined by the nets below. The logic's outputs change on the rising edge of ``ref`` and drive static CMOS levels into the analog blocks.

.. list-table:: Nets between the analog top level and the logic
   :header-rows: 1
   :widths: 16 18 18 48

   * - Net
     - Driven by
     - Received by
     - Description
   * - ref
     - reference buffer
     - ref_clk
     - Buffered reference, the clock of the reference domain
   * - fb
     - fourth TSPC stage
     - fb
     - 100 MHz feedback, the clock of the fb domain (fb counts and the loss-of-reference counter)
   * - pe_wide
     - PFD
     - pe_wide
     - High in a period whose phase error is wider than about 150 ps at tt
   * - amp_ok
     - amplitude comparator
     - amp_ok
     - The tank amplitude has reached the regime border. Synchronised in the logic.
   * - gated
     - 270-degree gate
     - gated
     - Every output gate is closed. Synchronised in the logic.
   * - bias_en
     - logic
     - bias, enable synchroniser, gate clear
     - Enables the bias. While low it clears the synchroniser and every gate latch.
   * - vbp_bypass
     - logic
     - bias
     - Bypasses the tail bias filter, so vbp settles in tens of ns. High from reset until the loop closes, and again whenever the logic leaves lock.
   * - amp_en
     - logic
     - amplitude detector
     - Enables the peak detector, which is cleared while it is low.
   * - tail[3:0]
     - logic
     - VCO tail
     - Tail current code, five fixed units plus 0 to 15 switched units
   * - band[2:0]
     - logic
     - VCO band bank
     - Band code. A set bit removes a MIM pair from the tank, so a higher code runs faster.
   * - trim[2:0]
     - logic
     - charge pump
     - Pump trim. The pump current is 4 + trim units of about 25 uA at tt.
   * - force
     - logic
     - charge pump
     - Ties vtune to vmid (0.9 V) for band search.
   * - pump_en
     - logic
     - charge pump
     - Enables the pump. While low its switches are parked and vtune holds.
   * - out_en
     - logic
     - enable synchroniser
     - Enables the outputs.

Registers
---------

The register port is synchronous to the buffered reference. A write takes effect on the rising edge of the reference while ``we`` is high, and ``rdata`` shows the register that ``addr`` selects.

.. list-table:: Registers
   :header-rows: 1
   :widths: 8 10 24 14 44

   * - Address
     - Name
     - Fields
     - Reset
     - Description
   * - 0
     - CTRL
     - bit 0 start, bit 1 override
     - start 1, override 0
     - Clearing start gates the outputs and turns the bias off. Setting it starts the sequence from the bias step. Setting override gates the outputs and hands the tail and band codes to TAIL and BAND.
   * - 1
     - STATUS
     - bit 7 lock, bit 6 lol, bit 5 lor, bits 4:2 state, bits 1:0 error
     - lor 1, others 0
     - Read only, except that writing 1 to bit 6 clears lol.
   * - 2
     - TAIL
     - bits 3:0 tail code
     - 0
     - Reads the applied code. A write is taken only while override is set, and is applied with the outputs gated.
   * - 3
     - BAND
     - bits 2:0 band code
     - 4
     - Reads the applied code. A write is taken only while override is set, and is applied with the outputs gated.
   * - 4
     - ICP
     - bits 2:0 pump trim
     - by band
     - Pump trim of the present band, read and written through one table with an entry for each band. The defaults are 5, 5, 5, 5, 4, 4, 4, 4 for bands 0 to 7. A write acts at once.
   * - 5 to 7
     -
     -
     -
     - Read as 0.

.. list-table:: STATUS state field
   :header-rows: 1
   :widths: 10 18 72

   * - Code
     - State
     - Meaning
   * - 0
     - OFF
     - Bias off, waiting for start and for lor to clear
   * - 1
     - BIAS
     - Bias on, waiting for it to settle
   * - 2
     - TRIM
     - Tail trim in the reset band
   * - 3
     - SEARCH
     - Band search with vtune forced to vmid
   * - 4
     - RETRIM
     - Tail trim in the chosen band
   * - 5
     - ACQUIRE
     - Loop closed, waiting for lock
   * - 6
     - LOCKED
     - Locked, outputs enabled
   * - 7
     - HOLD
     - Outputs gated, codes held until ``gated`` returns, or halted after an error

.. list-table:: STATUS error field
   :header-rows: 1
   :widths: 10 18 72

   * - Code
     - Error
     - Cause
   * - 0
     - none
     -
   * - 1
     - TAIL_RANGE
     - amp_ok was high at the lowest tail code before any step (a stale detector, or a border below the lowest code), or the comparator did not trip by code 15 (or by two codes above the first border during the retrim)
   * - 2
     - BAND_RANGE
     - The nearest band misses the target count of 256 fb periods in 256 reference periods by more than 6 counts, as it must with a 110 MHz reference

After an error the sequence halts in HOLD with the outputs gated and the bias on. You restart it by clearing and setting start in CTRL, which also clears the error, or through rst_n.

Operation
---------

Start-up
~~~~~~~~

After reset, lor stays high for about 16 reference periods, and the sequencer then starts by itself because start resets to 1. Every step counts reference periods.

.. list-table:: Start-up sequence
   :header-rows: 1
   :widths: 16 64 20

   * - Step
     - Action
     - Length at 100 MHz
   * - Bias
     - bias_en rises and the tail starts at code 0.
     - 100 periods
   * - Tail trim
     - The detector is cleared for 4 periods, and the tail code steps up every 25 periods until amp_ok rises, each code read 20 periods after it is set so that vbp and the amplitude have settled. That code is the border.
     - 25 periods a code
   * - Band search
     - force holds vtune at vmid for 64 periods. A binary search over the three band bits counts fb over 256 periods for each trial, with 16 periods of settling after each band change, and the band nearest 256 counts is taken.
     - 64 + 256 and then 272 periods a trial
   * - Retrim
     - The tail code steps up from two codes below the border to two above, 25 periods a code, until amp_ok rises in the chosen band.
     - up to 5 codes
   * - Loop close
     - The band's pump trim is applied and force is held for 64 periods. vbp_bypass falls after 20 of them, and force is then released and the pump enabled.
     - 64 periods
   * - Lock detect
     - lock rises after 128 consecutive periods with pe_wide low and every 16-period window count within one of 16.
     - 128 periods or more
   * - Ungate
     - out_en rises on the next reference edge.
     -

The cold start from reset to lock takes at most 16.25, 15.79 and 16.01 us at tt, slow and fast over the three references (model bench in the CI run of eea2c3b, model with the RTL).

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

While locked, the logic raises lol when a window of 16 reference periods holds more than one fb count too many or too few, or when periods with pe_wide have outscored the clean periods by 256 (2.56 us). A reference step that the loop follows without a cycle slip does not raise lol (0.3 % and 1.5 % steps in the logic bench, and a 0.3 % step at every corner in the model bench), while a VCO held at a band end raises it after 2.58 us (logic bench). lol gates the outputs on the edge that raises it and restarts the sequence at band search with the trimmed tail. lol stays high until you write 1 to STATUS bit 6.

Loss of reference
~~~~~~~~~~~~~~~~~

Each reference edge toggles a flop whose state is sampled on fb's falling edge. When four fb periods pass without a change, lor rises. lor drops out_en, pump_en and lock at once, so the outputs are gated and the parked pump leaves vtune where it was. The flag and the gating take at most 5.9 reference periods at every corner, with the reference stopped high or low (model with the RTL). When the reference returns, lor clears after 16 reference periods and the sequence restarts at band search.

Output gating
~~~~~~~~~~~~~

out_en enters the clock domain through a three-stage synchroniser clocked by the 90-degree buffer's rail. Each output gate is a latch, transparent while its own clock is low, followed by an AND. The 0- and 90-degree gates take their enable from the synchroniser, and the 180- and 270-degree gates take it half a cycle later from a latch, so the outputs start and stop in the order 0, 90, 180 and 270 degrees within one 1.6 GHz cycle and no pulse is cut. The 270-degree gate returns ``gated`` to the logic, 2.49 to 2.58 ns after out_en falls (gate bench's settled deck at the three corners and at -40 and 125 C, extracted divider and buffers). Whenever the logic leaves lock, on reset, lol, lor, a cleared start or an override, it drops out_en first and changes tail, band and force only after ``gated`` has returned, so the VCO keeps running while the gates close. bias_en low clears the synchroniser and every gate latch at once, and the gates' clear lifts on the third clock edge after the divider runs.

Register overrides
~~~~~~~~~~~~~~~~~~

Setting override in CTRL gates the outputs. TAIL and BAND writes are then queued, and once the outputs are gated they are applied with vtune forced to vmid, after which the loop closes as in the start-up sequence. Clearing override restarts the sequence at band search, or at the tail trim if the tail has not been trimmed since the bias came up. An ICP write changes the pump trim of the present band at once, including while locked. The default trims are codes 4 and 5 and hold the bandwidth at 3.1 to 3.5 MHz at tt, so ICP can lower the loop gain by up to about 50 % or raise it by up to 22 to 38 %.

Specification
-------------

Every row of the specification's limits is given below with its figure at each corner, the margin at the worst corner and the source of the figure. The figures come from the CI run of commit eea2c3b (described under Runs) unless the source names another run; the README's Results table gives the same run. The extracted divider and buffers are Magic's extraction of the drawn cells with their parallel units merged, and every other cell is simulated from its schematic with junction areas and estimated wire loads. A row marked unmet gives its best and worst figures, and its reason is kept in ``signoff/pending``. The rows at -40 and 125 C give two figures at each corner, -40 C / 125 C.

.. list-table:: Specification rows (signoff/pll.limits.toml and signoff/divider.limits.toml)
   :header-rows: 1
   :widths: 13 12 10 10 10 19 26

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Margin at the worst corner
     - Source
   * - vco_low
     - at most 3.15 GHz
     - 3.000
     - 2.961
     - 3.041
     - 109 MHz (fast)
     - vco bench, VCO schematic loaded by the extracted divider and buffers, at 40 steps a cycle
   * - vco_high
     - at least 3.25 GHz
     - 3.365
     - 3.325
     - 3.401
     - 75 MHz (slow)
     - vco bench, as above
   * - vco_ceiling
     - at most 3.47 GHz
     - 3.365
     - 3.325
     - 3.401
     - 69 MHz (fast)
     - vco bench, as above
   * - band_overlap
     - at least 30 %
     - 76.2
     - 68.8
     - 80.8
     - 38.8 points (slow)
     - vco bench, as above
   * - trim_border
     - at most 1 step
     - 1
     - 1
     - 1
     - met at each corner, with little margin (at slow band 6 trips at code 7 against a border at 8). Off the corners' temperatures and at the crossings of the ranges the trip leaves the border by 3 to 6 codes (design guide, crossings report).
     - vco bench, as above; every band trips within one code of its border at every corner
   * - trim_border_temperature
     - at most 1 step at -40 and 125 C
     - **4** / **3**
     - **3** / 1
     - 1 / **5**
     - **unmet** by 4 steps (fast, 125 C). The lockpoint bench that the row reads is **not built**.
     - vco bench's worst band at -40 C / 125 C (``signoff sim signoff/pll.toml vco --corner C --at temp=-40,125``, cells of 8f9fe57, schematic VCO with the extracted divider and buffers). The slow corner's 125 C and the fast corner's -40 C are the corners themselves.
   * - bandwidth
     - 2.0 to 4.5 MHz
     - 3.28 to 3.68
     - 2.68 to 2.92
     - 3.18 to 4.21
     - 0.29 MHz (fast, high end)
     - model bench, model fitted to block runs with the extracted divider and buffers, at 98.5, 100 and 101.5 MHz.
   * - peaking
     - at most 1.5 dB
     - 1.04
     - 0.97
     - 1.32
     - 0.18 dB (fast)
     - model bench, as above
   * - bandwidth_temperature
     - 2.0 to 4.5 MHz at -40 and 125 C
     - **4.5 to 5.1** at -40 C
     - **4.7 to 5.2** at -40 C
     - no figure
     - **unmet**, failing at tt and slow at -40 C by up to 0.7 MHz.
     - estimates from the vco bench's Kvco at the lock point with the default trims (cells of 8f9fe57; design review, Review of the range, L23). The lockpoint bench, which will judge the row, is not built.
   * - peaking_temperature
     - at most 1.5 dB at -40 and 125 C
     - no figure
     - no figure
     - **1.49 to 1.61** at 125 C
     - **unmet**, failing at fast and 125 C by up to 0.11 dB.
     - model bench at the crossing fast_hot (ff, 125 C, 1.71 V, low passives; ``make -k -j3 crossings``, cells of 71563e4, model), and an estimate of 1.6 to 1.8 dB at fast and 125 C (L23). The lockpoint bench, which will judge the row, is not built.
   * - cold_start
     - at most 30 us
     - 16.25
     - 15.79
     - 16.01
     - 13.75 us (tt)
     - model bench, model with the RTL
   * - ref_loss
     - at most 8 periods
     - 5.95
     - 5.80
     - 5.91
     - 2.05 periods (tt)
     - model bench, model with the RTL, as above
   * - jitter
     - at most 1.5 ps rms, 10 kHz to 50 MHz
     - 0.637
     - 0.619
     - 0.710
     - 0.79 ps (fast)
     - model bench, an **estimate** from the ISF, .noise of the VCO and pump, and R1, through the fitted loop, worst of the three references
   * - runt
     - at least 281 ps
     - 297.57
     - 301.54
     - 294.88
     - 13.88 ps (fast)
     - gate bench, settled deck at 20 steps a cycle, extracted divider and buffers, at 101.5 MHz
   * - runt_temperature
     - at least 281 ps at -40 and 125 C
     - 293.81 / 303.21
     - 300.85 / 301.54
     - 294.88 / 304.39
     - 12.81 ps (tt, -40 C)
     - gate bench at -40 C / 125 C, settled deck, merged extraction of the drawn divider and buffers ; the slow corner's 125 C and the fast corner's -40 C are the corners themselves. Every point has order_ok 1 and no cold-start pulse.
   * - power
     - at most 36 mW, tt only
     - 31.69
     -
     -
     - 4.31 mW
     - loop bench in lock, extracted divider and buffers, logic not simulated (its budget is 0.5 mW), run rt1_tt at reltol 1e-4
   * - ref_spur (stretch)
     - at most -42 dBc
     - -83.06
     - -84.15
     - -97.27
     - 41.1 dB (tt)
     - pump bench, PFD, pump and filter at the balance with the VCO gain measured on transistors
   * - vco_fom (stretch)
     - at least 174 dB at 1 MHz
     - 168.1
     - 176.5
     - 162.8
     - **unmet** by 11.2 dB (fast) and 5.9 dB (tt). The bias block's term reaches the tank by a path outside the vbp filter.
     - model bench, an **estimate** from the ISF and .noise
   * - lock_typical
     - locked, tt only
     - 1
     -
     -
     - met
     - loop bench, transistors with the extracted divider and buffers, two-run method, static offset -0.46 ps (run rt1_tt, reltol 1e-4)
   * - lock_corners
     - locked
     - 1
     - 1
     - 1
     - met
     - loop bench, as above, static offsets -0.46, -5.07 and +2.57 ps (runs rt1_tt, rt1_slow and rt1_fast, reltol 1e-4)
   * - model_agreement
     - at most 20 %
     - 14.4
     - 8.9
     - 18.4
     - 1.6 points (fast)
     - loop bench, model against the same transistors after a 10 ps and then a 100 ps reference step, the worse of the two; 4.0, 2.2 and 7.8 % on the 10 ps step (runs rt1_tt, rt1_slow and rt1_fast, transistor decks at reltol 1e-4). At the default tolerance (CI run of eea2c3b) the transistor deck stalled short of the 10 ps step, 28.5 and 25.0 % at tt and fast.
   * - logic_bench
     - 0 failed checks
     - 0
     -
     -
     - met
     - logic bench, RTL
   * - logic_cases
     - at least 8 cases
     - 27
     -
     -
     - 19 cases
     - logic bench, RTL
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - met
     - Icarus reset test, RTL
   * - logic_slack_slow
     - at least 0 ns
     - 0.147
     -
     -
     - 0.147 ns
     - flow bench, routed logic at ss_100C_1v60 with a 5 % derate
   * - logic_slack_fast
     - at least 0 ns
     - 0.134
     -
     -
     - 0.134 ns
     - flow bench, routed logic at ff_n40C_1v95 with a 5 % derate
   * - logic_route
     - 0 violations
     - 0
     -
     -
     - met
     - flow bench, routed logic: router DRC, antenna and KLayout DRC
   * - divider quadrature
     - at most 2.0 deg, worst of 10 samples
     - 3.29
     - 4.65
     - 2.17
     - **unmet** by 2.65 deg (slow). Best samples 0.93, 0.94 and 0.76 deg.
     - quad bench in the drawn block's own configuration at 50 steps a cycle, extracted divider and buffers with the pre-amplifiers (3.28, 4.64 and 2.16 deg at 100 steps in the CI run of 8e101fa). The schematic gives 1.605, **2.274** and 1.315 deg worst (runs q2_tt, q2_slow and q2_fast). The buffers without pre-amplifiers gave 4.80, 5.86 and 4.17 deg (CI run of dd20369).

The jitter and vco_fom figures are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. SIGNOFF PASS needs every row met.

The drawn divider and buffers also pass their own checks in the same run: zero DRC errors with Magic's full rules and with the kit's KLayout deck, an LVS match with netgen (43 devices and 10 ports for the buffer), and the planted layout fault caught by LVS. The buffer with its pre-amplifier (layout of 1fd50a9) passes the same DRC with no error and matches with 48 devices and 10 ports, and the layout fault is still caught (``signoff run signoff/divider.toml --only drc,lvs,pex``).

Power
-----

.. list-table:: Supply power by block, in lock at tt (loop bench, extracted divider and buffers)
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Block
     - Instances
     - mW at tt
     - mW at slow
     - mW at fast
   * - Clock buffers with pre-amplifiers
     - 6
     - 17.44
     - 14.74
     - 20.92
   * - VCO
     - 1
     - 6.34
     - 5.59
     - 7.34
   * - CML divider
     - 1
     - 5.31
     - 4.02
     - 6.84
   * - Charge pump
     - 1
     - 0.79
     - 0.63
     - 1.12
   * - Bias
     - 1
     - 0.79
     - 0.68
     - 0.93
   * - TSPC dividers
     - 4
     - 0.37
     - 0.32
     - 0.43
   * - Enable synchroniser
     - 1
     - 0.35
     - 0.32
     - 0.38
   * - PFD
     - 1
     - 0.14
     - 0.13
     - 0.15
   * - Amplitude detector, reference buffer, tree load
     - 3
     - 0.04
     - 0.03
     - 0.06
   * - Logic
     -
     - not simulated
     - not simulated
     - not simulated
   * - Total
     -
     - 31.57
     - 26.47
     - 38.17

Each column is the loop bench on the cells of 9c19aa8 (runs loop_new_tt, loop_new_slow and loop_new_fast), averaged over the ten judged reference periods of its settled transistor run with a supply source for each instance. The logic is standard cells and is not in the deck, so the total leaves it out (its budget is 0.5 mW). The power row is set at tt only, and the fast corner's 38.17 mW at 1.89 V is given for information. The buffers without pre-amplifiers drew 11.56 mW and the IP 25.12 mW at tt (power bench in the CI run of dd20369).

.. list-table:: Supply power by clock buffer at tt (mW, loop bench, run loop_new_tt on the cells of 9c19aa8)
   :header-rows: 1
   :widths: 30 46 24

   * - Buffer
     - Load
     - mW
   * - clk0, clk180, clk270
     - clock-tree input
     - 3.03 each
   * - clk90
     - clock-tree input and the synchroniser on its rail
     - 3.20
   * - feed
     - first TSPC stage
     - 2.83
   * - dummy
     - gate held shut, output low
     - 2.32
   * - six buffers
     -
     - 17.44

Area
----

.. list-table:: Area by block
   :header-rows: 1
   :widths: 26 18 56

   * - Block
     - Area (um2)
     - How it was obtained
   * - C1
     - 20,000
     - Estimate of device area before layout: eight 50 by 50 um MIM capacitors. R1 and C2 add 192 um2 of resistor body and MIM.
   * - VCO
     - 11,035
     - Estimate of device area before layout: 7,489 um2 of MIM (varactor coupling, fixed tank, band bank and filter capacitors), 1,486 um2 of transistor gate and 1,916 um2 of source and drain (the junction areas of the schematic), and 144 um2 of resistor body.
   * - CML divider
     - 6,529
     - Drawn, 77.8 by 83.9 um (bounding box of the layout that ``make layout`` writes, and the area that the divider's configuration prints in the CI run)
   * - Clock buffer
     - 3,962 each, 23,775 for six
     - Drawn with its pre-amplifier, 43.4 by 91.3 um (``make layout`` of the present layout script). The buffer without a pre-amplifier is 40.0 by 67.7 um (2,711 um2, ``make layout`` of commit a159cc8).
   * - Drawn divider and buffers
     - 30,304
     - Sum of the drawn cells, before the wiring between them (22,795 um2 without the pre-amplifiers)
   * - Logic
     - 15,514
     - Placed standard-cell area, 1,930 cells of sky130_fd_sc_hd with taps and without fillers, in a die of 180.8 by 180.8 um (flow bench, routed layout). Synthesis alone gives 10,115 um2 in 1,027 cells (``make rtl``).
   * - Other analog blocks
     - not estimated
     - Reference buffer, PFD, charge pump, bias, amplitude detector, enable synchroniser, TSPC dividers and the dummy's load

The estimates of C1 and the VCO sum the areas of the devices alone, without spacing, wells, guard rings or wiring. The same count on the schematics of the drawn cells gives 931 um2 for the divider and 575 um2 for the buffer, against 6,529 and 2,711 um2 drawn (the buffer without its pre-amplifier), so a drawn block of small devices is five to seven times its device area. C1 and the VCO are mostly MIM plates, which need only their own enclosure and spacing, so their layout is expected to add less.

Plots
-----

VCO tuning curves
~~~~~~~~~~~~~~~~~

.. figure:: tuning.png
   :alt: VCO frequency against vtune for the eight bands at tt, slow and fast

   Frequency against vtune for every band at the three corners, vco bench in the CI run of commit 4f679ef (VCO schematic loaded by the extracted divider and buffers). The grey band is the lock window and the blue band the range that the reference requires.

Lock transient
~~~~~~~~~~~~~~

.. figure:: lock.png
   :alt: Phase error of the closed transistor loop at three corners and its reference step response

   Loop bench in the CI run of commit 4f679ef, all transistors with the extracted divider and buffers, at the three corners. Every corner took the two-run method, so the transistor run starts in lock at the model's offset, after the model has settled from a 0.3 rad error (970, 1350 and 870 ns at tt, slow and fast). Left, the phase error over the transistor run, with the ten judged periods shaded. The dip at slow is the pump's enable transient. Right, the response to a 100 ps reference step after the judged periods, transistors against the model.

Layout
~~~~~~

.. figure:: layout.png
   :alt: Layout of the CML divider

   The CML divider as drawn by ``make layout``.

.. figure:: layout_clkbuf.png
   :alt: Layout of the clock buffer

   The clock buffer as drawn by ``make layout``.

Phase noise by source
~~~~~~~~~~~~~~~~~~~~~

.. figure:: phase_noise.png
   :alt: Phase noise by source at tt

   Phase noise of the free-running VCO by device group and of the locked output by source (VCO, pump, R1) at tt, an estimate from the model bench's noise budget, drawn by ``doc/phase_noise.py`` (``make phase-noise-plot``) from a ``signoff sim signoff/pll.toml model --corner tt`` run. The reference buffer, PFD and dividers are not in the estimate.

The tuning and lock plots are drawn by ``doc/plots.py`` with ``--build`` set to the CI run's sign-off folder, the layout plots by ``doc/layout.py`` and the phase noise plot by ``doc/phase_noise.py``. The PNG files are generated and committed with their generators.

Crossings of the ranges
-----------------------

The specification's ranges also allow corners that CI's three do not reach. The vco, gate, quad and model benches were run once at four of them outside CI (``make crossings``), and every result, failures included, is in the crossings report. In short:

.. list-table:: Crossings (make crossings on the cells of commit 8f9fe57; model rows rerun on 71563e4, the same circuits)
   :header-rows: 1
   :widths: 22 78

   * - Crossing
     - Result
   * - ss, 1.71 V, -40 C, passives high
     - The VCO starts and meets its range rows (2.973 to 3.407 GHz, 75.3 % overlap, 0.195 V of tail headroom at code 7). This is the slow corner's process at -40 C. The drawn buffers switch there and runt_temperature is met (300.85 ps, gate bench in the CI run of eea2c3b), but the TSPC chain gives no fb edge (fb_phases 0 in both gate bench decks), so **the loop does not lock there** (failing, item fb_slow_cold). Tail trim 3 codes from the border.
   * - ff, 1.71 V, 125 C, passives low
     - VCO range and overlap, runt (291.39 ps), cold start, loss of reference and jitter met; bandwidth 2.21 to 2.48 MHz met. **Peaking 1.61 dB** (model) and tail trim 3 codes from the border. Quadrature 2.56 degrees, worst of two samples.
   * - ss, 1.80 V, 27 C, passives low
     - Every row met except tail trim (4 codes) and quadrature (5.34 degrees, worst of two samples). Peaking 1.35 dB, no cold-start pulse.
   * - ff, 1.80 V, 27 C, passives high
     - Every row met except tail trim (6 codes) and quadrature (4.31 degrees, worst of two samples).

Each miss has its own row in ``signoff/pending``.

Planted faults
--------------

Four faults are planted to show that the checks catch a slip that a designer could make. Each is a patch that signoff applies to a copy of the project after its other checks.

.. list-table:: Planted faults
   :header-rows: 1
   :widths: 50 50

   * - Fault
     - Caught by
   * - The loss-of-reference counter clocked from the reference
     - logic bench
   * - The Q latch's data pair swapped at the trunks of the drawn divider
     - LVS
   * - The clock-tree input's wire typed ten times too large
     - runt row (gate bench): 131.29 ps at tt against 281 on a patched copy (schematic of fc12a97, with the pre-amplifiers), and 241.18 ps in the CI run of 46b50ad
   * - The synchroniser's last slave clocked on its master's phase
     - runt row (gate bench): 63.45 ps at fast against 281 on a patched copy with the former buffers (extracted). With the pre-amplifiers the merged extraction gives 63.13 ps at slow and 248.26 ps at fast (runs fe2_slow and fe2_fast), so the runt row catches it; the schematic of fc12a97 gave no runt (281.86 ps at worst), only order_ok 0.

Runs
----

The CI run of commit eea2c3b is one ``.ci/run`` on a clean clone with an empty home, which took 3,243 s (54.1 minutes) on eight cores. Every bench simulated the merged extraction of the drawn divider and of the buffers, and every other cell from its schematic. The IP's configuration ended SIGNOFF OPEN with 21 of its 25 rows met (model_agreement and the three rows of the lockpoint bench open) and its three planted faults caught in 335 s, and the drawn block's configuration ended SIGNOFF OPEN with quadrature open. Every loop run took the two-run method.

The runs rt1_tt, rt1_slow and rt1_fast are single runs of the loop bench (``signoff sim signoff/pll.toml loop --corner C``) with its transistor decks at reltol 1e-4, as the present tree has them, and give the loop rows: lock, power and model_agreement. They took 3,605, 3,271 and 4,745 CPU s, of which the closed runs took 2,291, 2,123 and 2,941.

Corner crossings
================

The sign-off corners pair slow transistors with a hot die, the low supply and high resistors and capacitors, and fast transistors with a cold die, the high supply and low passives. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, process ss to ff, resistors and capacitors low to high) also allow the crossings below, and its section on the loop's blocks asks for each block's shortest bench to be run once at them before the corners count as closed. These runs are made outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_passives_low
     - ss
     - 1.80 V
     - 27 C
     - low
   * - ff_passives_high
     - ff
     - 1.80 V
     - 27 C
     - high

Running the sweep
-----------------

``sweeps/crossings.toml`` includes ``signoff/pll.toml`` and the four crossings as corners from ``sweeps/crossing_corners.toml``, so every bench sees the same cells, the same merged extraction of the divider and buffers, and the same limits as in CI. Quadrature is judged in the divider's configuration alone, so the quad bench runs from ``sweeps/crossings_divider.toml``, which includes ``signoff/divider.toml`` and the same corners. Both sit outside ``signoff/``, so CI never runs them. Draw and extract the drawn cells first, then run the sweep:

.. code-block:: sh

   make merged
   make -k -j2 crossings

``make crossing-slow_cold`` runs one crossing, and ``make crossing-slow_cold-vco`` one bench at one crossing. Each run is ``signoff sim sweeps/crossings.toml BENCH --corner CROSSING``, and for the quad bench ``signoff sim sweeps/crossings_divider.toml quad --corner CROSSING --samples 2`` (``QUAD_SAMPLES``). Its output goes to ``build/crossings/CROSSING/BENCH.log`` and its decks and tables to ``build/crossings/CROSSING/BENCH/``, and ``build/crossings/runs.txt`` holds the start, end and exit status of every run. A run whose rows are missed exits with status 1, so ``-k`` keeps the others going.

The model bench starts three decks at once in its characterisation. To hold the whole sweep to two simulations at a time on a shared machine, every ngspice of the sweep goes through ``sweeps/bin/ngspice``, which waits in a queue for one of ``SWEEP_SLOTS`` slots (2 by default) before it starts the simulator. The wait adds wall time only, and each bench's own CPU figure is unchanged.

Results
-------

Every figure below comes from one run of ``make -k -j3 crossings SWEEP_SLOTS=8`` started on 2026-12-24 at 23:55 UTC, on the benches and cells of commit 8f9fe57: the low-threshold VCO core behind the vbp filter, the amplitude threshold raised with the band, and the AC-coupled output buffers with their narrowed output stages and the dummy's gate shut. The VCO, bias and other undrawn blocks are schematics, and the divider and its buffers are the merged extraction of their layout (``make merged``). In that run the model bench stopped at every crossing, since its pump decks did not yet give the bias its new band pins, so the model rows come from a rerun of the four model runs (``make -k -j4 crossing-CROSSING-model ...``) on commit 71563e4, which fixes those decks and changes no circuit. The model rows come from the behavioural loop fitted to that run's block decks. Eight ngspice slots were shared, for the first half hour, with four vco runs at the corners' other temperatures (design guide). The times are the start and end of each run (UTC, 2026-12-24 to 25), and the CPU is the bench's own bench_cpu_s or cpu_s (both samples added for quad). A run that stopped prints no CPU figure. The quad rows are the worst of two mismatch samples, while the quadrature row is judged on ten at the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figure
     - Limit
     - Value
     - Met, and notes
     - Run (UTC), CPU
   * - slow_cold
     - vco
     - f_low_ghz, f_high_ghz
     - at most 3.15, at least 3.25 and at most 3.47 GHz
     - 2.973, 3.407
     - met
     - 23:55 to 00:14, 1,489 s
   * - slow_cold
     - vco
     - overlap_pct
     - at least 30 %
     - 75.3
     - met
     - the same run
   * - slow_cold
     - vco
     - trim_offset_steps
     - at most 1
     - 3 (not met)
     - trip less border -3, -2, -2, 0, -1, +1, 0, +2 in bands 0 to 7; the border falls from code 12 to 9
     - the same run
   * - slow_cold
     - vco
     - tail_headroom_code7_v
     - design aim, at least 0.150 V
     - 0.195
     - met
     - the same run
   * - slow_cold
     - gate
     - min_phase_ps
     - at least 281 ps
     - not measured
     - no output has a whole phase: the buffers do not switch
     - 00:15 to 00:24, no CPU figure
   * - slow_cold
     - model
     - every row
     -
     - not measured
     - the divider deck gives no fb edge: the feed buffer does not switch
     - 00:49 to 00:54, no CPU figure
   * - slow_cold
     - quad
     - error_deg
     - at most 2.0 deg
     - not measured
     - both samples stop with too few output edges
     - 00:27 to 00:37, no CPU figure
   * - fast_hot
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 3.050, 3.349
     - met
     - 23:55 to 00:15, 1,475 s
   * - fast_hot
     - vco
     - overlap_pct
     - at least 30 %
     - 72.2
     - met
     - the same run
   * - fast_hot
     - vco
     - trim_offset_steps
     - at most 1
     - 3 (not met)
     - trip 2 to 3 codes below the border in every band
     - the same run
   * - fast_hot
     - gate
     - min_phase_ps
     - at least 281 ps
     - 291.39
     - met, order_ok 1, cold_pulses 0
     - 00:15 to 00:25, 368 s
   * - fast_hot
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 2.21 to 2.48
     - met
     - 00:49 to 01:10, 2,241 s
   * - fast_hot
     - model
     - peaking_db
     - at most 1.5 dB
     - 1.61 (not met)
     - 1.54, 1.61 and 1.49 dB at 98.5, 100 and 101.5 MHz
     - the same run
   * - fast_hot
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 15.32, 5.83
     - met
     - the same run
   * - fast_hot
     - model
     - jitter_ps, vco_fom_db
     - at most 1.5 ps, stretch at least 174 dB
     - 0.356, 172.5
     - jitter met, vco_fom missed
     - the same run
   * - fast_hot
     - quad
     - error_deg
     - at most 2.0 deg
     - 2.56 (not met)
     - samples 1.21 and 2.56
     - 00:27 to 00:37, 219 s
   * - ss_passives_low
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 3.063, 3.380
     - met
     - 23:55 to 00:15, 1,578 s
   * - ss_passives_low
     - vco
     - overlap_pct
     - at least 30 %
     - 75.9
     - met
     - the same run
   * - ss_passives_low
     - vco
     - trim_offset_steps
     - at most 1
     - 4 (not met)
     - trip 3 to 4 codes below the border in every band
     - the same run
   * - ss_passives_low
     - gate
     - min_phase_ps
     - at least 281 ps
     - 298.95
     - met, order_ok 1, cold_pulses 0
     - 00:24 to 00:29, 325 s
   * - ss_passives_low
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 3.11 to 3.38
     - met
     - 00:49 to 01:09, 2,404 s
   * - ss_passives_low
     - model
     - peaking_db
     - at most 1.5 dB
     - 1.35
     - met, 1.27, 1.35 and 1.27 dB at 98.5, 100 and 101.5 MHz
     - the same run
   * - ss_passives_low
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 17.57, 5.90
     - met
     - the same run
   * - ss_passives_low
     - model
     - jitter_ps, vco_fom_db
     - at most 1.5 ps, stretch at least 174 dB
     - 0.414, 172.8
     - jitter met, vco_fom missed
     - the same run
   * - ss_passives_low
     - quad
     - error_deg
     - at most 2.0 deg
     - 5.34 (not met)
     - samples 1.99 and 5.34
     - 00:27 to 00:33, 263 s
   * - ff_passives_high
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 2.937, 3.329
     - met
     - 00:14 to 00:27, 1,701 s
   * - ff_passives_high
     - vco
     - overlap_pct
     - at least 30 %
     - 72.9
     - met
     - the same run
   * - ff_passives_high
     - vco
     - trim_offset_steps
     - at most 1
     - 6 (not met)
     - trip 3 to 6 codes above the border in every band
     - the same run
   * - ff_passives_high
     - gate
     - min_phase_ps
     - at least 281 ps
     - 301.14
     - met, order_ok 1, cold_pulses 0
     - 00:25 to 00:31, 378 s
   * - ff_passives_high
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 2.84 to 4.07
     - met
     - 00:49 to 01:10, 2,599 s
   * - ff_passives_high
     - model
     - peaking_db
     - at most 1.5 dB
     - 0.96
     - met, 0.96, 0.86 and 0.78 dB at 98.5, 100 and 101.5 MHz
     - the same run
   * - ff_passives_high
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 17.52, 5.89
     - met
     - the same run
   * - ff_passives_high
     - model
     - jitter_ps, vco_fom_db
     - at most 1.5 ps, stretch at least 174 dB
     - 0.549, 164.7
     - jitter met, vco_fom missed
     - the same run
   * - ff_passives_high
     - quad
     - error_deg
     - at most 2.0 deg
     - 4.31 (not met)
     - samples 1.33 and 4.31
     - 00:33 to 00:39, 216 s


Findings
--------

Slow and cold: the VCO starts with the low-threshold core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the former standard-threshold core the tank stopped crossing zero about 20 ns into every band's run at ss, -40 C and 1.71 V, and the VCO drew 0.30 to 0.37 mA whatever the tail code. A DC sweep of the VCO and the bias put the tail's drain 18 mV under the supply at code 7, so the NMOS Vgs and PMOS Vsg of the pairs took the whole supply and the core, not the DAC, set the current. The pairs are now low-threshold devices (nfet_01v8_lvt 80/0.15 um and pfet_01v8_lvt 160/0.35 um), and the tail keeps 0.195 V at code 7 there (``tail_headroom_code7_v``). The tank runs in every band, and the band plan covers 2.973 to 3.407 GHz.

Slow and cold: the drawn buffers do not switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold the gate bench finds no output with a whole phase, both quad samples stop with too few output edges, and the model bench's divider deck gives no fb edge. In that deck the CML divider is driven by a 3.2 GHz clock of 1.4 V peak to peak through 100 ohm a side, and it divides: its I outputs are 0.59 V peak to peak apart over the last 22 ns. The feed buffer's output stays at 0 V. A scratch 8 ns run of the same deck with the buffer's nodes measured shows why: the first-stage inverter, self-biased at 0.77 V, swings only 0.52 to 0.92 V at 1.6 GHz, because at ss, -40 C and 1.71 V its nfet and pfet both sit near threshold at the trip point and give little gain. The wide inverters, with side A's skew and the weak cross-coupled pair, then stay with a1 low (under 0.33 V) and b1 high (over 1.32 V), and the clock rail never switches. Low-threshold pfets are modelled only from L = 0.35 um and would cost about five times the area, so the fix is a CML pre-amplifier ahead of each slicer (design review, Review of the range, L21; item pll:spec:runt_temperature). Earlier, on the schematic buffers, the gate bench met the row at this crossing (297.22 ps, order_ok 1 and no pulse during the cold start, cells of commit 6575f75), after the enable path was sized about 3:1 and the synchroniser given a third stage, because at ss, -40 C and 1.71 V a pfet gives about a quarter of an nfet's current.

Tail trim against the border
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim meets the border within one code at the three sign-off corners with the threshold raised with the band, and misses at every crossing: 3 codes at slow_cold, 3 at fast_hot, 4 at ss_passives_low and 6 at ff_passives_high. With low passives the beta multiplier's resistor sets more current per code, the amplitude at each code is higher, and the comparator trips 2 to 4 codes below the border in every band (fast_hot, ss_passives_low). With high passives and fast transistors it trips 3 to 6 codes above the border (ff_passives_high). At slow_cold the border falls from code 12 in band 0 to 9 in band 7 while the band-switched threshold rises, so the trip runs from 3 codes below the border to 2 above it. vth follows the transistors' headroom and the band, but not the tail current that the passives set, and not the temperature at the rate that the border does (design guide, VCO). The design failures give the attempts. A threshold of fixed levels cannot follow a border that the passives, the temperature and the band move at once, and the next design finds the border in the sequencer from the amplitude's gain per code step, as the bench defines it (items crossing_trim_border and pll:spec:trim_border_temperature).

Fast and hot: loop peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and 1.71 V the lock points sit where Kvco is only -78 to -115 MHz/V, so with the default pump trims the loop gain is low and the zero of R1 and C1 sits close under the bandwidth. The model gives 2.21 to 2.48 MHz, met, and 1.54, 1.61 and 1.49 dB of peaking at 98.5, 100 and 101.5 MHz, over 1.5 dB at the first two. A three-unit pump with a larger R1 met the row here but left the whole transistor loop at tt outside the lock window, and was not kept (item crossing_fast_hot_loop). ss_passives_low now meets the peaking row with 0.15 dB to spare and ff_passives_high with 0.54 dB.

Cold start
~~~~~~~~~~

No output pulses during the cold start at fast_hot, ss_passives_low and ff_passives_high on the drawn clock path (cold_pulses 0), with every gate latch reset while clear_n is low and clear_n released on the third rail edge after bias_en. An earlier run at ss_passives_low, before that reset, saw one pulse on clk270 before out_en first rose.

Quadrature
~~~~~~~~~~

With two samples each, the worst errors are 2.56, 5.34 and 4.31 degrees at fast_hot, ss_passives_low and ff_passives_high, and the best 1.21, 1.99 and 1.33 degrees, in line with the sign-off corners, where ten samples miss 2.0 degrees (item divider:spec:quadrature). The buffers' delay spread is the cause, as at the sign-off corners.

VCO noise
~~~~~~~~~

The model bench's vco_fom, a stretch row, is 172.5, 172.8 and 164.7 dB at fast_hot, ss_passives_low and ff_passives_high against 174 dB, while jitter meets its row with 0.356 to 0.549 ps. The bias block's term reaches the tank by a path outside the vbp filter (item vco_fom).

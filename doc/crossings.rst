Corner crossings
================

The sign-off corners pair slow transistors with a hot die, the low supply and high resistors and capacitors, and fast transistors with a cold die, the high supply and low passives. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, process ss to ff, resistors and capacitors low to high) also allow the crossings below, and its section on the loop's blocks asks for each block's shortest bench to be run once at them before the corners count as closed. These runs are made outside CI. The gate and quad runs below are of the clock buffers before their output stages were narrowed and the dummy's gate shut, and the crossings have not been run again since that change.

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

The vco rows come from runs on 2026-12-24 of the benches and cells of commit 8a92b35, with the low-threshold VCO core. Each is the schematic VCO, bias and detector with the merged extraction of the divider and buffers. At fast_hot, ss_passives_low and ff_passives_high the run is ``make crossing-CROSSING-vco`` (``signoff sim sweeps/crossings.toml vco --corner CROSSING``). The slow_cold row is the -40 C deck of ``signoff sim signoff/pll.toml vco --corner slow --at temp=-40,125``, which has the crossing's models, supply, temperature and passives. The crossing's own run through ``sweeps/crossings.toml`` was stopped before it finished, so that the corner and temperature runs fitted on four cores, and was not made again. Every other figure comes from one run of ``signoff sim sweeps/crossings.toml BENCH --corner CROSSING`` on 2026-12-23, with the benches and cells of commit aee0a5d. The VCO, the bias and the other undrawn blocks are schematics, and the divider and its buffers are the merged extraction of their layout (``make merged``). The model rows come from the behavioural loop fitted to those block runs. The times are the start and end of each run, and the CPU is the bench's own cpu_s or bench_cpu_s (both samples added for quad). A run that stopped prints no CPU figure. The jitter and vco_fom rows print no figure at any crossing, because the noise budget is not built yet (noise_budget in ``signoff/pending``).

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
     - met, see the note on the vco rows
     - the slow corner's -40 C run, 1,518 s
   * - slow_cold
     - vco
     - overlap_pct
     - at least 30 %
     - 75.2
     - met
     - the same run
   * - slow_cold
     - vco
     - trim_offset_steps
     - at most 1
     - 1
     - met, trip at or one code below the border
     - the same run
   * - slow_cold
     - gate
     - min_phase_ps
     - at least 281 ps
     - not measured
     - ngspice error in the operating point
     - 16:12 to 16:18, no CPU figure
   * - slow_cold
     - model
     - every row
     - 
     - not measured
     - the band scan finds no oscillation
     - 16:21 to 16:23, no CPU figure
   * - slow_cold
     - quad
     - error_deg
     - at most 2.0 deg
     - 11.80 (not met)
     - sample 1; sample 2 stops with too few edges
     - 16:47 to 16:53, 60 s (sample 1)
   * - fast_hot
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 3.050, 3.348
     - met
     - 09:29 to 10:02, 1,313 s
   * - fast_hot
     - vco
     - overlap_pct
     - at least 30 %
     - 72.0
     - met
     - the same run
   * - fast_hot
     - vco
     - trim_offset_steps
     - at most 1
     - 3 (not met)
     - trip 2 to 3 codes below the border
     - the same run
   * - fast_hot
     - gate
     - min_phase_ps
     - at least 281 ps
     - 302.62
     - met, order_ok 1, no cold pulse
     - 16:14 to 16:18, 245 s
   * - fast_hot
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 1.95 to 2.51 (not met)
     - 1.95 MHz at 101.5 MHz
     - 16:22 to 16:47, 1,457 s
   * - fast_hot
     - model
     - peaking_db
     - at most 1.5 dB
     - 1.76 (not met)
     - 1.48, 1.62 and 1.76 dB at 98.5, 100 and 101.5 MHz
     - the same run
   * - fast_hot
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 18.05, 5.76
     - met
     - the same run
   * - fast_hot
     - quad
     - error_deg
     - at most 2.0 deg
     - 3.69 (not met)
     - samples 1.70 and 3.69
     - 16:53 to 16:55, 124 s
   * - ss_passives_low
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 3.063, 3.379
     - met
     - 09:29 to 09:59, 1,498 s
   * - ss_passives_low
     - vco
     - overlap_pct
     - at least 30 %
     - 75.8
     - met
     - the same run
   * - ss_passives_low
     - vco
     - trim_offset_steps
     - at most 1
     - 4 (not met)
     - trip 4 codes below the border in every band
     - the same run
   * - ss_passives_low
     - gate
     - min_phase_ps
     - at least 281 ps
     - 304.81
     - met, but one cold pulse on clk270
     - 16:18 to 16:21, 204 s
   * - ss_passives_low
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 2.70 to 3.08
     - met
     - 16:23 to 16:45, 1,337 s
   * - ss_passives_low
     - model
     - peaking_db
     - at most 1.5 dB
     - 1.47
     - met, with 0.03 dB to spare
     - the same run
   * - ss_passives_low
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 17.38, 5.84
     - met
     - the same run
   * - ss_passives_low
     - quad
     - error_deg
     - at most 2.0 deg
     - 4.30 (not met)
     - samples 1.40 and 4.30
     - 16:55 to 16:59, 119 s
   * - ff_passives_high
     - vco
     - f_low_ghz, f_high_ghz
     - as above
     - 2.937, 3.328
     - met
     - 09:29 to 10:00, 1,468 s
   * - ff_passives_high
     - vco
     - overlap_pct
     - at least 30 %
     - 72.8
     - met
     - the same run
   * - ff_passives_high
     - vco
     - trim_offset_steps
     - at most 1
     - 5 (not met)
     - trip 3 to 5 codes above the border
     - the same run
   * - ff_passives_high
     - gate
     - min_phase_ps
     - at least 281 ps
     - 299.93
     - met, order_ok 1, no cold pulse
     - 16:18 to 16:22, 209 s
   * - ff_passives_high
     - model
     - bw_mhz
     - 2.0 to 4.5 MHz
     - 2.75 to 3.06
     - met
     - 16:45 to 17:02, 1,425 s
   * - ff_passives_high
     - model
     - peaking_db
     - at most 1.5 dB
     - 0.98
     - met
     - the same run
   * - ff_passives_high
     - model
     - cold_start_us, ref_loss_periods
     - at most 30 us, at most 8
     - 16.43, 5.84
     - met
     - the same run
   * - ff_passives_high
     - quad
     - error_deg
     - at most 2.0 deg
     - 6.58 (not met)
     - samples 4.29 and 6.58
     - 16:59 to 17:01, 115 s

.. list-table::
   :header-rows: 1

   * - Crossing
     - CPU of vco, gate, model and quad on 2026-12-23, with the former VCO core
   * - slow_cold
     - 60 s for the one quad sample that ran, and 27 minutes of wall time for the three runs that stopped
   * - fast_hot
     - 3,173 s
   * - ss_passives_low
     - 2,914 s
   * - ff_passives_high
     - 2,970 s


Findings
--------

Slow and cold: the VCO starts with the low-threshold core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the former standard-threshold core the tank stopped crossing zero about 20 ns into every band's run at ss, -40 C and 1.71 V, and the VCO drew 0.30 to 0.37 mA whatever the tail code. A DC sweep of the VCO and the bias put the tail's drain 18 mV under the supply at code 7, so the NMOS Vgs and PMOS Vsg of the pairs took the whole supply and the core, not the DAC, set the current. The pairs are now low-threshold devices (nfet_01v8_lvt 80/0.15 um and pfet_01v8_lvt 160/0.35 um), and the tail keeps 0.195 V at code 7 there (``tail_headroom_code7_v``). The tank runs at tail code 0 in every band, with 0.76 mA and 0.12 V of differential amplitude in band 0, and the band plan covers 2.973 to 3.407 GHz. The gate, model and quad benches have not been run again at this crossing with the new core.

Slow and cold: gate bench timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gate bench starts with bias_en low, and here it first stopped while ngspice solved the operating point, on ``1.94109e+204, 2 out of range for ^`` in the body of XRH2, the xhigh_po resistor of the amplitude threshold in the bias. The error comes from the direct Newton pass, and gmin stepping then finds the operating point, so the bench now starts with gmin stepping. With the output gates fed from the synchroniser in one hop, the bench then ran to its end but gave 48.12 ps and order_ok 0 (cells of commit 4b322a3). At ss, -40 C and 1.71 V a pfet gives about a quarter of an nfet's current (98 against 367 uA/um at vdd/2), so the synchroniser changed ea 360 ps after rail90 rose, against 183 ps at slow, and clk0's first pulse was cut. With the enable path sized about 3:1 and a third synchroniser stage (cells of commit 6575f75, buffer from its schematic), this crossing gives 297.22 ps, order_ok 1 and no pulse during the cold start, with ena and enb at least 151 ps inside their windows. The TSPC chain gives no fb phase at this crossing (fb_phases 0), which no other bench has looked at yet.

Slow and cold: quadrature
~~~~~~~~~~~~~~~~~~~~~~~~~

The quad bench drives the divider with its own clock, so it runs without the VCO. Its first sample gives 11.80 degrees and its second stops with too few output edges for a duty measurement, so at this crossing the extracted divider and buffers no longer pass the 1.6 GHz clocks cleanly. The runs do not show which stage gives up first.

Tail trim against the border
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The low-threshold core's amplitude bends over gradually, and the bench's border sits at code 7 in nearly every band at every crossing (6 in one band at ff_passives_high, 8 and 9 at slow_cold). The threshold is 0.557 of vsat, which follows the transistors and the temperature but not the tail current that the resistors set through the bias. With low passives the current per code is high and the comparator trips at codes 3 to 5, 2 to 4 codes below the border, at fast_hot and ss_passives_low. With high passives and fast transistors it trips at codes 10 to 12, 3 to 5 codes above it, at ff_passives_high. At slow_cold it trips at the border or one code below it. Short tail sweeps of bands 0 and 7 put the border amplitude at 0.89 V at slow_cold and 1.33 V at ss_passives_low, set by the tail current and the tank's loss, and no weighted mean of the bias's levels and a tail finger's current through poly holds one code at both passive crossings (the design failures give the attempts).

Fast and hot: loop bandwidth and peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and 1.71 V the lock points sit where Kvco is only -89 to -103 MHz/V, and the default pump trims of those bands (code 0 and 1) leave the loop gain low. The model then gives 1.95 MHz of bandwidth and 1.76 dB of peaking at 101.5 MHz, and 1.62 dB at 100 MHz. The vco bench at this crossing asks for trims 4 to 6, so a trim set from the measured gain, or a Kvco that varies less over the corners, would bring the loop back. Note that ss_passives_low meets the peaking row with only 0.03 dB to spare.

Passives low: a pulse during the cold start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_passives_low the gate bench saw one pulse on clk270 between the clock's start and the first rise of out_en, while the outputs must stay gated. It was not a runt (min_phase_ps was 304.81 ps), and the fast corner of CI showed the same kind of pulse on clk180 and clk270. Every gate latch is now reset while clear_n is low, and clear_n rises on the third rising edge of rail90, so the same crossing gives no pulse, 304.90 ps and order_ok 1 (cells of commit 6575f75, buffer from its schematic).

Quadrature at the other crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With two samples each, the worst errors are 3.69, 4.30 and 6.58 degrees at fast_hot, ss_passives_low and ff_passives_high, in line with the 4.45 to 6.02 degrees of CI's ten samples at tt, slow and fast. The buffers' delay spread is the cause, as at the sign-off corners.


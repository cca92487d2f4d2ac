# Prairie-Strobe

Prairie-Strobe is a 3.2 GHz LC clock PLL for the DDR PHY of a memory controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It multiplies a 100 MHz reference (98.5 to 101.5 MHz) by 32 and divides the VCO by 2 in a CML divider, which gives four quadrature clocks at 1.6 GHz. The VCO tail is trimmed to the border of the oscillator's current- and voltage-limited regimes, where the amplitude stops growing with current, so the tank runs at its best phase noise for the current it draws. A peak detector and a comparator with a threshold taken from a replica of the tail's headroom report that border.

```
 ref_in --50R--> refbuf --> PFD ==up/dn==> CP --vtune--+--> VCO <== coil (pi model, outside the IP)
                            ^  |pe_wide       |         |    |  ^ band[2:0]  tail[3:0]
                            |  v           LF (R1 C1 || C2)   |  |
                            |  logic                          peak det + comp --> amp_ok
                            |                                 v
  fb (100 MHz) <-- TSPC /2 x4 <-- feed buf <-- CML /2 (I/Q, 1.6 GHz) --> 4 x clkbuf (convert, gate, drive)
                                    dummy buf on Q                        clk0 clk90 clk180 clk270
  bias (beta multiplier + start-up, pump reference V/R, vmid, varactor bias, amplitude threshold)
```

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file, and `ip/pll.spice` only instantiates them. The coil (`ip/coil.spice`) is a pi model of 1.5 nH with Q = 10 at 3.2 GHz and sits outside the IP. The logic under `rtl/` (SystemVerilog, synthesised to sky130_fd_sc_hd) holds the start-up sequencer, lock and loss-of-lock detection, the loss-of-reference counter and the register block. The behavioural loop under `model/` (an OpenVAF oscillator, an XSPICE PFD, a behavioural pump and the real RTL through d_cosim in Icarus) is fitted to block runs at each corner.

## Results

Every figure below says whether it comes from a schematic simulation (transistors with junction areas and estimated wire loads), from the extracted layout of the divider and buffers, or from the model fitted to such runs. The full list of rows that are not met or not built is `signoff/pending`, which CI prints.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| vco_low | at most 3.15 GHz | 3.005 | 2.973 | 3.056 | bench `vco`, extracted divider and buffers |
| vco_high | at least 3.25 GHz | 3.378 | 3.361 | 3.419 | bench `vco`, extracted divider and buffers |
| vco_ceiling | at most 3.47 GHz | 3.378 | 3.361 | 3.419 | bench `vco`, extracted divider and buffers |
| band_overlap | at least 30 % | 74.6 | 66.5 | 79.5 | bench `vco`, extracted divider and buffers |
| trim_border | at most 1 step | 1 | 2 (not met) | 1 | bench `vco`, extracted divider and buffers |
| bandwidth | 2.0 to 4.5 MHz | 2.79 to 3.35 | 2.33 to 2.71 | 3.22 to 4.08 | bench `model`, model fitted to the extracted divider and buffers, over 98.5, 100 and 101.5 MHz |
| peaking | at most 1.5 dB | 1.16 | 1.07 | 1.31 | bench `model`, model fitted to the extracted divider and buffers |
| cold_start | at most 30 us | 15.18 | 15.96 | 18.06 | bench `model`, model with the RTL, fitted to the extracted divider and buffers |
| ref_loss | at most 8 periods | 5.89 | 5.78 | 5.94 | bench `model`, model with the RTL, fitted to the extracted divider and buffers |
| lol_on_step (0.3 % step in lock) | | 0 | 0 | 0 | bench `model`, model with the RTL, fitted to the extracted divider and buffers |
| runt | at least 281 ps | 305.56 | 76.23 (not met) | 229.44 (not met) | bench `gate`, extracted divider and buffers, at 101.5 MHz |
| lock_typical, lock_corners | locked | 1 | 1 | 1 | bench `loop`, transistors with the extracted divider and buffers, two runs at every corner |
| model_agreement | at most 20 % | 8.4 | 4.8 | 11.1 | bench `loop`, model against transistors with the extracted divider and buffers |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 26, 0 | | | bench `logic`, RTL |
| quadrature | at most 2.0 deg, worst of 10 samples | 5.51 (not met) | 6.02 (not met) | 4.45 (not met) | bench `quad`, extracted divider and buffers |
| power | at most 36 mW | 34.14 | | | bench `power`, transistors with the extracted divider and buffers, logic not simulated |

Every figure except the slow column of the model rows comes from one `.ci/run` of commit 4f679ef on a clean clone with an empty home, which simulated the merged extraction of the drawn divider and buffers in every bench (3,169 s). In that run the model bench stopped at the slow corner, because the fit put the 98.5 MHz lock point in a band that the characterisation had not measured. The slow column of the model rows comes from one run of `signoff sim signoff/pll.toml model --corner slow` of commit 5ca2715 on a clean clone (1,321 CPU s), which simulated the same merged extraction, after the fix (the nearest measured band serves, and the bench prints it).

The tank's fixed capacitance is a mix of MIM and accumulation-mode PMOS, sized so their corner trends cancel, and the top band's highest frequency moves by 1.7 % from the slow to the fast corner. The varactor is three slices whose gates sit at vss, vvar and about vvar + 0.65 V. Kvco at vtune 0.45, 0.9 and 1.35 V is -86 to -93, -145 to -175 and -101 to -118 MHz/V over the bands at tt, against the plan's -100 to -150 MHz/V (bench `vco`, schematic). The tail trips the comparator at 3.0 mA at tt, and the VCO draws 4.5 mA at full scale.

The pump delivers 320.9 uA at tt with up and dn within 0.5 % over vtune 0.45 to 1.35 V (1.5 % at the slow corner), and holds Icp times R1 within 1.1 % over the corners, so Icp itself follows R1 (268.6 uA at slow, 387.2 uA at fast). A disabled pump leaks under 0.1 nA while the PFD switches (`benches/pump_check.tcl`, schematic).

### Loop gain

The figures in this section and the next two come from the last whole CI run, made on the schematics before the divider and buffers were drawn, unless a row says otherwise.

The model's loop gain is the transistors' at the lock point. Its Kvco in each band that holds a lock point comes from the VCO started at that band's trip code, with the divider, buffers, TSPC stages and clock-tree loads of the top level and the loop filter on vtune. Each start runs 31 ns from the operating point with the divider's outputs balanced, as the loop bench's decks start, and its frequency is taken over the last 32 cycles, where the loop bench's probe reads it. Starts at the lock vtune and 50 mV either side give the frequency, Kvco and curvature at the lock point, and one at vcentre gives the frequency that band search sees. The band's curve in the oscillator is a quadratic about its lock vtune that holds the lock point's frequency and Kvco and passes through the frequency at vcentre. Bands without a lock point keep a quadratic about vcentre, fitted from 0.4 to 1.4 V to the vtune ramp at tail code 7. The starts are short because the tank's frequency at a fixed vtune creeps for hundreds of ns after it starts (about +590 ppm from 25 to 160 ns in band 4 at tt), and because the filter's vtune sags by 3.5 to 5 mV while the tank starts, each point's vtune is the varactor feed's mean over its window and the transistor preset is raised by the band's mean sag.

The PFD and pump deliver more charge per unit phase error in the loop than their DC current, and more while fb lags than while it leads. The model bench measures this in eleven balance decks, each a reference through 50 ohm and the buffer, fb from a TSPC stage, the PFD, the pump at the lock band's trim with its bias, the filter and the varactor feed, with fb at its own phase about the balance. The charge a period is read from the drift of C1 and vtune over four periods, with the capacitances from an AC run of the filter at 1 kHz. The zero of the charge is the static offset, and the slope through the charges 20 to 80 ps either side of it is the pump's effective current for that sign. The model's pump takes these currents, referred to trim 4 through the DC deck's trim step, and the same decks run on the model's own PFD and pump check it within 0.9 % at every corner (scratch runs at trim 4).

| Figure at trim 4 (model bench, schematic) | tt | slow | fast |
|---|---|---|---|
| DC current, up and dn | 320.9 and 320.2 uA | 268.7 and 268.1 uA | 387.0 and 385.8 uA |
| Charge per unit phase error, lag (up) | 471.1 uA | 413.8 uA | 577.3 uA |
| Charge per unit phase error, lead (dn) | 380.5 uA | 346.1 uA | 436.7 uA |

With the loop gain so fitted, the default pump trims by band are 1, 1, 0, 0, 0, 0, 0, 0 for bands 0 to 7, which hold the bandwidth near 3 MHz at tt and within 2.2 to 4.1 MHz at every corner and reference. Code 0 is the lowest, so the ICP register can raise the gain but not lower it (item icp_range in `signoff/pending`).

| At 98.5, 100 and 101.5 MHz (model bench, model) | tt | slow | fast |
|---|---|---|---|
| band | 2, 4, 5 | 3, 4, 6 | 1, 2, 4 |
| pump trim | 0, 0, 0 | 0, 0, 0 | 1, 0, 0 |
| Kvco at the lock point (MHz/V) | -154.7, -152.7, -169.3 | -127.4, -137.4, -127.9 | -156.1, -180.3, -180.9 |
| pump current in the model (uA) | 230.6, 230.2, 230.4 | 198.7, 199.3, 197.1 | 335.2, 270.0, 269.7 |
| bandwidth (MHz) | 3.01, 2.97, 3.31 | 2.55, 2.77, 2.54 | 3.72, 3.45, 3.47 |
| peaking (dB) | 1.10, 1.12, 1.04 | 1.00, 0.94, 1.01 | 1.20, 1.25, 1.25 |
| bandwidth at 100 MHz with Kvco at vtune 0.45 and 1.35 V (MHz) | 1.80, 2.18 | 2.10, 2.12 | 1.60, 2.06 |
| peaking there (dB) | 1.56, 1.37 | 1.13, 1.12 | 2.15, 1.78 |

The last two rows take Kvco from the lock band's vtune ramp at tail code 7 at the ends of the lock window, where it falls to -80 to -114 MHz/V. They show how far the bandwidth moves if vtune drifts across the window after lock, for example with temperature: at the window's low end it leaves the bandwidth and peaking rows at tt and fast (item kvco_window in `signoff/pending`).

### Closed loop on transistors

The loop bench fits the model to the block characterisation of its corner and takes from it the band, tail code, pump trim and vtune of the 100 MHz preset. The model, loop and power benches share one characterisation a corner: the first of them to need it simulates it, three decks at once, and stores the result under `build/characterise`, keyed by the corner's header, the cells' netlist and the sources; the others wait for it and read it, so the loop bench fits the model at the three references, as the model bench does. The bench probes the whole transistor deck open-loop for 40 ns with the pump parked, which gives the VCO's frequency over the 32 cycles before 30 ns and the time of the first fb edge. The decks start the CML divider's outputs balanced at vdd - 0.2 V, as they stand before the bias comes up, so the buffers' coupling capacitors take no latch state into the operating point and fb starts at about 8 ns. The reference runs from the first fb edge, and the pump enable rises half a period after the first reference edge past 30 ns, while the PFD is between events, as the logic closes the loop while both clocks run. The probe holds the same enable source low, so both decks solve one circuit at the operating point. Where the probe finds the VCO more than 100 ppm off the target, vtune is first corrected by the probe's frequency error at the preset's gain (`vtune_corrected`).

The whole deck runs closed from the preset with the reference placed 0.3 rad ahead of fb at the PFD, for twice the model's settling time plus the ten judged periods, at 50 steps a VCO cycle with trapezoidal integration. Locked means that over the last ten reference periods every period holds exactly 32 VCO cycles and the phase error at the PFD stays within 25 ps and moves less than 2 ps a period. Where that run would take over 30 CPU minutes, the bench uses the two-run method: the model settles, and the transistors start in lock at the model's offset, with vtune moved by up to three open-loop probes until the VCO is within 20 ppm of the target, and with the pump running 450 ns before the judged window. The lead-in waits out the pump's enable transient: its bias takes tens of ns to settle, and the charge that the PFD's pulses leave meanwhile moves the phase error by up to 166 ps at the slow corner (item pump_enable_transient in `signoff/pending`). The method is chosen from the simulated length at a fixed 1.655 CPU s per simulated ns, measured with a 100 ns probe of the whole deck at tt with the merged extraction on a lightly loaded machine, so two runs of one tree take the same method; at that cost every corner's whole run is estimated at over 30 minutes, and every corner takes the two-run method. After the judged window the reference steps 100 ps later, and the transistors' response over 150 ns is compared with the model's from the same settled state (model_agreement).

| Figure (loop bench, merged extraction of the drawn divider and buffers) | tt | slow | fast |
|---|---|---|---|
| preset band, tail code, pump trim | 4, 5, 0 | 5, 6, 0 | 3, 6, 0 |
| VCO at the preset vtune, open loop | +8.0 ppm | -6.2 ppm | -21.5 ppm |
| model's settling time, and the whole run's estimate | 970 ns, 57.4 minutes | 1350 ns, 78.4 minutes | 870 ns, 51.9 minutes |
| method | two runs | two runs | two runs |
| VCO at the handover | +8.0 ppm, one probe | -6.2 ppm, one probe | -0.9 ppm, two probes |
| pump enable | 30.9 ns | 32.4 ns | 31.3 ns |
| initial phase error | +1.2 ps, started in lock | -14.3 ps, started in lock | +11.9 ps, started in lock |
| static offset at the end | +2.2 ps | +18.2 ps | +2.3 ps |
| its trend | -0.09 ps a period | -0.03 ps a period | -0.14 ps a period |
| largest error and move in a judged period | 2.6 ps, 0.12 ps | 18.4 ps, 0.18 ps | 3.1 ps, 0.20 ps |
| VCO cycles in each judged period | 32 | 32 | 32 |
| locked | 1 | 1 | 1 |
| step_error_pct (model_agreement, at most 20) | 8.4 | 4.8 | 11.1 |
| change of the error over 50 ns after the step, transistors and model | 37.3 and 33.3 ps | 26.6 and 30.9 ps | 38.2 and 37.3 ps |
| back by half the step, transistors and model | 63.9 and 72.2 ns | 80.4 and 75.5 ns | 63.1 and 65.0 ns |
| zero crossing within 150 ns, transistors and model | 144 ns, none | none, none | 138 ns, none |
| CPU of the closed run | 1,484 s for 752 ns | 1,367 s for 754 ns | 1,509 s for 752 ns |

The transistors recover from the reference step within 0.86 to 1.12 times the model's early change at every corner, and no run needed a vtune correction. Neither response crosses zero within 150 ns except the transistors' at tt and fast, so the half-way time is given beside the crossing. Each column is one `signoff sim signoff/pll.toml loop` run of this tree at its corner, on the merged extraction of the drawn divider and buffers with the other cells on their schematics; the transistor loop is simulated, the settling before the handover is the model's.

### Lock detection

While locked, the logic raises LOL when a window of 16 reference periods holds more than one fb count too many or too few, or when pe_wide has outscored the clean periods by 256 reference periods (2.56 us). Each flagged period adds one to the score and each clean period takes one away, so a reference step that the loop corrects without a cycle slip rides through, while a VCO held at a band end, whose error is flagged in nearly every period, reaches the limit and gates the outputs on the edge that raises LOL. LOL is sticky and restarts the sequence at band search. The hold comes from a linear model of the loop (R1 12 kohm, C1 40 pF, C2 0.8 pF, an estimate). At 2.2 MHz, the low end of the bandwidth aimed at over corners, it keeps the error of a 0.3 % reference step above 59 ps, the smallest flag fitted at the fast corner, for 0.80 us, and that of a 1.5 % step for 1.38 us.

| Case | Peak phase error | Periods with pe_wide | LOL | Outputs gated | Source |
|---|---|---|---|---|---|
| reference +0.3 % | 298.1 ps | 60 | 0 | never | bench `logic`, RTL with its analog model |
| reference -0.3 % | 299.6 ps | 60 | 0 | never | bench `logic`, RTL |
| reference +1.5 % | 1475.7 ps | 117 | 0 | never | bench `logic`, RTL |
| reference -1.5 % | 1513.7 ps | 114 | 0 | never | bench `logic`, RTL |
| VCO pinned at the low or high end of its band | | | after 2.58 us | 3.0 ns after LOL | bench `logic`, RTL |
| reference +20 % in lock, a window count missed | | | after 0.218 us | 3.0 ns after LOL | bench `logic`, RTL |
| reference +0.3 % at 100 MHz, then back, tt | +193.6 ps, -224.5 ps | 3, 73 | 0 (lol_on_step) | never | bench `model`, model with the RTL |
| the same, slow | +187.0 ps, -281.4 ps | 0, 84 | 0 | never | bench `model`, model with the RTL |
| the same, fast | +166.2 ps, -185.6 ps | 2, 62 | 0 | never | bench `model`, model with the RTL |

The logic bench figures are from `make logic` and the model figures from `signoff sim signoff/pll.toml model --corner C`, one single-corner run each. The logic bench's analog model runs the pump as 40 uA times 4 plus the trim, with the plan's Kvco, so at the default trims its loop is slower than the fitted model's and its steps peak higher. The model bench steps the reference up by 0.3 % at 22 us, well after lock, and back to 100 MHz at 25 us, and fails plainly if lock has not risen by the first step. Its errors are taken at the PFD pins, fb less the reference, and include the static offset before the step (-2.2, -20.0 and +7.0 ps at tt, slow and fast). The logic bench compiles and runs every case twice, with its source files in order and reversed, so a race at time 0 that depends on the file order fails a case.

### Clock buffers and output gates

Each output buffer AC-couples its CML pair to about 1.0 V and slices it in two equal differential pairs (6/0.3 um) with mirror loads and 360 uA tails at tt, the second with its inputs swapped. Each slicer drives one wide inverter with 3 kohm of resistive feedback, and each inverter drives one rail, so the buffer has five stages from the input crossing to its output. A weak cross-coupled pair joins the two sides, and a late rising edge on one side meets a late falling edge on the other, so the rails cross near the middle and the duty does not hang on the slicers' rise and fall. The rail that follows inp is ANDed with the gate latch's enable and drives the clock-tree input. The devices are wide so that the buffer keeps its delay with about 12 fF of drawn wire on every inner net.

The gate latch is transparent while its own clock is low. It takes en_in and hands en_out to the next phase, so an enable passes 0, 90, 180 and 270 degrees within one cycle and no pulse is cut. The synchroniser brings out_en into the 0-degree domain through two rising-edge stages clocked by the feed buffer, and gives its first stage a full cycle to settle. bias_en low clears the synchroniser and every gate latch at once, with gated high, whatever the clocks do.

| Figure (divider check, schematic with 12 fF on every inner net of the buffer) | tt | slow | fast |
|---|---|---|---|
| Delay from the input crossing, rising / falling edge | 221 / 219 ps | 276 / 273 ps | 159 / 158 ps |
| Worst duty | 49.71 % | 49.61 % | 49.89 % |
| Shortest high or low phase, one enable and one disable included | 310.7 ps | 301.4 ps | 307.1 ps |
| Power a buffer | 3.73 mW | 3.07 mW | 5.00 mW |
| Sigma of the delay a buffer, 10 mismatch samples | 1.47 to 2.09 ps | not run | not run |
| Quadrature error with the divider, worst of the 10 samples | 3.48 deg | not run | not run |

The tt column is at 1.6 GHz and the slow and fast columns at 1.624 GHz, each one run of `benches/divider_check.tcl` with the corner's header. The sigma of 1.5 to 2.1 ps is about three times the 0.6 ps a buffer that the quadrature budget allows. A study of the earlier buffer, with the mismatch of one group of devices at a time, found every stage adding its share, because each trip point is read on an edge of 17 to 28 mV/ps (see the design failures). Drawn, the buffer's inner nets carry 12 to 24 fF (item clkbuf_wiring in `signoff/pending`), and at the slow corner the gate chain then runs out of its quarter cycle, so the runt row is missed there (item pll:spec:runt).

### Output gates

The gate bench (`benches/gate.tcl`) holds the runt row. Its deck is the CML divider with its bias, the six buffers and the enable synchroniser wired as the top level wires them, the four TSPC stages to fb (loaded by three inverters and 10 fF of wire), and a clock-tree load on every output and on the dummy. A tank-like differential clock at 3.248 GHz, the rate of a 101.5 MHz reference and the worst case for the row, drives the divider through 100 ohm a side. out_en and bias_en (the gates' clear_n) reach the cells through sky130_fd_sc_hd__buf_2 from sources with 100 ps edges. One transient holds every case in turn:

| Case | Stimulus |
|---|---|
| Cold start | Every gate and synchroniser latch is forced to 1 at power-up (.ic on its storage nodes) with bias_en low and the clock stopped. The clock's amplitude ramps up over 3 ns from 2 ns, bias_en rises at 3 ns, and out_en stays low until 70 ns. |
| Eight phases | out_en is raised for six output cycles at eight phases an eighth of an output cycle apart, so each fall keeps its rise's phase. |
| Band change | out_en drops, and 8 ns later the clock steps down by 36 MHz (one band) while its phase slips by 2.1 rad over 100 ps. out_en rises 3 ns after the step. |
| Reset | out_en drops, bias_en drops 8 ns later, and the clock rings down over 1 ns. |

The stimulus is fixed, so the bench checks that gated has risen before the band step and before bias_en drops, as the logic waits for it. Every figure covers the four outputs over the whole run, at a threshold of vdd/2.

| Figure | Meaning |
|---|---|
| min_phase_ps | Shortest high or low phase between successive crossings. A first or last pulse that a gate cuts counts with its real length, and a bump that never crosses is no pulse. |
| order_ok | 1 when, in every case, the first rising edges and the last falling edges come in the order 0, 90, 180, 270 within one output period |
| gated_delay_ns | Longest time from out_en falling to gated rising |
| sequence_ok | 1 when gated rises after every fall of out_en and is high at the band step and when bias_en drops |
| cold_pulses | Pulses on the four outputs from the clock's start to the first rise of out_en (also given for each output) |
| cold_high_outputs | Outputs that sit high at power-up with the latches forced open, before the clear acts |
| cold_gated_ok | 1 when gated is high as out_en first rises |
| fb_phases | Phases of fb, which show that the TSPC chain divides |
| bench_cpu_s | CPU seconds of the bench and its ngspice run |

| Figure (gate bench, extracted divider and buffers) | tt | slow | fast |
|---|---|---|---|
| min_phase_ps (at least 281) | 305.55 | 76.23 (not met) | 229.44 (not met) |
| order_ok | 1 | 0 | 1 |
| gated_delay_ns | 2.092 | 2.638 | 2.006 |
| sequence_ok | 1 | 1 | 1 |
| cold_pulses | 0 | 0 | 2 (clk180 and clk270, one each) |
| cold_high_outputs | 0 | 0 | 0 |
| cold_gated_ok | 1 | 1 | 1 |
| bench_cpu_s | 314.5 | 298.4 | 328.2 |

Each column is the gate bench in the CI run of commit 4f679ef that the Results section describes, on the merged extraction. At the slow corner the gate chain's latch, NAND and en_out inverter, each loaded by 12 to 24 fF of drawn wire, no longer pass the enable within the quarter cycle between successive outputs, so the outputs lose their order and a pulse is cut. At the fast corner the 180- and 270-degree outputs each give one pulse during the cold start, before out_en is ever raised. The same bench on the first differential buffer's schematic, with 2 fF wire estimates, had met the row at every corner (299.60 ps at slow). Both misses stand in `signoff/pending` under pll:spec:runt, with the attempts.

### Quadrature

The quad bench drives the CML divider from a tank-like differential clock at 3.2 GHz (a 0.7 V sine on each side through 100 ohm), with its tail current from the kit bias block. The six buffers run with their enables and clear_n high, behind the enable synchroniser and the gate chain as the top level wires them. Each output drives a clock-tree input, the dummy included, and the feed drives the first TSPC stage. The bench lets the buffers' AC-coupled inputs settle for 20 ns and then measures 24 output cycles at 100 steps an input cycle. Each spacing (clk0 to clk90, clk90 to clk180, clk180 to clk270, clk270 to clk0) is the mean time from one output's rising mid-supply crossing to the next output's, in degrees of the mean output period, and `error_deg` is the largest deviation of the four from 90 degrees. The bench also prints the spacings, each output's duty and its CPU seconds, and fails if the outputs do not run at half the input frequency. The inputs settle with a time constant near 7 ns. In a 60 ns run (tt, sample 1) a window from 10 ns read the error 0.23 degree low, and one from 20 ns read every spacing within 0.06 degree of one from 40 ns.

The figures below come from the quad bench in the CI run of commit 4f679ef (see Results), on the merged extraction of the divider and buffers, with the other cells on their schematics. `signoff/divider.toml` runs the same bench on the same cells, and its 30 runs gave the same worst figure (6.02 degrees at slow). That configuration finished in the same CI run with SIGNOFF OPEN: zero DRC errors in both decks, an LVS match and extraction for both cells, the layout fault caught by LVS, and quadrature open.

| Figure (quad bench, extracted divider and buffers, 10 samples) | tt | slow | fast |
|---|---|---|---|
| error_deg, worst (at most 2.0) | 5.51 | 6.02 | 4.45 |
| error_deg, best | 1.97 | 1.53 | 1.60 |
| error_deg, mean and sigma | 3.41, 1.22 | 3.58, 1.70 | 2.92, 0.90 |
| duty, range over outputs and samples (%) | 48.7 to 51.3 | 48.8 to 51.7 | 49.7 to 51.9 |
| CPU a run | 75 to 99 s | 72 to 90 s | 68 to 77 s |

The same bench gave 4.97, 5.46 and 3.90 degrees worst on the raw extraction of the same cells (CI run of commit ed56217), and 5.98, 7.72 and 5.25 degrees on the first differential buffer's schematic. The merged extraction draws one mismatch value for each group of parallel units instead of one for each unit, so its samples differ from the raw extraction's, while without mismatch both give the same spacings (0.0184 degrees). The error comes mostly from the buffers' delay spread, about 1.5 to 2.1 ps a buffer on the schematic with 12 fF wire estimates, where the budget allows about 0.6 ps. The divider and the bias alone leave about 0.75 ps of spread with no buffer mismatch, in a deck that switched the mismatch of one group of devices on at a time.

The drawn divider and buffers get a configuration of kind analog, whose netlist holds only the drawn cells. The bench then takes each other cell it needs (bias, ensync, treeload, tspc) from `ip/` and fails if a cell is in neither place.

### Power

The power bench runs the whole IP in lock at tt. It writes the top level from the instance lines of `ip/pll.spice`, with each instance's supply node renamed and fed by a source of its own, so the split follows `pll.spice` when it changes. A port tied to vdd as a logic level moves to its block's own supply. Like the loop bench, it characterises the blocks at the 100 MHz lock point, fits the model and takes its preset, then probes the deck open-loop until the VCO is within 20 ppm of 3.2 GHz. The closed run starts in lock at the model's offset, with the reference through 50 ohm and the pump enabled, and runs 15 reference periods before it judges 4. Locked means that each judged period holds exactly 32 VCO cycles and the phase error at the PFD stays within 25 ps. The supply currents are averaged over the judged whole periods, and no power figure is given when the loop is not locked. The logic (standard cells) is not in the deck, so `total_mw` leaves it out (0.5 mW in the plan's budget).

| Block (power bench, tt) | Instances | mW, extracted divider and buffers | mW, first differential buffers (schematic) |
|---|---|---|---|
| buffers and gates (clkbuf_mw) | 6 | 22.50 | 7.96 |
| CML divider (cmldiv_mw) | 1 | 4.73 | 4.73 |
| VCO (vco_mw) | 1 | 4.72 | 4.72 |
| bias (bias_mw) | 1 | 0.76 | 0.76 |
| charge pump (cp_mw) | 1 | 0.61 | 0.61 |
| TSPC dividers (tspc_mw) | 4 | 0.37 | 0.37 |
| dummy's clock-tree load (treeload_mw) | 1 | 0.15 | 0.15 |
| PFD (pfd_mw) | 1 | 0.15 | 0.15 |
| enable synchroniser (ensync_mw) | 1 | 0.11 | 0.10 |
| amplitude detector (amp_mw) | 1 | 0.02 | 0.02 |
| reference buffer (refbuf_mw) | 1 | 0.02 | 0.02 |
| logic | | not simulated | not simulated |
| total_mw | | 34.14 | 19.59 |

The first column is the power bench in the CI run of commit 4f679ef, on the merged extraction of the divider and buffers, with every judged period holding 32 VCO cycles (locked = 1, 648 CPU s). The drawn wiring adds 1.68 mW to the buffers against the same cells' schematic without wire loads (32.46 mW in all, a run outside CI). The second column, a run of `signoff sim signoff/pll.toml power --corner tt` outside CI, is the first differential buffer's schematic with 2 fF wire estimates (1,431 CPU s), with the preset at band 4, tail code 5 and pump trim 0 and the VCO 11 ppm under 3.2 GHz in the probe. The present buffers draw 3.75 mW each, against 1.5 mW in the plan, because their slicers run at 360 uA and their stages are sized for the drawn wiring (item clkbuf_power in `signoff/pending`).

### Bench cost

| Bench | CPU, one corner, merged extraction (CI run of 4f679ef) | CPU, one corner, raw extraction (CI run of ed56217) |
|---|---|---|
| loop | 1,336 (tt), 1,221 (slow) and 1,459 (fast) CPU s, two runs each, with the characterisation shared | not finished |
| model | 1,812 to 1,978 CPU s, the characterisation included | not finished |
| vco | 1,239 to 1,366 CPU s | 2,147 to 2,509 CPU s |
| gate | 298 to 328 CPU s | 428 to 457 CPU s |
| quad | 68 to 99 CPU s a run | 126 to 161 CPU s a run |
| power | 648 CPU s (tt), with the characterisation shared | not finished |
| logic | under 10 s | under 10 s |

Each figure is the bench's own cpu_s or bench_cpu_s, and CPU time grows with the machine's load. Magic's extraction splits wide devices into units of 5 um or less and adds dummies, so the raw extraction of the buffer has 104 transistors and that of the divider 104. `layout/merge.tcl` merges the parallel units of each device into one instance with m and mult set to the count (the kit's mismatch then takes the group's whole area) and drops the shorted dummies, which leaves 38 and 15. signoff checks the merged netlist against the schematic and its capacitance against Magic's own extraction. The model, loop and power benches at a corner share one characterisation, so the loop and power benches wait for the model bench's instead of simulating their own. The whole `.ci/run` took 3,169 s (52.8 minutes), of which the loop bench, whose rows come last in the locked limits, sets the end (item ci_cost in `signoff/pending`).

The plots are made by `doc/plots.py` (`make plots`, which needs matplotlib) from the last runs under `build/signoff`: the tuning curves of every band at the three corners, and the phase error of the newest whole closed transistor loop, from the 0.3 rad error to the judged window. Both plots are drawn from the last whole CI run, made before the divider and buffers were drawn, and the lock plot is the slow corner's, the only corner that runs whole at the present trims.

![VCO tuning curves](doc/tuning.png)

![Whole closed loop](doc/lock.png)

### Layout

The divider is drawn in Magic by one script, `layout/cmldiv.tcl` (`make layout`), which places the kit's generated devices and draws every wire, and writes `build/gds/cmldiv.gds`. The I and Q latches are one cell placed twice, the Q copy mirrored about the middle, so both have the same wiring. Each latch stacks its tail, the clock pair, the data and hold pairs and the four loads in rows, with the wires between rows on metal2 channels and the joins between channels on metal3 risers at the outer side. The clock pair (A B B A) and the data and hold pairs (X Y Y X X Y Y X and U V V U) are single-finger units with dummies at the row ends, so the schematic's fingers are kept but interleaved. The four outputs run as shielded metal4 trunks along the top edge, with three taps each for the six buffers: clk0, clk180 and the feed over the I latch, and clk90, clk270 and the dummy over the Q latch. The data gates of each latch reach the trunks through risers in the middle, so the trunks close the cross connection between the latches. The bias resistors and MIM capacitors sit in a row below, with the coupling capacitors at the two ends and their top plates as the ckp and ckn ports.

The clock buffer is drawn by `layout/clkbuf.tcl` in the same way, in 40.0 by 84.4 um. The two slicers are mirror images about the cell's middle, with each input pair split into two units interleaved A1 A2 A2 A1 between dummies, and the coupling capacitors, bias resistors, inverters and rails are mirrored too, with the cross-coupled gate lines crossing in the middle. inp and inn enter on the edge that faces the divider and out leaves on the far edge. en_in and clear_n enter on one side and en_out leaves on the other, so the four buffers chain side by side. Wide devices are split into units of 5 um or less, which LVS merges.

| Figure (`signoff/divider.toml`) | cmldiv | clkbuf | Run |
|---|---|---|---|
| Area | 6,529 um2 (78.4 um wide) | 3,381 um2 (40.0 by 84.4 um) | `signoff run signoff/divider.toml --only drc,lvs,pex` |
| DRC, Magic's full rules and the kit's KLayout deck | no error | no error | the same runs |
| LVS, Magic extraction and netgen | match | match | the same runs |
| Device instances, extracted against schematic | 120 against 31, 15 transistors after merging | 116 against 46, 38 transistors after merging | `signoff extract signoff/divider.toml`, `make merged` |
| Extracted inputs | ckp, ckn 14.66 and 14.68 fF, ckpi, ckni 39.8 and 40.0 fF | inp, inn 5.71 and 5.70 fF | the same extraction |
| Extracted outputs | ip, in, qp, qn 66.8, 65.2, 66.5 and 65.4 fF (spread 2.4 %) | out 13.6 fF, en_out 23.7 fF, gated 17.3 fF | the same extraction |
| Extracted inner nets | | 6.9 to 22.3 fF (a1 and b1 22.3 and 22.2 fF, the two sides within 0.4 fF of each other) | the same extraction |

The drawn block, the divider and its six buffers, holds 26,815 um2 of cells (6,529 plus six times 3,381), before the wiring between them. For comparison, C1 alone is 20,000 um2 of MIM.

The outputs were aimed at 2 % of one another and reach 2.4 %, because op still couples to sn, hn and vdd about 1.5 fF more than on does inside each latch. The planted layout fault (`tests/faults/layout_q_data_swapped.patch`) swaps the Q latch's data-pair wires at the trunks, and LVS catches it.

With the extracted divider in place of the schematic (and its estimated 15 fF a output), the VCO bench at tt gives the figures below. The divider check (`benches/divider_check.tcl`, a scratch run at tt with the corner's header) shows how much slower the drawn divider is.

| Figure at tt | Schematic | Extracted divider | Run of the extracted figure |
|---|---|---|---|
| f_low_ghz | 3.016 | 3.0053 | `signoff sim signoff/pll.toml vco --corner tt --out build/signoff/vco_ext2` |
| f_high_ghz | 3.392 | 3.3783 | the same run |
| band_overlap | 74.6 % | 74.6 % | the same run |
| Kvco at vtune 0.45 V | -86 to -93 MHz/V | -85.7 to -92.9 MHz/V | the same run |
| Kvco at vtune 0.9 V | -145 to -175 MHz/V | -138.1 to -172.0 MHz/V | the same run |
| Kvco at vtune 1.35 V | -101 to -118 MHz/V | -104.3 to -118.9 MHz/V | the same run |
| Clock crossing to output crossing | 29.8 ps | 47.3 ps | divider check, scratch run |
| Divider supply current | 2.654 mA | 2.662 mA | divider check, scratch run |
| Quadrature error at the buffers, no mismatch | 0.003 deg | 0.186 deg | divider check, scratch run |
| Shortest output phase | 304.7 ps | 303.6 ps | divider check, scratch run |

The schematic column of the VCO rows is the last whole CI run before the divider was drawn, and that of the divider rows a scratch divider check of the schematic at tt. The extracted column holds the drawn divider with the schematic of the first differential buffers. The extracted divider lowers the tuning range by about 0.4 % and leaves Kvco within a few MHz/V. Its output delay grows by 17.5 ps, because the outputs now carry about 66 fF of real wire and shielding. With the drawn buffers as well, the vco bench gives the same range at tt (3.005 to 3.378 GHz, the Results table), so the buffers, which sit behind the divider's AC coupling, do not move the tuning.

![Divider layout](doc/layout.png)

![Clock buffer layout](doc/layout_clkbuf.png)

The two plots are drawn by `doc/layout.py` (`make layout-plot`) with KLayout's Python module and the kit's layer colours, from the GDS that `make layout` builds.

## Running

You need the machine's tools on the PATH: ngspice (with d_cosim and Icarus's ivlng), OpenVAF, Icarus Verilog, Yosys, Magic, netgen and KLayout (with its Python module for the layout plot), Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. `signoff` runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at tt and prints `locked`, the static offset and the step comparison |
| `make rtl` | Synthesises the logic to sky130_fd_sc_hd and fails on any latch (1,027 cells, 10,115 um2 unplaced) |
| `make logic` | Runs the logic testbench and the reset test in Icarus |
| `make check` | Builds the phase model and the divider's layout, runs the measurement tests, synthesises the logic and then `signoff run` on `signoff/divider.toml` and `signoff/pll.toml` at every corner, as CI does (`.ci/run`) |
| `make test` | Runs the measurement tests alone |
| `make plots` | Redraws the two plots from the last runs |
| `make layout` | Draws the divider in Magic and writes `build/gds/cmldiv.gds` |
| `make layout-plot` | Redraws the layout plot |

`signoff sim signoff/pll.toml vco --corner tt` runs one bench at one corner while you design. The quad bench runs its 10 mismatch samples by default, so give `-j 2` to hold it to two ngspice runs at a time, or `--samples 2` for a quick look. The block benches `benches/pump_check.tcl` and `benches/divider_check.tcl` run one block group at one corner outside sign-off, with `PLL_HEADER` set to a corner header and `PLL_RUN_DIR` to a scratch folder.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | The leaf blocks and `pll.spice`, the level above |
| `rtl/` | The logic, with its testbench and analog model in `rtl/tb/` |
| `model/` | The OpenVAF oscillator, the behavioural PFD, pump and vtune load, and the loop model in steps: block decks (`blocks.tcl`), fit (`fit.tcl`), runs (`runs.tcl`) and the logic runs (`logic.tcl`), loaded by `model.tcl` |
| `benches/` | The sign-off benches (`vco.tcl`, `model.tcl`, `loop.tcl`, `logic.tcl`, `gate.tcl`, `quad.tcl`, `power.tcl`), the block benches, and `lib/` with the shared run and measurement code |
| `layout/` | The Magic scripts that draw the CML divider and the clock buffer, and their shared drawing helpers |
| `signoff/` | `pll.toml` and `divider.toml`, the locked limits `pll.limits.toml` and `divider.limits.toml`, and the list of open items `pending` |
| `tests/` | tcltest files for the measurement code, run by `tests/run.tcl`, and the planted logic and layout faults in `tests/faults/` |
| `doc/` | The design review, the design failures, and the plots with their generator |

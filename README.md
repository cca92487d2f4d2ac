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

Every figure below is from a schematic simulation (transistors with junction areas and estimated wire loads) or from the model fitted to such runs, as the source column says. Nothing is extracted from a layout yet. The full list of rows that are not met or not built is `signoff/pending`, which CI prints.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| vco_low | at most 3.15 GHz | 3.016 | 2.982 | 3.067 | bench `vco`, schematic |
| vco_high | at least 3.25 GHz | 3.392 | 3.375 | 3.434 | bench `vco`, schematic |
| vco_ceiling | at most 3.47 GHz | 3.392 | 3.375 | 3.434 | bench `vco`, schematic |
| band_overlap | at least 30 % | 74.6 | 66.6 | 79.5 | bench `vco`, schematic |
| trim_border | at most 1 step | 1 | 2 (not met) | 1 | bench `vco`, schematic |
| bandwidth | 2.0 to 4.5 MHz | 3.65 to 3.95 | 3.12 to 3.54 | 4.03 to 4.49 | bench `model`, model, over 98.5, 100 and 101.5 MHz |
| peaking | at most 1.5 dB | 0.98 | 0.89 | 1.14 | bench `model`, model |
| cold_start | at most 30 us | 16.0 | 16.6 | 18.0 | bench `model`, model with the RTL |
| ref_loss | at most 8 periods | 5.9 | 5.8 | 5.9 | bench `model`, model with the RTL |
| lock_typical, lock_corners | locked | 1 | 1 | 1 | bench `loop`, whole closed run from a 0.3 rad error, schematic |
| static offset at the end of that run | | -9.3 ps | -20.0 ps | +6.6 ps | bench `loop`, schematic |
| model_agreement | at most 20 % | 15.4 | 12.8 | 28.5 (not met) | bench `loop`, model against schematic |
| logic_bench, logic_cases, logic_reset | 0, at least 8, 0 | 0, 19, 0 | | | bench `logic`, RTL |

Every figure in the table comes from one `signoff run signoff/pll.toml` of this tree in CI's own script (`.ci/run` on a clean clone with an empty home, SIGNOFF OPEN). The bandwidth at the fast corner is 4.49 MHz, inside the 4.5 MHz limit by 0.2 %: the logic's default pump trims (5, 5, 4, 4, 4, 4, 3, 3 for bands 0 to 7) follow a cube law, while the vco bench at tt asks for 3, 3, 2, 2, 2, 2, 2, 2 to hold the loop gain of the plan, so the loop runs about a third above its planned gain (item icp_table in `signoff/pending`).

The tank's fixed capacitance is a mix of MIM and accumulation-mode PMOS, sized so their corner trends cancel, and the top band's highest frequency moves by 1.7 % from the slow to the fast corner. The varactor is three slices whose gates sit at vss, vvar and about vvar + 0.65 V. Kvco at vtune 0.45, 0.9 and 1.35 V is -86 to -93, -145 to -175 and -101 to -118 MHz/V over the bands at tt, against the plan's -100 to -150 MHz/V (bench `vco`, schematic). The tail trips the comparator at 3.0 mA at tt, and the VCO draws 4.5 mA at full scale.

The pump delivers 320.9 uA at tt with up and dn within 0.5 % over vtune 0.45 to 1.35 V (1.5 % at the slow corner), and holds Icp times R1 within 1.1 % over the corners, so Icp itself follows R1 (268.6 uA at slow, 387.2 uA at fast). A disabled pump leaks under 0.1 nA while the PFD switches (`benches/pump_check.tcl`, schematic).

In the loop's own setting the PFD and pump deliver more charge per unit phase error than their DC current, and more on the lag side than on the lead side. The model bench measures this in eleven balance decks, each a reference through 50 ohm and the buffer, fb from a TSPC stage, the PFD, the pump at the lock band's trim with its bias, the filter and the varactor feed, with fb at its own phase about the balance. The charge a period is read from the drift of C1 and vtune over four periods, with C1 and the rest of vtune's capacitance taken from an AC run of the filter at 1 kHz. The zero of the charge is the static offset, and the slope fitted through the charges 20, 40, 60 and 80 ps either side of it is the pump's effective current for that sign. The model's pump takes these currents, referred back to trim 4 and vcentre through the DC deck's vtune slope and trim step, so that a trim still scales them, and the same decks run on the model's own PFD and pump check the result.

| Figure | tt | slow | fast |
|---|---|---|---|
| DC current, up and dn | 320.9 and 320.2 uA | 268.7 and 268.1 uA | 387.0 and 385.8 uA |
| Charge per unit phase error, lag (up) | 471.1 uA | 413.8 uA | 577.3 uA |
| Charge per unit phase error, lead (dn) | 380.5 uA | 346.1 uA | 436.7 uA |
| Static offset | -7.4 ps | -23.5 ps | +3.0 ps |
| Bandwidth at 98.5, 100 and 101.5 MHz | 4.84, 5.06, 5.19 MHz | 4.66, 4.87, 4.33 MHz | 5.86, 5.29, 5.58 MHz |
| Peaking | 0.84 dB | 0.80 dB | 0.97 dB |

Each column comes from `signoff sim signoff/pll.toml model --corner C` at the lock point (trim 4, vtune 0.97 V at tt, 0.74 V at slow and 0.92 V at fast), the currents from the schematic and the bandwidth and peaking from the model. Run alone at trim 4 and vtune 0.9 V with a 10 ps grid of phases, the model's own PFD and pump give within 0.9 % of the transistors' figures for either sign at every corner. With these currents the bandwidth is over the 4.5 MHz limit until the pump trims by band are re-centred, and the bandwidth figures in the table above predate the change.

### Closed loop on transistors

The loop bench characterises the blocks at the 100 MHz lock point, fits the model and takes from it the band, tail code, pump trim and vtune of the preset. It probes the whole transistor deck open-loop for 30 ns with the pump parked, which gives the VCO's frequency at the preset, the time of the first fb edge and the deck's CPU cost. The whole deck then runs closed from the preset, with the reference placed 0.3 rad ahead of fb at the PFD. Where the probe finds the VCO more than 100 ppm off the target, vtune is first corrected by the probe's frequency error at the preset's gain, and the bench prints `vtune_corrected`. The reference runs from the start, and the pump enable rises at 1 ns, before the first reference edge, so the closed run shares its probe's operating point and its divider state. The run lasts twice the model's settling time plus the ten judged periods, at 50 steps a VCO cycle with trapezoidal integration. Locked means that over the last ten reference periods every period holds exactly 32 VCO cycles and the phase error at the PFD stays within 25 ps and moves less than 2 ps a period. After the judged window the reference steps 100 ps later, and the transistors' response over 150 ns is compared with the model's from the same settled state (model_agreement).

The model's tuning curve in each band that holds a lock point comes from the VCO started at that band's trip code, with the divider, buffers, TSPC stages and clock-tree loads of the top level and the loop filter on vtune. Each start runs 30 ns from the operating point, as the probe does, and its frequency is taken over the last 32 cycles. Starts at the lock vtune and 50 mV either side give the frequency, Kvco and curvature at the lock point, and one at vcentre gives the frequency that band search sees. The band's curve is a quadratic about its lock vtune that holds the lock point's frequency and Kvco and passes through the frequency at vcentre. Where vcentre lies within 50 mV of the lock vtune, the curvature of the three starts is kept instead. Bands without a lock point keep a quadratic about vcentre, fitted from 0.4 to 1.4 V to the vtune ramp at tail code 7.

The starts are short because the tank's frequency at a fixed vtune creeps for hundreds of ns after it starts (about +590 ppm from 25 to 160 ns in band 4 at tt, tail code 5, the VCO alone with vtune on a source, schematic), so a settled curve does not predict the probe. The filter's vtune also sags by 3.5 to 5 mV while the tank starts. Each point's vtune is therefore the varactor feed's mean over its window, and the transistor preset is raised by the band's mean sag. Fitted this way at the lock point of 100 MHz, the probes found the VCO -15.0, +6.9 and -14.5 ppm off the target at tt, slow and fast, with Kvco -152.7, -137.4 and -180.3 MHz/V (loop bench's fit and probe run alone at each corner, schematic). From that preset, with no vtune correction, the whole closed loop at the fast corner settled within 25 ps in 230 ns, ended at +1.3 ps and gave step_error_pct 18.2 (`signoff sim signoff/pll.toml loop --corner fast`, schematic). The model's loop gain rises with it, and the bandwidth with it:

| Figure at 98.5, 100 and 101.5 MHz | tt | slow | fast |
|---|---|---|---|
| Kvco at the lock point (MHz/V) | -154.7, -152.7, -169.3 | -127.4, -137.4, -127.9 | -156.1, -180.3, -180.9 |
| bandwidth (MHz) | 4.22, 4.15, 4.60 | 3.47, 3.75, 3.02 | 4.82, 4.97, 4.98 |
| peaking (dB) | 0.90, 0.91, 0.86 | 0.83, 0.79, 0.91 | 1.03, 1.00, 1.01 |
| cold start, worst (us) | 15.9 | 16.2 | 17.8 |

These come from `signoff sim signoff/pll.toml model --corner C`, one corner at a time (model). The bandwidth is over the 4.5 MHz limit at 101.5 MHz at tt and at every reference at fast, so the pump trims by band must be re-centred (item icp_table in `signoff/pending`). The results table above is from the CI run before this fit.

Where the whole run would take over 30 CPU minutes, the bench uses the two-run method: the model settles, and the transistors start in lock at the model's offset (the pump's measured balance), with vtune moved by up to three open-loop probes until the VCO is within 20 ppm of the target. Reference and pump run for 250 ns before the judged window, since the pump's enable moves the phase error by up to 65 ps at the slow corner and the loop rings out of it in about 250 ns.

Whole closed runs (`signoff sim signoff/pll.toml loop --corner C` one corner at a time, and the same figures in the sign-off run; schematic; the whole run was taken because each estimate was 19 to 26 CPU minutes):

| Figure | tt | slow | fast |
|---|---|---|---|
| preset band, tail code, pump trim | 4, 5, 4 | 4, 7, 4 | 2, 6, 4 |
| VCO at the preset vtune, open loop | -376 ppm | +688 ppm | +875 ppm |
| initial phase error | 466.6 ps | 469.9 ps | 486.6 ps |
| settled within 25 ps after | 340 ns | 230 ns | 210 ns |
| static offset at the end | -9.3 ps | -20.0 ps | +6.6 ps |
| its trend | +0.05 ps a period | +0.003 ps a period | +0.004 ps a period |
| largest move in a judged period | 0.07 ps | 0.006 ps | 0.05 ps |
| VCO cycles in each judged period | 32 | 32 | 32 |
| VCO at the end | 3.2 GHz, under 0.1 ppm off | 3.2 GHz | 3.2 GHz |
| locked | 1 | 1 | 1 |
| step_error_pct (model_agreement, at most 20) | 15.4 | 12.8 | 28.5 (not met) |
| CPU of the closed run | 1357 s for 1353 ns | 1449 s for 1516 ns | 1516 s for 1392 ns |

The lock plot below is the tt run of this table. The same corners run by the two-run method (forced by a lower time limit in a copy of the bench, single-corner runs) held the VCO within 4 ppm at the handover and locked at tt (-1.5 ps, largest move 0.56 ps a period) and fast (+6.9 ps, 0.73 ps), and at slow with a 250 ns lead-in (-3.1 ps, 1.22 ps); with 150 ns the slow corner moved 3.88 ps in a judged period. At the fast corner the transistors recover from the reference step faster than the model: the error crosses zero 70 ns after the step against 120 ns in the model, so model_agreement is not met there (`signoff/pending`).

Which method a corner takes depends on the machine's load. In three CI runs the probes cost 0.97 to 1.49 CPU s per simulated ns. Every corner ran whole, with the figures of the table above to the last digit, except the fast corner in the last run, whose estimate was 30.6 CPU minutes: it took the two-run method and locked too (+6.57 ps, largest move 0.11 ps a period, step_error_pct 28.5).

### Lock detection

While locked, the logic raises LOL when a window of 16 reference periods holds more than one fb count too many or too few, or when pe_wide has outscored the clean periods by 256 reference periods (2.56 us). Each flagged period adds one to the score and each clean period takes one away, so a reference step that the loop corrects without a cycle slip rides through, while a VCO held at a band end, whose error is flagged in nearly every period, reaches the limit and gates the outputs on the edge that raises LOL. LOL is sticky and restarts the sequence at band search. The hold comes from a linear model of the loop (R1 12 kohm, C1 40 pF, C2 0.8 pF, an estimate). At 2.2 MHz, the low end of the planned bandwidth over corners, it keeps the error of a 0.3 % reference step above 59 ps, the smallest flag fitted at the fast corner, for 0.80 us, and that of a 1.5 % step for 1.38 us. At the model's tt bandwidth of 3.95 MHz and its 80 ps flag, the same linear model flags about 45 periods after the step back, where the fitted model with the RTL flags 51 (table below).

| Case | Peak phase error | Periods with pe_wide | LOL | Outputs gated | Source |
|---|---|---|---|---|---|
| reference +0.3 % | 166.1 ps | 16 | 0 | never | bench `logic`, RTL with its analog model |
| reference -0.3 % | 167.6 ps | 17 | 0 | never | bench `logic`, RTL |
| reference +1.5 % | 823.1 ps | 92 | 0 | never | bench `logic`, RTL |
| reference -1.5 % | 845.9 ps | 91 | 0 | never | bench `logic`, RTL |
| VCO pinned at the low or high end of its band | | | after 2.59 us | 3.0 ns after LOL | bench `logic`, RTL |
| reference +20 % in lock, a window count missed by two | | | after 0.559 us | 3.0 ns after LOL | bench `logic`, RTL |
| reference +0.3 % at 100 MHz, then back, tt | +169.0 ps, -190.4 ps | 0, 51 | 0 (lol_on_step) | never | bench `model`, model with the RTL |
| the same, slow | +169.3 ps, -206.1 ps | 0, 56 | 0 | never | bench `model`, model with the RTL |
| the same, fast | +157.9 ps, -154.3 ps | 8, 48 | 0 | never | bench `model`, model with the RTL |

The logic bench figures are from `signoff sim signoff/pll.toml logic`, and the model figures from `signoff sim signoff/pll.toml model --corner C`, one single-corner run each. The model bench steps the reference up by 0.3 % at 22 us, well after lock, and back to 100 MHz at 25 us, and fails plainly if lock has not risen by the first step. Its errors are taken at the PFD pins, fb less the reference, and include the static offset before the step (-9.3, -20.6 and -2.1 ps at tt, slow and fast). The step run cost 42.6, 48.7 and 46.4 CPU s at tt, slow and fast, against 609 to 648 CPU s for the whole bench. The logic bench compiles and runs every case twice, with its source files in order and reversed, so a race at time 0 that depends on the file order fails a case.

### Bench cost

| Bench | Longest CPU, one corner | Wall in CI | Source |
|---|---|---|---|
| loop | 2223 CPU s (fast, the whole bench; the closed run simulates 1392 ns) | 31 to 37 minutes | CI run |
| vco | 721 CPU s (fast) | 11 to 12 minutes | CI run |
| model | 610 CPU s (fast) | 9 to 10 minutes | CI run |
| logic | under 10 s | under a minute | CI run |

Each figure is the bench's own bench_cpu_s or cpu_s, which counts its ngspice runs, and CPU time grows with the machine's load. signoff started all ten bench runs at once, and the sign-off check took 2757 s; the whole of CI took 46 minutes, inside its 60 minute limit but over the 30 minute aim, set by the loop bench at the fast corner.

The plots are made by `doc/plots.py` (`make plots`, which needs matplotlib) from the CI run above: the tuning curves of every band at the three corners, and the phase error of the whole closed transistor loop at tt, from the 0.3 rad error to the judged window.

![VCO tuning curves](doc/tuning.png)

![Whole closed loop at tt](doc/lock.png)

## Running

You need the machine's tools on the PATH: ngspice (with d_cosim and Icarus's ivlng), OpenVAF, Icarus Verilog, Yosys, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. `signoff` runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at tt and prints `locked`, the static offset and the step comparison |
| `make rtl` | Synthesises the logic to sky130_fd_sc_hd and fails on any latch (1,027 cells, 10,127 um2 unplaced) |
| `make logic` | Runs the logic testbench and the reset test in Icarus |
| `make check` | Builds the phase model, runs the measurement tests, synthesises the logic and then `signoff run signoff/pll.toml` at every corner, as CI does (`.ci/run`) |
| `make test` | Runs the measurement tests alone |
| `make plots` | Redraws the two plots from the last runs |

`signoff sim signoff/pll.toml vco --corner tt` runs one bench at one corner while you design. The block benches `benches/pump_check.tcl` and `benches/divider_check.tcl` run one block group at one corner outside sign-off, with `PLL_HEADER` set to a corner header and `PLL_RUN_DIR` to a scratch folder.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | The leaf blocks and `pll.spice`, the level above |
| `rtl/` | The logic, with its testbench and analog model in `rtl/tb/` |
| `model/` | The OpenVAF oscillator, the behavioural PFD, pump and vtune load, and the loop model in steps: block decks (`blocks.tcl`), fit (`fit.tcl`), runs (`runs.tcl`) and the logic runs (`logic.tcl`), loaded by `model.tcl` |
| `benches/` | The sign-off benches (`vco.tcl`, `model.tcl`, `loop.tcl`, `logic.tcl`), the block benches, and `lib/` with the shared run and measurement code |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml` and the list of open items `pending` |
| `tests/` | tcltest files for the measurement code, run by `tests/run.tcl`, and the planted logic fault in `tests/faults/` |
| `doc/` | The design review, the design failures, and the plots with their generator |

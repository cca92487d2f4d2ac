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
| band_overlap | at least 30 % | 74.6 | 66.5 | 79.5 | bench `vco`, schematic |
| trim_border | at most 1 step | 1 | 2 (not met) | 1 | bench `vco`, schematic |
| bandwidth | 2.0 to 4.5 MHz | 3.63 to 3.93 | 3.11 to 3.52 | 4.01 to 4.47 | bench `model`, model |
| peaking | at most 1.5 dB | 0.97 | 0.89 | 1.13 | bench `model`, model |
| cold_start | at most 30 us | 16.0 | 16.7 | 18.0 | bench `model`, model with the RTL |
| ref_loss | at most 8 periods | 5.9 | 5.8 | 5.9 | bench `model`, model with the RTL |
| lock_typical, lock_corners | locked | not shown | not shown | not shown | bench `loop`, schematic |
| logic_bench, logic_cases, logic_reset | 0 failures, 8 cases, 0 unknown | 0, 19, 0 | | | bench `logic`, RTL |

The vco figures at tt and fast come from `signoff sim signoff/pll.toml vco` runs of this tree, and those at the slow corner from a run made before the last change to the bench's vtune ramp. The model figures at tt and fast come from `signoff sim` runs of the model bench before the last block changes, and the slow corner's from the same bench completed by hand after a failed divider run. CI's own `signoff run` of this tree gives the figures that count.

The tank's fixed capacitance is a mix of MIM and accumulation-mode PMOS, sized so their corner trends cancel, and the top band's highest frequency moves by 1.7 % from the slow to the fast corner. The varactor is three slices whose gates sit at vss, vvar and about vvar + 0.65 V. Kvco at vtune 0.45, 0.9 and 1.35 V is -86 to -93, -145 to -175 and -101 to -118 MHz/V over the bands at tt, against the plan's -100 to -150 MHz/V (bench `vco`, schematic). The tail trips the comparator at 3.0 mA at tt, and the VCO draws 4.5 mA at full scale.

The pump delivers 320.9 uA at tt with up and dn within 0.5 % over vtune 0.45 to 1.35 V (1.5 % at the slow corner), and holds Icp times R1 within 1.1 % over the corners, so Icp itself follows R1 (268.6 uA at slow, 387.2 uA at fast). A disabled pump leaks under 0.1 nA while the PFD switches (`benches/pump_check.tcl`, schematic).

### Closed loop on transistors

The loop bench takes the band, tail code, pump trim and vtune that the fitted model predicts at 100 MHz, probes the whole transistor deck open-loop for 30 ns to measure its frequency and CPU cost, and then runs the whole deck closed from that preset with the reference 0.3 rad ahead of fb, the reference and the pump running from the start. The run lasts twice the model's settling time plus the ten judged periods, at 50 steps a VCO cycle. Locked means that over the last ten reference periods every period holds exactly 32 VCO cycles and the phase error at the PFD stays within 25 ps and moves less than 2 ps a period. After the judged window the reference steps 100 ps later, and the transistors' response is compared with the model's (model_agreement).

Where the whole run would take over 30 CPU minutes, the bench settles on the fitted model and runs ten reference cycles on transistors alone, started in lock with the reference and pump running 50 ns before the judged window and the VCO within 20 ppm of the target. The whole deck costs about 5 CPU s per simulated ns on a loaded machine (1.07 s on an idle core), and the model settles in 530 to 630 ns at tt and fast, so the bench takes the two-run method under CI's load.

Lock is not yet shown. Closed runs of 250 ns from the sweep's preset held exactly 32 VCO cycles in every period at every corner and ended at -21 ps (tt), -30.5 ps (slow) and -105 ps (fast), still moving 1.3 to 4.5 ps a period (hand runs of the bench's closed deck, schematic). The model places the PFD's static offset at -63 ps (tt), from the delays between the input pins and the pump switches, while the pump bench in the loop's own setting holds -10 to -21 ps. The two-run method starts its transistor cycles at the model's offset, so its ten judged cycles still move.

### Bench cost

| Bench | Longest run seen, one corner | Source |
|---|---|---|
| vco | about 42 CPU minutes, 22 minutes wall on a loaded machine | `signoff sim` at tt |
| model | 1804 CPU s, 1132 s wall | `signoff sim` at tt |
| loop | characterisation as the model bench, then about 5 CPU s per simulated ns | hand runs |
| logic | 10 s | `signoff sim` |

In CI every bench runs at every corner at the same time on the machine's cores, so CI takes over an hour.

The tuning plot is made by `doc/plots.py` from the last vco runs at the three corners (`make plots`), and is not yet redrawn for this tank.

![VCO tuning curves](doc/tuning.png)

## Running

You need the machine's tools on the PATH: ngspice (with d_cosim and Icarus's ivlng), OpenVAF, Icarus Verilog, Yosys, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. `signoff` runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at tt and prints `locked`, the static offset and the step comparison |
| `make rtl` | Synthesises the logic to sky130_fd_sc_hd and fails on any latch (952 cells, 9,632 um2 unplaced) |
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
| `model/` | The OpenVAF oscillator, the behavioural PFD, pump and vtune load, and the fit and runs of the loop model (`fit.tcl`) |
| `benches/` | The sign-off benches (`vco.tcl`, `model.tcl`, `loop.tcl`, `logic.tcl`), the block benches, and `lib/` with the shared run and measurement code |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml` and the list of open items `pending` |
| `tests/` | tcltest files for the measurement code, run by `tests/run.tcl`, and the planted logic fault in `tests/faults/` |
| `doc/` | The design review, the design failures, and the plots with their generator |

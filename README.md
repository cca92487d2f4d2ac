# Prairie-Strobe

Prairie-Strobe is a 3.2 GHz LC clock PLL for the DDR PHY of a memory controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It multiplies a 100 MHz reference (98.5 to 101.5 MHz) by 32 and divides the VCO by 2 in a CML divider, which gives four quadrature clocks at 1.6 GHz. At start-up a sequencer trims the VCO tail to the border of the oscillator's current- and voltage-limited regimes, where the amplitude stops growing with current, searches the eight bands, closes the loop and ungates the outputs once the loop is locked. A peak detector and a comparator with a threshold taken from a replica of the tail's headroom report that border. Each output buffer slices its CML pair with AC-coupled inverters held at their own trip points, and its gate takes its enable straight from a synchroniser clocked by the 90-degree buffer's rail, so the outputs start and stop in order within one cycle with no cut pulse. The analog blocks are hand-written SPICE subcircuits, the divider and its output buffers are drawn in Magic, and the sequencer, lock detection and registers are SystemVerilog synthesised to sky130_fd_sc_hd.

```
 ref_in --50R--> refbuf --> PFD ==up/dn==> CP --vtune--+--> VCO <== coil (pi model, outside the IP)
                            ^  |pe_wide       |         |    |  ^ band[2:0]  tail[3:0]
                            |  v           LF (R1 C1 || C2)   |  |
                            |  logic                          peak det + comp --> amp_ok
                            |                                 v
  fb (100 MHz) <-- TSPC /2 x4 <-- feed buf <-- CML /2 (I/Q, 1.6 GHz) --> 4 x clkbuf (slice, gate, drive)
                                    dummy buf on Q                        clk0 clk90 clk180 clk270
                                  out_en --> ensync (on the 90-degree rail) --ea--> 0, 90   --eb--> 180, 270
  bias (beta multiplier + start-up, pump reference V/R, vmid, varactor bias, amplitude threshold)
```

## Results

Every row of the specification is given below with its figure at each corner, from the CI run of commit d82e7e2 (one `.ci/run` on a clean clone with an empty home, 4,140 s). Bold figures miss their limit, and their rows stand in `signoff/pending` with their attempts. The extracted divider and buffers are Magic's extraction of the drawn cells with their parallel units merged, and every other cell is simulated from its schematic. In that run the IP's configuration ended SIGNOFF OPEN with 20 of 21 rows met and its three planted faults caught, and the drawn block's configuration ended SIGNOFF OPEN on quadrature alone, with its DRC, LVS, extraction and layout fault passing. The datasheet gives the full tables.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| vco_low | at most 3.15 GHz | 3.005 | 2.973 | 3.056 | vco bench, VCO schematic loaded by the extracted divider and buffers |
| vco_high | at least 3.25 GHz | 3.378 | 3.361 | 3.419 | vco bench, as above |
| vco_ceiling | at most 3.47 GHz | 3.378 | 3.361 | 3.419 | vco bench, as above |
| band_overlap | at least 30 % | 74.6 | 66.5 | 79.5 | vco bench, as above |
| trim_border | at most 1 step | 1 | **2** | 1 | vco bench, as above; **unmet** at slow |
| bandwidth | 2.0 to 4.5 MHz | 2.79 | 2.33 | 4.08 | model bench, model fitted to block runs, worst of 98.5, 100 and 101.5 MHz |
| peaking | at most 1.5 dB | 1.17 | 1.07 | 1.32 | model bench, as above |
| cold_start | at most 30 us | 15.19 | 15.98 | 18.06 | model bench, model with the RTL |
| ref_loss | at most 8 periods | 5.89 | 5.78 | 5.93 | model bench, model with the RTL |
| jitter | at most 1.5 ps rms | 0.506 | 0.513 | 0.325 | model bench, an estimate from the ISF and .noise through the fitted loop |
| runt | at least 281 ps | 299.91 | 297.99 | 303.71 | gate bench, extracted divider and buffers, at 101.5 MHz |
| quadrature | at most 2.0 deg, worst of 10 samples | **5.10** | **5.46** | **4.95** | quad bench in the divider's configuration, extracted divider and buffers; **unmet** |
| power | at most 36 mW, tt only | 23.29 |  |  | power bench in lock, extracted divider and buffers, logic not simulated |
| ref_spur (stretch) | at most -42 dBc | -79.25 | -74.13 | -79.22 | pump bench, PFD, pump and filter with the VCO gain measured on transistors |
| vco_fom (stretch) | at least 174 dB | **169.5** | 176.3 | 182.1 | model bench, an estimate from the ISF and .noise; **unmet** at tt |
| lock_typical | locked, tt only | 1 |  |  | loop bench, transistors with the extracted divider and buffers, two-run method |
| lock_corners | locked | 1 | 1 | 1 | loop bench, as above, two-run method at every corner |
| model_agreement | at most 20 % | 7.57 | 4.64 | 10.75 | loop bench, model against the same transistors after a 100 ps reference step |
| logic_bench | 0 failed checks | 0 |  |  | logic bench, RTL |
| logic_cases | at least 8 cases | 26 |  |  | logic bench, RTL |
| logic_reset | 0 unknown outputs | 0 |  |  | Icarus reset test, RTL |
| logic_slack_slow | at least 0 ns | 0.195 |  |  | flow bench, routed logic at ss_100C_1v60 with a 5 % derate |
| logic_slack_fast | at least 0 ns | 0.128 |  |  | flow bench, routed logic at ff_n40C_1v95 with a 5 % derate |
| logic_route | 0 violations | 0 |  |  | flow bench, router DRC, antenna and KLayout DRC |

## Checking the IP

The project needs `signoff`, the sign-off command, which is installed on the machine and is not part of the project. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. The rows that are not met yet, with their attempts, are listed in `signoff/pending`, which `make check` prints.

| Command | What it does |
|---|---|
| `make lock` | Runs the transistor loop at tt, the main job: the block benches fit the model, the whole transistor deck with the drawn divider and buffers is closed from the model's preset, and the bench prints whether it locked and how the transistors' step response agrees with the model's. The whole closed run from a 0.3 rad phase error is estimated at 67.5 CPU minutes, so the bench now takes the two-run method (item loop_whole_tt) |
| `make check` | Builds everything from source, runs the measurement tests and then `signoff run` on both configurations in `signoff/`, as CI does through `.ci/run` |

To run one bench at one corner while you design, use `signoff sim signoff/pll.toml BENCH --corner C` (for example `gate` at `slow`).

## Documents

- `doc/datasheet.rst`, the datasheet: pins, registers, operation, every row of the specification with its figures and source, power, area and plots.
- `doc/design.rst`, the design guide: how each part is designed and verified, the benches and their cost, the layout, the make targets and the layout of the repository.
- `doc/design_review.rst` and `doc/failures.rst`, the design review and the design failures.
- `doc/crossings.rst`, the blocks and the model at the crossings of the specified ranges.

# Prairie-Strobe

Prairie-Strobe is a 3.2 GHz LC clock PLL for the DDR PHY of a memory controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C); at ss, 1.71 V and -40 C the loop does not lock, because the TSPC chain gives no fb edge there (failing, item fb_slow_cold). It multiplies a 100 MHz reference (98.5 to 101.5 MHz) by 32 and divides the VCO by 2 in a CML divider, which gives four quadrature clocks at 1.6 GHz. At start-up a sequencer trims the VCO tail to the border of the oscillator's current- and voltage-limited regimes, where the amplitude stops growing with current, searches the eight bands, closes the loop and ungates the outputs once the loop is locked. A peak detector and a comparator with a threshold taken from a replica of the tail's headroom, and raised with the band, report that border. Each output buffer amplifies its CML pair in a resistively loaded CML pre-amplifier and slices it with AC-coupled inverters held at their own trip points, and its gate takes its enable straight from a synchroniser clocked by the 90-degree buffer's rail, so the outputs start and stop in order within one cycle with no cut pulse. The analog blocks are hand-written SPICE subcircuits, the divider and its output buffers are drawn in Magic, and the sequencer, lock detection and registers are SystemVerilog synthesised to sky130_fd_sc_hd.

```
 ref_in --50R--> refbuf --> PFD ==up/dn==> CP --vtune--+--> VCO <== coil (pi model, outside the IP)
                            ^  |pe_wide       |         |    |  ^ band[2:0]  tail[3:0]
                            |  v           LF (R1 C1 || C2)   |  |
                            |  logic                          peak det + comp --> amp_ok
                            |                                 v
  fb (100 MHz) <-- TSPC /2 x4 <-- feed buf <-- CML /2 (I/Q, 1.6 GHz) --> 4 x clkbuf (pre-amp, slice, gate, drive)
                                    dummy buf on Q                        clk0 clk90 clk180 clk270
                                  out_en --> ensync (on the 90-degree rail) --ea--> 0, 90   --eb--> 180, 270
  bias (beta multiplier + start-up, pump reference V/R, vmid, varactor bias, amplitude threshold)
```

## Results

Every row of the specification is given below with its figure at each corner, from the CI run of commit eea2c3b (one `.ci/run` on a clean clone with an empty home, 3,243 s) unless its source names another run. Bold figures miss their limit, and their rows stand in `signoff/pending` with their attempts. The extracted divider and buffers are Magic's extraction of the drawn cells with their parallel units merged, and every other cell is simulated from its schematic. The loop bench's rows (lock_typical, lock_corners, model_agreement and power) come from single runs of the loop bench on the present tree, whose transistor decks take reltol 1e-4 (runs rt1_tt, rt1_slow and rt1_fast); at the default tolerance of the CI run of eea2c3b model_agreement read 28.5, 8.2 and 25.0 %. In that run the IP's configuration ended SIGNOFF OPEN with 21 of 25 rows met, model_agreement and the three rows of the lockpoint bench open, and its three planted faults caught; the drawn block's configuration ended SIGNOFF OPEN on quadrature alone, with its DRC, LVS, extraction and layout fault passing. Rows at -40 and 125 C give their figures as -40 C / 125 C. The quadrature figures are the worst of ten mismatch samples at each corner. The datasheet gives the full tables.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| vco_low | at most 3.15 GHz | 3.000 | 2.961 | 3.041 | vco bench, VCO schematic loaded by the extracted divider and buffers, at 40 steps a cycle |
| vco_high | at least 3.25 GHz | 3.365 | 3.325 | 3.401 | vco bench, as above |
| vco_ceiling | at most 3.47 GHz | 3.365 | 3.325 | 3.401 | vco bench, as above |
| band_overlap | at least 30 % | 76.2 | 68.8 | 80.8 | vco bench, as above |
| trim_border | at most 1 step | 1 | 1 | 1 | vco bench, as above, with little margin (every band within one code at every corner; at slow band 6 trips at code 7 against a border at 8); not met at the crossings (crossings report) |
| trim_border_temperature | at most 1 step at -40 and 125 C | **4** / **3** | **3** / 1 | 1 / **5** | lockpoint bench **not built**; the figures are the vco bench's worst band (`signoff sim signoff/pll.toml vco --corner C --at temp=-40,125`, cells of 8f9fe57), the slow corner's 125 C and the fast corner's -40 C being the corners themselves |
| bandwidth | 2.0 to 4.5 MHz | 3.28 to 3.68 | 2.68 to 2.92 | 3.18 to 4.21 | model bench, model fitted to block runs, at 98.5, 100 and 101.5 MHz; at fast the 100 MHz lock point lies in band 4 at vtune 1.09 V, where the fit's band table and the band scan pick neighbouring bands |
| peaking | at most 1.5 dB | 1.04 | 0.97 | 1.32 | model bench, as above, worst of the three |
| bandwidth_temperature | 2.0 to 4.5 MHz at -40 and 125 C | **4.5 to 5.1** at -40 C | **4.7 to 5.2** at -40 C | no figure | **unmet**, failing at tt and slow at -40 C: estimates from the vco bench's Kvco at the lock point (cells of 8f9fe57) with the default trims (design review, Review of the range, L23); the lockpoint bench, which will judge the row, is not built |
| peaking_temperature | at most 1.5 dB at -40 and 125 C | no figure | no figure | **1.49 to 1.61** at 125 C | **unmet**, failing at fast and 125 C: model bench at the crossing fast_hot (ff, 125 C, 1.71 V, low passives; make -k -j3 crossings, cells of 71563e4, model), and an estimate of 1.6 to 1.8 dB at fast and 125 C (design review, L23); the lockpoint bench, which will judge the row, is not built |
| cold_start | at most 30 us | 16.25 | 15.79 | 16.01 | model bench, model with the RTL |
| ref_loss | at most 8 periods | 5.95 | 5.80 | 5.91 | model bench, model with the RTL |
| jitter | at most 1.5 ps rms | 0.637 | 0.619 | 0.710 | model bench, an estimate from the ISF and .noise through the fitted loop |
| runt | at least 281 ps | 297.57 | 301.54 | 294.88 | gate bench, settled deck in the kit's hsa mode at 20 steps a cycle, extracted divider and buffers, at 101.5 MHz |
| runt_temperature | at least 281 ps at -40 and 125 C | 293.81 / 303.21 | 300.85 / 301.54 | 294.88 / 304.39 | gate bench at -40 C / 125 C, as above |
| quadrature | at most 2.0 deg, worst of 10 samples | **3.29** | **4.65** | **2.17** | quad bench in the divider's configuration at 50 steps a cycle, extracted divider and buffers with the pre-amplifiers (3.28, 4.64 and 2.16 at 100 steps in the CI run of 8e101fa); **unmet**; the schematic gives 1.605, **2.274** and 1.315 (runs q2_tt, q2_slow and q2_fast) |
| power | at most 36 mW, tt only | 31.69 |  |  | loop bench in lock, extracted divider and buffers, logic not simulated (run rt1_tt, reltol 1e-4) |
| ref_spur (stretch) | at most -42 dBc | -83.06 | -84.15 | -97.27 | pump bench, PFD, pump and filter with the VCO gain measured on transistors |
| vco_fom (stretch) | at least 174 dB | **168.1** | 176.5 | **162.8** | model bench, an estimate from the ISF and .noise; **unmet** at tt and fast |
| lock_typical | locked, tt only | 1 |  |  | loop bench, transistors with the extracted divider and buffers, two-run method, static offset -0.46 ps (run rt1_tt, reltol 1e-4) |
| lock_corners | locked | 1 | 1 | 1 | loop bench, as above, static offsets -0.46, -5.07 and +2.57 ps (runs rt1_tt, rt1_slow and rt1_fast, reltol 1e-4) |
| model_agreement | at most 20 % | 14.4 | 8.9 | 18.4 | loop bench, model against the same transistors after a 10 ps and then a 100 ps reference step, the worse of the two; 4.0, 2.2 and 7.8 % on the 10 ps step (runs rt1_tt, rt1_slow and rt1_fast, transistor decks at reltol 1e-4) |
| logic_bench | 0 failed checks | 0 |  |  | logic bench, RTL |
| logic_cases | at least 8 cases | 27 |  |  | logic bench, RTL |
| logic_reset | 0 unknown outputs | 0 |  |  | Icarus reset test, RTL |
| logic_slack_slow | at least 0 ns | 0.149 |  |  | flow bench, routed logic at ss_100C_1v60 with a 5 % derate |
| logic_slack_fast | at least 0 ns | 0.113 |  |  | flow bench, routed logic at ff_n40C_1v95 with a 5 % derate |
| logic_route | 0 violations | 0 |  |  | flow bench, router DRC, antenna and KLayout DRC |

## Checking the IP

The project needs `signoff`, the sign-off command, which is installed on the machine and is not part of the project. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS means signed off. The rows that are not met yet, with their attempts, are listed in `signoff/pending`, which `make check` prints.

| Command | What it does |
|---|---|
| `make lock` | Runs the transistor loop at tt, the main job: the block benches fit the model, the whole transistor deck with the drawn divider and buffers is closed from the model's preset, and the bench prints whether it locked and how the transistors' step response agrees with the model's. The whole closed run from a 0.3 rad phase error, with the reference steps, is estimated at about 80 CPU minutes at tt (2.85 CPU s per ns at reltol 1e-4) against the specification's 30, so the bench takes the two-run method (item loop_whole_tt) |
| `make check` | Builds everything from source, runs the measurement tests and then `signoff run` on both configurations in `signoff/`, as CI does through `.ci/run` |

To run one bench at one corner while you design, use `signoff sim signoff/pll.toml BENCH --corner C` (for example `gate` at `slow`).

## Documents

- `doc/datasheet.rst`, the datasheet: pins, registers, operation, every row of the specification with its figures and source, power, area and plots.
- `doc/design.rst`, the design guide: how each part is designed and verified, the benches and their cost, the layout, the make targets and the layout of the repository.
- `doc/design_review.rst` and `doc/failures.rst`, the design review and the design failures.
- `doc/crossings.rst`, the blocks and the model at the crossings of the specified ranges.

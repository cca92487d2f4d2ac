# Prairie-Strobe

Prairie-Strobe is a 3.2 GHz LC clock PLL for the DDR PHY of a memory controller, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). It multiplies a 100 MHz reference (98.5 to 101.5 MHz) by 32 and divides the VCO by 2 in a CML divider, which gives four quadrature clocks at 1.6 GHz. The VCO tail is trimmed to the border of the oscillator's current- and voltage-limited regimes, where the amplitude stops growing with current, so the tank is meant to run at its best phase noise for the current it draws. A peak detector and a comparator with a threshold taken from a replica of the tail's headroom report that border. The analog blocks are hand-written SPICE subcircuits, the divider and its output buffers are drawn in Magic, and the sequencer, lock detection and registers are SystemVerilog synthesised to sky130_fd_sc_hd.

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

## Checking the IP

The project needs `signoff`, the sign-off command, which is installed on the machine and is not part of the project. It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS means signed off.

| Command | What it does |
|---|---|
| `make check` | Builds everything from source, runs the measurement tests and then `signoff run` on every configuration in `signoff/`, as CI does through `.ci/run` |
| `signoff sim signoff/pll.toml BENCH --corner C` | Runs one bench (for example `vco`) at one corner (`tt`, `slow` or `fast`) while you design |

## Documents

- `doc/datasheet.rst`, the datasheet: pins, registers, operation, every row of the specification with its figures and source, power, area and plots.
- `doc/design.rst`, the design guide: how each part is designed and verified, the benches and their cost, the layout, the make targets and the layout of the repository.
- `doc/design_review.rst` and `doc/failures.rst`, the design review and the design failures.

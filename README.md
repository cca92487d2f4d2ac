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

Every analog block is a hand-written SPICE subcircuit under `ip/`, one block a file, and `ip/pll.spice` only instantiates them. The coil (`ip/coil.spice`) is a pi model of 1.5 nH with Q = 10 at 3.2 GHz and sits outside the IP. The logic (sequencer, lock detection, loss of reference, registers) is not built yet, so the benches preset the band, tail and pump codes.

## Results

Every figure below is from a schematic simulation (transistors with junction areas and estimated wire loads) at the typical corner unless the row says otherwise. Nothing is extracted from a layout yet. The full list of rows that are not met or not built is `signoff/pending`, which CI prints.

| Row | Limit | Figure | Source |
|---|---|---|---|
| lock_typical | locked | not met: 32 VCO cycles in every period and a correction of the right sign, but the phase error ends at -30.3 ps against 25 ps | bench `loop` at tt, ten reference cycles on all transistors (see below) |
| vco_low | at most 3.15 GHz | 3.030 GHz at tt | bench `vco`, schematic; not met at the fast corner (3.189 GHz) |
| vco_high | at least 3.25 GHz | 3.360 GHz at tt | bench `vco`, schematic; not met at the slow corner (3.193 GHz) |
| vco_ceiling | at most 3.47 GHz | 3.360 GHz at tt | bench `vco`, schematic; not met at the fast corner (3.536 GHz) |
| band_overlap | at least 30 % | 66.9 % at tt, 61.3 % slow, 71.3 % fast | bench `vco`, schematic; met at every corner |
| trim_border | at most 1 step | 1 step at tt and fast | bench `vco`, schematic; not met at the slow corner (4 steps) |
| Kvco at 0.45 / 1.35 V | -100 to -150 MHz/V (plan) | -36 to -49 / -45 to -65 MHz/V over the bands at tt | bench `vco`, schematic; not met |

The VCO figures come from one `signoff run` of this tree, which runs the vco bench at the typical, slow and fast corners.

The loop bench starts from the band, tail code (the comparator's trip in that band) and vtune that the VCO's own sweep gives at the corner. A 100 ns open-loop run of the whole transistor deck then measures the VCO's frequency once its start-up has died away, and vtune is corrected with the measured gain. One nanosecond of the whole deck costs about 3 CPU seconds, so a 2 us transistor settling run would take about 100 minutes a corner. The bench therefore settles on two runs, as the specification allows when the whole run would exceed 30 minutes:

1. The settling run replaces the VCO and dividers with the OpenVAF phase model (`model/vco_phase.va`), fitted at the corner to the transistor VCO's measured frequency and gain, and keeps the transistor refbuf, PFD, pump, filter and bias. It starts 0.3 rad behind at the PFD and runs 2 us.
2. The whole transistor deck then runs with the reference placed so that, 100 ns in, fb lags it by the settled phase error plus 5 ps. The pump is enabled just before that edge, and the next ten reference periods must hold exactly 32 VCO cycles each, a phase error within 25 ps that moves less than 2 ps a period, and a correction of the right sign: the error's motion must shrink from the first period to the last, as it does only with a pump of the right sign, and the error must move with C1's voltage, as it does only with a negative VCO gain.

`locked` is 1 only when both runs pass.

The loop bench's figures at tt are below (schematic). The preset, open-loop and transistor-cycle figures come from a `signoff run` whose settling run still started the PFD in the wrong state, so its cycles started 30 ps late. The settling figures come from a run of `model/loop_behav.tcl` with the same fitted values after that start was corrected.

| Figure | Value |
|---|---|
| Preset band, tail code, vtune | 4, 7, 0.960 V |
| VCO gain at the preset | -136.7 MHz/V |
| Open-loop frequency after 100 ns | 3.19979 GHz |
| vtune after correction | 0.9586 V |
| CPU time of the whole deck | 3.7 s per ns, so about 123 minutes for 2 us |
| Settling run: phase error at the start and at 2 us | 476 ps, 9.7 ps |
| Settling run: time to stay within 25 ps | 275 ns |
| Settling run: closed-loop bandwidth and peaking (AC, real filter, 320 uA, -136.7 MHz/V) | 3.07 MHz, 0.75 dB |
| Transistor cycles: VCO cycles per reference period | 32 in each of the ten |
| Transistor cycles: phase error, first and last | +29.6 ps, -30.3 ps |
| Transistor cycles: move in the first and last period | -7.1 ps, -1.1 ps |
| Transistor cycles: correction of the right sign | 1 |
| locked | 0 |

The transistor loop converges on a phase error near -32 ps (fb early), which is outside the 25 ps lock window, so `locked` is 0 and lock_typical stays in `signoff/pending`. The pump alone, measured in the loop's own setting with the VCO's input network, holds -2.1 ps at tt (pump_check bench), so the rest comes from the VCO and divider side of the transistor deck and is not yet traced.

The tuning plot is made by `doc/plots.py` from the last vco run at tt (`make plots`). The same script draws the lock transient from the loop bench's phase-error files once a loop run at tt has finished, and that plot is not committed yet.

![VCO tuning curves at tt](doc/tuning.png)


## Running

You need the machine's tools on the PATH: ngspice, OpenVAF, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off command. `signoff` runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the loop bench at tt (about 40 minutes on one core) and prints `locked` and the settling figures |
| `make check` | Builds the phase model, runs the measurement tests and then `signoff run signoff/pll.toml` at every corner, as CI does (`.ci/run`) |
| `make test` | Runs the measurement tests alone |
| `make plots` | Redraws the two plots from the last runs |

`signoff sim signoff/pll.toml vco --corner tt` runs one bench at one corner while you design. The block benches `benches/pump_check.tcl` and `benches/divider_check.tcl` run one block group at one corner outside sign-off, with `PLL_HEADER` set to a corner header and `PLL_RUN_DIR` to a scratch folder.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/` | The leaf blocks and `pll.spice`, the level above |
| `model/` | The OpenVAF phase model, the behavioural PFD and pump, and the behavioural loop |
| `benches/` | The sign-off benches (`vco.tcl`, `loop.tcl`), the block benches, and `lib/` with the shared run and measurement code |
| `signoff/` | `pll.toml`, the locked limits `pll.limits.toml` and the list of open items `pending` |
| `tests/` | tcltest files for the measurement code, run by `tests/run.tcl` |
| `doc/` | The design review, the design failures, and the plots with their generator |

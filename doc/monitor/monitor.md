# Monitor versus path

A ring oscillator of 15 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 stages (0.002 pF of wiring per stage), the monitor a guardband is set from, against the timed paths of `paths.v` (iso_path and clk_path), each at transistor level (every instance on its cell's netlist, side inputs tied, the wiring and loads of `paths.spec` as capacitors) and in OpenSTA with the run's library at the same temperature. The gate: OpenSTA's path delay within 10% of the transistor-level delay (path_delay) for every path, input edge and temperature of the run. The growth of each from 50 C to every temperature up to 150 C is reported, not judged.

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/monitor.tcl` (sha256 `26748833fbb24291c549f2c8a7470340d990d1388968c442f5464e445d72a557`).

Run: `out/monitor`, libraries at -40, 25, 100, 125, 150 C; transistor-level runs at -40, 25, 50, 100, 125, 150 C. At or above 125 C every figure extrapolates the models.

## OpenSTA against the transistor-level run

Verdict: **pass**, 20 of 20 path delays within 10%. Error = (OpenSTA - transistor level) / transistor level. The stage named is the one whose delay (OpenSTA's arrival at its output pin less that at its input, against the two nets' 50% crossings) differs most: the cell a failing path points at (stages are reported, not judged).

| temperature (C) | path | input edge | transistor level (ps) | OpenSTA (ps) | error | library | stage differing most | verdict |
|---|---|---|---|---|---|---|---|---|
| -40 | iso_path | rise | 739.72 | 725.19 | -1.96% | as characterised (no signed-off library in the run) | u5 (lpflow_isobufsrc_8) -3.56% | pass |
| -40 | iso_path | fall | 847.45 | 845.64 | -0.21% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -1.95% | pass |
| 25 | iso_path | rise | 720.53 | 704.38 | -2.24% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -4.18% | pass |
| 25 | iso_path | fall | 832.25 | 829.21 | -0.37% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -2.27% | pass |
| 100 | iso_path | rise | 706.86 | 690.35 | -2.34% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -4.67% | pass |
| 100 | iso_path | fall | 815.22 | 811.01 | -0.52% | as characterised (no signed-off library in the run) | u5 (lpflow_isobufsrc_8) -2.57% | pass |
| 125 (models extrapolated) | iso_path | rise | 703.33 | 686.96 | -2.33% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -4.79% | pass |
| 125 (models extrapolated) | iso_path | fall | 810.24 | 805.57 | -0.58% | as characterised (no signed-off library in the run) | u5 (lpflow_isobufsrc_8) -2.64% | pass |
| 150 (models extrapolated) | iso_path | rise | 700.23 | 684.03 | -2.31% | as characterised (no signed-off library in the run) | u3 (lpflow_clkbufkapwr_2) -4.94% | pass |
| 150 (models extrapolated) | iso_path | fall | 805.80 | 800.60 | -0.64% | as characterised (no signed-off library in the run) | u5 (lpflow_isobufsrc_8) -2.71% | pass |
| -40 | clk_path | rise | 393.48 | 381.52 | -3.04% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -11.93% | pass |
| -40 | clk_path | fall | 393.69 | 389.85 | -0.97% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -9.22% | pass |
| 25 | clk_path | rise | 391.03 | 378.51 | -3.20% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -11.46% | pass |
| 25 | clk_path | fall | 386.21 | 384.21 | -0.52% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -9.39% | pass |
| 100 | clk_path | rise | 391.16 | 379.62 | -2.95% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -9.85% | pass |
| 100 | clk_path | fall | 380.26 | 380.53 | +0.07% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -8.28% | pass |
| 125 (models extrapolated) | clk_path | rise | 391.76 | 380.77 | -2.80% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -9.10% | pass |
| 125 (models extrapolated) | clk_path | fall | 378.73 | 379.67 | +0.25% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -7.74% | pass |
| 150 (models extrapolated) | clk_path | rise | 392.60 | 382.21 | -2.65% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -8.29% | pass |
| 150 (models extrapolated) | clk_path | fall | 377.39 | 378.92 | +0.41% | as characterised (no signed-off library in the run) | u3 (lpflow_clkinvkapwr_4) -7.17% | pass |

The kit's own libraries timed on the same paths, beside (not judged): OpenSTA with the kit's Liberty against LITHE's transistor-level run at that temperature.

| temperature (C) | path | input edge | transistor level (ps) | OpenSTA, the kit's library (ps) | error | library |
|---|---|---|---|---|---|---|
| 25 | iso_path | rise | 720.53 | 690.03 | -4.23% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| 25 | iso_path | fall | 832.25 | 773.15 | -7.10% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| 100 | iso_path | rise | 706.86 | 684.38 | -3.18% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib` |
| 100 | iso_path | fall | 815.22 | 767.56 | -5.85% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib` |
| 25 | clk_path | rise | 391.03 | 394.86 | +0.98% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| 25 | clk_path | fall | 386.21 | 380.31 | -1.53% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` |
| 100 | clk_path | rise | 391.16 | 400.75 | +2.45% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib` |
| 100 | clk_path | fall | 380.26 | 380.15 | -0.03% | `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib` |

## The ring

Period: the mean over every node and direction of the time between two crossings of its output threshold once the ring has settled; stage delay: period / 30; rise and fall: the mean over the stages of the time from a stage input's crossing to its output's opposite crossing (a stage's output rising, its pull-up; falling, its pull-down). The stages' rise and fall delays add up to the period within 0.5% in every run.

| temperature (C) | period (ps) | stage delay (ps) | rise stage delay (ps) | fall stage delay (ps) | period's growth from 50 C |
|---|---|---|---|---|---|
| -40 | 1294.24 | 43.14 | 46.76 | 39.52 | - |
| 25 | 1302.05 | 43.40 | 44.89 | 41.91 | - |
| 50 | 1306.74 | 43.56 | 44.18 | 42.94 | +0.00% |
| 100 | 1317.81 | 43.93 | 42.74 | 45.11 | +0.85% |
| 125 (models extrapolated) | 1323.89 | 44.13 | 42.02 | 46.24 | +1.31% |
| 150 (models extrapolated) | 1330.19 | 44.34 | 41.30 | 47.38 | +1.80% |

## Growth from 50 C: the ring against each path

Growth = (value(T) - value(50 C)) / value(50 C): the ring's period, each path's transistor-level delay per input edge, and OpenSTA's from the libraries where the run holds one at 50 C. Ring - path above zero: the ring over-predicts the path's growth, and a guardband set from it is that much too large (wasted); below zero it under-predicts, and the guardband is that much too small (lost). The plot: growth.png.

| temperature (C) | ring | iso_path rise | OpenSTA | ring - path | iso_path fall | OpenSTA | ring - path | clk_path rise | OpenSTA | ring - path | clk_path fall | OpenSTA | ring - path |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50 | +0.00% | +0.00% | - | +0.00% | +0.00% | - | +0.00% | +0.00% | - | +0.00% | +0.00% | - | +0.00% |
| 100 | +0.85% | -1.17% | - | +2.02% | -1.34% | - | +2.19% | +0.10% | - | +0.75% | -0.97% | - | +1.81% |
| 125 (models extrapolated) | +1.31% | -1.66% | - | +2.98% | -1.95% | - | +3.26% | +0.25% | - | +1.06% | -1.36% | - | +2.68% |
| 150 (models extrapolated) | +1.80% | -2.10% | - | +3.89% | -2.48% | - | +4.28% | +0.47% | - | +1.33% | -1.71% | - | +3.51% |

Where the ring mispredicts most, per path and edge (transistor level):

| path | input edge | largest over-prediction (guardband wasted) | largest under-prediction (guardband lost) |
|---|---|---|---|
| iso_path | rise | +3.89% at 150 C (models extrapolated) | none |
| iso_path | fall | +4.28% at 150 C (models extrapolated) | none |
| clk_path | rise | +1.33% at 150 C (models extrapolated) | none |
| clk_path | fall | +3.51% at 150 C (models extrapolated) | none |

## Which stages make each path's growth

Each stage's transistor-level delay at 50 C and at 150 C (models extrapolated), its change and its growth; the output edge is the stage's own (an inverting stage turns the path's edge over). The changes add up to the path's.

| path | input edge | stage | cell | output edge | delay at 50 C (ps) | at 150 C (ps) | change (ps) | growth |
|---|---|---|---|---|---|---|---|---|
| iso_path | rise | u1 | lpflow_inputiso1n_1 | rise | 106.78 | 105.84 | -0.94 | -0.88% |
| iso_path | rise | u2 | lpflow_isobufsrc_1 | rise | 153.99 | 144.57 | -9.42 | -6.12% |
| iso_path | rise | u3 | lpflow_clkbufkapwr_2 | rise | 125.51 | 123.69 | -1.82 | -1.45% |
| iso_path | rise | u4 | lpflow_inputiso0p_1 | rise | 148.11 | 149.29 | +1.18 | +0.80% |
| iso_path | rise | u5 | lpflow_isobufsrc_8 | rise | 180.85 | 176.84 | -4.00 | -2.21% |
| iso_path | fall | u1 | lpflow_inputiso1n_1 | fall | 248.92 | 235.24 | -13.68 | -5.50% |
| iso_path | fall | u2 | lpflow_isobufsrc_1 | fall | 144.85 | 143.52 | -1.32 | -0.91% |
| iso_path | fall | u3 | lpflow_clkbufkapwr_2 | fall | 105.40 | 103.28 | -2.12 | -2.01% |
| iso_path | fall | u4 | lpflow_inputiso0p_1 | fall | 165.86 | 165.33 | -0.52 | -0.32% |
| iso_path | fall | u5 | lpflow_isobufsrc_8 | fall | 161.31 | 158.43 | -2.88 | -1.79% |
| clk_path | rise | u1 | lpflow_clkbufkapwr_2 | rise | 136.15 | 135.21 | -0.94 | -0.69% |
| clk_path | rise | u2 | lpflow_clkinvkapwr_4 | fall | 56.20 | 60.17 | +3.96 | +7.05% |
| clk_path | rise | u3 | lpflow_clkinvkapwr_4 | rise | 35.05 | 31.15 | -3.89 | -11.10% |
| clk_path | rise | u4 | lpflow_clkbufkapwr_2 | rise | 120.75 | 121.87 | +1.12 | +0.93% |
| clk_path | rise | u5 | lpflow_clkinvkapwr_4 | fall | 42.62 | 44.20 | +1.58 | +3.71% |
| clk_path | fall | u1 | lpflow_clkbufkapwr_2 | fall | 138.85 | 136.91 | -1.94 | -1.40% |
| clk_path | fall | u2 | lpflow_clkinvkapwr_4 | rise | 54.14 | 49.53 | -4.61 | -8.52% |
| clk_path | fall | u3 | lpflow_clkinvkapwr_4 | fall | 33.26 | 35.96 | +2.70 | +8.11% |
| clk_path | fall | u4 | lpflow_clkbufkapwr_2 | fall | 117.87 | 120.53 | +2.66 | +2.25% |
| clk_path | fall | u5 | lpflow_clkinvkapwr_4 | rise | 39.83 | 34.46 | -5.37 | -13.49% |

# Monitor versus path

A ring oscillator of 15 sky130_fd_sc_hd__lpflow_clkinvkapwr_4 stages (0.002 pF of wiring per stage), the monitor a guardband is set from, against the timed paths of `paths.v` (iso_path and clk_path), each at transistor level (every instance on its cell's netlist, side inputs tied, the wiring and loads of `paths.spec` as capacitors) and in OpenSTA with the run's library at the same temperature. The gate: OpenSTA's path delay within 10% of the transistor-level delay (path_delay) for every path, input edge and temperature of the run. The growth of each from 50 C to every temperature up to 150 C is reported, not judged.

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/lpflow_full.tcl` (sha256 `4f4ceb05b9dcf136287169fef7fd8b35064c94b275c852a20a329804d825eb7d`).

Run: `out/lpflow_full`, libraries at -40, -35, -30, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 95, 100, 105, 110, 115, 120, 125, 130, 135, 140, 145, 150 C; transistor-level runs at -40, -35, -30, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 95, 100, 105, 110, 115, 120, 125, 130, 135, 140, 145, 150 C. At or above 125 C every figure extrapolates the models.

## OpenSTA against the transistor-level run

Verdict: **pass**, 156 of 156 path delays within 10%. Error = (OpenSTA - transistor level) / transistor level. The stage named is the one whose delay (OpenSTA's arrival at its output pin less that at its input, against the two nets' 50% crossings) differs most: the cell a failing path points at (stages are reported, not judged).

| temperature (C) | path | input edge | transistor level (ps) | OpenSTA (ps) | error | library | stage differing most | verdict |
|---|---|---|---|---|---|---|---|---|
| -40 | iso_path | rise | 739.72 | 725.19 | -1.96% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -3.56% | pass |
| -40 | iso_path | fall | 847.45 | 845.64 | -0.21% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -1.95% | pass |
| -35 | iso_path | rise | 737.90 | 723.20 | -1.99% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -3.60% | pass |
| -35 | iso_path | fall | 846.34 | 844.43 | -0.23% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -1.98% | pass |
| -30 | iso_path | rise | 736.15 | 721.28 | -2.02% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.65% | pass |
| -30 | iso_path | fall | 845.22 | 843.20 | -0.24% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.01% | pass |
| -25 | iso_path | rise | 734.47 | 719.43 | -2.05% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.70% | pass |
| -25 | iso_path | fall | 844.08 | 841.96 | -0.25% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.04% | pass |
| -20 | iso_path | rise | 732.84 | 717.65 | -2.07% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.75% | pass |
| -20 | iso_path | fall | 842.93 | 840.71 | -0.26% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.07% | pass |
| -15 | iso_path | rise | 731.26 | 715.93 | -2.10% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.80% | pass |
| -15 | iso_path | fall | 841.77 | 839.45 | -0.28% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.09% | pass |
| -10 | iso_path | rise | 729.75 | 714.28 | -2.12% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.85% | pass |
| -10 | iso_path | fall | 840.60 | 838.18 | -0.29% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.12% | pass |
| -5 | iso_path | rise | 728.28 | 712.70 | -2.14% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.90% | pass |
| -5 | iso_path | fall | 839.42 | 836.90 | -0.30% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.15% | pass |
| 0 | iso_path | rise | 726.87 | 711.17 | -2.16% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -3.95% | pass |
| 0 | iso_path | fall | 838.23 | 835.62 | -0.31% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.17% | pass |
| 5 | iso_path | rise | 725.51 | 709.70 | -2.18% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.00% | pass |
| 5 | iso_path | fall | 837.04 | 834.34 | -0.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.19% | pass |
| 10 | iso_path | rise | 724.20 | 708.29 | -2.20% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.04% | pass |
| 10 | iso_path | fall | 835.85 | 833.06 | -0.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.21% | pass |
| 15 | iso_path | rise | 722.93 | 706.94 | -2.21% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.09% | pass |
| 15 | iso_path | fall | 834.65 | 831.78 | -0.34% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.23% | pass |
| 20 | iso_path | rise | 721.70 | 705.63 | -2.23% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.14% | pass |
| 20 | iso_path | fall | 833.46 | 830.49 | -0.36% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.25% | pass |
| 25 | iso_path | rise | 720.53 | 704.38 | -2.24% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.18% | pass |
| 25 | iso_path | fall | 832.25 | 829.21 | -0.37% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.27% | pass |
| 30 | iso_path | rise | 719.39 | 703.17 | -2.25% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.22% | pass |
| 30 | iso_path | fall | 831.06 | 827.94 | -0.38% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.29% | pass |
| 35 | iso_path | rise | 718.29 | 702.01 | -2.27% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.26% | pass |
| 35 | iso_path | fall | 829.87 | 826.66 | -0.39% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.31% | pass |
| 40 | iso_path | rise | 717.23 | 700.89 | -2.28% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.30% | pass |
| 40 | iso_path | fall | 828.68 | 825.39 | -0.40% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -2.33% | pass |
| 45 | iso_path | rise | 716.21 | 699.82 | -2.29% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.34% | pass |
| 45 | iso_path | fall | 827.51 | 824.13 | -0.41% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.35% | pass |
| 50 | iso_path | rise | 715.23 | 698.80 | -2.30% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.38% | pass |
| 50 | iso_path | fall | 826.33 | 822.88 | -0.42% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.37% | pass |
| 55 | iso_path | rise | 714.28 | 697.81 | -2.31% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.41% | pass |
| 55 | iso_path | fall | 825.17 | 821.64 | -0.43% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.40% | pass |
| 60 | iso_path | rise | 713.36 | 696.86 | -2.31% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.45% | pass |
| 60 | iso_path | fall | 824.01 | 820.41 | -0.44% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.42% | pass |
| 65 | iso_path | rise | 712.47 | 695.95 | -2.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.48% | pass |
| 65 | iso_path | fall | 822.87 | 819.19 | -0.45% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.44% | pass |
| 70 | iso_path | rise | 711.60 | 695.07 | -2.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.51% | pass |
| 70 | iso_path | fall | 821.74 | 817.98 | -0.46% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.46% | pass |
| 75 | iso_path | rise | 710.77 | 694.23 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.54% | pass |
| 75 | iso_path | fall | 820.61 | 816.78 | -0.47% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.48% | pass |
| 80 | iso_path | rise | 709.95 | 693.41 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.57% | pass |
| 80 | iso_path | fall | 819.51 | 815.60 | -0.48% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.50% | pass |
| 85 | iso_path | rise | 709.16 | 692.61 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.60% | pass |
| 85 | iso_path | fall | 818.41 | 814.44 | -0.49% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.52% | pass |
| 90 | iso_path | rise | 708.38 | 691.84 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.62% | pass |
| 90 | iso_path | fall | 817.33 | 813.28 | -0.50% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.54% | pass |
| 95 | iso_path | rise | 707.61 | 691.09 | -2.34% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.65% | pass |
| 95 | iso_path | fall | 816.26 | 812.14 | -0.51% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.55% | pass |
| 100 | iso_path | rise | 706.86 | 690.35 | -2.34% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.67% | pass |
| 100 | iso_path | fall | 815.22 | 811.01 | -0.52% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.57% | pass |
| 105 | iso_path | rise | 706.13 | 689.64 | -2.34% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.70% | pass |
| 105 | iso_path | fall | 814.18 | 809.89 | -0.53% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.59% | pass |
| 110 | iso_path | rise | 705.40 | 688.94 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.72% | pass |
| 110 | iso_path | fall | 813.17 | 808.79 | -0.54% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.60% | pass |
| 115 | iso_path | rise | 704.70 | 688.27 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.74% | pass |
| 115 | iso_path | fall | 812.17 | 807.70 | -0.55% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.61% | pass |
| 120 | iso_path | rise | 704.01 | 687.61 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.76% | pass |
| 120 | iso_path | fall | 811.20 | 806.63 | -0.56% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.63% | pass |
| 125 (models extrapolated) | iso_path | rise | 703.33 | 686.96 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.79% | pass |
| 125 (models extrapolated) | iso_path | fall | 810.24 | 805.57 | -0.58% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.64% | pass |
| 130 (models extrapolated) | iso_path | rise | 702.68 | 686.34 | -2.33% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.82% | pass |
| 130 (models extrapolated) | iso_path | fall | 809.32 | 804.53 | -0.59% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.66% | pass |
| 135 (models extrapolated) | iso_path | rise | 702.04 | 685.73 | -2.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.86% | pass |
| 135 (models extrapolated) | iso_path | fall | 808.40 | 803.52 | -0.60% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.67% | pass |
| 140 (models extrapolated) | iso_path | rise | 701.42 | 685.14 | -2.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.89% | pass |
| 140 (models extrapolated) | iso_path | fall | 807.52 | 802.52 | -0.62% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.69% | pass |
| 145 (models extrapolated) | iso_path | rise | 700.82 | 684.58 | -2.32% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.92% | pass |
| 145 (models extrapolated) | iso_path | fall | 806.64 | 801.55 | -0.63% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.70% | pass |
| 150 (models extrapolated) | iso_path | rise | 700.23 | 684.03 | -2.31% | as characterised (lpflow_isobufsrc_8 not signed off) | u3 (lpflow_clkbufkapwr_2) -4.94% | pass |
| 150 (models extrapolated) | iso_path | fall | 805.80 | 800.60 | -0.64% | as characterised (lpflow_isobufsrc_8 not signed off) | u5 (lpflow_isobufsrc_8) -2.71% | pass |
| -40 | clk_path | rise | 393.48 | 381.52 | -3.04% | signed off | u3 (lpflow_clkinvkapwr_4) -11.93% | pass |
| -40 | clk_path | fall | 393.69 | 389.85 | -0.97% | signed off | u3 (lpflow_clkinvkapwr_4) -9.22% | pass |
| -35 | clk_path | rise | 393.18 | 381.12 | -3.07% | signed off | u3 (lpflow_clkinvkapwr_4) -11.94% | pass |
| -35 | clk_path | fall | 393.01 | 389.28 | -0.95% | signed off | u3 (lpflow_clkinvkapwr_4) -9.26% | pass |
| -30 | clk_path | rise | 392.91 | 380.75 | -3.09% | signed off | u3 (lpflow_clkinvkapwr_4) -11.93% | pass |
| -30 | clk_path | fall | 392.36 | 388.73 | -0.93% | signed off | u3 (lpflow_clkinvkapwr_4) -9.29% | pass |
| -25 | clk_path | rise | 392.65 | 380.41 | -3.12% | signed off | u3 (lpflow_clkinvkapwr_4) -11.92% | pass |
| -25 | clk_path | fall | 391.72 | 388.21 | -0.90% | signed off | u3 (lpflow_clkinvkapwr_4) -9.33% | pass |
| -20 | clk_path | rise | 392.41 | 380.10 | -3.14% | signed off | u3 (lpflow_clkinvkapwr_4) -11.90% | pass |
| -20 | clk_path | fall | 391.10 | 387.72 | -0.86% | signed off | u3 (lpflow_clkinvkapwr_4) -9.35% | pass |
| -15 | clk_path | rise | 392.19 | 379.82 | -3.16% | signed off | u3 (lpflow_clkinvkapwr_4) -11.87% | pass |
| -15 | clk_path | fall | 390.50 | 387.25 | -0.83% | signed off | u3 (lpflow_clkinvkapwr_4) -9.36% | pass |
| -10 | clk_path | rise | 391.99 | 379.56 | -3.17% | signed off | u3 (lpflow_clkinvkapwr_4) -11.83% | pass |
| -10 | clk_path | fall | 389.91 | 386.80 | -0.80% | signed off | u3 (lpflow_clkinvkapwr_4) -9.38% | pass |
| -5 | clk_path | rise | 391.81 | 379.34 | -3.18% | signed off | u3 (lpflow_clkinvkapwr_4) -11.78% | pass |
| -5 | clk_path | fall | 389.33 | 386.38 | -0.76% | signed off | u3 (lpflow_clkinvkapwr_4) -9.40% | pass |
| 0 | clk_path | rise | 391.64 | 379.15 | -3.19% | signed off | u3 (lpflow_clkinvkapwr_4) -11.74% | pass |
| 0 | clk_path | fall | 388.78 | 385.98 | -0.72% | signed off | u3 (lpflow_clkinvkapwr_4) -9.40% | pass |
| 5 | clk_path | rise | 391.49 | 378.97 | -3.20% | signed off | u3 (lpflow_clkinvkapwr_4) -11.70% | pass |
| 5 | clk_path | fall | 388.24 | 385.58 | -0.68% | signed off | u3 (lpflow_clkinvkapwr_4) -9.40% | pass |
| 10 | clk_path | rise | 391.35 | 378.82 | -3.20% | signed off | u3 (lpflow_clkinvkapwr_4) -11.65% | pass |
| 10 | clk_path | fall | 387.71 | 385.21 | -0.64% | signed off | u3 (lpflow_clkinvkapwr_4) -9.40% | pass |
| 15 | clk_path | rise | 391.23 | 378.69 | -3.20% | signed off | u3 (lpflow_clkinvkapwr_4) -11.60% | pass |
| 15 | clk_path | fall | 387.20 | 384.86 | -0.60% | signed off | u3 (lpflow_clkinvkapwr_4) -9.41% | pass |
| 20 | clk_path | rise | 391.12 | 378.59 | -3.20% | signed off | u3 (lpflow_clkinvkapwr_4) -11.53% | pass |
| 20 | clk_path | fall | 386.70 | 384.53 | -0.56% | signed off | u3 (lpflow_clkinvkapwr_4) -9.40% | pass |
| 25 | clk_path | rise | 391.03 | 378.51 | -3.20% | signed off | u3 (lpflow_clkinvkapwr_4) -11.46% | pass |
| 25 | clk_path | fall | 386.21 | 384.21 | -0.52% | signed off | u3 (lpflow_clkinvkapwr_4) -9.39% | pass |
| 30 | clk_path | rise | 390.95 | 378.46 | -3.19% | signed off | u3 (lpflow_clkinvkapwr_4) -11.38% | pass |
| 30 | clk_path | fall | 385.74 | 383.90 | -0.48% | signed off | u3 (lpflow_clkinvkapwr_4) -9.35% | pass |
| 35 | clk_path | rise | 390.88 | 378.42 | -3.19% | signed off | u3 (lpflow_clkinvkapwr_4) -11.31% | pass |
| 35 | clk_path | fall | 385.28 | 383.59 | -0.44% | signed off | u3 (lpflow_clkinvkapwr_4) -9.29% | pass |
| 40 | clk_path | rise | 390.83 | 378.41 | -3.18% | signed off | u3 (lpflow_clkinvkapwr_4) -11.22% | pass |
| 40 | clk_path | fall | 384.83 | 383.30 | -0.40% | signed off | u3 (lpflow_clkinvkapwr_4) -9.24% | pass |
| 45 | clk_path | rise | 390.79 | 378.41 | -3.17% | signed off | u3 (lpflow_clkinvkapwr_4) -11.13% | pass |
| 45 | clk_path | fall | 384.39 | 383.02 | -0.36% | signed off | u3 (lpflow_clkinvkapwr_4) -9.18% | pass |
| 50 | clk_path | rise | 390.77 | 378.44 | -3.16% | signed off | u3 (lpflow_clkinvkapwr_4) -11.03% | pass |
| 50 | clk_path | fall | 383.96 | 382.74 | -0.32% | signed off | u3 (lpflow_clkinvkapwr_4) -9.10% | pass |
| 55 | clk_path | rise | 390.75 | 378.48 | -3.14% | signed off | u3 (lpflow_clkinvkapwr_4) -10.93% | pass |
| 55 | clk_path | fall | 383.55 | 382.48 | -0.28% | signed off | u3 (lpflow_clkinvkapwr_4) -9.03% | pass |
| 60 | clk_path | rise | 390.75 | 378.54 | -3.13% | signed off | u3 (lpflow_clkinvkapwr_4) -10.83% | pass |
| 60 | clk_path | fall | 383.14 | 382.22 | -0.24% | signed off | u3 (lpflow_clkinvkapwr_4) -8.96% | pass |
| 65 | clk_path | rise | 390.76 | 378.61 | -3.11% | signed off | u3 (lpflow_clkinvkapwr_4) -10.73% | pass |
| 65 | clk_path | fall | 382.75 | 381.98 | -0.20% | signed off | u3 (lpflow_clkinvkapwr_4) -8.89% | pass |
| 70 | clk_path | rise | 390.79 | 378.71 | -3.09% | signed off | u3 (lpflow_clkinvkapwr_4) -10.61% | pass |
| 70 | clk_path | fall | 382.37 | 381.74 | -0.16% | signed off | u3 (lpflow_clkinvkapwr_4) -8.81% | pass |
| 75 | clk_path | rise | 390.82 | 378.83 | -3.07% | signed off | u3 (lpflow_clkinvkapwr_4) -10.49% | pass |
| 75 | clk_path | fall | 381.99 | 381.52 | -0.12% | signed off | u3 (lpflow_clkinvkapwr_4) -8.73% | pass |
| 80 | clk_path | rise | 390.87 | 378.96 | -3.05% | signed off | u3 (lpflow_clkinvkapwr_4) -10.37% | pass |
| 80 | clk_path | fall | 381.63 | 381.31 | -0.08% | signed off | u3 (lpflow_clkinvkapwr_4) -8.63% | pass |
| 85 | clk_path | rise | 390.92 | 379.10 | -3.03% | signed off | u3 (lpflow_clkinvkapwr_4) -10.25% | pass |
| 85 | clk_path | fall | 381.27 | 381.10 | -0.05% | signed off | u3 (lpflow_clkinvkapwr_4) -8.54% | pass |
| 90 | clk_path | rise | 390.99 | 379.26 | -3.00% | signed off | u3 (lpflow_clkinvkapwr_4) -10.12% | pass |
| 90 | clk_path | fall | 380.92 | 380.90 | -0.01% | signed off | u3 (lpflow_clkinvkapwr_4) -8.46% | pass |
| 95 | clk_path | rise | 391.07 | 379.43 | -2.98% | signed off | u3 (lpflow_clkinvkapwr_4) -9.99% | pass |
| 95 | clk_path | fall | 380.59 | 380.71 | +0.03% | signed off | u3 (lpflow_clkinvkapwr_4) -8.36% | pass |
| 100 | clk_path | rise | 391.16 | 379.62 | -2.95% | signed off | u3 (lpflow_clkinvkapwr_4) -9.85% | pass |
| 100 | clk_path | fall | 380.26 | 380.53 | +0.07% | signed off | u3 (lpflow_clkinvkapwr_4) -8.28% | pass |
| 105 | clk_path | rise | 391.26 | 379.82 | -2.92% | signed off | u3 (lpflow_clkinvkapwr_4) -9.71% | pass |
| 105 | clk_path | fall | 379.94 | 380.35 | +0.11% | signed off | u3 (lpflow_clkinvkapwr_4) -8.18% | pass |
| 110 | clk_path | rise | 391.37 | 380.04 | -2.90% | signed off | u3 (lpflow_clkinvkapwr_4) -9.56% | pass |
| 110 | clk_path | fall | 379.62 | 380.18 | +0.15% | signed off | u3 (lpflow_clkinvkapwr_4) -8.07% | pass |
| 115 | clk_path | rise | 391.49 | 380.27 | -2.87% | signed off | u3 (lpflow_clkinvkapwr_4) -9.41% | pass |
| 115 | clk_path | fall | 379.32 | 380.00 | +0.18% | signed off | u3 (lpflow_clkinvkapwr_4) -7.96% | pass |
| 120 | clk_path | rise | 391.62 | 380.52 | -2.84% | signed off | u3 (lpflow_clkinvkapwr_4) -9.26% | pass |
| 120 | clk_path | fall | 379.02 | 379.83 | +0.21% | signed off | u3 (lpflow_clkinvkapwr_4) -7.86% | pass |
| 125 (models extrapolated) | clk_path | rise | 391.76 | 380.77 | -2.80% | signed off | u3 (lpflow_clkinvkapwr_4) -9.10% | pass |
| 125 (models extrapolated) | clk_path | fall | 378.73 | 379.67 | +0.25% | signed off | u3 (lpflow_clkinvkapwr_4) -7.74% | pass |
| 130 (models extrapolated) | clk_path | rise | 391.91 | 381.04 | -2.77% | signed off | u3 (lpflow_clkinvkapwr_4) -8.95% | pass |
| 130 (models extrapolated) | clk_path | fall | 378.45 | 379.51 | +0.28% | signed off | u3 (lpflow_clkinvkapwr_4) -7.64% | pass |
| 135 (models extrapolated) | clk_path | rise | 392.07 | 381.31 | -2.74% | signed off | u3 (lpflow_clkinvkapwr_4) -8.79% | pass |
| 135 (models extrapolated) | clk_path | fall | 378.17 | 379.35 | +0.31% | signed off | u3 (lpflow_clkinvkapwr_4) -7.52% | pass |
| 140 (models extrapolated) | clk_path | rise | 392.24 | 381.60 | -2.71% | signed off | u3 (lpflow_clkinvkapwr_4) -8.63% | pass |
| 140 (models extrapolated) | clk_path | fall | 377.90 | 379.20 | +0.34% | signed off | u3 (lpflow_clkinvkapwr_4) -7.40% | pass |
| 145 (models extrapolated) | clk_path | rise | 392.41 | 381.90 | -2.68% | signed off | u3 (lpflow_clkinvkapwr_4) -8.46% | pass |
| 145 (models extrapolated) | clk_path | fall | 377.64 | 379.06 | +0.37% | signed off | u3 (lpflow_clkinvkapwr_4) -7.29% | pass |
| 150 (models extrapolated) | clk_path | rise | 392.60 | 382.21 | -2.65% | signed off | u3 (lpflow_clkinvkapwr_4) -8.29% | pass |
| 150 (models extrapolated) | clk_path | fall | 377.39 | 378.92 | +0.41% | signed off | u3 (lpflow_clkinvkapwr_4) -7.17% | pass |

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
| -35 | 1294.55 | 43.15 | 46.62 | 39.69 | - |
| -30 | 1294.91 | 43.16 | 46.47 | 39.86 | - |
| -25 | 1295.33 | 43.18 | 46.32 | 40.03 | - |
| -20 | 1295.81 | 43.19 | 46.18 | 40.21 | - |
| -15 | 1296.33 | 43.21 | 46.04 | 40.38 | - |
| -10 | 1296.90 | 43.23 | 45.89 | 40.57 | - |
| -5 | 1297.51 | 43.25 | 45.75 | 40.75 | - |
| 0 | 1298.17 | 43.27 | 45.61 | 40.94 | - |
| 5 | 1298.87 | 43.30 | 45.46 | 41.13 | - |
| 10 | 1299.61 | 43.32 | 45.32 | 41.32 | - |
| 15 | 1300.39 | 43.35 | 45.18 | 41.51 | - |
| 20 | 1301.20 | 43.37 | 45.04 | 41.71 | - |
| 25 | 1302.05 | 43.40 | 44.89 | 41.91 | - |
| 30 | 1302.93 | 43.43 | 44.75 | 42.11 | - |
| 35 | 1303.84 | 43.46 | 44.61 | 42.31 | - |
| 40 | 1304.78 | 43.49 | 44.46 | 42.52 | - |
| 45 | 1305.75 | 43.52 | 44.32 | 42.73 | - |
| 50 | 1306.74 | 43.56 | 44.18 | 42.94 | +0.00% |
| 55 | 1307.76 | 43.59 | 44.04 | 43.15 | +0.08% |
| 60 | 1308.80 | 43.63 | 43.89 | 43.36 | +0.16% |
| 65 | 1309.86 | 43.66 | 43.75 | 43.57 | +0.24% |
| 70 | 1310.94 | 43.70 | 43.61 | 43.79 | +0.32% |
| 75 | 1312.05 | 43.73 | 43.46 | 44.01 | +0.41% |
| 80 | 1313.17 | 43.77 | 43.32 | 44.22 | +0.49% |
| 85 | 1314.30 | 43.81 | 43.18 | 44.44 | +0.58% |
| 90 | 1315.46 | 43.85 | 43.03 | 44.67 | +0.67% |
| 95 | 1316.63 | 43.89 | 42.89 | 44.89 | +0.76% |
| 100 | 1317.81 | 43.93 | 42.74 | 45.11 | +0.85% |
| 105 | 1319.00 | 43.97 | 42.60 | 45.33 | +0.94% |
| 110 | 1320.21 | 44.01 | 42.46 | 45.56 | +1.03% |
| 115 | 1321.43 | 44.05 | 42.31 | 45.78 | +1.12% |
| 120 | 1322.66 | 44.09 | 42.17 | 46.01 | +1.22% |
| 125 (models extrapolated) | 1323.89 | 44.13 | 42.02 | 46.24 | +1.31% |
| 130 (models extrapolated) | 1325.14 | 44.17 | 41.88 | 46.47 | +1.41% |
| 135 (models extrapolated) | 1326.39 | 44.21 | 41.73 | 46.69 | +1.50% |
| 140 (models extrapolated) | 1327.66 | 44.26 | 41.59 | 46.92 | +1.60% |
| 145 (models extrapolated) | 1328.92 | 44.30 | 41.44 | 47.15 | +1.70% |
| 150 (models extrapolated) | 1330.19 | 44.34 | 41.30 | 47.38 | +1.80% |

## Growth from 50 C: the ring against each path

Growth = (value(T) - value(50 C)) / value(50 C): the ring's period, each path's transistor-level delay per input edge, and OpenSTA's from the libraries where the run holds one at 50 C. Ring - path above zero: the ring over-predicts the path's growth, and a guardband set from it is that much too large (wasted); below zero it under-predicts, and the guardband is that much too small (lost). The plot: growth.png.

| temperature (C) | ring | iso_path rise | OpenSTA | ring - path | iso_path fall | OpenSTA | ring - path | clk_path rise | OpenSTA | ring - path | clk_path fall | OpenSTA | ring - path |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50 | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% | +0.00% |
| 55 | +0.08% | -0.13% | -0.14% | +0.21% | -0.14% | -0.15% | +0.22% | -0.00% | +0.01% | +0.08% | -0.11% | -0.07% | +0.19% |
| 60 | +0.16% | -0.26% | -0.28% | +0.42% | -0.28% | -0.30% | +0.44% | -0.00% | +0.03% | +0.16% | -0.21% | -0.14% | +0.37% |
| 65 | +0.24% | -0.39% | -0.41% | +0.62% | -0.42% | -0.45% | +0.66% | -0.00% | +0.05% | +0.24% | -0.32% | -0.20% | +0.55% |
| 70 | +0.32% | -0.51% | -0.53% | +0.83% | -0.56% | -0.60% | +0.88% | +0.01% | +0.07% | +0.32% | -0.42% | -0.26% | +0.74% |
| 75 | +0.41% | -0.62% | -0.65% | +1.03% | -0.69% | -0.74% | +1.10% | +0.01% | +0.10% | +0.39% | -0.51% | -0.32% | +0.92% |
| 80 | +0.49% | -0.74% | -0.77% | +1.23% | -0.83% | -0.88% | +1.32% | +0.03% | +0.14% | +0.47% | -0.61% | -0.38% | +1.10% |
| 85 | +0.58% | -0.85% | -0.89% | +1.43% | -0.96% | -1.03% | +1.54% | +0.04% | +0.17% | +0.54% | -0.70% | -0.43% | +1.28% |
| 90 | +0.67% | -0.96% | -1.00% | +1.62% | -1.09% | -1.17% | +1.76% | +0.06% | +0.22% | +0.61% | -0.79% | -0.48% | +1.46% |
| 95 | +0.76% | -1.06% | -1.10% | +1.82% | -1.22% | -1.31% | +1.98% | +0.08% | +0.26% | +0.68% | -0.88% | -0.53% | +1.64% |
| 100 | +0.85% | -1.17% | -1.21% | +2.02% | -1.34% | -1.44% | +2.19% | +0.10% | +0.31% | +0.75% | -0.97% | -0.58% | +1.81% |
| 105 | +0.94% | -1.27% | -1.31% | +2.21% | -1.47% | -1.58% | +2.41% | +0.13% | +0.37% | +0.81% | -1.05% | -0.62% | +1.99% |
| 110 | +1.03% | -1.37% | -1.41% | +2.40% | -1.59% | -1.71% | +2.62% | +0.15% | +0.42% | +0.88% | -1.13% | -0.67% | +2.16% |
| 115 | +1.12% | -1.47% | -1.51% | +2.60% | -1.71% | -1.85% | +2.84% | +0.19% | +0.49% | +0.94% | -1.21% | -0.72% | +2.33% |
| 120 | +1.22% | -1.57% | -1.60% | +2.79% | -1.83% | -1.98% | +3.05% | +0.22% | +0.55% | +1.00% | -1.29% | -0.76% | +2.51% |
| 125 (models extrapolated) | +1.31% | -1.66% | -1.69% | +2.98% | -1.95% | -2.10% | +3.26% | +0.25% | +0.62% | +1.06% | -1.36% | -0.80% | +2.68% |
| 130 (models extrapolated) | +1.41% | -1.75% | -1.78% | +3.16% | -2.06% | -2.23% | +3.47% | +0.29% | +0.69% | +1.12% | -1.44% | -0.84% | +2.84% |
| 135 (models extrapolated) | +1.50% | -1.84% | -1.87% | +3.35% | -2.17% | -2.35% | +3.67% | +0.33% | +0.76% | +1.17% | -1.51% | -0.89% | +3.01% |
| 140 (models extrapolated) | +1.60% | -1.93% | -1.95% | +3.53% | -2.28% | -2.47% | +3.88% | +0.38% | +0.84% | +1.22% | -1.58% | -0.92% | +3.18% |
| 145 (models extrapolated) | +1.70% | -2.01% | -2.03% | +3.71% | -2.38% | -2.59% | +4.08% | +0.42% | +0.92% | +1.28% | -1.65% | -0.96% | +3.34% |
| 150 (models extrapolated) | +1.80% | -2.10% | -2.11% | +3.89% | -2.48% | -2.71% | +4.28% | +0.47% | +1.00% | +1.33% | -1.71% | -1.00% | +3.51% |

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

# Interpolation audit

How far a table entry predicted at a temperature by linear interpolation in temperature between the 25 and 100 C libraries (linear extrapolation outside them) lies from LITHE's direct run at that temperature: every entry of every delay, transition and constraint table of every arc of every library of the run in `out/lpflow_full`, at every temperature but the two corners. A report, not a pass mark: nothing here is judged.

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/lpflow_full.tcl` (sha256 `4f4ceb05b9dcf136287169fef7fd8b35064c94b275c852a20a329804d825eb7d`).

Libraries: 39, at -40, -35, -30, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 95, 100, 105, 110, 115, 120, 125, 130, 135, 140, 145, 150 C. Corners: 25 and 100 C. Points compared: 222703.

## How the prediction is made

- LITHE's prediction at T: v(T) = v(25) + (T - 25) (v(100) - v(25)) / 75, from the same entry of the two corner libraries. Every library of the run has the same tables on the same grids (the audit checks it), so no table interpolation enters the comparison.
- error = (predicted - direct) / max(\|direct\|, floor), the floor 2.000 ps for delays and transitions and 5.000 ps for setup, hold and pulse width (doc/specification.md, "Interpolation audit"). Below zero the prediction is less than the direct run (less delay or transition, a smaller setup, hold or pulse width): under-guardbanding, a timing risk. Above zero it is more: over-guardbanding, margin given away.
- Regions: interpolated (between the corners), extrapolated below or above them, and models extrapolated: at or above 125 C, where the sky130 models themselves are extrapolated (those libraries say so), whatever the corners.
- The kit's prediction: the same line through the kit's own tables ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib and $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib), at the entries of LITHE's grids that are the kit's 25 C indices (2391 entries of 53 of the 53 tables; LITHE's grids are the kit's indices with points inserted where the tables bend), compared with LITHE's direct run: it holds both the temperature interpolation's error and the kit's difference from LITHE (at the corners, that difference alone).
- The kit's two libraries have the same index_1 (largest difference 0.00%) but not the same index_2: the 100 C loads differ from the 25 C ones by up to sky130_fd_sc_hd__lpflow_clkbufkapwr_2 4.22%, sky130_fd_sc_hd__lpflow_clkinvkapwr_4 10.85%, sky130_fd_sc_hd__lpflow_inputiso0p_1 5.40%, sky130_fd_sc_hd__lpflow_inputiso1n_1 4.86%, sky130_fd_sc_hd__lpflow_inputisolatch_1 5.65%, sky130_fd_sc_hd__lpflow_isobufsrc_1 4.44%, sky130_fd_sc_hd__lpflow_isobufsrc_8 5.45%. The 100 C table is put on the 25 C loads by linear interpolation along its own indices at the same slew (as OpenSTA reads a table; past its last load, from its last interval). Taking instead the 100 C entry at the same position, as if the loads were the same, moves the kit's error at a point by at most 19.97% (the last column of the table per temperature).

## Per temperature

Each library: LITHE's prediction's error (least .. greatest, and the median of its size) over every entry; the kit's prediction's, its tables on one grid and index by index; how far apart those two put the error at any one point.

| T (C) | region | points | LITHE: least .. greatest | LITHE: median \|error\| | kit: least .. greatest | kit: median \|error\| | kit index by index: least .. greatest | the grid step moves the kit's error by at most |
|---|---|---|---|---|---|---|---|---|
| -40 | extrapolated below | 6019 | -438.50% .. +137.67% | 1.59% | -827.89% .. +519.44% | 7.60% | -835.82% .. +519.44% | 12.57% |
| -35 | extrapolated below | 6019 | -324.39% .. +125.41% | 1.42% | -515.65% .. +527.69% | 7.47% | -520.51% .. +527.69% | 11.51% |
| -30 | extrapolated below | 6019 | -461.47% .. +113.15% | 1.25% | -405.62% .. +536.16% | 7.27% | -405.62% .. +536.16% | 10.46% |
| -25 | extrapolated below | 6019 | -476.08% .. +100.90% | 1.09% | -340.31% .. +544.87% | 7.16% | -340.31% .. +544.87% | 9.43% |
| -20 | extrapolated below | 6019 | -400.77% .. +88.64% | 0.94% | -296.81% .. +552.83% | 7.04% | -296.81% .. +552.83% | 8.42% |
| -15 | extrapolated below | 6019 | -390.64% .. +76.38% | 0.80% | -261.94% .. +558.13% | 6.87% | -261.94% .. +558.13% | 7.43% |
| -10 | extrapolated below | 6019 | -409.68% .. +64.13% | 0.66% | -233.36% .. +563.51% | 6.76% | -233.36% .. +563.51% | 6.45% |
| -5 | extrapolated below | 6019 | -326.25% .. +54.97% | 0.55% | -215.51% .. +569.73% | 6.67% | -215.51% .. +569.73% | 5.48% |
| 0 | extrapolated below | 6019 | -251.97% .. +45.81% | 0.43% | -199.84% .. +573.07% | 6.65% | -199.84% .. +573.07% | 4.53% |
| 5 | extrapolated below | 6019 | -143.92% .. +36.64% | 0.33% | -185.97% .. +576.44% | 6.60% | -185.97% .. +576.44% | 3.60% |
| 10 | extrapolated below | 6019 | -86.03% .. +27.48% | 0.23% | -177.03% .. +580.69% | 6.49% | -177.03% .. +580.69% | 2.68% |
| 15 | extrapolated below | 6019 | -52.77% .. +18.32% | 0.15% | -168.82% .. +584.99% | 6.44% | -168.82% .. +584.99% | 1.77% |
| 20 | extrapolated below | 6019 | -24.18% .. +9.16% | 0.07% | -161.26% .. +587.27% | 6.36% | -161.26% .. +587.27% | 0.88% |
| 25 | corner | 0 | 0 by construction | - | -154.27% .. +589.56% | 6.28% | -154.27% .. +589.56% | 0.00% |
| 30 | interpolated | 6019 | -2.93% .. +20.07% | 0.06% | -149.82% .. +591.63% | 6.22% | -149.82% .. +591.63% | 0.87% |
| 35 | interpolated | 6019 | -4.85% .. +36.34% | 0.11% | -145.63% .. +593.71% | 6.15% | -145.63% .. +593.71% | 1.72% |
| 40 | interpolated | 6019 | -7.30% .. +54.18% | 0.15% | -141.66% .. +595.80% | 6.09% | -141.66% .. +595.80% | 2.56% |
| 45 | interpolated | 6019 | -11.32% .. +58.54% | 0.18% | -138.70% .. +596.48% | 6.04% | -138.70% .. +596.48% | 3.39% |
| 50 | interpolated | 6019 | -11.54% .. +64.93% | 0.20% | -142.26% .. +597.16% | 6.01% | -142.26% .. +597.16% | 4.21% |
| 55 | interpolated | 6019 | -17.24% .. +68.48% | 0.21% | -150.67% .. +597.84% | 5.98% | -150.67% .. +597.84% | 5.01% |
| 60 | interpolated | 6019 | -13.45% .. +69.39% | 0.22% | -159.78% .. +597.10% | 6.00% | -159.78% .. +597.10% | 5.81% |
| 65 | interpolated | 6019 | -17.15% .. +67.82% | 0.22% | -170.13% .. +596.36% | 6.01% | -170.13% .. +596.36% | 6.59% |
| 70 | interpolated | 6019 | -20.86% .. +63.93% | 0.21% | -181.97% .. +595.62% | 5.97% | -181.97% .. +595.62% | 7.37% |
| 75 | interpolated | 6019 | -12.73% .. +57.88% | 0.19% | -194.78% .. +594.88% | 5.92% | -194.78% .. +594.88% | 8.13% |
| 80 | interpolated | 6019 | -12.09% .. +49.85% | 0.17% | -209.47% .. +594.15% | 5.90% | -209.47% .. +594.15% | 8.88% |
| 85 | interpolated | 6019 | -11.46% .. +41.85% | 0.14% | -226.48% .. +593.41% | 5.87% | -226.48% .. +593.41% | 9.62% |
| 90 | interpolated | 6019 | -7.64% .. +38.17% | 0.10% | -245.86% .. +591.72% | 5.88% | -245.86% .. +591.72% | 10.35% |
| 95 | interpolated | 6019 | -3.82% .. +22.22% | 0.05% | -268.69% .. +590.04% | 5.86% | -268.69% .. +590.04% | 11.08% |
| 100 | corner | 0 | 0 by construction | - | -295.97% .. +588.36% | 5.84% | -295.97% .. +588.36% | 11.79% |
| 105 | extrapolated above | 6019 | -24.39% .. +3.82% | 0.06% | -326.27% .. +623.32% | 5.83% | -326.27% .. +623.32% | 12.49% |
| 110 | extrapolated above | 6019 | -50.83% .. +5.13% | 0.12% | -362.88% .. +699.86% | 5.78% | -362.88% .. +699.86% | 13.21% |
| 115 | extrapolated above | 6019 | -79.17% .. +11.46% | 0.19% | -407.99% .. +798.54% | 5.73% | -407.99% .. +798.54% | 14.04% |
| 120 | extrapolated above | 6019 | -85.13% .. +16.83% | 0.27% | -462.70% .. +930.57% | 5.71% | -462.70% .. +930.57% | 14.88% |
| 125 | models extrapolated | 6019 | -92.88% .. +22.20% | 0.35% | -532.95% .. +1080.83% | 5.71% | -532.95% .. +1080.83% | 15.72% |
| 130 | models extrapolated | 6019 | -114.86% .. +27.57% | 0.43% | -626.47% .. +1077.42% | 5.72% | -626.47% .. +1077.42% | 16.56% |
| 135 | models extrapolated | 6019 | -137.83% .. +32.54% | 0.52% | -755.16% .. +1074.00% | 5.74% | -755.16% .. +1074.00% | 17.41% |
| 140 | models extrapolated | 6019 | -161.68% .. +34.96% | 0.63% | -946.16% .. +1070.58% | 5.76% | -946.16% .. +1070.58% | 18.26% |
| 145 | models extrapolated | 6019 | -143.99% .. +37.03% | 0.73% | -1196.54% .. +1067.17% | 5.77% | -1196.54% .. +1067.17% | 19.11% |
| 150 | models extrapolated | 6019 | -194.38% .. +38.83% | 0.84% | -1612.13% .. +1063.75% | 5.77% | -1612.13% .. +1063.75% | 19.97% |

![LITHE's and the kit's prediction error against temperature](kit.png)

## Per arc class

| class | region | points | least | median \|error\| | 95th percentile \|error\| | greatest | under-guardbanding share |
|---|---|---|---|---|---|---|---|
| rise delay | interpolated | 20356 | -0.16% | 0.18% | 0.78% | +2.27% | 9.23% |
| rise delay | extrapolated below | 18902 | -12.35% | 0.60% | 2.93% | +1.04% | 91.82% |
| rise delay | extrapolated above | 5816 | -3.25% | 0.18% | 0.90% | +0.22% | 89.92% |
| rise delay | models extrapolated | 8724 | -14.73% | 0.78% | 3.32% | +0.70% | 90.13% |
| fall delay | interpolated | 20356 | -0.10% | 0.04% | 0.79% | +69.39% | 26.59% |
| fall delay | extrapolated below | 18902 | -476.08% | 0.13% | 3.13% | +0.44% | 65.31% |
| fall delay | extrapolated above | 5816 | -85.13% | 0.05% | 0.90% | +0.14% | 76.50% |
| fall delay | models extrapolated | 8724 | -161.68% | 0.22% | 3.11% | +0.34% | 77.30% |
| rise transition | interpolated | 20356 | -1.48% | 0.25% | 0.41% | +1.38% | 10.38% |
| rise transition | extrapolated below | 18902 | -7.35% | 1.02% | 2.68% | +9.45% | 89.73% |
| rise transition | extrapolated above | 5816 | -1.59% | 0.22% | 0.51% | +1.28% | 89.37% |
| rise transition | models extrapolated | 8724 | -4.90% | 0.94% | 1.61% | +3.32% | 89.51% |
| fall transition | interpolated | 20356 | -0.93% | 0.05% | 0.42% | +1.17% | 50.99% |
| fall transition | extrapolated below | 18902 | -6.95% | 0.24% | 2.35% | +10.14% | 48.79% |
| fall transition | extrapolated above | 5816 | -1.29% | 0.04% | 0.37% | +0.89% | 48.62% |
| fall transition | models extrapolated | 8724 | -3.84% | 0.15% | 1.23% | +2.44% | 48.53% |
| setup | interpolated | 1372 | -20.86% | 0.40% | 1.88% | +7.26% | 71.79% |
| setup | extrapolated below | 1274 | -35.67% | 1.27% | 9.35% | +57.70% | 25.67% |
| setup | extrapolated above | 392 | -21.13% | 0.50% | 3.01% | +16.83% | 28.06% |
| setup | models extrapolated | 588 | -61.54% | 2.05% | 9.75% | +38.83% | 32.48% |
| hold | interpolated | 1372 | -13.85% | 0.53% | 6.80% | +57.70% | 32.22% |
| hold | extrapolated below | 1274 | -148.28% | 1.37% | 27.48% | +137.67% | 57.46% |
| hold | extrapolated above | 392 | -38.65% | 0.60% | 6.00% | +10.26% | 65.82% |
| hold | models extrapolated | 588 | -194.38% | 2.94% | 19.87% | +25.64% | 65.48% |
| pulse width | interpolated | 98 | -0.21% | 0.12% | 1.05% | +1.27% | 54.08% |
| pulse width | extrapolated below | 91 | -10.31% | 0.54% | 5.43% | +1.40% | 41.76% |
| pulse width | extrapolated above | 28 | -1.01% | 0.16% | 0.69% | +0.44% | 46.43% |
| pulse width | models extrapolated | 42 | -2.88% | 0.45% | 2.26% | +0.87% | 47.62% |

![error histograms, per arc class](hist_class.png)

## Per cell kind

| kind | region | points | least | median \|error\| | 95th percentile \|error\| | greatest | under-guardbanding share |
|---|---|---|---|---|---|---|---|
| isolation | interpolated | 59696 | -1.48% | 0.12% | 0.54% | +69.39% | 22.76% |
| isolation | extrapolated below | 55432 | -476.08% | 0.40% | 2.65% | +10.14% | 75.22% |
| isolation | extrapolated above | 17056 | -85.13% | 0.11% | 0.59% | +1.28% | 78.10% |
| isolation | models extrapolated | 25584 | -161.68% | 0.53% | 2.08% | +3.32% | 78.49% |
| always-on buffer/inverter | interpolated | 16240 | -1.00% | 0.13% | 0.83% | +9.32% | 32.71% |
| always-on buffer/inverter | extrapolated below | 15080 | -142.19% | 0.42% | 3.55% | +9.48% | 66.98% |
| always-on buffer/inverter | extrapolated above | 4640 | -4.37% | 0.12% | 0.90% | +0.95% | 67.07% |
| always-on buffer/inverter | models extrapolated | 6960 | -14.73% | 0.58% | 3.32% | +2.72% | 66.88% |
| latch | interpolated | 8330 | -20.86% | 0.15% | 1.29% | +57.70% | 28.40% |
| latch | extrapolated below | 7735 | -148.28% | 0.56% | 5.32% | +137.67% | 67.03% |
| latch | extrapolated above | 2380 | -38.65% | 0.16% | 1.81% | +16.83% | 69.50% |
| latch | models extrapolated | 3570 | -194.38% | 0.68% | 6.42% | +38.83% | 70.28% |

![error histograms, per cell kind](hist_kind.png)

## Per arc and table: the temperature slope beside the error

The slope: how many of the table's entries rise and fall from 25 to 100 C in LITHE's libraries; the error's band (least .. greatest over every entry and temperature) per region.

| cell | arc | table | slope 25 -> 100 C | interpolated | extrapolated below | extrapolated above | models extrapolated |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | cell_rise | mixed (35 rise, 134 fall) | -0.06% .. +2.10% | -12.35% .. +0.34% | -2.30% .. +0.08% | -6.59% .. +0.25% |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | cell_fall | mixed (48 rise, 121 fall) | -0.04% .. +1.31% | -6.04% .. +0.21% | -1.86% .. +0.05% | -6.22% .. +0.16% |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rise_transition | mixed (63 rise, 106 fall) | -1.00% .. +0.46% | -2.96% .. +9.00% | -0.63% .. +0.95% | -2.06% .. +2.72% |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | fall_transition | mixed (165 rise, 4 fall) | -0.93% .. +0.23% | -1.97% .. +9.48% | -0.36% .. +0.89% | -1.64% .. +2.44% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_rise | - (all 121 fall) | +0.01% .. +1.90% | -11.29% .. -0.02% | -3.25% .. -0.02% | -14.73% .. -0.12% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_fall | + (all 121 rise) | -0.06% .. +9.32% | -142.19% .. +0.40% | -4.37% .. +0.08% | -9.86% .. +0.26% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | rise_transition | mixed (40 rise, 81 fall) | -0.63% .. +1.38% | -7.35% .. +5.54% | -1.57% .. +0.52% | -4.71% .. +1.39% |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | fall_transition | mixed (116 rise, 5 fall) | -0.43% .. +1.17% | -6.95% .. +4.53% | -1.29% .. +0.44% | -3.84% .. +1.15% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | cell_rise | mixed (35 rise, 134 fall) | -0.14% .. +1.39% | -6.62% .. +0.82% | -1.89% .. +0.21% | -6.06% .. +0.68% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | cell_fall | mixed (49 rise, 120 fall) | -0.01% .. +0.69% | -3.21% .. +0.27% | -0.97% .. +0.01% | -3.21% .. +0.04% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rise_transition | mixed (52 rise, 117 fall) | -0.68% .. +0.45% | -2.98% .. +6.31% | -0.61% .. +0.65% | -1.98% .. +1.76% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | fall_transition | + (all 169 rise) | -0.90% .. +0.10% | -1.06% .. +10.14% | -0.08% .. +0.86% | -0.21% .. +2.36% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | cell_rise | - (all 169 fall) | -0.02% .. +0.73% | -3.82% .. +0.35% | -0.99% .. +0.02% | -3.20% .. +0.03% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | cell_fall | mixed (82 rise, 87 fall) | -0.02% .. +1.15% | -6.94% .. +0.36% | -1.43% .. +0.02% | -4.42% .. +0.06% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rise_transition | mixed (52 rise, 117 fall) | -0.09% .. +0.39% | -2.84% .. +0.19% | -0.50% .. +0.13% | -1.61% .. +0.35% |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | fall_transition | + (all 169 rise) | -0.29% .. +0.06% | -0.50% .. +1.95% | -0.06% .. +0.28% | -0.16% .. +0.72% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | cell_rise | mixed (7 rise, 56 fall) | -0.02% .. +1.26% | -6.56% .. +0.11% | -1.68% .. +0.02% | -5.36% .. +0.07% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | cell_fall | mixed (13 rise, 50 fall) | -0.03% .. +1.02% | -4.66% .. +0.40% | -1.35% .. +0.06% | -4.34% .. +0.17% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | rise_transition | mixed (17 rise, 46 fall) | -0.42% .. +0.45% | -3.05% .. +4.32% | -0.61% .. +0.38% | -1.95% .. +1.00% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | fall_transition | + (all 63 rise) | -0.79% .. +0.11% | -0.59% .. +8.31% | -0.38% .. +0.66% | -1.59% .. +1.73% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | cell_rise | - (all 63 fall) | +0.00% .. +0.81% | -4.35% .. +0.05% | -1.07% .. -0.01% | -3.44% .. -0.05% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | cell_fall | mixed (20 rise, 43 fall) | -0.03% .. +1.07% | -6.54% .. +0.38% | -1.34% .. +0.02% | -4.15% .. +0.06% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | rise_transition | mixed (12 rise, 51 fall) | -0.01% .. +0.40% | -2.90% .. +0.06% | -0.50% .. +0.02% | -1.58% .. -0.06% |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | fall_transition | + (all 63 rise) | -0.26% .. +0.04% | -0.48% .. +2.99% | -0.15% .. +0.27% | -0.75% .. +0.72% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | cell_rise | mixed (16 rise, 33 fall) | -0.16% .. +0.83% | -4.06% .. +1.04% | -1.07% .. +0.22% | -3.32% .. +0.70% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | cell_fall | mixed (8 rise, 41 fall) | +0.00% .. +1.00% | -4.13% .. -0.01% | -1.43% .. -0.00% | -4.74% .. -0.01% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rise_transition | mixed (22 rise, 27 fall) | -0.66% .. +0.43% | -2.93% .. +6.48% | -0.59% .. +0.54% | -1.94% .. +1.52% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | fall_transition | mixed (39 rise, 10 fall) | -0.52% .. +0.18% | -1.10% .. +5.55% | -0.40% .. +0.51% | -1.44% .. +1.34% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | cell_rise | mixed (15 rise, 34 fall) | +0.00% .. +0.69% | -4.45% .. -0.01% | -0.83% .. -0.01% | -2.52% .. -0.05% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | cell_fall | mixed (13 rise, 36 fall) | +0.00% .. +0.77% | -4.57% .. +0.03% | -0.93% .. -0.00% | -2.85% .. -0.02% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | rise_transition | mixed (21 rise, 28 fall) | -0.02% .. +0.39% | -2.74% .. -0.02% | -0.51% .. +0.10% | -1.63% .. +0.39% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | fall_transition | mixed (36 rise, 13 fall) | -0.19% .. +0.23% | -0.60% .. +2.72% | -0.47% .. +0.17% | -1.66% .. +0.46% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | mixed (40 rise, 9 fall) | -20.86% .. +7.26% | -35.67% .. +57.70% | -21.13% .. +16.83% | -61.54% .. +38.83% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | fall_constraint | mixed (12 rise, 37 fall) | -1.96% .. +0.89% | -3.29% .. +36.53% | -1.39% .. +1.78% | -4.51% .. +4.04% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | mixed (8 rise, 41 fall) | -13.85% .. +7.44% | -15.99% .. +137.67% | -15.25% .. +10.26% | -48.72% .. +25.64% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | mixed (34 rise, 15 fall) | -1.32% .. +57.70% | -148.28% .. +5.11% | -38.65% .. +2.15% | -194.38% .. +6.42% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B (min_pulse_width) | rise_constraint | mixed (4 rise, 3 fall) | -0.21% .. +1.27% | -10.31% .. +1.40% | -1.01% .. +0.44% | -2.88% .. +0.87% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | cell_rise | - (all 169 fall) | +0.03% .. +1.50% | -8.24% .. -0.04% | -1.95% .. -0.04% | -6.17% .. -0.23% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | cell_fall | mixed (44 rise, 125 fall) | -0.01% .. +0.82% | -4.15% .. +0.28% | -1.11% .. +0.01% | -3.60% .. +0.02% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | rise_transition | mixed (11 rise, 158 fall) | -0.19% .. +0.45% | -3.10% .. +1.39% | -0.58% .. +0.26% | -1.83% .. +0.82% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | fall_transition | mixed (166 rise, 3 fall) | -0.78% .. +0.07% | -0.76% .. +8.56% | -0.07% .. +0.74% | -0.14% .. +2.04% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | cell_rise | - (all 169 fall) | -0.12% .. +2.27% | -11.76% .. +0.00% | -2.99% .. +0.18% | -9.60% .. +0.41% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | cell_fall | mixed (164 rise, 5 fall) | -0.10% .. +5.39% | -39.29% .. +0.44% | -4.51% .. +0.14% | -11.53% .. +0.34% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | rise_transition | mixed (36 rise, 133 fall) | -0.91% .. +0.56% | -3.61% .. +9.45% | -0.74% .. +0.84% | -2.76% .. +2.16% |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | fall_transition | + (all 169 rise) | -0.22% .. +0.81% | -2.49% .. +2.68% | -1.04% .. +0.19% | -3.23% .. +0.53% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | cell_rise | mixed (17 rise, 115 fall) | -0.08% .. +0.91% | -5.52% .. +0.01% | -1.07% .. +0.19% | -3.50% .. +0.60% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | cell_fall | mixed (16 rise, 116 fall) | +0.01% .. +0.79% | -3.59% .. -0.02% | -1.14% .. -0.02% | -3.82% .. -0.10% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | rise_transition | mixed (37 rise, 95 fall) | +0.09% .. +0.63% | -4.06% .. -0.11% | -0.94% .. -0.10% | -2.85% .. -0.61% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | fall_transition | + (all 132 rise) | -0.67% .. +0.29% | -3.78% .. +7.21% | -0.24% .. +0.58% | -0.79% .. +1.55% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_rise | - (all 132 fall) | -0.00% .. +1.45% | -10.43% .. +0.07% | -1.81% .. -0.00% | -5.81% .. -0.09% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | mixed (101 rise, 31 fall) | -0.04% .. +69.39% | -476.08% .. +0.27% | -85.13% .. +0.07% | -161.68% .. +0.14% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | rise_transition | mixed (21 rise, 111 fall) | -1.48% .. +1.30% | -5.23% .. +4.83% | -1.59% .. +1.28% | -4.90% .. +3.32% |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | fall_transition | + (all 132 rise) | -0.30% .. +0.68% | -4.92% .. +3.34% | -0.78% .. +0.31% | -2.41% .. +0.74% |

![the error's band against temperature, every arc and table](bands.png)

## The 10 worst under-guardbanding points

Each table entry once, at its worst temperature; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.0005 pF | -25 | extrapolated below | -8.532 | 0.989 | -476.08% | -9.522 | - |
| 2 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00471858 pF | -40 | extrapolated below | -27.452 | -5.098 | -438.50% | -22.354 | -827.89% |
| 3 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00827032 pF | -10 | extrapolated below | -7.190 | 1.003 | -409.68% | -8.194 | - |
| 4 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.001536 pF | -5 | extrapolated below | -2.625 | 1.724 | -217.47% | -4.349 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.01 ns | 150 | models | -6.567 | 6.959 | -194.38% | -13.526 | -1612.13% |
| 6 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.5 ns | -40 | extrapolated below | -43.870 | -17.670 | -148.28% | -26.200 | -631.11% |
| 7 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_fall | 1.5 ns | 0.0005 pF | -40 | extrapolated below | -10.622 | 25.179 | -142.19% | -35.801 | -103.71% |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.13 ns | -5 | extrapolated below | -3.334 | 2.866 | -123.99% | -6.200 | - |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.25 ns | -40 | extrapolated below | -33.688 | -16.905 | -99.28% | -16.783 | - |
| 10 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.001536 pF | -40 | extrapolated below | -46.214 | -24.251 | -90.57% | -21.963 | -172.20% |

## The 10 worst over-guardbanding points

Each table entry once, at its worst temperature; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1 ns | -40 | extrapolated below | 3.637 | -3.246 | +137.67% | +6.883 | - |
| 2 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.001536 pF | 60 | interpolated | -0.157 | -1.545 | +69.39% | +1.388 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.25 ns | -30 | extrapolated below | -2.245 | -5.308 | +57.70% | +3.063 | - |
| 4 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.25 ns | 50 | interpolated | -2.201 | -5.202 | +57.70% | +3.001 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.01 ns | 70 | interpolated | 5.373 | 2.957 | +48.33% | +2.417 | - |
| 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00827032 pF | 75 | interpolated | -2.239 | -3.969 | +43.58% | +1.729 | - |
| 7 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1.5 ns | -40 | extrapolated below | -23.787 | -39.764 | +40.18% | +15.977 | - |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.01 ns | 150 | models | 8.767 | 6.315 | +38.83% | +2.452 | +170.07% |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.01 ns | -40 | extrapolated below | 86.700 | 63.503 | +36.53% | +23.196 | +59.70% |
| 10 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.13 ns | 150 | models | -4.850 | -7.515 | +35.46% | +2.665 | - |

## The 10 worst under-guardbanding points between the corners

Each table entry once, at its worst temperature, among the interpolated temperatures only; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.01 ns | 70 | interpolated | -2.219 | -1.176 | -20.86% | -1.043 | +156.29% |
| 2 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1 ns | 55 | interpolated | 2.712 | 3.404 | -13.85% | -0.692 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1.5 ns | 55 | interpolated | -16.080 | -14.655 | -9.73% | -1.425 | - |
| 4 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.25 ns | 75 | interpolated | 10.772 | 11.651 | -7.54% | -0.879 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.13 ns | 55 | interpolated | -20.735 | -19.880 | -4.30% | -0.854 | - |
| 6 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.25 ns | D 0.5 ns | 85 | interpolated | 3.061 | 3.245 | -3.69% | -0.185 | - |
| 7 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.13 ns | 60 | interpolated | 28.542 | 29.459 | -3.11% | -0.917 | - |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.13 ns | D 1.5 ns | 60 | interpolated | -68.221 | -66.316 | -2.87% | -1.905 | - |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.5 ns | D 0.75 ns | 60 | interpolated | -56.961 | -55.698 | -2.27% | -1.264 | - |
| 10 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.01 ns | 55 | interpolated | 150.123 | 153.118 | -1.96% | -2.996 | +13.69% |

## The 10 worst over-guardbanding points between the corners

Each table entry once, at its worst temperature, among the interpolated temperatures only; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.001536 pF | 60 | interpolated | -0.157 | -1.545 | +69.39% | +1.388 | - |
| 2 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.25 ns | 50 | interpolated | -2.201 | -5.202 | +57.70% | +3.001 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.01 ns | 70 | interpolated | 5.373 | 2.957 | +48.33% | +2.417 | - |
| 4 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00827032 pF | 75 | interpolated | -2.239 | -3.969 | +43.58% | +1.729 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.13 ns | 85 | interpolated | 8.119 | 6.169 | +31.60% | +1.949 | - |
| 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.0005 pF | 65 | interpolated | -4.618 | -5.953 | +22.43% | +1.335 | - |
| 7 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.00471858 pF | 60 | interpolated | 13.080 | 11.642 | +12.36% | +1.438 | - |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 0.75 ns | D 0.01 ns | 40 | interpolated | -10.449 | -11.810 | +11.52% | +1.361 | - |
| 9 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.0144955 pF | 60 | interpolated | 22.308 | 20.134 | +10.80% | +2.174 | -105.22% |
| 10 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_fall | 1.5 ns | 0.0005 pF | 50 | interpolated | 34.167 | 31.255 | +9.32% | +2.912 | +36.40% |

## At 65 C, beside "Optimizing Temperature Guardbands"

That paper (section V(c), Fig. 7) found interpolation errors of -6.00% to +10.00% at 65 C, interpolating between 25 and 125 C on a 45 nm predictive model.

| prediction | corners (C) | points | least | median \|error\| | 95th percentile \|error\| | greatest |
|---|---|---|---|---|---|---|
| the paper's | 25 and 125 | | -6.00% | | | +10.00% |
| LITHE, as the paper | 25 and 125 | 6019 | -26.03% | 0.35% | 1.48% | +105.62% |
| LITHE, the run's corners | 25 and 100 | 6019 | -17.15% | 0.22% | 0.90% | +67.82% |
| the kit's tables, the run's corners | 25 and 100 | 2391 | -170.13% | 6.01% | 27.54% | +596.36% |

## Files

Written in `out/lpflow_full/interpolation`: this report, points.tsv (every point compared, with the kit's error where there is one), results.dict (the figures above) and the plots hist_class.png, hist_kind.png, bands.png, kit.png, drawn from points.tsv.

# Interpolation audit

How far a table entry predicted at a temperature by linear interpolation in temperature between the 25 and 100 C libraries (linear extrapolation outside them) lies from LITHE's direct run at that temperature: every entry of every delay, transition and constraint table of every arc of every library of the run in `out/lpflow_full`, at every temperature but the two corners. A report, not a pass mark: nothing here is judged.

Made from: lib/ tree `eeafaaa763bdc389f4539d42897b477241ab8d89` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `136c6d4acdd20305a4c7e4ec0337b614bd3e0ee1eb8a6c7adce3d2bc0c3908ed`), job `tests/cases/lpflow_full.tcl` (sha256 `69a7553435aaf6f7da85fb2ae7b5d8c8dcc7a8439a409a5761b19a72b32ff838`).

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
| -40 | extrapolated below | 6019 | -438.50% .. +143.99% | 1.59% | -827.89% .. +520.04% | 7.60% | -835.82% .. +520.04% | 12.57% |
| -35 | extrapolated below | 6019 | -324.39% .. +126.20% | 1.42% | -515.65% .. +528.61% | 7.47% | -520.51% .. +528.61% | 11.51% |
| -30 | extrapolated below | 6019 | -461.47% .. +117.40% | 1.25% | -394.82% .. +537.41% | 7.27% | -394.82% .. +537.41% | 10.46% |
| -25 | extrapolated below | 6019 | -476.08% .. +107.96% | 1.09% | -333.01% .. +544.63% | 7.16% | -333.01% .. +544.63% | 9.43% |
| -20 | extrapolated below | 6019 | -400.77% .. +89.52% | 0.94% | -293.09% .. +552.02% | 7.04% | -293.09% .. +552.02% | 8.42% |
| -15 | extrapolated below | 6019 | -390.64% .. +71.09% | 0.80% | -259.41% .. +559.58% | 6.87% | -259.41% .. +559.58% | 7.43% |
| -10 | extrapolated below | 6019 | -409.68% .. +61.34% | 0.67% | -231.57% .. +563.43% | 6.76% | -231.57% .. +563.43% | 6.45% |
| -5 | extrapolated below | 6019 | -326.25% .. +58.00% | 0.55% | -212.71% .. +569.28% | 6.67% | -212.71% .. +569.28% | 5.48% |
| 0 | extrapolated below | 6019 | -251.97% .. +47.93% | 0.43% | -199.86% .. +573.24% | 6.65% | -199.86% .. +573.24% | 4.53% |
| 5 | extrapolated below | 6019 | -143.92% .. +28.85% | 0.33% | -184.48% .. +577.25% | 6.60% | -184.48% .. +577.25% | 3.60% |
| 10 | extrapolated below | 6019 | -86.03% .. +26.93% | 0.23% | -176.73% .. +581.30% | 6.49% | -176.73% .. +581.30% | 2.68% |
| 15 | extrapolated below | 6019 | -52.77% .. +16.85% | 0.15% | -166.80% .. +583.35% | 6.44% | -166.80% .. +583.35% | 1.77% |
| 20 | extrapolated below | 6019 | -24.18% .. +8.06% | 0.07% | -160.66% .. +587.48% | 6.36% | -160.66% .. +587.48% | 0.88% |
| 25 | corner | 0 | 0 by construction | - | -154.27% .. +589.56% | 6.28% | -154.27% .. +589.56% | 0.00% |
| 30 | interpolated | 6019 | -5.21% .. +25.49% | 0.06% | -148.93% .. +591.66% | 6.22% | -148.93% .. +591.66% | 0.87% |
| 35 | interpolated | 6019 | -3.53% .. +42.55% | 0.11% | -142.04% .. +593.77% | 6.15% | -142.04% .. +593.77% | 1.72% |
| 40 | interpolated | 6019 | -9.50% .. +53.53% | 0.15% | -140.46% .. +595.89% | 6.10% | -140.46% .. +595.89% | 2.56% |
| 45 | interpolated | 6019 | -12.53% .. +64.51% | 0.18% | -138.81% .. +595.89% | 6.04% | -138.81% .. +595.89% | 3.39% |
| 50 | interpolated | 6019 | -11.77% .. +64.93% | 0.20% | -142.10% .. +595.89% | 6.01% | -142.10% .. +595.89% | 4.21% |
| 55 | interpolated | 6019 | -14.32% .. +68.48% | 0.21% | -150.56% .. +598.02% | 5.98% | -150.56% .. +598.02% | 5.01% |
| 60 | interpolated | 6019 | -13.45% .. +69.39% | 0.22% | -159.39% .. +598.02% | 6.00% | -159.39% .. +598.02% | 5.81% |
| 65 | interpolated | 6019 | -13.86% .. +67.82% | 0.22% | -170.41% .. +595.89% | 6.01% | -170.41% .. +595.89% | 6.59% |
| 70 | interpolated | 6019 | -18.23% .. +63.93% | 0.21% | -181.92% .. +595.89% | 5.98% | -181.92% .. +595.89% | 7.37% |
| 75 | interpolated | 6019 | -10.85% .. +57.88% | 0.19% | -195.09% .. +595.89% | 5.92% | -195.09% .. +595.89% | 8.13% |
| 80 | interpolated | 6019 | -13.35% .. +49.85% | 0.17% | -210.31% .. +595.89% | 5.90% | -210.31% .. +595.89% | 8.88% |
| 85 | interpolated | 6019 | -10.01% .. +41.85% | 0.14% | -225.46% .. +593.77% | 5.87% | -225.46% .. +593.77% | 9.62% |
| 90 | interpolated | 6019 | -8.25% .. +38.17% | 0.10% | -245.81% .. +591.66% | 5.88% | -245.81% .. +591.66% | 10.35% |
| 95 | interpolated | 6019 | -7.38% .. +22.22% | 0.05% | -270.20% .. +591.66% | 5.86% | -270.20% .. +591.66% | 11.08% |
| 100 | corner | 0 | 0 by construction | - | -294.61% .. +589.56% | 5.84% | -294.61% .. +589.56% | 11.79% |
| 105 | extrapolated above | 6019 | -24.39% .. +7.49% | 0.06% | -323.27% .. +622.92% | 5.81% | -323.27% .. +622.92% | 12.49% |
| 110 | extrapolated above | 6019 | -50.83% .. +8.25% | 0.12% | -365.89% .. +678.48% | 5.78% | -365.89% .. +678.48% | 13.21% |
| 115 | extrapolated above | 6019 | -79.17% .. +10.87% | 0.19% | -409.69% .. +812.51% | 5.73% | -409.69% .. +812.51% | 14.04% |
| 120 | extrapolated above | 6019 | -85.13% .. +16.49% | 0.27% | -464.26% .. +1015.58% | 5.71% | -464.26% .. +1015.58% | 14.88% |
| 125 | models extrapolated | 6019 | -92.88% .. +23.87% | 0.35% | -534.15% .. +1082.10% | 5.71% | -534.15% .. +1082.10% | 15.72% |
| 130 | models extrapolated | 6019 | -114.86% .. +31.25% | 0.43% | -626.85% .. +1063.79% | 5.72% | -626.85% .. +1063.79% | 16.56% |
| 135 | models extrapolated | 6019 | -137.83% .. +30.45% | 0.52% | -755.71% .. +1074.57% | 5.74% | -755.71% .. +1074.57% | 17.41% |
| 140 | models extrapolated | 6019 | -161.68% .. +35.27% | 0.63% | -946.99% .. +1076.78% | 5.76% | -946.99% .. +1076.78% | 18.26% |
| 145 | models extrapolated | 6019 | -143.99% .. +39.56% | 0.73% | -1148.80% .. +1064.93% | 5.77% | -1148.80% .. +1064.93% | 19.11% |
| 150 | models extrapolated | 6019 | -189.59% .. +43.40% | 0.84% | -1629.30% .. +1058.30% | 5.77% | -1629.30% .. +1058.30% | 19.97% |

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
| setup | interpolated | 1372 | -18.23% | 0.42% | 1.93% | +7.33% | 69.83% |
| setup | extrapolated below | 1274 | -32.62% | 1.28% | 8.67% | +61.87% | 26.22% |
| setup | extrapolated above | 392 | -43.79% | 0.46% | 2.89% | +16.49% | 31.63% |
| setup | models extrapolated | 588 | -81.27% | 2.06% | 9.85% | +43.40% | 33.16% |
| hold | interpolated | 1372 | -13.86% | 0.56% | 6.64% | +64.51% | 36.66% |
| hold | extrapolated below | 1274 | -144.71% | 1.38% | 26.93% | +143.99% | 59.18% |
| hold | extrapolated above | 392 | -42.69% | 0.73% | 5.92% | +10.87% | 66.84% |
| hold | models extrapolated | 588 | -189.59% | 3.09% | 19.65% | +27.31% | 67.01% |
| pulse width | interpolated | 98 | -0.28% | 0.15% | 0.92% | +1.23% | 34.69% |
| pulse width | extrapolated below | 91 | -10.08% | 0.57% | 5.44% | +1.28% | 43.96% |
| pulse width | extrapolated above | 28 | -1.20% | 0.14% | 0.90% | +0.34% | 28.57% |
| pulse width | models extrapolated | 42 | -3.23% | 0.48% | 2.37% | +1.00% | 42.86% |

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
| latch | interpolated | 8330 | -18.23% | 0.16% | 1.37% | +64.51% | 28.58% |
| latch | extrapolated below | 7735 | -144.71% | 0.55% | 5.26% | +143.99% | 67.43% |
| latch | extrapolated above | 2380 | -43.79% | 0.16% | 1.87% | +16.49% | 70.04% |
| latch | models extrapolated | 3570 | -189.59% | 0.68% | 6.36% | +43.40% | 70.59% |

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
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | mixed (40 rise, 9 fall) | -18.23% .. +7.33% | -32.62% .. +61.87% | -43.79% .. +16.49% | -81.27% .. +43.40% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | fall_constraint | mixed (12 rise, 37 fall) | -1.67% .. +0.87% | -3.26% .. +37.27% | -1.32% .. +1.66% | -4.39% .. +4.08% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | mixed (8 rise, 41 fall) | -13.86% .. +8.64% | -15.39% .. +143.99% | -14.57% .. +10.87% | -46.10% .. +27.31% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | mixed (34 rise, 15 fall) | -1.52% .. +64.51% | -144.71% .. +4.96% | -42.69% .. +2.03% | -189.59% .. +6.55% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->SLEEP_B (min_pulse_width) | rise_constraint | mixed (3 rise, 3 fall, 1 equal) | -0.28% .. +1.23% | -10.08% .. +1.28% | -1.20% .. +0.34% | -3.23% .. +1.00% |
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
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.01 ns | 150 | models | -6.165 | 6.881 | -189.59% | -13.045 | -1629.30% |
| 6 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.5 ns | -40 | extrapolated below | -43.735 | -17.872 | -144.71% | -25.863 | -622.83% |
| 7 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_fall | 1.5 ns | 0.0005 pF | -40 | extrapolated below | -10.622 | 25.179 | -142.19% | -35.801 | -103.71% |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.13 ns | -5 | extrapolated below | -3.297 | 2.704 | -120.02% | -6.001 | - |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.25 ns | -40 | extrapolated below | -33.380 | -16.698 | -99.91% | -16.682 | - |
| 10 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.001536 pF | -40 | extrapolated below | -46.214 | -24.251 | -90.57% | -21.963 | -172.20% |

## The 10 worst over-guardbanding points

Each table entry once, at its worst temperature; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1 ns | -40 | extrapolated below | 3.695 | -3.504 | +143.99% | +7.199 | - |
| 2 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.001536 pF | 60 | interpolated | -0.157 | -1.545 | +69.39% | +1.388 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.25 ns | 45 | interpolated | 0.154 | -3.072 | +64.51% | +3.226 | - |
| 4 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.25 ns | -30 | extrapolated below | -1.881 | -4.975 | +61.87% | +3.093 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.01 ns | 75 | interpolated | 2.753 | 0.244 | +50.17% | +2.509 | - |
| 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00827032 pF | 75 | interpolated | -2.239 | -3.969 | +43.58% | +1.729 | - |
| 7 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.01 ns | 150 | models | 8.963 | 6.250 | +43.40% | +2.713 | +172.88% |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1.5 ns | -40 | extrapolated below | -23.867 | -40.133 | +40.53% | +16.265 | - |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.13 ns | 85 | interpolated | 8.364 | 6.010 | +39.16% | +2.353 | - |
| 10 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.01 ns | -40 | extrapolated below | 86.486 | 63.005 | +37.27% | +23.481 | +60.96% |

## The 10 worst under-guardbanding points between the corners

Each table entry once, at its worst temperature, among the interpolated temperatures only; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.01 ns | 70 | interpolated | -2.148 | -1.237 | -18.23% | -0.911 | +157.51% |
| 2 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1.5 ns | 65 | interpolated | -15.220 | -13.367 | -13.86% | -1.853 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 1 ns | 65 | interpolated | 2.579 | 3.263 | -13.69% | -0.684 | - |
| 4 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.25 ns | D 0.5 ns | 45 | interpolated | -2.590 | -1.963 | -12.53% | -0.626 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.25 ns | 60 | interpolated | 9.060 | 9.819 | -7.73% | -0.759 | - |
| 6 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.25 ns | D 0.75 ns | 90 | interpolated | 15.812 | 16.488 | -4.10% | -0.676 | - |
| 7 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.5 ns | D 1.5 ns | 95 | interpolated | -10.841 | -10.453 | -3.71% | -0.388 | +523.96% |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.13 ns | D 0.13 ns | 80 | interpolated | -16.481 | -15.909 | -3.60% | -0.573 | - |
| 9 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | rise_constraint | SLEEP_B 0.13 ns | D 1.5 ns | 70 | interpolated | -66.055 | -64.276 | -2.77% | -1.779 | - |
| 10 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (setup_falling) | rise_constraint | SLEEP_B 0.01 ns | D 0.13 ns | 70 | interpolated | 29.656 | 30.345 | -2.27% | -0.689 | - |

## The 10 worst over-guardbanding points between the corners

Each table entry once, at its worst temperature, among the interpolated temperatures only; "models" marks a temperature at or above 125 C.

| # | cell | arc | table | slew / related pin | load / constrained pin | T (C) | region | predicted (ps) | direct (ps) | error | error (ps) | kit's error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.001536 pF | 60 | interpolated | -0.157 | -1.545 | +69.39% | +1.388 | - |
| 2 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.25 ns | 45 | interpolated | 0.154 | -3.072 | +64.51% | +3.226 | - |
| 3 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1 ns | D 0.01 ns | 75 | interpolated | 2.753 | 0.244 | +50.17% | +2.509 | - |
| 4 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.00827032 pF | 75 | interpolated | -2.239 | -3.969 | +43.58% | +1.729 | - |
| 5 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 1.5 ns | D 0.13 ns | 85 | interpolated | 8.364 | 6.010 | +39.16% | +2.353 | - |
| 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.0005 pF | 65 | interpolated | -4.618 | -5.953 | +22.43% | +1.335 | - |
| 7 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 0.987985 ns | 0.00471858 pF | 60 | interpolated | 13.080 | 11.642 | +12.36% | +1.438 | - |
| 8 | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->D (hold_falling) | fall_constraint | SLEEP_B 0.75 ns | D 0.01 ns | 45 | interpolated | -12.457 | -14.128 | +11.83% | +1.671 | - |
| 9 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | cell_fall | 1.5 ns | 0.0144955 pF | 60 | interpolated | 22.308 | 20.134 | +10.80% | +2.174 | -105.22% |
| 10 | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | cell_fall | 1.5 ns | 0.0005 pF | 50 | interpolated | 34.167 | 31.255 | +9.32% | +2.912 | +36.40% |

## At 65 C, beside "Optimizing Temperature Guardbands"

That paper (section V(c), Fig. 7) found interpolation errors of -6.00% to +10.00% at 65 C, interpolating between 25 and 125 C on a 45 nm predictive model.

| prediction | corners (C) | points | least | median \|error\| | 95th percentile \|error\| | greatest |
|---|---|---|---|---|---|---|
| the paper's | 25 and 125 | | -6.00% | | | +10.00% |
| LITHE, as the paper | 25 and 125 | 6019 | -22.14% | 0.35% | 1.47% | +105.62% |
| LITHE, the run's corners | 25 and 100 | 6019 | -13.86% | 0.22% | 0.90% | +67.82% |
| the kit's tables, the run's corners | 25 and 100 | 2391 | -170.41% | 6.01% | 27.54% | +595.89% |

## Files

Written in `out/lpflow_full/interpolation`: this report, points.tsv (every point compared, with the kit's error where there is one), results.dict (the figures above) and the plots hist_class.png, hist_kind.png, bands.png, kit.png, drawn from points.tsv.

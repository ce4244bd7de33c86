# LITHE sign-off report

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/lpflow.tcl` (sha256 `e89b788658cfe68f640c0a3ff8760141a0c4494a7310f852bddabaf89c44e062`).

Libraries in `out/lpflow`. Verdict: every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries (sky130_fd_sc_hd__lpflow_isobufsrc_8; section "Signed-off libraries").

The libraries verify signs off, what a user takes: `out/lpflow/signoff`.

## Temperatures

| temperature | library | extrapolation of the models | marked in the library |
|---|---|---|---|
| -40 C | lithe_sky130_fd_sc_hd__tt_n40C_1v80 | no | no pass |
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | no | no pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | no | no pass |
| 125 C | lithe_sky130_fd_sc_hd__tt_125C_1v80 | yes (>= 125 C) | yes pass |
| 150 C | lithe_sky130_fd_sc_hd__tt_150C_1v80 | yes (>= 125 C) | yes pass |

At and above 125 C the sky130 models are used beyond the temperatures they were fitted for: those libraries extrapolate the models, and say so in their header.

## 1. Netlists (the verifier's own Magic extraction, Netgen LVS against the kit netlist)

Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, unchanged since characterisation.

| cell | netlist | LVS | the library's netlist is this one | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | extracted | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | extracted | Circuits match uniquely. | yes | pass |

## 2. Coverage: every cell, arc, table, entry and pin capacitance of the definition in every library

Each library against the definition the manifest records (every cell, every arc with the tables written for it and their sizes) and the kit's input pins (each with capacitance, rise_capacitance and fall_capacitance). What is missing fails, named below; the other checks judge what is there.

| temperature | library | cells | arcs | tables | entries | pin capacitances | missing | verdict |
|---|---|---|---|---|---|---|---|---|
| -40 C | lithe_sky130_fd_sc_hd__tt_n40C_1v80 | 7 | 15 | 53 | 6019 | 36 | 0 | pass |
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | 7 | 15 | 53 | 6019 | 36 | 0 | pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | 7 | 15 | 53 | 6019 | 36 | 0 | pass |
| 125 C | lithe_sky130_fd_sc_hd__tt_125C_1v80 | 7 | 15 | 53 | 6019 | 36 | 0 | pass |
| 150 C | lithe_sky130_fd_sc_hd__tt_150C_1v80 | 7 | 15 | 53 | 6019 | 36 | 0 | pass |

## 3. OpenSTA reads every library

| library | exit | Warning, Error or unparsed lines | sentinel | verdict |
|---|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_n40C_1v80 | 0 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | 0 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | 0 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_125C_1v80 | 0 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_150C_1v80 | 0 | 0 | 1 | pass |

## 4. Lint

| library | problems | notes | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_n40C_1v80 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_125C_1v80 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_150C_1v80 | 0 | 1 | pass |
- note lithe_sky130_fd_sc_hd__tt_n40C_1v80: line 1322: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 3 negative delays (min -0.03114359)
- note lithe_sky130_fd_sc_hd__tt_025C_1v80: line 1322: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 6 negative delays (min -0.04569916)
- note lithe_sky130_fd_sc_hd__tt_100C_1v80: line 1322: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 5 negative delays (min -0.03739082)
- note lithe_sky130_fd_sc_hd__tt_125C_1v80: line 1324: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 4 negative delays (min -0.03212828)
- note lithe_sky130_fd_sc_hd__tt_150C_1v80: line 1324: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 3 negative delays (min -0.02617364)

## 5. Yosys + ABC map a design onto each library (check -assert, only the library's cells)

| library | design | cells used | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_n40C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |
| lithe_sky130_fd_sc_hd__tt_125C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |
| lithe_sky130_fd_sc_hd__tt_150C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |

## 6. OpenSTA's setup and hold on a path through the latch

Setup and hold at the latch's data pin: OpenSTA's library time against the library's own table at OpenSTA's slews. Bound: max(1.00%, 1 ps).

| library | design | setup/hold: OpenSTA / table | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_n40C_1v80 | latch_path | setup_rise -0.14967 / -0.14967 (0.00 of the bound); setup_fall 0.25973 / 0.25973 (0.00 of the bound); hold_rise 0.17822 / 0.17822 (0.00 of the bound); hold_fall -0.08342 / -0.08342 (0.00 of the bound) | pass |
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | latch_path | setup_rise -0.12131 / -0.12131 (0.00 of the bound); setup_fall 0.26595 / 0.26595 (0.00 of the bound); hold_rise 0.15269 / 0.15269 (0.00 of the bound); hold_fall -0.09140 / -0.09140 (0.00 of the bound) | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | latch_path | setup_rise -0.09326 / -0.09326 (0.00 of the bound); setup_fall 0.26608 / 0.26608 (0.00 of the bound); hold_rise 0.12529 / 0.12529 (0.00 of the bound); hold_fall -0.09806 / -0.09806 (0.00 of the bound) | pass |
| lithe_sky130_fd_sc_hd__tt_125C_1v80 | latch_path | setup_rise -0.08539 / -0.08539 (0.00 of the bound); setup_fall 0.26443 / 0.26443 (0.00 of the bound); hold_rise 0.11760 / 0.11760 (0.00 of the bound); hold_fall -0.09939 / -0.09939 (0.00 of the bound) | pass |
| lithe_sky130_fd_sc_hd__tt_150C_1v80 | latch_path | setup_rise -0.07835 / -0.07835 (0.00 of the bound); setup_fall 0.26238 / 0.26237 (0.00 of the bound); hold_rise 0.11059 / 0.11059 (0.00 of the bound); hold_fall -0.10053 / -0.10053 (0.00 of the bound) | pass |

## 7. Against the kit's tables and pin capacitances

Median of |LITHE - kit| / kit over every point of each of cell_rise, cell_fall, rise_transition and fall_transition at the kit's own indices (no interpolation: the library's entries where the kit's indices are among its own, else the verifier's runs at the kit's points); the figure is the table whose median takes the largest share of its bound, and every table must be within its own. The kit's conditions are the specification's (tt, 1.80 V, at 25 and 100 C): every library at one of them is compared, whatever files the kit holds, and what cannot be compared fails, named below. Bounds: 10% extracted and rc, 25% plain netlist; on the extracted and rc netlists, 20% for cell_rise and rise_transition of a cell whose output pull-up is single pfet fingers (the kit's own tables give that device less drive than its multi-finger cells give it: doc/kit-agreement.md). Each arc's figure on the library's own netlist is a gate (a cell that misses it is left out of the signed-off libraries); beside an extracted or rc library the kit's netlist as shipped (plain) is reported, its bound judging only libraries made on it.

| temperature | cell | arc | netlist | output pull-up | compared at | points | median per table (cell_rise, cell_fall, rise_transition, fall_transition) | figure (worst table) | worst point | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | extracted | parallel fingers | library | 196 | 3.20%, 4.75%, 0.65%, 4.46% | 4.75% (cell_fall) | 14.81% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 18.63%, 7.92%, 7.70%, 13.37% | 18.63% (cell_rise) | 38.94% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | extracted | parallel fingers | library | 196 | 3.16%, 5.61%, 3.53%, 4.41% | 5.61% (cell_fall) | 28.84% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | plain | parallel fingers | SPICE at the kit's points | 196 | 8.22%, 12.47%, 9.47%, 11.37% | 12.47% (cell_fall) | 161.28% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | extracted | single fingers | library | 196 | 6.68%, 1.22%, 18.86%, 3.22% | 18.86% (rise_transition) | 20.15% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 16.35%, 13.48%, 17.60%, 16.92% | 17.60% (rise_transition) | 35.18% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | extracted | single fingers | library | 196 | 12.36%, 3.19%, 19.17%, 2.77% | 19.17% (rise_transition) | 20.28% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 15.20%, 31.78%, 17.88%, 18.10% | 31.78% (cell_fall) | 61.56% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | extracted | single fingers | library | 196 | 8.90%, 6.35%, 19.46%, 5.02% | 19.46% (rise_transition) | 20.49% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.40%, 11.01%, 16.09%, 13.66% | 16.09% (rise_transition) | 31.30% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | extracted | single fingers | library | 196 | 18.10%, 7.60%, 19.94%, 5.31% | 19.94% (rise_transition) | 23.68% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | plain | single fingers | SPICE at the kit's points | 196 | 9.51%, 17.66%, 16.18%, 14.00% | 17.66% (cell_fall) | 44.75% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | extracted | single fingers | library | 196 | 3.24%, 6.45%, 10.43%, 4.95% | 6.45% (cell_fall) | 14.71% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | plain | single fingers | SPICE at the kit's points | 196 | 15.63%, 11.72%, 13.86%, 17.80% | 17.80% (fall_transition) | 35.80% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | extracted | single fingers | library | 196 | 3.91%, 0.98%, 10.39%, 5.34% | 5.34% (fall_transition) | 14.87% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | plain | single fingers | SPICE at the kit's points | 196 | 29.96%, 22.35%, 13.80%, 18.64% | 29.96% (cell_rise) | 49.58% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | extracted | single fingers | library | 196 | 9.76%, 7.02%, 19.12%, 2.45% | 19.12% (rise_transition) | 22.36% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.76%, 11.05%, 15.54%, 17.72% | 17.72% (fall_transition) | 48.12% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | extracted | single fingers | library | 196 | 13.79%, 1.72%, 18.41%, 1.66% | 18.41% (rise_transition) | 22.50% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 8.49%, 6.21%, 12.22%, 5.44% | 12.22% (rise_transition) | 86.45% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | extracted | parallel fingers | library | 196 | 11.64%, 6.11%, 21.79%, 12.19% | 21.79% (rise_transition) | 36.03% | 10.00% | **FAIL** |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 23.74%, 8.98%, 30.13%, 31.71% | 31.71% (fall_transition) | 47.61% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | extracted | parallel fingers | library | 196 | 14.38%, 11.87%, 21.25%, 6.97% | 21.25% (rise_transition) | 11495.45% | 10.00% | **FAIL** |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | plain | parallel fingers | SPICE at the kit's points | 196 | 24.95%, 18.69%, 26.61%, 18.48% | 26.61% (rise_transition) | 224.51% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | extracted | parallel fingers | SPICE at the kit's points | 196 | 3.59%, 4.12%, 3.32%, 4.04% | 4.12% (cell_fall) | 16.53% | 10.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 20.11%, 8.35%, 11.07%, 13.13% | 20.11% (cell_rise) | 37.86% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | extracted | parallel fingers | SPICE at the kit's points | 196 | 4.08%, 5.46%, 4.06%, 4.43% | 5.46% (cell_fall) | 11.65% | 10.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | plain | parallel fingers | SPICE at the kit's points | 196 | 9.96%, 13.01%, 9.85%, 11.48% | 13.01% (cell_fall) | 61.07% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | extracted | single fingers | SPICE at the kit's points | 196 | 5.46%, 1.23%, 15.49%, 3.33% | 15.49% (rise_transition) | 17.40% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.00%, 14.99%, 15.46%, 17.24% | 17.24% (fall_transition) | 38.63% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | extracted | single fingers | SPICE at the kit's points | 196 | 10.93%, 3.78%, 15.78%, 3.52% | 15.78% (rise_transition) | 21.58% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 14.98%, 32.06%, 15.73%, 17.84% | 32.06% (cell_fall) | 64.23% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | extracted | single fingers | SPICE at the kit's points | 196 | 7.54%, 5.13%, 16.63%, 5.10% | 16.63% (rise_transition) | 17.51% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 13.97%, 12.29%, 15.37%, 13.95% | 15.37% (rise_transition) | 36.31% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | extracted | single fingers | SPICE at the kit's points | 196 | 16.25%, 5.67%, 16.95%, 5.14% | 16.95% (rise_transition) | 22.68% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | plain | single fingers | SPICE at the kit's points | 196 | 10.58%, 18.43%, 15.17%, 14.60% | 18.43% (cell_fall) | 48.44% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | extracted | single fingers | SPICE at the kit's points | 196 | 3.42%, 3.06%, 7.55%, 3.52% | 7.55% (rise_transition) | 12.57% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | plain | single fingers | SPICE at the kit's points | 196 | 16.78%, 13.61%, 11.67%, 18.63% | 18.63% (fall_transition) | 35.66% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | extracted | single fingers | SPICE at the kit's points | 196 | 2.75%, 1.89%, 7.60%, 3.84% | 3.84% (fall_transition) | 12.52% | 10.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | plain | single fingers | SPICE at the kit's points | 196 | 30.60%, 24.28%, 11.71%, 18.55% | 30.60% (cell_rise) | 50.07% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | extracted | single fingers | SPICE at the kit's points | 196 | 8.97%, 6.06%, 16.71%, 2.25% | 16.71% (rise_transition) | 19.31% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 13.54%, 11.66%, 13.58%, 17.71% | 17.71% (fall_transition) | 53.83% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | extracted | single fingers | SPICE at the kit's points | 196 | 12.85%, 1.39%, 16.27%, 1.01% | 16.27% (rise_transition) | 19.79% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 8.22%, 6.85%, 11.52%, 5.14% | 11.52% (rise_transition) | 69.85% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | extracted | parallel fingers | SPICE at the kit's points | 196 | 11.08%, 4.87%, 22.98%, 14.69% | 22.98% (rise_transition) | 34.77% | 10.00% | **FAIL** |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 23.84%, 10.75%, 31.06%, 32.30% | 32.30% (fall_transition) | 46.81% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | extracted | parallel fingers | SPICE at the kit's points | 196 | 16.36%, 11.58%, 21.74%, 6.90% | 21.74% (rise_transition) | 3399.88% | 10.00% | **FAIL** |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | plain | parallel fingers | SPICE at the kit's points | 196 | 27.29%, 18.92%, 27.57%, 18.32% | 27.57% (rise_transition) | 794.17% | 25.00% | reported (outside) |

Pin capacitance against the kit's (bound 10% extracted and rc, 25% plain netlist), LITHE - kit:

| temperature | cell | pin | capacitance | rise_capacitance | fall_capacitance | verdict |
|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002113 / 0.002170 (-2.61%) | 0.002160 / 0.002284 (-5.44%) | 0.002067 / 0.002056 (+0.54%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.009971 / 0.010249 (-2.71%) | 0.010167 / 0.010924 (-6.93%) | 0.009775 / 0.009576 (+2.08%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001686 / 0.001641 (+2.74%) | 0.001735 / 0.001710 (+1.47%) | 0.001637 / 0.001572 (+4.11%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001634 / 0.001558 (+4.85%) | 0.001685 / 0.001620 (+3.98%) | 0.001583 / 0.001496 (+5.79%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001774 / 0.001730 (+2.53%) | 0.001821 / 0.001797 (+1.34%) | 0.001726 / 0.001662 (+3.88%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001422 / 0.001418 (+0.27%) | 0.001462 / 0.001469 (-0.48%) | 0.001382 / 0.001368 (+1.00%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001611 / 0.001620 (-0.55%) | 0.001644 / 0.001676 (-1.89%) | 0.001578 / 0.001564 (+0.88%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001708 / 0.001652 (+3.37%) | 0.001758 / 0.001731 (+1.54%) | 0.001658 / 0.001573 (+5.40%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001474 / 0.001490 (-1.09%) | 0.001512 / 0.001546 (-2.21%) | 0.001436 / 0.001434 (+0.11%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002216 / 0.002367 (-6.40%) | 0.002252 / 0.002461 (-8.48%) | 0.002179 / 0.002273 (-4.15%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004503 / 0.004618 (-2.49%) | 0.004610 / 0.004835 (-4.66%) | 0.004396 / 0.004401 (-0.10%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.016895 / 0.016797 (+0.58%) | 0.017846 / 0.017977 (-0.73%) | 0.015944 / 0.015617 (+2.09%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002175 / 0.002239 (-2.87%) | 0.002214 / 0.002336 (-5.21%) | 0.002135 / 0.002142 (-0.33%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010326 / 0.010626 (-2.83%) | 0.010507 / 0.011257 (-6.67%) | 0.010145 / 0.009996 (+1.49%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001713 / 0.001675 (+2.25%) | 0.001759 / 0.001736 (+1.32%) | 0.001666 / 0.001615 (+3.18%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001660 / 0.001591 (+4.31%) | 0.001704 / 0.001643 (+3.74%) | 0.001615 / 0.001538 (+4.98%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001801 / 0.001761 (+2.25%) | 0.001843 / 0.001819 (+1.32%) | 0.001758 / 0.001702 (+3.31%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001447 / 0.001449 (-0.14%) | 0.001483 / 0.001491 (-0.54%) | 0.001411 / 0.001406 (+0.37%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001654 / 0.001681 (-1.58%) | 0.001687 / 0.001733 (-2.64%) | 0.001622 / 0.001628 (-0.38%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001743 / 0.001699 (+2.57%) | 0.001787 / 0.001761 (+1.48%) | 0.001698 / 0.001638 (+3.69%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001499 / 0.001521 (-1.44%) | 0.001534 / 0.001570 (-2.30%) | 0.001464 / 0.001472 (-0.53%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002281 / 0.002431 (-6.16%) | 0.002314 / 0.002517 (-8.08%) | 0.002249 / 0.002345 (-4.10%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004625 / 0.004737 (-2.36%) | 0.004722 / 0.004929 (-4.20%) | 0.004528 / 0.004544 (-0.36%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017362 / 0.017175 (+1.09%) | 0.018298 / 0.018333 (-0.19%) | 0.016426 / 0.016018 (+2.55%) | pass |

Beside the kit's tables at the kit's indices (LITHE's entry where the kit's index is one of LITHE's, else LITHE's table interpolated linearly). Reported only, no bound: the kit's criterion is unpublished.

| temperature | cell | constraint | table | transition (related, constrained) | LITHE | kit | LITHE - kit | LITHE's from |
|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | -0.0084 | 0.0008 | -0.0092 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | 0.1043 | 0.1210 | -0.0167 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | 0.1879 | 0.2203 | -0.0324 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | -0.1970 | -0.1707 | -0.0263 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | -0.0957 | -0.0603 | -0.0355 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | -0.0199 | 0.0329 | -0.0528 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | -0.4169 | -0.3420 | -0.0748 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | -0.3289 | -0.2474 | -0.0814 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | -0.2652 | -0.1652 | -0.1000 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | 0.3350 | 0.3035 | +0.0315 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | 0.4762 | 0.4360 | +0.0402 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | 0.6976 | 0.6097 | +0.0879 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | 0.2279 | 0.2187 | +0.0092 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | 0.3777 | 0.3621 | +0.0156 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | 0.6265 | 0.5835 | +0.0431 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.1301 | 0.1511 | -0.0210 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | 0.2773 | 0.2885 | -0.0111 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | 0.5315 | 0.5123 | +0.0192 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0387 | 0.0130 | +0.0257 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | -0.0621 | -0.1060 | +0.0439 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | -0.1282 | -0.2090 | +0.0807 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | 0.2275 | 0.1857 | +0.0418 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | 0.1356 | 0.0752 | +0.0604 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | 0.0739 | -0.0240 | +0.0979 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | 0.4541 | 0.3619 | +0.0923 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | 0.3734 | 0.2649 | +0.1085 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | 0.3206 | 0.1766 | +0.1440 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | -0.1622 | -0.1994 | +0.0372 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | -0.3268 | -0.3526 | +0.0258 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | -0.5699 | -0.5764 | +0.0065 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | -0.0423 | -0.0975 | +0.0552 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | -0.2004 | -0.2482 | +0.0479 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | -0.4357 | -0.4623 | +0.0266 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.0963 | -0.0116 | +0.1080 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | -0.0595 | -0.1514 | +0.0919 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | -0.2839 | -0.3605 | +0.0767 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.01 | 0.3333 | 0.3115 | +0.0218 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.5 | 0.3259 | 0.8333 | -0.5074 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 1.5 | 0.3625 | 2.5000 | -2.1375 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0019 | 0.0105 | -0.0086 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | 0.1010 | 0.1173 | -0.0164 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | 0.1629 | 0.1995 | -0.0366 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | -0.1520 | -0.1280 | -0.0240 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | -0.0659 | -0.0334 | -0.0325 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | -0.0102 | 0.0451 | -0.0553 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | -0.3155 | -0.2541 | -0.0614 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | -0.2420 | -0.1730 | -0.0690 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | -0.1971 | -0.1042 | -0.0929 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | 0.3141 | 0.2950 | +0.0191 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | 0.4245 | 0.3993 | +0.0252 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | 0.5791 | 0.5157 | +0.0634 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | 0.2403 | 0.2419 | -0.0016 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | 0.3559 | 0.3536 | +0.0024 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | 0.5362 | 0.5139 | +0.0223 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.1804 | 0.2085 | -0.0281 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | 0.2903 | 0.3141 | -0.0237 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | 0.4734 | 0.4805 | -0.0071 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0287 | 0.0032 | +0.0255 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | -0.0590 | -0.1048 | +0.0458 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | -0.1080 | -0.1919 | +0.0839 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | 0.1834 | 0.1430 | +0.0404 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | 0.1058 | 0.0459 | +0.0599 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | 0.0608 | -0.0375 | +0.0982 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | 0.3521 | 0.2740 | +0.0781 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | 0.2852 | 0.1880 | +0.0972 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | 0.2483 | 0.1119 | +0.1364 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | -0.1519 | -0.1994 | +0.0476 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | -0.2780 | -0.3209 | +0.0429 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | -0.4515 | -0.4873 | +0.0358 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | -0.0619 | -0.1231 | +0.0612 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | -0.1816 | -0.2421 | +0.0605 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | -0.3483 | -0.4012 | +0.0529 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.0349 | -0.0678 | +0.1027 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | -0.0780 | -0.1770 | +0.0991 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | -0.2390 | -0.3300 | +0.0910 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.01 | 0.3170 | 0.3049 | +0.0121 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.5 | 0.3316 | 0.8333 | -0.5017 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 1.5 | 0.3620 | 2.5000 | -2.1380 | entry |

## 8. Table entries against the verifier's own runs at their indices

Every entry of every library. The verifier reads each library and builds its own decks at the tables' indices (a PULSE driver, one input edge per transient, the input's crossing taken from the stimulus, the output's direction from the library's function and the table it feeds from the library's timing_sense; an arc from a latch's enable, marked with its timing_type, has decks of its own: from t=0 the settled state before the enable's measured edge, the latch closed with the data already at the new value and storing the old one (the operating point, the stored value set by .ic on the latch's loop nodes), then the edge; the value the output takes names the table, rising cell_rise). Bound: max(0.10%, 0.01 ps).

Why this bound: The entries and the verifier's runs share the netlist, the models and the time step's scale, and differ in stimulus, measurement and deck (the characteriser's step follows the output's swing between 1 and 10 ps, the verifier's is 1 ps). Measured on the main job (six cells, -40 to 150 C) before the bound was set: the worst entry used 5.3% of the allowed error (isobufsrc_1 SLEEP->X cell_rise at -40 C, 0.01 ns, 82 fF: 0.0053%, 0.08 ps on 1.46 ns), and 30% of it with the characteriser's step at twice its size. The bound, 0.1% with a 0.01 ps floor, catches a fault of 0.15% on one entry; a factor of 2, a swapped edge, a flipped sense or a min written for a max is far outside.

One row per arc and temperature, with the worst of its four tables.

| temperature | cell | arc | entries checked / in the tables | worst error | quantity | at (slew, load) | library / SPICE | failing | verdict |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0022% | fall_transition | 0.988, 0.001437 | 0.03871 / 0.03871 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 484 / 484 | 0.0006% | rise_transition | 0.988, 0.00581 | 0.14066 / 0.14066 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0024% | fall_transition | 0.6507, 0.0005 | 0.03145 / 0.03145 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0026% | rise_transition | 0.6507, 0.0008124 | 0.03117 / 0.03117 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 252 / 252 | 0.0014% | fall_transition | 1.5, 0.00132 | 0.05775 / 0.05775 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 252 / 252 | 0.0020% | fall_transition | 1.5, 0.00132 | 0.04133 / 0.04132 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 / 196 | 0.0013% | fall_transition | 0.6507, 0.00131 | 0.06029 / 0.06029 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 196 / 196 | 0.0015% | fall_transition | 1.5, 0.00131 | 0.05897 / 0.05897 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0020% | cell_rise | 0.01, 0.08241 | 1.47378 / 1.47381 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0027% | cell_rise | 0.01, 0.08241 | 1.45777 / 1.45780 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 528 / 528 | 0.0018% | rise_transition | 0.988, 0.0005 | 0.04576 / 0.04576 | 0 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 528 / 528 | 0.0019% | cell_fall | 1.5, 0.00827 | 0.01355 / 0.01355 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0023% | fall_transition | 0.988, 0.0005 | 0.03854 / 0.03854 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 484 / 484 | 0.0017% | cell_fall | 1.5, 0.0005 | 0.02173 / 0.02173 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0015% | rise_transition | 1.5, 0.00132 | 0.05881 / 0.05881 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0037% | fall_transition | 1.5, 0.0005 | 0.02393 / 0.02393 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 252 / 252 | 0.0017% | fall_transition | 0.988, 0.0005 | 0.04950 / 0.04950 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 252 / 252 | 0.0012% | rise_transition | 1.5, 0.003486 | 0.05494 / 0.05494 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 / 196 | 0.0015% | rise_transition | 1.5, 0.0005 | 0.05562 / 0.05562 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 196 / 196 | 0.0016% | rise_transition | 1.5, 0.00131 | 0.04154 / 0.04154 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0016% | cell_rise | 0.01, 0.08241 | 1.32672 / 1.32674 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0022% | cell_rise | 0.01, 0.08241 | 1.30885 / 1.30888 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 528 / 528 | 0.0016% | rise_transition | 0.988, 0.0005 | 0.04912 / 0.04912 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 528 / 528 | 0.0072% | cell_fall | 1.5, 0.00827 | -0.00515 / -0.00515 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0018% | fall_transition | 1.5, 0.0005 | 0.04621 / 0.04621 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 484 / 484 | 0.0004% | fall_transition | 0.05313, 0.0005 | 0.01641 / 0.01641 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0016% | fall_transition | 0.988, 0.0008124 | 0.04796 / 0.04796 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0020% | rise_transition | 1.5, 0.0008124 | 0.03495 / 0.03495 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 252 / 252 | 0.0013% | rise_transition | 1.5, 0.0005 | 0.05116 / 0.05116 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 252 / 252 | 0.0022% | rise_transition | 0.988, 0.00132 | 0.03320 / 0.03320 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 / 196 | 0.0010% | rise_transition | 1.5, 0.0005 | 0.05756 / 0.05756 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 196 / 196 | 0.0026% | cell_rise | 1.5, 0.1621 | 1.48231 / 1.48235 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0014% | cell_rise | 0.01, 0.08241 | 1.20397 / 1.20398 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0016% | cell_rise | 0.01, 0.05385 | 0.79428 / 0.79429 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 528 / 528 | 0.0012% | fall_transition | 0.988, 0.02541 | 0.07207 / 0.07207 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 528 / 528 | 0.0167% | cell_fall | 1.5, 0.00827 | -0.00078 / -0.00078 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0016% | fall_transition | 0.988, 0.0005 | 0.03870 / 0.03870 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 484 / 484 | 0.0006% | cell_fall | 1.5, 0.0005 | 0.07555 / 0.07555 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0018% | rise_transition | 0.988, 0.0008124 | 0.04875 / 0.04875 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0024% | fall_transition | 0.988, 0.00132 | 0.03007 / 0.03007 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 252 / 252 | 0.0017% | rise_transition | 0.988, 0.0005 | 0.04407 / 0.04407 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 252 / 252 | 0.0025% | rise_transition | 1.5, 0.00132 | 0.03470 / 0.03470 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 / 196 | 0.0009% | fall_transition | 1.5, 0.003435 | 0.10067 / 0.10067 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 196 / 196 | 0.0011% | rise_transition | 1.5, 0.00131 | 0.04433 / 0.04433 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0013% | fall_transition | 1.5, 0.0007651 | 0.05901 / 0.05901 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0010% | cell_rise | 0.01, 0.08241 | 1.15084 / 1.15085 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 528 / 528 | 0.0010% | fall_transition | 0.988, 0.004719 | 0.05807 / 0.05807 | 0 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 528 / 528 | 0.0019% | cell_fall | 1.5, 0.004719 | -0.01174 / -0.01174 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0020% | fall_transition | 0.988, 0.002437 | 0.04859 / 0.04859 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 484 / 484 | 0.0006% | cell_rise | 1.5, 0.0005 | 0.05466 / 0.05466 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0018% | fall_transition | 0.988, 0.0008124 | 0.04863 / 0.04863 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0024% | rise_transition | 1.5, 0.0005 | 0.03293 / 0.03293 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 252 / 252 | 0.0012% | fall_transition | 0.988, 0.00132 | 0.05905 / 0.05905 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 252 / 252 | 0.0020% | rise_transition | 1.5, 0.0005 | 0.02848 / 0.02848 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 196 / 196 | 0.0008% | fall_transition | 0.6507, 0.0005 | 0.05851 / 0.05851 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 196 / 196 | 0.0015% | rise_transition | 1.5, 0.0005 | 0.03640 / 0.03640 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0013% | cell_rise | 0.01, 0.08241 | 1.14241 / 1.14242 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0014% | cell_rise | 0.01, 0.08241 | 1.12108 / 1.12109 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 528 / 528 | 0.0015% | fall_transition | 0.988, 0.004719 | 0.05957 / 0.05957 | 0 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 528 / 528 | 0.0065% | cell_fall | 1.5, 0.004719 | -0.00632 / -0.00632 | 0 | pass |

## 9. Pin capacitance against the verifier's own constant-current measurement

Bound: 5.00%. LITHE's figure is the charge drawn through the pin while a linear input ramp lasts, over VDD, averaged over the kit's grid of the cell; the verifier's drives the pin with a constant current sized from the library's own figure and times the swing from rail to rail. The two stimuli split the Miller charge differently at single points (up to 7.5%) but their grid averages agree within 1% (measured on clkinvkapwr_4, isobufsrc_1/_8 and inputiso1n_1 at 25 C before the 5% bound was set); a doubled capacitance is far outside.

| temperature | cell | pin | capacitance, library / verifier (pF) | rise | fall | worst error | verdict |
|---|---|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002060 / 0.002074 | 0.002114 / 0.002117 | 0.002006 / 0.002031 | 1.23% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.009668 / 0.009727 | 0.009880 / 0.009883 | 0.009456 / 0.009572 | 1.21% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001662 / 0.001669 | 0.001714 / 0.001719 | 0.001610 / 0.001620 | 0.56% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001612 / 0.001625 | 0.001669 / 0.001681 | 0.001554 / 0.001569 | 0.92% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001750 / 0.001758 | 0.001802 / 0.001806 | 0.001698 / 0.001709 | 0.64% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001400 / 0.001410 | 0.001445 / 0.001452 | 0.001356 / 0.001368 | 0.86% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001573 / 0.001575 | 0.001606 / 0.001606 | 0.001540 / 0.001544 | 0.26% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001677 / 0.001685 | 0.001733 / 0.001738 | 0.001621 / 0.001633 | 0.68% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001452 / 0.001461 | 0.001494 / 0.001502 | 0.001411 / 0.001420 | 0.66% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002159 / 0.002166 | 0.002200 / 0.002202 | 0.002118 / 0.002129 | 0.52% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004399 / 0.004419 | 0.004516 / 0.004526 | 0.004281 / 0.004311 | 0.71% | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.016492 / 0.016615 | 0.017469 / 0.017532 | 0.015515 / 0.015698 | 1.16% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002113 / 0.002123 | 0.002160 / 0.002161 | 0.002067 / 0.002086 | 0.88% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.009971 / 0.010016 | 0.010167 / 0.010159 | 0.009775 / 0.009873 | 0.99% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001686 / 0.001692 | 0.001735 / 0.001740 | 0.001637 / 0.001644 | 0.47% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001634 / 0.001645 | 0.001685 / 0.001696 | 0.001583 / 0.001594 | 0.72% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001774 / 0.001779 | 0.001821 / 0.001824 | 0.001726 / 0.001735 | 0.48% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001422 / 0.001430 | 0.001462 / 0.001469 | 0.001382 / 0.001391 | 0.68% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001611 / 0.001613 | 0.001644 / 0.001644 | 0.001578 / 0.001582 | 0.28% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001708 / 0.001716 | 0.001758 / 0.001760 | 0.001658 / 0.001671 | 0.77% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001474 / 0.001480 | 0.001512 / 0.001516 | 0.001436 / 0.001444 | 0.58% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002216 / 0.002221 | 0.002252 / 0.002254 | 0.002179 / 0.002188 | 0.43% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004503 / 0.004519 | 0.004610 / 0.004617 | 0.004396 / 0.004421 | 0.54% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.016895 / 0.016987 | 0.017846 / 0.017893 | 0.015944 / 0.016081 | 0.85% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002175 / 0.002183 | 0.002214 / 0.002215 | 0.002135 / 0.002151 | 0.75% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010326 / 0.010363 | 0.010507 / 0.010496 | 0.010145 / 0.010230 | 0.83% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001713 / 0.001718 | 0.001759 / 0.001763 | 0.001666 / 0.001673 | 0.40% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001660 / 0.001669 | 0.001704 / 0.001714 | 0.001615 / 0.001624 | 0.56% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001801 / 0.001805 | 0.001843 / 0.001845 | 0.001758 / 0.001765 | 0.37% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001447 / 0.001454 | 0.001483 / 0.001489 | 0.001411 / 0.001418 | 0.51% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001654 / 0.001656 | 0.001687 / 0.001687 | 0.001622 / 0.001626 | 0.26% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001743 / 0.001750 | 0.001787 / 0.001789 | 0.001698 / 0.001712 | 0.77% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001499 / 0.001504 | 0.001534 / 0.001536 | 0.001464 / 0.001471 | 0.49% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002281 / 0.002286 | 0.002314 / 0.002315 | 0.002249 / 0.002257 | 0.36% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004625 / 0.004638 | 0.004722 / 0.004725 | 0.004528 / 0.004550 | 0.49% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017362 / 0.017430 | 0.018298 / 0.018330 | 0.016426 / 0.016530 | 0.63% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002195 / 0.002203 | 0.002232 / 0.002232 | 0.002157 / 0.002173 | 0.74% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010441 / 0.010477 | 0.010618 / 0.010607 | 0.010265 / 0.010346 | 0.78% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001721 / 0.001726 | 0.001766 / 0.001769 | 0.001676 / 0.001683 | 0.39% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001668 / 0.001677 | 0.001711 / 0.001720 | 0.001625 / 0.001633 | 0.52% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001809 / 0.001813 | 0.001850 / 0.001853 | 0.001768 / 0.001774 | 0.34% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001455 / 0.001462 | 0.001490 / 0.001496 | 0.001421 / 0.001427 | 0.46% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001667 / 0.001669 | 0.001699 / 0.001699 | 0.001635 / 0.001639 | 0.24% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001754 / 0.001761 | 0.001797 / 0.001798 | 0.001711 / 0.001724 | 0.74% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001507 / 0.001512 | 0.001541 / 0.001543 | 0.001474 / 0.001480 | 0.46% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002302 / 0.002306 | 0.002334 / 0.002335 | 0.002271 / 0.002278 | 0.33% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004665 / 0.004678 | 0.004760 / 0.004762 | 0.004571 / 0.004594 | 0.50% | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017513 / 0.017580 | 0.018445 / 0.018475 | 0.016582 / 0.016686 | 0.62% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002214 / 0.002222 | 0.002250 / 0.002250 | 0.002178 / 0.002194 | 0.73% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010554 / 0.010588 | 0.010726 / 0.010717 | 0.010382 / 0.010459 | 0.73% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001729 / 0.001734 | 0.001771 / 0.001775 | 0.001686 / 0.001692 | 0.38% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001676 / 0.001684 | 0.001718 / 0.001726 | 0.001634 / 0.001643 | 0.50% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001817 / 0.001822 | 0.001857 / 0.001860 | 0.001778 / 0.001784 | 0.32% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001463 / 0.001469 | 0.001497 / 0.001502 | 0.001430 / 0.001436 | 0.42% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001679 / 0.001681 | 0.001710 / 0.001710 | 0.001648 / 0.001652 | 0.22% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001765 / 0.001772 | 0.001806 / 0.001808 | 0.001723 / 0.001735 | 0.69% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001515 / 0.001519 | 0.001548 / 0.001550 | 0.001483 / 0.001489 | 0.42% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002322 / 0.002326 | 0.002353 / 0.002354 | 0.002292 / 0.002299 | 0.31% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004705 / 0.004717 | 0.004797 / 0.004798 | 0.004613 / 0.004636 | 0.51% | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017661 / 0.017728 | 0.018588 / 0.018616 | 0.016733 / 0.016840 | 0.63% | pass |

## 10. OpenSTA's interpolation against direct runs at points the tables never saw

Every midpoint between adjacent indices (both indices) of every library, and seeded random points inside the grid (uniform in log slew and log load), OpenSTA's value from each library against the verifier's run. Bound: max(5%, 2 ps) on every delay and transition of every arc.

One row per arc and temperature, with its worst point over the four tables (by share of the allowed error).

| temperature | cell | arc | points checked / midpoints and random points | worst | error | at (slew, load) | STA / SPICE | share of the bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.91% (2.47 ps) | 1.244, 0.005567 | 0.27029 / 0.27276 | 0.18 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 108 / 108 | cell_fall (midpoint) | 3.76% (2.85 ps) | 1.244, 0.003757 | 0.07312 / 0.07597 | 0.75 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.27% (0.43 ps) | 0.3555, 0.002815 | 0.03426 / 0.03383 | 0.21 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.62% (1.71 ps) | 1.244, 0.004575 | 0.27576 / 0.27747 | 0.12 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 56 / 56 | cell_rise (midpoint) | 1.82% (2.23 ps) | 0.2024, 0.0009101 | 0.12065 / 0.12289 | 0.36 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 56 / 56 | cell_fall (midpoint) | 1.05% (3.70 ps) | 0.2024, 0.01675 | 0.34895 / 0.35265 | 0.21 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 44 / 44 | cell_rise (midpoint) | 2.56% (8.33 ps) | 1.075, 0.0009052 | 0.31673 / 0.32505 | 0.51 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 44 / 44 | fall_transition (midpoint) | 1.79% (1.60 ps) | 0.4665, 0.006218 | 0.08755 / 0.08914 | 0.36 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.38% (0.34 ps) | 0.2341, 0.0006326 | 0.02479 / 0.02445 | 0.17 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 2.10% (1.46 ps) | 1.244, 0.0006326 | 0.06801 / 0.06947 | 0.42 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 118 / 118 | fall_transition (midpoint) | 1.46% (0.48 ps) | 0.3555, 0.01138 | 0.03332 / 0.03285 | 0.24 | pass |
| -40 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 118 / 118 | cell_fall (midpoint) | 4.48% (1.83 ps) | 1.244, 0.01138 | 0.03893 / 0.04076 | 0.90 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.95% (2.35 ps) | 1.244, 0.005567 | 0.24363 / 0.24598 | 0.19 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 108 / 108 | cell_fall (midpoint) | 3.03% (1.99 ps) | 1.244, 0.003757 | 0.06373 / 0.06573 | 0.61 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.93% (2.12 ps) | 1.244, 0.001733 | 0.22491 / 0.22703 | 0.19 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.65% (1.55 ps) | 1.244, 0.002815 | 0.23803 / 0.23958 | 0.13 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 56 / 56 | cell_rise (midpoint) | 2.00% (2.41 ps) | 0.2024, 0.0009101 | 0.11837 / 0.12078 | 0.40 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 56 / 56 | cell_fall (midpoint) | 1.13% (3.94 ps) | 0.2024, 0.01675 | 0.34559 / 0.34953 | 0.23 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 44 / 44 | cell_rise (midpoint) | 2.78% (8.38 ps) | 1.075, 0.0009052 | 0.29339 / 0.30177 | 0.56 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 44 / 44 | fall_transition (midpoint) | 1.88% (1.76 ps) | 0.4665, 0.006218 | 0.09154 / 0.09330 | 0.38 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.38% (0.39 ps) | 0.2341, 0.0009679 | 0.02865 / 0.02826 | 0.19 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 2.20% (1.24 ps) | 1.244, 0.0006326 | 0.05498 / 0.05621 | 0.44 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 118 / 118 | cell_rise (midpoint) | 0.77% (2.21 ps) | 1.244, 0.003127 | 0.28258 / 0.28479 | 0.15 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 118 / 118 | cell_fall (midpoint) | 3.82% (2.04 ps) | 1.244, 0.01995 | 0.05141 / 0.05346 | 0.76 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.83% (2.14 ps) | 1.244, 0.009439 | 0.25619 / 0.25833 | 0.17 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 108 / 108 | fall_transition (midpoint) | 3.44% (0.87 ps) | 0.03809, 0.008269 | 0.02624 / 0.02537 | 0.44 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.53% (0.42 ps) | 0.2341, 0.0006562 | 0.02787 / 0.02745 | 0.21 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.63% (1.39 ps) | 1.244, 0.002815 | 0.22010 / 0.22149 | 0.13 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 56 / 56 | cell_rise (midpoint) | 2.11% (2.50 ps) | 0.2024, 0.0009101 | 0.11582 / 0.11831 | 0.42 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 56 / 56 | cell_rise (midpoint) | 1.21% (2.56 ps) | 0.2024, 0.0009101 | 0.20965 / 0.21221 | 0.24 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 44 / 44 | cell_rise (midpoint) | 2.62% (7.94 ps) | 1.075, 0.002373 | 0.29499 / 0.30293 | 0.52 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 44 / 44 | fall_transition (midpoint) | 1.97% (1.90 ps) | 0.4665, 0.006218 | 0.09489 / 0.09679 | 0.39 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.95% (1.52 ps) | 1.244, 0.0006326 | 0.15800 / 0.15952 | 0.19 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 1.61% (0.99 ps) | 1.244, 0.0006326 | 0.06020 / 0.06119 | 0.32 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 118 / 118 | fall_transition (midpoint) | 1.23% (0.40 ps) | 0.2341, 0.003127 | 0.03303 / 0.03263 | 0.20 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 118 / 118 | cell_fall (midpoint) | 3.28% (1.74 ps) | 1.244, 0.01995 | 0.05148 / 0.05322 | 0.66 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.79% (2.07 ps) | 1.244, 0.009439 | 0.25862 / 0.26069 | 0.16 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 108 / 108 | rise_transition (midpoint) | 2.64% (0.89 ps) | 0.03809, 0.01527 | 0.03463 / 0.03374 | 0.45 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.14% (0.39 ps) | 0.2341, 0.001733 | 0.03447 / 0.03409 | 0.19 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.62% (1.36 ps) | 1.244, 0.002815 | 0.21706 / 0.21842 | 0.12 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 56 / 56 | cell_rise (midpoint) | 2.12% (2.50 ps) | 0.2024, 0.0009101 | 0.11502 / 0.11752 | 0.42 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 56 / 56 | cell_rise (midpoint) | 1.26% (2.63 ps) | 0.2024, 0.0009101 | 0.20547 / 0.20811 | 0.25 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 44 / 44 | cell_rise (midpoint) | 2.54% (8.61 ps) | 1.075, 0.006218 | 0.33091 / 0.33953 | 0.51 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 44 / 44 | fall_transition (midpoint) | 1.92% (1.87 ps) | 0.4665, 0.006218 | 0.09586 / 0.09773 | 0.38 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.94% (1.46 ps) | 1.244, 0.0006326 | 0.15317 / 0.15463 | 0.19 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 1.42% (0.93 ps) | 1.244, 0.0006326 | 0.06458 / 0.06551 | 0.28 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 118 / 118 | fall_transition (midpoint) | 0.88% (0.35 ps) | 0.2341, 0.01138 | 0.04030 / 0.03995 | 0.18 | pass |
| 125 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 118 / 118 | cell_fall (midpoint) | 3.00% (1.67 ps) | 1.244, 0.01995 | 0.05410 / 0.05577 | 0.60 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.76% (2.01 ps) | 1.244, 0.009439 | 0.26260 / 0.26461 | 0.15 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 108 / 108 | rise_transition (midpoint) | 2.76% (0.92 ps) | 0.03809, 0.01527 | 0.03446 / 0.03353 | 0.46 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.86% (1.73 ps) | 1.244, 0.002815 | 0.19861 / 0.20033 | 0.17 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.61% (1.32 ps) | 1.244, 0.002815 | 0.21509 / 0.21641 | 0.12 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 56 / 56 | cell_rise (midpoint) | 2.13% (2.49 ps) | 0.2024, 0.0009101 | 0.11427 / 0.11675 | 0.43 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 56 / 56 | cell_rise (midpoint) | 1.30% (2.65 ps) | 0.2024, 0.0009101 | 0.20148 / 0.20413 | 0.26 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 44 / 44 | cell_rise (midpoint) | 2.48% (8.33 ps) | 1.075, 0.006218 | 0.32801 / 0.33634 | 0.50 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 44 / 44 | fall_transition (midpoint) | 1.85% (1.83 ps) | 0.4665, 0.006218 | 0.09688 / 0.09871 | 0.37 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.92% (1.39 ps) | 1.244, 0.0006326 | 0.14944 / 0.15083 | 0.18 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 1.25% (6.55 ps) | 1.244, 0.04452 | 0.51837 / 0.52492 | 0.25 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 118 / 118 | fall_transition (midpoint) | 0.70% (0.29 ps) | 0.2341, 0.01138 | 0.04180 / 0.04151 | 0.14 | pass |
| 150 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 118 / 118 | cell_fall (midpoint) | 3.50% (1.12 ps) | 1.244, 0.01138 | 0.03089 / 0.03201 | 0.56 | pass |

## 11. Latch constraints: setup, hold and min_pulse_width against their criterion

The criterion of doc/latch-criterion.md, on the verifier's own decks (a PWL per probe on the enable and the data pin; setup and hold probes start transparent, pulse-width probes from the settled closed latch holding the old value with the data at the new one, the stored value set by .ic on the latch's loop nodes): setup and min_pulse_width pass when Q is within 10.0% of VDD of its new level 1 ns after the last ramp (plus 20 ps per fF of load) and its delay is at most 1.10 times the verifier's relaxed run's at the same load, a pulse width's both to Q's delay trip point and to its slew trip point at the new rail; hold passes when Q never moves more than 10.0% of VDD from the level it holds. Liberty's constraint tables have no load index: every value must hold at every load Q may drive. For every entry of every table in every library the run at the value minus max(5.0%, 5 ps) must fail at the load the library says rules the entry (its lithe_ruling_load_rise/_fall), and the runs at the value plus that margin must pass at every load of the cell's delay tables (every index_2 up to Q's max_capacitance, and it) and at the ruling one, where the value peaks, and then, in a second round, at the verifier's own loads between the load closest to failing in the first round (the largest share) and its neighbours among the delay tables' loads (their geometric midpoint, four digits), where the value can peak when the ruling load the library states is wrong. Share: the run's worst figure over its bound (> 1 fails); at - margin the smallest (closest to passing) is the worst, at + margin the largest.

| temperature | cell | constraint | arc | entries checked / in the tables | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.06 (fall at (1.5, 0.01)) | 0.92 (fall at (1.5, 0.01)) | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.34 (rise at (0.25, 1.5)) | 0.74 (fall at (0.75, 0.01)) | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.18 (rise at (0.01)) | 0.83 (rise at (0.13)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.09 (fall at (1.5, 0.01)) | 0.92 (fall at (1.5, 0.01)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.30 (rise at (0.25, 1.5)) | 0.74 (fall at (1, 0.01)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.17 (rise at (0.01)) | 0.85 (rise at (0.13)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.10 (fall at (1.5, 0.01)) | 0.90 (fall at (1.5, 0.01)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.23 (fall at (1.5, 0.5)) | 0.79 (fall at (0.75, 0.01)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.16 (rise at (0.13)) | 0.85 (rise at (0.13)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.11 (fall at (1.5, 0.01)) | 0.90 (fall at (1.5, 0.01)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.20 (fall at (1.5, 0.5)) | 0.81 (fall at (1.5, 0.01)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.16 (rise at (0.01)) | 0.86 (rise at (0.13)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.11 (fall at (1.5, 0.01)) | 0.90 (fall at (1.5, 0.01)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.19 (rise at (0.01, 1.5)) | 0.82 (fall at (1.5, 0.5)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.15 (rise at (0.01)) | 0.86 (rise at (0.13)) | pass |

The load that rules each entry (the library's lithe_ruling_load_rise/_fall: where value - margin runs), by table: the count of entries per load, and the entries row by row (index_1), one letter per entry: the loads of the delay grid a 0.0005, b 0.00131045, c 0.00343455, d 0.00900162, e 0.0235923, f 0.0618331, g 0.162058 (library units); an upper-case letter a load between that one and the next, where the value peaks between them (the range of those loads in brackets).

| temperature | cell | constraint | table | entries per ruling load | entries (rows by index_1) |
|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | B 1 (0.003045), C 48 (0.003648-0.00798) | CCCCCCC CCCCCCC CCCCCCB CCCCCCC CCCCCCC CCCCCCC CCCCCCC |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | E 8 (0.02661-0.05822), f 3, F 38 (0.06567-0.1437) | FFFfEEE FFFfEEE FFFFfEE FFFFFFF FFFFFFF FFFFFFF FFFFFFF |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 48, A 1 (0.000564) | aaAaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | a 1, E 4 (0.03819-0.05161), F 2 (0.06567-0.0778) | EEEEFFa |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | B 1 (0.003045), C 48 (0.003648-0.00798) | CCCCCCC CCCCCCC CCCCCCB CCCCCCC CCCCCCC CCCCCCC CCCCCCC |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | E 10 (0.02661-0.05822), f 4, F 35 (0.06567-0.1199) | FfffEEE FFfEEEE FFFFEEE FFFFFFF FFFFFFF FFFFFFF FFFFFFF |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 5 (0.03819-0.05481), F 2 (0.06567-0.07408) | EEEEEFF |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 47 (0.003648-0.008224), d 1 | CCCCCCC CCCCCCC CCCCCCc CCCCCCC CCCCCCC CCCCCCC CCdCCCC |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | E 13 (0.02661-0.05822), f 4, F 32 (0.06567-0.1063) | FfEEEEE FffEEEE FFFfEEE FFFFFFE FFFFFFF FFFFFFF FFFFFFF |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 6 (0.03236-0.04915), F 1 (0.07408) | EEEEEEF |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 47 (0.003648-0.008476), d 1 | CCCCCCC CCCCCCC CCCCCCc CCCCCCC CCCCCCC CCCCCCC CCdCCCC |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | E 17 (0.02661-0.05822), f 1, F 31 (0.06567-0.09934) | EEEEEEE FEEEEEE FFFfEEE FFFFFFE FFFFFFF FFFFFFF FFFFFFF |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 6 (0.03093-0.052), F 1 (0.1001) | EEEEEEF |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | B 1 (0.003045), C 46 (0.003648-0.008476), d 2 | CCCCCCC CCCCCCC CCCCCCB CCCCCCC CCCCCCC dCCCCCC CCdCCCC |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | E 18 (0.02622-0.05822), f 3, F 28 (0.06567-0.09283) | EEEEEEE FEEEEEE FEFfEEE FFFFfFE FFFFFFF FFFFFFf FFFFFFF |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 6 (0.03093-0.04439), F 1 (0.08355) | EEEEEEF |

The second round, by table: the count of entries whose run at value + margin came closest to failing (the largest share) at each load of the first round (letters as above), and the loads the second round ran, between that load and its neighbours among the delay tables' loads (library units).

| temperature | cell | constraint | table | entries per load closest to failing | second round's loads |
|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 22, d 16, e 2, g 8 | 0.002122, 0.00354, 0.003759, 0.003874, 0.003992, 0.00424, 0.00437, 0.004503, 0.004641, 0.00556, 0.00573, 0.006086, 0.006272, 0.006463, 0.006865, 0.007075, 0.007291, 0.007514, 0.01457, 0.03819, 0.1001 |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 11, F 26, g 12 | 0.03819, 0.06372, 0.06567, 0.06768, 0.07188, 0.07407, 0.07634, 0.07867, 0.08107, 0.08355, 0.0861, 0.08872, 0.09426, 0.1001, 0.1032, 0.1063, 0.1096, 0.1164, 0.1199, 0.1236, 0.1274, 0.1313, 0.1353, 0.1394, 0.1436, 0.1526 |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 46, b 3 | 0.0008095, 0.002122 |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | a 1, f 4, g 2 | 0.0008095, 0.03819, 0.1001 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 15, d 25, e 6, g 2 | 0.002122, 0.00354, 0.003759, 0.003874, 0.003992, 0.00437, 0.004641, 0.00556, 0.00573, 0.006086, 0.006272, 0.006463, 0.007075, 0.007514, 0.01457, 0.03819, 0.1001 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 14, F 33, g 2 | 0.03819, 0.06372, 0.06567, 0.06768, 0.06975, 0.07188, 0.07407, 0.07634, 0.07867, 0.08107, 0.08355, 0.0861, 0.1001, 0.1032, 0.1063, 0.1096, 0.1129, 0.1164, 0.1199, 0.1236, 0.1274, 0.1313, 0.1353, 0.1394 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 2, f 3, F 1, g 1 | 0.03002, 0.03819, 0.04859, 0.06372, 0.1001, 0.1032 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 12, d 30, e 6 | 0.002122, 0.00354, 0.003759, 0.003874, 0.00424, 0.004641, 0.00556, 0.00573, 0.006086, 0.006272, 0.006865, 0.007514, 0.01457, 0.03819 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 17, F 32 | 0.03819, 0.06372, 0.06567, 0.06667, 0.06768, 0.06922, 0.06975, 0.07054, 0.0708, 0.07188, 0.07242, 0.07407, 0.07435, 0.07576, 0.07634, 0.07837, 0.07867, 0.08107, 0.1001, 0.1032, 0.1063, 0.1079, 0.1096, 0.1121, 0.1129, 0.1142, 0.1146, 0.1164, 0.1172, 0.1199, 0.1204, 0.1227, 0.1236, 0.1269, 0.1274, 0.1313 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 3, f 3, F 1 | 0.02763, 0.03002, 0.03819, 0.04473, 0.04859, 0.06768, 0.1001, 0.1096 |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 9, d 33, e 6 | 0.002122, 0.00354, 0.003759, 0.003874, 0.00556, 0.00573, 0.006086, 0.006272, 0.01457, 0.03819 |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 18, F 31 | 0.03819, 0.06372, 0.06567, 0.06667, 0.06768, 0.0687, 0.06922, 0.0708, 0.07188, 0.07324, 0.07407, 0.07435, 0.07576, 0.07634, 0.07837, 0.1001, 0.1032, 0.1063, 0.1079, 0.1096, 0.1112, 0.1121, 0.1146, 0.1164, 0.1186, 0.1199, 0.1204, 0.1227, 0.1236, 0.1269 |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 3, f 4 | 0.02701, 0.03002, 0.03188, 0.03819, 0.04373, 0.04859, 0.05161, 0.1001 |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 1, C 8, d 34, e 6 | 0.002122, 0.00354, 0.003759, 0.003874, 0.00556, 0.00573, 0.006086, 0.006272, 0.01457, 0.03819 |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 21, F 28 | 0.03819, 0.06372, 0.06469, 0.06567, 0.06667, 0.06768, 0.0687, 0.06922, 0.06975, 0.0708, 0.07188, 0.07324, 0.07407, 0.07576, 0.1001, 0.1032, 0.1047, 0.1063, 0.1079, 0.1096, 0.1112, 0.1121, 0.1129, 0.1146, 0.1164, 0.1186, 0.1199, 0.1227 |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 3, f 4 | 0.02701, 0.02826, 0.0307, 0.03819, 0.04373, 0.04576, 0.04971, 0.1001 |

Unseen points: every midpoint between adjacent indices of each table (both indices; index_1 alone for min_pulse_width), the value there the table's bilinear interpolation on its indices, as OpenSTA computes it; the same two runs at every one of them in every library, value - margin and value + margin at the loads that rule the entries around it (where each entry's value peaks over Q's load is the entries' runs' to establish). It measures whether the grid is fine enough for the criterion between its entries.

| temperature | cell | constraint | arc | midpoints checked / in the tables | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.08 (fall at (1.25, 0.07)) | 0.91 (fall at (1.25, 0.07)) | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.15 (rise at (0.07, 1.25)) | 0.71 (fall at (0.375, 0.19)) | pass |
| -40 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.18 (rise at (0.07)) | 0.82 (rise at (0.07)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.13 (rise at (0.375, 0.875)) | 0.90 (fall at (1.25, 0.07)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.08 (rise at (0.07, 1.25)) | 0.73 (rise at (0.375, 0.875)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.15 (rise at (0.07)) | 0.83 (rise at (0.07)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.14 (fall at (0.07, 0.19)) | 0.91 (fall at (1.25, 0.07)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.10 (fall at (1.25, 0.07)) | 0.78 (rise at (0.375, 0.875)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.14 (rise at (0.07)) | 0.84 (rise at (0.07)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.13 (fall at (0.07, 0.19)) | 0.90 (fall at (1.25, 0.07)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.08 (rise at (0.07, 1.25)) | 0.80 (rise at (0.375, 0.875)) | pass |
| 125 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.14 (rise at (0.07)) | 0.84 (rise at (0.19)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.13 (fall at (0.07, 0.19)) | 0.90 (fall at (1.25, 0.07)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.05 (rise at (0.07, 1.25)) | 0.82 (rise at (0.375, 0.875)) | pass |
| 150 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.13 (rise at (0.07)) | 0.84 (rise at (0.19)) | pass |

## 12. Planted faults

Copies of a library, each with one fault: the full set in lithe_sky130_fd_sc_hd__tt_025C_1v80, and in every other library one table entry just past the entry tolerance, on alternating sides. A fault is a text edit confined to one arc's timing group or one pin: the check that planted it runs on that arc or pin of the copy alone, with the verifier's own decks from the copy (every other arc's and pin's results are the library's own), and the checks that run no deck (OpenSTA's read, the lint, the coverage, Yosys, the latch path) on the whole copy. A fault is caught by failures its library itself does not have, on the planted arc, entry or pin; a failure anywhere else, or a verdict of the whole copy's checks that the library passes and the copy fails, is a false report. Faults planted inside a tolerance must raise nothing. Every point a fault touches is one the check simulates (points: touched / simulated, a probe taken from the library's own runs counted as simulated).

The copies' constraint probes: 4019 simulated, 5709 taken from the runs on the libraries (the same probe in a deck of the same context: stimulus, load, temperature, netlist, models, options and starting state).

| fault | check | library | change | expected | failures on the target | failures elsewhere | points | verdict |
|---|---|---|---|---|---|---|---|---|
| swap_rise_fall | entries | 25 C | cell_rise and cell_fall swapped on sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X (negative_unate) | caught | 338 | 0 | 169 / 169 | pass |
| swap_edge_rise_fall | entries | 25 C | cell_rise and cell_fall swapped on sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->Q (rising_edge non_unate) | caught | 98 | 0 | 49 / 49 | pass |
| unit_1000 | entries | 25 C | cell_rise of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) multiplied by 1000 | caught | 169 | 0 | 169 / 169 | pass |
| sense_flipped | entries | 25 C | timing_sense of sky130_fd_sc_hd__lpflow_inputiso0p_1 A->X (positive_unate) flipped to negative_unate | caught | 674 | 0 | 169 / 169 | pass |
| near_entry | entries | 25 C | fall_transition (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at 25.0 C: 0.5730074000 -> 0.573867 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| inside_entry | entries | 25 C | fall_transition (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at 25.0 C: 0.5730074000 -> 0.573294 (0.5 x the allowed error) | clean | 0 | 0 | 1 / 1 | pass |
| near_entry_floor | entries | 25 C | cell_fall (10,1) of sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP->X (negative_unate) at 25.0 C: -0.0014861990 -> -0.0015012 (-1.5 x the allowed error, the floor ruling) | caught | 1 | 0 | 1 / 1 | pass |
| near_entry_above_n40C | entries | -40 C | cell_rise (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at -40.0 C: 0.9125838000 -> 0.913953 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| near_entry_below_100C | entries | 100 C | cell_rise (9,9) of sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y (negative_unate) at 100.0 C: 0.9038505000 -> 0.902495 (-1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| near_entry_above_125C | entries | 125 C | cell_rise (11,11) of sky130_fd_sc_hd__lpflow_inputiso0p_1 A->X (positive_unate) at 125.0 C: 0.8858499000 -> 0.887179 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| near_entry_below_150C | entries | 150 C | cell_rise (7,5) of sky130_fd_sc_hd__lpflow_inputiso1n_1 A->X (positive_unate) at 150.0 C: 0.5775528000 -> 0.576686 (-1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| cap_doubled | caps | 25 C | capacitance, rise_capacitance and fall_capacitance of sky130_fd_sc_hd__lpflow_clkinvkapwr_4 pin A doubled | caught | 3 | 0 | 1 / 1 | pass |
| near_cap | caps | 25 C | rise_capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin A: 0.0021597050 -> 0.00232168 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| inside_cap | caps | 25 C | rise_capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin A: 0.0021597050 -> 0.0022137 (0.5 x the allowed error) | clean | 0 | 0 | 1 / 1 | pass |
| setup_hold_swapped | constraints | 25 C | setup_falling's tables of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D written under hold_falling and hold_falling's under setup_falling | caught | 341 | 0 | 196 / 196 | pass |
| setup_rise_fall_swapped | constraints | 25 C | rise_constraint and fall_constraint of sky130_fd_sc_hd__lpflow_inputisolatch_1 setup_falling SLEEP_B->D swapped | caught | 170 | 0 | 98 / 98 | pass |
| mpw_halved | constraints | 25 C | min_pulse_width (rise_constraint) of sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B halved | caught | 13 | 0 | 7 / 7 | pass |
| setup_optimistic | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0083984375 -> -0.0158984 (-1.5 times its margin 0.005, optimistic: the run at value + margin fails) | caught | 1 | 0 | 1 / 1 | pass |
| setup_pessimistic | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0083984375 -> -0.000898438 (1.5 times its margin 0.005, pessimistic: the run at value - margin passes) | caught | 1 | 0 | 1 / 1 | pass |
| setup_inside | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0083984375 -> -0.0108984 (-0.5 times its margin 0.005, inside the margin) | clean | 0 | 0 | 1 / 1 | pass |

## 13. Signed-off libraries

The libraries a user takes, in `out/lpflow/signoff`: each library as verified, less every cell whose model misses an accuracy gate of the specification (the kit figures on the library's own netlist, OpenSTA's interpolation at points the tables never saw) in any library of the run. Every other figure must pass for anything to be signed off. A cell left out stays characterised and verified here, its errors measured; it is signed off when it passes.

| temperature | library | cells signed off | left out | every cell as verified | OpenSTA reads it | lint | verdict |
|---|---|---|---|---|---|---|---|
| -40 C | `out/lpflow/signoff/lithe_sky130_fd_sc_hd__tt_n40C_1v80.lib` | 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |
| 25 C | `out/lpflow/signoff/lithe_sky130_fd_sc_hd__tt_025C_1v80.lib` | 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |
| 100 C | `out/lpflow/signoff/lithe_sky130_fd_sc_hd__tt_100C_1v80.lib` | 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |
| 125 C | `out/lpflow/signoff/lithe_sky130_fd_sc_hd__tt_125C_1v80.lib` | 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |
| 150 C | `out/lpflow/signoff/lithe_sky130_fd_sc_hd__tt_150C_1v80.lib` | 6 | sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |

Left out, each with the accuracy gates its model misses (figure id, measured error, arc or pin, table, temperature):

- sky130_fd_sc_hd__lpflow_isobufsrc_8: kit_extracted 21.79% A->X rise_transition 25 C; kit_extracted 21.25% SLEEP->X rise_transition 25 C; kit_extracted 22.98% A->X rise_transition 100 C; kit_extracted 21.74% SLEEP->X rise_transition 100 C

## 14. Cache

This verify asked for 2514 deck(s): 2390 ngspice run(s) (1709 core-s), 124 from the cache. A rerun of the same script makes none.

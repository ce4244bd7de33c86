# LITHE sign-off report

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/lpflow_rc.tcl` (sha256 `b4c03cc22826f6539981ae2381bf136ae98dc9427555ae4fcde9c5f4acb2639d`).

Libraries in `out/lpflow_rc`. Verdict: every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries (sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_isobufsrc_8; section "Signed-off libraries").

The libraries verify signs off, what a user takes: `out/lpflow_rc/signoff`.

## Temperatures

| temperature | library | extrapolation of the models | marked in the library |
|---|---|---|---|
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | no | no pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | no | no pass |

At and above 125 C the sky130 models are used beyond the temperatures they were fitted for: those libraries extrapolate the models, and say so in their header.

## 1. Netlists (the verifier's own Magic extraction, Netgen LVS against the kit netlist)

Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, unchanged since characterisation.

| cell | netlist | LVS | the library's netlist is this one | verdict |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputiso0p_1 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputiso1n_1 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_1 | rc | Circuits match uniquely. | yes | pass |
| sky130_fd_sc_hd__lpflow_isobufsrc_8 | rc | Circuits match uniquely. | yes | pass |

## 2. Coverage: every cell, arc, table, entry and pin capacitance of the definition in every library

Each library against the definition the manifest records (every cell, every arc with the tables written for it and their sizes) and the kit's input pins (each with capacitance, rise_capacitance and fall_capacitance). What is missing fails, named below; the other checks judge what is there.

| temperature | library | cells | arcs | tables | entries | pin capacitances | missing | verdict |
|---|---|---|---|---|---|---|---|---|
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | 7 | 15 | 53 | 7691 | 36 | 0 | pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | 7 | 15 | 53 | 7691 | 36 | 0 | pass |

## 3. OpenSTA reads every library

| library | exit | Warning, Error or unparsed lines | sentinel | verdict |
|---|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | 0 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | 0 | 0 | 1 | pass |

## 4. Lint

| library | problems | notes | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | 0 | 1 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | 0 | 1 | pass |
- note lithe_sky130_fd_sc_hd__tt_025C_1v80: line 1398: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 8 negative delays (min -0.04320001)
- note lithe_sky130_fd_sc_hd__tt_100C_1v80: line 1398: cell sky130_fd_sc_hd__lpflow_isobufsrc_8 pin X timing (related_pin SLEEP) cell_fall: 6 negative delays (min -0.03627949)

## 5. Yosys + ABC map a design onto each library (check -assert, only the library's cells)

| library | design | cells used | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | iso_wrapper_latch | 4 x sky130_fd_sc_hd__lpflow_isobufsrc_1, 4 x sky130_fd_sc_hd__lpflow_inputiso1n_1, 1 x sky130_fd_sc_hd__lpflow_inputisolatch_1, 1 x sky130_fd_sc_hd__lpflow_clkbufkapwr_2, 1 x sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | pass |

## 6. OpenSTA's setup and hold on a path through the latch

Setup and hold at the latch's data pin: OpenSTA's library time against the library's own table at OpenSTA's slews. Bound: max(1.00%, 1 ps).

| library | design | setup/hold: OpenSTA / table | verdict |
|---|---|---|---|
| lithe_sky130_fd_sc_hd__tt_025C_1v80 | latch_path | setup_rise -0.12089 / -0.12089 (0.00 of the bound); setup_fall 0.26536 / 0.26536 (0.00 of the bound); hold_rise 0.15238 / 0.15238 (0.00 of the bound); hold_fall -0.09139 / -0.09139 (0.00 of the bound) | pass |
| lithe_sky130_fd_sc_hd__tt_100C_1v80 | latch_path | setup_rise -0.09297 / -0.09297 (0.00 of the bound); setup_fall 0.26525 / 0.26525 (0.00 of the bound); hold_rise 0.12534 / 0.12534 (0.00 of the bound); hold_fall -0.09813 / -0.09813 (0.00 of the bound) | pass |

## 7. Against the kit's tables and pin capacitances

Median of |LITHE - kit| / kit over every point of each of cell_rise, cell_fall, rise_transition and fall_transition at the kit's own indices (no interpolation: the library's entries where the kit's indices are among its own, else the verifier's runs at the kit's points); the figure is the table whose median takes the largest share of its bound, and every table must be within its own. The kit's conditions are the specification's (tt, 1.80 V, at 25 and 100 C): every library at one of them is compared, whatever files the kit holds, and what cannot be compared fails, named below. Bounds: 10% extracted and rc, 25% plain netlist; on the extracted and rc netlists, 20% for cell_rise and rise_transition of a cell whose output pull-up is single pfet fingers (the kit's own tables give that device less drive than its multi-finger cells give it: doc/kit-agreement.md). Each arc's figure on the library's own netlist is a gate (a cell that misses it is left out of the signed-off libraries); beside an extracted or rc library the kit's netlist as shipped (plain) is reported, its bound judging only libraries made on it.

| temperature | cell | arc | netlist | output pull-up | compared at | points | median per table (cell_rise, cell_fall, rise_transition, fall_transition) | figure (worst table) | worst point | bound | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 18.63%, 7.92%, 7.70%, 13.37% | 18.63% (cell_rise) | 38.94% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rc | parallel fingers | library | 196 | 1.83%, 5.84%, 0.71%, 3.99% | 5.84% (cell_fall) | 15.16% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | plain | parallel fingers | SPICE at the kit's points | 196 | 8.22%, 12.47%, 9.47%, 11.37% | 12.47% (cell_fall) | 161.28% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | rc | parallel fingers | library | 196 | 2.02%, 3.87%, 2.65%, 2.94% | 3.87% (cell_fall) | 24.41% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 16.35%, 13.48%, 17.60%, 16.92% | 17.60% (rise_transition) | 35.18% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rc | single fingers | library | 196 | 7.91%, 1.45%, 19.07%, 3.06% | 19.07% (rise_transition) | 20.28% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 15.20%, 31.78%, 17.88%, 18.10% | 31.78% (cell_fall) | 61.56% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rc | single fingers | library | 196 | 12.66%, 2.34%, 19.30%, 2.11% | 19.30% (rise_transition) | 20.47% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.40%, 11.01%, 16.09%, 13.66% | 16.09% (rise_transition) | 31.30% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | rc | single fingers | library | 196 | 10.38%, 7.07%, 20.34%, 5.82% | 20.34% (rise_transition) | 21.62% | 20.00% | **FAIL** |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | plain | single fingers | SPICE at the kit's points | 196 | 9.51%, 17.66%, 16.18%, 14.00% | 17.66% (cell_fall) | 44.75% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | rc | single fingers | library | 196 | 19.23%, 8.22%, 20.74%, 6.16% | 20.74% (rise_transition) | 24.08% | 20.00% | **FAIL** |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | plain | single fingers | SPICE at the kit's points | 196 | 15.63%, 11.72%, 13.86%, 17.80% | 17.80% (fall_transition) | 35.80% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rc | single fingers | library | 196 | 3.57%, 7.28%, 11.85%, 5.01% | 7.28% (cell_fall) | 15.48% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | plain | single fingers | SPICE at the kit's points | 196 | 29.96%, 22.35%, 13.80%, 18.64% | 29.96% (cell_rise) | 49.58% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | rc | single fingers | library | 196 | 5.33%, 2.28%, 11.81%, 6.17% | 6.17% (fall_transition) | 15.64% | 10.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.76%, 11.05%, 15.54%, 17.72% | 17.72% (fall_transition) | 48.12% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | rc | single fingers | library | 196 | 10.90%, 7.72%, 19.45%, 2.00% | 19.45% (rise_transition) | 23.07% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 8.49%, 6.21%, 12.22%, 5.44% | 12.22% (rise_transition) | 86.45% | 25.00% | reported (within) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | rc | single fingers | library | 196 | 15.11%, 3.24%, 18.77%, 2.97% | 18.77% (rise_transition) | 23.21% | 20.00% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 23.74%, 8.98%, 30.13%, 31.71% | 31.71% (fall_transition) | 47.61% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | rc | parallel fingers | library | 196 | 7.04%, 8.14%, 14.54%, 3.19% | 14.54% (rise_transition) | 17.25% | 10.00% | **FAIL** |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | plain | parallel fingers | SPICE at the kit's points | 196 | 24.96%, 18.69%, 26.61%, 18.48% | 26.61% (rise_transition) | 224.51% | 25.00% | reported (outside) |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | rc | parallel fingers | library | 196 | 9.13%, 6.16%, 12.84%, 4.77% | 12.84% (rise_transition) | 13414.65% | 10.00% | **FAIL** |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 20.11%, 8.35%, 11.07%, 13.13% | 20.11% (cell_rise) | 37.86% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | rc | parallel fingers | SPICE at the kit's points | 196 | 2.18%, 5.17%, 2.33%, 4.16% | 5.17% (cell_fall) | 16.98% | 10.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | plain | parallel fingers | SPICE at the kit's points | 196 | 9.96%, 13.01%, 9.85%, 11.48% | 13.01% (cell_fall) | 61.07% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | rc | parallel fingers | SPICE at the kit's points | 196 | 2.69%, 3.93%, 2.88%, 2.88% | 3.93% (cell_fall) | 9.67% | 10.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 14.00%, 14.99%, 15.46%, 17.24% | 17.24% (fall_transition) | 38.63% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | rc | single fingers | SPICE at the kit's points | 196 | 6.05%, 1.27%, 15.69%, 3.14% | 15.69% (rise_transition) | 17.54% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 14.98%, 32.06%, 15.73%, 17.84% | 32.06% (cell_fall) | 64.23% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | rc | single fingers | SPICE at the kit's points | 196 | 11.57%, 3.00%, 16.13%, 2.72% | 16.13% (rise_transition) | 20.82% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 13.97%, 12.29%, 15.37%, 13.95% | 15.37% (rise_transition) | 36.31% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | rc | single fingers | SPICE at the kit's points | 196 | 8.93%, 5.57%, 17.33%, 3.85% | 17.33% (rise_transition) | 18.32% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | plain | single fingers | SPICE at the kit's points | 196 | 10.58%, 18.43%, 15.17%, 14.60% | 18.43% (cell_fall) | 48.44% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | rc | single fingers | SPICE at the kit's points | 196 | 17.12%, 6.27%, 17.70%, 3.96% | 17.70% (rise_transition) | 23.14% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | plain | single fingers | SPICE at the kit's points | 196 | 16.78%, 13.60%, 11.67%, 18.63% | 18.63% (fall_transition) | 35.66% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | rc | single fingers | SPICE at the kit's points | 196 | 3.62%, 3.97%, 8.87%, 3.28% | 8.87% (rise_transition) | 13.33% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | plain | single fingers | SPICE at the kit's points | 196 | 30.60%, 24.28%, 11.71%, 18.55% | 30.60% (cell_rise) | 50.07% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | rc | single fingers | SPICE at the kit's points | 196 | 4.23%, 0.67%, 8.93%, 3.70% | 8.93% (rise_transition) | 13.28% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | plain | single fingers | SPICE at the kit's points | 196 | 13.54%, 11.66%, 13.58%, 17.71% | 17.71% (fall_transition) | 53.83% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | rc | single fingers | SPICE at the kit's points | 196 | 9.90%, 6.65%, 17.03%, 1.99% | 17.03% (rise_transition) | 20.02% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | plain | single fingers | SPICE at the kit's points | 196 | 8.22%, 6.85%, 11.52%, 5.14% | 11.52% (rise_transition) | 69.85% | 25.00% | reported (within) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | rc | single fingers | SPICE at the kit's points | 196 | 13.68%, 2.56%, 16.58%, 2.49% | 16.58% (rise_transition) | 20.51% | 20.00% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | plain | parallel fingers | SPICE at the kit's points | 196 | 23.84%, 10.75%, 31.06%, 32.30% | 32.30% (fall_transition) | 46.81% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | rc | parallel fingers | SPICE at the kit's points | 196 | 6.61%, 7.09%, 15.30%, 4.85% | 15.30% (rise_transition) | 17.92% | 10.00% | **FAIL** |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | plain | parallel fingers | SPICE at the kit's points | 196 | 27.29%, 18.92%, 27.57%, 18.32% | 27.57% (rise_transition) | 794.17% | 25.00% | reported (outside) |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | rc | parallel fingers | SPICE at the kit's points | 196 | 11.47%, 6.47%, 14.44%, 4.55% | 14.44% (rise_transition) | 3707.83% | 10.00% | **FAIL** |

Pin capacitance against the kit's (bound 10% extracted and rc, 25% plain netlist), LITHE - kit:

| temperature | cell | pin | capacitance | rise_capacitance | fall_capacitance | verdict |
|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002105 / 0.002170 (-3.00%) | 0.002154 / 0.002284 (-5.70%) | 0.002056 / 0.002056 (+0.00%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.009923 / 0.010249 (-3.18%) | 0.010136 / 0.010924 (-7.21%) | 0.009710 / 0.009576 (+1.40%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001682 / 0.001641 (+2.51%) | 0.001730 / 0.001710 (+1.17%) | 0.001634 / 0.001572 (+3.96%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001629 / 0.001558 (+4.58%) | 0.001680 / 0.001620 (+3.69%) | 0.001579 / 0.001496 (+5.55%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001765 / 0.001730 (+2.02%) | 0.001811 / 0.001797 (+0.77%) | 0.001719 / 0.001662 (+3.44%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001418 / 0.001418 (+0.02%) | 0.001458 / 0.001469 (-0.74%) | 0.001378 / 0.001368 (+0.76%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001605 / 0.001620 (-0.91%) | 0.001640 / 0.001676 (-2.18%) | 0.001571 / 0.001564 (+0.44%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001703 / 0.001652 (+3.07%) | 0.001753 / 0.001731 (+1.24%) | 0.001653 / 0.001573 (+5.07%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001470 / 0.001490 (-1.33%) | 0.001508 / 0.001546 (-2.47%) | 0.001433 / 0.001434 (-0.10%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002203 / 0.002367 (-6.93%) | 0.002242 / 0.002461 (-8.91%) | 0.002164 / 0.002273 (-4.79%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004461 / 0.004618 (-3.40%) | 0.004573 / 0.004835 (-5.43%) | 0.004349 / 0.004401 (-1.18%) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.016645 / 0.016797 (-0.91%) | 0.017627 / 0.017977 (-1.95%) | 0.015662 / 0.015617 (+0.29%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002166 / 0.002239 (-3.26%) | 0.002208 / 0.002336 (-5.47%) | 0.002124 / 0.002142 (-0.84%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010277 / 0.010626 (-3.29%) | 0.010475 / 0.011257 (-6.95%) | 0.010079 / 0.009996 (+0.83%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001709 / 0.001675 (+2.03%) | 0.001754 / 0.001736 (+1.03%) | 0.001664 / 0.001615 (+3.03%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001655 / 0.001591 (+4.05%) | 0.001700 / 0.001643 (+3.46%) | 0.001611 / 0.001538 (+4.74%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001792 / 0.001761 (+1.75%) | 0.001833 / 0.001819 (+0.75%) | 0.001751 / 0.001702 (+2.88%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001444 / 0.001449 (-0.38%) | 0.001479 / 0.001491 (-0.79%) | 0.001408 / 0.001406 (+0.13%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001648 / 0.001681 (-1.94%) | 0.001682 / 0.001733 (-2.94%) | 0.001615 / 0.001628 (-0.81%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001738 / 0.001699 (+2.28%) | 0.001782 / 0.001761 (+1.20%) | 0.001693 / 0.001638 (+3.37%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001495 / 0.001521 (-1.68%) | 0.001530 / 0.001570 (-2.56%) | 0.001461 / 0.001472 (-0.73%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002269 / 0.002431 (-6.68%) | 0.002303 / 0.002517 (-8.50%) | 0.002234 / 0.002345 (-4.73%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004583 / 0.004737 (-3.25%) | 0.004686 / 0.004929 (-4.93%) | 0.004480 / 0.004544 (-1.41%) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017097 / 0.017175 (-0.45%) | 0.018062 / 0.018333 (-1.48%) | 0.016132 / 0.016018 (+0.71%) | pass |

Beside the kit's tables at the kit's indices (LITHE's entry where the kit's index is one of LITHE's, else LITHE's table interpolated linearly). Reported only, no bound: the kit's criterion is unpublished.

| temperature | cell | constraint | table | transition (related, constrained) | LITHE | kit | LITHE - kit | LITHE's from |
|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | -0.0081 | 0.0008 | -0.0089 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | 0.1043 | 0.1210 | -0.0167 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | 0.1879 | 0.2203 | -0.0324 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | -0.1968 | -0.1707 | -0.0261 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | -0.0956 | -0.0603 | -0.0353 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | -0.0195 | 0.0329 | -0.0524 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | -0.4169 | -0.3420 | -0.0748 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | -0.3290 | -0.2474 | -0.0816 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | -0.2652 | -0.1652 | -0.1000 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | 0.3350 | 0.3035 | +0.0315 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | 0.4756 | 0.4360 | +0.0396 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | 0.6976 | 0.6097 | +0.0879 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | 0.2268 | 0.2187 | +0.0081 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | 0.3770 | 0.3621 | +0.0149 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | 0.6263 | 0.5835 | +0.0428 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.1292 | 0.1511 | -0.0220 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | 0.2756 | 0.2885 | -0.0129 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | 0.5300 | 0.5123 | +0.0177 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0383 | 0.0130 | +0.0254 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | -0.0621 | -0.1060 | +0.0439 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | -0.1292 | -0.2090 | +0.0798 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | 0.2273 | 0.1857 | +0.0416 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | 0.1356 | 0.0752 | +0.0604 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | 0.0734 | -0.0240 | +0.0975 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | 0.4541 | 0.3619 | +0.0923 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | 0.3734 | 0.2649 | +0.1085 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | 0.3206 | 0.1766 | +0.1440 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | -0.1625 | -0.1994 | +0.0369 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | -0.3268 | -0.3526 | +0.0258 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | -0.5699 | -0.5764 | +0.0065 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | -0.0420 | -0.0975 | +0.0555 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | -0.2003 | -0.2482 | +0.0480 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | -0.4352 | -0.4623 | +0.0270 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.0963 | -0.0116 | +0.1080 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | -0.0595 | -0.1514 | +0.0919 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | -0.2823 | -0.3605 | +0.0782 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.01 | 0.3348 | 0.3115 | +0.0233 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.5 | 0.3276 | 0.8333 | -0.5058 | entry |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 1.5 | 0.3647 | 2.5000 | -2.1353 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0026 | 0.0105 | -0.0080 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | 0.1011 | 0.1173 | -0.0162 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | 0.1635 | 0.1995 | -0.0361 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | -0.1518 | -0.1280 | -0.0238 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | -0.0655 | -0.0334 | -0.0321 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | -0.0095 | 0.0451 | -0.0546 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | -0.3153 | -0.2541 | -0.0611 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | -0.2416 | -0.1730 | -0.0687 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | -0.1957 | -0.1042 | -0.0915 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | 0.3138 | 0.2950 | +0.0189 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | 0.4240 | 0.3993 | +0.0246 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | 0.5793 | 0.5157 | +0.0636 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | 0.2392 | 0.2419 | -0.0027 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | 0.3552 | 0.3536 | +0.0016 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | 0.5343 | 0.5139 | +0.0204 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.1792 | 0.2085 | -0.0294 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | 0.2896 | 0.3141 | -0.0245 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | 0.4727 | 0.4805 | -0.0078 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.01 | 0.0287 | 0.0032 | +0.0254 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 0.5 | -0.0593 | -0.1048 | +0.0455 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.01, 1.5 | -0.1085 | -0.1919 | +0.0833 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.01 | 0.1836 | 0.1430 | +0.0406 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 0.5 | 0.1062 | 0.0459 | +0.0603 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 0.5, 1.5 | 0.0609 | -0.0375 | +0.0984 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.01 | 0.3527 | 0.2740 | +0.0787 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 0.5 | 0.2853 | 0.1880 | +0.0973 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | rise_constraint | 1.5, 1.5 | 0.2485 | 0.1119 | +0.1366 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.01 | -0.1522 | -0.1994 | +0.0472 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 0.5 | -0.2778 | -0.3209 | +0.0431 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.01, 1.5 | -0.4515 | -0.4873 | +0.0358 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.01 | -0.0620 | -0.1231 | +0.0612 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 0.5 | -0.1815 | -0.2421 | +0.0607 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 0.5, 1.5 | -0.3482 | -0.4012 | +0.0531 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.01 | 0.0351 | -0.0678 | +0.1029 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 0.5 | -0.0777 | -0.1770 | +0.0994 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling SLEEP_B->D | fall_constraint | 1.5, 1.5 | -0.2382 | -0.3300 | +0.0918 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.01 | 0.3188 | 0.3049 | +0.0139 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 0.5 | 0.3329 | 0.8333 | -0.5005 | entry |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width SLEEP_B->SLEEP_B | rise_constraint | 1.5 | 0.3641 | 2.5000 | -2.1359 | entry |

## 8. Table entries against the verifier's own runs at their indices

Every entry of every library. The verifier reads each library and builds its own decks at the tables' indices (a PULSE driver, one input edge per transient, the input's crossing taken from the stimulus, the output's direction from the library's function and the table it feeds from the library's timing_sense; an arc from a latch's enable, marked with its timing_type, has decks of its own: from t=0 the settled state before the enable's measured edge, the latch closed with the data already at the new value and storing the old one (the operating point, the stored value set by .ic on the latch's loop nodes), then the edge; the value the output takes names the table, rising cell_rise). Bound: max(0.10%, 0.01 ps).

Why this bound: The entries and the verifier's runs share the netlist, the models and the time step's scale, and differ in stimulus, measurement and deck (the characteriser's step follows the output's swing between 1 and 10 ps, the verifier's is 1 ps). Measured on the main job (six cells, -40 to 150 C) before the bound was set: the worst entry used 5.3% of the allowed error (isobufsrc_1 SLEEP->X cell_rise at -40 C, 0.01 ns, 82 fF: 0.0053%, 0.08 ps on 1.46 ns), and 30% of it with the characteriser's step at twice its size. The bound, 0.1% with a 0.01 ps floor, catches a fault of 0.15% on one entry; a factor of 2, a swapped edge, a flipped sense or a min written for a max is far outside.

One row per arc and temperature, with the worst of its four tables.

| temperature | cell | arc | entries checked / in the tables | worst error | quantity | at (slew, load) | library / SPICE | failing | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0015% | rise_transition | 0.988, 0.0005 | 0.04152 / 0.04152 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 676 / 676 | 0.0021% | cell_fall | 1.5, 0.0005 | 0.02308 / 0.02308 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0016% | rise_transition | 1.5, 0.0005 | 0.05114 / 0.05114 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0030% | rise_transition | 0.988, 0.0005 | 0.02961 / 0.02961 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 676 / 676 | 0.0015% | fall_transition | 0.988, 0.0005 | 0.04970 / 0.04970 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 676 / 676 | 0.0020% | rise_transition | 0.988, 0.0005 | 0.02575 / 0.02575 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 364 / 364 | 0.0011% | rise_transition | 1.5, 0.0005 | 0.05603 / 0.05603 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 364 / 364 | 0.0017% | rise_transition | 1.5, 0.0005 | 0.03342 / 0.03342 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0016% | cell_rise | 0.01, 0.08241 | 1.33093 / 1.33095 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0023% | cell_rise | 0.01, 0.08241 | 1.31286 / 1.31289 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 676 / 676 | 0.0016% | fall_transition | 0.988, 0.0005 | 0.04895 / 0.04895 | 0 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 676 / 676 | 0.0159% | cell_fall | 1.5, 0.00827 | -0.00204 / -0.00204 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 676 / 676 | 0.0018% | rise_transition | 0.988, 0.0008477 | 0.04430 / 0.04430 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 676 / 676 | 0.0006% | rise_transition | 1.5, 0.0009232 | 0.14437 / 0.14437 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 676 / 676 | 0.0016% | rise_transition | 0.988, 0.0005 | 0.04522 / 0.04522 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 676 / 676 | 0.0024% | fall_transition | 1.5, 0.00132 | 0.03039 / 0.03039 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 676 / 676 | 0.0010% | cell_rise | 0.01, 0.1694 | 1.21394 / 1.21395 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 676 / 676 | 0.0027% | rise_transition | 0.988, 0.0005 | 0.02656 / 0.02656 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 364 / 364 | 0.0010% | fall_transition | 1.5, 0.00131 | 0.07936 / 0.07936 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 364 / 364 | 0.0029% | cell_rise | 1.5, 0.1621 | 1.49400 / 1.49404 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 676 / 676 | 0.0013% | cell_rise | 0.01, 0.08241 | 1.20789 / 1.20790 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 676 / 676 | 0.0018% | cell_rise | 0.01, 0.08241 | 1.18784 / 1.18787 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 676 / 676 | 0.0013% | fall_transition | 0.988, 0.00827 | 0.06277 / 0.06277 | 0 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 676 / 676 | 0.0024% | cell_fall | 1.5, 0.004719 | -0.01489 / -0.01489 | 0 | pass |

## 9. Pin capacitance against the verifier's own constant-current measurement

Bound: 5.00%. LITHE's figure is the charge drawn through the pin while a linear input ramp lasts, over VDD, averaged over the kit's grid of the cell; the verifier's drives the pin with a constant current sized from the library's own figure and times the swing from rail to rail. The two stimuli split the Miller charge differently at single points (up to 7.5%) but their grid averages agree within 1% (measured on clkinvkapwr_4, isobufsrc_1/_8 and inputiso1n_1 at 25 C before the 5% bound was set); a doubled capacitance is far outside.

| temperature | cell | pin | capacitance, library / verifier (pF) | rise | fall | worst error | verdict |
|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002105 / 0.002114 | 0.002154 / 0.002153 | 0.002056 / 0.002074 | 0.89% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.009923 / 0.009965 | 0.010136 / 0.010118 | 0.009710 / 0.009811 | 1.03% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001682 / 0.001688 | 0.001730 / 0.001734 | 0.001634 / 0.001641 | 0.44% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001629 / 0.001640 | 0.001680 / 0.001691 | 0.001579 / 0.001590 | 0.69% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001765 / 0.001770 | 0.001811 / 0.001813 | 0.001719 / 0.001727 | 0.44% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001418 / 0.001426 | 0.001458 / 0.001465 | 0.001378 / 0.001387 | 0.64% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001605 / 0.001607 | 0.001640 / 0.001639 | 0.001571 / 0.001575 | 0.26% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001703 / 0.001710 | 0.001753 / 0.001755 | 0.001653 / 0.001665 | 0.72% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001470 / 0.001476 | 0.001508 / 0.001511 | 0.001433 / 0.001440 | 0.54% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002203 / 0.002207 | 0.002242 / 0.002241 | 0.002164 / 0.002173 | 0.42% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004461 / 0.004471 | 0.004573 / 0.004572 | 0.004349 / 0.004370 | 0.48% | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.016645 / 0.016720 | 0.017627 / 0.017653 | 0.015662 / 0.015787 | 0.79% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A | 0.002166 / 0.002173 | 0.002208 / 0.002206 | 0.002124 / 0.002139 | 0.72% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A | 0.010277 / 0.010309 | 0.010475 / 0.010452 | 0.010079 / 0.010166 | 0.85% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A | 0.001709 / 0.001714 | 0.001754 / 0.001757 | 0.001664 / 0.001670 | 0.37% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP | 0.001655 / 0.001664 | 0.001700 / 0.001709 | 0.001611 / 0.001619 | 0.53% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A | 0.001792 / 0.001796 | 0.001833 / 0.001834 | 0.001751 / 0.001757 | 0.32% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B | 0.001444 / 0.001450 | 0.001479 / 0.001485 | 0.001408 / 0.001415 | 0.48% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D | 0.001648 / 0.001650 | 0.001682 / 0.001681 | 0.001615 / 0.001619 | 0.23% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B | 0.001738 / 0.001744 | 0.001782 / 0.001783 | 0.001693 / 0.001706 | 0.72% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A | 0.001495 / 0.001500 | 0.001530 / 0.001531 | 0.001461 / 0.001468 | 0.45% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP | 0.002269 / 0.002271 | 0.002303 / 0.002301 | 0.002234 / 0.002242 | 0.33% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A | 0.004583 / 0.004589 | 0.004686 / 0.004679 | 0.004480 / 0.004499 | 0.41% | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP | 0.017097 / 0.017149 | 0.018062 / 0.018080 | 0.016132 / 0.016218 | 0.53% | pass |

## 10. OpenSTA's interpolation against direct runs at points the tables never saw

Every midpoint between adjacent indices (both indices) of every library, and seeded random points inside the grid (uniform in log slew and log load), OpenSTA's value from each library against the verifier's run. Bound: max(5%, 2 ps) on every delay and transition of every arc.

One row per arc and temperature, with its worst point over the four tables (by share of the allowed error).

| temperature | cell | arc | points checked / midpoints and random points | worst | error | at (slew, load) | STA / SPICE | share of the bound | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.95% (2.35 ps) | 1.244, 0.005567 | 0.24558 / 0.24794 | 0.19 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 152 / 152 | cell_fall (midpoint) | 2.01% (4.57 ps) | 1.244, 0.02819 | 0.22220 / 0.22677 | 0.40 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.93% (2.12 ps) | 1.244, 0.001733 | 0.22616 / 0.22829 | 0.19 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.65% (1.56 ps) | 1.244, 0.002815 | 0.24007 / 0.24162 | 0.13 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.47% (0.59 ps) | 0.3555, 0.0006562 | 0.04044 / 0.03985 | 0.29 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 152 / 152 | cell_fall (midpoint) | 0.52% (1.72 ps) | 1.244, 0.007433 | 0.33080 / 0.33253 | 0.10 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 80 / 80 | fall_transition (midpoint) | 1.84% (2.00 ps) | 1.244, 0.006218 | 0.10630 / 0.10829 | 0.37 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 80 / 80 | fall_transition (midpoint) | 1.82% (1.71 ps) | 0.5397, 0.006218 | 0.09232 / 0.09403 | 0.36 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.41% (0.40 ps) | 0.2341, 0.0009679 | 0.02890 / 0.02850 | 0.20 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 2.14% (1.24 ps) | 1.244, 0.0006326 | 0.05650 / 0.05773 | 0.43 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 152 / 152 | cell_rise (midpoint) | 0.75% (2.12 ps) | 1.244, 0.0006882 | 0.28158 / 0.28370 | 0.15 | pass |
| 25 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 5.57% (1.50 ps) | 1.244, 0.01138 | 0.02551 / 0.02701 | 0.75 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | A->X | 152 / 152 | cell_rise (midpoint) | 0.82% (2.13 ps) | 1.244, 0.009439 | 0.25825 / 0.26038 | 0.16 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_clkinvkapwr_4 | A->Y | 152 / 152 | cell_fall (midpoint) | 1.82% (12.07 ps) | 1.244, 0.1774 | 0.65240 / 0.66448 | 0.36 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | A->X | 152 / 152 | fall_transition (midpoint) | 1.62% (0.45 ps) | 0.2341, 0.0006562 | 0.02804 / 0.02759 | 0.22 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso0p_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 0.62% (1.39 ps) | 1.244, 0.002815 | 0.22209 / 0.22349 | 0.12 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | A->X | 152 / 152 | cell_rise (midpoint) | 1.06% (1.98 ps) | 1.244, 0.002815 | 0.18377 / 0.18574 | 0.21 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputiso1n_1 | SLEEP_B->X | 152 / 152 | cell_fall (midpoint) | 0.50% (1.68 ps) | 1.244, 0.01208 | 0.33531 / 0.33699 | 0.10 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | D->Q | 80 / 80 | fall_transition (midpoint) | 2.04% (2.34 ps) | 1.244, 0.006218 | 0.11252 / 0.11486 | 0.41 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | SLEEP_B->Q (rising_edge) | 80 / 80 | fall_transition (midpoint) | 1.86% (1.82 ps) | 0.5397, 0.006218 | 0.09579 / 0.09761 | 0.37 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | A->X | 152 / 152 | cell_rise (midpoint) | 0.95% (1.53 ps) | 1.244, 0.0006326 | 0.15974 / 0.16127 | 0.19 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_1 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 1.58% (0.99 ps) | 1.244, 0.0006326 | 0.06182 / 0.06281 | 0.32 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | A->X | 152 / 152 | fall_transition (midpoint) | 1.17% (0.40 ps) | 0.2341, 0.001206 | 0.03425 / 0.03385 | 0.20 | pass |
| 100 C | sky130_fd_sc_hd__lpflow_isobufsrc_8 | SLEEP->X | 152 / 152 | cell_fall (midpoint) | 3.18% (1.79 ps) | 1.244, 0.01995 | 0.05435 / 0.05614 | 0.64 | pass |

## 11. Latch constraints: setup, hold and min_pulse_width against their criterion

The criterion of doc/latch-criterion.md, on the verifier's own decks (a PWL per probe on the enable and the data pin; setup and hold probes start transparent, pulse-width probes from the settled closed latch holding the old value with the data at the new one, the stored value set by .ic on the latch's loop nodes): setup and min_pulse_width pass when Q is within 10.0% of VDD of its new level 1 ns after the last ramp (plus 20 ps per fF of load) and its delay is at most 1.10 times the verifier's relaxed run's at the same load, a pulse width's both to Q's delay trip point and to its slew trip point at the new rail; hold passes when Q never moves more than 10.0% of VDD from the level it holds. Liberty's constraint tables have no load index: every value must hold at every load Q may drive. For every entry of every table in every library the run at the value minus max(5.0%, 5 ps) must fail at the load the library says rules the entry (its lithe_ruling_load_rise/_fall), and the runs at the value plus that margin must pass at every load of the cell's delay tables (every index_2 up to Q's max_capacitance, and it) and at the ruling one, where the value peaks, and then, in a second round, at the verifier's own loads between the load closest to failing in the first round (the largest share) and its neighbours among the delay tables' loads (their geometric midpoint, four digits), where the value can peak when the ruling load the library states is wrong. Share: the run's worst figure over its bound (> 1 fails); at - margin the smallest (closest to passing) is the worst, at + margin the largest.

| temperature | cell | constraint | arc | entries checked / in the tables | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.09 (fall at (1.5, 0.01)) | 0.92 (fall at (1.5, 0.01)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.33 (rise at (0.13, 1.5)) | 0.76 (fall at (1.5, 0.01)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.18 (rise at (0.01)) | 0.85 (rise at (0.13)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.11 (fall at (1.5, 0.01)) | 0.90 (fall at (1.5, 0.01)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 98 / 98 | 98/98 | 98/98 | 1.23 (fall at (1.5, 0.5)) | 0.80 (fall at (1, 0.01)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 7 / 7 | 7/7 | 7/7 | 1.17 (rise at (0.13)) | 0.85 (rise at (0.13)) | pass |

The load that rules each entry (the library's lithe_ruling_load_rise/_fall: where value - margin runs), by table: the count of entries per load, and the entries row by row (index_1), one letter per entry: the loads of the delay grid a 0.0005, b 0.00131045, c 0.00343455, d 0.00900162, e 0.0235923, f 0.0618331, g 0.162058 (library units); an upper-case letter a load between that one and the next, where the value peaks between them (the range of those loads in brackets).

| temperature | cell | constraint | table | entries per ruling load | entries (rows by index_1) |
|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | B 3 (0.003234), c 2, C 43 (0.003648-0.007075), D 1 (0.009559) | CCCCCCB CCCCCCB CCCCCCc CCCCCCc CCCCCCB CCCCCCC DCCCCCC |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | e 1, E 9 (0.03188-0.05822), f 4, F 35 (0.06567-0.1199) | FFffEEe FFfEEEE FFFFEEE FFFFFFf FFFFFFF FFFFFFF FFFFFFF |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 6 (0.03596-0.05822), F 1 (0.07867) | EEEEEEF |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | B 2 (0.003234), c 1, C 45 (0.003648-0.008476), D 1 (0.009559) | CCCCCCB CCCCCCC CCCCCCC CCCCCCc CCCCCCB CCCCCCC DCCCCCC |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | e 1, E 11 (0.03188-0.06183), f 5, F 32 (0.06567-0.1063) | FEffEEe FffEEEE FFFEEEE FFFFFFf FFFFFFF FFFFFFF FFFFFFF |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa aaaaaaa |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 7 (0.03188-0.05481) | EEEEEEE |

The second round, by table: the count of entries whose run at value + margin came closest to failing (the largest share) at each load of the first round (letters as above), and the loads the second round ran, between that load and its neighbours among the delay tables' loads (library units).

| temperature | cell | constraint | table | entries per load closest to failing | second round's loads |
|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 5, C 9, d 27, e 7, g 1 | 0.002122, 0.00354, 0.003759, 0.003992, 0.004053, 0.004114, 0.00556, 0.00573, 0.006086, 0.006463, 0.006562, 0.006661, 0.01457, 0.03819, 0.1001 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 14, F 33, g 2 | 0.03819, 0.06372, 0.06567, 0.06975, 0.07407, 0.07634, 0.07867, 0.08107, 0.0861, 0.1001, 0.1032, 0.1063, 0.1129, 0.1199, 0.1236, 0.1274, 0.1313, 0.1394 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 3, f 2, g 2 | 0.02913, 0.03093, 0.03819, 0.04715, 0.05008, 0.1001 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | rise_constraint | c 3, C 8, d 32, e 6 | 0.002122, 0.00354, 0.003992, 0.004114, 0.00424, 0.00556, 0.00573, 0.006463, 0.006661, 0.006865, 0.01457, 0.03819 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | fall_constraint | f 17, F 32 | 0.03819, 0.06372, 0.06567, 0.06768, 0.06922, 0.06975, 0.07054, 0.0708, 0.07188, 0.07242, 0.07324, 0.07407, 0.07576, 0.07634, 0.07837, 0.08107, 0.1001, 0.1032, 0.1063, 0.1096, 0.1121, 0.1129, 0.1142, 0.1146, 0.1164, 0.1172, 0.1186, 0.1199, 0.1227, 0.1236, 0.1269, 0.1313 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | rise_constraint | a 49 | 0.0008095 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | fall_constraint | a 49 | 0.0008095 |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | rise_constraint | E 3, f 4 | 0.02742, 0.02913, 0.03093, 0.03819, 0.0444, 0.04715, 0.05008, 0.1001 |

Unseen points: every midpoint between adjacent indices of each table (both indices; index_1 alone for min_pulse_width), the value there the table's bilinear interpolation on its indices, as OpenSTA computes it; the same two runs at every one of them in every library, value - margin and value + margin at the loads that rule the entries around it (where each entry's value peaks over Q's load is the entries' runs' to establish). It measures whether the grid is fine enough for the criterion between its entries.

| temperature | cell | constraint | arc | midpoints checked / in the tables | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.13 (rise at (0.375, 0.875)) | 0.91 (fall at (1.25, 0.07)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.11 (rise at (0.07, 1.25)) | 0.73 (rise at (0.375, 0.875)) | pass |
| 25 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.15 (rise at (0.07)) | 0.82 (rise at (0.07)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | setup_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.14 (fall at (0.07, 0.19)) | 0.91 (fall at (1.25, 0.07)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | hold_falling | SLEEP_B->D | 72 / 72 | 72/72 | 72/72 | 1.10 (rise at (0.07, 1.25)) | 0.78 (rise at (0.375, 0.875)) | pass |
| 100 C | sky130_fd_sc_hd__lpflow_inputisolatch_1 | min_pulse_width | SLEEP_B->SLEEP_B | 6 / 6 | 6/6 | 6/6 | 1.14 (rise at (0.07)) | 0.84 (rise at (0.19)) | pass |

## 12. Planted faults

Copies of a library, each with one fault: the full set in lithe_sky130_fd_sc_hd__tt_025C_1v80, and in every other library one table entry just past the entry tolerance, on alternating sides. A fault is a text edit confined to one arc's timing group or one pin: the check that planted it runs on that arc or pin of the copy alone, with the verifier's own decks from the copy (every other arc's and pin's results are the library's own), and the checks that run no deck (OpenSTA's read, the lint, the coverage, Yosys, the latch path) on the whole copy. A fault is caught by failures its library itself does not have, on the planted arc, entry or pin; a failure anywhere else, or a verdict of the whole copy's checks that the library passes and the copy fails, is a false report. Faults planted inside a tolerance must raise nothing. Every point a fault touches is one the check simulates (points: touched / simulated, a probe taken from the library's own runs counted as simulated).

The copies' constraint probes: 4011 simulated, 5695 taken from the runs on the libraries (the same probe in a deck of the same context: stimulus, load, temperature, netlist, models, options and starting state).

| fault | check | library | change | expected | failures on the target | failures elsewhere | points | verdict |
|---|---|---|---|---|---|---|---|---|
| swap_rise_fall | entries | 25 C | cell_rise and cell_fall swapped on sky130_fd_sc_hd__lpflow_isobufsrc_1 SLEEP->X (negative_unate) | caught | 338 | 0 | 169 / 169 | pass |
| swap_edge_rise_fall | entries | 25 C | cell_rise and cell_fall swapped on sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->Q (rising_edge non_unate) | caught | 182 | 0 | 91 / 91 | pass |
| unit_1000 | entries | 25 C | cell_rise of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) multiplied by 1000 | caught | 169 | 0 | 169 / 169 | pass |
| sense_flipped | entries | 25 C | timing_sense of sky130_fd_sc_hd__lpflow_inputiso0p_1 A->X (positive_unate) flipped to negative_unate | caught | 672 | 0 | 169 / 169 | pass |
| near_entry | entries | 25 C | fall_transition (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at 25.0 C: 0.5788418000 -> 0.57971 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| inside_entry | entries | 25 C | fall_transition (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at 25.0 C: 0.5788418000 -> 0.579131 (0.5 x the allowed error) | clean | 0 | 0 | 1 / 1 | pass |
| near_entry_floor | entries | 25 C | cell_fall (11,2) of sky130_fd_sc_hd__lpflow_isobufsrc_8 SLEEP->X (negative_unate) at 25.0 C: 0.0012382700 -> 0.00122327 (-1.5 x the allowed error, the floor ruling) | caught | 1 | 0 | 1 / 1 | pass |
| near_entry_above_100C | entries | 100 C | cell_rise (11,11) of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X (positive_unate) at 100.0 C: 0.7856278000 -> 0.786806 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| cap_doubled | caps | 25 C | capacitance, rise_capacitance and fall_capacitance of sky130_fd_sc_hd__lpflow_clkinvkapwr_4 pin A doubled | caught | 3 | 0 | 1 / 1 | pass |
| near_cap | caps | 25 C | rise_capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin A: 0.0021538121 -> 0.00231535 (1.5 x the allowed error) | caught | 1 | 0 | 1 / 1 | pass |
| inside_cap | caps | 25 C | rise_capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_2 pin A: 0.0021538121 -> 0.00220766 (0.5 x the allowed error) | clean | 0 | 0 | 1 / 1 | pass |
| setup_hold_swapped | constraints | 25 C | setup_falling's tables of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D written under hold_falling and hold_falling's under setup_falling | caught | 341 | 0 | 196 / 196 | pass |
| setup_rise_fall_swapped | constraints | 25 C | rise_constraint and fall_constraint of sky130_fd_sc_hd__lpflow_inputisolatch_1 setup_falling SLEEP_B->D swapped | caught | 170 | 0 | 98 / 98 | pass |
| mpw_halved | constraints | 25 C | min_pulse_width (rise_constraint) of sky130_fd_sc_hd__lpflow_inputisolatch_1 pin SLEEP_B halved | caught | 13 | 0 | 7 / 7 | pass |
| setup_optimistic | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0080729167 -> -0.0155729 (-1.5 times its margin 0.005, optimistic: the run at value + margin fails) | caught | 1 | 0 | 1 / 1 | pass |
| setup_pessimistic | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0080729167 -> -0.000572917 (1.5 times its margin 0.005, pessimistic: the run at value - margin passes) | caught | 1 | 0 | 1 / 1 | pass |
| setup_inside | constraints | 25 C | setup_falling rise_constraint (0_0) of sky130_fd_sc_hd__lpflow_inputisolatch_1 SLEEP_B->D: -0.0080729167 -> -0.0105729 (-0.5 times its margin 0.005, inside the margin) | clean | 0 | 0 | 1 / 1 | pass |

## 13. Signed-off libraries

The libraries a user takes, in `out/lpflow_rc/signoff`: each library as verified, less every cell whose model misses an accuracy gate of the specification (the kit figures on the library's own netlist, OpenSTA's interpolation at points the tables never saw) in any library of the run. Every other figure must pass for anything to be signed off. A cell left out stays characterised and verified here, its errors measured; it is signed off when it passes.

| temperature | library | cells signed off | left out | every cell as verified | OpenSTA reads it | lint | verdict |
|---|---|---|---|---|---|---|---|
| 25 C | `out/lpflow_rc/signoff/lithe_sky130_fd_sc_hd__tt_025C_1v80.lib` | 5 | sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |
| 100 C | `out/lpflow_rc/signoff/lithe_sky130_fd_sc_hd__tt_100C_1v80.lib` | 5 | sky130_fd_sc_hd__lpflow_inputiso1n_1, sky130_fd_sc_hd__lpflow_isobufsrc_8 | yes | yes | yes | pass |

Left out, each with the accuracy gates its model misses (figure id, measured error, arc or pin, table, temperature):

- sky130_fd_sc_hd__lpflow_inputiso1n_1: kit_single_finger_rise 20.34% A->X rise_transition 25 C; kit_single_finger_rise 20.74% SLEEP_B->X rise_transition 25 C
- sky130_fd_sc_hd__lpflow_isobufsrc_8: kit_extracted 14.54% A->X rise_transition 25 C; kit_extracted 12.84% SLEEP->X rise_transition 25 C; kit_extracted 15.30% A->X rise_transition 100 C; kit_extracted 14.44% SLEEP->X rise_transition 100 C

## 14. Cache

This verify asked for 1397 deck(s): 0 ngspice run(s) (0 core-s), 1397 from the cache. A rerun of the same script makes none.

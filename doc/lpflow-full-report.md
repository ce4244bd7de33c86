# LITHE run summary

The full sweep's short report: `bin/lithe tests/cases/lpflow_full.tcl` from a fresh work
folder on the 8 cores of one machine at lib/ tree `12b275dfedb36362842c08c0b25fb563c8bb5f8f`,
2026-12-18 (the time per phase below: its summary.md, every section in full in its
report.md, not committed: 39 libraries' tables), then the job again at the tree this
report is made from, which adds the interpolation audit (`report_interpolation`, the
job's last line, doc/interpolation-audit/) and leaves characterisation and verify as
they were: its rerun, in the folders of a cold run at lib/ tree `12b275df` on this
machine, made no ngspice run and wrote the same bytes, and its summary gives every
section below but the cold time per phase. The budget (doc/specification.md, "Full
sweep budget") is 15 minutes to characterise and 30 to verify on 8 cores: both
missed, rows of tests/unmet.tsv; doc/bench.md says where the time goes.

Made from: lib/ tree `eeafaaa763bdc389f4539d42897b477241ab8d89` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `136c6d4acdd20305a4c7e4ec0337b614bd3e0ee1eb8a6c7adce3d2bc0c3908ed`), job `tests/cases/lpflow_full.tcl` (sha256 `69a7553435aaf6f7da85fb2ae7b5d8c8dcc7a8439a409a5761b19a72b32ff838`).

Libraries in `out/lpflow_full`: 39, -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150 C. Verdict: every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries (sky130_fd_sc_hd__lpflow_isobufsrc_8). Every section in full: `out/lpflow_full/report.md`.

Signed-off libraries: `out/lpflow_full/signoff`.

- left out of the signed-off libraries: sky130_fd_sc_hd__lpflow_isobufsrc_8: kit_extracted 21.79% A->X rise_transition 25 C; kit_extracted 21.25% SLEEP->X rise_transition 25 C; kit_extracted 22.98% A->X rise_transition 100 C; kit_extracted 21.74% SLEEP->X rise_transition 100 C

## Time per phase

Each phase of the job in this process: its wall time, the ngspice runs it made and their core-seconds, the decks the cache answered, the ngspice processes it ran at once (cores) and the machine's 1-minute load average (at its start, its end, and the highest at any of its progress lines).

| phase | wall | ngspice runs | decks from the cache | ngspice core-s | cores | load average at start / end / highest |
|---|---|---|---|---|---|---|
| characterize | 4619.9 s (77.0 min) | 15717 | 0 | 29142.9 | 8 | 1.19 / 6.31 / 8.38 |
| write_liberty | 0.2 s (0.0 min) | 0 | 0 | 0.0 | 8 | 6.31 / 6.31 / 6.31 |
| verify | 2862.5 s (47.7 min) | 16898 | 22699 | 19148.9 | 8 | 6.31 / 2.18 / 8.49 |
| all | 7482.5 s (124.7 min) | 32615 | 22699 | 48291.7 | | |

## Temperatures

Per library: whether it extrapolates the models (>= 125 C) and says so; the table entries, midpoints and random points checked against the verifier's runs (worst share of the bound: at most 1 passes); the latch's constraint entries and midpoints checked by the criterion (worst share at value - margin, which must exceed 1, and at value + margin, at most 1); whether OpenSTA reads the library and its signed-off copy; its figures passed.

| temperature | library | extrapolation of the models | marked in the library | entries checked / in the tables | worst entry share | midpoints checked / in the tables | worst midpoint share | constraint entries checked / in the tables | constraint midpoints checked / in the tables | worst constraint share at - margin / + margin | OpenSTA reads it | OpenSTA reads the signed-off library | figures passed / all | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | lithe_sky130_fd_sc_hd__tt_n40C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.90 | 203 / 203 | 150 / 150 | 1.06 / 0.92 | pass | pass | 76 / 76 | pass |
| -35 C | lithe_sky130_fd_sc_hd__tt_n35C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.90 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| -30 C | lithe_sky130_fd_sc_hd__tt_n30C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.89 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| -25 C | lithe_sky130_fd_sc_hd__tt_n25C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.88 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| -20 C | lithe_sky130_fd_sc_hd__tt_n20C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.86 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| -15 C | lithe_sky130_fd_sc_hd__tt_n15C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.85 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| -10 C | lithe_sky130_fd_sc_hd__tt_n10C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.83 | 203 / 203 | 150 / 150 | 1.06 / 0.92 | pass | pass | 76 / 76 | pass |
| -5 C | lithe_sky130_fd_sc_hd__tt_n05C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.82 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| 0 C | lithe_sky130_fd_sc_hd__tt_000C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.80 | 203 / 203 | 150 / 150 | 1.06 / 0.91 | pass | pass | 76 / 76 | pass |
| 5 C | lithe_sky130_fd_sc_hd__tt_005C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.79 | 203 / 203 | 150 / 150 | 1.06 / 0.91 | pass | pass | 76 / 76 | pass |
| 10 C | lithe_sky130_fd_sc_hd__tt_010C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.78 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 15 C | lithe_sky130_fd_sc_hd__tt_015C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.77 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 20 C | lithe_sky130_fd_sc_hd__tt_020C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.77 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.07 / 0.92 | pass | pass | 122 / 124 (2 missed by the cells left out) | pass |
| 30 C | lithe_sky130_fd_sc_hd__tt_030C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.08 / 0.91 | pass | pass | 76 / 76 | pass |
| 35 C | lithe_sky130_fd_sc_hd__tt_035C_1v80 | no | no pass | 5816 / 5816 | 0.05 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.08 / 0.91 | pass | pass | 76 / 76 | pass |
| 40 C | lithe_sky130_fd_sc_hd__tt_040C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 45 C | lithe_sky130_fd_sc_hd__tt_045C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.75 | 203 / 203 | 150 / 150 | 1.08 / 0.91 | pass | pass | 76 / 76 | pass |
| 50 C | lithe_sky130_fd_sc_hd__tt_050C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.75 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 55 C | lithe_sky130_fd_sc_hd__tt_055C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.74 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 60 C | lithe_sky130_fd_sc_hd__tt_060C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.73 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 65 C | lithe_sky130_fd_sc_hd__tt_065C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.72 | 203 / 203 | 150 / 150 | 1.09 / 0.90 | pass | pass | 76 / 76 | pass |
| 70 C | lithe_sky130_fd_sc_hd__tt_070C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.71 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 75 C | lithe_sky130_fd_sc_hd__tt_075C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.71 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 80 C | lithe_sky130_fd_sc_hd__tt_080C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.70 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 85 C | lithe_sky130_fd_sc_hd__tt_085C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.69 | 203 / 203 | 150 / 150 | 1.10 / 0.90 | pass | pass | 76 / 76 | pass |
| 90 C | lithe_sky130_fd_sc_hd__tt_090C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.68 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 95 C | lithe_sky130_fd_sc_hd__tt_095C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.67 | 203 / 203 | 150 / 150 | 1.08 / 0.90 | pass | pass | 76 / 76 | pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.66 | 203 / 203 | 150 / 150 | 1.10 / 0.90 | pass | pass | 122 / 124 (2 missed by the cells left out) | pass |
| 105 C | lithe_sky130_fd_sc_hd__tt_105C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.64 | 203 / 203 | 150 / 150 | 1.10 / 0.90 | pass | pass | 76 / 76 | pass |
| 110 C | lithe_sky130_fd_sc_hd__tt_110C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.63 | 203 / 203 | 150 / 150 | 1.11 / 0.90 | pass | pass | 76 / 76 | pass |
| 115 C | lithe_sky130_fd_sc_hd__tt_115C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.62 | 203 / 203 | 150 / 150 | 1.10 / 0.90 | pass | pass | 76 / 76 | pass |
| 120 C | lithe_sky130_fd_sc_hd__tt_120C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.61 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 125 C | lithe_sky130_fd_sc_hd__tt_125C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.60 | 203 / 203 | 150 / 150 | 1.10 / 0.90 | pass | pass | 76 / 76 | pass |
| 130 C | lithe_sky130_fd_sc_hd__tt_130C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.59 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 135 C | lithe_sky130_fd_sc_hd__tt_135C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.58 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 140 C | lithe_sky130_fd_sc_hd__tt_140C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.57 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 145 C | lithe_sky130_fd_sc_hd__tt_145C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.56 | 203 / 203 | 150 / 150 | 1.09 / 0.90 | pass | pass | 76 / 76 | pass |
| 150 C | lithe_sky130_fd_sc_hd__tt_150C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.56 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |

Figures of the run as a whole (LVS, netlists, models, planted faults): 70 / 70 passed.

## Cache

This verify asked for 39597 deck(s): 0 ngspice run(s) (0 core-s), 39597 from the cache.

## Rerun

The same command at lib/ tree `eeafaaa7` (the Made from line above), in the folders of
a cold run of the job at lib/ tree `12b275df` on this machine (2026-12-19, its 8 cores
shared with a cold run of the rc job: characterize 97.9 minutes and verify 54.8, the
same 15717 and 16898 ngspice runs as the run above): no ngspice run, every deck from
the cache, and 39 of 39 libraries byte-identical to that cold run's, as are the 39
signed-off libraries (cmp of each). Its characterisation's 20.8 minutes here are its
work between the searches' rounds, with no simulation; the audit after verify
(doc/interpolation-audit/) took under a minute and is in no phase.

## Time per phase, rerun

Each phase of the job in this process: its wall time, the ngspice runs it made and their core-seconds, the decks the cache answered, the ngspice processes it ran at once (cores) and the machine's 1-minute load average (at its start, its end, and the highest at any of its progress lines).

| phase | wall | ngspice runs | decks from the cache | ngspice core-s | cores | load average at start / end / highest |
|---|---|---|---|---|---|---|
| characterize | 1248.8 s (20.8 min) | 0 | 15717 | 0.0 | 8 | 0.43 / 0.93 / 2.5 |
| write_liberty | 0.3 s (0.0 min) | 0 | 0 | 0.0 | 8 | 0.93 / 0.93 / 0.93 |
| verify | 724.6 s (12.1 min) | 0 | 39597 | 0.0 | 8 | 0.93 / 0.96 / 1.03 |
| all | 1973.7 s (32.9 min) | 0 | 55314 | 0.0 | | |

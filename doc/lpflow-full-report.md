# LITHE run summary

The full sweep's short report: `bin/lithe tests/cases/lpflow_full.tcl`, 8 ngspice
processes at once pinned to 6 of the 8 cores of one machine (`LITHE_JOBS=8 taskset -c
2-7`). Its cold run, from a fresh work folder at lib/ tree `7df0a626` (2026-12-21),
gives the time per phase below (its summary.md; every section in full in its
report.md, not committed: 39 libraries' tables). The lib/ tree named below keeps
what was read of a file in one store and the interpolation audit's arithmetic in one
place, and leaves every deck as it was: the job again at this tree in the same folders
(section "Rerun") made no ngspice run and wrote the same files, and its figures and
tables are the ones below. Its last two commands are the
interpolation audit (doc/interpolation-audit/) and the monitor against the timed paths
(doc/monitor-full/). The other two cores ran the rc job (its first 26 minutes) and then
CI on a clean clone (the next 32); the six the sweep had it did not share. The budget
(doc/specification.md, "Full sweep budget") is 15 minutes to characterise and 30 to
verify on 8 cores: both missed, on 6, rows of tests/unmet.tsv; doc/bench.md says where
the time goes.

Made from: lib/ tree `fd80f4b15f067dc7e4c6d162d3faa0cc39222c96` (as `git rev-parse HEAD:lib` names it), specification `spec/bounds.tcl` (sha256 `bb4b420b4dd873f4572cee0dd4f544f107bd2445be132318e84b9385b1f0b35a`), job `tests/cases/lpflow_full.tcl` (sha256 `4f4ceb05b9dcf136287169fef7fd8b35064c94b275c852a20a329804d825eb7d`).

Libraries in `out/lpflow_full`: 39, -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125 130 135 140 145 150 C. Verdict: every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries (sky130_fd_sc_hd__lpflow_isobufsrc_8). Every section in full: `out/lpflow_full/report.md`.

Signed-off libraries: `out/lpflow_full/signoff`.

- left out of the signed-off libraries: sky130_fd_sc_hd__lpflow_isobufsrc_8: kit_extracted 21.79% A->X rise_transition 25 C; kit_extracted 21.25% SLEEP->X rise_transition 25 C; kit_extracted 22.98% A->X rise_transition 100 C; kit_extracted 21.74% SLEEP->X rise_transition 100 C

## Time per phase

The cold run (lib/ tree `7df0a626`, 2026-12-21). 
Each phase of the job in this process: its wall time, the ngspice runs it made and their core-seconds, the decks the cache answered, the ngspice processes it ran at once (cores) and the machine's 1-minute load average (at its start, its end, and the highest at any of its progress lines).

| phase | wall | ngspice runs | decks from the cache | ngspice core-s | cores | load average at start / end / highest |
|---|---|---|---|---|---|---|
| characterize | 2092.8 s (34.9 min) | 8102 | 0 | 14098.6 | 8 | 0.82 / 8.01 / 10.16 |
| write_liberty | 0.6 s (0.0 min) | 0 | 0 | 0.0 | 8 | 8.01 / 8.01 / 8.01 |
| verify | 2254.1 s (37.6 min) | 16194 | 505 | 16239.9 | 8 | 8.01 / 2.66 / 10.54 |
| all | 4347.5 s (72.5 min) | 24296 | 505 | 30338.5 | | |

## Temperatures

Per library: whether it extrapolates the models (>= 125 C) and says so; the table entries, midpoints and random points checked against the verifier's runs (worst share of the bound: at most 1 passes); the latch's constraint entries and midpoints checked by the criterion (worst share at value - margin, which must exceed 1, and at value + margin, at most 1); whether OpenSTA reads the library and its signed-off copy; its figures passed.

| temperature | library | extrapolation of the models | marked in the library | entries checked / in the tables | worst entry share | midpoints checked / in the tables | worst midpoint share | constraint entries checked / in the tables | constraint midpoints checked / in the tables | worst constraint share at - margin / + margin | OpenSTA reads it | OpenSTA reads the signed-off library | figures passed / all | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -40 C | lithe_sky130_fd_sc_hd__tt_n40C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.90 | 203 / 203 | 150 / 150 | 1.06 / 0.92 | pass | pass | 76 / 76 | pass |
| -35 C | lithe_sky130_fd_sc_hd__tt_n35C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.90 | 203 / 203 | 150 / 150 | 1.06 / 0.92 | pass | pass | 76 / 76 | pass |
| -30 C | lithe_sky130_fd_sc_hd__tt_n30C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.89 | 203 / 203 | 150 / 150 | 1.07 / 0.93 | pass | pass | 76 / 76 | pass |
| -25 C | lithe_sky130_fd_sc_hd__tt_n25C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.88 | 203 / 203 | 150 / 150 | 1.07 / 0.93 | pass | pass | 76 / 76 | pass |
| -20 C | lithe_sky130_fd_sc_hd__tt_n20C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.86 | 203 / 203 | 150 / 150 | 1.07 / 0.94 | pass | pass | 76 / 76 | pass |
| -15 C | lithe_sky130_fd_sc_hd__tt_n15C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.85 | 203 / 203 | 150 / 150 | 1.06 / 0.93 | pass | pass | 76 / 76 | pass |
| -10 C | lithe_sky130_fd_sc_hd__tt_n10C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.83 | 203 / 203 | 150 / 150 | 1.06 / 0.93 | pass | pass | 76 / 76 | pass |
| -5 C | lithe_sky130_fd_sc_hd__tt_n05C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.82 | 203 / 203 | 150 / 150 | 1.07 / 0.94 | pass | pass | 76 / 76 | pass |
| 0 C | lithe_sky130_fd_sc_hd__tt_000C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.80 | 203 / 203 | 150 / 150 | 1.07 / 0.93 | pass | pass | 76 / 76 | pass |
| 5 C | lithe_sky130_fd_sc_hd__tt_005C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.79 | 203 / 203 | 150 / 150 | 1.06 / 0.93 | pass | pass | 76 / 76 | pass |
| 10 C | lithe_sky130_fd_sc_hd__tt_010C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.78 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 15 C | lithe_sky130_fd_sc_hd__tt_015C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.77 | 203 / 203 | 150 / 150 | 1.05 / 0.92 | pass | pass | 76 / 76 | pass |
| 20 C | lithe_sky130_fd_sc_hd__tt_020C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.77 | 203 / 203 | 150 / 150 | 1.08 / 0.92 | pass | pass | 76 / 76 | pass |
| 25 C | lithe_sky130_fd_sc_hd__tt_025C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.08 / 0.92 | pass | pass | 122 / 124 (2 missed by the cells left out) | pass |
| 30 C | lithe_sky130_fd_sc_hd__tt_030C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.07 / 0.91 | pass | pass | 76 / 76 | pass |
| 35 C | lithe_sky130_fd_sc_hd__tt_035C_1v80 | no | no pass | 5816 / 5816 | 0.05 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.08 / 0.91 | pass | pass | 76 / 76 | pass |
| 40 C | lithe_sky130_fd_sc_hd__tt_040C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.76 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 45 C | lithe_sky130_fd_sc_hd__tt_045C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.75 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 50 C | lithe_sky130_fd_sc_hd__tt_050C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.75 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 55 C | lithe_sky130_fd_sc_hd__tt_055C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.74 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 60 C | lithe_sky130_fd_sc_hd__tt_060C_1v80 | no | no pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.73 | 203 / 203 | 150 / 150 | 1.09 / 0.92 | pass | pass | 76 / 76 | pass |
| 65 C | lithe_sky130_fd_sc_hd__tt_065C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.72 | 203 / 203 | 150 / 150 | 1.09 / 0.92 | pass | pass | 76 / 76 | pass |
| 70 C | lithe_sky130_fd_sc_hd__tt_070C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.71 | 203 / 203 | 150 / 150 | 1.08 / 0.90 | pass | pass | 76 / 76 | pass |
| 75 C | lithe_sky130_fd_sc_hd__tt_075C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.71 | 203 / 203 | 150 / 150 | 1.08 / 0.90 | pass | pass | 76 / 76 | pass |
| 80 C | lithe_sky130_fd_sc_hd__tt_080C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.70 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 85 C | lithe_sky130_fd_sc_hd__tt_085C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.69 | 203 / 203 | 150 / 150 | 1.09 / 0.90 | pass | pass | 76 / 76 | pass |
| 90 C | lithe_sky130_fd_sc_hd__tt_090C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.68 | 203 / 203 | 150 / 150 | 1.07 / 0.90 | pass | pass | 76 / 76 | pass |
| 95 C | lithe_sky130_fd_sc_hd__tt_095C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.67 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 100 C | lithe_sky130_fd_sc_hd__tt_100C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.66 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 122 / 124 (2 missed by the cells left out) | pass |
| 105 C | lithe_sky130_fd_sc_hd__tt_105C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.64 | 203 / 203 | 150 / 150 | 1.10 / 0.91 | pass | pass | 76 / 76 | pass |
| 110 C | lithe_sky130_fd_sc_hd__tt_110C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.63 | 203 / 203 | 150 / 150 | 1.09 / 0.91 | pass | pass | 76 / 76 | pass |
| 115 C | lithe_sky130_fd_sc_hd__tt_115C_1v80 | no | no pass | 5816 / 5816 | 0.02 | 1304 / 1304 | 0.62 | 203 / 203 | 150 / 150 | 1.08 / 0.90 | pass | pass | 76 / 76 | pass |
| 120 C | lithe_sky130_fd_sc_hd__tt_120C_1v80 | no | no pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.61 | 203 / 203 | 150 / 150 | 1.09 / 0.90 | pass | pass | 76 / 76 | pass |
| 125 C | lithe_sky130_fd_sc_hd__tt_125C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.60 | 203 / 203 | 150 / 150 | 1.09 / 0.90 | pass | pass | 76 / 76 | pass |
| 130 C | lithe_sky130_fd_sc_hd__tt_130C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.59 | 203 / 203 | 150 / 150 | 1.08 / 0.90 | pass | pass | 76 / 76 | pass |
| 135 C | lithe_sky130_fd_sc_hd__tt_135C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.58 | 203 / 203 | 150 / 150 | 1.08 / 0.91 | pass | pass | 76 / 76 | pass |
| 140 C | lithe_sky130_fd_sc_hd__tt_140C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.03 | 1304 / 1304 | 0.57 | 203 / 203 | 150 / 150 | 1.07 / 0.90 | pass | pass | 76 / 76 | pass |
| 145 C | lithe_sky130_fd_sc_hd__tt_145C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.56 | 203 / 203 | 150 / 150 | 1.06 / 0.91 | pass | pass | 76 / 76 | pass |
| 150 C | lithe_sky130_fd_sc_hd__tt_150C_1v80 | yes (>= 125 C) | yes pass | 5816 / 5816 | 0.04 | 1304 / 1304 | 0.56 | 203 / 203 | 150 / 150 | 1.05 / 0.90 | pass | pass | 76 / 76 | pass |

Figures of the run as a whole (LVS, netlists, models, planted faults): 70 / 70 passed.

## Cache

The cold run's verify asked for 16699 deck(s): 16194 ngspice run(s) (16240 core-s), 505 from the cache.

## Rerun

The same command at the lib/ tree named above (2026-12-21), in the folders and work
folder of the cold run, beside the main job's and the monitor's runs on the same cores:
no ngspice run in characterize or verify, every deck from the cache, and
39 of 39 libraries byte-identical to the cold run's, as are the 39 signed-off libraries (cmp of
each), the interpolation audit's points and plots, and its report and the monitor's but
for their Made-from lines: 156 of 156 path delays within 10% (doc/monitor-full/). The
audit and the monitor after verify are in no phase. The run record beside the libraries
(manifest.dict) names the same 8102 decks behind the 39 libraries' tables as the cold
run's, with the same hashes, each now marked from the cache.

## Time per phase, rerun

Each phase of the job in this process: its wall time, the ngspice runs it made and their core-seconds, the decks the cache answered, the ngspice processes it ran at once (cores) and the machine's 1-minute load average (at its start, its end, and the highest at any of its progress lines).

| phase | wall | ngspice runs | decks from the cache | ngspice core-s | cores | load average at start / end / highest |
|---|---|---|---|---|---|---|
| characterize | 113.0 s (1.9 min) | 0 | 8102 | 0.0 | 8 | 3.04 / 5.54 / 5.89 |
| write_liberty | 0.6 s (0.0 min) | 0 | 0 | 0.0 | 8 | 5.54 / 5.54 / 5.54 |
| verify | 191.8 s (3.2 min) | 0 | 16699 | 0.0 | 8 | 5.54 / 3.87 / 5.54 |
| all | 305.3 s (5.1 min) | 0 | 24801 | 0.0 | | |

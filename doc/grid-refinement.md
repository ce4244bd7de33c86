# Choosing the grid: how much refinement OpenSTA's interpolation needs

OpenSTA interpolates a delay table bilinearly between its indices. Measured on the six
combinational lpflow cells (extracted netlists, all ten arcs) at -40 and 150 C, the
extremes of the sweep: OpenSTA's value from each library at every midpoint of the grid
(arithmetic midpoints of adjacent input transitions x adjacent loads) against a direct
transistor run there. Share = |STA - SPICE| / max(5% of SPICE, 2 ps); above 1 misses.
`-refine {n1 n2}` keeps every kit index and inserts n1 (n2) geometric points into each
input-transition (load) interval.

| refine | grid | midpoints per table | tables that miss | worst share | where |
|---|---|---|---|---|---|
| {0 0} (the kit's) | 7 x 7 | 36 | 6 | 2.77 | isobufsrc_8 SLEEP->X cell_fall, -40 C, 1.075 ns, 9.6 fF |
| {1 0} | 13 x 7 | 72 | 4 | 1.41 | isobufsrc_8 SLEEP->X cell_fall, -40 C, 1.244 ns, 9.6 fF |
| {2 0} | 19 x 7 | 108 | 2 | 1.20 | isobufsrc_8 SLEEP->X cell_fall, -40 C, 1.318 ns, 29.5 fF |
| {1 1} | 13 x 13 | 144 | 0 | 0.90 | isobufsrc_8 SLEEP->X cell_fall, -40 C, 1.244 ns, 11.4 fF |

Every miss lies in the slowest input-transition interval (0.65-1.5 ns in the kit's
indices), on delays, where the output switches while a slow input still ramps and the
delay bends in both input transition and load; transitions never missed. Refining the
input transition alone is not enough: at {2 0} the misses sit between loads 3.3 times
apart. `{1 1}` is the smallest uniform refinement that meets the bound everywhere; the
main job (tests/cases/lpflow.tcl) keeps it for the cells without a per-interval study
and gives the others the per-cell grids below. Every CI run checks them again: the CI sample
(tests/cases/ci_sample.tcl) holds isobufsrc_8 and checks every midpoint of every arc
at all five temperatures, with seeded random points besides the midpoints (the
sign-off report, doc/lpflow-report.md, the section on OpenSTA's interpolation: worst share 0.90 at -40 C, the
point above).

The relative errors of isobufsrc_8 SLEEP->X cell_fall look large at slow inputs and
light loads (up to 233% at 150 C on the kit's grid) because the delay there is near
zero (2.9 ps at 1.075 ns, 1 fF, -40 C); the 2 ps floor is what bounds those points.

## Per-cell grids: points only where the tables bend

`{1 1}` is the smallest *uniform* refinement; more than half of its inserted points (23
of 42 in the CI sample) sit where the tables are nearly linear. `-refine` also takes, per index, a list of counts, one per interval of
the kit's index (`-refine {{0 0 1 1 1 1} {0 0 1 1 1 1}}`: a point into the four slower
input-transition intervals and the four heavier load intervals only). The aim: no
temperature's worst share above the uniform grid's, which is isobufsrc_8 SLEEP->X
cell_fall at 1.244 ns in every library of the CI sample (0.897, 0.765, 0.655, 0.600,
0.559 at -40, 25, 100, 125, 150 C).

**The estimate.** Dropping an inserted point doubles an interval; linear interpolation's
error grows with the square of the interval, so the rule of thumb is 4 x the worst share
today in that strip. Against the run below it is an upper bound everywhere but far too
pessimistic: the merged strips' worst shares came out 0.20-0.90 of it (median 0.42, 23
strips x 5 temperatures), because a strip's worst error often lies along the other
index, which the merge leaves alone (the latch's slew strips: 0.24-0.37 of it). By that
rule alone only 8 of the 23 points dropped below would have gone. What decided instead:
the dropped grid's tables are the uniform run's entries at its indices, so OpenSTA's
value at any point is the bilinear interpolation of those entries; SPICE is the
uniform run's at the random points (the same on any grid) and at the midpoints both grids
share; at a merged cell's midpoint it is a cubic through the 4 x 4 nearest entries,
corrected by the cubic's residual at the uniform run's midpoints around it. A point was
dropped where this kept every point the drop changes at least 0.05 below the
temperature's limit. Against the run: each cell's worst share within 0.015 of the prediction; per
point a mean error of 0.002 and 90% within 0.004, the worst 0.10 low (0.37 predicted,
0.48 run, isobufsrc_8 rise_transition at 0.154 ns, 3.1 fF, 25 C). `bench/grid_study.tcl`
makes the prediction from a verified uniform run's out folder and work folder, running
nothing.

**The grids** (1: the interval keeps its inserted point):

| cell | -refine | grid | entries per table | kept because (predicted worst share if dropped) |
|---|---|---|---|---|
| clkinvkapwr_4 | `{{0 0 1 1 1 1} {0 0 1 1 1 1}}` | 11 x 11 | 169 -> 121 | slew above 0.053 ns: 0.598 at 150 C and more; load above 0.0058 pF: up to 1.05 |
| inputiso1n_1 | `{{0 0 0 0 1 1} 0}` | 9 x 7 | 169 -> 63 | slew 0.28-0.65 ns: 0.526 at 150 C, too near 0.559; above: 0.74 at 100 C |
| isobufsrc_8 | `{{0 1 1 1 1 1} {0 0 1 1 1 1}}` | 12 x 11 | 169 -> 132 | slew above 0.023 ns: 0.632 at 150 C and more; load above 0.0047 pF: up to 1.40 |
| inputisolatch_1 (D->Q, SLEEP_B->Q) | `{0 0}` (the kit's) | 7 x 7 | 91 -> 49 | - |

The latch's delays are nearly linear in the input transition; their worst error lies
along the load index, which `{1 0}` never refined. Per library the CI sample's delay
tables hold 477 entries per table kind instead of 858 (four kinds, five libraries: 9540
entries instead of 17160, 44% fewer); the characterisation's first batch 335 decks
instead of 450, the verify 971 + 3042 (planted faults) instead of 1201 + 3870.

**The run.** The CI sample's job with the lines above, characterize, write_liberty and
verify at the five temperatures, lib/ tree `441f22f5adf19ad38912d88934c6a80a4d534b15`
(as the report names it: `git rev-parse HEAD:lib` `00ab036156c3e14d6abe072f66a3da555b610066`
with uncommitted changes, this change to set_grid and the runner's per-procedure cost
profile), against the uniform run of the same job at lib/ tree
`34fdb1f3f64d654c2aa557915b7c32fb674d86ab` (the same without the set_grid change), two
ngspice jobs; the candidate's work folder started from the uniform run's cache (a deck of
the same text is the same run). Worst share, uniform -> per-cell:

| cell | -40 C | 25 C | 100 C | 125 C | 150 C |
|---|---|---|---|---|---|
| clkinvkapwr_4 | 0.567 -> 0.751 | 0.405 -> 0.606 | 0.364 -> 0.436 | 0.369 -> 0.446 | 0.378 -> 0.462 |
| inputiso1n_1 | 0.183 -> 0.364 | 0.293 -> 0.399 | 0.215 -> 0.422 | 0.215 -> 0.425 | 0.216 -> 0.426 |
| inputisolatch_1 | 0.369 -> 0.512 | 0.379 -> 0.556 | 0.415 -> 0.524 | 0.405 -> 0.507 | 0.387 -> 0.495 |
| isobufsrc_8 | 0.897 -> 0.897 | 0.765 -> 0.765 | 0.655 -> 0.655 | 0.600 -> 0.600 | 0.559 -> 0.559 |
| **worst** | **0.897 -> 0.897** | **0.765 -> 0.765** | **0.655 -> 0.655** | **0.600 -> 0.600** | **0.559 -> 0.559** |

Each temperature's worst is the same point with the same value (isobufsrc_8 keeps every
point around it). The report's 327 figures pass and fail as in the uniform run: the
same two fail (isobufsrc_8's kit agreement on its extracted netlist at
25 and 100 C, which leaves it out of the signed-off libraries either way). The least
margin is the latch at 150 C (0.495 against 0.559). isobufsrc_8's A->X arc, which the CI
sample leaves to the main job but which shares its cell's grid, was run on both grids
at -40 and 150 C (the cell alone with both arcs, the same lib/ tree): worst share 0.24
and 0.14 on either grid, 0.20 and 0.12 in the merged strips. The main job's other cells
(isobufsrc_1, inputiso0p_1, clkbufkapwr_2) have no per-point shares; they keep `{1 1}`
until a verified uniform run of the main job gives them some.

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
apart. `{1 1}` is the smallest refinement that meets the bound everywhere, so the main
job (tests/cases/lpflow.tcl) uses it. Every CI run checks it again: the CI sample
(tests/cases/ci_sample.tcl) holds isobufsrc_8 and checks every midpoint of every arc
at all five temperatures, with seeded random points besides the midpoints (the
sign-off report, doc/lpflow-report.md, the section on OpenSTA's interpolation: worst share 0.90 at -40 C, the
point above).

The relative errors of isobufsrc_8 SLEEP->X cell_fall look large at slow inputs and
light loads (up to 233% at 150 C on the kit's grid) because the delay there is near
zero (2.9 ps at 1.075 ns, 1 fF, -40 C); the 2 ps floor is what bounds those points.

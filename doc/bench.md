# Characterisation benchmark

`tclsh bench/characterize.tcl` on the main job's cells, arcs and grid (six lpflow cells,
ten arcs, 13x13 grid, pin capacitance decks) at 25 C, 6 ngspice processes on 6 of the
machine's 8 cores (`LITHE_JOBS=6 taskset -c 2-7`), 2026-12-16:

```
cells: 6, arcs: 10, temperatures: 25
cores used: 6 (LITHE_JOBS or nproc)
cold: 1690 delay grid points (2 edges each) and the pin capacitance decks, 140 decks, 314.4 core-s, 63.8 s wall
points per core-second: 5.38
decks per core-second: 0.445
ngspice start-up per deck: 0.13 s; ratio to the pure-analysis bound: 0.94
warm rerun: 140 decks, 140 from cache, 0 runs, hit ratio 1.00, 2.37 s wall
```

The same definition before the per-point stop and time step (each transient ran to a
fixed stop time at a 1 ps step): 2.25 points per core-second. A transient now ends once
the output is 2% of the swing past its last trip point, and its largest step follows the
output's swing at the row's previous load (1/800 of it, between 1 and 10 ps); entries
stay within 5.3% of the verifier's 0.1% tolerance of a 1 ps run (doc/lpflow-report.md,
section 5). The model include, trimmed to the models a netlist uses, keeps the start-up
to 6% of the run.

# Characterisation benchmark

`tclsh bench/characterize.tcl` on the main job's cells, arcs and grids (seven lpflow
cells: the six combinational on 13x13, the latch's two delay arcs on 13x7 and its
setup, hold and pulse-width tables on 7x7; pin capacitance decks) at 25 C, 6 ngspice
processes on 6 of the machine's 8 cores (`LITHE_JOBS=6 taskset -c 2-7`, a CI run on
the other two), 2026-12-17:

```
cells: 7, arcs: 15, temperatures: 25
cores used: 6 (LITHE_JOBS or nproc)
cold, delay tables: 1872 delay grid points (2 edges each) and the pin capacitance decks, 168 decks, 349.3 core-s, 64.7 s wall
points per core-second: 5.36
decks per core-second: 0.481
ngspice start-up per deck: 0.13 s; ratio to the pure-analysis bound: 0.94
cold, latch constraints: 203 entries by bisection (14 probes each), 72 decks in 13 rounds, 215.4 core-s, 54.3 s wall
entries per core-second: 0.942; probes per core-second: 13.19; ratio to the pure-analysis bound: 0.96
warm rerun: 240 decks, 240 from cache, 0 runs, hit ratio 1.00, 6.42 s wall
```

The same run an hour earlier, with the machine otherwise idle but for another CI run,
gave 4.70 points per core-second: the figure moves by some 10% with the load on the
memory the cores share. The latch's delay arcs cost about twice a combinational arc
per point: each transient first sets the latch's state (2 ns to settle after each
preparing edge, doc/latch-criterion.md). A constraint probe is one transient that ends
1 ns after its last edge, at steps of at most 5 ps; 12 halvings by count give 1.5 ps
or better on brackets of up to 6.3 ns.

The same definition before the per-point stop and time step (each transient ran to a
fixed stop time at a 1 ps step): 2.25 points per core-second. A transient now ends once
the output is 2% of the swing past its last trip point, and its largest step follows the
output's swing at the row's previous load (1/800 of it, between 1 and 10 ps); entries
stay within 5.3% of the verifier's 0.1% tolerance of a 1 ps run (doc/lpflow-report.md,
section 5). The model include, trimmed to the models a netlist uses, keeps the start-up
to 6% of the run.

# Characterisation benchmark

`tclsh bench/characterize.tcl` on the main job's cells, arcs and grids (seven lpflow
cells: the six combinational on 13x13, the latch's two delay arcs on 13x7 and its
setup, hold and pulse-width tables on 7x7; pin capacitance decks) at 25 C, 6 ngspice
processes on 6 of the machine's 8 cores (`LITHE_JOBS=6 taskset -c 2-7`, a CI run on
the other two), 2026-12-17:

```
cells: 7, arcs: 15, temperatures: 25
cores used: 6 (LITHE_JOBS or nproc)
cold, delay tables: 1872 delay grid points (2 edges each) and the pin capacitance decks, 168 decks, 254.7 core-s, 47.2 s wall
points per core-second: 7.35
decks per core-second: 0.660
ngspice start-up per deck: 0.18 s; ratio to the pure-analysis bound: 0.88
cold, latch constraints: 203 entries by bisection (14 probes each), 41 decks in 13 rounds, 175.6 core-s, 76.1 s wall
entries per core-second: 1.156; probes per core-second: 16.19; ratio to the pure-analysis bound: 0.96
warm rerun: 209 decks, 209 from cache, 0 runs, hit ratio 1.00, 4.30 s wall
```

The same run before three changes, each measured before it was kept, gave 5.36 points
per core-second (349.3 core-s for the delay tables):

- The fingers of a wide transistor (devices that are the same in every respect but
  their name) are one device with m=N in the simulated netlist: isobufsrc_8's 36
  transistors are 16, its decks 2.4 times faster, every measure the same to the 7
  digits ngspice prints (lib/lithe/extract.tcl).
- Pin capacitance transients step at most 1/100 of the input ramp (between 1 and
  10 ps) instead of 1 ps: every pin of isobufsrc_8, inputiso1n_1 and inputisolatch_1
  moves by at most 0.02%, at 2.3 times fewer core-seconds
  (lib/lithe/procedures/pin_cap.tcl).
- A deck's cache key and a cache entry's check hash their text with one sha256sum
  process per 400 decks instead of one per deck: an all-cached verify of the CI
  sample takes 57 s instead of 115 s on two cores.

The verifier's setup, hold and pulse-width probes step at most 5 ps, as the
characteriser's (2 ps before: the same verdict on all 706 probes of every entry and
midpoint at -40 and 150 C, 2.4 times fewer core-seconds).

Measured and not kept: a larger time step in the verifier's entry decks (1/800 of the
output's swing, as the characteriser's, instead of 1 ps: 13% fewer core-seconds, worst
entry 0.13 of the tolerance, less than the gain is worth); a shorter settle after the
latch's data moves while closed (0.5 ns instead of 2: the opening delay 0.29% off);
ITP steps in place of bisection for setup, hold and pulse width (fewer probes in
theory, but its probes sit near the criterion's edge, where the latch resolves
slowly: 225 core-s at 25 C against 173, with most searches still running at their
last round).

The figure moves by some 10% with the load on the memory the cores share. The
latch's delay arcs cost about twice a combinational arc per point: each transient
first sets the latch's state (2 ns to settle after each preparing edge,
doc/latch-criterion.md). A constraint probe is one transient that ends 1 ns after its
last edge, at steps of at most 5 ps; 12 halvings by count give 1.5 ps or better on
brackets of up to 6.3 ns.

A transient ends once the output is 2% of the swing past its last trip point, and its
largest step follows the output's swing at the row's previous load (1/800 of it,
between 1 and 10 ps); entries stay within 5.3% of the verifier's 0.1% tolerance of a
1 ps run (doc/lpflow-report.md, the table entries' section). The model include, trimmed to the models a
netlist uses, keeps the start-up to 6% of the run.

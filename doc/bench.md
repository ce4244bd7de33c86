# Characterisation benchmark

`tclsh bench/characterize.tcl` times characterisation on the main job's cells, arcs and
grids at 25 C (delay tables and pin capacitance in one pass, the latch's constraints in
another, then a warm rerun) and, in the same run, the way other characterisers drive
ngspice on one row of points. `-job SCRIPT` runs a whole job cold in a fresh work folder
and prints its profile: core-seconds per characterisation procedure and per verify
check (the planted-fault round apart), each check's time outside ngspice (Tcl, Magic,
Netgen, OpenSTA, Yosys) and the wall time; `-from DIR` prints the profile a run left in
DIR/results.dict.

## The full sweep, cold, on 8 cores

`bin/lithe tests/cases/lpflow_full.tcl` (the main job every 5 C from -40 to 150 C, 39
libraries, verified in full), lib/ tree `12b275dfedb36362842c08c0b25fb563c8bb5f8f`, a
fresh work folder, 8 ngspice processes on the machine's 8 cores, nothing else running but
a few short tests of this repository, 2026-12-18; the profile by `tclsh bench/characterize.tcl -from out/lpflow_full`. It
signs off: every figure within its bound but isobufsrc_8's kit agreement, the cell
left out as in the main job (doc/lpflow-full-report.md).

| phase | wall | ngspice runs | core-s | budget (specification) |
|---|---|---|---|---|
| characterize | 77.0 min | 15717 | 29142.9 | 15 min with write_liberty: missed, 5.1 times |
| write_liberty | 0.2 s | 0 | 0 | |
| verify | 47.7 min | 16898 | 19148.9 | 30 min: missed, 1.6 times |

Throughput (the benchmark's lines for the run): 0.539 decks per core-second;
56706 delay grid points in 5789.6 core-s of comb_delay and latch_delay, 9.794 per
core-second; 7917 constraint entries in 22909.8 core-s of latch_constraint and
min_pulse_width, 0.346 per core-second.

| core-s | characterize | verify (ngspice + planted faults' round) |
|---|---|---|
| latch_constraint | 20536.9 | |
| comb_delay | 5366.7 | |
| min_pulse_width | 2373.0 | |
| pin_cap | 443.4 | |
| latch_delay | 423.0 | |
| constraints | | 10045.8 + 418.2 |
| entries | | 5252.5 + 14.7 |
| unseen | | 2435.9 + 8.0 |
| caps | | 880.1 + 3.9 |
| kit | | 89.5 |
| time outside ngspice, every check | | 342.3 |

Where characterisation's 77 minutes go, from its progress lines: the first round
(every deck of every procedure, 5694 decks) 14.7 min, 6936 core-s, the cores 98%
busy; 79 rounds of the latch's searches after it 47.2 min of batches (3 to 858 decks,
69 of them under 200) at 22207 core-s, the cores 98% busy over the batches taken together; the
remaining 15 min outside ngspice, between the batches (the searches' next probes,
the cache's keys and reads, the outputs' parsing) and the extraction before the
first; the warm rerun, which simulates nothing, took 15.6 min to characterise, so that
work alone is past the budget. The latch's constraints are 79% of characterisation's core-seconds and the
verifier's constraint probes 55% of verify's. At the same core-seconds no
scheduling meets the budget: 29143 core-s on 8 cores are 60.7 min of ngspice alone,
four times the 15 min. The work between rounds, profiled after the run on the main
job's five temperatures from the same cache (a copy of lithe::char::run timing each
procedure's plan, outside the repository): a warm characterisation of 119 s spends
its time in the latch's plans, 76 s of it in lithe::latchprobe::output, which parses
the whole output of the deck holding a probe once for every probe in it rather than
once per deck. Not built: that parse once per deck, and a search started from the
value found at the neighbouring temperature (the 39 temperatures are 5 C apart).

The time left the progress lines give (the core-seconds per transient point of the
step's runs over the points still to run and the cores they can keep busy), against
the time the step then took:

| step, at decks done | said | took |
|---|---|---|
| characterize, 715 / 5694 | 752 s | 562 s |
| characterize, 1573 / 5694 | 556 s | 407 s |
| characterize, 3003 / 5694 | 271 s | 279 s |
| characterize, 4433 / 5694 | 98 s | 114 s |
| verify, 2100 / 16763 | 1200 s | 1068 s |
| verify, 4620 / 16763 | 691 s | 724 s |
| verify, 8820 / 16763 | 257 s | 341 s |
| verify, 13020 / 16763 | 43 s | 110 s |

Early in a step the figure runs high (the pool starts the longest decks, which cost
more per point); at its end low (the last long decks hold a core each while the
others idle). It is the current step's: the number of rounds a search will take is
not known before it ends, and the lines say so by naming the round.

## The CI sample, before and after

`tclsh bench/characterize.tcl -job tests/cases/ci_sample.tcl`, 6 ngspice processes on 6
of the machine's 8 cores (`LITHE_JOBS=6 taskset -c 0-5`), nothing else running,
2026-12-17, cold cache. Before: lib/ tree `00ab036156c3e14d6abe072f66a3da555b610066` with
the per-procedure profile added (it changes no deck). After: lib/ tree `86b874f305b9e734daf3da234a6156856b110fcd` (commit "The latch starts
settled..."). Both runs reach the same verdict: every figure within its bound but the
kit agreement of isobufsrc_8, left out of the signed-off libraries.

| core-s | before | after | after / before |
|---|---|---|---|
| characterize: latch_constraint | 784.7 | 624.3 | 0.80 |
| characterize: comb_delay | 446.1 | 276.8 | 0.62 |
| characterize: latch_delay | 350.7 | 57.1 | 0.16 |
| characterize: min_pulse_width | 133.8 | 75.5 | 0.56 |
| characterize: pin_cap | 80.1 | 43.4 | 0.54 |
| verify: entries (ngspice, planted faults' round) | 748.9 + 16.1 | 321.4 + 8.1 | 0.43 |
| verify: constraints (ngspice, planted faults' round) | 258.9 + 95.0 | 268.8 + 110.7 | 1.07 |
| verify: unseen (ngspice, planted faults' round) | 349.7 + 8.7 | 155.8 + 5.5 | 0.45 |
| verify: caps (ngspice, planted faults' round) | 150.2 + 7.9 | 93.4 + 5.5 | 0.63 |
| verify: kit (ngspice, planted faults' round) | 91.4 + 0.0 | 58.8 + 0.0 | 0.64 |
| verify: time outside ngspice, every check (Tcl, Magic, Netgen, OpenSTA, Yosys) | 41.1 | 38.0 | 0.92 |
| verify: the latch's state decks | - | 0.4 | - |
| **all** | **3563.4** | **2143.5** | **0.60** |
| wall time on 6 cores | 676.5 s | 430.0 s | 0.64 |

The CI sample's core-seconds are 0.60 of before, not the half aimed at (a row of
tests/unmet.tsv). What is left is mostly the latch's constraints: the setup and hold
searches (624 core-s, 29% of the sample) and the verifier's setup, hold and pulse-width
probes (380 core-s with the planted round, 18%; unchanged within the machine's
variation: their pulse-width decks are split by stored value now, the probes of every
entry and midpoint are as many as before). A constraint probe is one transient that
ends 1 ns after its last edge, at steps of at most 5 ps. The figure moves by some 10%
with the load on the memory the cores share.

## What moved it, each measured before it was kept

- **The latch's state from its operating point** (doc/latch-criterion.md). The delay
  decks of the latch's opening arc and the pulse-width probes no longer spend 4 ns of
  prelude at the fine step before the measured edge: characterisation of the opening
  arc 0.17 of before, the pulse widths 0.54 (with the searches below), the verifier's
  opening-arc decks 3.2 to 3.5 times fewer core-seconds. The definition moved: the
  library's delays are now the settled state's, within 0.03 of the entry tolerance of
  runs that hold the data 2 ms (1.7 to 6.4 ps smaller than after the old 2 ns
  prelude).
- **Constraint searches from their neighbours** (lib/lithe/latchprobe.tcl): the entries
  at even positions of a setup, hold or pulse-width table are bisected from the full
  bracket, the others from a bracket around their neighbours' results, to the same
  resolution (1/2^12 of the full bracket) in 5 to 7 halvings; at 25 C 23% fewer
  core-seconds on the setup and hold tables (206 against 268), 12% on the pulse widths,
  every entry within one final bracket (2 ps) of the full search.
- **Per-cell delay grids** (doc/grid-refinement.md): a point inserted only into the kit
  intervals where a cell's tables bend; the CI sample's delay tables hold 477 entries
  per table kind and library instead of 858, at the same worst unseen share at every
  temperature.
- **The verifier's entry decks step with the output's swing** (1/1600 of it, 1 to
  10 ps, instead of 1 ps): on every combinational entry of the CI sample at -40 and
  150 C (5408 values) within 0.007 of the entry tolerance of the 1 ps runs, at 0.44 of
  the core-seconds; every planted fault caught or clean as before.
- **The verifier's capacitance decks at 5 ps** (2 ps before): every pin's grid average
  within 0.09% (the caps check bounds it at 5%), at 0.54 of the core-seconds.

Measured and not kept:
- ending a constraint probe once the latch has resolved (the output and both loop
  nodes within 1% of a stored value's levels after the last edge): 6% fewer
  core-seconds on the setup and hold tables, but the fastest entries moved (setup
  rise_constraint at (0.01, 0.01) by +27 ps, hold by -43 ps): just after the edges the
  loop still sits at the old value while the disturbance is on its way through the
  data's stack, so "resolved" was decided too early;
- overlapping the tools (Magic, Netgen, OpenSTA, Yosys) and Tcl with the simulations:
  the profile puts them at 1.7% of the sample's core-seconds (36 s), too little to
  build for;
- (from before) ITP steps in place of bisection (225 core-s at 25 C against 173: its
  probes sit near the criterion's edge, where the latch resolves slowly); 1/800 of the
  swing in the verifier's entry decks (within 0.067 of the tolerance, 0.40 of the
  core-seconds: 1/1600 costs 10% more for ten times the margin).

## The constraints at every load on Q, before and after

The latch's setup, hold and pulse-width values hold at every load on Q since lib/ tree
`1aab716285d7167033495dc1fa516634c3448671` (doc/latch-criterion.md, "The load on the
output, measured"). `tclsh bench/characterize.tcl -job tests/cases/ci_sample.tcl`, both
runs at the same time on one machine, each with 3 ngspice processes on 3 of its 8 cores
(`LITHE_JOBS=3 taskset -c 0-2` and `3-5`; in the last part of both the rc job's long
form ran on the other two cores, and once "before" had ended, the main job's on its
three), 2026-12-18, cold cache. Before: lib/ tree
`4ae1bf7de1f66085d0efdaf3c18379b7e5f6c1ba` (commit "Long-form reports and
doc/kit-agreement.md at the current lib/ tree", every deck that of `86b874f3` above).
Both reach the same verdict: every figure within its bound but the kit agreement of
isobufsrc_8, left out of the signed-off libraries.

| core-s | before | after | after / before |
|---|---|---|---|
| characterize: latch_constraint | 1068.3 | 1863.9 | 1.74 |
| characterize: comb_delay | 504.6 | 518.8 | 1.03 |
| characterize: min_pulse_width | 123.6 | 193.7 | 1.57 |
| characterize: latch_delay | 109.6 | 110.9 | 1.01 |
| characterize: pin_cap | 69.9 | 78.5 | 1.12 |
| verify: constraints (ngspice, planted faults' round) | 426.2 + 202.0 | 625.4 + 208.3 | 1.33 |
| verify: entries (ngspice, planted faults' round) | 508.3 + 11.0 | 553.8 + 12.2 | 1.09 |
| verify: unseen (ngspice, planted faults' round) | 246.8 + 7.9 | 234.3 + 7.2 | 0.95 |
| verify: caps (ngspice, planted faults' round) | 143.7 + 8.6 | 129.8 + 8.0 | 0.91 |
| verify: kit (ngspice) | 105.5 | 92.7 | 0.88 |
| verify: time outside ngspice, every check | 69.7 | 70.5 | 1.01 |
| **all** | **3606.4** | **4708.6** | **1.31** |
| wall time on 3 cores | 1322.2 s | 1740.1 s | 1.32 |

The rows whose decks did not change (comb_delay, latch_delay, pin_cap, the verifier's
entries, unseen, caps and kit) move by -12% to +12% between the two runs: the machine's
own variation, which bounds what the table can tell. This machine is slower than the
one of the section above: the same "before" decks took 3606 core-s here against 2143.5
there (1.68 times), so core-seconds compare within one run, never across machines. By
the two ratios, each measured within its own run, the CI sample's core-seconds are
0.60 x 1.31 = 0.78 of those at lib/ tree `00ab0361` (a row of tests/unmet.tsv).

What the loads cost and what holds it down:
- Every setup, hold and pulse-width probe runs at each load still in its entry's
  search, in the same deck and round (no extra rounds). A load leaves the search once it
  passes at a value that fails at another: the hold tables' heavier loads leave within
  a few halvings (the lightest rules them), the setup fall tables keep the heaviest to
  the end (it rules them). The latch's constraint searches take 1.74 times the
  core-seconds, the pulse widths 1.57.
- The heaviest load's probes are the longest: Q settles 3.24 ns later. Their largest
  step grows with the load (14.7 ps at 0.162 pF against 5 ps): 2.2 to 2.3 times fewer
  core-seconds on those probes, every value within one final bracket (1.04 ps at 130 C,
  1.54 ps at 150 C) of 5 ps steps (doc/latch-criterion.md, "Resolution and time step").
- The verifier runs value + margin at two or three loads and value - margin at one, its
  relaxed runs one per load (setup's per data transition and load, no longer per
  point); its steps grow with the load too (13.1 ps at 0.162 pF): the same verdicts as at
  5 ps on every run at -40, 130 and 150 C, 0.74 of the core-seconds. Its constraint
  probes take 1.33 times those before.

## The constraints over Q's whole load range, before and after

The latch's setup, hold and pulse-width values hold over Q's whole load range since
lib/ tree `c7c56e771480d7ac8c35c5629aa9a04ecedbc8aa` with the specification's five
refinement passes (doc/latch-criterion.md, "Where each table peaks"): each search
starts at four loads and refines around the ruling ones, and the verifier runs every
entry at thirteen loads and its ruling one. The CI sample, cold, each run with one
ngspice process (`LITHE_JOBS=1`), both at the same time on the two cores of this
machine, 2026-12-18, profiles by `tclsh bench/characterize.tcl -from DIR`. Before:
lib/ tree `eb871a374b113e63eefa5697a0dab580e3e5da97` (the largest over three loads;
its decks those of `1aab7162` above). Both reach the same verdict: every figure within
its bound but the kit agreement of isobufsrc_8, left out of the signed-off libraries;
the latch signed off at all five temperatures.

| core-s | before | after | after / before |
|---|---|---|---|
| characterize: latch_constraint | 1003.7 | 2619.0 | 2.61 |
| characterize: min_pulse_width | 113.9 | 307.7 | 2.70 |
| characterize: comb_delay | 287.0 | 276.7 | 0.96 |
| characterize: latch_delay | 54.7 | 52.4 | 0.96 |
| characterize: pin_cap | 44.0 | 38.8 | 0.88 |
| verify: constraints (ngspice, planted faults' round) | 315.2 + 130.3 | 1278.6 + 408.2 | 3.79 |
| verify: entries (ngspice, planted faults' round) | 302.0 + 6.7 | 287.7 + 6.8 | 0.95 |
| verify: unseen (ngspice, planted faults' round) | 138.9 + 4.6 | 132.3 + 4.6 | 0.95 |
| verify: caps (ngspice, planted faults' round) | 78.2 + 4.7 | 73.8 + 4.8 | 0.95 |
| verify: kit (ngspice) | 52.3 | 50.5 | 0.97 |
| verify: time outside ngspice, every check | 41.9 | 60.5 | 1.44 |
| **all** | **2578.3** | **5602.8** | **2.17** |
| wall time on 1 core each | 2644 s | 5765 s | 2.18 |

The rows whose decks did not change move by -12% to -3%: the two runs shared the
machine's memory unevenly. By the ratios measured within one run each, the CI
sample's core-seconds are 0.60 x 1.31 x 2.17 = 1.71 of those at lib/ tree `00ab0361`
(a row of tests/unmet.tsv).

What the whole load range costs:
- The characteriser's constraint searches take 2.6 to 2.7 times the core-seconds: on
  the 3x3 grid at four temperatures 2.6 times the probes of the three loads' search
  (10680 against 4181), of which the refinement's are 44% (a load on each side of each
  ruling one at both ends of the bracket, the relaxed runs 12%) and its climbs and
  halvings back a further part of the 40% of halvings. Schedules with more loads to
  start from or fewer passes were measured against the scan and cost more probes for
  the same accuracy or lose the pulse width's higher hump (doc/latch-criterion.md).
- The verifier's constraint probes take 3.8 times: every entry at value + margin at
  thirteen loads and its ruling one (three or four before), every midpoint at the
  seven of the grid and the loads ruling the entries around it, each with its own
  relaxed runs per load.
- Not built, not measured: one relaxed run per data transition and load shared by the
  entries of a setup table's column (the characteriser runs one per entry and load:
  12% of its probes), and the verifier's entries at the grid's loads with a second
  round only around the one closest to failing.

## The delay tables and the constraints at 25 C, and the peer method

`LITHE_JOBS=6 taskset -c 0-5 tclsh bench/characterize.tcl`, lib/ tree
`86b874f305b9e734daf3da234a6156856b110fcd`, nothing else running (the main job's
per-cell grids: 1454 grid points at 25 C where the uniform grids had 1872; a setup,
hold or pulse-width search is one entry's bisection, two for a pulse-width entry, one
per data value):

```
cells: 7, arcs: 15, temperatures: 25
cores used: 6 (LITHE_JOBS or nproc)
cold, delay tables: 1454 delay grid points (2 edges each) and the pin capacitance decks, 153 decks, 177.5 core-s, 34.0 s wall
points per core-second: 8.19
decks per core-second: 0.862
ngspice start-up per deck: 0.15 s; ratio to the pure-analysis bound: 0.87
cold, latch constraints: 203 entries, 210 searches by bisection (2282 probes, 10.9 a search), 86 decks in 22 rounds, 130.7 core-s, 61.6 s wall
entries per core-second: 1.554; probes per core-second: 17.46; ratio to the pure-analysis bound: 0.90
warm rerun: 239 decks, 239 from cache, 0 runs, hit ratio 1.00, 3.56 s wall
peer method (a deck per point and edge, the whole model library, tran 1 ps to a fixed stop), sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y row 5 (slew 0.1859456 ns, 11 loads, both edges) at 25 C:
  core-s per point: LITHE 0.062 (1 deck), peer 8.13 (22 decks, 3.45 s each to load the models and netlist); peer/LITHE: 131
  worst delay difference, peer against LITHE: 0.000% (cell_rise cr_5_10: peer 1.0619, LITHE 1.0619)
  worst transition difference, peer against LITHE: 0.000% (rise_transition rt_5_10: peer 1.3806, LITHE 1.3806)
```

Before (lib/ tree `00ab036156c3e14d6abe072f66a3da555b610066`, 6 cores with a CI run
on the other two): 7.35 points per core-second, 1.156 constraint entries per
core-second (14 probes a search in 13 rounds).

The peer method is one deck per point and edge that loads the kit's whole model library
and steps at 1 ps to a fixed stop, as CharLib and libretto drive ngspice; on the same
13 points it gives the same delays and transitions to 7 digits. Almost all of its cost
is loading the library (about 8 s a deck on an idle core, the transient 0.1 to 0.3 s),
so the ratio swings with the machine's load: 131 in the run above, 144 to 472 over four
runs with other work on the machine.

Earlier changes, each measured before it was kept:

- The fingers of a wide transistor (devices that are the same in every respect but
  their name) are one device with m=N in the simulated netlist: isobufsrc_8's 36
  transistors are 16, its decks 2.4 times faster, every measure the same to the 7
  digits ngspice prints (lib/lithe/extract.tcl).
- Pin capacitance transients step at most 1/100 of the input ramp (between 1 and
  10 ps) instead of 1 ps: every pin of isobufsrc_8, inputiso1n_1 and inputisolatch_1
  moves by at most 0.02%, at 2.3 times fewer core-seconds
  (lib/lithe/procedures/pin_cap.tcl).
- A deck's cache key and a cache entry's check hash their text with one sha256sum
  process per 400 decks instead of one per deck.
- The verifier's setup, hold and pulse-width probes step at most 5 ps, as the
  characteriser's (2 ps before: the same verdict on all 706 probes of every entry and
  midpoint at -40 and 150 C, 2.4 times fewer core-seconds).

A transient ends once the output is 2% of the swing past its last trip point, and its
largest step follows the output's swing at the row's previous load (1/800 of it,
between 1 and 10 ps); entries stay within 5.3% of the verifier's 0.1% tolerance of a
1 ps run (doc/lpflow-report.md, the table entries' section). The model include, trimmed
to the models a netlist uses, keeps the start-up to 6% of the run.

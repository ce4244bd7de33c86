# The latch's arcs and constraints: what LITHE measures

sky130_fd_sc_hd__lpflow_inputisolatch_1 is a D latch, transparent while its
enable SLEEP_B is high (the kit: `latch ("IQ","IQ_N") { data_in : "D"; enable :
"SLEEP_B"; }`, Q function "IQ"). It closes on SLEEP_B falling. This file is the
specification both sides build from: the characteriser (lib/lithe/procedures/)
and the verifier (lib/lithe_verify/), which builds its own decks from it and from
the written Liberty, never from the characteriser's decks.

Common to every deck:
- Trip points and derate from the library header: a ramp whose table index is
  `slew` lasts `slew * slew_derate_from_library / (slew_upper - slew_lower)` from
  rail to rail; edge times below are the 50% (input threshold) crossings.
- Every setup, hold and pulse-width value holds at every load Q may drive, up
  to its max_capacitance (Liberty's constraint tables have no load index, and
  STA applies them whatever Q drives): it is the largest over Q's load range,
  searched at every other index_2 of the cell's delay tables and the largest
  (Q's max_capacitance, which LITHE writes as the largest index_2: 0.5 fF,
  3.43 fF, 23.6 fF and 0.162 pF on the kit's grid), then at loads refined five
  times around the one that rules the entry (below). The library names the
  load that rules each entry (below, "Where each table peaks").
- "Settled": 1 ns after the last ramp of the run ends (the latch resolves within
  0.3 ns of its closing edge but at the bisection's threshold itself), and 20 ps
  more per fF of load on Q (3.24 ns more at 0.162 pF): with a heavy load Q is
  still moving 1 ns after the latch has resolved (its rise transition there is
  1.5 ns at 25 C).
- The latch's state before a measured edge is the settled one: the data held
  long before the edge. Where a run starts with the latch closed (the
  rising_edge arc, the pulse width, the enable's capacitance: the
  characteriser's with the latch holding the opposite of D so that Q switches,
  the verifier's holding D itself, a different stimulus within the 5% bound),
  it starts with every source at its level before the edge (SLEEP_B low, D
  at its level) and its DC operating point is that state: the stored value
  is picked by initial conditions on the latch's two feedback-loop nodes (the
  characteriser's `.nodeset`, the verifier's own `.ic` without `uic`), at the
  levels a transparent run with D at the stored value gives them. Every such
  run checks its starting levels (the loop nodes and Q within 1% of VDD of
  them): without the initial conditions the operating point lands on the
  loop's unstable midpoint, or on the other stored value, and ngspice says
  nothing. The loop nodes are found
  from the netlist: nets joined through source and drain form groups, a group
  drives another where one of its nets is the gate of a transistor of the
  other, and a cycle of groups is the loop (on the extracted cell:
  a_476_47#, the storage node, and a_629_21#, the keeper's input).
  Why not a transient prelude (set the state transparent, close, move D, wait
  2 ns, then the edge, as LITHE did before): it does not settle the cell. The
  two nodes between D's stacked transistors sit up to 0.44 V from their
  long-hold levels 2 ns after D moves (D's edge pushes one to 2.24 V, above
  VDD) and leak for microseconds, so the opening delay depends on an arbitrary
  wait. A library engineer signs the settled state: a flop or latch in a
  design holds its data for many cycles before the enable moves; STA's
  tables describe that case. From the operating point the SLEEP_B -> Q
  delays are 1.7 to 6.4 ps (0.24-2.3%) smaller than after the 2 ns prelude,
  and the pulse widths up to 5.4 ps smaller (25 C); the measured table is
  under "The held state, measured" below.

## Arcs with tables on the delay grid (index_1 input transition, index_2 load)
- D -> Q, combinational, positive_unate, `when : "SLEEP_B"`: SLEEP_B held high,
  D ramps; as for the combinational cells.
- SLEEP_B -> Q, rising_edge, non_unate: the latch holds !V, settled, with D
  at V (the operating point above); SLEEP_B rises with the table's
  transition; delay SLEEP_B 50% -> Q 50%. V = 1 gives cell_rise and
  rise_transition, V = 0 cell_fall and fall_transition.

## Constraints (tables indexed by index_1 = SLEEP_B's transition, index_2 = D's)
rise_constraint is D rising, fall_constraint D falling. The pushout criterion
is OpenRAM's and the kit's `violation_delay_degrade_pct : 10`:

- setup_falling: D moves from !V to V with its 50% crossing `s` before
  SLEEP_B's falling 50% crossing. A run passes when Q is within 10% of VDD of
  V when settled, and the D -> Q delay (D 50% to Q's first 50% crossing toward
  V) is at most 1.10 times the relaxed delay (the same run at the same load
  with D settled before SLEEP_B starts to fall). The table holds the smallest passing `s`.
- hold_falling: the latch holds !V (D at !V while transparent); D moves to V
  with its 50% crossing `h` after SLEEP_B's falling 50% crossing. A run passes
  when Q never moves more than 10% of VDD away from !V, from the start of the
  earlier of the two ramps until settled. The table holds the smallest passing
  `h`. (No output edge to push out: the 10% becomes a bound on the glitch.)
- min_pulse_width (on pin SLEEP_B, rise_constraint: a high pulse; index_1 the
  transition of both of the pulse's edges): the latch holds !V, D is at V, and
  SLEEP_B pulses high for `w` between its 50% crossings. A run passes when Q is
  within 10% of VDD of V when settled and the pulse carries the new data through:
  the time from SLEEP_B's rising 50% crossing to Q's delay trip point (50%) and
  the time to Q's slew trip point at the new rail (80% rising, 20% falling) are
  each at most 1.10 times the relaxed run's (a pulse wide enough that Q settles
  before SLEEP_B falls). A pulse after which Q crosses 50% in time and then
  lingers near it before the keeper finishes the transition has not carried
  the data through: the far trip point catches it. The table holds the larger
  of the smallest passing `w` for V = 1 and V = 0.

Each value is found by bisection between a failing and a passing end, by
count, each round one cached deck per arc (and stored value); the passing end is
written (lib/lithe/latchsearch.tcl). Every value probed runs at every load still
in the search (the load set per probe by `alter`), in the same deck and round: it
passes where it passes at all of them, so the search finds the largest threshold
over the loads. A load that passes at a value that fails at another load has its
threshold below the largest: it leaves that entry's search. Once its bracket is
down to the resolution, the search refines the loads around the lightest and
the heaviest of those still in it: a load between each of the two and each of
its neighbours among the loads searched (a load of the delay grid where one lies
between, else their geometric midpoint to four digits; next to a load that ruled
the result the search started from, one finest step toward the neighbour) runs at
both ends of the bracket, with its relaxed run where the criterion needs one. A
new load that fails at the passing end lies above every load before it: the
search climbs from the passing end with it alone, by one final bracket and
doubling each round until it passes, then halves back to the resolution (most
such loads pass one final bracket up: ties of the criterion at that scale, where
the first climb of 8 final brackets cost a climb and three halvings each). One
that fails at the failing end and passes at the other ties the loads in the
search within the resolution and joins them, so that the next pass refines
around it too where it is the lightest or the heaviest of them: where the value
has two humps of nearly one height (the pulse width's, below), the higher is not
lost behind the first one found; where it is flat within the resolution over a
plateau, every load on it ties, and refining around every tie (as the search did
before) took more probes on the CI sample's setup tables at 150 C than the
bisection itself. The refinement goes on until the loads next to each ruling one lie a thirty-second
of the coarse spacing from it on the logarithm of the load (2^-5: 0.06 of a
natural unit, 6%, what five halvings of the spacing of the loads a search starts
from leave): with the largest curvature the scan below measures (160 ps per
natural unit squared, within the scan's noise, the setup with D falling at the
slowest enable transition near 80 to 130 fF), the value can lie at most 0.1 ps
above the nearest load searched, under a third of the smallest final bracket
(0.33 ps). The loads left at the end failed at the last failing value: they rule
the entry, and the library names the lightest of them, per entry, in the timing
group's `lithe_ruling_load_rise` / `lithe_ruling_load_fall` (declared by
`define`; rows by index_1 separated by `;`, as in `values`).

Where a search starts, and from which loads:
- Temperature by temperature. Of a sweep's temperatures at one corner and
  supply, the one nearest 25 C (the kit's first corner) is searched cold, so that
  a job at that temperature alone runs the very decks every sweep through it
  runs there; then, level by level, the lowest and the highest start from the
  nearest one done (and from the next nearest on the same side, where there is
  one), and every run of temperatures between two done ones its middle one from
  those two (the CI sample's and the main job's five: 25 C cold, then -40 and
  150 C from it, then 100 C from 25 and 150 C, then 125 C from 100 and 150 C;
  the full sweep's 39 in seven levels). A search that starts from other
  temperatures starts every entry from a bracket around the straight line
  through the same entry's values there (a quarter of the change it predicts from
  the nearest, each side, at least 2 ps and two final brackets; from one
  temperature alone its value, 5% of it each side and at least 10 ps).
- At the cold temperature, the entries at even positions of a table (its
  corners and every other entry between) start from the full bracket: both ends
  in the first round, then 12 halvings. The first six halvings run at one load
  alone, the middle one of the loads a search starts from (the heavier of the two
  middle ones: 23.6 fF on the kit's grid): so far from every load's threshold each
  value passes or fails at all of them alike (on the CI sample's latch at 25 C all
  four loads were still in every such search after five halvings, each probed in
  every round). Then the other loads join at the passing end of that bracket, 1/64
  of the full one: where every one passes there, the halvings go on at all of
  them; where one fails, the value lies above the bracket, at the loads that
  failed (those that passed lie below it and leave), and the search widens upward
  from there, by the bracket's width and doubling. Every other entry waits for
  them and starts from a bracket around the mean of its neighbours at even
  positions (the two next to it in each index where its own position is odd), a
  quarter of their spread each side and at least 5 ps.
- A search that starts from other results (neighbouring temperatures, or
  neighbouring entries) bisects from the first round only at the load that ruled
  each of them (the lightest of its ruling loads). The loads a cold search starts
  from, and around the ruling loads of each result it starts from their lightest
  and heaviest and the nearest load that result ran on either side of each (a
  plateau of ties stands by its two ends; two humps of nearly one height by one
  load each) are set aside and run once the bracket has converged, at its passing
  end: one that fails there lies above the others, and the search climbs from
  there with it alone, then refines around it, one finest step at a time where it
  lies next to a ruling load of the result it started from (the peak moved by a
  step), else as the refinement does; one that passes there holds the value (a
  load that ties passes within the resolution). Probing them all from the first
  round costs the most where the value is flat over the loads, where most of them
  stay in the search to the end: measured on the main job's latch at five
  temperatures, every load in every round took as many probes at a warm
  temperature as a cold search. Setting aside every load within 0.3 of a ruling
  one on the logarithm of the load (the last three refinements' loads), as the
  search did before, ran 7 loads at the passing end of every hold entry at every
  warm temperature of the CI sample, 13 to 15 of every setup entry, and not one
  hold entry's of those failed there.
- A bracket around a prediction whose upper end fails is widened upward (twice
  its width past it, doubling each round, at most to the relaxed end); one whose
  lower end passes, downward (at most to the full bracket's failing end): by
  count, never by a jump back to the full bracket.
- The relaxed run of a setup entry (the data settled before the enable starts to
  fall) does not depend on the enable's transition: it is run once per data edge,
  data transition and load, and the entries of a table's column share it.

Every search halves until its bracket is no wider than its full bracket's width
over 2^12: the same resolution as from the full bracket. A bisection whose ends do
not bracket (relaxed end failing, or the failing end passing, also after widening
to the full bracket's end), or whose ends near a prediction pass below and fail
above (the criterion is then not monotonic), is an error naming cell, arc, point
and temperature.

## What the verifier checks
For every setup, hold and pulse-width entry of every library, a run at the tabled
value minus max(5% of its magnitude, 5 ps) must fail the criterion above at the
load the library says rules the entry, and runs at the tabled value plus that
margin must pass, in two rounds. The first runs at every load of the cell's delay
tables (every index_2 up to Q's max_capacitance, and it: 7 on the kit's grid) and
at the ruling one. The second, planned from the first's outputs, runs only around
the load whose run came closest to failing (the largest share of the criterion,
both stored values for a pulse width): at the verifier's own load between it and
each of its neighbours in the grid, their geometric midpoint to four digits (one
at an end of the grid; where the closest is a ruling load between two grid loads,
the midpoints between it and those two). An entry runs value + margin at 8 to 10
loads where it ran at 13 or 14. The second round is what finds a value that peaks
between two grid loads when the library's ruling load is wrong (a missing or
malformed one is an error, 6414): measured against the scan of Q's load range
below ("The verifier's loads, measured"), the grid's seven loads miss an entry's
largest value by up to 13.0 ps, the two rounds by up to 4.7 ps, at every entry
what the thirteen loads of the grid and every midpoint between missed; three
loads a side instead of one would bring it to 0.9 ps at as many loads as the
thirteen. A value optimistic by more than its margin, 4.7 ps and one final
bracket fails at one of them (tests/latch_load.test plants one with its ruling
load stated as the lightest). At every midpoint between adjacent indices the same
runs around the table's bilinear interpolation there, which is what OpenSTA
computes, in one round: value - margin failing at one of the loads that rule the
entries around it, value + margin passing at each of those loads. The midpoint
check judges the grid's interpolation between entries; where each entry's value
peaks over Q's load is the entries' check's to establish, in its two rounds, and
the loads a midpoint runs are where the entries around it peak (before, it ran
value + margin at every load of the delay tables as well: on the CI sample's
libraries 9533 midpoint probes where these loads run 3660, every verdict and
every arc's worst share the same). Every round's decks go in one batch for every
check that plans one (the check registry's `more` step), the planted faults'
copies included: on a planted copy only the faulty group's probes run, and those
the rounds on the libraries ran (the same block in a deck of the same context)
are taken from them; a probe whose measure is missing is an error, never a pass.
The two rounds against the thirteen loads, on the same libraries, cold, each with
one ngspice process, side by side on this machine, 2026-12-20 (before: lib/ tree
`eeafaaa763bdc389f4539d42897b477241ab8d89`; after: `606b645be6b638c3198c305867d690146396309a`):
verifying the latch alone at 25 C on the 7x7 constraint grid (tests/cases/latch.tcl's
library), the constraint probes took 492.4 core-seconds against 597.2 (0.82) and
815.1 against 923.7 in the planted faults' round (0.88), 0.86 together; the entries'
runs were 2089 against 3026, the unseen points' 1638 both times (a third of the
probes' simulated time, unchanged). The 130 C setup library of
tests/cases/latch_load.tcl (2x2), the constraints check alone: 23.6 against 31.5
core-seconds (0.75). Every verdict, worst share and planted fault came out the same.
Measured and not built: the second round on one side only, toward the neighbour
whose run came closer to failing, misses the scan's largest by as much at every
table (emulated on the scan) at half the second round's runs; the side would rest
on the shares of two runs where the scan can only emulate them by the value.
Its relaxed runs are its own,
one per load (setup's per data transition and load: the enable falls after Q has
settled). Its pulse-width probes start from the settled
state as the characteriser's do, its own way (`.ic` without `uic` on the loop nodes
it finds itself, lib/lithe_verify/loops.tcl), each checking its starting levels when
its first edge starts. The verifier's probes step at most 10 ps, and 100 ps per pF
more with a load on Q (26 ps at 0.162 pF): its verdicts come at value and margin,
picoseconds from the criterion's edge, where the characteriser's bisect onto it.
Measured step by step: 5 ps gave the same verdict as 2 ps on all 706 probes of
every entry and midpoint at -40 and at 150 C (shares within 0.08 wherever one is
below 2), and 50 ps per pF more with a load the same as 5 ps alone on every run of
every entry and midpoint of the kit's 3x3 setup, hold and pulse-width tables at -40,
130 and 150 C (204, 211 and 211 runs); 10 ps and 100 ps per pF gave the same verdict
as 5 ps and 50 ps per pF on all 13558 runs the two share of the CI sample's five
libraries (every entry and midpoint; the second round ran 17 runs of the one and 20
of the other at other loads, the load closest to failing having moved with the
shares, which moved by up to 0.13), at 0.62 of the core-seconds.

## When a probe's run ends
Each probe's transient runs to its settled level (1 ns after its last ramp, 20 ps
more per fF on Q) unless its verdict is known before then; it then ends there, and
the verdict is the one the settled run gives:
- A failure: a hold probe whose output leaves the band around the level it holds
  (after the earlier of its two edges starts): its excursion already exceeds the
  band, whatever follows. A setup or pulse-width probe whose relaxed run at its
  load has run (an earlier round's) pauses at the latest time its output may cross
  its delay trip point for the delay to lie within the pushout (the data's, or the
  opening edge's, crossing plus 1.10 times the relaxed delay); where the output
  has not crossed it by then (its extreme so far short of it), the delay fails the
  pushout, and the run ends; else it goes on.
- A pass: 0.3 ns after its last input edge has ended, the moment both of the
  latch's loop nodes and its output lie within the band of the rails of the value
  the probe must end storing (the new value for setup and pulse width, the held
  one for hold): its inputs still, a latch resolved to that value holds it, and
  its output, where the delay is measured, has crossed in time. The 0.3 ns is for
  the cell's own gates, which lag its pins (the enable's inverters): without it the
  first such runs ended hold probes as passes at the end of the enable's ramp,
  while the latch inside was still transparent, and a hold entry came out 52 ps
  lower (25 C, both ramps 0.01 ns).
Each run prints where it ended (its output and loop nodes there, and the time); a
run that ended before its settled level for no reason its verdict knows is error
4328, never a verdict. The verifier ends its own probes its own way: a pass 0.3 ns
after the last edge where its loop nodes lie within the band of their rails and
its output within 0.1% of VDD of its level (so that a passing run's share of the
level stays under 0.01, as settled, and the load closest to failing that its
second round refines around is the same). Its failing runs go on to their settled
level: a run at value - margin must fail, and the report gives its share, how far
past the criterion it lies (a hold run's largest excursion over the band), which a
run ended where it left the band would cut to just above 1.

Measured (doc/bench.md, "CI's hour: where it stands", has the runs): the same job
with every run held to its settled end writes the same tables within one final
bracket (tests/early_end.test, which plants that reference with a patch on a copy
of lib/); on the CI sample's latch at 25 C the failures' ends alone took 0.94 of
the core-seconds, and the passes' brought a setup, hold and pulse-width job on the
2x2 grid (0.01 and 1.5 ns) at 25 and 150 C to 0.76 (151 against 198 core-seconds); on the CI sample's libraries the
verifier's constraint probes took 0.71 of the core-seconds (1128.6 against 1600.0,
one after the other on 3 cores of this machine, its hold runs then ending where they
failed too), every run's verdict the same, each passing run's share within 0.01 and
every load of both rounds the same. A pause and its
resume move ngspice's later time points by less than a femtosecond (the stop
breakpoints), so that a probe within the resolution of its threshold can come out
the other way: entries move within a final bracket, never by more.

Measured and not kept: the step limit doubled (10 ps and 120 ps per pF), at 0.62 of
the core-seconds on the CI sample's latch at 25 C, moved 40 of its 203 entries by
more than one final bracket, hold's at the fastest enable transition up to 4 final
brackets (1.9 ps) lower, the optimistic side.

## Resolution and time step (measured)
- Every search ends in a bracket no wider than its full bracket over 2^12: full
  brackets of 1.3 to 6.3 ns (both ramps plus 1.3 ns) end at 0.3 to 1.5 ps, after
  12 halvings from the full bracket or 5 to 7 from one around the neighbours'
  results; the passing end is written, so a table value is at most one final
  bracket above the threshold, under a third of the verifier's 5 ps margin.
- Probe transients step at most 5 ps (ngspice's truncation-error control takes
  smaller steps on the edges); a probe that stops short of its end (ngspice's
  "timestep too small" when the time points close in on a PWL breakpoint by
  rounding, seen at 1 ps and 2 ps as well) runs again at 3.3 ps. Every entry of
  the setup, hold and pulse-width tables at 25 and 150 C, bisected with 5 ps
  steps against 1 ps steps (0.7 ps on rerun): largest difference 0.93 ps
  (setup_falling fall_constraint, slowest ramps, one final bracket), at 4.2
  times fewer core-seconds (114 against 482 for both temperatures).
- With a load on Q the largest step grows by 60 ps per pF (14.7 ps at 0.162 pF,
  5.5 ps at 9 fF, 5.03 ps at 0.5 fF): Q's edges and its settling tail slow with
  the load, and the heavy load's probes are the longest (3.24 ns more to settle).
  On the kit's 3x3 grid with the heaviest load alone, every setup, hold and
  pulse-width entry against 5 ps steps: largest difference 1.04 ps at 130 C and
  1.54 ps at 150 C (one final bracket of the widest, slowest-ramp brackets), at
  2.3 and 2.2 times fewer core-seconds on the setup and hold tables (46.7 against
  108.1, 51.1 against 112.4); 10 ps and 25 ps steps at 130 C gave 0.94 and
  1.63 ps.

## The held state, measured
The SLEEP_B -> Q delays of the extracted latch at the corners of its grid (enable
transition 0.01 and 0.988 ns, load 0.5 fF and 0.162 pF), both stored values, at 25 and
150 C, against runs that set the state by the circuit and hold D for 2 ms before the
edge (at the largest step while nothing but leakage moves, 1 ps from 100 ps before the
edge); the 2 ms and 20 ms holds agree within 0.003 ps. At 25 C a hold of 20 us is not
settled: it lies 0.6 to 2.4 ps from the settled value, and 10 us against 20 us moves it
by up to 0.4 ps, because the node between D's stacked transistors that D's edge pushed
beyond the rail (a_381_369# at 1.956 V, a_381_47# at -0.122 V after 20 us) leaks back
over milliseconds; at 150 C 10 us is enough. Delays in ns, share of the entry
tolerance max(0.1%, 0.01 ps):

| T | transition, load | edge | 2 ns prelude (before) | 2 ms hold | the library (operating point) | library - 2 ms |
|---|---|---|---|---|---|---|
| 25 C | 0.01, 0.0005 | rise | 0.231777 | 0.229645 | 0.229650 | +0.005 ps (0.02) |
| 25 C | 0.01, 0.0005 | fall | 0.276651 | 0.270342 | 0.270345 | +0.003 ps (0.01) |
| 25 C | 0.988, 0.162 | fall | 1.051311 | 1.044946 | 1.044945 | -0.001 ps (0.00) |
| 150 C | 0.01, 0.0005 | fall | 0.266517 | 0.261884 | 0.261889 | +0.005 ps (0.02) |
| 150 C | 0.988, 0.162 | rise | 1.425322 | 1.424538 | 1.424532 | -0.006 ps (0.00) |

Over all 16 values the library is within 0.03 of the tolerance of the 2 ms runs, the
verifier's own decks (`.ic` on the loop) within 0.03 too; the 2 ns prelude was 0.8 to
6.4 ps off (up to 23 times the tolerance), on cell_fall 4.4 to 6.4 ps at both
temperatures. The pulse-width probes' verdicts are the same from the operating point
and after a 2 ms hold (delays within 0.003 ps). tests/ci_sample.test runs the 16 long-hold
references in every CI run (tests/cases/latch_hold.sp) against the CI sample's libraries.
From the operating point the latch's delay decks take 3.2 to 3.5 times fewer
core-seconds in the verifier (no 4 ns prelude at the fine step) and its pulse-width
probes 1.6 times fewer.

## Where each table peaks (the load on the output, measured)
Liberty's setup, hold and pulse-width tables have no load index: STA applies them
whatever Q drives, up to its max_capacitance. Found at the lightest load on Q alone,
the setup was optimistic at heavier loads (at 130 C the data -> output delay at the
tabled value plus the margin 1.14 to 1.37 times its relaxed one with 5 or 20 fF on
Q); found as the largest over three loads (0.5 fF, 9.0 fF and 0.162 pF), it was still
optimistic between them, where the value peaks. Each value is now the largest over
Q's load range, found as "The constraints" above describe, and the library names the
load that rules each entry.

### The scan
`tclsh bench/latch_loads.tcl -temps "-40 25 130 150" -levels 4` characterises the
kit's 3x3 constraint grid (index_1 and index_2 {0.01, 0.5, 1.5} ns) once per load on
Q alone (set_grid -constraint_loads: the same bisection at that one load, to the same
resolution): level 1 at the delay grid's seven index_2 and the geometric midpoint of
every two adjacent ones (13 loads, 0.48 apart on the natural logarithm of the load),
each further level at the points of the delay grid refined twice as finely that lie
next to some entry's largest value so far (0.24, 0.12 and 0.06 apart): 71 loads
in all, at -40, 25, 130 and 150 C. Then it characterises the same grid by the rule,
and compares. The single-load searches ran while lib/ moved from tree
`eb871a374b113e63eefa5697a0dab580e3e5da97` to `c7c56e771480d7ac8c35c5629aa9a04ecedbc8aa`: at one load the two run the
same probes, their decks differing in the header's statement of the criterion alone
(the 61.8 fF run repeated at the rule's tree, cold: every value of the four libraries the same to the digits written); the rule's library is of tree `c7c56e771480d7ac8c35c5629aa9a04ecedbc8aa`. Per temperature and table, over
its nine entries (three for the pulse width), in ps:

| T | table | largest at (fF) | last level moved it (ps) | 0.5, 9.0, 162 fF - scan (ps) | grid's 7 - scan (ps) | verifier's 13 - scan (ps) | rule - scan (ps) |
|---|---|---|---|---|---|---|---|
| -40 C | setup_falling rise_constraint | 3.43 to 5.56 | 0.00 | -3.1 to +0.0 | -1.5 to +0.0 | -0.0 to +0.0 | -0.4 to +0.1 |
| -40 C | setup_falling fall_constraint | 23.6 to 162 | 0.33 | -30.3 to +0.0 | -9.4 to +0.0 | -2.1 to +0.0 | -0.7 to +0.3 |
| -40 C | hold_falling rise_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| -40 C | hold_falling fall_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| -40 C | min_pulse_width rise_constraint | 0.5 to 58.2 | 0.49 | -32.5 to +0.0 | -5.9 to +0.0 | -1.0 to +0.0 | -0.1 to +0.0 |
| 25 C | setup_falling rise_constraint | 4.37 to 9 | 0.22 | -3.7 to +0.0 | -1.5 to +0.0 | -0.9 to +0.0 | -0.4 to +0.7 |
| 25 C | setup_falling fall_constraint | 30 to 127 | 1.54 | -36.8 to -4.7 | -9.2 to -0.0 | -4.7 to -0.0 | -0.4 to +0.3 |
| 25 C | hold_falling rise_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 25 C | hold_falling fall_constraint | 0.5 to 0.531 | 0.38 | -0.4 to +0.0 | -0.4 to +0.0 | -0.4 to +0.0 | -0.4 to +0.0 |
| 25 C | min_pulse_width rise_constraint | 38.2 to 78.7 | 0.00 | -38.9 to -2.2 | -3.4 to -1.6 | -1.6 to +0.0 | -0.1 to +0.0 |
| 130 C | setup_falling rise_constraint | 3.43 to 11.5 | 0.17 | -3.1 to +0.0 | -0.9 to +0.0 | -0.9 to +0.0 | -0.4 to +0.2 |
| 130 C | setup_falling fall_constraint | 23.6 to 100 | 0.92 | -53.7 to -14.0 | -14.9 to +0.0 | -3.1 to +0.0 | -0.8 to +0.5 |
| 130 C | hold_falling rise_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 130 C | hold_falling fall_constraint | 0.5 to 0.564 | 0.00 | -0.3 to +0.0 | -0.3 to +0.0 | -0.3 to +0.0 | -0.3 to +0.0 |
| 130 C | min_pulse_width rise_constraint | 30 to 61.8 | 0.00 | -35.9 to -7.7 | -2.5 to +0.0 | -1.0 to +0.0 | +0.0 to +0.2 |
| 150 C | setup_falling rise_constraint | 3.43 to 11.5 | 0.11 | -2.8 to +0.0 | -0.9 to +0.0 | -0.9 to +0.0 | -0.2 to +0.1 |
| 150 C | setup_falling fall_constraint | 23.6 to 94.3 | 0.93 | -60.7 to -14.0 | -14.0 to +0.0 | -3.1 to +0.0 | -0.4 to +0.3 |
| 150 C | hold_falling rise_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 150 C | hold_falling fall_constraint | 0.5 to 0.5 | 0.00 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 150 C | min_pulse_width rise_constraint | 30 to 61.8 | 0.06 | -33.5 to -9.9 | -2.0 to +0.0 | -2.0 to +0.0 | -0.1 to +0.0 |

Columns: where the entries' largest values lie; by how much the last level moved
them (the scan's own convergence: its samples are 0.06 apart around every peak,
where between two samples the value can lie above both by about a tenth of a ps);
and, against the scan's largest, the largest over the three loads of the rule before
(0.5, 9.0, 162 fF), over the delay grid's seven loads, over the verifier's thirteen
(those and the midpoints between) and the rule's library. Every scan value and the
rule's are each a bisection's passing end, at most one final bracket (0.3 to 1.5 ps
here: the full bracket over 2^12) above the threshold.

What the scan shows:
- hold_falling, both tables: the lightest load, every entry at every temperature: Q
  settles less far for the same disturbance of the storage node the heavier it is.
  The value falls with the load down to 30-60 fF and stays flat beyond it within a
  final bracket.
- setup_falling rise_constraint (D rising): a broad peak at 3.4 to 11.5 fF, 5.6 to
  20.5 ps above the lightest load's value and up to 3.7 ps above the three loads'.
- setup_falling fall_constraint (D falling): a peak at 23.6 fF to 0.162 pF, 37 to
  174 ps above the lightest load's value and up to 61 ps above the three loads' (14
  to 53 ps at the fastest enable transition); the grid's seven loads alone miss it
  by up to 15 ps. At the lightest loads the value first dips by 2 to 5 ps (a second,
  far lower maximum at 0.5 fF).
- min_pulse_width: a plateau at 30 to 100 fF (at -40 C, the slowest transition, at
  the lightest load), up to 124 ps above the lightest load's value and 39 ps above
  the three loads', on which two humps of nearly one height lie within 1 to 2 ps of
  each other (at 150 C, the fastest transition: 305.7 ps near 30 fF and 304.3 ps near
  55 fF, 4 ps lower between). The refinement keeps a load that ties the ruling one in
  the search, else the first hump found would rule: without it the rule's value lay
  1.5 ps below the higher (measured with four passes).

### The rule, chosen by the scan and the cost
Every value holds at every load up to max_capacitance within the bisection's
resolution: the rule's library lies between 1.45 final brackets (0.76 ps) below the
scan's largest and 0.7 ps above it at every entry (the column "rule - scan"), where
each scan value is itself a passing end up to one final bracket above its threshold
and the curvature leaves the rule's at most 0.1 ps below the peak between its loads.
Each schedule of loads was run on the same 3x3 grid at the four temperatures and
compared with the scan; its cost in probes (counted by replaying its run from the
cache) and, for the rule before and the rule, in core-seconds of two cold runs side by
side (one ngspice process each, the machine's other core busy with the CI sample):

| loads the search starts at | passes | ties kept | probes | core-s | rule - scan (worst, in final brackets) |
|---|---|---|---|---|---|
| 0.5, 9.0, 162 fF (the rule before) | - | - | 4181 | 259 | -60.8 ps to +0.0 |
| every index_2 (7) | 3 | no | 10409 | | -1.5 to +0.3 ps (-3.0) |
| every third index_2 (0.5, 9.0, 162 fF) | 5 | no | 6982 | | -1.5 to +0.9 ps (-3.0) |
| every other index_2 and the largest (4) | 4 | no | 7632 | | -1.5 to +0.7 ps (-3.0) |
| every other index_2 and the largest (4) | 4 | yes | 9073 | | -0.65 to +0.7 ps (-2.0) |
| every other index_2 and the largest (4): the rule | 5 | yes | 10680 | 630 | -0.76 to +0.7 ps (-1.45) |

Without the ties every schedule loses the pulse width's higher hump at 150 C (1.5 ps,
three final brackets); of the schedules without them the rule's start (four loads)
reaches the others' accuracy with fewer probes than the seven grid loads and has the
finest spacing for its cost, and the fifth pass brings the worst entry from 2.0 final
brackets below the scan's largest to 1.45, within the two values' own resolutions. The rule costs 2.6 times the probes and
2.4 times the core-seconds of the three loads': the refinement's probes, a load on
each side of each ruling load at both ends of the bracket with its relaxed run for
setup and pulse width, are 44% of the rule's (the relaxed runs 12%), the bisection's
halvings 40%, the climbs 2%. The verifier's thirteen loads (its schedule before the
two rounds) missed the scan's largest by at most 4.7 ps, the seven of the grid by up
to 15 ps; the two rounds miss it by as much as the thirteen did (below).

### The verifier's loads, measured
`tclsh bench/latch_loads.tcl -temps "25 150" -levels 3 -jobs 1 -rule 0`, the same
scan at 25 and 150 C to three levels (40 loads, 0.12 apart on the natural logarithm
around every entry's peak; the last level moved an entry's largest by up to 0.87 ps),
characterised at lib/ tree `eeafaaa763bdc389f4539d42897b477241ab8d89` (its lib/lithe
the same as at `606b645be6b638c3198c305867d690146396309a`), 2026-12-20, one ngspice
process; its last table, the verifier's schedules with the ruling load taken as
wrong or absent (the grid's loads and the second round alone), computes each
schedule's loads with lithe_verify::probeloads at lib/ tree `606b645b`, the load
closest to failing taken as the grid load with the largest scanned value. Per
temperature and table, over its nine entries (three for the pulse width), the
largest over a schedule's loads less the scan's largest, in ps:

| T | table | largest at (fF) | grid's 7 | the thirteen (grid and every midpoint) | two rounds: grid, the midpoint either side of the closest | grid, three loads either side of the closest |
|---|---|---|---|---|---|---|
| 25 C | setup_falling rise_constraint | 4.37 to 9 | -1.5 to +0.0 | -0.9 to +0.0 | -0.9 to +0.0 | -0.4 to +0.0 |
| 25 C | setup_falling fall_constraint | 30 to 127 | -7.7 to +0.0 | -4.7 to +0.0 | -4.7 to +0.0 | -0.8 to +0.0 |
| 25 C | hold_falling rise_constraint | 0.5 to 0.5 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 25 C | hold_falling fall_constraint | 0.5 to 0.5 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 25 C | min_pulse_width rise_constraint | 38.2 to 78.7 | -3.4 to -1.6 | -1.6 to +0.0 | -1.6 to +0.0 | +0.0 to +0.0 |
| 150 C | setup_falling rise_constraint | 3.43 to 11.5 | -0.9 to +0.0 | -0.9 to +0.0 | -0.9 to +0.0 | -0.0 to +0.0 |
| 150 C | setup_falling fall_constraint | 23.6 to 100 | -13.0 to +0.0 | -3.1 to +0.0 | -3.1 to +0.0 | -0.9 to +0.0 |
| 150 C | hold_falling rise_constraint | 0.5 to 0.5 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 150 C | hold_falling fall_constraint | 0.5 to 0.5 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 | +0.0 to +0.0 |
| 150 C | min_pulse_width rise_constraint | 30 to 61.8 | -2.0 to +0.0 | -2.0 to +0.0 | -2.0 to +0.0 | -0.4 to +0.0 |

Every load of the two rounds was among the scan's, so their column is exact on the
scan's samples; of the three-a-side schedule's loads the scan lacks some next to the
hold tables' lightest load and the setup rise tables' peak (left out: that column is
at most what it says there). The two rounds miss no more than the thirteen at any
entry: the midpoint that held the thirteen's largest lies next to the grid load with
the largest value. Three loads a side would bring the worst from 4.7 ps to 0.9 ps,
but run as many loads as the thirteen (6 in the second round): it was not built. The
verifier keeps the midpoint either side, whose 4.7 ps lies within the margin's 5 ps
floor as the thirteen's did; tests/latch_load.test plants an entry optimistic by its
margin, these 4.7 ps and one final bracket, its ruling load stated as the lightest,
and the second round catches it at a middle load.

A criterion at the storage node (a level of its swing between 50% and 90%, which
would not move with the load) was not built or measured here: the kit's criterion and
the verifier's are the pushout at Q, and such a level would need its own evidence
that it never lies below the largest value at Q over the load.

Settling with the load: at 0.162 pF Q's rise transition is 1.5 ns at 25 C, so 1 ns
after the last edge Q is still moving even when the latch has resolved. The settled
level is read 20 ps per fF of load later (3.24 ns at 0.162 pF). At 150 C with the
heaviest load alone on the 3x3 grid (the probes at 5 ps steps), 30 ps per fF gives
every entry exactly as 20 ps per fF does; 10 ps per fF moves the setup rise_constraint entry at (0.01, 0.01) by
+20.5 ps (Q not yet within 10% of VDD when read), the others not.

## The constraint grid (measured at 25 C, extracted netlist)
OpenSTA interpolates a constraint table bilinearly on its indices. The tables were
bisected on 9x9 grids, the kit's three indices (0.01, 0.5, 1.5 ns) with three points
inserted into every interval, geometrically and arithmetically; a candidate grid made
of some of those points is then interpolated at all the others and compared with the
value bisected there, as a share of max(5%, 5 ps) (worst over the setup and hold
tables, both edges, and the pulse width):

| grid (index_1 x index_2) | entries | worst share |
|---|---|---|
| the kit's 3x3 | 9 | 3.13 (3.21 at the geometric points) |
| kit refined {1 1}, geometric (0.0707, 0.866 added) | 25 | 1.96 |
| kit refined {1 1}, arithmetic (0.255, 1.0 added) | 25 | 1.21 |
| best 5x5 of the arithmetic points | 25 | 1.19 |
| best 6x5 | 30 | 1.08 |
| best 6x6: {0.01 0.1325 0.255 0.5 0.75 1.5} x {0.01 0.1325 0.255 0.5 1.0 1.5} | 36 | 0.83 |

The tables curve most at small transitions (setup and hold move like the square root
of the enable's and the data's transition), so points are needed there, not a finer
geometric spacing. The verifier then checks a written grid at every midpoint of its
indices (the report's section on the latch constraints), run against the criterion at the bilinear value
minus and plus max(5%, 5 ps). At 25 C:

| grid | entries | midpoints missed | core-s (characterise, 25 C) |
|---|---|---|---|
| the kit's 3x3 | 39 | 3 of 18 (worst 1.41 times the margin, min_pulse_width) | 50 |
| 6x6 rounded, {0.01 0.13 0.25 0.5 0.75 1.5} x {0.01 0.13 0.25 0.5 1.0 1.5} | 150 | 1 of 105: hold rise_constraint at (0.07, 0.75), 0.97 | 160 |
| 7x7, {0.01 0.13 0.25 0.5 0.75 1.0 1.5} on both | 203 | none of 150 | 255 |

The main job uses the 7x7 grid:
`-constraint_index_1 {0.01 0.13 0.25 0.5 0.75 1.0 1.5} -constraint_index_2 {0.01
0.13 0.25 0.5 0.75 1.0 1.5}`.

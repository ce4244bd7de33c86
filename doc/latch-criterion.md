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
- The load on Q for constraint and pulse-width runs is the smallest index_2 of the
  cell's delay tables (the kit's 0.0005 pF).
- "Settled": 1 ns after the last ramp of the run ends (the latch resolves within
  0.3 ns of its closing edge but at the bisection's threshold itself).
- The latch's stored value is set by the circuit, not by `.ic`: each run starts
  transparent (SLEEP_B high, the DC operating point is then unique), D at the
  level the latch must hold, and closes the latch with SLEEP_B falling before
  the edges that are measured. Where D must then move while the latch is
  closed (the rising_edge arc, the pulse width), each preparing edge is followed
  by 2 ns to settle: a node inside the keeper's stack still drifts after
  closing, enough to move the opening delay by 0.4 ps (0.13%) 0.6 ns after it at
  25 C and by 0.14% 1 ns after it at 150 C; after 2 ns by nothing more.

## Arcs with tables on the delay grid (index_1 input transition, index_2 load)
- D -> Q, combinational, positive_unate, `when : "SLEEP_B"`: SLEEP_B held high,
  D ramps; as for the combinational cells.
- SLEEP_B -> Q, rising_edge, non_unate: the latch holds !V (set while
  transparent, then closed), D moves to V while closed, SLEEP_B rises with the
  table's transition; delay SLEEP_B 50% -> Q 50%. V = 1 gives cell_rise and
  rise_transition, V = 0 cell_fall and fall_transition.

## Constraints (tables indexed by index_1 = SLEEP_B's transition, index_2 = D's)
rise_constraint is D rising, fall_constraint D falling. The pushout criterion
is OpenRAM's and the kit's `violation_delay_degrade_pct : 10`:

- setup_falling: D moves from !V to V with its 50% crossing `s` before
  SLEEP_B's falling 50% crossing. A run passes when Q is within 10% of VDD of
  V when settled, and the D -> Q delay (D 50% to Q's first 50% crossing toward
  V) is at most 1.10 times the relaxed delay (the same run with D settled
  before SLEEP_B starts to fall). The table holds the smallest passing `s`.
- hold_falling: the latch holds !V (D at !V while transparent); D moves to V
  with its 50% crossing `h` after SLEEP_B's falling 50% crossing. A run passes
  when Q never moves more than 10% of VDD away from !V, from the start of the
  earlier of the two ramps until settled. The table holds the smallest passing
  `h`. (No output edge to push out: the 10% becomes a bound on the glitch.)
- min_pulse_width (on pin SLEEP_B, rise_constraint: a high pulse; index_1 the
  transition of both of the pulse's edges): the latch holds !V, D is at V, and
  SLEEP_B pulses high for `w` between its 50% crossings. A run passes when Q is
  within 10% of VDD of V when settled and the SLEEP_B-rise -> Q delay is at most
  1.10 times the relaxed one (a pulse wide enough that Q settles before SLEEP_B
  falls). The table holds the larger of the smallest passing `w` for V = 1 and
  V = 0.

Each value is found by bisection between a failing and a passing end, a fixed
number of iterations (by count), each iteration one cached deck per arc; the
passing end is written. A bisection whose ends do not bracket (relaxed end
failing, or the failing end passing) is an error naming cell, arc, point and
temperature.

## What the verifier checks
For every setup, hold and pulse-width entry of every library, a run at the tabled
value minus max(5% of its magnitude, 5 ps) must fail the criterion above, and a
run at the tabled value plus that margin must pass; and at every midpoint between
adjacent indices the same two runs around the table's bilinear interpolation there,
which is what OpenSTA computes. The verifier's probes step at most 5 ps, as the
characteriser's: against 2 ps they give the same verdict on all 706 probes of every
entry and midpoint at -40 and at 150 C (shares within 0.08 wherever one is below 2).

## Resolution and time step (measured)
- 12 bisection iterations halve brackets of 1.3 to 6.3 ns (both ramps plus
  1.3 ns) to 0.3 to 1.5 ps; the passing end is written, so a table value is at
  most one final bracket above the threshold, under a third of the verifier's
  5 ps margin.
- Probe transients step at most 5 ps (ngspice's truncation-error control takes
  smaller steps on the edges); a probe that stops short of its end (ngspice's
  "timestep too small" when the time points close in on a PWL breakpoint by
  rounding, seen at 1 ps and 2 ps as well) runs again at 3.3 ps. Every entry of
  the setup, hold and pulse-width tables at 25 and 150 C, bisected with 5 ps
  steps against 1 ps steps (0.7 ps on rerun): largest difference 0.93 ps
  (setup_falling fall_constraint, slowest ramps, one final bracket), at 4.2
  times fewer core-seconds (114 against 482 for both temperatures).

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

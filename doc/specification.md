# LITHE specification

Every figure LITHE signs off against, with its bound, the side on which a value
fails, and where it is checked; the acceptance of each use case; the limits, the
test cases' constraints and the CI budget. `spec/bounds.tcl` is the same
specification in a form the code reads: the verifier's gates and the
characteriser's criterion take their values from it, never from constants of
their own, and `tests/spec.test` holds this page, that file and every bound the
code uses equal (a bound 0.1% away from its value here, on either side, fails the
test). A figure or part not met or not built yet has its row in `tests/unmet.tsv`
with what was measured or what is missing; no release is cut while that list
holds a row.

## The use cases and their acceptance

1. **Libraries every 5 C from -40 to 150 C** for the lpflow isolation and
   always-on cells (isobufsrc_1/_8, inputiso0p_1, inputiso1n_1, clkbufkapwr_2,
   clkinvkapwr_4, inputisolatch_1), one Liberty file per temperature, named as
   the kit names its own (`lithe_sky130_fd_sc_hd__tt_025C_1v80.lib`). Accepted
   when every figure of the table below is met at every temperature of the run
   for every cell the signed-off libraries hold (a cell whose model misses an
   accuracy gate is left out of them, below), every check covers all it must,
   OpenSTA reads each library with no warning, Yosys maps a design with it, and
   every deck and library at or above 125 C says it extrapolates the models. CI
   checks the CI sample at five temperatures; the long forms check the main job
   (all seven cells) and the full sweep of 39 temperatures
   (`tests/cases/lpflow_full.tcl`, doc/lpflow-full-report.md).
2. **Interpolation audit** (`report_interpolation`, section "Interpolation
   audit" below): linear interpolation in temperature between the 25 and 100 C
   libraries against LITHE's direct runs, entry by entry, per arc class and cell
   kind; the report names the points that under- and over-guardband. Accepted
   when a planted library that is the exact interpolation shows zero error and a
   planted bump of 8% at one entry is named first on its side (tests/interp.test
   on planted runs, tests/ci_sample.test on the CI sample's own libraries). CI
   runs it on the CI sample's five temperatures; the long form on the full sweep
   (doc/interpolation-audit/).
3. **Monitor versus path** (`report_monitor`, section "Monitor versus path"
   below): a 15-stage ring oscillator of clkinvkapwr_4 against two timed
   paths of the listed cells, at transistor level and in OpenSTA, the growth
   of each from 50 to 150 C. Accepted when OpenSTA's path delay from LITHE's
   libraries is within `path_delay` of the transistor-level run for both
   paths, both input edges, every temperature of the run (CI: the CI
   temperatures, tests/monitor.test; the long form: the full sweep's 39,
   doc/monitor-full/), a library with one cell's delay and transition tables
   scaled by 1.15 fails naming the path, edge and cell and one scaled by 1.05
   passes, and the ring's growth is (period(T) - period(50 C)) / period(50 C)
   of its runs.
4. **Regression watch** (built but for its corner case): the run record beside
   every run's libraries and `diff_run` between two runs ("Regression watch"
   below). Accepted when an unchanged rerun shows zero diffs with every deck
   from the cache, and each planted change (a model revision, simulator
   options, a corner, a deck at the wrong temperature) is flagged where values
   moved and nowhere else (tests/diff_run.test); the corner case waits for the
   ss and ff corners and stands in tests/unmet.tsv.
5. **Temperature inversion** (not built): the reduced VDD at which delay stops
   rising with temperature, per arc and edge, or "none in range". Accepted when
   the sign of each delay change agrees with the kit's ss and ff tables wherever
   the kit's change exceeds 2%, and two direct runs one bisection step either
   side of the reported VDD have slopes of opposite sign.

Next release: metastability (tau and the MTBF constants against temperature).

## Figures

A value meets a bound with a floor when the difference from its reference is at
most max(bound x the reference's magnitude, floor). "fails" says on which side a value fails: above and below
for a two-sided tolerance; above for a median of absolute errors; for the
latch's constraints, pessimistic (the run at value - margin passes) and
optimistic (the run at value + margin fails).

| id | figure | bound | floor | fails | state | checked |
|---|---|---|---|---|---|---|
| entry | every table entry (cell_rise, cell_fall, rise_transition, fall_transition) of every arc of every library against the verifier's own run at its indices | 0.1% | 0.01 ps | above, below | built | verify, check `entries` (lib/lithe_verify/checks/entries.tcl) |
| unseen | OpenSTA's interpolation of each library against the verifier's direct run at every midpoint of every table and 8 seeded random points per arc | 5% | 2 ps | above, below | built | verify, check `unseen` (lib/lithe_verify/checks/unseen.tcl) |
| pin_cap | capacitance, rise_capacitance and fall_capacitance of every input pin against the verifier's constant-current measurement | 5% | 0 | above, below | built | verify, check `caps` (lib/lithe_verify/checks/caps.tcl) |
| kit_extracted | median of \|LITHE - kit\| / kit over each of the four tables of an arc at the kit's indices, every table within its bound (the one with the largest share of it reported), 25 and 100 C, extracted netlist (C only or rc) | 10% | 0 | above | built | verify, check `kit` (lib/lithe_verify/checks/kit.tcl) |
| kit_single_finger_rise | kit_extracted's cell_rise and rise_transition tables of a cell whose output pull-up is single pfet fingers (every position of every path from the output to a supply one device); the other tables of those cells keep kit_extracted's bound | 20% | 0 | above | built | verify, check `kit` (lib/lithe_verify/checks/kit.tcl) |
| kit_plain | the same with the kit's netlist as shipped (no parasitics), judging a library made on it; beside a library on the extracted or rc netlist it is reported | 25% | 0 | above | built | verify, check `kit` (lib/lithe_verify/checks/kit.tcl) |
| kit_cap_extracted | every pin capacitance against the kit's, extracted netlist (C only or rc) | 10% | 0 | above, below | built | verify, check `kit` (lib/lithe_verify/checks/kit.tcl) |
| kit_cap_plain | every pin capacitance against the kit's, a library made on the netlist as shipped | 25% | 0 | above, below | built | verify, check `kit` (lib/lithe_verify/checks/kit.tcl) |
| constraint_margin | every setup, hold and min_pulse_width entry and every midpoint of those tables: a run at value - margin must fail the criterion, a run at value + margin must pass | 5% | 5 ps | pessimistic, optimistic | built | verify, check `constraints` (lib/lithe_verify/checks/constraints.tcl) |
| latch_path | OpenSTA's setup and hold at the latch's D on the job's latch path (tests/cases/latch_path.v) against the library's table at OpenSTA's slews | 1% | 1 ps | above, below | built | verify, check `latch_path` (lib/lithe_verify/checks/latch_path.tcl) |
| path_delay | OpenSTA's path delay against the transistor-level run of the same path | 10% | 0 | above, below | built | report_monitor (lib/lithe_verify/monitor.tcl) |
| sdf_iopath | every IOPATH of a written SDF against OpenSTA's arc delay | 0.1% | 0 | above, below | unbuilt | SPEF and SDF |
| leakage | every leakage value against the verifier's own run | 5% | 1 pW | above, below | unbuilt | leakage power |
| internal_power | internal energy at unseen points against the verifier's own run | 10% | 1 fJ | above, below | unbuilt | internal power |
| guardband | every worst path delay of the guardband table against OpenSTA's own report | 0.1% | 0 | above, below | unbuilt | guardband table |

Why these bounds: the entry bound is the agreement of two simulations of the
same netlist and models that differ in stimulus, measurement and deck; a factor
of 2, a swapped edge, a flipped sense or a min written for a max lies far
outside it, and a fault of 1.5 times it on one entry is caught. The unseen bound
is what STA's bilinear interpolation must achieve between grid points; the grid
is refined until it does (doc/grid-refinement.md). The kit bounds compare with
another characterisation of the same cells and are reported per table. One
class of tables carries a wider bound, twice kit_extracted's, for a measured
reason (doc/kit-agreement.md, checked by tests/kit_evidence.test): the kit's
own tables give one pfet_01v8_hvt finger of 1 um a drive (the heavy-load
rise_transition slope times the pull-up's width) of 8.0-9.3 ns·um/pF in its
single-finger cells and 10.6-11.1 in its clock cells' parallel fingers of the
same device, while LITHE's runs of the kit's netlists give 10.49 in every one
of them, within 0.01%. The kit's rise tables of single-finger cells are 14-23%
faster at heavy load than their own netlists; the class is found from the
netlist, not named by hand.

## Sign-off: coverage, accuracy gates and the signed-off libraries

Every check states what it must cover, from the manifest (the definition:
every cell, every arc with the tables written for it and their sizes), the
kit (every input pin of each cell) and this specification (the kit figures at
every library at one of the kit's conditions, whatever files the kit holds);
anything it did not cover fails, named: a missing kit file, cell, arc or pin
capacitance, an entry, midpoint or constraint point without a run, an empty
list of figures. A missing tool, file or report section, an unparsed line, a
crash or a time-out is a failure or a numbered error, never a pass.

The accuracy gates are the figures that judge a cell's model against another
reference: the kit figures on the library's own netlist and OpenSTA's
interpolation at points the tables never saw (later the timed paths). A cell
whose model misses one of them, in any library of a run, is left out of every
library verify signs off for that run (`DIR/signoff/`, what a user takes: each
library as verified, less those cells), named in the report with its measured
error, and stands in `tests/unmet.tsv` by name, in a row `left out of JOB:
CELL`, until it passes; it is still characterised and verified, so its errors
stay measured. A miss of any other figure fails the sign-off, and then nothing
is signed off.

| id | value |
|---|---|
| accuracy gates | kit_extracted, kit_single_finger_rise, kit_plain, kit_cap_extracted, kit_cap_plain, unseen |

`path_delay` (report_monitor) is an accuracy gate of another kind: it judges
a design's timed paths, each the sum of several cells' arcs, not one cell's
model, so a miss leaves no cell out. It fails the job that runs it (and so
CI), naming the path, input edge and temperature and the stage whose delay
differs most from its transistor-level run.

## The latch's constraints: the criterion

Both the characteriser and the verifier build setup, hold and minimum pulse
width from this criterion (doc/latch-criterion.md): a run passes when the
output is within the band of its level when settled and, where an output edge
is timed, its delay is at most the pushout times the relaxed run's (a pulse
width's both to the output's delay trip point and to its slew trip point at
the new rail); hold passes when the output never leaves the band around the
held level.  A run ends at its settled level, or where its verdict is
known before then: a hold run whose output leaves the band (a failure), a
setup or pulse-width run whose output has not crossed its delay trip point
by the latest time the pushout allows (a failure), any run 0.3 ns after
its last input edge where the latch's loop nodes and its output lie at
the rails of the value it must end storing (a pass: the latch holds it).
Where a run starts with the latch holding a value while the data
is at another, the state is the settled one: the data held long before the
edge (the DC operating point of the closed latch).  Liberty's constraint
tables have no load index, so every written value holds at every load the
output may drive, up to its max_capacitance: each search starts at every
load_step-th index_2 of the output's delay tables and the largest (the
max_capacitance; from the full bracket, at the middle one of them alone
for its first six halvings), then refines the loads around the lightest
and the heaviest of those that rule it (a load of the delay grid, else
the geometric midpoint, between each and its neighbours, run at both ends
of the bracket: a load that fails at the passing end climbs from there,
one that ties joins those that rule) until the loads next to each lie
2^-load_refine of the coarse spacing from it; a search that starts from a
neighbouring temperature's or entry's result starts at the load that
ruled it there and runs the others it set aside (the coarse loads, the
ends of that result's ruling loads and their nearest neighbours) at the
passing end once converged; the load that rules each entry is named in the library
(lithe_ruling_load_rise/_fall).  The verifier runs value + margin
at every index_2 of the delay tables up to the max_capacitance and at the
ruling load, then at the geometric midpoint either side of the load closest
to failing, value - margin at the ruling one; at a midpoint between
entries (the tables' bilinear interpolation), value - margin and value +
margin at the loads ruling the entries around it.

| id | value |
|---|---|
| pushout | 1.10 (10% above the relaxed delay, the kit's violation_delay_degrade_pct) |
| band | 0.10 of VDD |
| settle | 1 ns after the last ramp |
| settle_load | 20 ps more per fF of load on the output (2e4 s/F): a heavy load's output still moves after the latch has resolved |
| load_step | 2 (every other index_2 of the delay grid from the smallest, and the largest) |
| load_refine | 5 halvings of the spacing (on the logarithm of the load) around the ruling loads |
| load_climb | 1 final bracket above the passing end for the first climb (most loads that fail there tie within it), doubled each round |
| iterations | 12 halvings' resolution, by count: every search halves until its bracket is no wider than its full bracket over 2^12 (those that start near a neighbouring entry's or temperature's results too), the passing end written |

## Limits by count

Checked before any simulator starts; nothing is bounded by seconds.

| id | value |
|---|---|
| tran_points | 400000 transient time points per deck (the sum of tstop / tstep), characteriser and verifier |
| grid_points | 256 entries per table |

## Temperatures

| id | value |
|---|---|
| extrapolation | at or above 125 C every deck and library is marked as an extrapolation of the models |
| ci | -40, 25, 100, 125, 150 C |
| full | -40 to 150 C in steps of 5 C (39 libraries) |
| kit | tt, 1.80 V, at 25 and 100 C: the kit's own corners, the reference of the kit figures |

## The libraries' limits

Every input pin's `max_transition` is 1.5 ns. Each output pin's
`max_capacitance` is the largest load of its tables, the kit's last load index:

| pin | max_capacitance |
|---|---|
| sky130_fd_sc_hd__lpflow_isobufsrc_1/X | 0.0824074 pF |
| sky130_fd_sc_hd__lpflow_isobufsrc_8/X | 0.420237 pF |
| sky130_fd_sc_hd__lpflow_inputiso0p_1/X | 0.169383 pF |
| sky130_fd_sc_hd__lpflow_inputiso1n_1/X | 0.169383 pF |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2/X | 0.281992 pF |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_4/Y | 0.784617 pF |
| sky130_fd_sc_hd__lpflow_inputisolatch_1/Q | 0.162058 pF |

An output's `max_transition` is the largest transition in its own tables.

## The test cases' constraints

`tests/cases/latch_path.sdc` (an inputiso1n_1 launching into the latch, SLEEP_B
the clock), in ns and pF: clock clk_sb on port clk_sb, period 10.0, waveform
0.0 5.0, propagated; clock transition 0.15 rising, 0.3 falling; inputs a and
iso_sb with input delay 1.0 and transition 0.2; output q with load 0.005; every
derate (cell delay, cell check, net delay, early and late) 1.0.

`tests/cases/paths.spec` (the monitor's circuits, `tests/cases/paths.v`),
in ns and pF: the ring, 15 stages of sky130_fd_sc_hd__lpflow_clkinvkapwr_4
with 0.002 of wiring per stage; the isolation path `iso_path` (inputiso1n_1,
isobufsrc_1, clkbufkapwr_2, inputiso0p_1, isobufsrc_8, fanout 1) from port a
to port x, `iso_path.sdc`: input transition 0.075, input delay 0.0 with no
clock, 0.002 on each of nets n1 to n4, load 0.020 on x; the clock path
`clk_path` (clkbufkapwr_2, clkinvkapwr_4, clkinvkapwr_4, clkbufkapwr_2,
clkinvkapwr_4, fanout 1) from port clk to the isolation latch's SLEEP_B, its
D from an inputiso1n_1 held isolated, `clk_path.sdc`: input transition
0.075, input delay 0.0 with no clock, 0.002 on each of nets c1 to c4 and sb,
load 0.005 on q; every derate 1.0. Side inputs are Verilog constants at the
value that lets the path through.

## Monitor versus path

`report_monitor -dir RUN -paths SPEC [-kit_temperatures {t ...}] [-out DIR]`
reads a run's manifest and libraries and the circuits of SPEC, and writes
`DIR/monitor.md` (default `RUN/monitor/`), `growth.tsv`, `growth.png` and
`monitor.dict`:

- the ring at transistor level (each stage the cell's netlist of the run,
  the wiring as a capacitor) at every temperature of the run and at
  growth_from: its period, stage delay (period / 30) and its rise and fall
  stage delays apart (a stage's output rising, its pull-up; falling, its
  pull-down);
- each path at transistor level: the whole module of its Verilog, every
  instance on its cell's netlist, constants as ties, each net's wiring and
  each port's load as capacitors, the input a ramp of the stated transition
  rising then falling; the delay from the input's 50% to the end's 50% for
  each input edge, and every stage's; decks of the verifier's own (OpenSTA's
  `write_path_spice` reads the last word of each X line of its subckt file
  as a subckt name and refuses the kit's netlists and the extracted ones,
  Error 1605, and takes one `-power` net where these cells draw from KAPWR
  beside VPWR: what it would tie KAPWR to was not reached);
- OpenSTA's path delay (`report_checks -unconstrained`, each input edge)
  with the run's library at each temperature: the signed-off library where
  it holds every cell of the path, else the job's library as characterised,
  said beside every figure; and with the kit's own libraries at
  `-kit_temperatures` (25 and 100 C), beside, not judged;
- the growth from growth_from to every temperature up to growth_to of the
  ring's period, of each path's transistor-level delay per edge, and of
  OpenSTA's where the run holds a library at growth_from; ring - path per
  temperature (above zero the ring over-predicts a path's growth: guardband
  wasted; below zero it under-predicts: guardband lost); each stage's share
  of a path's growth.

| id | value |
|---|---|
| growth_from | 50 C |
| growth_to | 150 C |
| gate | path_delay on every path, input edge and temperature of the run; an item without both delays fails |

The CI job (`tests/cases/monitor.tcl`) characterises the cells of the
monitor's circuits at the CI temperatures, each arc the paths time on the
main job's grid cut with `set_grid -span` to the entries around the paths'
operating points (every OpenSTA lookup falls in a grid cell of the main
job's grid, so it interpolates as on the main job's libraries); the
transistor-level runs add 50 C. The long form reports the full sweep
(`tests/cases/lpflow_full.tcl`, doc/monitor-full/).

## Regression watch

Every `write_liberty` writes the run record, `manifest.dict`, beside the
libraries (lib/lithe/record.tcl writes, reads and validates it; format
`lithe-run-record-2`): per library its operating condition {corner vdd
temp}; the kit, its model library, corner and the sha256 of every file the
corner's section reads; the Liberty the header came from and its sha256;
each cell's netlist, its sha256 and its grid; the simulator's version, the
user's options and the decks' `.option` line; the recipe, every constant
that shapes a deck or a criterion, read from the variable that defines it
(each module declares its own with `lithe::recipe::declare`); and per
cell, condition and procedure the decks that made its tables, each by its
cache key and whether it came from the cache. `verify`, `diff_run` and the
reports read it; nothing of the process that made the run is needed.

`diff_run RUN_A RUN_B [-tolerance pct] [-floor ps] [-out FILE]` compares two
run folders from their files alone. Libraries are paired by condition (by
VDD and temperature when the runs' corners differ, the corner then one of
the records' differences). Every value is keyed by cell, pin, related pin,
timing type, `when` as a Boolean function (the variables it depends on and
its truth table over them), table and index point; pin capacitances,
limits and the cell's area by cell, pin and attribute. An entry has moved
when |B - A| > max(tolerance x |A|, floor): against run A's value, so that
a zero or a change of sign needs no special case. It prints, in order,
what differs between the two records (kit, corner, model files by hash,
simulator, options, recipe constants, netlists, grids, conditions), the
decks (how many came from the cache, how many keys the runs share), each
table with moved entries (its worst point: the largest relative change,
both values, the change in % and in ps or fF), the largest change of any
entry compared, the entries on one side only, those a record declares that
its library holds no value for, the tables whose indices changed (not
compared point by point), and the counts; every entry that differs goes to
a TSV (`-out`, default `RUN_B/diff_run.tsv`). Two values under one key, a
run folder, record or library missing or cut, a library whose header
contradicts its record: numbered errors naming the file, never "no diffs".

| id | value |
|---|---|
| tolerance | 0% |
| floor | 0.01 ps |
| cap_floor | 0 fF |

The default tolerance is the run-to-run spread of an identical deck, and
that is zero: the same run in a fresh work folder runs every deck again and
writes every value to the last digit the same (tests/diff_run.test); the
floors are the verifier's (figures entry and pin_cap).

## Planted faults

Each must be caught by a value outside its tolerance on the faulty item alone,
on a point the check simulates (or takes from a run the verifier simulated on
the library itself), never by a simulator error. A fault is a text edit confined
to one arc's timing group or one pin: on its copy the check that planted it runs
on that arc or pin alone, every other arc's and pin's results being the
library's own, and the checks that run no simulator (OpenSTA's read, the lint,
the coverage, Yosys, the latch path) run on the whole copy, a verdict of theirs
that the library passes and the copy fails counting as a failure elsewhere. No
run of the planted faults' round repeats one of the rounds on the libraries: a
probe whose deck block (stimulus, load, temperature, netlist, models, options and
starting state) those rounds ran takes their values, and the report says how
many probes the round simulated and how many it took. The faults:

- cell_rise and cell_fall swapped where they differ most; the same on the
  latch's rising_edge arc;
- a delay table off by 1000 (a unit);
- a timing sense flipped;
- a pin capacitance doubled;
- one table entry 1.5 times the entry tolerance off, and one 0.5 times (which
  must raise nothing); one pin capacitance the same way; one near-zero delay
  1.5 times the floor off, where the floor rules;
- in every library other than the one holding the set above, one entry 1.5
  times the tolerance off, on alternating sides;
- the latch's setup and hold tables swapped; setup rise_constraint and
  fall_constraint swapped; min_pulse_width halved; a setup entry 1 ps earlier
  (inside the margin: nothing);
- one transistor's length doubled in the netlist the characteriser simulates
  (not built);
- for the monitor: clkbufkapwr_2's delay and transition tables scaled by 1.15
  in every library (caught on the clock path's falling input, naming the
  path, the edge and the cell), by 1.05 (nothing); one path delay of the
  run's moved to 10.1% above or below its transistor-level delay (caught on
  that item alone), to 9.9% (nothing); an item without one of its delays
  (caught on that item alone).

## CI budget and the long form

| id | value |
|---|---|
| ci | all of CI (`.ci/run` on a clean clone with an empty HOME) at most 25 minutes on 2 cores of a host of the usual speed, for what CI holds today; the rest of CI's hour left for what comes (the shares below); inside it the CI sample (`tests/cases/ci_sample.tcl`: clkinvkapwr_4, inputiso1n_1, isobufsrc_8's SLEEP->X arc and inputisolatch_1 on the main job's grids at the five CI temperatures), characterised and verified in full, its core-seconds at most 35% of those at lib/ tree `eeafaaa763bdc389f4539d42897b477241ab8d89` (doc/bench.md, both measured side by side in one run on one machine) |

CI's hour, shared: minutes of `.ci/run` on 2 cores of a host of the usual speed.
Each part of the mission still to come adds its row when it lands; the sum stays
within the hour, so that on the slowest host seen (2.15 to 2.3 times slower per
core) what CI holds today stays within the users' 60 minutes (25 x 2.3 = 57.5).
The cost line at the end of CI's output (its wall time over that of a fixed
ngspice deck of its own, `.ci/cost.sp`) shows a landing that moves the share.

| share | minutes |
|---|---|
| today | 25: what CI holds today (the CI sample and every other test) |
| monitor | 5: the ring oscillator against two timed paths, 50 to 150 C |
| diff_run | 5: the run record and diff_run between runs |
| reduced_vdd | 5: the reduced VDD where delay stops rising with temperature |
| corners | 12: the ss and ff corners |
| power | 5: leakage and internal power |
| spef_sdf | 2: SPEF and SDF |
| slurm | 1: the Slurm engine |

The long form, the main job (`bin/lithe`, all seven cells), runs outside CI; its
report, doc/lpflow-report.md, names the tree hash of lib/, the sha256 of its job
script and of spec/bounds.tcl, and a CI test fails when any of them differs from
the checkout.

## Full sweep budget

| id | value |
|---|---|
| full | the full sweep (`tests/cases/lpflow_full.tcl`, the main job every 5 C from -40 to 150 C), cold, on 8 cores: characterize and write_liberty at most 15 minutes, verify in full at most 30 minutes; a rerun makes no ngspice run and writes byte-identical libraries |

The full sweep runs outside CI as the main job does; its short report,
doc/lpflow-full-report.md, names what it was made from and the time of each
phase, and a CI test ties it to the checkout.

## Interpolation audit

`report_interpolation -dir RUN [-kit_corners {t0 t1}] [-out DIR]` reads a run's
manifest and libraries and, for every entry of every cell_rise, cell_fall,
rise_transition, fall_transition, setup, hold and min_pulse_width table of every
arc, at every temperature of the run but the two corners, predicts the entry as
the line through the same entry of the corner libraries (interpolation between
them, extrapolation outside) and compares it with the library's own entry: no
table interpolation enters, the run's libraries sharing their grids (a table
missing or on another grid is an error). The same line through the kit's own
tables at those corners is set beside it, at the entries of LITHE's grids that
are the kit's first corner's indices, the kit's second corner's table taken at
those loads by linear interpolation along its own indices (its loads differ from
the first corner's); the report says how far pairing the kit's entries by
position instead would move that error. A report, not a pass mark: it judges
nothing, and a run it cannot read is an error, never an empty report.

| id | value |
|---|---|
| corners | 25 and 100 C: the kit's tt corners, the default of -kit_corners |
| error | (predicted - direct) / max(\|direct\|, floor); below zero under-guardbanding (less delay, transition, setup, hold or pulse width than the direct run: a timing risk), above zero over-guardbanding |
| floor | 2 ps for delays and transitions (the unseen figure's floor) |
| constraint_floor | 5 ps for setup, hold and min_pulse_width (the constraint margin's floor) |
| worst | 10 points on each side, each table entry once at its worst temperature, overall and between the corners |
| paper | at 65 C from 25 and 125 C, -6% to 10% ("Optimizing Temperature Guardbands", section V(c), Fig. 7, a 45 nm predictive model), set beside the run's from 25 and 125 C and from the corners |
| planted | a library at 60 C that is the exact line through the corners' shows zero error there; one entry of it 8% above (below) the line is named first among the under- (over-) guardbanding points |

## Parts not built yet

Each is a row of `tests/unmet.tsv` until a test shows it built and its figures
met: SPEF and SDF;
diff_run's corner case (tt against ss, which needs the corners); ss and ff corners at the kit's voltages; the temperature inversion
search; the guardband table; leakage and internal power; the Slurm engine;
metastability (next release); the planted fault of one transistor's length
doubled; the main job on the rc netlist (the layout's wiring resistance, which
moves isobufsrc_8's tables by 5-13% on average and every other cell's by at most
2%; doc/kit-agreement.md).

# LITHE — Library Inspection across Temperature Hot Extremes

A standard-cell characteriser in Tcl 8.6. It drives ngspice 45 in batch mode on the
SkyWater sky130 kit (`$PDK_ROOT/sky130A`) and writes one Liberty library per
temperature, from -40 to 150 C, for the sky130_fd_sc_hd lpflow isolation and
always-on cells. Every number in a library comes from LITHE's own runs; the kit's
Liberty is read for its header (units, trip points, derate, templates), for each
cell's structure (pins, pg_pins, function), and as the reference to compare against.

`doc/specification.md` states every figure LITHE signs off against, with its bound,
and the acceptance of each use case; `spec/bounds.tcl` is the same in the form the
code reads (the verifier's gates and the latch criterion take their values from it).
`tests/unmet.tsv` is the one list of what is not met: every figure measured outside
its bound and every part of the specification not built yet. No release is cut while
it holds a row.

## The two commands

On a machine with the tools in place (tclsh 8.6 + tcllib, ngspice, magic, netgen,
sta, yosys; python3 with NumPy and Matplotlib for the plots, which .ci/run installs)
and `PDK_ROOT` pointing at the folder that holds the kit (`$PDK_ROOT/sky130A`;
LITHE looks nowhere else, and says `nokit` with the path it looked in when the kit
is not there), from the repository root:

    bin/lithe                 # the main job (the long form): tests/cases/lpflow.tcl, writes out/lpflow/
    tclsh tests/all.tcl       # the tests (what .ci/run runs), with the CI sample

`bin/lithe SCRIPT.tcl` runs any script written in the LITHE command set;
`bin/lithe -debug SCRIPT.tcl` adds Tcl's stack trace to an error.

`tclsh tests/all.tcl [FILE.test ...]` runs each test file in a tclsh of its own, the
files side by side over the cores it has (`LITHE_JOBS`, else `nproc`): each file
that runs ngspice gets its share of them as its `LITHE_JOBS`, never more at once
than there are cores; the CI sample starts first with most of them, in a work
folder of its own, and the file that reads its run (signoff_latch.test) after it;
each file's output is shown whole, in the files' order. It
ends with tcltest's `all.tcl: Total N Passed N Skipped N Failed N`; it exits
non-zero when a test fails, is skipped, or a file fails to load (which counts as a
failed test). It works in a fresh `/tmp/lithe-test-PID` (or `$LITHE_WORK`), kept
and named when the run fails, and gives the tools a `TMPDIR` and an empty `HOME`
inside it. The files run in a private mount namespace (`unshare`; in a user
namespace when not root) whose `/tmp`, `/var/tmp` and `/dev/shm` start empty, so
that only the run's own files are there; after a green run it deletes the work
folder and fails on each thing left in those three or in `HOME`, or added or changed
in the checkout (`git status`), naming it; with no namespace the run fails. `.ci/run`
first runs a fixed ngspice deck (`.ci/cost.sp`: the kit's models and a ring of
minimum inverters, the smaller of two runs), prints tests/unmet.tsv, runs it (each
test file's wall time after it) and ends with its cost (`cost: W s wall (M min) on N
cores; the reference deck (.ci/cost.sp) R s; wall / deck X`, X the same on a faster or
slower machine for the same CI: a report, never a gate), `unmet: N rows` and, last,
`N passed, N failed`.

## The CI sample and the long form

CI characterises and signs off a fixed sample, `tests/cases/ci_sample.tcl`: the cells
that between them hold every kind of arc and supply (clkinvkapwr_4: the always-on
KAPWR supply; inputiso1n_1: SLEEP_B isolation, arcs with `when`; isobufsrc_8's
SLEEP->X arc: the worst grid point, negative and near-zero delays at slow inputs,
the kit's worst medians (its A->X arc is left to the long form, for CI's hour);
inputisolatch_1: latch arcs, setup, hold, minimum pulse width) on the main job's
grids at the five CI temperatures, and verifies it in full: every table entry, every midpoint and the seeded random points
of every arc, and every constraint entry and midpoint, at every temperature
(tests/ci_sample.test asserts the counts equal the table sizes, and holds every figure
and verdict of its results, and every table of its report, to those the sample gave
before the verifier's checks were files of their own:
tests/cases/ci_sample_before.dict.gz). The main job and the CI sample give each cell
its own grid: the kit's indices with a point inserted only where the cell's tables
bend (doc/grid-refinement.md). The specification's budget for all of CI is 25
minutes on 2 cores (`taskset -c 0,1`) of a host of the usual speed, the rest of CI's
hour left for the parts still to land, and the CI sample's core-seconds 0.35 of those
at lib/ tree `eeafaaa7`; both are rows of tests/unmet.tsv. Side by side on one machine
with commit 1f98d79, the sample's core-seconds, characterisation and verification,
are 0.63 and 0.67 of its own in two runs at lib/ trees `4a068273` and `9d98ae40`
(the latch's searches 0.53 and 0.58, the verifier's constraint probes 0.37 and 0.54:
doc/bench.md, "CI's hour: where it stands"); all of CI took 30.2 minutes on 2 cores
of an otherwise idle machine (commit ab89fda, lib/ tree `fd80f4b1`, 2026-12-21; the
reference deck 5.06 s, wall / deck 357, some 57 minutes on a host of the usual speed),
and 12.3 minutes on 8 cores of an otherwise idle machine (commit
a91984c, wall / deck 105, some 17 minutes at the usual speed).
Beside it CI runs
small cases of its own, each signed off by verify: the kit's netlist as shipped
(plain.tcl), negative delays at the 1.5 ns row (negative_delay.tcl), the rc netlist
(rc.tcl), the drive per micron of one pull-up finger in eight cells (drive.tcl, with
the kit's twin tables: tests/kit_evidence.test), the latch alone (latch.tcl) and the
monitor against the timed paths (monitor.tcl: tests/monitor.test, 177 s alone on 2
cores, its share 3 minutes: doc/bench.md, "The monitor's share") and the regression
watch (diff_run.tcl and its variants: tests/diff_run.test, 128 s alone on 2 cores, its
share 3 minutes: doc/bench.md, "diff_run's share").

The long form is the main job, `bin/lithe` with no argument (all seven cells,
verified in full, outside CI), and beside it the rc job, `bin/lithe
tests/cases/lpflow_rc.tcl` (the same cells on the rc netlist at the kit's 25 and
100 C, report `doc/lpflow-rc-report.md`, for the kit comparison of
doc/kit-agreement.md). Each report names the Git tree hash of lib/, the sha256 of
its job script and of spec/bounds.tcl it was made from; tests/longform.test fails
when any differs from the checkout, so a change to the characteriser or the
verifier lands with fresh long-form runs and reports. The main job's committed report
is a cold run at lib/ tree `fd80f4b1` (2026-12-21, a fresh work folder, 4 ngspice
processes on 6 cores shared with the monitor's job and the full sweep's rerun): 9.3
minutes to characterise and 7.8 to verify (1688 and 1709 core-seconds of ngspice); every
figure is that of the report it replaces, of lib/ tree `7df0a626`, made from the cache
of earlier runs. The rc job's ran cold at lib/ tree `7df0a626` (2026-12-21, 2 ngspice
processes on 2 cores while the full sweep ran on the other six: 12.0 minutes to
characterise and 13.6 to verify, 1323 and 1559 core-seconds of ngspice); its committed
report is the same job again at lib/ tree `fd80f4b1`, which changes no deck, every deck
from the cache, every figure the same. Against the
reports of lib/ tree `4d0beae8` (commit 1f98d79) the main job's setup, hold and
pulse-width entries lie within one final bracket of the search at 1013 of 1015
entries; of the other two, one lay 0.99 ps below the largest of direct runs before,
and one, 125 C setup_falling rise_constraint at (1.5, 0.13), lies 1.03 ps (1.05 final
brackets) below it now, a row of tests/unmet.tsv (doc/bench.md, "The values"); every
other figure the same but the verifier's constraint shares, whose runs step and end
otherwise.

The full sweep, `bin/lithe tests/cases/lpflow_full.tcl`, is the main job's cells,
arcs and grids at every 5 C from -40 to 150 C: 39 libraries, those at or above 125 C
marked as extrapolating the models, verified in full outside CI. Its short report,
`doc/lpflow-full-report.md` (the summary.md every verify writes beside its report.md:
a row per temperature, the time of each phase with its cores and the machine's load),
is tied to the checkout by tests/fullsweep.test. Cold (lib/ tree `7df0a626`, 2026-12-21,
8 ngspice processes pinned to 6 of the machine's 8 cores) it took 34.9 minutes to
characterise and 37.6 to verify, against the specification's 15 and 30 on 8 cores (rows
of tests/unmet.tsv); at lib/ tree `0f636dbc` it had taken 84.8 and 100.8 on 8 cores of a
machine shared with other runs. doc/bench.md says where the time goes. A rerun makes
no ngspice run and writes the same bytes (5.4 minutes); the committed report is such a
rerun at lib/ tree `fd80f4b1`, which changes no deck. Long work prints a line per
finished batch of decks on stderr: decks done of the step's total, from the cache,
failed, elapsed, the time left and the phase so far, plain text whether stderr is a
terminal or not.

The main job, the full sweep and the CI sample end with `report_interpolation`, the
interpolation audit: each entry of every library against the line through the same
entry of the 25 and 100 C libraries, the kit's tt corners (doc/specification.md,
"Interpolation audit"). CI
runs it on the CI sample's five temperatures: tests/ci_sample.test recomputes its
figures from the written libraries and plants on them a 60 C library on that line
(zero error there; one entry 8% off it named first between the corners), and
tests/interp.test plants runs whose every error has a closed form. Its long form, on
the full sweep, is committed in `doc/interpolation-audit/` (lib/ tree `fd80f4b1`).
Between 25 and 100 C the line misses LITHE's direct runs by a median of at most 0.22%
at any temperature (95th percentile 0.90%), mostly over-predicting; outside them it
under-predicts: at 150 C a median of 0.84% (95th percentile 4.0%), at -40 C 1.59%
(5.4%), and at or above 125 C nine rise delays in ten are under-guardbanded. Near-zero
delays and constraints miss the most: clkinvkapwr_4's cell_fall at 1.5 ns and the
lightest load is predicted at -10.6 ps for -40 C against 25.2 ps run directly. At
65 C from 25 and 125 C, as "Optimizing Temperature Guardbands" (section V(c)) does
for its -6% to 10%, the median is 0.35% and the 95th percentile 1.48%. The
temperature slope's sign stands beside each table: clkinvkapwr_4's cell_rise falls
with temperature at every entry, its cell_fall rises at every entry. The kit's own
25 and 100 C tables predict LITHE's direct runs within a median of 5.7% to 7.6%,
mostly the kit's difference from LITHE; their loads differ by up to 10.85%
(clkinvkapwr_4), and putting the 100 C table on the 25 C loads moves that error by
up to 20% at one point against pairing the entries by position.

The monitor against the paths, `report_monitor` (doc/specification.md, "Monitor versus
path"): a 15-stage ring oscillator of clkinvkapwr_4, the monitor a guardband is set
from, against two timed paths of the listed cells (tests/cases/paths.v: an isolation
path inputiso1n_1, isobufsrc_1, clkbufkapwr_2, inputiso0p_1, isobufsrc_8 into 20 fF, and
a clock path of clkbufkapwr_2 and clkinvkapwr_4 stages to the isolation latch's
SLEEP_B; 2 fF of wiring per net, 75 ps input transition; every value in
tests/cases/paths.spec, and in each path's SDC, which tests/spec.test compares), at
transistor level on the run's netlists (decks of the verifier's own, written from the
Verilog: OpenSTA's write_path_spice refuses the kit's subckt files) and in OpenSTA with
the run's library at each temperature. CI runs it on its own job
(tests/cases/monitor.tcl: the path cells at the CI temperatures on the main job's grids
cut to the paths' operating points) in tests/monitor.test, with planted libraries
(clkbufkapwr_2's tables scaled by 1.15 fail on the clock path's falling input naming
the cell, by 1.05 pass), the gate's edges at 10.1% and 9.9% each way on one item among
twenty, and the ring against a deck written in the test. Its report is committed in
`doc/monitor/`, the full sweep's in `doc/monitor-full/` (lib/ tree `fd80f4b1`): OpenSTA's
path delay from LITHE's libraries is within -3.20% (the clock path's rising input at 15
and 25 C) to +0.41% of the transistor-level run at all 39 temperatures, both paths and
both edges (the gate is 10%); the kit's own 25 and 100 C libraries time the same paths
-7.10% to +2.45% from LITHE's runs. From 50 to 150 C the ring's period grows +1.80%
(its stages' rising outputs 6.5% faster, falling ones 10.3% slower), while the paths
grow -2.48% to +0.47% at transistor level: the ring over-predicts every path's growth
at every temperature, by up to 4.28 points (the isolation path's falling input at 150
C), a guardband wasted, never lost. At 85 C it is +0.58% against -0.96% to +0.04%,
where "Optimizing Temperature Guardbands" (section III(c), Fig. 4) found a ring
under-predicting two paths, 20.6% against 26% and 32%, on a 45 nm predictive model.

## The main job (tests/cases/lpflow.tcl)

The seven lpflow cells of the mission: six combinational (isobufsrc_1/_8,
inputiso0p_1, inputiso1n_1, clkbufkapwr_2, clkinvkapwr_4) and the isolation latch
inputisolatch_1, every arc, five temperatures. The combinational cells run on the
kit's 7x7 grid refined to 13x13 (`-refine {1 1}`): the smallest refinement at which
OpenSTA's interpolation of every delay and transition meets max(5%, 2 ps) against
direct transistor runs at points the tables never saw (doc/grid-refinement.md:
the kit's grid misses by up to 2.8 times the allowed error, `{1 0}` and `{2 0}` by
up to 1.4 and 1.2 times, `{1 1}` stays at 0.90 of it). The latch runs on `-refine {1 0}`
(13x7) for its two delay arcs, and its setup, hold and minimum pulse width on a 7x7
grid that holds the kit's 3x3 indices: on the kit's own the tables miss the
criterion at their midpoints by up to 1.4 times max(5%, 5 ps), on 7x7 at none
(doc/latch-criterion.md):

```tcl
set_kit sky130A -corner tt -vdd 1.80
foreach c {isobufsrc_1 isobufsrc_8 inputiso0p_1 inputiso1n_1 clkbufkapwr_2 clkinvkapwr_4} {
    define_cell sky130_fd_sc_hd__lpflow_$c -netlist extracted
    set_grid sky130_fd_sc_hd__lpflow_$c -from_kit -refine {1 1}
}
define_arc sky130_fd_sc_hd__lpflow_isobufsrc_1  -related_pin A     -pin X -timing_sense positive_unate -when "!SLEEP"
...
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
define_cell sky130_fd_sc_hd__lpflow_inputisolatch_1 -netlist extracted
set_grid sky130_fd_sc_hd__lpflow_inputisolatch_1 -from_kit -refine {1 0} \
    -constraint_index_1 {0.01 0.13 0.25 0.5 0.75 1.0 1.5} -constraint_index_2 {0.01 0.13 0.25 0.5 0.75 1.0 1.5}
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin D -pin Q -timing_sense positive_unate -when "SLEEP_B"
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin Q -timing_type rising_edge
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type setup_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin D -timing_type hold_falling
define_arc sky130_fd_sc_hd__lpflow_inputisolatch_1 -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width
set_temperature_sweep {-40 25 100 125 150}
characterize
write_liberty -dir out/lpflow
verify -dir out/lpflow
```

`doc/lpflow-report.md` is the sign-off report of that run, verified in full, with the
lib/ tree, job script and specification it was made from. Every figure meets its bound
but isobufsrc_8's medians against the kit's tables (rise_transition 21-23%, the kit's
above LITHE's): isobufsrc_8 is left out of the signed-off libraries
(`out/lpflow/signoff/`, the six other cells), and tests/unmet.tsv lists it with the
values measured until it passes.
doc/kit-agreement.md explains the kit's tables by measurement: three isolation cells
are ordinary cells whose kit tables are copies, the kit's tables give one pull-up
finger drives 38% apart where LITHE's runs give one, and the wiring's resistance
(the rc netlist) against the C-only extraction.

## Commands

| command | what it does |
|---|---|
| `set_kit KIT [-corner c] [-vdd v] [-models lib]` | the kit under `$PDK_ROOT` (nowhere else); an unknown kit is error 2001 `nokit`, a kit missing from `$PDK_ROOT` 2005 `nokit`, both with the path looked in; `PDK_ROOT` unset is 2006 `nokit`; VDD must be > 0 |
| `set_work_dir DIR` | where run folders and the cache live (default `$LITHE_WORK`, else `~/.cache/lithe`) |
| `define_cell CELL [-netlist extracted\|rc\|plain]` | extracted: Magic extraction of the kit's layout with parasitic C, Netgen LVS against the kit netlist must say "Circuits match uniquely"; rc: the same with the wiring's resistance (Magic's extresist on the kit's tech file with the diffusion, diffusion-contact and well resistance taken out, which the models and tap cells carry; its capacitors are exactly the C-only netlist's), LVS-checked the same way; plain: the kit's netlist as shipped |
| `define_arc CELL -related_pin P -pin Q [-timing_sense s] [-when cond] [-timing_type t]` | a timing arc. `combinational` (the default): `-when` (a conjunction such as `"A&!B"`) sets side inputs in the deck and is written as `when` and `sdf_cond`; side inputs it leaves open take the first non-masking state of the Boolean difference of the pin's `function`. A `-when` that masks the arc (1306), or a `-timing_sense` the function contradicts (1307), is refused; without `-timing_sense` the function gives it. A latch's state variable (`IQ`) stands for what it holds while transparent, so D->Q is an arc of `SLEEP_B&D`. A latch cell also takes `rising_edge`/`falling_edge` (enable -> output, the edge that opens it), `setup_*`/`hold_*` (data against the edge that closes it) and `min_pulse_width` (the enable's active pulse), checked against the kit's `latch` group (1309, 1310; no `-when`/`-timing_sense`, 1311) |
| `set_grid CELL -from_kit \| -index_1 {..} -index_2 {..} [-refine {n1 n2}] [-span {{s0 s1} {c0 c1}}] [-constraint_refine {n1 n2} \| -constraint_index_1 {..} -constraint_index_2 {..}] [-constraint_loads {..}]` | table indices, by default the kit's; `-refine` keeps every index and inserts n1 (n2) geometric points into each index_1 (index_2) interval; the template is named for the size (`del_1_13_13`) and declared in the header. `-span` keeps of each index only the entries that bracket the span (slews, loads), so that every grid cell is one of the full grid's: a job that needs the tables only where a design works (the monitor's CI job) interpolates there as the full grid does; a span that is no pair of pairs is 1409, one outside the indices 1410. A latch's setup, hold and pulse-width tables run the kit's indices of those tables, refined the same way by `-constraint_refine`, or the indices given (index_1 the enable's transition, index_2 the data's; templates `vio_7_7_1`, `constraint_7_0_1`); each of their values is the largest over the loads on the latch's output up to its max_capacitance: searched at every other index_2 and the largest (the max_capacitance), then at loads refined around the one that rules the entry (doc/latch-criterion.md), the ruling load of each entry written beside its table (`lithe_ruling_load_rise`/`_fall`). `-constraint_loads` gives other loads (pF), for studies such as bench/latch_loads.tcl, not for a library to sign |
| `set_temperature_sweep {T ...} \| -from -to -step` | temperatures in C, above absolute zero; a repeat (`{25 25.0}`) or two temperatures that would share a library name is refused; a fraction of a degree keeps its digits in the name (`025p5C`) |
| `set_sim_option NAME VALUE` | an ngspice `.option` in every deck (and so in every cache key) |
| `characterize` | one operating condition record `{corner vdd temp}` per sweep point; every registered procedure (comb_delay, pin_cap, latch_delay, latch_constraint, min_pulse_width) plans its decks for every cell and condition, every limit is checked before the first simulator starts, the decks run through the cache; one progress line per batch of decks on stderr |
| `write_liberty -dir DIR` | one library per condition of the current sweep, `lithe_sky130_fd_sc_hd__tt_025C_1v80.lib` and so on, and the run record `manifest.dict` (below: "The run record"); at or above 125 C the header says the tables extrapolate the models. Tables made for another sweep, kit, arc set, grid or option set are never written: a condition without tables for the current definition is error 5105. A folder that cannot be made is error 5103 (the tables stay in the cache) |
| `verify -dir DIR [-synth_design {verilog F top M ?latch_top M? functions {..}}] [-latch_path {verilog F sdc F top M port_top M instance I}]` | sign-off of the written libraries from the files and the manifest alone (below); writes `DIR/report.md`, `DIR/results.dict` and the signed-off libraries, `DIR/signoff/` (each library less the cells whose model misses an accuracy gate, named on stderr; nothing when the sign-off fails); one progress line per batch of decks. The designs the tool checks map and time are the job's (`tests/cases/designs.tcl` gives the job scripts theirs): without `-synth_design` a library maps a lone latch or a clock inverter chain; without `-latch_path` no latch path is timed, and with it a library that lacks the design's latch cell fails. A design that is not a key-value list, lacks a key or names a file that cannot be read is 1803, 1804, 1805 |
| `report_interpolation -dir DIR [-kit_corners {t0 t1}] [-out ODIR]` | the interpolation audit (doc/specification.md, "Interpolation audit"): every entry of every delay, transition and constraint table of the run in DIR, at every temperature but the corners (default 25 and 100 C, the kit's), against the line through the same entry of the corner libraries (no table interpolation); beside it the same line through the kit's own corner tables. Writes `ODIR` (default `DIR/interpolation/`): `interpolation.md` (per temperature, arc class, cell kind and table with the temperature slope's sign, the ten worst under- and over-guardbanding points, the figure at 65 C), `points.tsv`, `results.dict` and four PNG plots drawn by `python3` with NumPy and Matplotlib (lib/lithe_verify/plots/interpolation.py). A report: it judges nothing; corners not two different temperatures are 1902, a run without a library at a corner 6602, tables that differ between libraries 6603 and 6604, a plotter missing or failing 6102, 6605, 6606 |
| `report_monitor -dir DIR -paths SPEC [-kit_temperatures {t ..}] [-out ODIR]` | monitor versus path (doc/specification.md, "Monitor versus path"): the ring and the timed paths of SPEC (tests/cases/paths.spec: a Verilog, an SDC per path, every wiring capacitance, transition, load and derate once) at transistor level on the run's netlists at every temperature of the run and at 50 C, and in OpenSTA with the run's library at each temperature (the signed-off one where it holds every cell of a path, else the job's, said beside every figure) and with the kit's at 25 and 100 C; the gate path_delay (10%) on every path, input edge and temperature; the growth from 50 to 150 C of the ring and each path and edge, where the ring over- or under-predicts each path's, each stage's share. Writes `ODIR` (default `DIR/monitor/`): `monitor.md`, `monitor.dict`, `growth.tsv` and `growth.png` (lib/lithe_verify/plots/monitor.py). A miss is 1953 after the report is written, naming the path, edge, temperature and the stage that differs most; a spec, Verilog or SDC it cannot read or use is 68xx naming the file, line or instance |
| `diff_run RUN_A RUN_B [-tolerance pct] [-floor ps] [-out FILE] [-help]` | the regression watch (doc/specification.md, "Regression watch"): two run folders compared from their run records and libraries alone, libraries paired by condition (by VDD and temperature across corners), every value keyed by cell, pin, related pin, timing type, `when` as a Boolean function, table and index point; prints what differs between the records (kit, corner, model files by hash, simulator, options, recipe constants, netlists, grids), the decks (how many from the cache, how many keys shared), each table with an entry moved beyond max(pct of A's value, floor) with its worst point, both values and the change in % and ps, the largest change, the entries on one side only or without a value, the tables whose index changed, and the counts; every entry that differs goes to `-out` (default `RUN_B/diff_run.tsv`). Defaults: 0% (the run-to-run spread of an identical deck, measured zero) and the verifier's floors (0.01 ps; capacitance 0 fF). A missing folder, record or library, a record of another format, a cut or contradicting library: 69xx or 602x naming the file |

Every error is one message on stderr, `lithe: SCRIPT:LINE: Error NNNN: ...`, naming
the script line (inside loop bodies too) and the file or object at fault, with no
stack trace; exit 1. Tcl's own errors in a script are 0902, a command left
incomplete at the end of the script (a missing brace) 0901. `doc/messages.md`
lists every number; each is raised at one place.

## What is measured

- **Delay and transition** (procedures/comb_delay.tcl): per arc and index_1 row one
  deck, per point and input edge one transient: a linear ramp on the related pin
  (the slew trip points and derate of the kit's header), side inputs held, a load
  capacitor; the transient stops once the input's ramp has ended and the output
  has passed its last trip point (a slow input into a fast cell gives a negative
  delay: the output passes its trip points before the input reaches its own).
- **Pin capacitance** (procedures/pin_cap.tcl): the charge drawn through the pin
  while its input ramp lasts, over VDD, averaged over the cell's grid, other inputs
  at a non-masking state; `capacitance` is the mean of rise and fall. A latch's
  enable opens it with the latch settled, holding the opposite of D.
- **A latch's opening arc** (procedures/latch_delay.tcl): per point and data level V
  the latch starts settled, closed and holding !V with D held at V long before the
  edge: the DC operating point, the stored value picked by `.nodeset` on its
  feedback loop (lib/lithe/latchstate.tcl finds the loop in the netlist and checks
  every run's starting levels); the enable's measured edge opens it; V = 1 gives
  cell_rise/rise_transition, V = 0 cell_fall/fall_transition.
- **Setup, hold and minimum pulse width** (procedures/latch_constraint.tcl,
  procedures/min_pulse_width.tcl, lib/lithe/latchsearch.tcl, lib/lithe/latchprobe.tcl,
  lib/lithe/bisect.tcl): by bisection by count to 1/2^12 of each entry's full bracket,
  every round one cached deck per arc holding a probe per searching entry and load;
  the criterion is OpenRAM's pushout (the kit's `violation_delay_degrade_pct 10`):
  setup passes when the latch keeps the new data and D -> Q is at most 10% above the
  relaxed run's, hold when Q never moves more than 10% of VDD from the old value, the
  pulse width when new data gets through within the setup criterion
  (doc/latch-criterion.md, and the library's header). Where a search starts: of a
  sweep's temperatures the middle one is searched cold (the entries at even positions
  of a table from the full bracket, their first six halvings at one load, the others
  from a bracket around their neighbours' results), every other temperature from the
  one or two next to it already done, level by level: each entry from a bracket
  around the line through its values there, bisected at the load that ruled it
  there, the loads it started from and the ends of the ruling ones there with their
  nearest neighbours run at the passing end once it has converged (one that fails
  there is climbed to, one final bracket first). A bracket that does not hold is
  widened by doubling, by count; a setup entry's relaxed runs are shared by its
  table's column. Each probe's run ends where its verdict is known: a hold probe
  whose output leaves its band, a setup or pulse-width probe not crossed in time, any
  probe whose latch has resolved to its end value 0.3 ns after its last edge
  (doc/latch-criterion.md, "When a probe's run ends"; a run that ends otherwise
  before its settled level is error 4328).
  The passing end is written; a bisection that does not bracket is error 4320/4321
  (4327 where a relaxed run fails, 4324 where a bracket near a prediction passes
  below and fails above) naming cell, arc, point and temperature.

## Sign-off (verify)

The verifier reads each library and the run record `manifest.dict` (kit, models,
netlist mode, options), extracts and LVS-checks the netlists itself and builds its own decks from
what the library says (a PULSE driver, the input's crossing from the stimulus, the
output's direction from the library's `function`, the tables checked from its
`timing_sense`; a constant current for pin capacitance). Its checks are files of
their own (lib/lithe_verify/checks/), run in the registry's order, and the report
numbers its sections by it. Each check covers all it must, from the manifest (the
definition: every cell and arc, with the tables written for it), the kit and the
specification; anything it did not cover, and a tool that is missing, fails or
prints what is not understood, is a failure naming it, never a pass:

1. `lvs`: LVS of every cell; the library's netlist is the LVS-checked one.
2. `coverage`: every cell, arc, table and entry of the manifest's definition, and
   every input pin's three capacitances, in every library; what is missing fails,
   named, at its temperature.
3. `sta_read`: OpenSTA reads every library with no Warning/Error line and no line
   it does not expect.
4. `lint`: what OpenSTA accepts silently (units, pg pins, names, tables).
5. `synth`: Yosys + ABC map the job's design (`verify -synth_design`: the job scripts
   give `tests/cases/iso_wrapper.v`) with each library that holds the functions it
   names (`dfflibmap` maps its `$_DLATCH_P_` onto the library's latch; a library
   without them maps a lone latch, or a clock inverter chain, with cells standing in
   for what ABC needs, none of them used), `check -assert`, only the library's cells.
6. `latch_path`: OpenSTA times the job's latch path (`verify -latch_path`: the job
   scripts give `tests/cases/latch_path.v`, an inputiso1n_1 launching into the latch,
   SLEEP_B the clock, `latch_path.sdc`) and its library setup and hold times equal
   the tables at OpenSTA's slews within max(1%, 1 ps); a library that lacks the
   design's latch cell fails.
7. `kit`: against the kit at its own conditions (tt, 1.80 V, 25 and 100 C: every library
   at one of them, whatever files the kit holds; a missing kit file, cell, arc or
   capacitance fails, named), per arc and table: median |LITHE - kit| /
   per arc and table: median |LITHE - kit| / kit at the kit's own indices, on the
   library's own netlist, at most 10% (extracted and rc), 25% (plain netlist), and 20%
   for cell_rise and rise_transition of a cell whose output pull-up is single pfet
   fingers (found from the netlist; why: doc/kit-agreement.md); beside an extracted
   or rc library the kit's netlist as shipped is reported; every pin capacitance
   within 10% (25% plain) of the kit's; setup, hold and min_pulse_width beside the
   kit's with the signed difference (reported: the kit's criterion is unpublished).
8. `entries`: every table entry of every library against the verifier's run at its
   indices (max(0.1%, 0.01 ps)).
9. `caps`: pin capacitance within 5% of the constant-current run.
10. `unseen`: OpenSTA's interpolation against direct runs at every midpoint and 8
   seeded random points per arc: max(5%, 2 ps).
11. `constraints`: every entry and every midpoint of the setup, hold and pulse-width
   tables of every library, run by the verifier's own probes at the value (at a
   midpoint, the bilinear interpolation) minus max(5%, 5 ps), which must fail the
   criterion at the load the library says rules the entry, and plus it, which must
   pass at every load of the delay grid and the ruling one, then, in a second round,
   at the midpoints between the load closest to failing (the largest share) and its
   grid neighbours; a midpoint runs both at the loads ruling the entries around it
   (doc/latch-criterion.md). Each run ends where its verdict is known, as the
   characteriser's do. The report gives, per arc, the points checked beside the
   points the tables hold.
12. `faults`: the faults each check plants, in copies of the 25 C library (rise/fall
   swapped, a table off by 1000, a timing sense flipped, a pin capacitance doubled,
   the latch's rising_edge cell_rise/cell_fall swapped, its setup and hold tables
   swapped, setup rise/fall_constraint swapped, min_pulse_width halved, and faults
   just past and just inside the tolerances, one where the 0.01 ps floor rules) and
   of every other library (one entry 1.5 times the entry tolerance off, on
   alternating sides), each caught by value on its own arc, entry or pin alone, on
   points the check simulates: each copy verified on its target by the check that
   planted it (the checks that run no simulator on the whole copy), no probe of the
   libraries' rounds run again (the report says how many it simulated and took).
13. `signoff`: the libraries verify signs off, what a user takes, in `DIR/signoff/`:
   each library as verified, less every cell whose model misses an accuracy gate
   (the kit figures, the interpolation at unseen points) in any library of the run;
   each must hold a cell and read clean in OpenSTA. The cells left out are named,
   with their measured errors, in the report and on stderr, and stand in
   tests/unmet.tsv (`left out of JOB: CELL`) until they pass; they are still
   characterised and verified, so their errors stay measured. A miss of any other
   figure is error 1802, and nothing is signed off.

Every bound comes from `spec/bounds.tcl`; the results record the bounds applied, and
tests/spec.test holds them to the specification.

## Limits, by count

Checked before any simulator starts, each a numbered error naming cell, arc and
point: an input transition above the related pin's `max_transition` (4313) or a
load above the output pin's `max_capacitance` (4314), both from the kit's cell
(raised to the kit's own last index where that is a hair larger); more than 256
entries per table (4312); a deck asking for more than 400 000 transient time points,
the sum of tstop/tstep over its transients (4311; the verifier's own decks: 6016).
Nothing is bounded by seconds.

## Layout of the code

Data flows one way: definition -> decks -> cache -> measures -> tables -> Liberty ->
checks, keyed by one operating condition record `{corner vdd temp}` (`cond.tcl`).

- `lib/lithe/commands.tcl` — the user commands (arguments declared once, after
  OpenSTA's `define_cmd_args`/`parse_key_args`, in `cmdargs.tcl`)
- `design.tcl` (the definition: kit, cells, arcs, grids, sweep -> conditions),
  `kit.tcl` (kit record, model include trimmed to what a netlist uses),
  `extract.tcl` (Magic, Netgen; the C-only, rc and plain netlists), `func.tcl` (Liberty functions, Boolean difference, `when`)
- `char.tcl` — the registry of characterisation procedures and the driver that runs
  them in rounds; `procedures/comb_delay.tcl`, `pin_cap.tcl`, `latch_delay.tcl`,
  `latch_constraint.tcl`, `min_pulse_width.tcl`, each a plan step (decks for a
  round, none when done: a bisection plans round after round) and a collect step
  (Liberty groups); `delaytab.tcl` (what the two delay procedures share: the row
  decks' loop, a point's measures, the tables and their template), `bisect.tcl`
  (bisection by count), `latchprobe.tcl` (the latch's probe decks and criterion),
  `latchsearch.tcl` (the searches' rounds: where each starts, from the full bracket,
  the table's neighbours or the neighbouring temperatures, the loads and their
  refinement, the shared relaxed runs)
- `deck.tcl` + `templates/*.sp` (stimulus emitters, hand-written SPICE templates),
  `measure.tcl` (measurement objects: each emits its `meas` and parses and scales its
  own value), `limits.tcl` (limits by count)
- `runner.tcl` (the cache in front of an engine), `backend_local.tcl` (the local pool,
  one engine behind the backend interface), `cache.tcl`, `tool.tcl` (the one runner
  for Magic, Netgen, OpenSTA and Yosys)
- `tables.tcl` (results per cell definition and condition), `liberty.tcl` (reader,
  groups as data, the one emitter), `libwrite.tcl` (libraries and manifest)
- the kit's netlists read as data: `devices.tcl` (a subckt's transistors),
  `twins.tcl` (cells that are the same circuit under other pin names, and their kit
  tables side by side), `pullup.tcl` (an output's pull-up paths, the single-finger
  class, the drive per micron of a rise_transition table); `magic/extresist_fixup.tcl`
  (run inside Magic: the rc netlist's capacitance put right)
- shared mechanics: `template.tcl` (template fill, number format), `memo.tcl` (what
  was read of a file kept while its text is the same), `thresholds.tcl`
  (one trip-point record), `func.tcl`, `liberty.tcl`, `spec.tcl` (reads
  spec/bounds.tcl: every bound and criterion both sides use), `provenance.tcl` (what a
  report was made from: the tree hash of lib/, the job script, the specification)
- `lib/lithe_verify/interp.tcl`, `interp_run.tcl`, `interp_report.tcl` and
  `plots/interpolation.py` — the interpolation
  audit (`report_interpolation`): the libraries read as the verifier reads them,
  the prediction and its error, the report; the plots drawn from its points
- `lib/lithe_verify/` — the independent verifier, a package tree of its own
  (`lithe_verify::*`): `registry.tcl` (the checks and their steps: prepare, jobs,
  more, collect, judge, run, keys, figures, markdown, faults, points), `checks/` (one
  file per check, found by folder), `verify.tcl` (the driver), `rounds.tcl` (every
  check's decks in one batch, then rounds until no check plans more, each round's
  decks in one batch, then each check's judgement of each library), `gates.tcl` (every
  bound it applies, read from the specification, and each as one function),
  `manifest.tcl` (the run record, read through lib/lithe/record.tcl), `libinfo.tcl` (what a written Liberty says), `sample.tcl` (the
  points: entries, midpoints, seeded random points), `vdeck*.tcl` + `templates/` (its
  own delay and capacitance decks), `delays.tcl` (an arc's delay runs),
  `latchstim.tcl`, `probes.tcl`, `probedecks.tcl` (the probes' decks, and a planted
  copy's reuse of the libraries' runs) and `probeloads.tcl` (the latch's constraints, the
  probes by the criterion and the loads on Q they run at, in two rounds), `kitref.tcl` (the kit's tables), `table.tcl` (OpenSTA's interpolation),
  `sta_query.tcl` (OpenSTA asked at points), `tools.tcl`, `plant.tcl` (the text
  edits faults are planted with), `report.tcl`, `fmt.tcl`; `diff_entries.tcl`,
  `diff_run.tcl` and `diff_report.tcl` (diff_run: a library's values by key, the two
  runs compared, the report and its TSV)
- `lib/lithe/record.tcl` (the run record: written, read, validated), `recipe.tcl`
  (the constants that shape a deck or a criterion, each declared by the module that
  defines it)

## The run record and diff_run

`write_liberty` writes the run record, `manifest.dict`, beside the libraries
(lib/lithe/record.tcl; doc/specification.md, "Regression watch"): per library its
condition; the kit, its model library and the sha256 of every model file its
corner's section reads; each cell's netlist by sha256 and its grid; the ngspice
version, the options and the decks' `.option` line; the recipe, every constant that
shapes a deck or a criterion as the variable that defines it holds it (declared by
each module with `lithe::recipe::declare`); and per cell, condition and procedure
every deck behind its tables by cache key, and whether it came from the cache.
`verify` and `diff_run` read the record and the libraries alone; rerunning the job
script rewrites the run from the decks the record names, every one from the cache.

`diff_run` compares two runs. The example below is of lib/ tree `4d0beae8`
(2026-12-21, both runs in one fresh work folder): the job of tests/cases/diff_run.tcl
(clkinvkapwr_4 and inputiso1n_1, 3x3 grids, 25 C) against the same job with `set_kit
-models rev/models.lib.spice`, a copy of the kit's tt section whose `models_fet.spice`
has phighvt_model's `vth0` 20 mV higher in all 48 bins (a stronger pull-up; the kit
untouched), at 1% and 1 ps:

```
$ cat diff.tcl
diff_run out/base out/rev -tolerance 1 -floor 1
$ bin/lithe diff.tcl
diff_run: A out/base, B out/rev
run records: 5 difference(s)
  kit models: A $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice | B rev/models.lib.spice
  kit models_sha256: A c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b | B 4ad83a83fe6909ea0d9f8d211b1d84b654bfeafb2ecfca47261efa046a0a2f4c
  model file $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice: A sha256 c1c0e4950016db2cf5fb1ad3fbf4e1adcdefa8a0c02b75747114de0e87d63a8b | B (not read)
  model file models_fet.spice: A $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice sha256 18be82d04a5a300410475eda3bb4f569b2fe092d9accdc4215ec7179b1894f18 | B rev/models_fet.spice sha256 3e47eaac891f0b75ebb3bc9be6d3526e30876e93dae41cf20e33ef522f2e68f5
  model file rev/models.lib.spice: A (not read) | B sha256 4ad83a83fe6909ea0d9f8d211b1d84b654bfeafb2ecfca47261efa046a0a2f4c
decks: A 12 (0 from the cache), B 12 (0 from the cache); B's deck keys also A's: 0 of 12
moved beyond max(1% of A, 1 ps; capacitance 0 fF): 52 entries in 10 table(s)
  25 C sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y cell_rise (combinational): 8 of 9 moved, worst [2,0] (1.5, 0.0005): 0.199372 ns -> 0.182859 ns (-8.283%, -16.51 ps)
  25 C sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y rise_transition (combinational): 4 of 9 moved, worst [1,2] (0.122474, 0.230167): 0.411421 ns -> 0.398893 ns (-3.045%, -12.53 ps)
  25 C sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y cell_fall (combinational): 2 of 9 moved, worst [2,0] (1.5, 0.0005): 0.0217254 ns -> 0.0288356 ns (+32.73%, +7.11 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 X max_transition: 1 of 1 moved, 1.7931 ns -> 1.73839 ns (-3.051%, -54.7 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 A->X cell_rise (combinational, when SLEEP_B): 5 of 9 moved, worst [0,2] (0.01, 0.169382): 1.30821 ns -> 1.26744 ns (-3.116%, -40.77 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 A->X rise_transition (combinational, when SLEEP_B): 6 of 9 moved, worst [1,2] (0.122474, 0.169382): 1.79227 ns -> 1.73754 ns (-3.053%, -54.72 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 A->X cell_fall (combinational, when SLEEP_B): 7 of 9 moved, worst [2,0] (1.5, 0.0005): 0.632244 ns -> 0.610181 ns (-3.49%, -22.06 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 SLEEP_B->X cell_rise (combinational, when !A): 9 of 9 moved, worst [2,0] (1.5, 0.0005): 0.563162 ns -> 0.543726 ns (-3.451%, -19.44 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 SLEEP_B->X rise_transition (combinational, when !A): 6 of 9 moved, worst [0,2] (0.01, 0.169382): 1.79216 ns -> 1.73744 ns (-3.053%, -54.72 ps)
  25 C sky130_fd_sc_hd__lpflow_inputiso1n_1 SLEEP_B->X cell_fall (combinational, when !A): 4 of 9 moved, worst [0,0] (0.01, 0.0005): 0.213744 ns -> 0.208684 ns (-2.367%, -5.06 ps)
largest change of the 126 entries compared: 25 C sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y cell_fall (combinational) [2,0] (1.5, 0.0005): 0.0217254 ns -> 0.0288356 ns (+32.73%, +7.11 ps)
diff_run: 126 entries compared at 1 condition(s), 0 libraries on one side only: 52 moved, 0 on one side only, 0 without a value, 0 table(s) with a changed index
diff_run: every entry that differs in out/rev/diff_run.tsv
```

Every table through a pull-up moves 2 to 8%; cell_fall moves where a pfet is in its
path too (inputiso1n_1's first stage, a NAND; clkinvkapwr_4's only at the slowest
input and lightest load, where the pfet still conducts as the pull-down switches); no
fall_transition and no pin capacitance moves past 1%. The same job run again, every
deck from the cache, at the defaults:

```
$ cat diff2.tcl
diff_run out/base out/rerun
$ bin/lithe diff2.tcl
diff_run: A out/base, B out/rerun
run records: 0 difference(s)
decks: A 12 (0 from the cache), B 12 (12 from the cache); B's deck keys also A's: 12 of 12; every deck of B from the cache
moved beyond max(0% of A, 0.01 ps; capacitance 0 fF): 0 entries in 0 table(s)
largest change of the 126 entries compared: none, every one the same
diff_run: 126 entries compared at 1 condition(s), 0 libraries on one side only: 0 moved, 0 on one side only, 0 without a value, 0 table(s) with a changed index
diff_run: every entry that differs in out/rerun/diff_run.tsv
```

tests/diff_run.test holds these and the rest of the regression watch on runs of its
own: the same job in a fresh work folder (every deck run again, every value the same
to the last digit written: the run-to-run spread the default tolerance of 0% stands
on); `reltol 1e-3` (ngspice's own default: every deck misses the cache, no value
moves), `reltol 1e-4` (no delay or transition moves past the 0.01 ps floor, 0.0016 ps at
most; the pin capacitances, whose floor is zero, by at most 0.00035%, flagged) and `.option
tnom=27` (no value moves: the model cards set their own tnom, 30); a true 125 C run
against one made by a copy of lib/ patched so that its decks run at 25 C under a
125 C header (tests/cases/wrong_temp.patch, a deliberate test bug), which diff_run
flags on every arc and in each of its four tables and the verifier's entries check
fails on every arc; the tolerance's edges on the committed 150 C sample (one change
among its 7760 entries found alone; 1.01 and 0.99 times the percentage and the floor,
each side); the worst point in both orders; `when` as a function; a changed index;
entries on one side or without a value; and every refused input. The corner case (tt
against ss) waits for the ss and ff corners, a row of tests/unmet.tsv. 128 s of CI on
2 cores (its share: 3 minutes).

## Cache and runs

Each deck's key is the sha256 of its text with every included file replaced by the
hash of its content (the trimmed model include records the hash of every kit file
it was cut from), plus the ngspice version. A rerun replays everything from the
cache; a change of corner, model file or option misses. A killed run resumes from
the decks it finished. Run folders and the cache live outside the repository
(`$LITHE_WORK`). `LITHE_JOBS` caps the number of ngspice processes (default: `nproc`).

Entries prove themselves: each records its key, the deck it was made for, the
measures the deck declares and the sha256 of its content. An entry that cannot be
read, belongs to another key, does not hash to its sha256, or lacks a declared
measure or holds a non-numeric one is named with its deck (`Error 4104`), moved to
`cache/quarantine/` (kept) and its deck reruns. An ngspice output lacking any
declared measure is never cached (the run stops with error 4201 naming the
measure; decks and outputs of such runs are kept under `run/failed/`).

## Benchmark

    tclsh bench/characterize.tcl ?temperatures?

characterizes the main job's cells, arcs and grids (default at 25 C) in a fresh work
folder and prints grid points and decks per core-second, the ratio to the
pure-analysis bound and the cache hit ratio of a rerun (doc/bench.md: 7.35 points
per core-second, 0.88 of the bound).

    tclsh bench/latch_loads.tcl -temps "-40 25 130 150" -levels 4

scans the isolation latch's setup, hold and pulse-width tables over the load on its
output: once per load alone, at every index_2 of its delay grid and between them, then
closer around each entry's peak; then once by the rule; and prints where each table
peaks and how far the rule's values, and the rule before it, lie from the scan's
largest (doc/latch-criterion.md, "Where each table peaks").

## What is not met

`tests/unmet.tsv` is the one list: every figure measured outside its bound, with the
measured value, and every part of the specification not built yet, with what is
missing (tests/spec.test fails when an unbuilt part of spec/bounds.tcl has no row).
CI prints it and `unmet: N rows`. No release is cut while it holds a row; a row
leaves only when a test shows the figure met or the part built.

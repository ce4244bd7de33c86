# Characterisation benchmark

`tclsh bench/characterize.tcl` times characterisation on the main job's cells, arcs and
grids at 25 C (delay tables and pin capacitance in one pass, the latch's constraints in
another, then a warm rerun) and, in the same run, the way other characterisers drive
ngspice on one row of points. `-job SCRIPT` runs a whole job cold in a fresh work folder
and prints its profile: core-seconds per characterisation procedure and per verify
check (the planted-fault round apart), each check's time outside ngspice (Tcl, Magic,
Netgen, OpenSTA, Yosys) and the wall time; `-from DIR` prints the profile a run left in
DIR/results.dict.

## CI's hour: where it stands

What the levers below make of the CI sample and of CI, at lib/ tree
`4a0682735a03ce2a95b5af0f37a86939312c38a7` against commit 1f98d79 (lib/ tree
`4d0beae84da39dfbeb1cecea9934878494e1838d`), every figure from runs on one machine
of 8 cores, 2026-12-21.

### The CI sample, side by side

`bin/lithe tests/cases/ci_sample.tcl`, cold, 1f98d79 and after each in a fresh work
folder, started together, 3 ngspice processes each pinned to 3 cores of their own
(`LITHE_JOBS=3 taskset -c 0-2` and `3-5`), the profiles by `tclsh
bench/characterize.tcl -from`. Twice: the first at lib/ tree `9d98ae40` (the
verifier's step limit still 5 ps; the main job on the other two cores, then the
full sweep's first minutes), the second at lib/ tree `4a068273` with the full sweep
on all eight cores beside it throughout (load average 15 to 19), which slowed
either side by up to twice, unevenly over the hour: the decks that did not change
(comb_delay, latch_delay, pin_cap; entries, unseen, caps, kit) took 1.02 and 0.97
times before's in the first run, 1.0 in the second's characterisation but 1.9 in
its verification, which ran while the sweep characterised. Core-seconds of ngspice:

| core-s | 1f98d79, run 1 | `9d98ae40`, run 1 | ratio | 1f98d79, run 2 | `4a068273`, run 2 | ratio |
|---|---|---|---|---|---|---|
| latch_constraint | 2033.7 | 1186.2 | 0.58 | 3239.4 | 1726.5 | 0.53 |
| min_pulse_width | 366.0 | 197.4 | 0.54 | 507.6 | 253.4 | 0.50 |
| comb_delay, latch_delay, pin_cap (the same decks) | 709.7 | 725.2 | 1.02 | 577.1 | 609.0 | 1.06 |
| **characterisation** | **3109.4** | **2108.8** | **0.68** | **4324.0** | **2588.9** | **0.60** |
| constraints, libraries' rounds | 1519.7 | 974.5 | 0.64 | 2906.8 | 1082.2 | 0.37 |
| constraints, planted faults' round | 658.0 | 200.5 | 0.30 | 702.5 | 260.4 | 0.37 |
| entries, unseen, caps, kit (the same decks; planted round too) | 844.5 | 804.6 | 0.95 | 846.4 | 1576.6 | 1.86 |
| **verification** | **3022.7** | **1980.1** | **0.66** | **4456.4** | **2920.1** | **0.66** |
| **the CI sample** | **6132.1** | **4088.9** | **0.67** | **8780.4** | **5509.0** | **0.63** |
| wall time on 3 cores | 40.3 min | 26.4 min | 0.66 | 56.9 min | 36.0 min | 0.63 |

Probes: the characteriser's 31166 against 23809 (0.76), the verifier's constraint
probes 29568 against 20279 (0.69: the libraries' two rounds 21989 against 16248,
the planted faults' round 7579 against 4031, taking 5704 more from the first
rounds). At the ratio of the unchanged decks (1.0 in the first run's every phase),
the CI sample stands at about 0.6 of 1f98d79's core-seconds at lib/ tree `4a068273`
(the first run's, with the verifier's constraint probes at the 0.62 its step limit
doubled measured: 974.5 + 200.5 becoming some 730): past the 0.5 asked, a row of
tests/unmet.tsv. What is left: the latch's searches are 0.53 to 0.58 of before's
(the probes 0.76, each 0.70 to 0.76 as long), the delay decks a sixth of the whole,
unchanged, and the verifier's other checks a fifth, unchanged; the cold
temperature (25 C) is still 29% of the searches' probes. The verifier's hold runs
that fail no longer end where they fail (lib/ tree `7df0a626`, its report's shares;
"When a probe's run ends" in doc/latch-criterion.md): some 3% of its constraint
probes' time more than the runs above.

### The levers, each measured before it was kept

Probes are counted from the cache's entries (one per probe: its `_q`, `_t`, `_te`
or `_tq` measure); they do not move with the machine's load, the core-seconds do
(up to 1.3 times on the same decks between a quiet and a busy hour of this
machine), so each lever's core-seconds come from two runs side by side or one
after the other on the same cores, as stated.

**1. The pulse width and hold searches as cheap as setup's**
(lib/lithe/latchsearch.tcl; doc/latch-criterion.md, "Where a search starts"). A
search that starts from another temperature's or entry's result set aside, beside
the coarse loads, every load that result ran within 0.3 of a ruling one on the
logarithm of the load: at every warm temperature of the CI sample 7 loads at the
passing end of every hold entry and 13 to 15 of every setup entry, and not one hold
entry's failed there. It now sets aside the lightest and the heaviest of that
result's ruling loads and the nearest load it ran either side of each (a plateau
of ties stands by its ends); a load that fails at the passing end climbs one final
bracket first (most pass there: of the searches that climbed at 100 and 125 C, 38
of 43 and 19 of 19 rose by one final bracket at most, each paying a climb of 8 and
three halvings back); the refinement refines around the lightest and the heaviest
of the ruling loads only (around every tie of a plateau it took more probes than
the bisection, a setup entry at 150 C 43 events); next to a ruling load of the
result it started from, one finest step at a time. The CI sample's searches,
probes (every probe of every round, the relaxed runs included), at 1f98d79 and
after:

| probes | -40 C | 25 C | 100 C | 125 C | 150 C | all |
|---|---|---|---|---|---|---|
| setup, 1f98d79 | 3077 | 4928 | 3350 | 2756 | 4287 | 18398 |
| setup, after | 2360 | 3996 | 2546 | 2104 | 3230 | 14236 |
| hold, 1f98d79 | 1620 | 2800 | 1317 | 1184 | 1678 | 8599 |
| hold, after | 1371 | 2130 | 1071 | 914 | 1432 | 6918 |
| pulse width, 1f98d79 | 650 | 954 | 863 | 668 | 1034 | 4169 |
| pulse width, after | 477 | 704 | 474 | 390 | 610 | 2655 |
| all, 1f98d79 | 5347 | 8682 | 5530 | 4608 | 6999 | 31166 |
| all, after | 4208 | 6830 | 4091 | 3408 | 5272 | 23809 |

Per search at a warm temperature: hold 9.3 to 14.6 probes an entry (12.1 to 17.1
before), the pulse width 28 to 44 a search (46 to 74), setup 21 to 33 (28 to 44).

**2. A cold temperature that is not cold.** At 25 C, searched first, the entries
at even positions of each table start from the full bracket at four loads, and in
their first five halvings every one of the four was still in the search (3.9 of 4
on average, every round probing each): the first six halvings now run at the
middle load alone and the others join at the passing end of that bracket (1/64 of
the full one), widening upward where one fails there. 25 C took 6830 probes where
it took 8682 (0.79).

**3. Each probe no longer than its verdict needs** (doc/latch-criterion.md, "When a
probe's run ends"). Measured:
- the failures' ends alone (a hold probe out of its band, a setup or pulse-width
  probe not crossed in time), the CI sample's latch at 25 C, side by side on one
  core each: 469 core-seconds against 501 (0.94), every entry the same within 0.52
  final brackets;
- with the passes' ends (the latch resolved 0.3 ns after the last edge), a setup,
  hold and pulse-width job on a 2x2 grid at 25 and 150 C, one after the other on 2
  cores: 151 against 198 core-seconds (0.76), every entry the same but one within
  0.53 final brackets (the same within the resolution: a pause moves ngspice's
  later time points by under a femtosecond);
- tests/early_end.test holds a job's every entry within one final bracket of the
  same job with every run held to its settled end, and its runs' simulated time
  under 0.8 of that one's;
- the characteriser's step limit doubled (10 ps and 120 ps per pF): 0.62 of the
  core-seconds on the CI sample's latch at 25 C, but 40 of its 203 entries more
  than one final bracket from the 5 ps runs', hold's at the fastest enable
  transition up to 4 (1.9 ps lower, the optimistic side): not kept;
- the verifier's own probes: their runs' ends, on the CI sample's five libraries of
  1f98d79 verified one after the other on 3 cores, 1128.6 against 1600.0
  core-seconds of the constraints check (0.71), every run's verdict, every load of
  both rounds and every passing share (within 0.01) the same; its step limit
  doubled (10 ps and 100 ps per pF), 694.0 against 1128.6 (0.62), the same verdict
  on all 13558 runs the two share (17 and 20 runs of the second round at other
  loads, the load closest to failing having moved with the shares, by up to 0.13):
  kept.

**4. The verifier's constraint probes at fewer loads.** A midpoint of a
constraint table runs value - margin and value + margin at the loads ruling the
entries around it, no longer value + margin at every load of the delay grid as
well: on the CI sample's libraries of 1f98d79, verified one after the other on 3
cores, the first two rounds' probes 21989 against 16116 and 1699.0 against 1342.2
core-seconds (0.79), every verdict and every arc's worst share the same. The
entries keep their schedule (the grid's loads and the ruling one, then the midpoint
either side of the load closest to failing): its largest miss against the scan of
Q's load range stays the 4.7 ps measured at 25 and 150 C at lib/ tree `eeafaaa7`
(doc/latch-criterion.md, "The verifier's loads, measured"), and
tests/latch_load.test's planted three-load rule, its single entry optimistic at a
middle load and its entry optimistic by the margin, 4.7 ps and one final bracket at
the scan's peak are caught as before.

**5. Planted faults where they tell.** Each planted copy is verified by the check
that planted the fault, on its target arc or pin alone (the checks that run no
simulator on the whole copy), and a probe the rounds on the libraries ran is taken
from them: on the CI sample's libraries of 1f98d79, the planted round simulated
4016 probes and took 5704 where it simulated 7579 (3254 of them repeats of the first
rounds'), 258.5 against 568.1 core-seconds (0.46, with lever 4); every fault caught
on its own arc, entry or pin alone as before (tests/planted.test: no repeat, no run
off the target).

**6. Test files side by side** (tests/all.tcl): the files run side by side over the
cores tests/all.tcl has, the CI sample first with most of them and in a work folder
of its own (its first run cold whatever the others put in the shared cache), the
file that reads its run (signoff_latch) after it, each file's output whole in file
order. Measured one after the
other on 3 cores: 22 of the test files 239 s with the files one after another, 151
s side by side; tests/interp.test 172 s to 46 s (the parsed kit cells and
libraries kept, the plots of the audits no test reads left to a stand-in);
tests/signoff_latch.test 86 s to 4 s (it reads the CI sample's run folder, its
latch the same); the CI sample's rerun from the cache 135 to 162 s of processor
time to 101 to 115 s (each deck's output parsed once, the kit's cells once).
tests/latch_load.test stays at 130 C: its grids (two enable transitions, the
kit's seven loads) share no deck with the CI sample at any temperature.

**The values.** Every setup, hold and pulse-width entry of the CI sample's five
libraries, which are the main job's (the latch's definition and temperatures are
the same), against 1f98d79's, in final brackets (bench/constraint_diff.tcl): 1013
of 1015 within one final bracket. At the other two, direct runs (a single-load
search, cold from the full bracket, at 1f98d79, at seven loads around both runs'
ruling loads):

| entry | 1f98d79 | after | largest of the direct runs (at load, pF) |
|---|---|---|---|
| -40 C setup fall (0.01, 1.0) | 0.6876926 (0.04859) | 0.6885274 (0.05481) | 0.6886841 (0.05481) |
| 125 C setup rise (1.5, 0.13) | -0.2629182 (0.01078) | -0.2639290 (0.00798) | -0.2628947 (0.01078) |

At the first, before's value lies 0.99 ps below the direct runs' largest (its own
error) and after's within a final bracket of it. At the second, the direct runs
give -0.2638753 at every load from 7.5 to 11.5 fF but one, 10.78 fF, where the
threshold crosses the next final bracket (-0.2628947): after's search no longer
reaches that load, and its value lies 1.03 ps (1.05 final brackets) below the
direct runs' largest: an optimistic miss at the resolution's scale, a fifth of the
verifier's 5 ps margin; it stands in tests/unmet.tsv.

### All of CI

`.ci/run` on a clean clone with an empty HOME (its cost line; 2026-12-21; commits
d3c58f6 and a91984c at lib/ tree `7df0a626`):

| run | cores | wall | reference deck | wall / deck | the CI sample's file |
|---|---|---|---|---|---|
| commit 786583a (lib/ tree `8d62fa57`), an otherwise idle machine | 2 | 108.6 min | 9.59 s | 680 | 4940 s |
| commit d3c58f6, `taskset -c 0,1`, the full sweep on the other six cores | 2 | 31.6 min | 5.15 s | 368 | 1347 s |
| commit ab89fda (lib/ tree `fd80f4b1`), `taskset -c 0,1`, the machine otherwise idle: 726 passed, 0 failed | 2 | 30.2 min | 5.06 s | 357 | 1307 s |
| CI's own run of the last submission (lib/ tree `7df0a626`; its CI sample took decks from the cache the other files share, since given a work folder of its own) | 8 | 18.1 min | 6.68 s | 162 | not in the part of its log kept |
| commit a91984c, all 8 cores, the machine otherwise idle: 724 passed, 0 failed | 8 | 12.3 min | 7.03 s | 105 | 719 s |

In the 2-core run of d3c58f6 the files beside the CI sample took, each on its own
clock: monitor 203 s,
plain 123, planted 120, diff_run 91, latch_load 79, kit_evidence 75, early_end 58,
cache 50, interp 49, rc 41, negative_delay 37, the rest under 20 each; the run of
d3c58f6 failed the three checks of the full sweep's reports (not yet made again at
that tree), and nothing else. Wall / deck 357 and 368 are past the 310 asked (some 57 and 59
minutes at the usual speed's 9.59 s, against 50), and past the specification's 25 minutes on 2
cores: rows of tests/unmet.tsv.
On 8 cores, with the CI sample cold in a work folder of its own, wall / deck 105 is
some 17 minutes at the usual speed, within the 25 asked (the run of the last
submission, 162, had its sample's decks partly from the shared cache and its other
cores busier).

### The full sweep, cold, at lib/ tree 7df0a626

`bin/lithe tests/cases/lpflow_full.tcl`, a fresh work folder, 8 ngspice processes
pinned to 6 of the machine's 8 cores (`LITHE_JOBS=8 taskset -c 2-7`), 2026-12-21
(doc/lpflow-full-report.md), the other two running the rc job and then CI; the
profile by `tclsh bench/characterize.tcl -from` on its output. Beside the run of lib/
tree `0f636dbc` (below, "The full sweep, cold, on 8 cores": 8 cores of a machine shared
with other runs):

| core-s | `0f636dbc`, 2026-12-20 | `7df0a626`, 2026-12-21 | ratio |
|---|---|---|---|
| characterize: comb_delay (the same decks) | 16533.2 | 7101.2 | 0.43 |
| characterize: latch_delay (the same decks) | 1042.2 | 586.6 | 0.56 |
| characterize: pin_cap (the same decks) | 1202.5 | 609.7 | 0.51 |
| characterize: latch_constraint | 13713.8 | 5089.9 | 0.37 |
| characterize: min_pulse_width | 2194.0 | 711.1 | 0.32 |
| verify: entries (the same decks; with the planted round) | 13901.9 | 7404.0 | 0.53 |
| verify: unseen (the same decks) | 5952.4 | 3513.3 | 0.59 |
| verify: caps (the same decks) | 1996.1 | 1228.9 | 0.62 |
| verify: constraints (with the planted round) | 18442.5 | 3962.2 | 0.21 |
| characterize, wall | 84.8 min | 34.9 min | 0.41 |
| verify, wall | 100.8 min | 37.6 min | 0.37 |

The decks that did not change took 0.43 to 0.62 of the core-seconds of 2026-12-20:
that run's machine, with eight ngspice processes on eight cores and the runs beside
them, was that much slower per deck. At that ratio the latch's searches
(latch_constraint and min_pulse_width, 5801.0 core-s against 15907.8) cost 0.59 to
0.85 of what they cost at lib/ tree `0f636dbc`, and the verifier's constraint probes
0.35 to 0.50. Characterisation ran 8102 decks (8484 before) in 141 rounds, 114 of them
under 32 decks, so that cores idle at each round's end. The rerun in the same folders
made no ngspice run, wrote the 39 libraries byte for byte and took 5.4 minutes (23.4
at lib/ tree `4d0beae8`). Both phases stay past the specification's 15 and 30 minutes
on 8 cores: rows of tests/unmet.tsv.

## CI's hour at lib/ tree 0f636dbc: where it stood

Where the time went at lib/ tree `eeafaaa763bdc389f4539d42897b477241ab8d89` (the sections
below, from "The constraints over Q's whole load range"): of the CI sample's 5602.8
core-seconds the latch's constraint searches took 2926.7 and the verifier's constraint
probes 1686.8; of the full sweep's characterisation 79% were the latch's searches, and
15 of its 77 minutes passed outside ngspice between rounds. What the levers below
(each measured before it was kept) make of it, at lib/ tree
`0f636dbc4fbfb63590184da8e2bfa7698fbf241d`:

### The CI sample, side by side

`tclsh bench/characterize.tcl -job tests/cases/ci_sample.tcl`, cold, before (lib/ tree
`eeafaaa7`) and after (`0f636dbc`) started together on one machine, 3 ngspice processes
each on 3 cores of their own (`LITHE_JOBS=3 taskset -c 2-4` and `5-7`), 2026-12-20;
beside them CI on a clean clone on the other two cores and, through their first ten
minutes, the last round of the cold full sweep's verify, then its rerun. Its
characterisation, from each run's log:

| core-s | before | after | after / before |
|---|---|---|---|
| latch_constraint | 5581.2 | 2543.8 | 0.46 |
| min_pulse_width | 606.3 | 451.3 | 0.74 |
| the latch's searches together | 6187.5 | 2995.1 | 0.48 |
| comb_delay (the same decks) | 626.2 | 918.1 | 1.47 |
| latch_delay (the same decks) | 116.8 | 102.6 | 0.88 |
| pin_cap (the same decks) | 69.0 | 94.5 | 1.37 |
| **characterisation** | **7000** | **4110** | **0.59** |
| ngspice runs | 1618 | 874 | 0.54 |
| rounds | 73 | 105 | |
| wall time on 3 cores | 2624 s | 1660 s | 0.63 |

Verification: the after run's took 3093.4 core-seconds of ngspice, 695.1 in the
planted faults' round and 117.4 outside ngspice (3109.9 s of wall time for the whole
job on its 3 cores); the before run was stopped in its verify to free the machine, so
no side-by-side figure for it was measured. Its constraint probes took 2017.2 + 662.5
core-seconds after; against the CI sample's profile of lib/ tree `c7c56e77` (the
section "The constraints over Q's whole load range" below, another machine, the same
verifier decks as `eeafaaa7`: 1278.6 + 408.2), where its unchanged checks (entries,
unseen, caps, kit) took 1.76 to 2.12 times as long here, that is 0.75 to 0.90 of
before: a cross-machine figure, in line with the side-by-side 0.86 of the verifier's
lever below, not a measurement of the sample's share.

The decks that did not change moved by -12% to +47% between the two runs: both first
rounds (the delay decks) ran while the sweep's last round held all eight cores, so
that those rows say little. The latch's searches ran mostly after it: 0.48 of before's
core-seconds (0.46 the setup and hold, 0.74 the pulse widths), not the third aimed at
(a row of tests/unmet.tsv). On the main job's latch, whose delay grid adds a load in
each interval of Q's, the same searches took 0.51 of the probes ("A search that starts
from what is known" below).

### All of CI on 2 cores

`.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), at
commit 9b65c3f (lib/ tree `0f636dbc`; its long-form reports not yet of the tree: 627
passed, 5 failed), 2026-12-20, while the machine's other six cores ran the cold full
sweep's verify and then the two benchmark runs above: 110.5 minutes (6632 s), the
reference deck 13.79 s (10.99 s on the idle machine), wall / deck 481. Each file's own
time: ci_sample.test 5490 s (its first run 5127 s), interp 234, latch_load 182,
kit_evidence 133, plain 125, signoff_latch 116, cache 100, rc 56, negative_delay 44,
ci 34, errors 27, the 19 others 59 together. The CI sample is five sixths of CI; at
0.59 of before's core-seconds it would take some 30 minutes alone on 2 cores of the
usual machine (its first run took 50.2 of CI's 61.0 minutes at lib/ tree `12b275df`),
so that all of CI stays past the specification's 25 (a row of tests/unmet.tsv). No
clean 2-core run of this tree was made: the machine was shared throughout.

At commit 786583a (lib/ tree `8d62fa57`, the monitor landed), 2026-12-21, the same
command pinned to 2 cores of the machine with nothing else running: 108.6 minutes
(6515 s), 655 passed, 0 failed, the reference deck 9.59 s, wall / deck 680. Each
file's own time: ci_sample.test 4940 s, interp 290, latch_load 253, monitor 172,
plain 169, signoff_latch 159, kit_evidence 141, cache 83, rc 70, negative_delay 57,
errors 41, ci 32, the 20 others 76 together. The CI sample alone takes 82 minutes on 2
idle cores of this machine: the 110.5 minutes above were not much inflated by the load
beside them.

### The monitor's share

The monitor (report_monitor, tests/monitor.test) lands with a share of 3 minutes of
CI on 2 cores (5 in the specification's table of shares). `tclsh tests/all.tcl
monitor.test` alone, pinned to 2 cores (`taskset -c 0,1`) of the idle machine, a fresh
work folder, at lib/ tree `8d62fa57`, 2026-12-21: 177 s (2.95 min; the reference deck
.ci/cost.sp 10.04 s on that machine at that time, so 17.6 decks). Of it, the monitor's
job (tests/cases/monitor.tcl, from bin/lithe on 2 cores): characterisation 225 ngspice
runs, 200 core-s (pin capacitance 131.4: each pin's figure is averaged over the kit's
7x7 grid, both edges; comb_delay 53.6 on the grids cut to the paths' operating points;
latch_delay 14.9), then report_monitor's 18 decks (the ring and both paths at the
five CI temperatures and 50 C, some 60 core-s) and 14 OpenSTA runs; the tests' own
work: two planted libraries timed again by OpenSTA (every transistor-level deck from
the cache) and the ring written in the test (one deck, 1 ps steps). Inside all of CI
the pin capacitances of clkinvkapwr_4, inputiso1n_1 and the latch at the five CI
temperatures come from the cache the CI sample filled (tests/ci_sample.test runs
first, in the same work folder): those decks are the same.

### diff_run's share

The regression watch (diff_run, tests/diff_run.test) lands with a share of 3 minutes
of CI on 2 cores (5 in the specification's table of shares). `tclsh tests/all.tcl
diff_run.test` alone, pinned to 2 cores (`taskset -c 0,1`), a fresh work folder, at
lib/ tree `bed5c3a7`, 2026-12-21: 128 s
(2.1 min), while the machine's other six cores ran interp.test. Of it: nine runs of
tests/cases/diff_run.tcl (clkinvkapwr_4 and inputiso1n_1 on 3x3 grids, 12 decks,
some 17 core-s each; one from the cache, one in a fresh work folder that extracts
both cells again), the verifier's LVS and entries check on two 125 C libraries (9
decks each), the 2 MB model file copied and edited, and the comparisons (the 7760
entries of the committed 150 C sample read some twenty times).

### The full sweep, cold, on 8 cores

`bin/lithe tests/cases/lpflow_full.tcl` at lib/ tree `0f636dbc`, a fresh work folder, 8
ngspice processes, 2026-12-20 (doc/lpflow-full-report.md); the profile by `tclsh
bench/characterize.tcl -from out/lpflow_full`. The machine was not the sweep's alone:
the main job and the rc job ran beside it at the lowest priority throughout, CI on a
clean clone pinned to 2 of the cores through the last hour of verify, and the CI
sample's two benchmark runs below through its last ten minutes. Beside the run of lib/
tree `12b275df` (the section "The full sweep, cold, on 8 cores, at lib/ tree 12b275df" below,
another machine, nothing else running):

| core-s | `12b275df`, 2026-12-18 | `0f636dbc`, 2026-12-20 | ratio |
|---|---|---|---|
| characterize: comb_delay (the same decks) | 5366.7 | 16533.2 | 3.08 |
| characterize: latch_delay (the same decks) | 423.0 | 1042.2 | 2.46 |
| characterize: pin_cap (the same decks) | 443.4 | 1202.5 | 2.71 |
| characterize: latch_constraint | 20536.9 | 13713.8 | 0.67 |
| characterize: min_pulse_width | 2373.0 | 2194.0 | 0.92 |
| verify: entries (the same decks; with the planted round) | 5267.2 | 13901.9 | 2.64 |
| verify: unseen (the same decks) | 2443.9 | 5952.4 | 2.44 |
| verify: caps (the same decks) | 884.0 | 1996.1 | 2.26 |
| verify: constraints (with the planted round) | 10464.0 | 18442.5 | 1.76 |
| characterize, wall | 77.0 min | 84.8 min | 1.10 |
| verify, wall | 47.7 min | 100.8 min | 2.11 |

The decks that did not change took 2.26 to 3.08 times the core-seconds here: this
machine with eight ngspice processes and the runs beside them is that much slower per
deck than the machine of 2026-12-18 (the reference deck of `.ci/cost.sp` takes 10.99 s
on one of its idle cores, against 8.2 s there). At that ratio the latch's searches
(latch_constraint and min_pulse_width, 15907.8 core-s against 22909.9) cost 0.23 to
0.31 of before, and the verifier's constraint probes 0.57 to 0.78: not a side-by-side
figure (the CI sample's below is). Within the run the latch's searches are 46% of
characterisation's core-seconds (79% before); characterisation's 84.8 minutes hold
72.3 minutes of ngspice on 8 cores (34685.7 core-s), the rest between the 143 rounds
of the searches over seven levels of temperatures, most of the later rounds under 32
decks, so that cores idle at each round's end. Both phases miss their budget (rows of
tests/unmet.tsv); at the ratios above the characterisation would take 28 to 38 minutes
on the machine of 2026-12-18, past the 15.


## The levers, each measured before it was kept

Each was measured on the machine of 2026-12-20 (8 cores, the reference deck of
`.ci/cost.sp` 10.99 s on an idle core), against a run of lib/ tree `eeafaaa7` made on it
the same day.

### 1. A search that starts from what is known (lib/lithe/latchsearch.tcl)

The main job's latch alone (tests/cases/latch.tcl's definition with the main job's
`-refine {1 0}` at the main job's five temperatures), characterised cold, 6 ngspice
processes on 6 of the cores; probes counted from the cache's entries (one `_q` measure
per probe):

| temperature | probes before (`eeafaaa7`) | after | after / before | started from |
|---|---|---|---|---|
| -40 C | 11944 | 5347 | 0.45 | 25 C |
| 25 C | 12084 | 8682 | 0.72 | cold |
| 100 C | 12476 | 5530 | 0.44 | 25 and 150 C |
| 125 C | 12442 | 4608 | 0.37 | 100 and 150 C |
| 150 C | 12611 | 6998 | 0.55 | 25 C |
| all | 61557 | 31165 | 0.51 | |

Core-seconds of latch_constraint and min_pulse_width: 8691.9 before, 3666.0 after
(0.42); the same comb_delay decks took 164.9 and 244.2 core-seconds in the two runs,
the machine 1.48 times busier during the second, so the ratio at one load lies nearer
0.3 (the CI sample's side-by-side run below measures it cleanly). The cold
temperature's 0.72 is the table's neighbours starting at the load that ruled them (its
odd entries skip most of the refinement) and the shared relaxed runs (lever 2).

Every constraint entry of the five libraries against the libraries of `eeafaaa7`, in
final brackets (bench/constraint_diff.tcl): 1011 of 1015 within one final bracket, four
between 1.54 and 1.82 (at most 0.96 ps), all four lower than before. Direct runs at
those four, each a single-load search (`-constraint_loads`) cold from the full bracket
at seven loads around both runs' ruling loads:

| entry | before | after | largest of the direct runs (at load, pF) |
|---|---|---|---|
| 25 C setup fall (0.01, 0.5) | 0.476871 (0.0548) | 0.475913 (0.0582) | 0.475977 (0.0548 to 0.0657) |
| -40 C setup fall (0.01, 0.01) | 0.352279 (0.0657) | 0.351777 (0.0657) | 0.352279 (0.0657) |
| -40 C setup fall (0.01, 0.5) | 0.523462 (0.0582) | 0.522914 (0.0618) | 0.523218 (0.0618 to 0.0742) |
| -40 C min_pulse_width (0.01) | 0.346615 (0.0458) | 0.345792 (0.0406) | 0.347107 (0.0430) |

At the first, before's value lies 0.9 ps above the direct runs' largest and after's
within a final bracket of it: before's error. At the third both lie within a final
bracket of it. At the second the direct run at the very load both name passes at
before's value, and after's passes at its own 0.5 ps lower: the criterion is not sharp
at that scale (a value that passes and one 0.2 ps above it that fails, as the two
searches saw it). At the fourth, the pulse width at -40 C, both miss a bump of 1.5 ps at
43 fF that neither searched (0.5 and 1.3 ps below the direct runs'), on a plateau that
rises and falls by a picosecond from load to load; the verifier's margin is 5 ps.

Measured and not kept, on the way:
- every load of the neighbouring temperature's result in the search from the first
  round (its ruling loads, their neighbours, the coarse loads): at -40 C 18260 probes,
  more than the cold search's 11944 before; where the value is flat over the loads,
  most of them stay in the search to the end and every halving probes them all;
- the loads set aside run at both ends of the bracket once it has converged, as a
  refinement's: at -40 C and 150 C 6042 and 7431 probes against 5347 and 6998 at the
  passing end alone;
- the loads set aside only those next to the ruling one (not the last three
  refinements' within 0.3 of it on the logarithm of the load): 8 entries more than one
  final bracket from before's (at most 2.59 final brackets), against 4.
- starting the sweep from its middle temperature (100 C in the CI sample): the same
  cost, but a job at one temperature runs other decks than a sweep through it, so that
  CI's latch at 25 C alone (tests/signoff_latch.test) would run cold again instead of
  from the CI sample's cache.

### 2. Fewer probes per bisection

Measured and not kept: a bracketed root-finding step, a pair of probes one final
bracket apart around the threshold the straight line through the criterion's margins
at the bracket's ends puts (the delay's share of the relaxed run's less the pushout, Q's
excursion less the band), halving where the margins give no root. On the kit's 3x3
grid at 25 C, cold, it took 2887 probes against 2591 halving: the hold's margin jumps
from a glitch to a flip within a picosecond of its threshold, so its straight-line
estimates miss (868 probes in the narrowing against 406); the setup's 487 against 497.
As the earlier ITP steps, it probes where the latch resolves slowly.

Kept: one relaxed run per setup table's column (data edge, data transition and load),
the enable's transition not moving the relaxed delay: at the cold temperature of the
run above 358 relaxed probes against 1482 before (264 at the first round, 1218 at the
refinements).

### 3. The verifier's probes where they tell

The verifier runs value + margin at the delay grid's seven loads and the ruling one,
then, in a second round, at the midpoint either side of the load closest to failing
(lib/lithe_verify/probeloads.tcl; doc/latch-criterion.md, "What the verifier checks",
with its miss against the scan of Q's load range: at most 4.7 ps, the thirteen loads'
own, at every entry). The latch alone at 25 C on the 7x7 grid, cold, before (`eeafaaa7`)
and after side by side, one ngspice process each: the constraint probes 492.4 against
597.2 core-seconds (0.82), their planted faults' round 815.1 against 923.7 (0.88),
together 0.86; every verdict, worst share and planted-fault count the same. The unseen
points keep one round (a third of the probes' time).

### 4. The work between rounds

Each deck's output is parsed once (it was parsed once per probe in it), and the latch's
feedback loop is found once per netlist (it was found again for every pulse-width
probe). A replay of the main job's latch at five temperatures from a full cache (734
decks after, 1478 before, nothing simulated), at the lowest priority beside a full sweep on the
machine's 8 cores: 308 s of processor time (359 s wall) at lib/ tree `eeafaaa7`, 24 s (39 s
wall) after; the
profile of the replay before the second change put 52 of its 97 s in finding the loop.

### 5. The CI sample on the kit's 3x3 constraint grid: measured, not kept

The CI sample's latch on the kit's 3x3 setup, hold and pulse-width grid (index_1 and
index_2 {0.01, 0.5, 1.5} ns) at the five CI temperatures, characterised and verified
(lib/ tree `eeafaaa7`, 2 cores): its characterisation took 0.23 of the 7x7's
core-seconds, but the verifier's midpoints fail at 7 of the 15 constraint arcs and
temperatures: the bilinear interpolation of the 3x3 tables misses the criterion by up
to 1.22 times the margin (hold_falling fall_constraint at -40 C, optimistic, at the
midpoint (0.255, 0.255); setup_falling at -40, 25, 125 and 150 C; hold at 25 C; the pulse
width at -40 C). A CI sample on that grid would fail its sign-off, or sign off a latch
whose hold is optimistic between the entries: the CI sample keeps the main job's 7x7.

### 6. Every CI run shows its cost

`.ci/run` runs `.ci/cost.sp` twice at its start (the kit's tt models loaded whole and a
15-stage ring of minimum inverters run for 10 ns at 1 ps, one ngspice thread) and prints,
before its last two lines, `cost: W s wall (M min) on N cores; the reference deck
(.ci/cost.sp) R s; wall / deck X`: X is the same on any machine for the same CI, a
report and never a gate. After each test file `tests/all.tcl` prints its wall time
(`all.tcl: FILE took N s`). The throwaway copies in which tests/ci.test runs `.ci/run`
run a stand-in deck instead (tests/cases/ci_cost_small.sp: three level-1 inverters, no
kit, a quarter of a second), so that each of the test's runs of `.ci/run` does not
spend twice 11 s on the real one.

## The full sweep, cold, on 8 cores, at lib/ tree 12b275df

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
once per deck. Both built since (the parse once per deck, and searches started from
the neighbouring temperatures' results): "CI's hour: where it stands" above.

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
- Built since, each measured in "CI's hour: where it stands" above: one relaxed run per
  data transition and load shared by the entries of a setup table's column (the
  characteriser ran one per entry and load: 12% of its probes), and the verifier's
  entries at the grid's loads with a second round only around the one closest to
  failing.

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

# LITHE — Library Inspection across Temperature Hot Extremes

A standard-cell characteriser in Tcl 8.6. It drives ngspice 45 in batch mode on the
SkyWater sky130 kit (`$PDK_ROOT/sky130A`) and writes one Liberty library per
temperature, from -40 to 150 C, for the sky130_fd_sc_hd lpflow isolation and
always-on cells. Every number in a library comes from LITHE's own runs; the kit's
Liberty is read for its header (units, trip points, derate, templates), for each
cell's structure (pins, pg_pins, function), and as the reference to compare against.

## The two commands

On a machine with the tools in place (tclsh 8.6 + tcllib, ngspice, magic, netgen,
sta, yosys) and `PDK_ROOT` pointing at the folder that holds the kit
(`$PDK_ROOT/sky130A`; LITHE looks nowhere else, and says `nokit` with the path it
looked in when the kit is not there), from the repository root:

    bin/lithe                 # the main job: tests/cases/spine.tcl, writes out/spine/ and prints report.md
    tclsh tests/all.tcl       # the tests (what .ci/run runs)

`bin/lithe SCRIPT.tcl` runs any script written in the LITHE command set;
`bin/lithe -debug SCRIPT.tcl` adds Tcl's stack trace to an error.

`tclsh tests/all.tcl [FILE.test ...]` runs each test file in a tclsh of its own and
ends with tcltest's `all.tcl: Total N Passed N Skipped N Failed N`; it exits
non-zero when a test fails, is skipped, or a file fails to load (which counts as a
failed test). It works in a fresh `/tmp/lithe-test-PID` (or `$LITHE_WORK`), gives
the tools a `TMPDIR` inside it, and after a green run deletes it and checks that
nothing new is left in `/tmp`. `.ci/run` prints the unmet figures, runs it and
ends with `N passed, N failed`.

## The spine script (tests/cases/spine.tcl)

```tcl
set_kit sky130A -corner tt -vdd 1.80
define_cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -netlist extracted
define_arc sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -related_pin A -pin Y -timing_sense negative_unate
set_grid sky130_fd_sc_hd__lpflow_clkinvkapwr_4 -from_kit
set_temperature_sweep {-40 25 100 125 150}
characterize
write_liberty -dir out/spine
verify -dir out/spine
```

## Commands

| command | what it does |
|---|---|
| `set_kit KIT [-corner c] [-vdd v] [-models lib]` | the kit under `$PDK_ROOT` (nowhere else); an unknown kit is error 2001 `nokit`, a kit missing from `$PDK_ROOT` 2005 `nokit`, both with the path looked in; `PDK_ROOT` unset is 2006 `nokit`; VDD must be > 0 |
| `set_work_dir DIR` | where run folders and the cache live (default `$LITHE_WORK`, else `~/.cache/lithe`) |
| `define_cell CELL [-netlist extracted\|plain]` | extracted: Magic extraction of the kit's layout with parasitic C, Netgen LVS against the kit netlist must say "Circuits match uniquely"; plain: the kit's netlist as shipped |
| `define_arc CELL -related_pin P -pin Q -timing_sense s [-when cond]` | a combinational timing arc |
| `set_grid CELL -from_kit \| -index_1 {ns} -index_2 {pF}` | table indices, by default the kit's |
| `set_temperature_sweep {T ...} \| -from -to -step` | temperatures in C, above absolute zero; a repeat (`{25 25.0}`) or two temperatures that would share a library name is refused; a fraction of a degree keeps its digits in the name (`025p5C`) |
| `set_sim_option NAME VALUE` | an ngspice `.option` in every deck (and so in every cache key) |
| `characterize` | plans every deck of every cell (from `lib/lithe/templates/`) and checks the limits before the first simulator starts, then runs them through the cache; one progress line per batch of decks on stderr |
| `write_liberty -dir DIR` | `lithe_sky130_fd_sc_hd__tt_025C_1v80.lib` and so on; at or above 125 C the header says the tables extrapolate the models; a folder that cannot be made is error 5103 (the tables stay in the cache) |
| `verify -dir DIR` | sign-off of the written libraries from the files alone: OpenSTA, lint, Yosys/ABC, the kit's tables, every table entry and pin capacitance against the verifier's own runs at the same indices, OpenSTA's interpolation against direct runs at midpoints, and planted faults far past, just past and just inside each tolerance; writes `DIR/report.md` and `DIR/results.dict`; one progress line per batch of decks |

Every error is one message on stderr, `lithe: SCRIPT:LINE: Error NNNN: ...`, naming
the script line (inside loop bodies too) and the file or object at fault, with no
stack trace; exit 1. Tcl's own errors in a script are 0902, a command left
incomplete at the end of the script (a missing brace) 0901.

## Limits, by count

Checked before any simulator starts, each a numbered error naming cell, arc and
point: an input transition above the related pin's `max_transition` (4313) or a
load above the output pin's `max_capacitance` (4314), both from the kit's cell
(raised to the kit's own last index where that is a hair larger); more than 256
entries per table (4312); a deck asking for more than 400 000 transient time points,
the sum of tstop/tstep over its transients (4311; the verifier's own decks: 6016).
Nothing is bounded by seconds.

## Layout of the code

Data flows one way: definition -> decks -> cache -> measures -> tables -> Liberty -> checks.

- `lib/lithe/commands.tcl` — the user commands (argument declarations after OpenSTA's `define_cmd_args`/`parse_key_args`, in `cmdargs.tcl`)
- `kit.tcl` (kit, model include trimmed to what a netlist uses), `extract.tcl` (Magic, Netgen), `design.tcl` (the definition)
- `deck.tcl` + `templates/*.sp` (decks), `cache.tcl`, `runner.tcl` (ngspice, one single-threaded process per core, one run folder each), `measure.tcl`, `limits.tcl` (limits by count), `tables.tcl`, `char.tcl` (plan, run, collect)
- `liberty.tcl` (reader, writer primitives), `libwrite.tcl` (libraries)
- `lib/lithe_verify/` — the independent verifier: reads the written Liberty (`libinfo.tcl`), builds its own decks (`vdeck.tcl`, `templates/`), asks OpenSTA (`sta_query.tcl`), sign-off reads (`signoff.tcl`: OpenSTA, lint, Yosys/ABC), its gates (`gates.tcl`), planted faults (`plant.tcl`), `verify.tcl`, `report.tcl`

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

    tclsh bench/characterize.tcl

prints grid points and decks per core-second for characterize, the ratio to the
pure-analysis bound and the cache hit ratio of a rerun.

## Unmet figures

`tests/unmet.tsv` lists every figure not yet met (CI prints it).

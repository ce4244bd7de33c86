# LITHE — Library Inspection across Temperature Hot Extremes

A standard-cell characteriser in Tcl 8.6. It drives ngspice 45 in batch mode on the
SkyWater sky130 kit (`$PDK_ROOT/sky130A`) and writes one Liberty library per
temperature, from -40 to 150 C, for the sky130_fd_sc_hd lpflow isolation and
always-on cells. Every number in a library comes from LITHE's own runs; the kit's
Liberty is read for its header (units, trip points, derate, templates), for each
cell's structure (pins, pg_pins, function), and as the reference to compare against.

## The two commands

On a machine with the tools in place (tclsh 8.6 + tcllib, ngspice, magic, netgen,
sta, yosys, and the kit in `$PDK_ROOT`), from the repository root:

    bin/lithe                 # the main job: tests/cases/spine.tcl, writes out/spine/ and prints report.md
    tclsh tests/all.tcl       # the tests (what .ci/run runs)

`bin/lithe SCRIPT.tcl` runs any script written in the LITHE command set.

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
| `set_kit KIT [-corner c] [-vdd v] [-models lib]` | the kit under `$PDK_ROOT`; an unknown or missing kit is error 2001 `nokit` with the path looked in |
| `set_work_dir DIR` | where run folders and the cache live (default `$LITHE_WORK`, else `~/.cache/lithe`) |
| `define_cell CELL [-netlist extracted\|plain]` | extracted: Magic extraction of the kit's layout with parasitic C, Netgen LVS against the kit netlist must say "Circuits match uniquely"; plain: the kit's netlist as shipped |
| `define_arc CELL -related_pin P -pin Q -timing_sense s [-when cond]` | a combinational timing arc |
| `set_grid CELL -from_kit \| -index_1 {ns} -index_2 {pF}` | table indices, by default the kit's |
| `set_temperature_sweep {T ...} \| -from -to -step` | temperatures in C |
| `set_sim_option NAME VALUE` | an ngspice `.option` in every deck (and so in every cache key) |
| `characterize` | decks from `lib/lithe/templates/`, ngspice through the cache |
| `write_liberty -dir DIR` | `lithe_sky130_fd_sc_hd__tt_025C_1v80.lib` and so on; at or above 125 C the header says the tables extrapolate the models |
| `verify -dir DIR` | sign-off of the written libraries; writes `DIR/report.md` and `DIR/results.dict` |

Errors are numbered (`Error NNNN: ...`) and name the script line, file or object.

## Layout of the code

Data flows one way: definition -> decks -> cache -> measures -> tables -> Liberty -> checks.

- `lib/lithe/commands.tcl` — the user commands (argument declarations after OpenSTA's `define_cmd_args`/`parse_key_args`, in `cmdargs.tcl`)
- `kit.tcl` (kit, model include trimmed to what a netlist uses), `extract.tcl` (Magic, Netgen), `design.tcl` (the definition)
- `deck.tcl` + `templates/*.sp` (decks), `cache.tcl`, `runner.tcl` (ngspice, one single-threaded process per core, one run folder each), `measure.tcl`, `tables.tcl`, `char.tcl`
- `liberty.tcl` (reader, writer primitives), `libwrite.tcl` (libraries)
- `lib/lithe_verify/` — the independent verifier: reads the written Liberty (`libinfo.tcl`), builds its own decks (`vdeck.tcl`, `templates/`), asks OpenSTA (`sta_query.tcl`), sign-off reads (`signoff.tcl`: OpenSTA, lint, Yosys/ABC), `verify.tcl`, `report.tcl`

## Cache and runs

Each deck's key is the sha256 of its text with every included file replaced by the
hash of its content (the trimmed model include records the hash of every kit file
it was cut from), plus the ngspice version. A rerun replays everything from the
cache; a change of corner, model file or option misses. A killed run resumes from
the decks it finished. Run folders and the cache live outside the repository
(`$LITHE_WORK`). `LITHE_JOBS` caps the number of ngspice processes (default: `nproc`).

## Benchmark

    tclsh bench/characterize.tcl

prints grid points and decks per core-second for characterize, the ratio to the
pure-analysis bound and the cache hit ratio of a rerun.

## Unmet figures

`tests/unmet.tsv` lists every figure not yet met (CI prints it).

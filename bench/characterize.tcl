# Benchmark (not a test): characterize throughput and the cache.
#   tclsh bench/characterize.tcl ?temperatures?      (default: 25)
# Defines the cells, arcs and grids of tests/cases/lpflow.tcl (the main
# job), characterizes them in a fresh work folder, then again from the
# cache, and prints grid points per core-second (a point: both input edges
# of one delay arc at one input transition and load), decks per
# core-second, the ratio to the pure-analysis bound (the same runs without
# the per-deck cost of starting ngspice and loading the models), the
# latch's constraint entries and bisection probes per core-second, and the
# cache hit ratio.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe

set temps [expr {$argc ? [lindex $argv 0] : {25}}]
# a fresh work folder under TMPDIR (default /tmp): never the tests' cache
set work [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] lithe-bench-[pid]]
file delete -force $work
lithe::work::set_root $work

# the main job's definition, up to its sweep
set f [open [file join $root tests cases lpflow.tcl]]
set script [read $f]
close $f
eval [string range $script 0 [string first "set_temperature_sweep" $script]-1]
set_temperature_sweep $temps

# delay tables and pin capacitance (one pass) apart from the latch's
# constraints (bisection, 13 rounds), each timed on its own
set delay_procs {comb_delay pin_cap latch_delay}
set constraint_procs {latch_constraint min_pulse_width}
proc once {procs} {
    lithe::runner::reset_stats
    set t0 [clock milliseconds]
    lithe::char::run [lithe::design::cell_names] [lithe::design::conditions] $procs bench
    set s [lithe::runner::stats]
    dict set s wall_ms [expr {[clock milliseconds] - $t0}]
    return $s
}
set cold [once $delay_procs]
set cold_c [once $constraint_procs]
set warm [once [concat $delay_procs $constraint_procs]]

# per-deck start-up: each cell's first delay deck with its transients
# replaced by one operating point, run once
set empties {}
foreach c [lithe::design::cell_names] {
    set ctx [lithe::char::context $c [lindex [lithe::design::conditions] 0]]
    lassign [lithe::proc::comb_delay::plan $ctx {}] decks
    if {![llength $decks]} continue
    set d [lindex $decks 0]
    lappend empties [list empty/$c "[regsub {\.control.*\.endc} [dict get $d text] ".control\nop\n.endc"]* bench [clock milliseconds]\n"]
}
lithe::runner::reset_stats
lithe::runner::run $empties bench
set startup_ms [expr {[dict get [lithe::runner::stats] run_ms] / double([llength $empties])}]

# a delay grid point: both edges of one delay arc at one transition and
# load; a constraint entry: one value of a setup/hold/pulse-width table
set points 0
set entries 0
foreach c [lithe::design::cell_names] {
    set cell [lithe::design::cell $c]
    set n [llength [lithe::design::arcs_of $cell {combinational rising_edge falling_edge}]]
    incr points [expr {$n * [llength [dict get $cell grid index_1]] * [llength [dict get $cell grid index_2]] * [llength $temps]}]
    set sh [llength [lithe::design::arcs_of $cell {setup_rising setup_falling hold_rising hold_falling}]]
    set mpw [llength [lithe::design::arcs_of $cell min_pulse_width]]
    if {$sh || $mpw} {
        set ctx [lithe::char::context $c [lindex [lithe::design::conditions] 0]]
        lassign [lithe::latchprobe::grid $ctx {setup_rising setup_falling hold_rising hold_falling min_pulse_width}] - - i1 i2
        incr entries [expr {($sh * 2 * [llength $i1] * max(1, [llength $i2]) + $mpw * [llength $i1]) * [llength $temps]}]
    }
}
set probes_per_entry [expr {2 + $lithe::bisect::iterations}]
set core_s [expr {[dict get $cold run_ms] / 1000.0}]
set decks [dict get $cold runs]
set bound_s [expr {$core_s - $decks * $startup_ms / 1000.0}]
set core_c [expr {[dict get $cold_c run_ms] / 1000.0}]
set decks_c [dict get $cold_c runs]
set bound_c [expr {$core_c - $decks_c * $startup_ms / 1000.0}]
puts [format "cells: %d, arcs: %d, temperatures: %s" [llength [lithe::design::cell_names]] \
    [tcl::mathop::+ {*}[lmap c [lithe::design::cell_names] { llength [dict get [lithe::design::cell $c] arcs] }]] $temps]
puts [format "cores used: %d (LITHE_JOBS or nproc)" [lithe::runner::jobs]]
puts [format "cold, delay tables: %d delay grid points (2 edges each) and the pin capacitance decks, %d decks, %.1f core-s, %.1f s wall" $points $decks $core_s [expr {[dict get $cold wall_ms] / 1000.0}]]
puts [format "points per core-second: %.2f" [expr {$points / $core_s}]]
puts [format "decks per core-second: %.3f" [expr {$decks / $core_s}]]
puts [format "ngspice start-up per deck: %.2f s; ratio to the pure-analysis bound: %.2f" [expr {$startup_ms / 1000.0}] [expr {$bound_s / $core_s}]]
puts [format "cold, latch constraints: %d entries by bisection (%d probes each), %d decks in %d rounds, %.1f core-s, %.1f s wall" \
    $entries $probes_per_entry $decks_c [expr {$lithe::bisect::iterations + 1}] $core_c [expr {[dict get $cold_c wall_ms] / 1000.0}]]
puts [format "entries per core-second: %.3f; probes per core-second: %.2f; ratio to the pure-analysis bound: %.2f" \
    [expr {$entries / $core_c}] [expr {$entries * $probes_per_entry / $core_c}] [expr {$bound_c / $core_c}]]
puts [format "warm rerun: %d decks, %d from cache, %d runs, hit ratio %.2f, %.2f s wall" \
    [dict get $warm decks] [dict get $warm hits] [dict get $warm runs] \
    [expr {double([dict get $warm hits]) / [dict get $warm decks]}] [expr {[dict get $warm wall_ms] / 1000.0}]]
file delete -force $work

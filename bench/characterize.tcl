# Benchmark (not a test): characterize throughput and the cache.
#   tclsh bench/characterize.tcl ?temperatures?      (default: 25)
# Defines the cells, arcs and grids of tests/cases/lpflow.tcl (the main
# job), characterizes them in a fresh work folder, then again from the
# cache, and prints grid points per core-second (a point: both input edges
# of one arc at one input transition and load), decks per core-second, the
# ratio to the pure-analysis bound (the same runs without the per-deck cost
# of starting ngspice and loading the models) and the cache hit ratio.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe

set temps [expr {$argc ? [lindex $argv 0] : {25}}]
set work [file join /tmp lithe-bench-[pid]]
file delete -force $work
lithe::work::set_root $work

# the main job's definition, up to its sweep
set f [open [file join $root tests cases lpflow.tcl]]
set script [read $f]
close $f
eval [string range $script 0 [string first "set_temperature_sweep" $script]-1]
set_temperature_sweep $temps

proc once {} {
    lithe::runner::reset_stats
    set t0 [clock milliseconds]
    lithe::char::characterize
    set s [lithe::runner::stats]
    dict set s wall_ms [expr {[clock milliseconds] - $t0}]
    return $s
}
set cold [once]
set warm [once]

# per-deck start-up: each cell's first delay deck with its transients
# replaced by one operating point, run once
set empties {}
foreach c [lithe::design::cell_names] {
    set ctx [lithe::char::context $c [lindex [lithe::design::conditions] 0]]
    lassign [lithe::proc::comb_delay::plan $ctx {}] decks
    set d [lindex $decks 0]
    lappend empties [list empty/$c "[regsub {\.control.*\.endc} [dict get $d text] ".control\nop\n.endc"]* bench [clock milliseconds]\n"]
}
lithe::runner::reset_stats
lithe::runner::run $empties bench
set startup_ms [expr {[dict get [lithe::runner::stats] run_ms] / double([llength $empties])}]

set points 0
foreach c [lithe::design::cell_names] {
    set cell [lithe::design::cell $c]
    incr points [expr {[llength [dict get $cell arcs]] * [llength [dict get $cell grid index_1]] * [llength [dict get $cell grid index_2]] * [llength $temps]}]
}
set core_s [expr {[dict get $cold run_ms] / 1000.0}]
set decks [dict get $cold runs]
set bound_s [expr {$core_s - $decks * $startup_ms / 1000.0}]
puts [format "cells: %d, arcs: %d, temperatures: %s" [llength [lithe::design::cell_names]] \
    [tcl::mathop::+ {*}[lmap c [lithe::design::cell_names] { llength [dict get [lithe::design::cell $c] arcs] }]] $temps]
puts [format "cores used: %d (LITHE_JOBS or nproc)" [lithe::runner::jobs]]
puts [format "cold: %d delay grid points (2 edges each) and the pin capacitance decks, %d decks, %.1f core-s, %.1f s wall" $points $decks $core_s [expr {[dict get $cold wall_ms] / 1000.0}]]
puts [format "points per core-second: %.2f" [expr {$points / $core_s}]]
puts [format "decks per core-second: %.3f" [expr {$decks / $core_s}]]
puts [format "ngspice start-up per deck: %.2f s; ratio to the pure-analysis bound: %.2f" [expr {$startup_ms / 1000.0}] [expr {$bound_s / $core_s}]]
puts [format "warm rerun: %d decks, %d from cache, %d runs, hit ratio %.2f, %.2f s wall" \
    [dict get $warm decks] [dict get $warm hits] [dict get $warm runs] \
    [expr {double([dict get $warm hits]) / [dict get $warm decks]}] [expr {[dict get $warm wall_ms] / 1000.0}]]
file delete -force $work

# Benchmark (not a test): characterize throughput and the cache.
#   tclsh bench/characterize.tcl ?temperatures?
# Runs the spine cell in a fresh work folder, then again from the cache, and
# prints grid points per core-second, decks per core-second, the cache hit
# ratio, and the ratio to the pure-analysis bound (the same runs without the
# per-deck cost of starting ngspice and loading the models).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe

set temps [expr {$argc ? [lindex $argv 0] : {-40 25 100 125 150}}]
set work [file join /tmp lithe-bench-[pid]]
file delete -force $work
lithe::work::set_root $work

set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set_kit sky130A -corner tt -vdd 1.80
define_cell $cell -netlist extracted
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -from_kit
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

# per-deck start-up: a deck with the same includes and no transient
set grid [dict get [lithe::design::cell $cell] grid]
set arc [lindex [dict get [lithe::design::cell $cell] arcs] 0]
set d [lindex [lithe::char::arc_decks $cell [dict get [lithe::design::cell $cell] net] $arc $grid 25] 0]
set empty [regsub {\.control.*\.endc} [lindex $d 1] ".control\nop\n.endc"]
append empty "* bench [clock milliseconds]\n"
lithe::runner::reset_stats
lithe::runner::run [list [list empty $empty]]
set startup_ms [dict get [lithe::runner::stats] run_ms]

set points [expr {[llength [dict get $grid index_1]] * [llength [dict get $grid index_2]] * [llength $temps]}]
set core_s [expr {[dict get $cold run_ms] / 1000.0}]
set decks [dict get $cold runs]
set bound_s [expr {$core_s - $decks * $startup_ms / 1000.0}]
puts [format "cores used: %d (LITHE_JOBS or nproc)" [lithe::runner::jobs]]
puts [format "cold: %d grid points (2 edges each), %d decks, %.1f core-s, %.1f s wall" $points $decks $core_s [expr {[dict get $cold wall_ms] / 1000.0}]]
puts [format "points per core-second: %.2f" [expr {$points / $core_s}]]
puts [format "decks per core-second: %.3f" [expr {$decks / $core_s}]]
puts [format "ngspice start-up per deck: %.2f s; ratio to the pure-analysis bound: %.2f" [expr {$startup_ms / 1000.0}] [expr {$bound_s / $core_s}]]
puts [format "warm rerun: %d decks, %d from cache, %d runs, hit ratio %.2f, %.2f s wall" \
    [dict get $warm decks] [dict get $warm hits] [dict get $warm runs] \
    [expr {double([dict get $warm hits]) / [dict get $warm decks]}] [expr {[dict get $warm wall_ms] / 1000.0}]]
file delete -force $work

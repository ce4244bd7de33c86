# Study (not a test): how the latch's setup, hold and pulse-width tables
# move with the load on Q, and how far the rule's values are from the
# largest over Q's whole load range (doc/latch-criterion.md, "The load on
# the output, measured").  Characterises the isolation latch's constraints
# once per load alone (set_grid -constraint_loads), on the constraint grid
# given, at every temperature given:
#   level 1: every index_2 of Q's delay grid (as set_grid -from_kit takes
#            it) and the geometric midpoint of every interval between;
#   level k: the points of the delay grid refined 2^k - 1 times
#            (lithe::design::refine) next to each entry's largest load of
#            the levels before: the scan closes in on every entry's peak.
# Then, with -rule, once more by the library's rule (no -constraint_loads).
# Prints per temperature and table: where the entries' largest values lie,
# by how much the last level moved them (the scan's convergence), and
# against the scan's largest, in ps: the largest over the smallest, middle
# and largest index_2 (the rule before), over the seven loads of the grid,
# over the thirteen loads the verifier ran before its two rounds (the grid
# and the midpoints between) and the rule's library.  Then, per temperature and table, the verifier's
# schedules of value + margin runs when the library's ruling load is wrong
# or absent (lithe_verify::probeloads): the grid's seven loads and a second
# round between the load closest to failing (the grid load with the
# largest scanned value) and its neighbours in the grid, at depth 1 (their
# geometric midpoint) and 2 (three loads a side), against the scan's
# largest; a load of a schedule the scan did not run is left out, so a
# miss printed is at most that.
#   tclsh bench/latch_loads.tcl -temps {-40 25 130 150} ?-index {0.01 0.5 1.5}?
#       ?-levels 4? ?-rule 1? ?-jobs N?
# Runs bin/lithe in ./latch_loads/ (LITHE_WORK as set, or the runner's
# default), one job per load; every number from those runs.  The values
# per entry and load go to latch_loads/scan.dict.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe::liberty
package require lithe::design
package require lithe_verify::probeloads

proc usage {} {
    puts stderr "usage: tclsh bench/latch_loads.tcl -temps {T ...} ?-index {slews}? ?-levels N? ?-rule 0|1? ?-jobs N?"
    exit 2
}
array set opt {-index {0.01 0.5 1.5} -jobs 2 -levels 4 -rule 1}
foreach {k v} $argv {
    if {$k ni {-temps -index -jobs -levels -rule} || $v eq ""} usage
    set opt($k) $v
}
if {![info exists opt(-temps)] || ![string is integer -strict $opt(-levels)] || $opt(-levels) < 1} usage

set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
# Q's delay grid as set_grid -from_kit takes it (lithe::design::kit_delay_table)
set kitlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set tab [lithe::design::kit_delay_table [lithe::liberty::read_cell $kitlib $cell]]
set i2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]
set before [list [lindex $i2 0] [lindex $i2 [expr {([llength $i2] - 1) / 2}]] [lindex $i2 end]]

proc job {tag option} {
    global cell opt
    set ix $opt(-index)
    return [join [list \
        "set_kit sky130A -corner tt -vdd 1.80" \
        "define_cell $cell -netlist extracted" \
        "set_grid $cell -from_kit -constraint_index_1 {$ix} -constraint_index_2 {$ix} $option" \
        "define_arc $cell -related_pin SLEEP_B -pin D -timing_type setup_falling" \
        "define_arc $cell -related_pin SLEEP_B -pin D -timing_type hold_falling" \
        "define_arc $cell -related_pin SLEEP_B -pin SLEEP_B -timing_type min_pulse_width" \
        "set_temperature_sweep {$opt(-temps)}" \
        "characterize" \
        "write_liberty -dir out/$tag"] \n]
}

proc run {tag option} {
    global opt root env
    if {[llength [glob -nocomplain -directory out/$tag *.lib]] == [llength $opt(-temps)]} return
    set f $tag.tcl
    set fh [open $f w]
    puts $fh [job $tag $option]
    close $fh
    puts stderr "latch_loads: $tag ($option)"
    set env(LITHE_JOBS) $opt(-jobs)
    if {[catch {exec tclsh [file join $root bin lithe] $f >@ stdout 2>@ stderr} msg]} {
        puts stderr "latch_loads: the $tag run failed: $msg"
        exit 1
    }
}

# tables of a run: temp -> {timing_type q} -> {rows ruling}
proc read_tables {tag} {
    global cell
    set out {}
    foreach f [glob -directory out/$tag *.lib] {
        set lib [lithe::liberty::read_file $f]
        set oc [lithe::liberty::group $lib operating_conditions]
        set temp [format %g [lithe::liberty::attr $oc temperature]]
        set c [lithe::liberty::group $lib cell $cell]
        foreach pin [lithe::liberty::groups $c pin] {
            foreach t [lithe::liberty::groups $pin timing] {
                set tt [lithe::liberty::attr $t timing_type]
                if {$tt ni {setup_falling hold_falling min_pulse_width}} continue
                foreach q {rise_constraint fall_constraint} {
                    set g [lithe::liberty::group $t $q]
                    if {$g eq {}} continue
                    set rule [lmap r [split [lithe::liberty::attr $t lithe_ruling_load_[lindex [split $q _] 0]] ";"] { string trim $r }]
                    dict set out $temp [list $tt $q] [list [lithe::liberty::table_values $g] $rule]
                }
            }
        }
    }
    return $out
}

file mkdir latch_loads
cd latch_loads
# scan: temp -> key -> {i j} -> load -> value (ns); run loads by level
set scan {}
set ran {}
proc scan_load {l} {
    global scan ran
    set tag l[string map {. p} $l]
    run $tag "-constraint_loads $l"
    dict for {temp tabs} [read_tables $tag] {
        dict for {key tr} $tabs {
            set i 0
            foreach row [lindex $tr 0] {
                set j 0
                foreach v $row { dict set scan $temp $key [list $i $j] $l $v; incr j }
                incr i
            }
        }
    }
    lappend ran $l
}
# the load of the largest value of an entry's loads so far
proc peak {byload} {
    set best ""
    dict for {l v} $byload {
        if {$best eq "" || $v > [dict get $byload $best]} { set best $l }
    }
    return $best
}
# per level: the largest value of every entry after it
set maxat {}
for {set level 1} {$level <= $opt(-levels)} {incr level} {
    set pts [lithe::design::refine $i2 [expr {(1 << $level) - 1}]]
    if {$level == 1} {
        set want $pts
    } else {
        # the level's points next to each entry's largest load so far
        set want {}
        dict for {temp tabs} $scan {
            dict for {key ents} $tabs {
                dict for {pos byload} $ents {
                    set p [peak $byload]
                    set k [lsearch -exact -real $pts $p]
                    foreach n [list [expr {$k - 1}] [expr {$k + 1}]] {
                        if {$n >= 0 && $n < [llength $pts]} {
                            set l [lindex $pts $n]
                            if {[lsearch -exact -real $ran $l] < 0 && $l ni $want} { lappend want $l }
                        }
                    }
                }
            }
        }
    }
    foreach l [lsort -real $want] {
        if {[lsearch -exact -real $ran $l] < 0} { scan_load $l }
    }
    dict for {temp tabs} $scan {
        dict for {key ents} $tabs {
            dict for {pos byload} $ents {
                set p [peak $byload]
                dict set maxat $level $temp $key $pos [list $p [dict get $byload $p]]
            }
        }
    }
}
if {$opt(-rule)} { run rule "" }
set fh [open scan.dict w]
puts $fh [dict create temps $opt(-temps) index $opt(-index) loads [lsort -real $ran] scan $scan]
close $fh

proc fF {l} { format %.3g [expr {$l * 1000.0}] }
# "lo to hi" of a list of ps values
proc span {l} { set s [lsort -real $l]; format "%+.1f to %+.1f" [lindex $s 0] [lindex $s end] }
# the largest of an entry's values at loads (pF) among those scanned (a load
# within 0.1% of one scanned is that one: the verifier rounds its midpoints
# to four digits, the scan to seven)
proc top_at {byload loads} {
    set m -Inf
    foreach l $loads {
        dict for {x v} $byload { if {abs($x - $l) <= 1e-3 * $l} { set m [expr {max($m, $v)}] } }
    }
    return $m
}
# the thirteen: the grid and the geometric midpoint of every two adjacent
# ones, to four significant digits (lithe_verify::latchstim::latch)
set between [lmap a [lrange $i2 0 end-1] b [lrange $i2 1 end] { expr {double([format %.4g [expr {sqrt($a * $b)}]])} }]
set last $opt(-levels)
puts "loads run ([llength $ran], pF): [lsort -real $ran]"
puts ""
puts "| T | table | largest at (fF) | last level moved it (ps) | 0.5, 9.0, 162 fF - scan (ps) | grid's 7 - scan (ps) | verifier's 13 - scan (ps) | rule - scan (ps) |"
puts "|---|---|---|---|---|---|---|---|"
set rule [expr {$opt(-rule) ? [read_tables rule] : {}}]
foreach temp $opt(-temps) {
    set temp [format %g $temp]
    dict for {key ents} [dict get $scan $temp] {
        set at {}
        set moved 0.0
        set old {}
        set grid {}
        set ver {}
        set new {}
        dict for {pos byload} $ents {
            lassign [dict get $maxat $last $temp $key $pos] p top
            lappend at $p
            if {$last > 1} {
                set moved [expr {max($moved, $top - [lindex [dict get $maxat [expr {$last - 1}] $temp $key $pos] 1])}]
            }
            lappend old [expr {([top_at $byload $before] - $top) * 1000.0}]
            lappend grid [expr {([top_at $byload $i2] - $top) * 1000.0}]
            lappend ver [expr {([top_at $byload [concat $i2 $between]] - $top) * 1000.0}]
            if {$opt(-rule)} {
                lassign $pos i j
                lappend new [expr {([lindex [dict get $rule $temp $key] 0 $i $j] - $top) * 1000.0}]
            }
        }
        set at [lsort -real $at]
        puts "| $temp C | [join $key { }] | [fF [lindex $at 0]] to [fF [lindex $at end]] | [format %.2f [expr {$moved * 1000.0}]] | [span $old] | [span $grid] | [span $ver] | [expr {$opt(-rule) ? [span $new] : "-"}] |"
    }
}

# The verifier's schedules, from the scan: per entry the largest over the
# loads a schedule runs less the scan's largest (ps), the load closest to
# failing emulated as the grid load with the largest scanned value.
proc schedule {byload depth} {
    global i2
    set c [lindex $i2 0]
    foreach l $i2 { if {[top_at $byload [list $l]] > [top_at $byload [list $c]]} { set c $l } }
    return [concat $i2 [lithe_verify::probeloads::second $i2 $c $depth]]
}
puts ""
puts "| T | table | grid's 7 - scan (ps) | verifier's 13 - scan (ps) | grid + second round, depth 1 - scan (ps) | grid + second round, depth 2 - scan (ps) | loads not scanned (depth 1, 2) |"
puts "|---|---|---|---|---|---|---|"
foreach temp $opt(-temps) {
    set temp [format %g $temp]
    dict for {key ents} [dict get $scan $temp] {
        set cols {grid ver d1 d2}
        foreach c $cols { set $c {} }
        set unscanned {0 0}
        dict for {pos byload} $ents {
            set top [top_at $byload [dict keys $byload]]
            lappend grid [expr {([top_at $byload $i2] - $top) * 1000.0}]
            lappend ver [expr {([top_at $byload [concat $i2 $between]] - $top) * 1000.0}]
            foreach d {1 2} {
                set loads [schedule $byload $d]
                lappend d$d [expr {([top_at $byload $loads] - $top) * 1000.0}]
                foreach l $loads {
                    if {[top_at $byload [list $l]] == -Inf} { lset unscanned $d-1 [expr {[lindex $unscanned $d-1] + 1}] }
                }
            }
        }
        puts "| $temp C | [join $key { }] | [span $grid] | [span $ver] | [span $d1] | [span $d2] | [join $unscanned {, }] |"
    }
}

# Study (not a test): how the latch's setup, hold and pulse-width tables
# move with the load on Q (doc/latch-criterion.md, "The load on the
# output").  Characterises the isolation latch's constraints once per load
# of the rule (the smallest, a middle and the largest index_2 of Q's delay
# tables; the largest is Q's max_capacitance) with set_grid
# -constraint_loads, and once with the rule itself, on the constraint grid
# given, and prints per temperature and table: the change of each load's
# values from the lightest load's (median and range over the entries, ps),
# how many entries each load rules in the library written with the rule,
# and the largest difference between that library and the largest of the
# single-load values (0 up to the bisection's resolution).
#   tclsh bench/latch_loads.tcl -temps {25 130} ?-index {0.01 0.5 1.5}? ?-jobs N?
# Runs bin/lithe in ./latch_loads/ (LITHE_WORK as set, or the runner's
# default), one job per load set; every number from those runs.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe::liberty
package require lithe::design

proc usage {} {
    puts stderr "usage: tclsh bench/latch_loads.tcl -temps {T ...} ?-index {slews}? ?-jobs N?"
    exit 2
}
array set opt {-index {0.01 0.5 1.5} -jobs 2}
foreach {k v} $argv {
    if {$k ni {-temps -index -jobs} || $v eq ""} usage
    set opt($k) $v
}
if {![info exists opt(-temps)]} usage

set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
# Q's loads by the rule, from the cell's delay grid as set_grid -from_kit
# takes it (lithe::design::kit_delay_table)
set kitlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set tab [lithe::design::kit_delay_table [lithe::liberty::read_cell $kitlib $cell]]
set i2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]
set loads [list [lindex $i2 0] [lindex $i2 [expr {([llength $i2] - 1) / 2}]] [lindex $i2 end]]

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

file mkdir latch_loads
cd latch_loads
set sets [list rule ""]
set k 0
foreach l $loads { lappend sets l$k "-constraint_loads $l"; incr k }
foreach {tag option} $sets {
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

# tables: tag -> temp -> {timing_type q} -> {rows ruling}
proc read_tables {tag} {
    global cell
    set out {}
    foreach f [glob -directory out/$tag *.lib] {
        set lib [lithe::liberty::read_file $f]
        set oc [lithe::liberty::group $lib operating_conditions]
        set temp [lithe::liberty::attr $oc temperature]
        set c [lithe::liberty::group $lib cell $cell]
        foreach pin [lithe::liberty::groups $c pin] {
            foreach t [lithe::liberty::groups $pin timing] {
                set tt [lithe::liberty::attr $t timing_type]
                if {$tt ni {setup_falling hold_falling min_pulse_width}} continue
                foreach q {rise_constraint fall_constraint} {
                    set g [lithe::liberty::group $t $q]
                    if {$g eq {}} continue
                    set rule [lmap r [split [lithe::liberty::attr $t lithe_ruling_load_[lindex [split $q _] 0]] ";"] { string trim $r }]
                    dict set out [format %g $temp] [list $tt $q] [list [lithe::liberty::table_values $g] $rule]
                }
            }
        }
    }
    return $out
}
set T {}
foreach {tag option} $sets { dict set T $tag [read_tables $tag] }

proc median {l} {
    set s [lsort -real $l]
    set n [llength $s]
    return [expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}
set ps {apply {{x} {format %+.1f [expr {$x * 1000.0}]}}}
puts "| T | table | [join [lmap l [lrange $loads 1 end] { format "%s pF - %s pF: median (range), ps" $l [lindex $loads 0] }] { | }] | entries ruled ([join $loads {, }] pF) | rule - largest single, ps |"
puts "|---|---|[string repeat ---| [expr {[llength $loads] - 1}]]---|---|"
dict for {temp tabs} [dict get $T rule] {
    dict for {key tr} $tabs {
        lassign $tr rows ruling
        set light [lindex [dict get $T l0 $temp $key] 0]
        set cells {}
        for {set k 1} {$k < [llength $loads]} {incr k} {
            set d {}
            foreach ra $light rb [lindex [dict get $T l$k $temp $key] 0] {
                foreach a $ra b $rb { lappend d [expr {$b - $a}] }
            }
            lappend cells "[{*}$ps [median $d]] ([{*}$ps [tcl::mathfunc::min {*}$d]] to [{*}$ps [tcl::mathfunc::max {*}$d]])"
        }
        set counts {}
        foreach l $loads { dict set counts $l 0 }
        foreach r $ruling { foreach v $r {
            foreach l $loads { if {abs($v - $l) <= 1e-6 * $l} { dict incr counts $l } }
        } }
        set worst 0.0
        set i 0
        foreach row $rows {
            set j 0
            foreach v $row {
                set m -Inf
                for {set k 0} {$k < [llength $loads]} {incr k} {
                    set m [expr {max($m, [lindex [dict get $T l$k $temp $key] 0 $i $j])}]
                }
                if {abs($v - $m) > abs($worst)} { set worst [expr {$v - $m}] }
                incr j
            }
            incr i
        }
        puts "| $temp C | [lindex $key 0] [lindex $key 1] | [join $cells { | }] | [join [dict values $counts] { / }] | [{*}$ps $worst] |"
    }
}

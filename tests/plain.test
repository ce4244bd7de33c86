# The spine with the kit's plain netlist (no parasitics) through the same
# sign-off.  Its direct-run figure at the midpoints is missed (a row of
# tests/unmet.tsv, with the value measured here); every other figure must
# hold, and the planted faults must be reported on the faulty arc alone --
# never "elsewhere" because the library itself has failing points.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir plain]
lassign [run_lithe $dir [file join $::root tests cases spine_plain.tcl]] rc out
set outdir [file join $dir out spine_plain]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4

test plain-0 {verify runs to its report and fails only on midpoint figures} -body {
    set failing [lsort -unique [lmap f [dict get $res figures] {
        if {[lindex $f 1]} continue
        lindex [lindex $f 0] 0
    }]]
    list $rc [regexp {spine_plain.tcl:8: Error 1802: verify: some figures miss their bound} $out] $failing
} -result {1 1 midpoints}

test plain-1 {the midpoint miss is a row of tests/unmet.tsv holding the value measured here} -body {
    set worst [midpoint_worst $R]
    set row [unmet_row "midpoint interpolation, plain netlist"]
    list [expr {$worst > 0.05}] [llength $row] [expr {abs([first_pct [lindex $row 2]] - $worst) < 0.00006}]
} -result {1 4 1}

test plain-2 {planted faults on the plain library: caught on the faulty arc or pin alone, nothing elsewhere} -body {
    planted_summary $R
} -result {{swap caught 1 1 0} {near_entry caught 1 1 0} {inside_entry clean 1 0 0} {near_cap caught 1 1 0} {inside_cap clean 1 0 0}}

test plain-3 {every entry and pin capacitance agrees with the verifier's own runs} -body {
    lmap r [dict get $R libs] {
        list [llength [dict get $r entries $cell 0 fails]] \
            [lmap a {capacitance rise_capacitance fall_capacitance} { lindex [dict get $r caps $cell A $a] 0 }]
    }
} -result [lrepeat 5 {0 {1 1 1}}]

test plain-4 {median |LITHE - kit| / kit of the plain netlist within 25% at 25 and 100 C} -body {
    set out {}
    foreach r [dict get $R libs] {
        if {[dict get $r kit] eq {}} continue
        lassign [dict get $r kit $cell 0 plain] med max n bound where ok
        lappend out [list [expr {round([dict get $r temp])}] $n $ok]
    }
    set out
} -result {{25 196 1} {100 196 1}}

cleanupTests

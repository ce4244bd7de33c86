# The kit's netlist as shipped (no parasitics), clkinvkapwr_4 on the main
# job's refined grid, through the same sign-off.  Every figure must hold,
# with the plain netlist's own bounds against the kit (25%), and the
# planted faults must be reported on the faulty arc or pin alone.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir plain]
lassign [run_lithe $dir [file join $::root tests cases plain.tcl]] rc out
set outdir [file join $dir out plain]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4

test plain-0 {verify passes every figure of the plain netlist and signs the cell off} -body {
    set failing [lmap f [dict get $res figures] { expr {[lindex $f 1] ? [continue] : [lindex $f 0]} }]
    list $rc [regexp {Verdict: every figure within its bound\.} $out] $failing [dict get $R lvs $cell] \
        [signoff_audit $outdir $R plain.tcl]
} -result [list 0 1 {} {plain {} 1} {}]

# The row for the plain netlist's midpoints left tests/unmet.tsv with the
# refined grid: the figure is measured met here.
test plain-1 {points the tables never saw: within max(5%, 2 ps) at every temperature, and no unmet row for them} -body {
    lassign [unseen_worst $R] share rel
    list [llength [dict get $R libs]] [expr {$share > 0.0 && $share <= 1.0}] \
        [llength [unmet_row "midpoint interpolation, plain netlist"]]
} -result {5 1 0}

test plain-2 {planted faults on the plain libraries: caught on the faulty arc, entry or pin alone, nothing elsewhere; one entry fault at every temperature but 25 C} -body {
    planted_summary $R
} -result {{swap_rise_fall caught 1 1 0} {unit_1000 caught 1 1 0} {near_entry caught 1 1 0} {inside_entry clean 1 0 0} {near_entry_floor caught 1 1 0} {near_entry_above_n40C caught 1 1 0} {near_entry_below_100C caught 1 1 0} {near_entry_above_125C caught 1 1 0} {near_entry_below_150C caught 1 1 0} {cap_doubled caught 1 1 0} {near_cap caught 1 1 0} {inside_cap clean 1 0 0}}

test plain-2.1 {every planted fault sits on points the check simulates} -body {
    lsort -unique [lmap x [dict get $R planted faults] { expr {[dict get $x points] > 0 && [dict get $x simulated] == [dict get $x points]} }]
} -result 1

test plain-3 {the table medians and the pin capacitances of the plain netlist against the kit, with the 25% bound, at 25 and 100 C} -body {
    set out {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r kit]]} continue
        lassign [dict get $r kit arcs $cell 0 plain] med max n bound where ok
        set caps [lmap a {capacitance rise_capacitance fall_capacitance} { lindex [dict get $r kit caps $cell A $a] 0 }]
        lappend out [list [expr {round([dict get $r temp])}] $n $bound $ok $caps]
    }
    set out
} -result {{25 196 0.25 1 {1 1 1}} {100 196 0.25 1 {1 1 1}}}

test plain-4 {the plain netlist's pin capacitance is smaller than the extracted layout's and within 25% of the kit's} -body {
    set r [lsearch -inline -glob [lmap r [dict get $R libs] { list [dict get $r temp] $r }] 25*]
    lassign [dict get [lindex $r 1] kit caps $cell A capacitance] ok got kv rel
    list $ok [expr {$rel < -0.10 && $rel > -0.25}]
} -result {1 1}

cleanupTests

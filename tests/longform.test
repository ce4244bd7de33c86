# The long form: the main job (bin/lithe with no argument runs
# tests/cases/lpflow.tcl, all seven cells) and the rc job (the same on the rc
# netlist at 25 and 100 C) run outside CI, and their reports,
# doc/lpflow-report.md and doc/lpflow-rc-report.md, are committed.  The report must describe the code
# beside it: the tree hash of lib/, the sha256 of the job script and of the
# specification it names are the checkout's; every entry, midpoint and
# constraint point of every library was checked; and the cells it
# leaves out of the signed-off libraries are the ones tests/unmet.tsv lists,
# with the same values.  No simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::provenance
package require lithe::spec

set report [file join $::root doc lpflow-report.md]
set text [read_text $report]

set M [made_from $text]

test longform-0 {the report names what it was made from: lib/ tree, specification and job, each with its hash} -body {
    list [dict size $M] [dict get $M job] [dict get $M spec]
} -result {5 tests/cases/lpflow.tcl spec/bounds.tcl}

test longform-1 {the report's lib/ tree is the checkout's} -body {
    expr {[dict get $M lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}
} -result 1

test longform-2 {the report's job script and specification are the checkout's, by sha256} -body {
    list [expr {[dict get $M job_sha256] eq [lithe::hash::file [file join $::root [dict get $M job]]]}] \
        [expr {[dict get $M spec_sha256] eq [lithe::spec::sha256]}]
} -result {1 1}

# The tree hash is Git's: where the checkout is a Git work tree whose lib/
# is committed unchanged, git rev-parse HEAD:lib prints the same hash.
test longform-3 {the tree hash of lib/ is Git's own for a committed, unchanged lib/} -body {
    if {[auto_execok git] eq "" || [catch {exec git -C $::root rev-parse HEAD:lib} head]} {
        return "no git work tree at $::root"
    }
    set dirty [exec git -C $::root status --porcelain --untracked-files=all -- lib]
    if {$dirty ne ""} { return "lib/ has changes not committed: $dirty" }
    expr {$head eq [lithe::hash::git_tree [file join $::root lib]]}
} -result 1

test longform-4 {bin/lithe with no argument runs the job the report names} -body {
    regexp {set args \[list \[file join \$here tests cases lpflow\.tcl\]\]} [read_text [file join $::root bin lithe]]
} -result 1

test longform-5 {every table entry of every arc of the five libraries checked against the verifier's runs} -body {
    coverage [section_rows $text {Table entries} "entries checked / in the tables"] entries
} -result {60 1}

test longform-6 {every midpoint and random point of every arc checked against OpenSTA} -body {
    coverage [section_rows $text {OpenSTA's interpolation} "points checked / midpoints and random points"] points
} -result {60 1}

test longform-7 {every setup, hold and pulse-width entry and midpoint of every library checked by the criterion} -body {
    list [coverage [section_rows $text {Latch constraints} "entries checked / in the tables"] e] \
        [coverage [section_rows $text {Latch constraints} "midpoints checked / in the tables"] m]
} -result {{15 1} {15 1}}

# The kit rows of a report that fail (a gate, not a reported one): {cell ...}.
proc report_kit_fails {text} {
    set out {}
    foreach r [section_rows $text {Against the kit} "figure (worst table)"] {
        lassign $r fig c
        if {[lindex $c end] eq "**FAIL**" && [lindex $c 1] ni $out} { lappend out [lindex $c 1] }
    }
    return [lsort $out]
}
test longform-8 "the main job's report: the cells it leaves out of the signed-off libraries are exactly those tests/unmet.tsv lists for the job, with the same measured errors, and every failing kit figure is one of theirs" -body {
    set left [report_left_out $text]
    set listed [unmet_left_out lpflow.tcl]
    set same 1
    dict for {c why} $left { if {![dict exists $listed $c] || [lsort [dict get $listed $c]] ne [lsort $why]} { set same 0 } }
    list [expr {[dict size $left] > 0}] [expr {[lsort [dict keys $left]] eq [lsort [dict keys $listed]]}] $same \
        [lmap c [report_kit_fails $text] { expr {[dict exists $left $c] ? [continue] : $c} }] \
        [regexp {Verdict: every figure within its bound but the accuracy gates missed by the cells left out} $text]
} -result {1 1 1 {} 1}

# --- the rc job: the main job on the rc netlist at the kit's temperatures --
set rc_report [file join $::root doc lpflow-rc-report.md]
set rc_text [read_text $rc_report]
set RM [made_from $rc_text]

test longform-rc-1 {the rc job's report names the checkout's lib/ tree, specification and job script} -body {
    list [dict get $RM job] [expr {[dict get $RM lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}] \
        [expr {[dict get $RM job_sha256] eq [lithe::hash::file [file join $::root [dict get $RM job]]]}] \
        [expr {[dict get $RM spec_sha256] eq [lithe::spec::sha256]}]
} -result {tests/cases/lpflow_rc.tcl 1 1 1}

test longform-rc-2 {the rc job's libraries: every entry, midpoint and constraint point checked; every figure met but the kit's} -body {
    set failing {}
    foreach line [split $rc_text \n] {
        if {[string match "|*" $line] && [string match "*| \*\*FAIL\*\* |" $line]} {
            set c [cells $line]
            if {[lsearch -glob $c "SPICE at the kit's points"] < 0 && [lsearch -glob $c "library"] < 0} { lappend failing $line }
        }
    }
    list [coverage [section_rows $rc_text {Table entries} "entries checked / in the tables"] e] \
        [coverage [section_rows $rc_text {OpenSTA's interpolation} "points checked / midpoints and random points"] p] \
        [coverage [section_rows $rc_text {Latch constraints} "entries checked / in the tables"] c] $failing
} -result {{24 1} {24 1} {6 1} {}}

test longform-rc-3 {the rc job's report: the cells it leaves out are exactly those tests/unmet.tsv lists for the job, with the same measured errors, and every failing kit figure is one of theirs} -body {
    set left [report_left_out $rc_text]
    set listed [unmet_left_out lpflow_rc.tcl]
    set same 1
    dict for {c why} $left { if {![dict exists $listed $c] || [lsort [dict get $listed $c]] ne [lsort $why]} { set same 0 } }
    list [expr {[dict size $left] > 0}] [expr {[lsort [dict keys $left]] eq [lsort [dict keys $listed]]}] $same \
        [lmap c [report_kit_fails $rc_text] { expr {[dict exists $left $c] ? [continue] : $c} }]
} -result {1 1 1 {}}

# doc/kit-agreement.md section 4: each row the two reports' figure and verdict.
proc kit_doc_rows {} {
    set out {}
    set in 0
    set seen 0
    foreach l [split [read_text [file join $::root doc kit-agreement.md]] \n] {
        if {[string match "## *" $l]} { set in [string match "## 4. *" $l]; continue }
        if {!$in || ![string match "|*" $l]} continue
        incr seen
        if {$seen > 2} { lappend out [cells $l] }
    }
    return $out
}
proc report_figure {text temp cell arc mode} {
    foreach r [section_rows $text {Against the kit} "figure (worst table)"] {
        lassign $r fig c
        lassign $c t cl a m
        if {$t eq $temp && $cl eq "sky130_fd_sc_hd__lpflow_$cell" && $a eq $arc && $m eq $mode} {
            return "$fig [string map {** ""} [lindex $c end]]"
        }
    }
    return "none"
}
test longform-kit-doc {doc/kit-agreement.md section 4: every arc at 25 and 100 C with the C-only and rc figures and verdicts of the two reports, made from the checkout's lib/ tree} -body {
    set bad {}
    set rows [kit_doc_rows]
    foreach row $rows {
        lassign $row temp cell arc class conly rc
        set want [list [report_figure $text $temp $cell $arc extracted] [report_figure $rc_text $temp $cell $arc rc]]
        if {[list $conly $rc] ne $want} { lappend bad [list $row $want] }
    }
    set doc [read_text [file join $::root doc kit-agreement.md]]
    list [llength $rows] $bad [expr {[regexp {lib/ tree `([0-9a-f]{40})`} $doc -> t] && $t eq [dict get $M lib_tree]}]
} -result {24 {} 1}

test longform-9 {every planted fault of the report caught or clean as expected, on points the check simulated} -body {
    set out {}
    foreach r [section_rows $text {Planted faults} "points"] {
        lassign $r pts c
        regexp {^(\d+) / (\d+)$} $pts -> a b
        lappend out [list [expr {$a == $b && $a > 0}] [lindex $c end]]
    }
    list [expr {[llength $out] >= 18}] [lsort -unique $out]
} -result {1 {{1 pass}}}

cleanupTests

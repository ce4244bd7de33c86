# The full sweep (tests/cases/lpflow_full.tcl: the main job every 5 C from
# -40 to 150 C, 39 libraries) runs outside CI; its short report,
# doc/lpflow-full-report.md, is committed.  The report must describe the
# code beside it (lib/ tree, specification and job script by hash), cover
# every library in full at every temperature of the specification's sweep,
# with the libraries at or above 125 C marked as extrapolations, each
# library and signed-off library read clean by OpenSTA; its cold run's time
# per phase is held against the specification's budget, and what misses is
# a row of tests/unmet.tsv with the same figure; its rerun made no ngspice
# run and wrote the same bytes.  No simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::provenance
package require lithe::spec

set report [file join $::root doc lpflow-full-report.md]
set text [read_text $report]
set M [made_from $text]
set B [lithe::spec::get budget full]

set temps [summary_table $text Temperatures]
set phases [summary_table $text "Time per phase"]

test fullsweep-0 {the report names what it was made from: the checkout's lib/ tree, specification and the full sweep's job, by hash} -body {
    list [dict get $M job] [expr {[dict get $M lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}] \
        [expr {[dict get $M job_sha256] eq [lithe::hash::file [file join $::root [dict get $M job]]]}] \
        [expr {[dict get $M spec_sha256] eq [lithe::spec::sha256]}] [expr {[dict get $M job] eq [dict get $B job]}]
} -result {tests/cases/lpflow_full.tcl 1 1 1 1}

# The job's commands apart from comments: the main job's with the sweep
# and the output folder the only changes.
proc commands {path} {
    lsearch -all -inline -not -regexp [split [read_text $path] \n] {^\s*(#|$)}
}
test fullsweep-1 {the full sweep's cells, arcs and grids are the main job's, line for line; its sweep is the specification's (every 5 C from -40 to 150 C) into its own folder; it ends with the monitor} -body {
    set full [commands [file join $::root tests cases lpflow_full.tcl]]
    set main [commands [file join $::root tests cases lpflow.tcl]]
    set S [lithe::spec::get sweep full]
    set diff {}
    foreach a $full b $main {
        if {$a ne $b} { lappend diff [list $b $a] }
    }
    list [llength $full] [llength $main] [lindex $diff 0 1] [lrange [lindex $diff 1] 1 1] [lrange [lindex $diff 2] 1 1] \
        [lrange [lindex $diff 3] 1 1] [lrange [lindex $diff 4] 1 1] [llength $diff] \
        [expr {[lindex $diff 0 1] eq "set_temperature_sweep -from [dict get $S from] -to [dict get $S to] -step [dict get $S step]"}]
} -result {37 36 {set_temperature_sweep -from -40 -to 150 -step 5} {{write_liberty -dir out/lpflow_full}} {{verify -dir out/lpflow_full -synth_design $iso_wrapper -latch_path $latch_path}} {{report_interpolation -dir out/lpflow_full}} {{report_monitor -dir out/lpflow_full -paths [file join [file dirname [info script]] paths.spec]}} 5 1}

test fullsweep-2 {a library at every temperature of the sweep, 39 in all; those at or above 125 C, and only those, extrapolate the models and say so} -body {
    set S [lithe::spec::get sweep full]
    set edge [lithe::spec::get limit extrapolation from]
    set want {}
    for {set t [dict get $S from]} {$t <= [dict get $S to]} {incr t [dict get $S step]} { lappend want $t }
    set got [lmap r $temps { lindex [dict get $r temperature] 0 }]
    set bad {}
    foreach r $temps {
        set t [lindex [dict get $r temperature] 0]
        set ex [expr {$t >= $edge}]
        if {[dict get $r "extrapolation of the models"] ne [expr {$ex ? "yes (>= 125 C)" : "no"}]
            || [dict get $r "marked in the library"] ne [expr {$ex ? "yes pass" : "no pass"}]} { lappend bad $t }
    }
    list [llength $temps] [expr {$got eq $want}] $bad
} -result {39 1 {}}

# "a / b" -> {a b}
proc pair {v} {
    if {![regexp {^(\d+) / (\d+)$} $v -> a b]} { return {} }
    list $a $b
}
# The main job's report: per temperature, the sum of a section's column.
proc main_sums {title column} {
    set out {}
    foreach r [section_rows [read_text [file join $::root doc lpflow-report.md]] $title $column] {
        lassign $r v c
        lassign [pair $v] a
        dict incr out [lindex $c 0] $a
    }
    return $out
}
test fullsweep-3 {every table entry, midpoint and random point, constraint entry and constraint midpoint of every library checked, as many at every temperature as the main job checks at each of its own} -body {
    set want [list [main_sums {Table entries} "entries checked / in the tables"] \
        [main_sums {OpenSTA's interpolation} "points checked / midpoints and random points"] \
        [main_sums {Latch constraints} "entries checked / in the tables"]]
    set want [lmap w $want { lsort -unique [dict values $w] }]
    set bad {}
    foreach r $temps {
        set counts {}
        foreach col {"entries checked / in the tables" "midpoints checked / in the tables" "constraint entries checked / in the tables" "constraint midpoints checked / in the tables"} {
            lassign [pair [dict get $r $col]] a b
            if {$a eq "" || $a != $b || $a == 0} { lappend bad "[dict get $r temperature] $col" }
            lappend counts $a
        }
        if {[lrange $counts 0 2] ne [concat {*}$want]} { lappend bad "[dict get $r temperature]: $counts, the main job $want" }
    }
    list [llength $want] [lmap w $want { llength $w }] $bad
} -result {3 {1 1 1} {}}

test fullsweep-4 {every library and every signed-off library read clean by OpenSTA; every library passes} -body {
    set bad {}
    foreach r $temps {
        foreach col {"OpenSTA reads it" "OpenSTA reads the signed-off library" verdict} {
            if {[dict get $r $col] ne "pass"} { lappend bad "[dict get $r temperature] $col" }
        }
    }
    list [llength $temps] $bad
} -result {39 {}}

# Each share judged again from its figure: a delay check passes at 1 or
# below; a constraint entry must fail at value - margin (above 1) and pass
# at value + margin (at or below 1).
test fullsweep-5 {at every temperature the worst shares are within the bounds: entries and midpoints at most 1, constraints above 1 at - margin and at most 1 at + margin} -body {
    set bad {}
    foreach r $temps {
        set e [dict get $r "worst entry share"]
        set m [dict get $r "worst midpoint share"]
        lassign [split [dict get $r "worst constraint share at - margin / + margin"] /] lo hi
        foreach {v ok} [list $e [expr {[string is double -strict $e] && $e <= 1}] $m [expr {[string is double -strict $m] && $m <= 1}] \
            $lo [expr {[string is double -strict [string trim $lo]] && $lo > 1}] $hi [expr {[string is double -strict [string trim $hi]] && $hi <= 1}]] {
            if {!$ok} { lappend bad "[dict get $r temperature] $v" }
        }
    }
    set bad
} -result {}

# The cold run: each phase's wall time against the specification's budget,
# on its cores; what misses stands in tests/unmet.tsv with the same figure.
proc minutes {phase} {
    global phases
    foreach r $phases {
        if {[dict get $r phase] eq $phase && [regexp {^([0-9.]+) s} [dict get $r wall] -> s]} { return [expr {$s / 60.0}] }
    }
    return ""
}
proc unmet_minutes {prefix} {
    set row [unmet_row $prefix]
    if {![llength $row] || ![regexp {([0-9.]+) min} [lindex $row 2] -> m]} { return "" }
    return $m
}
test fullsweep-6 {the cold run's phases: characterize, write_liberty and verify, cold (nothing from the cache in characterize) on the budget's cores} -body {
    set bad {}
    foreach r $phases {
        if {[dict get $r phase] eq "all"} continue
        if {[dict get $r cores] != [dict get $B cores]} { lappend bad "[dict get $r phase] on [dict get $r cores] cores" }
    }
    set c [lsearch -inline -index 1 $phases characterize]
    list [lmap r $phases { dict get $r phase }] $bad [dict get $c "decks from the cache"] [expr {[dict get $c "ngspice runs"] > 0}]
} -result {{characterize write_liberty verify all} {} 0 1}

test fullsweep-7 {characterize and write_liberty, and verify, each within its budget or its miss a row of tests/unmet.tsv with the report's figure to 0.1 min} -body {
    set out {}
    foreach {what mins bound prefix} [list \
        characterize [expr {[minutes characterize] + [minutes write_liberty]}] [dict get $B characterize_minutes] "full sweep budget: characterize" \
        verify [minutes verify] [dict get $B verify_minutes] "full sweep budget: verify"] {
        set listed [unmet_minutes $prefix]
        if {$mins eq ""} {
            lappend out "$what: no time in the report"
        } elseif {$mins > $bound} {
            lappend out [list $what over [expr {$listed ne "" && abs($listed - $mins) <= 0.051}]]
        } else {
            lappend out [list $what within [expr {$listed eq ""}]]
        }
    }
    lmap o $out { lindex $o end }
} -result {1 1}

set rerun [summary_table $text "Time per phase" Rerun]
test fullsweep-8 {the rerun: every phase with no ngspice run, every deck from the cache, and the 39 libraries byte for byte the cold run's} -body {
    set runs [lmap r $rerun { dict get $r "ngspice runs" }]
    set c [lsearch -inline -index 1 $rerun characterize]
    list [lmap r $rerun { dict get $r phase }] [lsort -unique $runs] [expr {[dict get $c "decks from the cache"] > 0}] \
        [regexp {39 of 39 libraries byte-identical} $text]
} -result {{characterize write_liberty verify all} 0 1 1}

# The cells the report leaves out, each with its reasons.
proc summary_left_out {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^- left out of the signed-off libraries: (\S+): (.*)$} $l -> cell why]} {
            dict set out $cell [lmap x [split $why ";"] { string trim $x }]
        }
    }
    return $out
}
test fullsweep-9 {the cells the full sweep leaves out of its signed-off libraries are exactly those tests/unmet.tsv lists for the job, with the same measured errors} -body {
    set left [summary_left_out $text]
    set listed [unmet_left_out lpflow_full.tcl]
    set same 1
    dict for {c why} $left { if {![dict exists $listed $c] || [lsort [dict get $listed $c]] ne [lsort $why]} { set same 0 } }
    list [expr {[lsort [dict keys $left]] eq [lsort [dict keys $listed]]}] $same
} -result {1 1}

# The full sweep's interpolation audit, its short report and plots
# (doc/interpolation-audit/: what report_interpolation wrote for the job).
set adir [file join $::root doc interpolation-audit]
set atext [expr {[file exists [file join $adir interpolation.md]] ? [read_text [file join $adir interpolation.md]] : ""}]
set arows [summary_table $atext "Per temperature"]
test fullsweep-10 {the full sweep's interpolation audit names the checkout's lib/ tree, specification and the full sweep's job; the line through 25 and 100 C; as many points at each of the 37 other temperatures, those at or above 125 C marked; its four plots beside it} -body {
    set A [made_from $atext]
    set edge [lithe::spec::get limit extrapolation from]
    set corners [lithe::spec::get audit interpolation corners]
    set bad {}
    set n {}
    foreach r $arows {
        set t [dict get $r "T (C)"]
        set want [expr {$t in $corners ? "corner" : ($t >= $edge ? "models extrapolated" : ($t < [lindex $corners 0] ? "extrapolated below" : ($t > [lindex $corners 1] ? "extrapolated above" : "interpolated")))}]
        if {[dict get $r region] ne $want} { lappend bad $t }
        if {$t ni $corners} { lappend n [dict get $r points] }
    }
    set pngs {}
    foreach f {hist_class.png hist_kind.png bands.png kit.png} {
        lappend pngs [expr {[file size [file join $adir $f]] > 1000 && [string first "($f)" $atext] >= 0}]
    }
    list [expr {[dict get $A lib_tree] eq [lithe::hash::git_tree [file join $::root lib]]}] \
        [expr {[dict get $A spec_sha256] eq [lithe::spec::sha256]}] [dict get $A job] \
        [expr {[dict get $A job_sha256] eq [lithe::hash::file [file join $::root [dict get $A job]]]}] \
        [regexp {Corners: 25 and 100 C\.} $atext] [llength $arows] $bad [llength [lsort -unique $n]] [expr {[lindex $n 0] > 5000}] $pngs
} -result {1 1 tests/cases/lpflow_full.tcl 1 1 39 {} 1 1 {1 1 1 1}}

test fullsweep-11 {the audit at 65 C beside the paper's figure: from 25 and 125 C as the paper, from the corners, and the kit's tables, each over every entry} -body {
    set rows [summary_table $atext "At 65 C"]
    lmap r $rows { list [dict get $r prediction] [dict get $r "corners (C)"] [expr {[dict get $r points] eq "" || [dict get $r points] > 1000}] }
} -result {{{the paper's} {25 and 125} 1} {{LITHE, as the paper} {25 and 125} 1} {{LITHE, the run's corners} {25 and 100} 1} {{the kit's tables, the run's corners} {25 and 100} 1}}

cleanupTests

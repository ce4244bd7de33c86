# summary.md: the short form of a run's report, one row per temperature,
# for sweeps too long to read section by section: what it was made from,
# the verdict, the time of each phase of the job (wall, ngspice's runs and
# core-seconds, the cores used, the machine's load average), and per
# library the coverage of the entries, midpoints and constraint points,
# the worst share of each accuracy check, whether OpenSTA reads the
# library and its signed-off copy, and its figures passed.  Read from the
# run's record alone (report.md holds every section in full).
package provide lithe_verify::summary 0.1
package require lithe::provenance
package require lithe_verify::report
package require lithe_verify::fmt

namespace eval lithe_verify::summary {
    namespace import ::lithe_verify::fmt::*
}

# The figures of a library: those whose name holds its name as a word.
# -> {passed all}
proc lithe_verify::summary::lib_figures {figs name} {
    set n 0
    set p 0
    foreach f $figs {
        if {[lsearch -exact [regexp -all -inline {[^\s:]+} [lindex $f 0]] $name] < 0} continue
        incr n
        incr p [expr {!![lindex $f 1]}]
    }
    return [list $p $n]
}

# The figure named exactly name, as pass/FAIL, or "not judged".
proc lithe_verify::summary::figure {figs name} {
    foreach f $figs {
        if {[lindex $f 0] eq $name} { return [expr {[lindex $f 1] ? "pass" : "**FAIL**"}] }
    }
    return "not judged"
}

# Over a check's record of a library (cell -> arc -> m): the points checked
# and in the tables, and the worst share (the first element of every worst
# value).  key: the count's name in m.  -> {checked in_tables worst}
proc lithe_verify::summary::delay_cover {r check key} {
    set n 0
    set t 0
    set w ""
    if {[dict exists $r $check]} {
        dict for {cell per} [dict get $r $check] {
            dict for {ai m} $per {
                incr n [dict get $m $key]
                incr t [dict get $m in_tables]
                dict for {q v} [dict get $m worst] {
                    if {$w eq "" || [lindex $v 0] > $w} { set w [lindex $v 0] }
                }
            }
        }
    }
    return [list $n $t $w]
}

# The latch's constraints of a library: entries and midpoints checked and
# in the tables, and the worst share at value - margin (the smallest: it
# must exceed 1) and at value + margin (the largest: at most 1).
# -> {entries in_tables unseen in_unseen worst_lo worst_hi}
proc lithe_verify::summary::constraint_cover {r} {
    lassign {0 0 0 0 "" ""} ne te nu tu lo hi
    if {[dict exists $r constraints]} {
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                incr ne [llength [dict get $m entries]]
                incr te [dict get $m in_tables]
                set all [dict get $m entries]
                if {[dict exists $m unseen]} {
                    incr nu [llength [dict get $m unseen entries]]
                    incr tu [dict get $m unseen in_tables]
                    lappend all {*}[dict get $m unseen entries]
                }
                foreach e $all {
                    if {$lo eq "" || [dict get $e share_lo] < $lo} { set lo [dict get $e share_lo] }
                    if {$hi eq "" || [dict get $e share_hi] > $hi} { set hi [dict get $e share_hi] }
                }
            }
        }
    }
    return [list $ne $te $nu $tu $lo $hi]
}

proc lithe_verify::summary::share {v} {
    if {$v eq ""} { return - }
    return [format %.2f $v]
}

# One row per phase and their sum.
proc lithe_verify::summary::phase_rows {phases} {
    set o "| phase | wall | ngspice runs | decks from the cache | ngspice core-s | cores | load average at start / end / highest |\n|---|---|---|---|---|---|---|\n"
    set sum [dict create wall_ms 0 runs 0 hits 0 run_ms 0]
    foreach p $phases {
        lassign [dict get $p load] l0 l1 lm
        append o [format "| %s | %.1f s (%.1f min) | %d | %d | %.1f | %d | %s / %s / %s |\n" [dict get $p name] \
            [expr {[dict get $p wall_ms] / 1000.0}] [expr {[dict get $p wall_ms] / 60000.0}] \
            [dict get $p runs] [dict get $p hits] [expr {[dict get $p run_ms] / 1000.0}] [dict get $p jobs] \
            [expr {$l0 eq "" ? "-" : $l0}] [expr {$l1 eq "" ? "-" : $l1}] [expr {$lm eq "" ? "-" : $lm}]]
        foreach k {wall_ms runs hits run_ms} { dict incr sum $k [dict get $p $k] }
    }
    append o [format "| all | %.1f s (%.1f min) | %d | %d | %.1f | | |\n" [expr {[dict get $sum wall_ms] / 1000.0}] \
        [expr {[dict get $sum wall_ms] / 60000.0}] [dict get $sum runs] [dict get $sum hits] [expr {[dict get $sum run_ms] / 1000.0}]]
    return $o
}

proc lithe_verify::summary::markdown {R} {
    set libs [lsort -command {apply {{a b} {expr {[dict get $a temp] < [dict get $b temp] ? -1 : [dict get $a temp] > [dict get $b temp]}}}} [dict get $R libs]]
    set figs [lithe_verify::report::figures $R]
    set excused [expr {[dict exists $R signoff excused] ? [dict get $R signoff excused] : {}}]
    set o "# LITHE run summary\n\n"
    append o "[lithe::provenance::line [dict get $R provenance]]\n\n"
    set left [expr {[dict exists $R signoff left_out] ? [dict keys [dict get $R signoff left_out]] : {}}]
    set pass [lithe_verify::report::passes $R]
    if {!$pass} {
        set verdict "**some figures miss their bound**"
    } elseif {[llength $left]} {
        set verdict "every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries ([join $left {, }])"
    } else {
        set verdict "every figure within its bound"
    }
    set temps [lmap r $libs { tc $r }]
    append o "Libraries in `[dict get $R dir]`: [llength $libs], [join $temps { }] C. Verdict: $verdict. Every section in full: `[file join [dict get $R dir] report.md]`.\n\n"
    if {$pass && [dict exists $R signoff dir]} {
        append o "Signed-off libraries: `[dict get $R signoff dir]`.\n\n"
    }
    foreach c $left {
        append o "- left out of the signed-off libraries: $c: [join [dict get $R signoff left_out $c] {; }]\n"
    }
    if {[llength $left]} { append o "\n" }
    append o "## Time per phase\n\n"
    if {[dict exists $R phases] && [llength [dict get $R phases]]} {
        append o "Each phase of the job in this process: its wall time, the ngspice runs it made and their core-seconds, the decks the cache answered, the ngspice processes it ran at once (cores) and the machine's 1-minute load average (at its start, its end, and the highest at any of its progress lines).\n\n"
        append o [phase_rows [dict get $R phases]]
    } else {
        append o "Not recorded.\n"
    }
    append o "\n## Temperatures\n\n"
    append o "Per library: whether it extrapolates the models (>= 125 C) and says so; the table entries, midpoints and random points checked against the verifier's runs (worst share of the bound: at most 1 passes); the latch's constraint entries and midpoints checked by the criterion (worst share at value - margin, which must exceed 1, and at value + margin, at most 1); whether OpenSTA reads the library and its signed-off copy; its figures passed.\n\n"
    append o "| temperature | library | extrapolation of the models | marked in the library | entries checked / in the tables | worst entry share | midpoints checked / in the tables | worst midpoint share | constraint entries checked / in the tables | constraint midpoints checked / in the tables | worst constraint share at - margin / + margin | OpenSTA reads it | OpenSTA reads the signed-off library | figures passed / all | verdict |\n"
    append o "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        set name [dict get $r name]
        lassign [delay_cover $r entries entries] ne te we
        lassign [delay_cover $r unseen points] nu tu wu
        lassign [constraint_cover $r] ce cte cu ctu lo hi
        lassign [lib_figures $figs $name] fp fn
        set ok 1
        set nx 0
        foreach f $figs {
            if {[lsearch -exact [regexp -all -inline {[^\s:]+} [lindex $f 0]] $name] < 0} continue
            if {![lindex $f 1]} {
                if {[lindex $f 0] ni $excused} { set ok 0 } else { incr nx }
            }
        }
        set ex [dict get $r extrapolated]
        append o "| [tc $r] C | $name | [expr {$ex ? "yes (>= 125 C)" : "no"}] | [expr {[dict get $r marked] ? "yes" : "no"}] [ok [expr {$ex == [dict get $r marked]}]] | $ne / $te | [share $we] | $nu / $tu | [share $wu] | $ce / $cte | $cu / $ctu | [share $lo] / [share $hi] | [figure $figs "OpenSTA read $name"] | [figure $figs "signed-off $name: OpenSTA reads it"] | $fp / $fn[expr {$nx ? " ($nx missed by the cells left out)" : ""}] | [expr {$ok && $fn > 0 ? "pass" : "**FAIL**"}] |\n"
    }
    set rest {}
    foreach f $figs {
        set mine 0
        foreach r $libs {
            if {[lsearch -exact [regexp -all -inline {[^\s:]+} [lindex $f 0]] [dict get $r name]] >= 0} { set mine 1; break }
        }
        if {!$mine} { lappend rest $f }
    }
    set np 0
    foreach f $rest { incr np [expr {!![lindex $f 1]}] }
    append o "\nFigures of the run as a whole (LVS, netlists, models, planted faults): $np / [llength $rest] passed.\n"
    append o "\n## Cache\n\nThis verify asked for [dict get $R decks] deck(s): [dict get $R runs] ngspice run(s) ([format %.0f [dict get $R core_s]] core-s), [dict get $R hits] from the cache.\n"
    return $o
}

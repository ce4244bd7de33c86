# report.md: per temperature, whether the library extrapolates the models,
# then one section per registered check in the registry's order, numbered
# by it, each the check's own text, and the cache's; figures gives every
# check's verdicts as a list for tests and for comparing runs.
package provide lithe_verify::report 0.1
package require lithe::provenance
package require lithe_verify::registry
package require lithe_verify::fmt

namespace eval lithe_verify::report {
    namespace import ::lithe_verify::fmt::*
}

# Verdict of every figure: a list of {name pass}.
proc lithe_verify::report::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        lappend f [list "extrapolation marked [dict get $r name]" [expr {[dict get $r extrapolated] == [dict get $r marked]}]]
    }
    foreach name [lithe_verify::registry::with figures] {
        lappend f {*}[lithe_verify::registry::call $name figures $R]
    }
    return $f
}

# The verdict: every figure passes but the accuracy gates missed by a cell
# the signed-off libraries leave out (check signoff's excused figures); a
# run with no figure at all does not pass.
proc lithe_verify::report::passes {R} {
    set excused [expr {[dict exists $R signoff excused] ? [dict get $R signoff excused] : {}}]
    set figs [figures $R]
    if {![llength $figs]} { return 0 }
    foreach fig $figs {
        if {![lindex $fig 1] && [lindex $fig 0] ni $excused} { return 0 }
    }
    return 1
}

proc lithe_verify::report::markdown {R} {
    set libs [lsort -command {apply {{a b} {expr {[dict get $a temp] < [dict get $b temp] ? -1 : [dict get $a temp] > [dict get $b temp]}}}} [dict get $R libs]]
    set o "# LITHE sign-off report\n\n"
    append o "[lithe::provenance::line [dict get $R provenance]]\n\n"
    set left [expr {[dict exists $R signoff left_out] ? [dict keys [dict get $R signoff left_out]] : {}}]
    if {![passes $R]} {
        set verdict "**some figures miss their bound** (marked FAIL)"
    } elseif {[llength $left]} {
        set verdict "every figure within its bound but the accuracy gates missed by the cells left out of the signed-off libraries ([join $left {, }]; section \"Signed-off libraries\")"
    } else {
        set verdict "every figure within its bound"
    }
    append o "Libraries in `[dict get $R dir]`. Verdict: $verdict.\n\n"
    if {[dict exists $R signoff dir]} {
        append o "The libraries verify signs off, what a user takes: `[dict get $R signoff dir]`.\n\n"
    }
    append o "## Temperatures\n\n| temperature | library | extrapolation of the models | marked in the library |\n|---|---|---|---|\n"
    foreach r $libs {
        append o "| [tc $r] C | [dict get $r name] | [expr {[dict get $r extrapolated] ? "yes (>= 125 C)" : "no"}] | [expr {[dict get $r marked] ? "yes" : "no"}] [ok [expr {[dict get $r extrapolated] == [dict get $r marked]}]] |\n"
    }
    append o "\nAt and above 125 C the sky130 models are used beyond the temperatures they were fitted for: those libraries extrapolate the models, and say so in their header.\n"
    set n 0
    foreach name [lithe_verify::registry::names] {
        append o "\n## [incr n]. [lithe_verify::registry::attr $name title]\n\n"
        set body [lithe_verify::registry::call $name markdown $R $libs]
        append o [expr {$body eq "" ? "No library holds anything this check applies to.\n" : $body}]
    }
    append o "\n## [incr n]. Cache\n\nThis verify asked for [dict get $R decks] deck(s): [dict get $R runs] ngspice run(s) ([format %.0f [dict get $R core_s]] core-s), [dict get $R hits] from the cache. A rerun of the same script makes none.\n"
    return $o
}

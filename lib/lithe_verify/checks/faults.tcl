# Planted faults: every check that plants faults (its faults step) plants
# them in copies of one library (25 C where there is one: it has a kit
# reference), and the entries check one more in each other library.  A
# fault is a text edit confined to one arc's timing group or one pin, so
# each copy is verified on what the fault can move: the check that planted
# it on the fault's target alone, with its own decks from the copy (every
# other arc's and pin's results are the library's own), and every check
# that runs no deck (OpenSTA, Yosys, the coverage) on the whole copy, as
# a broken group can upset a whole library (lithe_verify::rounds::runs_on).
# A probe the rounds on the libraries already ran, the same block in a
# deck of the same context, is taken from them, not run again
# (lithe_verify::probedecks::decks).  A fault is caught when failures its
# library itself does not have appear on the planted arc, entry or pin;
# any new failure elsewhere, or a figure of the whole copy's checks that
# the library passes and the copy fails, is a false report.  Faults
# planted inside a tolerance must raise none.  Each fault also says
# whether every point it touches was simulated or taken from a simulated
# run (the planting check's points step): a fault is only ever caught on
# points the check runs.
package provide lithe_verify::check::faults 0.1
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::rounds
package require lithe_verify::libinfo
package require lithe_verify::plant
package require lithe_verify::fmt

namespace eval lithe_verify::check::faults {
    namespace import ::lithe_verify::fmt::*
}

lithe_verify::registry::register faults {
    order 110
    title "Planted faults"
    run lithe_verify::check::faults::run
    figures lithe_verify::check::faults::figures
    markdown lithe_verify::check::faults::markdown
}

# The library the faults are planted in: 25 C where there is one, else the
# first.
proc lithe_verify::check::faults::target {infos} {
    foreach info $infos {
        if {[dict get $info temp] == 25} { return $info }
    }
    return [lindex $infos 0]
}

# -> planted: dict library faults ok probes {simulated N reused N}; each
# fault name what target library temp path expect caught elsewhere points
# simulated probes {simulated reused} ok.  probes: the runs of the
# planting checks that keep count of them (their reuse step), simulated
# on the copies or taken from the rounds on the libraries.
proc lithe_verify::check::faults::run {V infos libs} {
    set target [target $infos]
    set base {}
    set own {}
    foreach r $libs {
        dict set base [dict get $r path] [dict get $r keys]
        dict set own [dict get $r path] $r
    }
    set faults {}
    set claimed {}
    foreach name [lithe_verify::registry::with faults] {
        set ctx [dict create target $target infos $infos claimed $claimed]
        foreach p [lithe_verify::registry::call $name faults $ctx] {
            if {[dict exists $p claims]} { lappend claimed [dict get $p claims] }
            lappend faults [dict replace $p check $name]
        }
    }
    set pinfos {}
    foreach p $faults {
        set info [dict get $p info]
        # this process's own folder: two jobs sharing a work folder must not
        # verify each other's copies
        set path [file join [lithe::work::dir run verify planted p[pid]] "[dict get $p name]_[file tail [dict get $info path]]"]
        lithe::work::write_atomic $path [dict get $p text]
        lappend pinfos [dict replace [lithe_verify::libinfo::read $path] cond [dict get $info cond] \
            scope [dict create check [dict get $p check] target [dict get $p target]]]
    }
    set names [lithe_verify::registry::with judge]
    set res [lithe_verify::rounds::run $V $pinfos $names "verify (planted faults)"]
    # the checks that run on the whole copy and give verdicts
    set whole [lmap name $names {
        expr {[lithe_verify::registry::has $name jobs] || ![lithe_verify::registry::has $name figures] ? [continue] : $name}
    }]
    set out {}
    set counts {simulated 0 reused 0}
    foreach p $faults pi $pinfos {
        set pp [dict get $pi path]
        set keys [dict get $res results $pp keys]
        set lp [dict get $p info path]
        set caught 0
        set elsewhere {}
        foreach k $keys {
            if {$k in [dict get $base $lp]} continue
            if {[lithe_verify::plant::on_target $p $k]} { incr caught } else { lappend elsewhere $k }
        }
        # a verdict of the whole copy's checks that the library passes and
        # the copy fails: {check figure}
        set rec [dict merge [dict create path $pp name [dict get $pi name] temp [dict get $pi temp]] [dict get $res results $pp]]
        foreach name $whole {
            set was {}
            foreach f [lithe_verify::registry::call $name figures [dict create libs [list [dict get $own $lp]]]] {
                dict set was [lindex $f 0] [lindex $f 1]
            }
            foreach f [lithe_verify::registry::call $name figures [dict create libs [list $rec]]] {
                lassign $f fig pass
                if {!$pass && (![dict exists $was $fig] || [dict get $was $fig])} { lappend elsewhere [list $name $fig] }
            }
        }
        set check [dict get $p check]
        set D [expr {[dict exists $res data $check $pp] ? [dict get $res data $check $pp] : {}}]
        lassign [lithe_verify::registry::call $check points $V $p $pi $D] npoints nrun
        set probes {0 0}
        if {[lithe_verify::registry::has $check reuse]} {
            set probes [lithe_verify::registry::call $check reuse $D]
        }
        dict incr counts simulated [lindex $probes 0]
        dict incr counts reused [lindex $probes 1]
        set expect [dict get $p expect]
        set ok [expr {($expect eq "caught" ? $caught > 0 : $caught == 0) && ![llength $elsewhere] && $npoints > 0 && $nrun == $npoints}]
        lappend out [dict create name [dict get $p name] check $check what [dict get $p what] target [dict get $p target] \
            library [dict get $p info name] temp [dict get $p info temp] path $pp \
            expect $expect caught $caught elsewhere $elsewhere points $npoints simulated $nrun probes $probes ok $ok]
    }
    set ok [expr {[llength $out] > 0}]
    foreach f $out { if {![dict get $f ok]} { set ok 0 } }
    return [dict create planted [dict create library [dict get $target name] faults $out ok $ok probes $counts]]
}

proc lithe_verify::check::faults::figures {R} {
    set f {}
    foreach p [dict get $R planted faults] {
        lappend f [list "planted fault [dict get $p name]" [dict get $p ok]]
    }
    lappend f [list "planted faults" [dict get $R planted ok]]
    return $f
}

proc lithe_verify::check::faults::markdown {R libs} {
    set p [dict get $R planted]
    set o "Copies of a library, each with one fault: the full set in [dict get $p library], and in every other library one table entry just past the entry tolerance, on alternating sides. A fault is a text edit confined to one arc's timing group or one pin: the check that planted it runs on that arc or pin of the copy alone, with the verifier's own decks from the copy (every other arc's and pin's results are the library's own), and the checks that run no deck (OpenSTA's read, the lint, the coverage, Yosys, the latch path) on the whole copy. A fault is caught by failures its library itself does not have, on the planted arc, entry or pin; a failure anywhere else, or a verdict of the whole copy's checks that the library passes and the copy fails, is a false report. Faults planted inside a tolerance must raise nothing. Every point a fault touches is one the check simulates (points: touched / simulated, a probe taken from the library's own runs counted as simulated).\n\n"
    if {[dict exists $p probes]} {
        set n [dict get $p probes]
        append o "The copies' constraint probes: [dict get $n simulated] simulated, [dict get $n reused] taken from the runs on the libraries (the same probe in a deck of the same context: stimulus, load, temperature, netlist, models, options and starting state).\n\n"
    }
    append o "| fault | check | library | change | expected | failures on the target | failures elsewhere | points | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach f [dict get $p faults] {
        append o "| [dict get $f name] | [dict get $f check] | [format %g [dict get $f temp]] C | [dict get $f what] | [dict get $f expect] | [dict get $f caught] | [llength [dict get $f elsewhere]] | [dict get $f points] / [dict get $f simulated] | [ok [dict get $f ok]] |\n"
    }
    return $o
}

# The loads on the latch's output the verifier's constraint probes run
# value + margin at, in two rounds (doc/latch-criterion.md, "What the
# verifier checks"): the first at every load of the cell's delay grid and
# the ruling ones (lithe_verify::probes::plan); the second, planned from
# the first's outputs, only around the load closest to failing, between it
# and its neighbours in the grid.  The second round is what catches a
# value that peaks between two grid loads when the library's ruling-load
# attribute is wrong or absent: its loads were chosen by measurement (the
# scan of bench/latch_loads.tcl, doc/latch-criterion.md).  The unseen
# points keep their one round (the loads ruling the entries around them):
# the second round checks the attribute, which is the entries' to carry.
package provide lithe_verify::probeloads 0.1
package require lithe_verify::latchstim
package require lithe_verify::probes
package require lithe_verify::probedecks

namespace eval lithe_verify::probeloads {
    # the second round divides the interval between the load closest to
    # failing and each of its neighbours in the grid into 2^depth parts on
    # the logarithm of the load: 1, the geometric midpoint (the verifier's
    # own loads between the grid's where the closest is a grid load).
    # Measured against the scan of Q's load range at 25 and 150 C
    # (bench/latch_loads.tcl, doc/latch-criterion.md, "What the verifier
    # checks"), the ruling load taken as wrong: the grid's seven loads miss
    # an entry's largest value by up to 13.0 ps, the grid and that midpoint
    # either side of the closest by up to 4.7 ps, at every entry exactly
    # what the thirteen loads of the grid and every midpoint missed; depth
    # 2 (three loads a side) by up to 0.9 ps, at as many loads as the
    # thirteen.  4.7 ps lies within the 5 ps margin's floor, as before.
    variable depth 1
    # the sets of a plan that run a second round
    variable sets {entries}
}

# The loads (library units) between closest and its neighbours in grid
# (sorted): each interval divided into 2^depth equal parts on the
# logarithm of the load, each load to four significant digits, the ends
# left out.  closest on a grid load: its neighbours the grid loads next to
# it (one at an end of the grid); between two: those two.
proc lithe_verify::probeloads::second {grid closest {d ""}} {
    variable depth
    if {$d eq ""} { set d $depth }
    set lo ""
    set hi ""
    foreach g $grid {
        if {abs($g - $closest) <= 1e-6 * $g} continue
        if {$g < $closest} { set lo $g } elseif {$hi eq ""} { set hi $g }
    }
    set n [expr {1 << $d}]
    set out {}
    foreach a [list $lo $closest] b [list $closest $hi] {
        if {$a eq "" || $b eq ""} continue
        for {set k 1} {$k < $n} {incr k} {
            lappend out [expr {double([format %.4g [expr {exp(log($a) + $k * (log($b) - log($a)) / $n)}]])}]
        }
    }
    return $out
}

# The load closest to failing among a point's runs at value + margin: the
# largest share of the criterion (lithe_verify::probes::judge; a load's
# share the largest over its runs, both stored values for a pulse width),
# the lighter of two equal.  -> {load share}
proc lithe_verify::probeloads::closest {info plan values names} {
    set best ""
    set top -Inf
    foreach name $names {
        set load [dict get $plan probes $name load]
        set share [lindex [lithe_verify::probes::judge $info $plan $values $name] 1]
        if {$share > $top || ($share == $top && $load < $best)} {
            set top $share
            set best $load
        }
    }
    return [list $best $top]
}

# The registry's more step for the constraint probes: after the first
# round (vs as lithe_verify::probedecks::jobs gives it, outs every output so
# far), the second round's value + margin runs of every entry around the
# load closest to failing, at the loads its runs have not run, with the
# relaxed runs they need, but those the first rounds ran (a planted
# copy's: lithe_verify::probedecks::decks); none after the second.  Each
# point records closest {load share} and second {load ...}.  A missing
# measure of the first round is an error (lithe_verify::probes::collect),
# never a pass.
# -> dict jobs {{id text} ...} plan vs'.
proc lithe_verify::probeloads::more {V infos vs outs} {
    variable sets
    if {[dict exists $vs round] && [dict get $vs round] >= 2} {
        return [dict create jobs {} plan $vs]
    }
    dict set vs round 2
    set spice [lithe_verify::probes::collect $infos $vs $outs {}]
    # the probes the first rounds ran, which a planted copy's take from them
    set first [expr {[dict exists $vs first] ? [dict get $vs first] : {}}]
    set jobs {}
    foreach info $infos {
        set lp [dict get $info path]
        if {![dict exists $vs plans $lp]} continue
        set tag [file rootname [file tail $lp]]
        dict for {cellname per} [dict get $vs plans $lp] {
            set mode [dict get $V cells $cellname mode]
            set net [dict get $V cells $cellname nets $mode]
            set models [dict get $V cells $cellname models $mode]
            dict for {ci plan} $per {
                set con [lindex [dict get $info cells $cellname constraints] $ci]
                set values [dict get $spice $lp constraints $cellname $ci values]
                set L [dict get $plan latch]
                set probes [dict get $plan probes]
                set n0 [dict size $probes]
                set new {}
                foreach which $sets {
                    set prefix [expr {$which eq "entries" ? "p2_" : "u2_"}]
                    set rx [dict get $plan relaxed $which]
                    set k 0
                    set pts {}
                    foreach e [dict get $plan $which] {
                        lassign [closest $info $plan $values [dict get $e runs hi]] c share
                        set have [lmap n [dict get $e runs hi] { dict get $probes $n load }]
                        set loads {}
                        foreach l [second [dict get $L grid] $c] {
                            set seen 0
                            foreach h $have { if {abs($h - $l) <= 1e-6 * $l} { set seen 1 } }
                            if {!$seen} { lappend loads $l }
                        }
                        set e [dict replace $e closest [list $c $share] second $loads]
                        lappend pts [lithe_verify::probes::add_runs $info [dict get $plan kind] $L $e hi $loads $prefix k probes rx]
                    }
                    dict set plan $which $pts
                    dict set plan relaxed $which $rx
                    set names [lrange [dict keys $probes] $n0 end]
                    set n0 [dict size $probes]
                    dict set plan probes $probes
                    dict set plan names ${which}2 $names
                    set dp [expr {$which eq "entries" ? "d2_" : "u2_"}]
                    set d [lithe_verify::probedecks::decks $info $cellname $con $L [dict get $plan loops] $net $models [dict get $V options] $plan $names $first]
                    set plan [lithe_verify::probedecks::taken $plan $d]
                    set j 0
                    foreach text [dict get $d decks] {
                        set id "verify/$tag/$cellname/[dict get $con timing_type]/[lithe_verify::latchstim::arc_name $con]/$dp$j"
                        lappend jobs [list $id $text]
                        dict set vs cons $id [list $lp $cellname $ci]
                        incr j
                    }
                }
                dict set vs plans $lp $cellname $ci $plan
            }
        }
    }
    return [dict create jobs $jobs plan $vs]
}

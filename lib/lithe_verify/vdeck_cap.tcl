# The verifier's pin capacitance decks: a constant current sized from the
# library's own figure charges the pin from rail to rail, timed from the
# stimulus (the characteriser integrates the charge of a ramp instead); in
# a latch, an edge that starts with the latch closed starts from its
# settled state, set by .ic on its loop nodes.
package provide lithe_verify::vdeck_cap 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::thresholds
package require lithe_verify::vdeck
package require lithe_verify::loops

namespace eval lithe_verify::vdeck_cap {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::vdeck::*
    # the data a latch holds while its enable's capacitance is measured
    # (enable_side); on inputisolatch_1 at 25 C 0 and 1 give SLEEP_B
    # rise and fall capacitances (grid averages) within 0.12% of each other
    variable cap_data 0
}

# A pin capacitance deck: a constant current charges the pin from rail to
# rail at every point {tag slew load} of the pin's grid, for each edge.  In
# a latch, an edge whose starting rail leaves the latch closed starts from
# the settled state (doc/latch-criterion.md): from t=0 the pin at that rail
# and the other inputs at cap_side's levels, the DC operating point of the
# closed latch storing the value the data gives (what the latch took while
# open), chosen by .ic on its loop nodes (lithe_verify::loops; without them
# the solver picks the state: on inputisolatch_1 at 25 C, storing 1 with
# the data at 0).  The loop nodes and the outputs are measured when the
# current starts.  .ic holds in every run
# of a deck, so edges that start closed and those that start open (a unique
# operating point, no .ic) are decks of their own.  Returns the decks,
# {{part text plan} ...}: one (part "") where every edge starts alike,
# else one per start (part stored<0|1> or open); plan a list of {tag edge
# name current t0 levels}, levels the starting levels' measures {{name
# volts what} ...}.  The time step: 5 ps; against 2 ps on every pin of the
# CI sample at -40 and 150 C (grid averages, what the caps check bounds at
# 5%) the figures move by at most 0.09% (a single point by 0.8%), at 0.54
# of the core-seconds; 10 ps moved them by 0.47%.
proc lithe_verify::vdeck_cap::cap_deck {info cellname pin net models options points {tstep 5p}} {
    set td $::lithe_verify::vdeck::td
    set cell [dict get $info cells $cellname]
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set side [cap_side $info $cellname $pin]
    set outs [dict keys [dict get $cell functions]]
    set latch [latch_of $info $cellname]
    set what "verify [dict get $info name]: cell $cellname pin $pin capacitance"
    # each edge's start: the stored value where it starts closed, else open
    set start {rise open fall open}
    if {[dict size $latch]} {
        set en [lithe::func::when_parse [dict get $latch enable]]
        set dast [lithe::func::parse [dict get $latch data_in]]
        foreach edge {rise fall} {
            lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] b0 b1
            if {![opens $en [dict replace $side $pin $b0]]} {
                dict set start $edge [lithe::func::eval $dast [dict replace $side $pin $b1]]
            }
        }
        if {[lsearch -exact -not [dict values $start] open] >= 0} {
            set loops [lithe_verify::loops::of $net $what]
        }
    }
    # each start ("" outside a latch) -> its points' blocks and plan
    set blocks {}
    set plans {}
    foreach pt $points {
        lassign $pt tag slew load
        foreach edge {rise fall} {
            set c [dict get $cell caps $pin ${edge}_capacitance]
            set tr [expr {[lithe::thresholds::ramp $thr $edge $slew] * $ts}]
            set i [expr {$c * $cs * $vdd / $tr * ($edge eq "rise" ? 1 : -1)}]
            lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
            set name [string tolower "${tag}_[string index $edge 0]"]
            set fields [dict create TAG $tag EDGE $edge I [g $i] SLEW [g $slew] LOAD [g $load] \
                ALTER_LOADS [join [lmap o $outs { format "alter Cout_%s %s" $o [g [expr {$load * $cs}]] }] \n] \
                V0 [g $v0] V1 [g $v1] \
                STOP [stop $pin $edge [expr {$edge eq "rise" ? 1.02 * $vdd : -0.02 * $vdd}]] \
                TSTEP $tstep N $name PIN $pin \
                TD [g $td] TD1 [g [expr {$td + 1e-12}]] TSTOP [g [expr {$td + 4 * $tr + 1e-9}]]]
            set s [expr {[dict size $latch] ? [dict get $start $edge] : ""}]
            set levels {}
            if {![dict size $latch]} {
                dict lappend blocks "" [fill check_cap_point.sp $fields]
            } else {
                set lmeas ""
                set note "the latch open from the start"
                if {$s ne "open"} {
                    # the loop nodes and every output where the current starts
                    lassign [lithe_verify::loops::measures $loops $s $vdd $name $td] lmeas lexp
                    set levels [lmap l $lexp { lreplace $l 2 2 "the latch's loop node [lindex $l 2]" }]
                    set st [dict create [dict get $latch state] $s]
                    if {[dict get $latch state_n] ne ""} { dict set st [dict get $latch state_n] [expr {!$s}] }
                    set k 0
                    foreach o $outs {
                        set f [lithe::func::eval [lithe::func::parse [dict get $cell functions $o]] \
                            [dict merge [dict replace $side $pin [expr {$v0 > 0}]] $st]]
                        append lmeas "\nmeas tran ${name}_o$k find v($o) at=[g $td]"
                        lappend levels [list ${name}_o$k [expr {$f ? $vdd : 0.0}] "output $o"]
                        incr k
                    }
                    set note "the latch closed from the start, storing $s"
                }
                dict lappend blocks $s [fill check_cap_latch_point.sp [dict merge $fields [dict create \
                    PRE_NOTE $note LEVEL_MEASURES $lmeas]]]
            }
            dict lappend plans $s [list $tag $edge $name [expr {abs($i)}] [expr {$td + 0.5e-12}] $levels]
        }
    }
    set fields [dict create LIBRARY [dict get $info name] CELL $cellname PIN $pin \
        SIDE_NOTE [expr {[dict size $side] ? [lithe::func::when_string $side] : "(none)"}] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        OPTIONS $options RAILS [rails $info $cellname] TIES [ties $side $vdd] \
        LOADS [join [lmap o $outs { format "Cout_%s %s 0 1f" $o $o }] \n] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt]]
    set parts {}
    dict for {s texts} $blocks {
        set f [dict replace $fields POINTS [join $texts \n]]
        if {![dict size $latch]} {
            set text [fill check_cap.sp $f]
        } else {
            dict set f LATCH "[dict get $latch state] <- [dict get $latch data_in] while [dict get $latch enable]"
            if {$s eq "open"} {
                dict set f START "Every edge here starts with $pin at the rail that opens it: the\n* operating point is unique, no .ic."
                dict set f IC ""
            } else {
                dict set f START [join [list \
                    "Every edge here starts with $pin at the rail that closes it, settled and" \
                    "storing $s, the value the data gives (what the latch took while open): the DC" \
                    "operating point with .ic on the loop nodes ([join [dict get $loops nodes] {, }])" \
                    "at that value's levels, without uic (solved with them held there, then" \
                    "released); the loop nodes and the outputs are checked when the current starts."] "\n* "]
                dict set f IC [lithe_verify::loops::ic $loops $s $vdd]
            }
            set text [fill check_cap_latch.sp $f]
        }
        check_length $what $text
        lappend parts [list [expr {[dict size $blocks] == 1 ? "" : $s eq "open" ? "open" : "stored$s"}] $text [dict get $plans $s]]
    }
    return $parts
}

# The other inputs while pin switches: the state of a combinational arc
# from the pin, else a non-masking state of an output's function, else all
# low.  In a latch the enable is active (the transparent phase, where the
# data pins' load is on the path through the latch, and the DC operating
# point is unique); for the enable itself, enable_side.
proc lithe_verify::vdeck_cap::cap_side {info cellname pin} {
    set cell [dict get $info cells $cellname]
    set latch [latch_of $info $cellname]
    set given {}
    if {[dict size $latch]} {
        set given [lithe::func::when_parse [dict get $latch enable]]
        if {[dict exists $given $pin]} { return [enable_side $info $cellname $pin] }
    }
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related_pin] eq $pin && [arc_type $arc] eq "combinational"} {
            return [side_state $info $cellname $pin [dict get $arc pin] [dict get $arc when]]
        }
    }
    foreach o [dict keys [dict get $cell functions]] {
        foreach s [lithe::func::sensitizing [output_function $info $cellname $o] $pin [dict get $cell inputs]] {
            if {[opens $given $s]} { return $s }
        }
    }
    set out {}
    foreach p [dict get $cell inputs] {
        if {$p ne $pin} { dict set out $p [expr {[dict exists $given $p] ? [dict get $given $p] : 0}] }
    }
    return $out
}

# The other inputs while a latch's enable pin switches: the enable's other
# pins active and the data steady at the value the latch holds, so that
# neither edge moves the state or the output.  An enable's load is there
# every cycle whether the data changed or not; with the data steady both
# edges see the same circuit (with new data the opening edge alone would
# add the output's switching to the pin's charge through the cell's
# internal coupling).  The value held is cap_data.
proc lithe_verify::vdeck_cap::enable_side {info cellname pin} {
    variable cap_data
    set cell [dict get $info cells $cellname]
    set latch [latch_of $info $cellname]
    set held [dict remove [lithe::func::when_parse [dict get $latch enable]] $pin]
    set dast [lithe::func::parse [dict get $latch data_in]]
    set dvars [lmap v [lithe::func::vars $dast] { expr {$v eq $pin || [dict exists $held $v] ? [continue] : $v} }]
    foreach p [dict get $cell inputs] {
        if {$p ne $pin && ![dict exists $held $p] && $p ni $dvars} { dict set held $p 0 }
    }
    foreach a [lithe::func::assignments $dvars] {
        if {[lithe::func::eval $dast [dict merge $held $a]] == $cap_data} { return [dict merge $held $a] }
    }
    return [dict merge $held [lindex [lithe::func::assignments $dvars] 0]]
}

# Capacitance per tag and edge (library units) from a cap deck's values.
# The starting levels first (a run that did not start from the state it
# was built for measured another circuit): a level not measured is error
# 6050, one more than 1% of VDD off, 6051; then the swing, 6017.
proc lithe_verify::vdeck_cap::cap_results {info cellname pin plan values} {
    set vdd [dict get $info vdd]
    set cs [dict get $info units cap]
    set out {}
    foreach p $plan {
        lassign $p tag edge name i t0 levels
        set where "verify [dict get $info name]: cell $cellname pin $pin point $tag $edge at [dict get $info temp] C"
        foreach l $levels {
            lassign $l m want what
            if {![dict exists $values $m]} {
                lithe_error 6050 "$where: measure $m ($what when the current starts) failed"
            }
            set v [dict get $values $m]
            if {abs($v - $want) > 0.01 * $vdd} {
                lithe_error 6051 "$where: $what at [format %.3f $v] V, not [format %.2f $want] V, when the current starts: the run does not start from the state it was built for"
            }
        }
        if {![dict exists $values ${name}_t]} {
            lithe_error 6017 "$where: the constant current did not swing the pin rail to rail (measure ${name}_t failed)"
        }
        dict set out $tag ${edge}_capacitance [expr {$i * ([dict get $values ${name}_t] - $t0) / $vdd / $cs}]
    }
    return $out
}

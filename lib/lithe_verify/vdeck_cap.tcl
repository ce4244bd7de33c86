# The verifier's pin capacitance decks: a constant current sized from the
# library's own figure charges the pin from rail to rail, timed from the
# stimulus (the characteriser integrates the charge of a ramp instead).
package provide lithe_verify::vdeck_cap 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::thresholds
package require lithe_verify::vdeck

namespace eval lithe_verify::vdeck_cap {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::vdeck::*
    # the data a latch holds while its enable's capacitance is measured
    # (enable_side); on inputisolatch_1 0 and 1 give the same SLEEP_B
    # capacitance within 0.1%
    variable cap_data 0
}

# A pin capacitance deck: a constant current charges the pin from rail to
# rail at every point {tag slew load} of the pin's grid, for each edge.  In
# a latch, an edge whose starting rail leaves the latch closed (the DC
# operating point would then be bistable) is preceded by the pin held at
# the rail that opens it and taken back, so that the circuit sets the state.
# Returns {text plan}, plan a list of {tag edge name current td}.
proc lithe_verify::vdeck_cap::cap_deck {info cellname pin net models options points {tstep 2p}} {
    set td $::lithe_verify::vdeck::td
    set sharp $::lithe_verify::vdeck::sharp
    set latch_gap $::lithe_verify::vdeck::latch_gap
    set cell [dict get $info cells $cellname]
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set side [cap_side $info $cellname $pin]
    set outs [dict keys [dict get $cell functions]]
    set latch [latch_of $info $cellname]
    set en [expr {[dict size $latch] ? [lithe::func::when_parse [dict get $latch enable]] : {}}]
    set blocks {}
    set plan {}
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
                TSTEP $tstep N $name PIN $pin]
            set t0 $td
            if {![dict size $latch]} {
                lappend blocks [fill check_cap_point.sp [dict merge $fields [dict create \
                    TD [g $t0] TD1 [g [expr {$t0 + 1e-12}]] TSTOP [g [expr {$t0 + 4 * $tr + 1e-9}]]]]]
            } else {
                if {![opens $en [dict replace $side $pin [expr {$edge eq "rise" ? 0 : 1}]]]} {
                    set t_off [expr {$td + $sharp + $latch_gap}]
                    set t0 [expr {$t_off + $td}]
                    set pre_pwl [list 0 $v1 $td $v1 [expr {$td + $sharp}] $v0]
                    set ctl_pwl [list 0 1 $t_off 1 [expr {$t_off + 1e-12}] 0]
                    set note "the latch opened at [g $v1] V and closed at [g $v0] V first"
                } else {
                    set pre_pwl [list 0 $v0 1 $v0]
                    set ctl_pwl {0 0 1 0}
                    set note "the latch open from the start"
                }
                lappend blocks [fill check_cap_latch_point.sp [dict merge $fields [dict create \
                    PRE_PWL [join [lmap x $pre_pwl { g $x }]] CTL_PWL [join [lmap x $ctl_pwl { g $x }]] PRE_NOTE $note \
                    TD [g $t0] TD1 [g [expr {$t0 + 1e-12}]] TSTOP [g [expr {$t0 + 4 * $tr + 1e-9}]]]]]
            }
            lappend plan [list $tag $edge $name [expr {abs($i)}] [expr {$t0 + 0.5e-12}]]
        }
    }
    set fields [dict create LIBRARY [dict get $info name] CELL $cellname PIN $pin \
        SIDE_NOTE [expr {[dict size $side] ? [lithe::func::when_string $side] : "(none)"}] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        OPTIONS $options RAILS [rails $info $cellname] TIES [ties $side $vdd] \
        LOADS [join [lmap o $outs { format "Cout_%s %s 0 1f" $o $o }] \n] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        POINTS [join $blocks \n]]
    if {[dict size $latch]} {
        dict set fields LATCH "[dict get $latch state] <- [dict get $latch data_in] while [dict get $latch enable]"
        set text [fill check_cap_latch.sp $fields]
    } else {
        set text [fill check_cap.sp $fields]
    }
    check_length "verify [dict get $info name]: cell $cellname pin $pin capacitance" $text
    return [list $text $plan]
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
proc lithe_verify::vdeck_cap::cap_results {info cellname pin plan values} {
    set vdd [dict get $info vdd]
    set cs [dict get $info units cap]
    set out {}
    foreach p $plan {
        lassign $p tag edge name i t0
        if {![dict exists $values ${name}_t]} {
            lithe_error 6017 "verify [dict get $info name]: cell $cellname pin $pin point $tag $edge at [dict get $info temp] C: the constant current did not swing the pin rail to rail (measure ${name}_t failed)"
        }
        dict set out $tag ${edge}_capacitance [expr {$i * ([dict get $values ${name}_t] - $t0) / $vdd / $cs}]
    }
    return $out
}

# The verifier's own decks, built from what the written Liberty says (units,
# temperature, trip points, supplies, function, when, sense): a PULSE driver
# with one input edge per transient and the input's crossing taken from the
# stimulus itself; a constant current for pin capacitance.  Different
# stimuli and measurements from the characteriser's, so that a fault in one
# cannot hide in both.
package provide lithe::vdeck 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::func
package require lithe::thresholds

namespace eval lithe::vdeck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # time points per deck (its transients at 1 ps), as the characteriser's cap
    variable max_points 400000
    # the driver's edge starts here (s)
    variable td 50e-12
}

proc lithe::vdeck::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

proc lithe::vdeck::g {v} { return [lithe::template::num $v] }

# Arithmetic midpoints between adjacent indices: points the tables never saw.
proc lithe::vdeck::midpoints {idx} {
    set out {}
    for {set i 0} {$i + 1 < [llength $idx]} {incr i} {
        lappend out [expr {([lindex $idx $i] + [lindex $idx $i+1]) / 2.0}]
    }
    return $out
}

# The other inputs' levels for an arc from the library: the pins its when
# names, the rest from the first non-masking state of the output's function
# that agrees.  -> dict pin -> 0|1.
proc lithe::vdeck::side_state {info cellname rp pin when} {
    set cell [dict get $info cells $cellname]
    set func [dict get $cell functions $pin]
    set given [expr {$when ne "" ? [lithe::func::when_parse $when] : {}}]
    foreach s [lithe::func::sensitizing $func $rp [dict get $cell inputs]] {
        set ok 1
        dict for {p v} $given {
            if {![dict exists $s $p] || [dict get $s $p] != $v} { set ok 0; break }
        }
        if {$ok} { return $s }
    }
    lithe_error 6013 "[dict get $info path]: cell $cellname arc $rp->$pin: the output's function $func does not depend on $rp[expr {$when ne "" ? " when $when" : ""}]"
}

# Which tables an input edge feeds, by the library's timing_sense: rise or
# fall (cell_<e>, <e>_transition).
proc lithe::vdeck::claimed_edge {sense in_edge} {
    switch -- $sense {
        positive_unate { return $in_edge }
        negative_unate { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
    }
    lithe_error 6012 "timing_sense '$sense' cannot be checked by edge"
}

proc lithe::vdeck::rails {info cellname} {
    set out {}
    dict for {p v} [dict get $info cells $cellname supplies] {
        lappend out "Vrail_$p $p 0 [g $v]"
    }
    return [join $out \n]
}

proc lithe::vdeck::ties {side vdd} {
    set out {}
    dict for {p b} $side { lappend out "Vtie_$p $p 0 [g [expr {$b ? $vdd : 0.0}]]" }
    return [join $out \n]
}

# The stop of a transient once node passed level going dir.
proc lithe::vdeck::stop {node dir level} {
    return "stop when v($node) [expr {$dir eq "rise" ? ">" : "<"}] [g $level]"
}

# A delay deck for one arc of a library at points {tag slew load} (library
# units).  net: dict netlist subckt ports; models: include path; options:
# the .option line.  exact 1: every step at most 1 ps (a table entry is
# checked to 0.1%); 0: where a 5% or 10% bound is checked, steps of 2 ps
# and up to 1/200 of the output's swing that the library's own transition
# table gives at the grid point below (within 0.05% of a 1 ps run, measured
# on the characteriser's decks).  Returns {text plan}; plan is a list of
# {tag in_edge claimed out_dir name t_in} for results.
proc lithe::vdeck::delay_deck {info cellname arc net models options points {exact 1}} {
    variable td
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set side [side_state $info $cellname $rp $pin [dict get $arc when]]
    set func [dict get $info cells $cellname functions $pin]
    set maxload [lindex [dict get $arc index_2] end]
    # the output's level before and after each input edge, from the
    # function, not from the sense: the same at every point
    set ast [lithe::func::parse $func]
    set before {}
    set after {}
    foreach in_edge {rise fall} {
        dict set before $in_edge [lithe::func::eval $ast [dict replace $side $rp [expr {$in_edge eq "rise" ? 0 : 1}]]]
        dict set after $in_edge [lithe::func::eval $ast [dict replace $side $rp [expr {$in_edge eq "rise" ? 1 : 0}]]]
    }
    set blocks {}
    set plan {}
    foreach pt $points {
        lassign $pt tag slew load
        foreach in_edge {rise fall} {
            set claimed [claimed_edge [dict get $arc timing_sense] $in_edge]
            set f0 [dict get $before $in_edge]
            set f1 [dict get $after $in_edge]
            set out_dir [expr {$f1 > $f0 ? "rise" : "fall"}]
            set tr [expr {[lithe::thresholds::ramp $thr $in_edge $slew] * $ts}]
            lassign [expr {$in_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
            set frac [expr {$in_edge eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
            set t_in [expr {$td + $tr * $frac}]
            lassign [lithe::thresholds::slew_levels $thr $out_dir] la lb
            # the output 3% of the swing past its last trip point ends it
            set lstop [expr {$out_dir eq "rise" ? $lb + 0.03 : $lb - 0.03}]
            # generous: stop_when ends the transient long before
            set tail [expr {2e-9 + 8e-9 * $load / $maxload}]
            set name [string tolower "${tag}_[string index $in_edge 0]"]
            lassign [expr {$exact ? {1p 1e-12} : [list 2p [step_from_table $info $arc $claimed $slew $load]]}] tstep tmax
            lappend blocks [fill check_delay_edge.sp [dict create TAG $tag IN_EDGE $in_edge \
                SLEW [g $slew] LOAD [g $load] OUT_DIR $out_dir LOAD_F [g [expr {$load * $cs}]] \
                V0 [g $v0] V1 [g $v1] TD [g $td] TR [g $tr] \
                STOP [stop $pin $out_dir [expr {$vdd * $lstop}]] \
                TSTEP $tstep TSTOP [g [expr {$td + $tr + $tail}]] TMAX [g $tmax] N $name PIN $pin \
                VM [g [expr {$vdd * [dict get $thr out_$out_dir]}]] \
                VA [g [expr {$vdd * $la}]] VB [g [expr {$vdd * $lb}]]]]
            lappend plan [list $tag $in_edge $claimed $out_dir $name $t_in [expr {$f0 ? $vdd : 0.0}]]
        }
    }
    set text [fill check_delay.sp [dict create LIBRARY [dict get $info name] CELL $cellname \
        RELATED_PIN $rp PIN $pin TIMING_SENSE [dict get $arc timing_sense] \
        WHEN [expr {[dict get $arc when] ne "" ? " when [dict get $arc when]" : ""}] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        OPTIONS $options RAILS [rails $info $cellname] TIES [ties $side $vdd] VDD [g $vdd] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        POINTS [join $blocks \n]]]
    check_length "verify [dict get $info name]: cell $cellname arc $rp->$pin" $text
    return [list $text $plan]
}

# Values of a delay deck: tag -> quantity -> value (library units), the
# quantities named by the library's sense (claimed edge), the values what
# the circuit did.  A missing measure is error 6014; an output not at its
# starting rail when the edge starts, 6015.
proc lithe::vdeck::delay_results {info cellname arc plan values} {
    set ts [dict get $info units time]
    set vdd [dict get $info vdd]
    set derate [dict get $info thr derate]
    set out {}
    foreach p $plan {
        lassign $p tag in_edge claimed out_dir name t_in v_start
        foreach s {v0 tm ta tb} {
            if {![dict exists $values ${name}_$s]} {
                lithe_error 6014 "verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag input $in_edge at [dict get $info temp] C: measure ${name}_$s failed"
            }
        }
        if {abs([dict get $values ${name}_v0] - $v_start) > 0.01 * $vdd} {
            lithe_error 6015 "verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag: output at [format %.3f [dict get $values ${name}_v0]] V, not [format %.2f $v_start] V, when the input edge starts"
        }
        dict set out $tag cell_$claimed [expr {([dict get $values ${name}_tm] - $t_in) / $ts}]
        dict set out $tag ${claimed}_transition [expr {abs([dict get $values ${name}_tb] - [dict get $values ${name}_ta]) / $ts / $derate}]
    }
    return $out
}

# A pin capacitance deck: a constant current charges the pin from rail to
# rail at every point {tag slew load} of the pin's grid, for each edge.
# Returns {text plan}, plan a list of {tag edge name current td}.
proc lithe::vdeck::cap_deck {info cellname pin net models options points {tstep 2p}} {
    variable td
    set cell [dict get $info cells $cellname]
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set side [cap_side $info $cellname $pin]
    set outs [dict keys [dict get $cell functions]]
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
            lappend blocks [fill check_cap_point.sp [dict create TAG $tag EDGE $edge \
                I [g $i] SLEW [g $slew] LOAD [g $load] \
                ALTER_LOADS [join [lmap o $outs { format "alter Cout_%s %s" $o [g [expr {$load * $cs}]] }] \n] \
                V0 [g $v0] V1 [g $v1] TD [g $td] TD1 [g [expr {$td + 1e-12}]] \
                STOP [stop $pin $edge [expr {$edge eq "rise" ? 1.02 * $vdd : -0.02 * $vdd}]] \
                TSTEP $tstep TSTOP [g [expr {$td + 4 * $tr + 1e-9}]] N $name PIN $pin]]
            lappend plan [list $tag $edge $name [expr {abs($i)}] [expr {$td + 0.5e-12}]]
        }
    }
    set text [fill check_cap.sp [dict create LIBRARY [dict get $info name] CELL $cellname PIN $pin \
        SIDE_NOTE [expr {[dict size $side] ? [lithe::func::when_string $side] : "(none)"}] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        OPTIONS $options RAILS [rails $info $cellname] TIES [ties $side $vdd] \
        LOADS [join [lmap o $outs { format "Cout_%s %s 0 1f" $o $o }] \n] \
        CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        POINTS [join $blocks \n]]]
    check_length "verify [dict get $info name]: cell $cellname pin $pin capacitance" $text
    return [list $text $plan]
}

# The other inputs while pin switches: the state of an arc from the pin,
# else a non-masking state of the first output's function, else all low.
proc lithe::vdeck::cap_side {info cellname pin} {
    set cell [dict get $info cells $cellname]
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc related_pin] eq $pin} {
            return [side_state $info $cellname $pin [dict get $arc pin] [dict get $arc when]]
        }
    }
    dict for {o f} [dict get $cell functions] {
        set s [lithe::func::sensitizing $f $pin [dict get $cell inputs]]
        if {[llength $s]} { return [lindex $s 0] }
    }
    set out {}
    foreach p [dict get $cell inputs] { if {$p ne $pin} { dict set out $p 0 } }
    return $out
}

# Capacitance per tag and edge (library units) from a cap deck's values.
proc lithe::vdeck::cap_results {info cellname pin plan values} {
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

# The largest step of a transient (s) where a 5% bound is checked: 1/200 of
# the output's full swing that the library's transition table gives at the
# grid point at or below (slew, load), between 2 and 10 ps.
proc lithe::vdeck::step_from_table {info arc edge slew load} {
    set i [index_below [dict get $arc index_1] $slew]
    set j [index_below [dict get $arc index_2] $load]
    set thr [dict get $info thr]
    set t [lindex [dict get $arc tables ${edge}_transition] $i $j]
    set swing [expr {abs($t) * [dict get $info units time] * [dict get $thr derate] / ([dict get $thr hi_$edge] - [dict get $thr lo_$edge])}]
    return [expr {min(1e-11, max(2e-12, $swing / 200.0))}]
}

proc lithe::vdeck::index_below {idx v} {
    set k 0
    for {set i 0} {$i < [llength $idx]} {incr i} {
        if {[lindex $idx $i] <= $v * (1 + 1e-9)} { set k $i }
    }
    return $k
}

# The verifier's own cap on a deck's transient time points (the sum of
# tstop/tstep over its `tran Np STOP` lines), checked before any simulator
# starts: error 6016.
proc lithe::vdeck::check_length {what text} {
    variable max_points
    set n 0.0
    foreach {- step stop} [regexp -all -inline -line {^tran (\d+)p (\S+)} $text] {
        set n [expr {$n + $stop / ($step * 1e-12)}]
    }
    if {$n > $max_points} {
        lithe_error 6016 "$what: the deck asks for [expr {round($n)}] transient time points, more than the cap of $max_points; refused before any simulator starts"
    }
    return [expr {round($n)}]
}

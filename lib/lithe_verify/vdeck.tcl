# What the verifier's decks share, built from what the written Liberty says
# (units, temperature, trip points, supplies, function, when, sense,
# latch): the templates, the rails and ties, the other inputs' levels for
# an arc, the time step where a 5% bound is checked and the cap on a deck's
# time points.  The decks themselves: vdeck_delay (an arc's delay and
# transition) and vdeck_cap (a pin's capacitance).  Different stimuli and
# measurements from the characteriser's, so that a fault in one cannot
# hide in both.
package provide lithe_verify::vdeck 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::func
package require lithe_verify::gates

namespace eval lithe_verify::vdeck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # the driver's edge starts here (s)
    variable td 50e-12
    namespace export fill g latch_of output_function side_state claimed_edge rails ties stop opens \
        arc_type step_from_table index_below check_length data_assignments
}

proc lithe_verify::vdeck::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

proc lithe_verify::vdeck::g {v} { return [lithe::template::num $v] }

# The cell's latch group {state state_n data_in enable}, or {}.
proc lithe_verify::vdeck::latch_of {info cellname} {
    set cell [dict get $info cells $cellname]
    return [expr {[dict exists $cell latch] ? [dict get $cell latch] : {}}]
}

# An output's function as a function of the inputs.  In a latch cell the
# function names the latch's state (Q : "IQ"); while the latch is
# transparent the state is data_in, so the state and its complement are
# replaced by it.  Arcs that see the latch closed (the enable's edges) are
# built from the state itself (edge_deck).
proc lithe_verify::vdeck::output_function {info cellname pin} {
    set func [dict get $info cells $cellname functions $pin]
    set latch [latch_of $info $cellname]
    if {![dict size $latch]} { return $func }
    set d [dict get $latch data_in]
    # the complement first: its name may contain the state's
    foreach {var to} [list [dict get $latch state_n] "!($d)" [dict get $latch state] "($d)"] {
        if {$var eq ""} continue
        set func [regsub -all "\\m[regsub -all {\W} $var {\\&}]\\M" $func [string map {& \\& \\ \\\\} $to]]
    }
    return $func
}

# The other inputs' levels for an arc from the library: the pins its when
# names (and, in a latch, its enable held active: arcs through the data are
# those of the transparent phase), the rest from the first non-masking state
# of the output's function that agrees.  -> dict pin -> 0|1.
proc lithe_verify::vdeck::side_state {info cellname rp pin when} {
    set cell [dict get $info cells $cellname]
    set func [output_function $info $cellname $pin]
    set given [expr {$when ne "" ? [lithe::func::when_parse $when] : {}}]
    set latch [latch_of $info $cellname]
    if {[dict size $latch]} {
        dict for {p v} [lithe::func::when_parse [dict get $latch enable]] {
            if {$p eq $rp || ([dict exists $given $p] && [dict get $given $p] != $v)} {
                lithe_error 6041 "[dict get $info path]: cell $cellname arc $rp->$pin[expr {$when ne "" ? " when $when" : ""}]: a combinational arc of a latch needs its enable [dict get $latch enable] active, which this arc contradicts"
            }
            dict set given $p $v
        }
    }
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
proc lithe_verify::vdeck::claimed_edge {sense in_edge} {
    switch -- $sense {
        positive_unate { return $in_edge }
        negative_unate { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
    }
    lithe_error 6012 "timing_sense '$sense' cannot be checked by edge"
}

proc lithe_verify::vdeck::rails {info cellname} {
    set out {}
    dict for {p v} [dict get $info cells $cellname supplies] {
        lappend out "Vrail_$p $p 0 [g $v]"
    }
    return [join $out \n]
}

proc lithe_verify::vdeck::ties {side vdd} {
    set out {}
    dict for {p b} $side { lappend out "Vtie_$p $p 0 [g [expr {$b ? $vdd : 0.0}]]" }
    return [join $out \n]
}

# The stop of a transient once node passed level going dir.
proc lithe_verify::vdeck::stop {node dir level} {
    return "stop when v($node) [expr {$dir eq "rise" ? ">" : "<"}] [g $level]"
}

# Whether a latch's enable (the literals of its conjunction, en) is active
# under assignment a.
proc lithe_verify::vdeck::opens {en a} {
    dict for {p v} $en {
        if {![dict exists $a $p] || [dict get $a $p] != $v} { return 0 }
    }
    return 1
}

proc lithe_verify::vdeck::arc_type {arc} {
    set t [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : ""}]
    return [expr {$t eq "" ? "combinational" : $t}]
}

# The largest step of a transient (s) where a 5% bound is checked: 1/200 of
# the output's full swing that the library's transition table gives at the
# grid point at or below (slew, load), between 2 and 10 ps; per and least
# for another share of the swing and another smallest step.
proc lithe_verify::vdeck::step_from_table {info arc edge slew load {per 200.0} {least 2e-12}} {
    set i [index_below [dict get $arc index_1] $slew]
    set j [index_below [dict get $arc index_2] $load]
    set thr [dict get $info thr]
    set t [lindex [dict get $arc tables ${edge}_transition] $i $j]
    set swing [expr {abs($t) * [dict get $info units time] * [dict get $thr derate] / ([dict get $thr hi_$edge] - [dict get $thr lo_$edge])}]
    return [expr {min(1e-11, max($least, $swing / $per))}]
}

# The data of a latch for each value its data_in can give: dict b ->
# the first assignment of the free pins dvars (held fixed) giving b; a
# value no assignment gives is absent (the caller names the error).
proc lithe_verify::vdeck::data_assignments {dast dvars held} {
    set data {}
    foreach b {0 1} {
        foreach a [lithe::func::assignments $dvars] {
            if {[lithe::func::eval $dast [dict merge $held $a]] == $b} { dict set data $b $a; break }
        }
    }
    return $data
}

proc lithe_verify::vdeck::index_below {idx v} {
    set k 0
    for {set i 0} {$i < [llength $idx]} {incr i} {
        if {[lindex $idx $i] <= $v * (1 + 1e-9)} { set k $i }
    }
    return $k
}

# The verifier's own cap on a deck's transient time points (the sum of
# tstop/tstep over its `tran Np STOP` lines), checked before any simulator
# starts: error 6016.
proc lithe_verify::vdeck::check_length {what text} {
        set n 0.0
    foreach {- step stop} [regexp -all -inline -line {^tran (\d+)p (\S+)} $text] {
        set n [expr {$n + $stop / ($step * 1e-12)}]
    }
    if {$n > $lithe_verify::gates::max_points} {
        lithe_error 6016 "$what: the deck asks for [expr {round($n)}] transient time points, more than the cap of $lithe_verify::gates::max_points; refused before any simulator starts"
    }
    return [expr {round($n)}]
}

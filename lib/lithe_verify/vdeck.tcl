# The verifier's own decks: built from what the written Liberty says (units,
# temperature, trip points, supplies, sense), with a PULSE driver giving both
# input edges in one transient -- a different stimulus and measurement from
# the characteriser's, so that a fault in one cannot hide in both.
package provide lithe::vdeck 0.1
package require lithe::cmdargs

namespace eval lithe::vdeck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # time points per deck (its transients at 1 ps), as the characteriser's cap
    variable max_points 400000
}

proc lithe::vdeck::fill {name fields} {
    variable dir
    set f [open [file join $dir $name] r]
    set text [read $f]
    close $f
    set map {}
    dict for {k v} $fields { lappend map "{{$k}}" $v }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z0-9_]+)\}\}} $text -> missing]} {
        lithe_error 6011 "verifier template $name: {{$missing}} unfilled"
    }
    return $text
}

proc lithe::vdeck::g {v} { return [format %.7g $v] }

# Arithmetic midpoints between adjacent indices: points the tables never saw.
proc lithe::vdeck::midpoints {idx} {
    set out {}
    for {set i 0} {$i + 1 < [llength $idx]} {incr i} {
        lappend out [expr {([lindex $idx $i] + [lindex $idx $i+1]) / 2.0}]
    }
    return $out
}

# Output edges for the input rising then falling.
proc lithe::vdeck::out_edges {sense} {
    switch -- $sense {
        negative_unate { return {fall rise} }
        positive_unate { return {rise fall} }
    }
    lithe_error 6012 "timing_sense '$sense' cannot be checked by edge"
}

# One deck per row of points.  info: libinfo dict; arc: libinfo arc;
# net: dict netlist subckt ports; models: include path; points: list of
# {tag slew load} in library units.  Returns {text quantities} where
# quantities maps each measure name to {tag quantity}.
proc lithe::vdeck::deck {info cellname arc net models points} {
    set cell [dict get $info cells $cellname]
    set thr [dict get $info thr]
    set ts [dict get $info tscale]
    set cs [dict get $info cscale]
    set vdd [dict get $info vdd]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    lassign [out_edges [dict get $arc timing_sense]] o1 o2
    # rails from the pg_pins and their voltage_map
    set rails {}
    dict for {p v} [dict get $cell supplies] {
        lappend rails "Vrail_$p $p 0 [g $v]"
    }
    # other inputs held by the arc's when condition
    set ties {}
    set held {}
    foreach lit [split [string map {" " ""} [dict get $arc when]] &] {
        if {$lit eq ""} continue
        set neg [string match !* $lit]
        set p [string trimleft $lit !]
        dict set held $p 1
        lappend ties "Vtie_$p $p 0 [g [expr {$neg ? 0.0 : $vdd}]]"
    }
    foreach p [dict get $cell inputs] {
        if {$p ne $rp && ![dict exists $held $p]} {
            lithe_error 6013 "[dict get $info path]: cell $cellname arc $rp->$pin: input $p is not set by a when condition"
        }
    }
    set blocks {}
    set quantities {}
    foreach pt $points {
        lassign $pt tag slew load
        # the ramp spans the library's slew trip points over slew*derate
        set rise [expr {$slew * $ts * 1e-9 * [dict get $thr derate] / ([dict get $thr hi_rise] - [dict get $thr lo_rise])}]
        set fall [expr {$slew * $ts * 1e-9 * [dict get $thr derate] / ([dict get $thr hi_fall] - [dict get $thr lo_fall])}]
        set c [expr {$load * $cs * 1e-12}]
        # time for the output to settle before the second edge
        set settle [expr {0.8e-9 + 14e-9 * $c / 1e-12}]
        set delay 50e-12
        set width $settle
        set stop [expr {$delay + $rise + $width + $fall + $settle}]
        set f [dict create TAG $tag SLEW_NS [g [expr {$slew * $ts}]] LOAD_PF [g [expr {$load * $cs}]] \
            LOAD_F [g $c] V0 0 V1 [g $vdd] DELAY_S [g $delay] RISE_S [g $rise] FALL_S [g $fall] \
            WIDTH_S [g $width] PERIOD_S [g [expr {4 * $stop}]] STOP_S [g $stop] \
            SETTLE_AT_S [g [expr {$delay + $rise + $width}]] \
            RELATED_PIN $rp PIN $pin IN1 rise IN2 fall OUT1 $o1 OUT2 $o2 \
            VIN1 [g [expr {$vdd * [dict get $thr in_rise]}]] \
            VIN2 [g [expr {$vdd * [dict get $thr in_fall]}]] \
            VOUT1 [g [expr {$vdd * [dict get $thr out_$o1]}]] \
            VOUT2 [g [expr {$vdd * [dict get $thr out_$o2]}]]]
        foreach k {1 2} o [list $o1 $o2] {
            # transitions run from the first trip point the edge crosses
            if {$o eq "rise"} {
                dict set f VS${k}A [g [expr {$vdd * [dict get $thr lo_rise]}]]
                dict set f VS${k}B [g [expr {$vdd * [dict get $thr hi_rise]}]]
            } else {
                dict set f VS${k}A [g [expr {$vdd * [dict get $thr hi_fall]}]]
                dict set f VS${k}B [g [expr {$vdd * [dict get $thr lo_fall]}]]
            }
            dict set quantities [string tolower ${tag}_d$k] [list $tag cell_$o]
            dict set quantities [string tolower ${tag}_s$k] [list $tag ${o}_transition]
        }
        dict set quantities [string tolower ${tag}_vsettle] [list $tag settle_$o1]
        # charge drawn from the driver over each input edge
        dict set quantities [string tolower ${tag}_q1] [list $tag charge_rise]
        dict set quantities [string tolower ${tag}_q2] [list $tag charge_fall]
        lappend blocks [fill check_point.sp $f]
    }
    set conn {}
    foreach p [dict get $net ports] { lappend conn $p }
    set text [fill check.sp [dict create LIBRARY [dict get $info name] CELL $cellname \
        RELATED_PIN $rp PIN $pin TIMING_SENSE [dict get $arc timing_sense] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        RAILS [join $rails \n] TIES [join $ties \n] V0 0 V1 [g $vdd] \
        CONNECTIONS [join $conn] SUBCKT [dict get $net subckt] POINTS [join $blocks \n]]]
    check_length "verify [dict get $info name]: cell $cellname arc $rp->$pin" $text
    return [list $text $quantities]
}

# The verifier's own cap on a deck's transient time points (the sum of
# tstop/tstep over its `tran 1p STOP` lines), checked before any simulator
# starts: error 6016.
proc lithe::vdeck::check_length {what text} {
    variable max_points
    set n 0.0
    foreach {- stop} [regexp -all -inline -line {^tran 1p (\S+)$} $text] {
        set n [expr {$n + $stop / 1e-12}]
    }
    if {$n > $max_points} {
        lithe_error 6016 "$what: the deck asks for [expr {round($n)}] transient time points, more than the cap of $max_points; refused before any simulator starts"
    }
    return [expr {round($n)}]
}

# Measured values (SI) -> per tag: quantity -> value in library units.
# A missing measure or an output that had not settled is error 6014/6015.
proc lithe::vdeck::results {info cellname arc quantities values} {
    set ts [dict get $info tscale]
    set vdd [dict get $info vdd]
    set derate [dict get $info thr derate]
    set out {}
    dict for {m tq} $quantities {
        lassign $tq tag q
        if {![dict exists $values $m]} {
            lithe_error 6014 "verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin] point $tag at [dict get $info temp] C: measure $m ($q) failed"
        }
        set v [dict get $values $m]
        if {[string match settle_* $q]} {
            set want [expr {$q eq "settle_rise" ? $vdd : 0.0}]
            if {abs($v - $want) > 0.01 * $vdd} {
                lithe_error 6015 "verify [dict get $info name]: cell $cellname point $tag: output at [format %.3f $v] V had not settled to [format %.2f $want] V before the second edge"
            }
            continue
        }
        if {[string match charge_* $q]} {
            # pin capacitance in library units: |Q| / VDD
            set edge [string range $q 7 end]
            dict set out $tag ${edge}_capacitance [expr {abs($v) / $vdd * 1e12 / [dict get $info cscale]}]
            continue
        }
        set scale [expr {[string match *transition $q] ? 1e9 / $ts / $derate : 1e9 / $ts}]
        dict set out $tag $q [expr {$v * $scale}]
    }
    return $out
}

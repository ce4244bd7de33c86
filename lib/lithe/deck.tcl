# SPICE decks from template files.  Templates live in templates/ and read
# like hand-written SPICE; {{NAME}} marks a field.  One small emitter per
# stimulus kind (supplies, ramps, DC levels), as OpenRAM's stimuli.py does.
package provide lithe::deck 0.1
package require lithe::cmdargs

namespace eval lithe::deck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    variable cache
    array set cache {}
    # Simulator settings that every delay deck carries.  tran 1p is within
    # 0.1% of a reltol 1e-6 / 0.1 ps reference (../shared/facts.md).
    variable tstep 1p
    variable t0_ns 0.02
}

proc lithe::deck::template {name} {
    variable dir
    variable cache
    if {![info exists cache($name)]} {
        set path [file join $dir $name]
        if {![file readable $path]} {
            lithe_error 4001 "deck template $path is missing"
        }
        set f [open $path r]
        set cache($name) [read $f]
        close $f
    }
    return $cache($name)
}

# Fill {{NAME}} fields; a field left unfilled is a template error.
proc lithe::deck::fill {name fields} {
    set map {}
    dict for {k v} $fields { lappend map "{{$k}}" $v }
    set text [string map $map [template $name]]
    if {[regexp {\{\{([A-Z0-9_]+)\}\}} $text -> missing]} {
        lithe_error 4002 "deck template $name: field {{$missing}} has no value"
    }
    return $text
}

# Numbers in decks: 7 significant digits, as ngspice's meas keeps.
proc lithe::deck::num {v} {
    return [format %.7g $v]
}

# --- stimulus emitters ------------------------------------------------------
# One DC source per supply pin.
proc lithe::deck::supplies {levels} {
    set out {}
    dict for {pin v} $levels {
        lappend out "V$pin $pin 0 [num $v]"
    }
    return [join $out \n]
}

# A DC level on a side input.
proc lithe::deck::dc_level {pin v} {
    return "V$pin $pin 0 [num $v]"
}

# A PWL source whose points alter replaces per point and edge.
proc lithe::deck::ramp_source {pin v0} {
    return "V$pin $pin 0 PWL(0 [num $v0] 1n [num $v0])"
}

# Breakpoints of a linear ramp from v0 to v1 starting at t0, lasting tramp
# (ns), written for alter @V[pwl].
proc lithe::deck::ramp_pwl {t0 tramp v0 v1} {
    return "0 [num $v0] [num $t0]n [num $v0] [num [expr {$t0 + $tramp}]]n [num $v1]"
}

# --- the delay deck --------------------------------------------------------
# spec: dict with cell, related_pin, pin, timing_sense, netlist_mode, corner,
# temp, vdd, extrapolated, models, netlist, subckt, ports, options, supplies
# (pin -> V), side (pin -> V), thr (threshold dict, see lithe::char), points
# (list of {i1 i2 slew load}).  Returns the deck text.
proc lithe::deck::delay_deck {spec} {
    variable tstep
    variable t0_ns
    set thr [dict get $spec thr]
    set vdd [dict get $spec vdd]
    set rp [dict get $spec related_pin]
    set pin [dict get $spec pin]
    set sense [dict get $spec timing_sense]
    set vsrc V$rp
    set blocks {}
    foreach p [dict get $spec points] {
        lassign $p i1 i2 slew load
        # The ramp lasts the index slew scaled from the slew trip points to
        # the full swing (slew_derate_from_library keeps table = measured/derate).
        foreach in_edge {rise fall} {
            set out_edge [output_edge $sense $in_edge]
            set span [expr {([dict get $thr slew_upper_$in_edge] - [dict get $thr slew_lower_$in_edge]) / 100.0}]
            set tramp [expr {$slew * [dict get $thr derate] / $span}]
            lassign [expr {$in_edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
            if {$out_edge eq "rise"} {
                set vs_from [expr {$vdd * [dict get $thr slew_lower_rise] / 100.0}]
                set vs_to [expr {$vdd * [dict get $thr slew_upper_rise] / 100.0}]
            } else {
                set vs_from [expr {$vdd * [dict get $thr slew_upper_fall] / 100.0}]
                set vs_to [expr {$vdd * [dict get $thr slew_lower_fall] / 100.0}]
            }
            # Long enough for the output to pass its last trip point with a
            # wide margin at 150 C; a miss is caught as a failed measure.
            set tstop [expr {$t0_ns + $tramp + 0.5 + 8.0 * $load}]
            lappend blocks [fill delay_edge.sp [dict create \
                I1 $i1 I2 $i2 SLEW [num $slew] LOAD [num $load] \
                RELATED_PIN $rp PIN $pin IN_EDGE $in_edge OUT_EDGE $out_edge \
                VSRC $vsrc PWL [ramp_pwl $t0_ns $tramp $v0 $v1] \
                TSTEP $tstep TSTOP [num $tstop] \
                VIN_TH [num [expr {$vdd * [dict get $thr input_$in_edge] / 100.0}]] \
                VOUT_TH [num [expr {$vdd * [dict get $thr output_$out_edge] / 100.0}]] \
                VSLEW_FROM [num $vs_from] VSLEW_TO [num $vs_to] \
                DELAY_NAME [measure_name cell_$out_edge $i1 $i2] \
                SLEW_NAME [measure_name ${out_edge}_transition $i1 $i2] \
                CHARGE_NAME [measure_name charge_$in_edge $i1 $i2]]]
        }
    }
    set side {}
    dict for {p v} [dict get $spec side] { lappend side [dc_level $p $v] }
    set ports {}
    foreach p [dict get $spec ports] { lappend ports $p }
    return [fill delay.sp [dict create \
        CELL [dict get $spec cell] RELATED_PIN $rp PIN $pin TIMING_SENSE $sense \
        NETLIST_MODE [dict get $spec netlist_mode] CORNER [dict get $spec corner] \
        TEMP [num [dict get $spec temp]] VDD [num $vdd] \
        EXTRAPOLATION [expr {[dict get $spec extrapolated]
            ? "EXTRAPOLATION: at or above 125 C, beyond the temperatures the models were fitted for"
            : "within the models' fitted temperature range"}] \
        NPOINTS [llength [dict get $spec points]] \
        THRESHOLDS [threshold_note $thr] \
        MODELS [dict get $spec models] NETLIST [dict get $spec netlist] \
        OPTIONS [dict get $spec options] \
        SUPPLIES [supplies [dict get $spec supplies]] \
        STIMULUS [ramp_source $rp 0] \
        SIDE_INPUTS [join $side \n] \
        PORTS [join $ports] SUBCKT [dict get $spec subckt] \
        LOAD0 [num [lindex [dict get $spec points] 0 3]]p \
        POINTS [join $blocks \n]]]
}

proc lithe::deck::threshold_note {thr} {
    return [format "delay in %g/%g%% out %g/%g%%, slew rise %g-%g%% fall %g-%g%%, derate %g" \
        [dict get $thr input_rise] [dict get $thr input_fall] \
        [dict get $thr output_rise] [dict get $thr output_fall] \
        [dict get $thr slew_lower_rise] [dict get $thr slew_upper_rise] \
        [dict get $thr slew_lower_fall] [dict get $thr slew_upper_fall] \
        [dict get $thr derate]]
}

# Output edge for an input edge under a timing sense.
proc lithe::deck::output_edge {sense in_edge} {
    switch -- $sense {
        positive_unate { return $in_edge }
        negative_unate { return [expr {$in_edge eq "rise" ? "fall" : "rise"}] }
        default {
            lithe_error 4003 "timing_sense $sense has no single output edge per input edge"
        }
    }
}

# ngspice vector names: quantity abbreviation plus the grid point.
proc lithe::deck::measure_name {quantity i1 i2} {
    set abbrev [dict get {cell_rise cr cell_fall cf rise_transition rt
        fall_transition ft charge_rise qr charge_fall qf} $quantity]
    return ${abbrev}_${i1}_${i2}
}

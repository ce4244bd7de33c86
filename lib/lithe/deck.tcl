# SPICE decks from the characteriser's template files (templates/*.sp).
# One small emitter per stimulus kind (supplies, DC levels, ramps, the stop
# of a transient), as OpenRAM's stimuli.py keeps them; the procedures in
# procedures/ put them together.
package provide lithe::deck 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::recipe

namespace eval lithe::deck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # Every transient of the characteriser: tran 1p is within 0.1% of a
    # reltol 1e-6 / 0.1 ps reference (measured on clkinvkapwr_4, tt, 1.80 V,
    # reltol 1e-3 to 1e-5); the input ramp starts t0_ns after 0.
    variable tstep 1p
    variable t0_ns 0.02
    # The largest time step of a transient: steps_per_swing steps over the
    # output's swing at the row's previous (lighter) load, between 1 and
    # 10 ps.  Checked against tran 1p on fast and slow rows of clkinvkapwr_4,
    # isobufsrc_1 and isobufsrc_8: at 800 the worst entry moved by 2.4% of
    # the verifier's 0.1% tolerance (0.026 ps at 1 ns), at 400 by up to 30%
    # of it; 10-25% fewer time points than a 1 ps step.
    variable steps_per_swing 800
    variable tmax_min 1e-12
    variable tmax_max 1e-11
    lithe::recipe::declare [namespace current] {tstep t0_ns steps_per_swing tmax_min tmax_max}
}

proc lithe::deck::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

proc lithe::deck::num {v} {
    return [lithe::template::num $v]
}

# One DC source per supply pin: levels is pin -> volts.
proc lithe::deck::supplies {levels} {
    set out {}
    dict for {pin v} $levels {
        lappend out "V$pin $pin 0 [num $v]"
    }
    return [join $out \n]
}

# DC levels on side inputs: levels is pin -> 0|1 (logic), at vdd.
proc lithe::deck::dc_levels {levels vdd} {
    set out {}
    dict for {pin b} $levels {
        lappend out "V$pin $pin 0 [num [expr {$b ? $vdd : 0.0}]]"
    }
    return [join $out \n]
}

# A PWL source whose points alter replaces per point and edge.
proc lithe::deck::ramp_source {pin v0} {
    return "V$pin $pin 0 PWL(0 [num $v0] 1n [num $v0])"
}

# Breakpoints of a linear ramp from v0 to v1 starting at t0 (ns), lasting
# tramp (ns), written for alter @V[pwl].
proc lithe::deck::ramp_pwl {t0 tramp v0 v1} {
    return "0 [num $v0] [num $t0]n [num $v0] [num [expr {$t0 + $tramp}]]n [num $v1]"
}

# The stop of a transient once node has passed level (volts) going edge
# and the input's ramp has ended at after (ns): the transient ends there,
# not at its nominal stop time (ngspice's breakpoint, its two conditions
# joined by and; `delete all` after the tran clears it for the next
# point).  The ramp's end matters where the output passes its last trip
# point before the input reaches its delay trip point (a negative delay:
# a slow input into a fast cell); the input's trip point lies inside the
# ramp, so the delay's trigger is always simulated.
proc lithe::deck::stop_when {node edge level after} {
    return "stop when v($node) [expr {$edge eq "rise" ? ">" : "<"}] [num $level] when time > [num $after]n"
}

# The control variable holding the largest time step of the next transient
# whose output goes edge, set to the smallest step first.
proc lithe::deck::tmax_init {edges} {
    variable tmax_min
    return [join [lmap e $edges { format "set tmax_%s = %s" $e $tmax_min }] \n]
}

# Lines after a transient's measures: the next transient of the same
# output edge steps at most 1/steps_per_swing of this one's swing, the swing
# taken from its slew measure (vector, seconds, between trip points
# spanning span of the swing).
proc lithe::deck::next_tmax {edge vector span} {
    variable steps_per_swing
    variable tmax_min
    variable tmax_max
    set k [num [expr {$span * $steps_per_swing}]]
    return [join [list "let tmx = $vector / $k" \
        "if tmx < $tmax_min" "let tmx = $tmax_min" "end" \
        "if tmx > $tmax_max" "let tmx = $tmax_max" "end" \
        "set tmax_$edge = \"\$&tmx\""] \n]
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

# Levels of the edge: {from to} in volts.
proc lithe::deck::rails {edge vdd} {
    return [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}]
}

# The header lines every deck of the characteriser carries.
proc lithe::deck::extrapolation_note {extrapolated} {
    return [expr {$extrapolated
        ? "EXTRAPOLATION: at or above 125 C, beyond the temperatures the models were fitted for"
        : "within the models' fitted temperature range"}]
}

# PWL breakpoints {t v ...} (t in ns) as written for a source or an alter.
proc lithe::deck::pwl_points {points} {
    set out {}
    foreach {t v} $points { lappend out [num $t]n [num $v] }
    return [join $out]
}

# A linear ramp of an edge, from rail to rail, whose crossing of level
# (a fraction of VDD) is at t50 (ns) and whose full swing lasts tramp
# (ns): {start end}.
proc lithe::deck::ramp_at {edge level t50 tramp} {
    set f [expr {$edge eq "rise" ? $level : 1.0 - $level}]
    set start [expr {$t50 - $f * $tramp}]
    return [list $start [expr {$start + $tramp}]]
}

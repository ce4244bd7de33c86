# The verifier's own decks, built from what the written Liberty says (units,
# temperature, trip points, supplies, function, when, sense, latch): a PULSE
# driver with one input edge per transient and the input's crossing taken
# from the stimulus itself (for an arc from a latch's enable, a PWL that
# first sets the latch's state); a constant current for pin capacitance.
# Different stimuli and measurements from the characteriser's, so that a
# fault in one cannot hide in both.
package provide lithe::vdeck 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::func
package require lithe::thresholds
package require lithe::spec

namespace eval lithe::vdeck {
    namespace import ::lithe::cmdargs::lithe_error
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # time points per deck (its transients at 1 ps), as the characteriser's cap
    variable max_points [lithe::spec::get limit tran_points max]
    # the driver's edge starts here (s)
    variable td 50e-12
    # a latch's preparing edges (they set its state and are not measured),
    # rail to rail, and the time the cell is left to settle after each (s):
    # the spec's "settled".  Measured on inputisolatch_1 (SLEEP_B->Q at
    # 0.01 ns, 0.5 fF): cell_fall is 0.15% shorter when the latch opens
    # 0.64 ns after it closed than after 2 ns or more (a node inside the
    # keeper's stack still drifts), and moves by under 0.01% from 2 to 8 ns.
    variable sharp 20e-12
    variable latch_gap 2e-9
    # the data a latch holds while its enable's capacitance is measured
    # (enable_side); on inputisolatch_1 0 and 1 give the same SLEEP_B
    # capacitance within 0.1%
    variable cap_data 0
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
# names (and, in a latch, its enable held active: arcs through the data are
# those of the transparent phase), the rest from the first non-masking state
# of the output's function that agrees.  -> dict pin -> 0|1.
proc lithe::vdeck::side_state {info cellname rp pin when} {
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

# The cell's latch group {state state_n data_in enable}, or {}.
proc lithe::vdeck::latch_of {info cellname} {
    set cell [dict get $info cells $cellname]
    return [expr {[dict exists $cell latch] ? [dict get $cell latch] : {}}]
}

# An output's function as a function of the inputs.  In a latch cell the
# function names the latch's state (Q : "IQ"); while the latch is
# transparent the state is data_in, so the state and its complement are
# replaced by it.  Arcs that see the latch closed (the enable's edges) are
# built from the state itself (edge_deck).
proc lithe::vdeck::output_function {info cellname pin} {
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
    set ttype [arc_type $arc]
    if {$ttype in {rising_edge falling_edge}} {
        return [edge_deck $info $cellname $arc $net $models $options $points $exact]
    }
    if {$ttype ne "combinational"} {
        lithe_error 6042 "[dict get $info path]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin]: timing_type $ttype has no deck in the verifier"
    }
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set side [side_state $info $cellname $rp $pin [dict get $arc when]]
    set func [output_function $info $cellname $pin]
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

# A delay deck for an arc from a latch's enable (rising_edge or
# falling_edge) at points {tag slew load}, as delay_deck.  Per point and
# new value V one transient: the latch starts transparent with the data at
# !V, the enable closes it with a sharp edge, the data moves to V while it
# is closed, and the enable opens it with the point's transition (the
# measured edge, its crossing from the stimulus).  The output's levels
# before and after come from the library's function of the latch's state:
# for Q : "IQ", V = 1 feeds cell_rise and rise_transition, V = 0 cell_fall
# and fall_transition.
proc lithe::vdeck::edge_deck {info cellname arc net models options points exact} {
    variable td
    variable sharp
    variable latch_gap
    set cell [dict get $info cells $cellname]
    set thr [dict get $info thr]
    set ts [dict get $info units time]
    set cs [dict get $info units cap]
    set vdd [dict get $info vdd]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set ttype [dict get $arc timing_type]
    set what "[dict get $info path]: cell $cellname arc $rp->$pin ($ttype)"
    set latch [latch_of $info $cellname]
    set open_edge [expr {$ttype eq "rising_edge" ? "rise" : "fall"}]
    set open [expr {$open_edge eq "rise" ? 1 : 0}]
    set en [expr {[dict size $latch] ? [lithe::func::when_parse [dict get $latch enable]] : {}}]
    if {![dict exists $en $rp] || [dict get $en $rp] != $open} {
        lithe_error 6043 "$what: the cell has no latch that $rp opens on its $open_edge (latch: [expr {[dict size $latch] ? "enable [dict get $latch enable]" : "none"}])"
    }
    # held through the run: the enable's other pins active, the arc's when
    set held [dict remove $en $rp]
    if {[dict get $arc when] ne ""} {
        set held [dict merge $held [dict remove [lithe::func::when_parse [dict get $arc when]] $rp]]
    }
    # the data: the first assignment of data_in's free pins giving each value
    set dast [lithe::func::parse [dict get $latch data_in]]
    set dvars [lmap v [lithe::func::vars $dast] { expr {$v eq $rp || [dict exists $held $v] ? [continue] : $v} }]
    set data {}
    foreach b {0 1} {
        foreach a [lithe::func::assignments $dvars] {
            if {[lithe::func::eval $dast [dict merge $held $a]] == $b} { dict set data $b $a; break }
        }
        if {![dict exists $data $b]} {
            lithe_error 6044 "$what: the latch's data_in [dict get $latch data_in] is never $b with {[dict get $arc when]} held"
        }
    }
    # the remaining inputs low
    foreach p [dict get $cell inputs] {
        if {$p ne $rp && ![dict exists $held $p] && $p ni $dvars} { dict set held $p 0 }
    }
    # the output's level before the measured edge (closed, holding !V, the
    # data at V) and after it (open, holding V)
    set fast [lithe::func::parse [dict get $cell functions $pin]]
    set out {}
    foreach v {0 1} {
        set nv [expr {!$v}]
        set st [dict create [dict get $latch state] $nv]
        if {[dict get $latch state_n] ne ""} { dict set st [dict get $latch state_n] $v }
        set f0 [lithe::func::eval $fast [dict merge $held [dict get $data $v] $st [dict create $rp [expr {!$open}]]]]
        dict set st [dict get $latch state] $v
        if {[dict get $latch state_n] ne ""} { dict set st [dict get $latch state_n] $nv }
        set f1 [lithe::func::eval $fast [dict merge $held [dict get $data $v] $st [dict create $rp $open]]]
        if {$f0 == $f1} {
            lithe_error 6045 "$what: the output's function [dict get $cell functions $pin] does not follow the latch's state [dict get $latch state]"
        }
        dict set out $v [list $f0 $f1]
    }
    lassign [expr {$open ? [list $vdd 0.0] : [list 0.0 $vdd]}] vopen vclosed
    set frac [expr {$open_edge eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
    set t_close $td
    set t_data [expr {$t_close + $sharp + $latch_gap}]
    set t_open [expr {$t_data + $sharp + $latch_gap}]
    set maxload [lindex [dict get $arc index_2] end]
    set blocks {}
    set plan {}
    foreach pt $points {
        lassign $pt tag slew load
        foreach v {1 0} {
            lassign [dict get $out $v] f0 f1
            set out_dir [expr {$f1 > $f0 ? "rise" : "fall"}]
            set claimed $out_dir
            set tr [expr {[lithe::thresholds::ramp $thr $open_edge $slew] * $ts}]
            set t_in [expr {$t_open + $tr * $frac}]
            lassign [lithe::thresholds::slew_levels $thr $out_dir] la lb
            set lstop [expr {$out_dir eq "rise" ? $lb + 0.03 : $lb - 0.03}]
            set tail [expr {2e-9 + 8e-9 * $load / $maxload}]
            set name [string tolower "${tag}_[string index $claimed 0]"]
            lassign [expr {$exact ? {1p 1e-12} : [list 2p [step_from_table $info $arc $claimed $slew $load]]}] tstep tmax
            set alters {}
            dict for {p b} [dict get $data $v] {
                set old [expr {[dict get $data [expr {!$v}] $p] ? $vdd : 0.0}]
                set new [expr {$b ? $vdd : 0.0}]
                lappend alters "alter @Vdata_$p\[pwl\] = \[ 0 [g $old] [g $t_data] [g $old] [g [expr {$t_data + $sharp}]] [g $new] \]"
            }
            lappend blocks [fill check_edge_point.sp [dict create TAG $tag OLD [expr {!$v}] NEW $v \
                SLEW [g $slew] LOAD [g $load] OUT_DIR $out_dir LOAD_F [g [expr {$load * $cs}]] \
                CLOCK_PWL [join [lmap x [list 0 $vopen $t_close $vopen [expr {$t_close + $sharp}] $vclosed \
                    $t_open $vclosed [expr {$t_open + $tr}] $vopen] { g $x }]] \
                DATA_ALTERS [join $alters \n] \
                STOP [stop $pin $out_dir [expr {$vdd * $lstop}]] \
                TSTEP $tstep TSTOP [g [expr {$t_open + $tr + $tail}]] TMAX [g $tmax] N $name PIN $pin \
                T_OPEN [g $t_open] VM [g [expr {$vdd * [dict get $thr out_$out_dir]}]] \
                VA [g [expr {$vdd * $la}]] VB [g [expr {$vdd * $lb}]]]]
            lappend plan [list $tag $open_edge $claimed $out_dir $name $t_in [expr {$f0 ? $vdd : 0.0}]]
        }
    }
    set dsrc [lmap p $dvars { format "Vdata_%s %s 0 PWL(0 0 1 0)" $p $p }]
    set text [fill check_edge.sp [dict create LIBRARY [dict get $info name] CELL $cellname \
        RELATED_PIN $rp PIN $pin TIMING_TYPE $ttype TIMING_SENSE [dict get $arc timing_sense] \
        WHEN [expr {[dict get $arc when] ne "" ? " when [dict get $arc when]" : ""}] \
        LATCH "[dict get $latch state] <- [dict get $latch data_in] while [dict get $latch enable]" \
        OPEN_V [g $vopen] \
        TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
        OPTIONS $options RAILS [rails $info $cellname] TIES [ties $held $vdd] DATA [join $dsrc \n] \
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
# rail at every point {tag slew load} of the pin's grid, for each edge.  In
# a latch, an edge whose starting rail leaves the latch closed (the DC
# operating point would then be bistable) is preceded by the pin held at
# the rail that opens it and taken back, so that the circuit sets the state.
# Returns {text plan}, plan a list of {tag edge name current td}.
proc lithe::vdeck::cap_deck {info cellname pin net models options points {tstep 2p}} {
    variable td
    variable sharp
    variable latch_gap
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

# Whether a latch's enable (the literals of its conjunction, en) is active
# under assignment a.
proc lithe::vdeck::opens {en a} {
    dict for {p v} $en {
        if {![dict exists $a $p] || [dict get $a $p] != $v} { return 0 }
    }
    return 1
}

proc lithe::vdeck::arc_type {arc} {
    set t [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : ""}]
    return [expr {$t eq "" ? "combinational" : $t}]
}

# The other inputs while pin switches: the state of a combinational arc
# from the pin, else a non-masking state of an output's function, else all
# low.  In a latch the enable is active (the transparent phase, where the
# data pins' load is on the path through the latch, and the DC operating
# point is unique); for the enable itself, enable_side.
proc lithe::vdeck::cap_side {info cellname pin} {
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
proc lithe::vdeck::enable_side {info cellname pin} {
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

# The verifier's delay decks: per arc and point a PULSE driver with one
# input edge per transient and the input's crossing taken from the stimulus
# itself; for an arc from a latch's enable, the latch closed and settled
# from t=0, its state set by .ic on its loop nodes.  The output's direction
# comes from the library's function and the table it feeds from its
# timing_sense; the values are what the circuit did.
package provide lithe_verify::vdeck_delay 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::thresholds
package require lithe_verify::vdeck
package require lithe_verify::loops

namespace eval lithe_verify::vdeck_delay {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::vdeck::*
}

# A delay deck for one arc of a library at points {tag slew load} (library
# units).  net: dict netlist subckt ports; models: include path; options:
# the .option line.  exact 1: where a table entry is checked to 0.1%,
# steps of at most 1/1600 of the output's swing that the library's own
# transition table gives there, between 1 and 10 ps (entry_step); 0: where a
# 5% or 10% bound is checked, steps of 2 ps and up to 1/200 of that swing at
# the grid point below (within 0.05% of a 1 ps run, measured on the
# characteriser's decks).  Returns the decks, {{part text plan}
# ...}: one deck (part "") for a combinational arc, one per stored value
# for a latch's enable (part stored<0|1>); plan is a list of {tag in_edge
# claimed out_dir name t_in v_start loops} for results, loops the loop
# nodes' measures {{name volts node} ...} (none for a combinational arc).
proc lithe_verify::vdeck_delay::delay_deck {info cellname arc net models options points {exact 1}} {
    set td $::lithe_verify::vdeck::td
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
            lassign [expr {$exact ? [list 1p [entry_step $info $arc $claimed $slew $load]] : [list 2p [step_from_table $info $arc $claimed $slew $load]]}] tstep tmax
            lappend blocks [fill check_delay_edge.sp [dict create TAG $tag IN_EDGE $in_edge \
                SLEW [g $slew] LOAD [g $load] OUT_DIR $out_dir LOAD_F [g [expr {$load * $cs}]] \
                V0 [g $v0] V1 [g $v1] TD [g $td] TR [g $tr] \
                STOP [stop $pin $out_dir [expr {$vdd * $lstop}]] \
                TSTEP $tstep TSTOP [g [expr {$td + $tr + $tail}]] TMAX [g $tmax] N $name PIN $pin \
                VM [g [expr {$vdd * [dict get $thr out_$out_dir]}]] \
                VA [g [expr {$vdd * $la}]] VB [g [expr {$vdd * $lb}]]]]
            lappend plan [list $tag $in_edge $claimed $out_dir $name $t_in [expr {$f0 ? $vdd : 0.0}] {}]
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
    return [list [list "" $text $plan]]
}

# A delay deck for an arc from a latch's enable (rising_edge or
# falling_edge) at points {tag slew load}, as delay_deck.  The state before
# the measured edge is the settled one, the data held long before it: the
# DC operating point of the closed latch with the data already at the new
# value V and the latch storing !V, chosen by .ic on the latch's loop nodes
# (lithe_verify::loops).  One deck per stored value (their .ic differ), one
# transient per point: every source at its pre-edge level from t=0, the
# enable opens the latch with the point's transition (the measured edge,
# its crossing from the stimulus).  The output's levels before and after
# come from the library's function of the latch's state: for Q : "IQ",
# V = 1 feeds cell_rise and rise_transition, V = 0 cell_fall and
# fall_transition.
proc lithe_verify::vdeck_delay::edge_deck {info cellname arc net models options points exact} {
    set td $::lithe_verify::vdeck::td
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
    set loops [lithe_verify::loops::of $net $what]
    # held through the run: the enable's other pins active, the arc's when
    set held [dict remove $en $rp]
    if {[dict get $arc when] ne ""} {
        set held [dict merge $held [dict remove [lithe::func::when_parse [dict get $arc when]] $rp]]
    }
    # the data: the first assignment of data_in's free pins giving each value
    set dast [lithe::func::parse [dict get $latch data_in]]
    set dvars [lmap v [lithe::func::vars $dast] { expr {$v eq $rp || [dict exists $held $v] ? [continue] : $v} }]
    set data [data_assignments $dast $dvars $held]
    foreach b {0 1} {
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
    set t_open $td
    set maxload [lindex [dict get $arc index_2] end]
    set parts {}
    foreach v {1 0} {
        set nv [expr {!$v}]
        lassign [dict get $out $v] f0 f1
        set out_dir [expr {$f1 > $f0 ? "rise" : "fall"}]
        set claimed $out_dir
        set blocks {}
        set plan {}
        foreach pt $points {
            lassign $pt tag slew load
            set tr [expr {[lithe::thresholds::ramp $thr $open_edge $slew] * $ts}]
            set t_in [expr {$t_open + $tr * $frac}]
            lassign [lithe::thresholds::slew_levels $thr $out_dir] la lb
            set lstop [expr {$out_dir eq "rise" ? $lb + 0.03 : $lb - 0.03}]
            set tail [expr {2e-9 + 8e-9 * $load / $maxload}]
            set name [string tolower "${tag}_[string index $claimed 0]"]
            lassign [expr {$exact ? [list 1p [entry_step $info $arc $claimed $slew $load]] : [list 2p [step_from_table $info $arc $claimed $slew $load]]}] tstep tmax
            # the loop nodes when the edge starts: the state the circuit
            # holds once the .ic is released
            lassign [lithe_verify::loops::measures $loops $nv $vdd $name $t_open] lmeas lexpect
            lappend blocks [fill check_edge_point.sp [dict create TAG $tag OLD $nv NEW $v \
                SLEW [g $slew] LOAD [g $load] OUT_DIR $out_dir LOAD_F [g [expr {$load * $cs}]] \
                CLOCK_PWL [join [lmap x [list 0 $vclosed $t_open $vclosed [expr {$t_open + $tr}] $vopen] { g $x }]] \
                STOP [stop $pin $out_dir [expr {$vdd * $lstop}]] \
                TSTEP $tstep TSTOP [g [expr {$t_open + $tr + $tail}]] TMAX [g $tmax] N $name PIN $pin \
                T_OPEN [g $t_open] VM [g [expr {$vdd * [dict get $thr out_$out_dir]}]] \
                VA [g [expr {$vdd * $la}]] VB [g [expr {$vdd * $lb}]] LOOP_MEASURES $lmeas]]
            lappend plan [list $tag $open_edge $claimed $out_dir $name $t_in [expr {$f0 ? $vdd : 0.0}] $lexpect]
        }
        set dsrc [lmap {p b} [dict get $data $v] { format "Vdata_%s %s 0 %s" $p $p [g [expr {$b ? $vdd : 0.0}]] }]
        set text [fill check_edge.sp [dict create LIBRARY [dict get $info name] CELL $cellname \
            RELATED_PIN $rp PIN $pin TIMING_TYPE $ttype TIMING_SENSE [dict get $arc timing_sense] \
            WHEN [expr {[dict get $arc when] ne "" ? " when [dict get $arc when]" : ""}] \
            LATCH "[dict get $latch state] <- [dict get $latch data_in] while [dict get $latch enable]" \
            OLD $nv NEW $v CLOSED_V [g $vclosed] NODES [join [dict get $loops nodes] {, }] \
            IC [lithe_verify::loops::ic $loops $nv $vdd] \
            TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models \
            OPTIONS $options RAILS [rails $info $cellname] TIES [ties $held $vdd] DATA [join $dsrc \n] \
            CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
            POINTS [join $blocks \n]]]
        check_length "verify [dict get $info name]: cell $cellname arc $rp->$pin" $text
        lappend parts [list stored$nv $text $plan]
    }
    return $parts
}

# Values of a delay deck: tag -> quantity -> value (library units), the
# quantities named by the library's sense (claimed edge), the values what
# the circuit did.  A missing measure is error 6014; an output not at its
# starting rail when the edge starts, 6015; a latch's loop node not at its
# level then (the state the deck was to start from is not the one it
# holds), 6018.
proc lithe_verify::vdeck_delay::delay_results {info cellname arc plan values} {
    set ts [dict get $info units time]
    set vdd [dict get $info vdd]
    set derate [dict get $info thr derate]
    set where "verify [dict get $info name]: cell $cellname arc [dict get $arc related_pin]->[dict get $arc pin]"
    set out {}
    foreach p $plan {
        lassign $p tag in_edge claimed out_dir name t_in v_start loops
        # the starting levels first: a run that did not start where it was
        # built to has no crossings worth naming
        set starts [concat [list ${name}_v0] [lmap l $loops { lindex $l 0 }]]
        foreach m [concat $starts ${name}_tm ${name}_ta ${name}_tb] {
            if {![dict exists $values $m]} {
                lithe_error 6014 "$where point $tag input $in_edge at [dict get $info temp] C: measure $m failed"
            }
            if {$m eq "${name}_v0" && abs([dict get $values $m] - $v_start) > 0.01 * $vdd} {
                lithe_error 6015 "$where point $tag at [dict get $info temp] C: output at [format %.3f [dict get $values $m]] V, not [format %.2f $v_start] V, when the input edge starts"
            }
            set l [lsearch -exact -inline -index 0 $loops $m]
            if {$l ne "" && abs([dict get $values $m] - [lindex $l 1]) > 0.01 * $vdd} {
                lithe_error 6018 "$where point $tag at [dict get $info temp] C: the latch's loop node [lindex $l 2] at [format %.3f [dict get $values $m]] V, not [format %.2f [lindex $l 1]] V, when the input edge starts"
            }
        }
        dict set out $tag cell_$claimed [expr {([dict get $values ${name}_tm] - $t_in) / $ts}]
        dict set out $tag ${claimed}_transition [expr {abs([dict get $values ${name}_tb] - [dict get $values ${name}_ta]) / $ts / $derate}]
    }
    return $out
}

# The largest step (s) of a transient whose delay is checked to 0.1%: 1/1600
# of the output's full swing that the library's transition table gives at
# (slew, load), between 1 and 10 ps.  Against steps of 1 ps on every entry
# of the CI sample's combinational arcs at -40 and 150 C (5408 values, its
# libraries at lib/ tree 00ab036156c3): within 0.007 of the entry
# tolerance, at 0.44 of the core-seconds (1/800: within 0.067, 0.40).
proc lithe_verify::vdeck_delay::entry_step {info arc edge slew load} {
    return [step_from_table $info $arc $edge $slew $load 1600.0 1e-12]
}

# Combinational delay: cell_rise, cell_fall, rise_transition and
# fall_transition of every arc of a cell on its grid, at one condition.
# One deck per arc and index_1 row (the models load once per deck; the rows
# spread over the cores), one transient per point and input edge: a linear
# ramp on the related pin from the slew trip points and derate of the kit's
# header, the side inputs at the arc's non-masking state, a load capacitor
# on the output; delay from the input's to the output's delay trip point,
# transition between the output's slew trip points scaled by the derate.
package provide lithe::proc::comb_delay 0.1
package require lithe::char
package require lithe::delaytab
package require lithe::deck
package require lithe::measure
package require lithe::limits
package require lithe::thresholds
package require lithe::cond
package require lithe::func

namespace eval lithe::proc::comb_delay {
    namespace import ::lithe::cmdargs::lithe_error
    lithe::char::register comb_delay [namespace current]::plan [namespace current]::collect
}

proc lithe::proc::comb_delay::arc_name {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin]"
}

proc lithe::proc::comb_delay::plan {ctx state} {
    return [lithe::delaytab::plan $ctx $state [lithe::design::arcs_of [dict get $ctx def] combinational] \
        [namespace current]::row_deck]
}

# The deck of one index_1 row of an arc: a list of one {deck measures},
# measures a list of {quantity i1 i2 measure}.
proc lithe::proc::comb_delay::row_deck {ctx arc ai i1 slew lim units} {
    set def [dict get $ctx def]
    set net [dict get $def net]
    set cond [dict get $ctx cond]
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd $cond]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set sense [dict get $arc timing_sense]
    set t0 $lithe::deck::t0_ns
    set tu [expr {[dict get $units time] / 1e-9}]
    set cu [dict get $units cap]
    set maxload [dict get $lim max_load]
    set blocks {}
    set ms {}
    set i2 0
    foreach load [dict get $def grid index_2] {
        set what [dict create cell [dict get $ctx cell] arc "[arc_name $arc] ($sense)" \
            point "($i1,$i2) slew [lithe::deck::num $slew] ns load [lithe::deck::num $load] pF" \
            cond "[lithe::cond::temp $cond] C ([lithe::cond::corner $cond], $vdd V)"]
        foreach in_edge {rise fall} {
            set out_edge [lithe::deck::output_edge $sense $in_edge]
            set tramp [expr {[lithe::thresholds::ramp $thr $in_edge $slew] * $tu}]
            lassign [lithe::deck::rails $in_edge $vdd] v0 v1
            set pt [lithe::delaytab::point $ctx $units $what $i1 $i2 $rp $in_edge $pin $out_edge $t0 $tramp $load $maxload]
            lappend ms {*}[dict get $pt entries]
            lappend blocks [lithe::deck::fill comb_delay_point.sp [dict create \
                I1 $i1 I2 $i2 SLEW [lithe::deck::num $slew] LOAD [lithe::deck::num $load] \
                LOAD_F [lithe::deck::num [expr {$load * $cu}]] \
                RELATED_PIN $rp PIN $pin IN_EDGE $in_edge OUT_EDGE $out_edge \
                VSRC V$rp PWL [lithe::deck::ramp_pwl $t0 $tramp $v0 $v1] \
                STOP [lithe::deck::stop_when $pin $out_edge [expr {$vdd * [dict get $pt stop]}] [dict get $pt ramp_end]] \
                TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num [dict get $pt tstop]] TMAX tmax_$out_edge \
                MEASURES [join [list [lithe::measure::emit [dict get $pt md]] [lithe::measure::emit [dict get $pt mt]]] \n] \
                NEXT_TMAX [lithe::deck::next_tmax $out_edge [dict get $pt mt name] [dict get $pt swing]]]]
        }
        incr i2
    }
    set when [dict get $arc when]
    set text [lithe::deck::fill comb_delay.sp [dict create \
        CELL [dict get $ctx cell] RELATED_PIN $rp PIN $pin TIMING_SENSE $sense \
        WHEN [expr {$when ne "" ? " when $when" : ""}] \
        NETLIST_MODE [dict get $net mode] COND [lithe::cond::key $cond] \
        EXTRAPOLATION [lithe::deck::extrapolation_note [lithe::cond::extrapolated $cond]] \
        NPOINTS [llength [dict get $def grid index_2]] \
        UNITS "library units: time [dict get $units time] s, capacitance [dict get $units cap] F" \
        THRESHOLDS [lithe::thresholds::note $thr] \
        MODELS [dict get $ctx models] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $ctx options] TEMP [lithe::cond::temp $cond] \
        SUPPLIES [lithe::deck::supplies [dict get $ctx supplies]] \
        SIDE_INPUTS [lithe::deck::dc_levels [dict get $arc side] $vdd] \
        STIMULUS [lithe::deck::ramp_source $rp 0] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        LOAD0 [lithe::deck::num [expr {[lindex [dict get $def grid index_2] 0] * $cu}]] \
        STEPS_PER_SWING $lithe::deck::steps_per_swing TMAX_MIN $lithe::deck::tmax_min \
        TMAX_MAX $lithe::deck::tmax_max TMAX_INIT [lithe::deck::tmax_init {rise fall}] \
        POINTS [join $blocks \n]]]
    set id "[dict get $ctx cell]/[arc_name $arc]/[dict get $net mode]/[lithe::cond::key $cond]/row$i1"
    return [list [list [dict create id $id text $text] $ms]]
}

proc lithe::proc::comb_delay::collect {ctx state} {
    return [lithe::delaytab::collect $ctx $state [lithe::design::arcs_of [dict get $ctx def] combinational] \
        [namespace current]::header]
}

# A timing group's leading items: the arc, its sense, and its when (with
# the sdf_cond of the same side state) where the user gave one.
proc lithe::proc::comb_delay::header {arc} {
    set items [list \
        [lithe::liberty::simple related_pin [dict get $arc related_pin]] \
        [lithe::liberty::simple timing_sense [dict get $arc timing_sense]] \
        [lithe::liberty::simple timing_type [dict get $arc timing_type]]]
    if {[dict get $arc when] ne ""} {
        lappend items [lithe::liberty::simple when [dict get $arc when]] \
            [lithe::liberty::simple sdf_cond [lithe::func::sdf_cond [dict get $arc side]]]
    }
    return $items
}

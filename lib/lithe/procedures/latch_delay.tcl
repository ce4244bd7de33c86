# Latch delay: the enable -> output arc of a latch (rising_edge for an
# enable active high), non_unate: cell_rise and rise_transition when the
# opening edge lets a 1 through, cell_fall and fall_transition for a 0, on
# the cell's grid.  One deck per arc, index_1 row and data level V, one
# transient per point: each starts from the settled state before the edge
# (lithe::latchstate: the latch closed, storing !V, data held at V; its
# operating point picked by .nodeset), and the enable opens the latch with
# the point's transition; delay from the enable's to the output's delay
# trip point, transition between the output's slew trip points scaled by
# the derate, as for the combinational arcs.  A first round runs the state
# deck that gives the loop nodes' levels.
package provide lithe::proc::latch_delay 0.1
package require lithe::char
package require lithe::delaytab
package require lithe::deck
package require lithe::measure
package require lithe::limits
package require lithe::thresholds
package require lithe::cond
package require lithe::latchstate

namespace eval lithe::proc::latch_delay {
    namespace import ::lithe::cmdargs::lithe_error
    lithe::char::register latch_delay [namespace current]::plan [namespace current]::collect
}

proc lithe::proc::latch_delay::arcs {def} {
    return [lithe::design::arcs_of $def {rising_edge falling_edge}]
}

proc lithe::proc::latch_delay::plan {ctx state} {
    set arcs [arcs [dict get $ctx def]]
    if {![llength $arcs]} { return [list {} $state] }
    # round 1: the loop nodes' levels of each arc's latch
    lassign [lithe::latchstate::prepare $ctx $arcs latch_delay $state] decks state
    if {[llength $decks]} { return [list $decks $state] }
    return [lithe::delaytab::plan $ctx $state $arcs [list [namespace current]::row_decks [dict get $state levels]]]
}

# The decks of one index_1 row: one per data level V (their .nodeset
# differ).  levels: the state levels of each arc.
proc lithe::proc::latch_delay::row_decks {levels ctx arc ai i1 slew lim units} {
    return [lmap v {1 0} { row_deck $ctx [lindex $levels $ai] $arc $i1 $slew $lim $units $v }]
}

proc lithe::proc::latch_delay::row_deck {ctx levels arc i1 slew lim units v} {
    set def [dict get $ctx def]
    set net [dict get $def net]
    set cond [dict get $ctx cond]
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd $cond]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set l [dict get $arc latch]
    set data [dict get $l data_in]
    set active [dict get $l active]
    set open [expr {$active ? "rise" : "fall"}]
    set tu [expr {[dict get $units time] / 1e-9}]
    set cu [dict get $units cap]
    set maxload [dict get $lim max_load]
    set blocks {}
    set ms {}
    set starts {}
    set out_edge [expr {$v ? "rise" : "fall"}]
    set t0 $lithe::deck::t0_ns
    set tramp [expr {[lithe::thresholds::ramp $thr $open $slew] * $tu}]
    lassign [lithe::deck::rails $open $vdd] v0 v1
    set i2 0
    foreach load [dict get $def grid index_2] {
        set what [dict create cell [dict get $ctx cell] arc "$rp->$pin ([dict get $arc timing_type])" \
            point "($i1,$i2) slew [lithe::deck::num $slew] ns load [lithe::deck::num $load] pF" \
            cond "[lithe::cond::temp $cond] C ([lithe::cond::corner $cond], $vdd V)"]
        set pt [lithe::delaytab::point $ctx $units $what $i1 $i2 $rp $open $pin $out_edge $t0 $tramp $load $maxload]
        lappend ms {*}[dict get $pt entries]
        set st [lithe::latchstate::start $ctx $arc $levels [expr {!$v}] st_${i2}]
        lappend starts {*}$st
        lappend blocks [lithe::deck::fill latch_delay_point.sp [dict create \
            I1 $i1 I2 $i2 SLEW [lithe::deck::num $slew] LOAD [lithe::deck::num $load] \
            LOAD_F [lithe::deck::num [expr {$load * $cu}]] \
            V $v RELATED_PIN $rp PIN $pin OUT_EDGE $out_edge \
            ENABLE_PWL [lithe::deck::pwl_points [list 0 $v0 $t0 $v0 [expr {$t0 + $tramp}] $v1]] \
            STOP [lithe::deck::stop_when $pin $out_edge [expr {$vdd * [dict get $pt stop]}] [dict get $pt ramp_end]] \
            TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num [dict get $pt tstop]] TMAX tmax_$out_edge \
            MEASURES [join [concat [lmap m [concat [list [dict get $pt md] [dict get $pt mt]] [lmap x $st { lindex $x 0 }]] {
                lithe::measure::emit $m }]] \n] \
            NEXT_TMAX [lithe::deck::next_tmax $out_edge [dict get $pt mt name] [dict get $pt swing]]]]
        incr i2
    }
    set text [lithe::deck::fill latch_delay.sp [dict create \
        CELL [dict get $ctx cell] RELATED_PIN $rp PIN $pin TIMING_TYPE [dict get $arc timing_type] \
        DATA $data OPEN [expr {$open eq "rise" ? "rising edge" : "falling edge"}] V $v NV [expr {!$v}] \
        DATA_LEVEL [lithe::deck::num [expr {$v ? $vdd : 0.0}]] \
        ENABLE_CLOSED [lithe::deck::num [expr {$active ? 0.0 : $vdd}]] \
        NODESET [lithe::latchstate::nodeset $ctx $levels [expr {!$v}]] \
        NETLIST_MODE [dict get $net mode] COND [lithe::cond::key $cond] \
        EXTRAPOLATION [lithe::deck::extrapolation_note [lithe::cond::extrapolated $cond]] \
        NPOINTS [llength [dict get $def grid index_2]] \
        UNITS "library units: time [dict get $units time] s, capacitance [dict get $units cap] F" \
        THRESHOLDS [lithe::thresholds::note $thr] \
        MODELS [dict get $ctx models] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $ctx options] TEMP [lithe::cond::temp $cond] \
        SUPPLIES [lithe::deck::supplies [dict get $ctx supplies]] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        LOAD0 [lithe::deck::num [expr {[lindex [dict get $def grid index_2] 0] * $cu}]] \
        TMAX_INIT [lithe::deck::tmax_init $out_edge] \
        POINTS [join $blocks \n]]]
    set id "[dict get $ctx cell]/$rp->$pin/[dict get $arc timing_type]/[dict get $net mode]/[lithe::cond::key $cond]/row$i1/v$v"
    return [list [dict create id $id text $text] $ms $starts]
}

proc lithe::proc::latch_delay::collect {ctx state} {
    set arcs [arcs [dict get $ctx def]]
    if {![llength $arcs]} { return {} }
    # every transient started from the state its .nodeset asked for
    lithe::latchstate::check_starts $ctx $state
    set c [lithe::delaytab::collect $ctx $state $arcs [namespace current]::header]
    dict set c notes [list "[join [lmap a $arcs { format "%s->%s %s" [dict get $a related_pin] [dict get $a pin] [dict get $a timing_type] }] {, }]: the latch starts settled, holding the old value with the data at the new one long before the opening edge (the DC operating point of the closed latch)"]
    return $c
}

proc lithe::proc::latch_delay::header {arc} {
    return [list \
        [lithe::liberty::simple related_pin [dict get $arc related_pin]] \
        [lithe::liberty::simple timing_sense non_unate] \
        [lithe::liberty::simple timing_type [dict get $arc timing_type]]]
}

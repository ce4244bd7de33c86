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
package require lithe::deck
package require lithe::measure
package require lithe::limits
package require lithe::thresholds
package require lithe::cond
package require lithe::func

namespace eval lithe::proc::comb_delay {
    namespace import ::lithe::cmdargs::lithe_error
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
    variable abbrev {cell_rise cr cell_fall cf rise_transition rt fall_transition ft}
    lithe::char::register comb_delay [namespace current]::plan [namespace current]::collect
}

proc lithe::proc::comb_delay::arc_name {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin]"
}

# The measure name of a quantity at a grid point.
proc lithe::proc::comb_delay::mname {q i1 i2} {
    variable abbrev
    return [dict get $abbrev $q]_${i1}_$i2
}

proc lithe::proc::comb_delay::plan {ctx state} {
    if {[dict exists $state outputs]} { return [list {} $state] }
    set cellname [dict get $ctx cell]
    set def [dict get $ctx def]
    set grid [dict get $def grid]
    set kitcell [dict get $def kit]
    set cond [dict get $ctx cond]
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    lithe::limits::check_grid $cellname [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]
    set decks {}
    set ai 0
    foreach arc [lithe::design::arcs_of $def combinational] {
        set lim [lithe::limits::cell_limits $kitcell [dict get $ctx header] \
            [dict get $arc related_pin] [dict get $arc pin]]
        set i1 0
        foreach slew [dict get $grid index_1] {
            set i2 0
            foreach load [dict get $grid index_2] {
                lithe::limits::check_point $cellname [arc_name $arc] $i1 $i2 $slew $load $lim
                incr i2
            }
            lassign [row_deck $ctx $arc $i1 $slew $lim $units] d ms
            lappend decks $d
            dict set state measures [dict get $d id] [list $ai $ms]
            incr i1
        }
        incr ai
    }
    return [list $decks $state]
}

# The deck of one index_1 row of an arc: {deck measures}, measures a list
# of {quantity i1 i2 measure}.
proc lithe::proc::comb_delay::row_deck {ctx arc i1 slew lim units} {
    variable quantities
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
            lassign [lithe::thresholds::slew_levels $thr $out_edge] s_from s_to
            # the transient ends once the output is 2% of the swing past its
            # last trip point: the slow tail of a heavy load is not simulated
            set stop [expr {$out_edge eq "rise" ? $s_to + 0.02 : $s_to - 0.02}]
            # a bound the stop never comes near: a slow input into the
            # cell's largest load takes ~3 ns from the ramp's end at 150 C
            set tail [expr {$maxload ne "" && $maxload > 0 ? 2.0 + 6.0 * $load / $maxload : 2.0 + 8.0 * $load * $cu / 1e-12}]
            set tstop [expr {$t0 + $tramp + $tail}]
            set dq [expr {$out_edge eq "rise" ? "cell_rise" : "cell_fall"}]
            set sq ${out_edge}_transition
            set md [lithe::measure::trig_targ [mname $dq $i1 $i2] \
                [list v($rp) [expr {$vdd * [dict get $thr in_$in_edge]}] $in_edge] \
                [list v($pin) [expr {$vdd * [dict get $thr out_$out_edge]}] $out_edge] \
                [expr {1.0 / [dict get $units time]}] \
                [dict replace $what edge "output $out_edge ($dq)"]]
            set mt [lithe::measure::trig_targ [mname $sq $i1 $i2] \
                [list v($pin) [expr {$vdd * $s_from}] $out_edge] \
                [list v($pin) [expr {$vdd * $s_to}] $out_edge] \
                [expr {1.0 / [dict get $units time] / [dict get $thr derate]}] \
                [dict replace $what edge "output $out_edge ($sq)"]]
            lappend ms [list $dq $i1 $i2 $md] [list $sq $i1 $i2 $mt]
            lappend blocks [lithe::deck::fill comb_delay_point.sp [dict create \
                I1 $i1 I2 $i2 SLEW [lithe::deck::num $slew] LOAD [lithe::deck::num $load] \
                LOAD_F [lithe::deck::num [expr {$load * $cu}]] \
                RELATED_PIN $rp PIN $pin IN_EDGE $in_edge OUT_EDGE $out_edge \
                VSRC V$rp PWL [lithe::deck::ramp_pwl $t0 $tramp $v0 $v1] \
                STOP [lithe::deck::stop_when $pin $out_edge [expr {$vdd * $stop}]] \
                TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num $tstop] TMAX tmax_$out_edge \
                MEASURES [join [list [lithe::measure::emit $md] [lithe::measure::emit $mt]] \n] \
                NEXT_TMAX [lithe::deck::next_tmax $out_edge [dict get $mt name] [expr {abs($s_to - $s_from)}]]]]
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
    return [list [dict create id $id text $text] $ms]
}

proc lithe::proc::comb_delay::collect {ctx state} {
    variable quantities
    set def [dict get $ctx def]
    set grid [dict get $def grid]
    set arcs [lithe::design::arcs_of $def combinational]
    if {![llength $arcs]} { return {} }
    # measured values: arc -> quantity -> i1 -> i2 -> value (library units)
    set m {}
    dict for {id entry} [dict get $state measures] {
        lassign $entry ai ms
        set raw [dict get $state outputs $id]
        set values [lithe::measure::parse $raw]
        foreach e $ms {
            lassign $e q i1 i2 meas
            dict set m $ai $q $i1 $i2 [lithe::measure::value $meas $values $raw]
        }
    }
    lassign [lithe::char::delay_template $ctx] tname tgroup
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set pins {}
    set maxtr {}
    set ai 0
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set items [list \
            [lithe::liberty::simple related_pin [dict get $arc related_pin]] \
            [lithe::liberty::simple timing_sense [dict get $arc timing_sense]] \
            [lithe::liberty::simple timing_type [dict get $arc timing_type]]]
        if {[dict get $arc when] ne ""} {
            lappend items [lithe::liberty::simple when [dict get $arc when]] \
                [lithe::liberty::simple sdf_cond [lithe::func::sdf_cond [dict get $arc side]]]
        }
        foreach q $quantities {
            set rows {}
            for {set i 0} {$i < $n1} {incr i} {
                set row {}
                for {set j 0} {$j < $n2} {incr j} { lappend row [dict get $m $ai $q $i $j] }
                lappend rows $row
            }
            lappend items [lithe::liberty::table $q $tname [dict get $grid index_1] [dict get $grid index_2] $rows]
            if {[string match *transition $q]} { dict lappend maxtr $pin {*}[concat {*}$rows] }
        }
        dict lappend pins $pin [lithe::liberty::group_item timing {} $items]
        incr ai
    }
    return [dict create templates [dict create $tname $tgroup] pins $pins \
        limits [lithe::char::output_limits $grid $maxtr]]
}

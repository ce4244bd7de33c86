# Delay tables of one cell at one condition: what comb_delay and
# latch_delay share.  Both plan one deck per arc and index_1 row (the
# procedure's row_deck builds it, with its measures {quantity i1 i2
# measure}) and collect four tables per arc, cell_rise, rise_transition,
# cell_fall and fall_transition, on the cell's grid, after the timing
# group's own leading items (related_pin, timing_sense, timing_type, when).
package provide lithe::delaytab 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::design
package require lithe::limits
package require lithe::measure
package require lithe::thresholds
package require lithe::cond
package require lithe::recipe

namespace eval lithe::delaytab {
    namespace import ::lithe::cmdargs::lithe_error
    variable quantities {cell_rise rise_transition cell_fall fall_transition}
    # A transient stops once the output is stop_past (of the swing) past its
    # last trip point; its tstop, a bound the stop never comes near, is
    # tail_ns past the input's ramp plus tail_per_max_ns times the load over
    # the cell's largest (a slow input into the largest load takes ~3 ns
    # from the ramp's end at 150 C), or tail_per_pf_ns per pF where the cell
    # gives no largest load
    variable stop_past 0.02
    variable tail_ns 2.0
    variable tail_per_max_ns 6.0
    variable tail_per_pf_ns 8.0
    lithe::recipe::declare [namespace current] {stop_past tail_ns tail_per_max_ns tail_per_pf_ns}
}

# The decks of arcs on the cell's grid, every point checked against the
# cell's limits first; row_deck: command prefix called with ctx arc ai i1
# slew lim units -> a list of {deck measures ?starts?} (a row may take
# more than one deck; starts: the checks of the transients' starting
# levels, lithe::latchstate).  -> {decks state}.
proc lithe::delaytab::plan {ctx state arcs row_deck} {
    if {[dict exists $state outputs] || ![llength $arcs]} { return [list {} $state] }
    set cellname [dict get $ctx cell]
    set def [dict get $ctx def]
    set grid [dict get $def grid]
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    lithe::limits::check_grid $cellname [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]
    set decks {}
    set ai 0
    foreach arc $arcs {
        set lim [lithe::limits::cell_limits [dict get $def kit] [dict get $ctx header] \
            [dict get $arc related_pin] [dict get $arc pin]]
        set i1 0
        foreach slew [dict get $grid index_1] {
            set i2 0
            foreach load [dict get $grid index_2] {
                lithe::limits::check_point $cellname "[dict get $arc related_pin]->[dict get $arc pin]" $i1 $i2 $slew $load $lim
                incr i2
            }
            foreach r [{*}$row_deck $ctx $arc $ai $i1 $slew $lim $units] {
                lassign $r d ms starts
                lappend decks $d
                dict set state measures [dict get $d id] [list $ai $ms]
                if {[llength $starts]} { dict set state starts [dict get $d id] $starts }
            }
            incr i1
        }
        incr ai
    }
    return [list $decks $state]
}

# One point's transient: its input edge on node in_node crossing the
# input trip point at the start of a ramp that lasts tramp (ns) from t0,
# the output pin going out_edge into load (library units, maxload the
# cell's largest or "").  -> dict md mt (the delay and transition measures,
# named like cr_I1_I2), entries (their {quantity i1 i2 measure}), stop (the
# output's level, a fraction of VDD, past which the transient ends once the
# input's ramp has ended at ramp_end, ns) and tstop (ns).
proc lithe::delaytab::point {ctx units what i1 i2 in_node in_edge pin out_edge t0 tramp load maxload} {
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    set cu [dict get $units cap]
    lassign [lithe::thresholds::slew_levels $thr $out_edge] s_from s_to
    variable stop_past
    variable tail_ns
    variable tail_per_max_ns
    variable tail_per_pf_ns
    # the transient ends past the output's last trip point: the slow tail
    # of a heavy load is not simulated
    set stop [expr {$out_edge eq "rise" ? $s_to + $stop_past : $s_to - $stop_past}]
    set tail [expr {$maxload ne "" && $maxload > 0 ? $tail_ns + $tail_per_max_ns * $load / $maxload : $tail_ns + $tail_per_pf_ns * $load * $cu / 1e-12}]
    set dq cell_$out_edge
    set sq ${out_edge}_transition
    set md [lithe::measure::trig_targ [mname $dq $i1 $i2] \
        [list v($in_node) [expr {$vdd * [dict get $thr in_$in_edge]}] $in_edge] \
        [list v($pin) [expr {$vdd * [dict get $thr out_$out_edge]}] $out_edge] \
        [expr {1.0 / [dict get $units time]}] \
        [dict replace $what edge "output $out_edge ($dq)"]]
    set mt [lithe::measure::trig_targ [mname $sq $i1 $i2] \
        [list v($pin) [expr {$vdd * $s_from}] $out_edge] \
        [list v($pin) [expr {$vdd * $s_to}] $out_edge] \
        [expr {1.0 / [dict get $units time] / [dict get $thr derate]}] \
        [dict replace $what edge "output $out_edge ($sq)"]]
    return [dict create md $md mt $mt entries [list [list $dq $i1 $i2 $md] [list $sq $i1 $i2 $mt]] \
        stop $stop ramp_end [expr {$t0 + $tramp}] tstop [expr {$t0 + $tramp + $tail}] swing [expr {abs($s_to - $s_from)}]]
}

# The measure name of a quantity at a grid point.
proc lithe::delaytab::mname {q i1 i2} {
    return [dict get {cell_rise cr cell_fall cf rise_transition rt fall_transition ft} $q]_${i1}_$i2
}

# The timing groups of arcs from the measured values; header: command
# prefix called with an arc -> its leading Liberty items.  -> a
# contribution (templates, pins, limits).
proc lithe::delaytab::collect {ctx state arcs header} {
    variable quantities
    if {![llength $arcs]} { return {} }
    set grid [dict get $ctx def grid]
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
    lassign [template $ctx] tname tgroup
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set pins {}
    set maxtr {}
    set ai 0
    foreach arc $arcs {
        set pin [dict get $arc pin]
        set items [{*}$header $arc]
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
        limits [output_limits $grid $maxtr]]
}

# The table template for the cell's grid: the kit's delay template when the
# grid has its size, else one named for the size (del_1_13_7) with the
# kit's variables.  {name group}.
proc lithe::delaytab::template {ctx} {
    set grid [dict get $ctx def grid]
    set tab [lithe::design::kit_delay_table [dict get $ctx def kit]]
    set kt {}
    if {$tab ne {}} {
        set kt [lithe::liberty::group [dict get $ctx header] lu_table_template [lindex [dict get $tab args] 0]]
    }
    if {$kt eq {}} {
        lithe_error 5102 "cell [dict get $ctx cell]: the kit gives no delay table template to follow"
    }
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set kname [lindex [dict get $kt args] 0]
    set name [expr {[regexp {^(.*_)\d+_\d+$} $kname -> stem] ? "$stem${n1}_$n2" : "${kname}_${n1}_$n2"}]
    set seq {apply {{n} { set l {}; for {set i 1} {$i <= $n} {incr i} { lappend l $i }; join $l {, } }}}
    set g [dict create type lu_table_template args [list $name] items [list \
        [lithe::liberty::simple variable_1 [lithe::liberty::attr $kt variable_1]] \
        [lithe::liberty::simple variable_2 [lithe::liberty::attr $kt variable_2]] \
        [lithe::liberty::complex index_1 [{*}$seq $n1]] \
        [lithe::liberty::complex index_2 [{*}$seq $n2]]]]
    return [list $name $g]
}

# The limits of output pins from a procedure's tables: max_capacitance the
# grid's largest load, max_transition the largest transition in them.
# maxtr: pin -> transitions.  -> pin -> {attr value}; libwrite takes the
# largest over the procedures.
proc lithe::delaytab::output_limits {grid maxtr} {
    set out {}
    dict for {pin trs} $maxtr {
        dict set out $pin [dict create max_capacitance [lindex [dict get $grid index_2] end] \
            max_transition [tcl::mathfunc::max {*}$trs]]
    }
    return $out
}


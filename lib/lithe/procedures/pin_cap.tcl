# Pin capacitance: capacitance, rise_capacitance and fall_capacitance of
# every input pin.  The figure is the charge drawn through the pin while its
# input ramp lasts (from the ramp's start to its end), over VDD, averaged
# over the kit's own grid of the cell (every input transition of its
# index_1 into every load of its index_2 on the outputs; a refined grid does
# not change it), with the other inputs at a non-masking state of the pin:
# the Miller charge the output's switching pulls through the pin within the
# ramp counts, as it does for the driver.  capacitance is the mean of the
# rise and fall figures.  One deck per pin.  A latch's enable opening it
# (the enable's side state holds data at D) finds the latch settled and
# holding !D (lithe::latchstate: the deck's .nodeset, from a first round's
# state deck): Q switches, as the outputs of the combinational cells do;
# closing it switches nothing.
package provide lithe::proc::pin_cap 0.1
package require lithe::char
package require lithe::deck
package require lithe::measure
package require lithe::thresholds
package require lithe::cond
package require lithe::func
package require lithe::latchstate
package require lithe::recipe

namespace eval lithe::proc::pin_cap {
    namespace import ::lithe::cmdargs::lithe_error
    lithe::char::register pin_cap [namespace current]::plan [namespace current]::collect
    # the transient runs tail_ns past the input's ramp; its largest step is
    # step_share of the ramp, between step_min_ns and step_max_ns (step)
    variable tail_ns 0.005
    variable step_share 100.0
    variable step_min_ns 0.001
    variable step_max_ns 0.01
    lithe::recipe::declare [namespace current] {tail_ns step_share step_min_ns step_max_ns}
}

# The levels of the other inputs while pin switches: the side state of an
# arc from the pin, else the first non-masking state of an output's
# function in the pin, else all low.
proc lithe::proc::pin_cap::side_state {def pin} {
    foreach arc [lithe::design::arcs_of $def combinational] {
        if {[dict get $arc related_pin] eq $pin} { return [dict get $arc side] }
    }
    set kitcell [dict get $def kit]
    set inputs [lithe::design::pins $kitcell input]
    foreach o [lithe::design::pins $kitcell output] {
        set f [lithe::design::output_function $kitcell $o]
        if {$f eq ""} continue
        set s [lithe::func::sensitizing $f $pin $inputs]
        if {[llength $s]} { return [lindex $s 0] }
    }
    set out {}
    foreach p $inputs { if {$p ne $pin} { dict set out $p 0 } }
    return $out
}

# The kit's own indices of the cell's delay tables.
proc lithe::proc::pin_cap::kit_grid {ctx} {
    set tab [lithe::design::kit_delay_table [dict get $ctx def kit]]
    if {$tab eq {}} {
        lithe_error 4315 "cell [dict get $ctx cell]: the kit has no delay table whose grid the pin capacitance could be averaged over"
    }
    return [dict create index_1 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]] \
        index_2 [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
}

# A latch cell's pins as latchstate's steps take them (an arc's latch).
proc lithe::proc::pin_cap::latch_arc {ctx} {
    set kc [dict get $ctx def kit]
    if {[lithe::design::latch $kc] eq {}} { return {} }
    return [dict create latch [lithe::design::latch_pins [dict get $ctx cell] $kc]]
}

proc lithe::proc::pin_cap::plan {ctx state} {
    set larc [latch_arc $ctx]
    if {$larc ne {}} {
        # round 1 of a latch cell: its loop nodes' levels
        lassign [lithe::latchstate::prepare $ctx [list $larc] pin_cap $state] decks state
        if {[llength $decks]} { return [list $decks $state] }
    }
    if {[dict exists $state outputs]} { return [list {} $state] }
    set def [dict get $ctx def]
    set decks {}
    foreach pin [lithe::design::pins [dict get $def kit] input] {
        lassign [pin_deck $ctx $pin $larc [expr {[dict exists $state levels] ? [lindex [dict get $state levels] 0] : {}}]] d ms starts
        lappend decks $d
        dict set state measures [dict get $d id] [list $pin $ms]
        if {[llength $starts]} { dict set state starts [dict get $d id] $starts }
    }
    return [list $decks $state]
}

proc lithe::proc::pin_cap::pin_deck {ctx pin larc levels} {
    set def [dict get $ctx def]
    set net [dict get $def net]
    set cond [dict get $ctx cond]
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd $cond]
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    set tu [expr {[dict get $units time] / 1e-9}]
    set cu [dict get $units cap]
    set outs [lithe::design::pins [dict get $def kit] output]
    set side [side_state $def $pin]
    set note [expr {[dict size $side] ? [lithe::func::when_string $side] : "(none)"}]
    set grid [kit_grid $ctx]
    # a latch's enable: its opening edge starts from the settled state,
    # the latch closed and holding !D (the deck's .nodeset)
    set nodeset ""
    set open ""
    if {$larc ne {} && [dict get $larc latch enable] eq $pin} {
        set d [dict get $larc latch data_in]
        set dv [dict get $side $d]
        set open [expr {[dict get $larc latch active] ? "rise" : "fall"}]
        set nodeset [lithe::latchstate::nodeset $ctx $levels [expr {!$dv}]]
        append note "; the latch holds [expr {$dv ? "!$d" : $d}], settled, when the $open edge opens it"
    }
    set blocks {}
    set ms {}
    set starts {}
    set i1 0
    foreach slew [dict get $grid index_1] {
        set i2 0
        foreach load [dict get $grid index_2] {
            foreach edge {rise fall} {
                set tramp [expr {[lithe::thresholds::ramp $thr $edge $slew] * $tu}]
                lassign [lithe::deck::rails $edge $vdd] v0 v1
                set t0 $lithe::deck::t0_ns
                set pwl [lithe::deck::ramp_pwl $t0 $tramp $v0 $v1]
                set name [string index $edge 0]c_${i1}_$i2
                set st {}
                if {$edge eq $open} {
                    set st [lithe::latchstate::start $ctx $larc $levels [expr {!$dv}] st_$name]
                    lappend starts {*}$st
                }
                set m [lithe::measure::integ $name i(V$pin) [expr {$t0 * 1e-9}] [expr {($t0 + $tramp) * 1e-9}] \
                    [expr {1.0 / $vdd / $cu}] \
                    [dict create cell [dict get $ctx cell] arc "pin $pin" edge "input $edge (charge)" \
                        point "($i1,$i2) slew [lithe::deck::num $slew] ns load [lithe::deck::num $load] pF" \
                        cond "[lithe::cond::temp $cond] C ([lithe::cond::corner $cond], $vdd V)"]]
                lappend ms [list $edge $m]
                lappend blocks [lithe::deck::fill pin_cap_point.sp [dict create \
                    I1 $i1 I2 $i2 SLEW [lithe::deck::num $slew] LOAD [lithe::deck::num $load] \
                    PIN $pin EDGE $edge VSRC V$pin \
                    ALTER_LOADS [join [lmap o $outs { format "alter CLOAD_%s %s" $o [lithe::deck::num [expr {$load * $cu}]] }] \n] \
                    PWL $pwl \
                    TSTEP $lithe::deck::tstep TSTOP [lithe::deck::num [expr {$t0 + $tramp + $lithe::proc::pin_cap::tail_ns}]] \
                    TMAX [lithe::deck::num [step $tramp]] \
                    MEASURES [join [lmap x [concat [list $m] [lmap c $st { lindex $c 0 }]] { lithe::measure::emit $x }] \n]]]
            }
            incr i2
        }
        incr i1
    }
    set load0 [lithe::deck::num [expr {[lindex [dict get $grid index_2] 0] * $cu}]]
    set text [lithe::deck::fill pin_cap.sp [dict create \
        CELL [dict get $ctx cell] PIN $pin \
        SIDE_NOTE $note \
        NETLIST_MODE [dict get $net mode] COND [lithe::cond::key $cond] \
        EXTRAPOLATION [lithe::deck::extrapolation_note [lithe::cond::extrapolated $cond]] \
        NPOINTS [expr {[llength [dict get $grid index_1]] * [llength [dict get $grid index_2]]}] \
        UNITS "library units: time [dict get $units time] s, capacitance [dict get $units cap] F" \
        MODELS [dict get $ctx models] NETLIST [dict get $net netlist] \
        OPTIONS [dict get $ctx options] TEMP [lithe::cond::temp $cond] \
        SUPPLIES [lithe::deck::supplies [dict get $ctx supplies]] \
        SIDE_INPUTS [lithe::deck::dc_levels $side $vdd] \
        STIMULUS [lithe::deck::ramp_source $pin 0] \
        NODESET [expr {$nodeset ne "" ? $nodeset : "* no .nodeset: every operating point is unique"}] \
        PORTS [join [dict get $net ports]] SUBCKT [dict get $net subckt] \
        LOADS [join [lmap o $outs { format "CLOAD_%s %s 0 %s" $o $o $load0 }] \n] \
        POINTS [join $blocks \n]]]
    set id "[dict get $ctx cell]/$pin/pin_cap/[dict get $net mode]/[lithe::cond::key $cond]"
    return [list [dict create id $id text $text] $ms $starts]
}

# The largest time step (ns) of a transient whose input ramp lasts tramp
# ns: 1/100 of the ramp, between 1 and 10 ps.  The charge is an integral
# over the ramp, which ngspice's truncation-error control resolves at any
# step: against steps of 1 ps every pin of isobufsrc_8, inputiso1n_1 and
# inputisolatch_1 moves by at most 0.02% (25 C), at 2.3 times fewer
# core-seconds.
proc lithe::proc::pin_cap::step {tramp} {
    variable step_share
    variable step_min_ns
    variable step_max_ns
    return [expr {min($step_max_ns, max($step_min_ns, $tramp / $step_share))}]
}

proc lithe::proc::pin_cap::collect {ctx state} {
    lithe::latchstate::check_starts $ctx $state
    set pins {}
    dict for {id entry} [dict get $state measures] {
        lassign $entry pin ms
        set raw [dict get $state outputs $id]
        set values [lithe::measure::parse $raw]
        set sum {rise 0.0 fall 0.0}
        set n {rise 0 fall 0}
        foreach e $ms {
            lassign $e edge m
            dict set sum $edge [expr {[dict get $sum $edge] + [lithe::measure::value $m $values $raw]}]
            dict incr n $edge
        }
        set r [expr {[dict get $sum rise] / [dict get $n rise]}]
        set f [expr {[dict get $sum fall] / [dict get $n fall]}]
        dict set pins $pin [list \
            [lithe::liberty::simple capacitance [lithe::liberty::fmt_num [expr {($r + $f) / 2.0}]]] \
            [lithe::liberty::simple rise_capacitance [lithe::liberty::fmt_num $r]] \
            [lithe::liberty::simple fall_capacitance [lithe::liberty::fmt_num $f]]]
    }
    return [dict create pins $pins]
}

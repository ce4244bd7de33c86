# Minimum pulse width of a latch's enable: the narrowest active pulse
# (between its two delay trip points, both edges of the table's
# transition) that still carries new data through to the output under the
# criterion of lithe::latchprobe: the latch holds !V, data is at V, the
# pulse opens and closes it; the output must settle at V, and reach its
# delay trip point and then its slew trip point at V's rail (80% rising,
# 20% falling on the kit's header) each within the pushout of a wide
# pulse's time to it: an output that barely crosses its delay trip point
# and lingers there has not been carried through.  At every load of
# lithe::latchprobe::loads; the table holds the largest result over V = 1,
# V = 0 and the loads; rise_constraint for an enable active high (a high
# pulse), fall_constraint for one active low.  Found by bisection between
# no pulse (width 0: the edges meet at the trip point) and a pulse that
# stays open 2 ns beyond its ramp.
package provide lithe::proc::min_pulse_width 0.1
package require lithe::char
package require lithe::deck
package require lithe::measure
package require lithe::bisect
package require lithe::latchprobe
package require lithe::latchsearch
package require lithe::cond
package require lithe::latchstate
package require lithe::thresholds
package require lithe::recipe

namespace eval lithe::proc::min_pulse_width {
    namespace import ::lithe::cmdargs::lithe_error
    lithe::char::register min_pulse_width [namespace current]::plan [namespace current]::collect
    # the widest pulse searched stays open open_ns beyond its ramp; the
    # pulse's ramp starts at start_ns; a probe's transient ends end_ns after
    # the settled level is read
    variable open_ns 2.0
    variable start_ns 0.05
    variable end_ns 0.01
    lithe::recipe::declare [namespace current] {open_ns start_ns end_ns}
}

proc lithe::proc::min_pulse_width::arcs {def} {
    return [lithe::design::arcs_of $def min_pulse_width]
}

proc lithe::proc::min_pulse_width::plan {ctx state} {
    set arcs [arcs [dict get $ctx def]]
    if {![llength $arcs]} { return [list {} $state] }
    # round 1: the loop nodes' levels of each arc's latch
    lassign [lithe::latchstate::prepare $ctx $arcs min_pulse_width $state] decks state
    if {[llength $decks]} { return [list $decks $state] }
    if {![dict exists $state items]} {
        lassign [lithe::latchprobe::grid $ctx min_pulse_width] tname tgroup i1s
        set loads [lithe::latchprobe::loads $ctx]
        set refine [lithe::latchprobe::refinements $ctx]
        set items {}
        set ai 0
        foreach arc $arcs {
            set open [expr {[dict get $arc latch active] ? "rise" : "fall"}]
            foreach v {1 0} {
                set i1 0
                foreach sc $i1s {
                    set r [lithe::latchprobe::ramp $ctx $open $sc]
                    lappend items [lithe::latchsearch::item [dict create ai $ai v $v i1 $i1 sc $sc] \
                        [list $ai $v] [list $i1] 0.0 [expr {$r + $lithe::proc::min_pulse_width::open_ns}] 1 $loads $refine [dict get $ctx def grid index_2]]
                    incr i1
                }
            }
            incr ai
        }
        dict set state items $items
        dict set state grid [list $tname $tgroup $i1s]
        dict set state round 0
    }
    return [lithe::latchsearch::rounds $ctx $arcs $state [dict create \
        probe [namespace current]::probe outcome [namespace current]::outcome \
        describe [namespace current]::describe]]
}

proc lithe::proc::min_pulse_width::describe {ctx arc it} {
    return "cell [dict get $ctx cell] arc [dict get $arc related_pin] (min_pulse_width, data [dict get $it v]) point ([dict get $it i1]) transition [dict get $it sc] ns, at [lithe::cond::temp [dict get $ctx cond]] C"
}

# One probe at width w (ns) with load (library units) on the output: the
# latch starts settled, closed and holding !V with data at V (its
# .nodeset), and the pulse's opening ramp starts at 0.05 ns.  A pulse
# narrower than its ramps is a triangle whose edges still cross their trip
# points w apart.
proc lithe::proc::min_pulse_width::probe {ctx arc it w load tag state} {
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    set l [dict get $arc latch]
    set active [dict get $l active]
    set open [expr {$active ? "rise" : "fall"}]
    set close [expr {$active ? "fall" : "rise"}]
    set v [dict get $it v]
    set r [lithe::latchprobe::ramp $ctx $open [dict get $it sc]]
    set rf [lithe::latchprobe::ramp $ctx $close [dict get $it sc]]
    set rs $lithe::proc::min_pulse_width::start_ns
    set fo [expr {$open eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
    set t_open [expr {$rs + $fo * $r}]
    lassign [lithe::deck::ramp_at $close [dict get $thr in_$close] [expr {$t_open + $w}] $rf] fs fe
    set on [expr {$active ? $vdd : 0.0}]
    set off [expr {$vdd - $on}]
    set re [expr {$rs + $r}]
    if {$fs >= $re} {
        set pulse [list $rs $off $re $on $fs $on $fe $off]
    } else {
        # the two ramps meet at their crossing, below the full swing
        set tx [expr {($r * $fs + $rf * $rs + $r * $rf) / ($r + $rf)}]
        set px [expr {($tx - $rs) / $r}]
        if {$px <= 0} {
            set pulse [list $rs $off]
        } else {
            set pulse [list $rs $off $tx [expr {$off + $px * ($on - $off)}] $fe $off]
        }
    }
    set tend [expr {max($fe, $re) + [lithe::latchprobe::settle_at $ctx $load]}]
    set out [dict get $l output]
    set edge [expr {$v ? "rise" : "fall"}]
    set what [lithe::latchprobe::what $ctx "[dict get $arc related_pin] (min_pulse_width)" \
        "([dict get $it i1]) at [format %.5f $w] ns, load $load" "data $v"]
    set levels [lindex [dict get $state levels] [dict get $it ai]]
    set st [lithe::latchstate::start $ctx $arc $levels [expr {!$v}] ${tag}_s]
    set tstop [expr {$tend + $lithe::proc::min_pulse_width::end_ns}]
    set optional [list [lithe::measure::trig_targ ${tag}_d \
            [list v([dict get $l enable]) [expr {$vdd * [dict get $thr in_$open]}] $open] \
            [list v($out) [expr {$vdd * [dict get $thr out_$edge]}] $edge] 1e9 $what] \
            [lithe::measure::trig_targ ${tag}_f \
            [list v([dict get $l enable]) [expr {$vdd * [dict get $thr in_$open]}] $open] \
            [list v($out) [expr {$vdd * [lindex [lithe::thresholds::slew_levels $thr $edge] 1]}] $edge] 1e9 $what] \
            [lithe::latchprobe::settled ${tag}_q $out $tend $what]]
    # where the wide pulse's delay at this load is known, the run ends at
    # the latest time the output may cross its delay trip point if it has
    # not: the delay, from the opening edge's crossing, then fails the
    # pushout; it ends too where the latch has resolved to V after the
    # pulse
    set late [lithe::latchprobe::late_at $t_open [lindex [lithe::latchprobe::ref_of $it $tag] 0] $tstop]
    lassign [lithe::latchprobe::early $ctx $tag $levels $v [expr {max($fe, $re)}] $out "" 0 \
        $late [expr {$vdd * [dict get $thr out_$edge]}] $v $tstop $what] run measures
    return [dict create tag $tag \
        note "pulse [format %.5f $w] ns, transition [dict get $it sc], data $v, load $load" load $load \
        data_pwl [list 0 [expr {$v ? $vdd : 0.0}] 1 [expr {$v ? $vdd : 0.0}]] enable_pwl [concat [list 0 $off] $pulse] \
        nodeset [lithe::latchstate::nodeset $ctx $levels [expr {!$v}]] starts $st \
        tstop $tstop run $run \
        measures [concat $measures [lmap x $st { lindex $x 0 }]] optional $optional]
}

# {pass delays}: the output settles at V, its times to the delay trip
# point and to the slew trip point at V's rail each within the pushout of
# ref's ("" for the wide pulse, which gives ref: delays {to-delay-trip
# to-slew-trip}).  A run that ended before its settled level passed where
# the latch had resolved to V (lithe::latchprobe::passed_early), failed
# where it was late; else error 4328.
proc lithe::proc::min_pulse_width::outcome {ctx arc it tag state ref} {
    lassign [lithe::latchprobe::output $state $tag] raw values
    set v [dict get $it v]
    set what [lithe::latchprobe::what $ctx "[dict get $arc related_pin] (min_pulse_width)" \
        "([dict get $it i1])" "data $v"]
    # the run's end, which every run has
    lithe::measure::value [lithe::measure::extreme ${tag}_t max time 0 0 1e9 $what] $values $raw
    set q [lithe::measure::optional [lithe::latchprobe::settled ${tag}_q [dict get $arc latch output] 0 $what] $values]
    set d [lithe::measure::optional [lithe::measure::trig_targ ${tag}_d {} {} 1e9 $what] $values]
    set f [lithe::measure::optional [lithe::measure::trig_targ ${tag}_f {} {} 1e9 $what] $values]
    # late: failed, whether or not the run went on
    if {$ref ne "" && (![lithe::latchprobe::in_time $d [lindex $ref 0]] || ![lithe::latchprobe::in_time $f [lindex $ref 1]])} {
        return [list 0 [list $d $f]]
    }
    set ok [expr {$ref ne "" || ($d ne "" && $f ne "")}]
    if {$q ne ""} { return [list [expr {$ok && [lithe::latchprobe::holds $ctx $q $v]}] [list $d $f]] }
    set levels [lindex [dict get $state levels] [dict get $it ai]]
    if {[lithe::latchprobe::passed_early $ctx $values $tag $levels $v] eq "pass"} { return [list $ok [list $d $f]] }
    lithe::latchprobe::unended [describe $ctx $arc $it] $tag
}

proc lithe::proc::min_pulse_width::collect {ctx state} {
    set arcs [arcs [dict get $ctx def]]
    if {![llength $arcs]} { return {} }
    lassign [dict get $state grid] tname tgroup i1s
    set val {}
    set rule {}
    foreach it [dict get $state items] {
        set key [list [dict get $it ai] [dict get $it i1]]
        set w [lithe::latchsearch::result $it]
        if {![dict exists $val $key] || $w > [dict get $val $key]} {
            dict set val $key $w
            dict set rule $key [lithe::latchsearch::ruling $it]
        }
    }
    set pins {}
    set ai 0
    foreach arc $arcs {
        set q [expr {[dict get $arc latch active] ? "rise_constraint" : "fall_constraint"}]
        set row {}
        set rrow {}
        for {set i 0} {$i < [llength $i1s]} {incr i} {
            lappend row [dict get $val [list $ai $i]]
            lappend rrow [dict get $rule [list $ai $i]]
        }
        set items [list [lithe::liberty::simple related_pin [dict get $arc related_pin]] \
            [lithe::liberty::simple related_output_pin [dict get $arc latch output]] \
            [lithe::liberty::simple timing_type min_pulse_width] \
            [lithe::liberty::table $q $tname $i1s {} [list $row]] \
            [lithe::latchprobe::ruling_attr $q [list $rrow]]]
        dict lappend pins [dict get $arc pin] [lithe::liberty::group_item timing {} $items]
        incr ai
    }
    return [dict create templates [dict create $tname $tgroup] pins $pins \
        notes [list "setup/hold/min_pulse_width: [lithe::latchprobe::criterion]"] \
        defines [lithe::latchprobe::defines]]
}

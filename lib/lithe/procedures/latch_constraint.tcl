# Latch constraints: setup and hold of the data pin against the enable's
# closing edge (setup_falling/hold_falling for an enable active high),
# rise_constraint (data rising) and fall_constraint (data falling) tables on
# the kit's indices: index_1 the enable's transition, index_2 the data's.
# Each entry is a bisection (lithe::bisect) on the time between the two
# edges' delay trip points, setup s = t(enable) - t(data), hold
# h = t(data) - t(enable), under the criterion of lithe::latchprobe
# (doc/latch-criterion.md), the largest over the loads on the output
# (lithe::latchprobe::loads), searched by lithe::latchsearch.  One deck per
# arc and round holds a probe for every entry and load.
package provide lithe::proc::latch_constraint 0.1
package require lithe::char
package require lithe::deck
package require lithe::measure
package require lithe::bisect
package require lithe::latchprobe
package require lithe::latchsearch
package require lithe::cond
package require lithe::latchstate
package require lithe::recipe

namespace eval lithe::proc::latch_constraint {
    namespace import ::lithe::cmdargs::lithe_error
    variable types {setup_rising setup_falling hold_rising hold_falling}
    lithe::char::register latch_constraint [namespace current]::plan [namespace current]::collect
    # an entry's bracket (bracket): the data's ramp ends far_ns before the
    # enable's starts at one end, starts near_ns after it ends at the other;
    # a probe's earlier ramp starts at start_ns, its transient ends end_ns
    # after the settled level is read
    variable far_ns 1.0
    variable near_ns 0.3
    variable start_ns 0.1
    variable end_ns 0.01
    lithe::recipe::declare [namespace current] {far_ns near_ns start_ns end_ns}
}

proc lithe::proc::latch_constraint::plan {ctx state} {
    variable types
    set arcs [lithe::design::arcs_of [dict get $ctx def] $types]
    if {![llength $arcs]} { return [list {} $state] }
    # round 1: the loop nodes' levels of each arc's latch, which a probe's
    # run ends at where the latch has resolved
    lassign [lithe::latchstate::prepare $ctx $arcs latch_constraint $state] decks state
    if {[llength $decks]} { return [list $decks $state] }
    if {![dict exists $state items]} {
        lassign [lithe::latchprobe::grid $ctx $types] tname tgroup i1s i2s
        set loads [lithe::latchprobe::loads $ctx]
        set refine [lithe::latchprobe::refinements $ctx]
        set items {}
        set ai 0
        foreach arc $arcs {
            set kind [lindex [split [dict get $arc timing_type] _] 0]
            foreach edge {rise fall} {
                set i1 0
                foreach sc $i1s {
                    set i2 0
                    foreach sd $i2s {
                        lassign [bracket $ctx $arc $kind $edge $sc $sd] lo hi
                        # setup compares the data's delay with the relaxed run's,
                        # which the enable's transition does not move (the enable
                        # falls after the output has settled): one per data edge,
                        # data transition and load, shared by the table's column
                        lappend items [lithe::latchsearch::item [dict create ai $ai kind $kind edge $edge \
                            i1 $i1 i2 $i2 sc $sc sd $sd] [list $ai $edge] [list $i1 $i2] $lo $hi \
                            [expr {$kind eq "setup"}] $loads $refine [dict get $ctx def grid index_2] [list $edge $i2]]
                        incr i2
                    }
                    incr i1
                }
            }
            incr ai
        }
        dict set state items $items
        dict set state grid [list $tname $tgroup $i1s $i2s]
        dict set state round 0
    }
    return [lithe::latchsearch::rounds $ctx $arcs $state [dict create \
        probe [namespace current]::probe outcome [namespace current]::outcome \
        describe [namespace current]::describe]]
}

proc lithe::proc::latch_constraint::describe {ctx arc it} {
    set cond [dict get $ctx cond]
    return "cell [dict get $ctx cell] arc [dict get $arc related_pin]->[dict get $arc pin] ([dict get $arc timing_type], data [dict get $it edge]) point ([dict get $it i1],[dict get $it i2]) enable transition [dict get $it sc] ns, data transition [dict get $it sd] ns, at [lithe::cond::temp $cond] C"
}

# The bracket {lo hi} (ns) of an entry: at hi the data's ramp ends 1 ns
# before the enable's starts (setup), or starts 0.3 ns after it ends
# (hold); at lo the other way round.  Width: both ramps + 1.3 ns.
proc lithe::proc::latch_constraint::bracket {ctx arc kind edge sc sd} {
    variable far_ns
    variable near_ns
    set thr [dict get $ctx thr]
    set close [expr {[dict get $arc latch active] ? "fall" : "rise"}]
    set rc [lithe::latchprobe::ramp $ctx $close $sc]
    set rd [lithe::latchprobe::ramp $ctx $edge $sd]
    # the fraction of each ramp before its trip point
    set fc [expr {$close eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
    set fd [expr {$edge eq "rise" ? [dict get $thr in_rise] : 1.0 - [dict get $thr in_fall]}]
    if {$kind eq "setup"} {
        return [list [expr {-((1.0 - $fc) * $rc + $fd * $rd + $near_ns)}] [expr {(1.0 - $fd) * $rd + $fc * $rc + $far_ns}]]
    }
    return [list [expr {-((1.0 - $fd) * $rd + $fc * $rc + $far_ns)}] [expr {(1.0 - $fc) * $rc + $fd * $rd + $near_ns}]]
}

# One probe of an entry at value x (ns) with load (library units) on the
# output: the enable closes the latch, the data moves from !V to V (V = 1
# for a rising data edge) x before (setup) or after (hold) it, the earlier
# ramp starting at 0.1 ns.
proc lithe::proc::latch_constraint::probe {ctx arc it x load tag state} {
    variable start_ns
    variable end_ns
    set thr [dict get $ctx thr]
    set vdd [lithe::cond::vdd [dict get $ctx cond]]
    set l [dict get $arc latch]
    set active [dict get $l active]
    set close [expr {$active ? "fall" : "rise"}]
    set edge [dict get $it edge]
    set v [expr {$edge eq "rise"}]
    set rc [lithe::latchprobe::ramp $ctx $close [dict get $it sc]]
    set rd [lithe::latchprobe::ramp $ctx $edge [dict get $it sd]]
    set td [expr {[dict get $it kind] eq "setup" ? -$x : $x}]
    lassign [lithe::deck::ramp_at $close [dict get $thr in_$close] 0.0 $rc] cs ce
    lassign [lithe::deck::ramp_at $edge [dict get $thr in_$edge] $td $rd] ds de
    set shift [expr {$start_ns - min($cs, $ds)}]
    foreach t {cs ce ds de} { set $t [expr {[set $t] + $shift}] }
    set tend [expr {max($ce, $de) + [lithe::latchprobe::settle_at $ctx $load]}]
    set on [expr {$active ? $vdd : 0.0}]
    set off [expr {$vdd - $on}]
    set vn [expr {$v ? $vdd : 0.0}]
    set vo [expr {$vdd - $vn}]
    set out [dict get $l output]
    set what [lithe::latchprobe::what $ctx "[dict get $arc related_pin]->[dict get $arc pin] ([dict get $arc timing_type])" \
        "([dict get $it i1],[dict get $it i2]) at [format %.5f $x] ns, load $load" "data $edge"]
    set settled [lithe::latchprobe::settled ${tag}_q $out $tend $what]
    set levels [lindex [dict get $state levels] [dict get $it ai]]
    if {[dict get $it kind] eq "setup"} {
        set optional [list [lithe::measure::trig_targ ${tag}_d \
            [list v([dict get $l data_in]) [expr {$vdd * [dict get $thr in_$edge]}] $edge] \
            [list v($out) [expr {$vdd * [dict get $thr out_$edge]}] $edge] 1e9 $what]]
        # where the relaxed delay at this load is known, the run ends at the
        # latest time the output may cross its trip point if it has not: the
        # delay, from the data's crossing, then fails the pushout
        set late [lithe::latchprobe::late_at [expr {$td + $shift}] [lithe::latchprobe::ref_of $it $tag] [expr {$tend + $end_ns}]]
        lassign [lithe::latchprobe::early $ctx $tag $levels $v [expr {max($ce, $de)}] $out "" 0 \
            $late [expr {$vdd * [dict get $thr out_$edge]}] $v [expr {$tend + $end_ns}] $what] run measures
    } else {
        # a hold probe ends where the output leaves the band around the
        # level it holds, after the earlier edge starts: it has failed
        set from [expr {min($cs, $ds)}]
        set fail [lithe::latchprobe::out_of_band $ctx v($out) [expr {!$v}]]
        lassign [lithe::latchprobe::early $ctx $tag $levels [expr {!$v}] [expr {max($ce, $de)}] $out $fail $from \
            "" 0 $v [expr {$tend + $end_ns}] $what] run measures
        set optional [list [lithe::measure::when ${tag}_e v($out) [lindex $fail 2] [expr {$v ? "rise" : "fall"}] 1 [expr {$from * 1e-9}] 1e9 $what] \
            [lithe::measure::extreme ${tag}_x [expr {$v ? "max" : "min"}] v($out) [expr {$from * 1e-9}] [expr {$tend * 1e-9}] 1.0 $what]]
    }
    lappend optional $settled
    return [dict create tag $tag \
        note "[dict get $it kind] [format %.5f $x] ns, data $edge, enable transition [dict get $it sc], data transition [dict get $it sd], load $load" load $load \
        data_pwl [list 0 $vo $ds $vo $de $vn] enable_pwl [list 0 $on $cs $on $ce $off] \
        tstop [expr {$tend + $end_ns}] measures $measures optional $optional run $run]
}

# A probe's verdict, from the output of the deck that held it: {pass
# delay}.  Setup: the output settles at the new level and its delay is
# within the pushout of ref ("" for the relaxed run itself, which gives
# ref).  Hold: the output never leaves the old level's band.  A run that
# ended before its settled level passed where the latch had resolved to
# the level it must end at (lithe::latchprobe::passed_early), failed
# where it was late or left the band; else error 4328.
proc lithe::proc::latch_constraint::outcome {ctx arc it tag state ref} {
    lassign [lithe::latchprobe::output $state $tag] raw values
    set v [expr {[dict get $it edge] eq "rise"}]
    set out [dict get $arc latch output]
    set what [lithe::latchprobe::what $ctx "[dict get $arc related_pin]->[dict get $arc pin] ([dict get $arc timing_type])" \
        "([dict get $it i1],[dict get $it i2])" "data [dict get $it edge]"]
    # the run's end, which every run has
    lithe::measure::value [lithe::measure::extreme ${tag}_t max time 0 0 1e9 $what] $values $raw
    set q [lithe::measure::optional [lithe::latchprobe::settled ${tag}_q $out 0 $what] $values]
    set levels [lindex [dict get $state levels] [dict get $it ai]]
    if {[dict get $it kind] eq "setup"} {
        set d [lithe::measure::optional [lithe::measure::trig_targ ${tag}_d {} {} 1e9 $what] $values]
        # late: failed, whether or not the run went on
        if {$ref ne "" && ![lithe::latchprobe::in_time $d $ref]} { return [list 0 $d] }
        set ok [expr {$ref ne "" || $d ne ""}]
        if {$q ne ""} { return [list [expr {$ok && [lithe::latchprobe::holds $ctx $q $v]}] $d] }
        if {[lithe::latchprobe::passed_early $ctx $values $tag $levels $v] eq "pass"} { return [list $ok $d] }
        lithe::latchprobe::unended [describe $ctx $arc $it] $tag
    }
    # out of the band: failed, and the run ended there
    if {[lithe::measure::optional [lithe::measure::when ${tag}_e v($out) 0 rise 1 0 1e9 $what] $values] ne ""} {
        return [list 0 ""]
    }
    if {$q ne ""} {
        set x [lithe::measure::value [lithe::measure::extreme ${tag}_x max v($out) 0 0 1.0 $what] $values $raw]
        return [list [expr {[lithe::latchprobe::holds $ctx $q [expr {!$v}]] && [lithe::latchprobe::holds $ctx $x [expr {!$v}]]}] ""]
    }
    if {[lithe::latchprobe::passed_early $ctx $values $tag $levels [expr {!$v}]] eq "pass"} { return [list 1 ""] }
    lithe::latchprobe::unended [describe $ctx $arc $it] $tag
}

proc lithe::proc::latch_constraint::collect {ctx state} {
    variable types
    set arcs [lithe::design::arcs_of [dict get $ctx def] $types]
    if {![llength $arcs]} { return {} }
    lassign [dict get $state grid] tname tgroup i1s i2s
    set val {}
    set rule {}
    foreach it [dict get $state items] {
        dict set val [dict get $it ai] [dict get $it edge] [dict get $it i1] [dict get $it i2] \
            [lithe::latchsearch::result $it]
        dict set rule [dict get $it ai] [dict get $it edge] [dict get $it i1] [dict get $it i2] \
            [lithe::latchsearch::ruling $it]
    }
    set pins {}
    set ai 0
    foreach arc $arcs {
        set items [list [lithe::liberty::simple related_pin [dict get $arc related_pin]] \
            [lithe::liberty::simple timing_type [dict get $arc timing_type]]]
        set rulings {}
        foreach edge {rise fall} {
            set rows {}
            set rrows {}
            for {set i 0} {$i < [llength $i1s]} {incr i} {
                set row {}
                set rrow {}
                for {set j 0} {$j < [llength $i2s]} {incr j} {
                    lappend row [dict get $val $ai $edge $i $j]
                    lappend rrow [dict get $rule $ai $edge $i $j]
                }
                lappend rows $row
                lappend rrows $rrow
            }
            lappend items [lithe::liberty::table ${edge}_constraint $tname $i1s $i2s $rows]
            lappend rulings [lithe::latchprobe::ruling_attr ${edge}_constraint $rrows]
        }
        lappend items {*}$rulings
        dict lappend pins [dict get $arc pin] [lithe::liberty::group_item timing {} $items]
        incr ai
    }
    return [dict create templates [dict create $tname $tgroup] pins $pins \
        notes [list "setup/hold/min_pulse_width: [lithe::latchprobe::criterion]"] \
        defines [lithe::latchprobe::defines]]
}

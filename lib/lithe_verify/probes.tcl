# The verifier's probes of a latch's constraints (doc/latch-criterion.md):
# for each entry and unseen point checked, a run at the value minus the
# margin and runs at the value plus it, with the relaxed runs setup and
# min_pulse_width compare their delay with; the first round's plan (an
# entry's value + margin at the delay grid's loads and its ruling one, an
# unseen point's at the loads ruling the entries around it; the entries'
# second round, around the load closest to failing, is
# lithe_verify::probeloads'), their values once run (their decks are
# lithe_verify::probedecks'), and the criterion's verdict on each run.
package provide lithe_verify::probes 0.1
package require lithe::cmdargs
package require lithe::measure
package require lithe_verify::gates
package require lithe_verify::latchstim
package require lithe_verify::loops

namespace eval lithe_verify::probes {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::latchstim::*
}

# The first round's probes of one constraint arc: per point checked its
# runs at value - margin (lo) at the load that rules it (at an unseen
# point those of the entries around it) and at value + margin (hi): an
# entry's at every index_2 of the cell's delay tables up to the output's
# max_capacitance and at the ruling one, an unseen point's at the loads
# ruling the entries around it alone (its figure is the grid's bilinear
# interpolation between them; where each entry's value peaks over Q's
# load is the entries' to establish, at the grid's loads and in their
# second round), for V by the table (setup, hold) or both V
# (min_pulse_width), plus the relaxed runs at each load; the
# table's entries (probes p<k>) and its unseen points (u<k>) apart, each
# set with its own relaxed runs, so that each set's decks stand alone.  An
# entry's second round (lithe_verify::probeloads) adds value + margin
# runs between the grid's loads around the one closest to failing.  ->
# dict entries unseen probes names relaxed; an entry or unseen point {q i
# j value tag ruling margin lo hi runs {lo {name ...} hi {name ...}}}, a
# probe name -> {kind V role load stim target held relaxed}, names
# {entries {name ...} unseen {name ...}}, relaxed {entries {key name}
# unseen {key name}} (the relaxed runs by {V transition load}).
proc lithe_verify::probes::plan {info cellname con L} {
    set kind [kind $info $cellname $con]
    set pts {}
    foreach e [entries $info $cellname $con] {
        lassign $e q i j value ruling
        lappend pts [list $q [point_tag $con $i $j] {*}[slews $con $i $j] $value $i $j [list $ruling]]
    }
    set probes {}
    set names {}
    set sets {}
    set relaxed {}
    foreach {which prefix points at} [list entries p $pts [dict get $L grid] unseen u [unseen_points $info $cellname $con] {}] {
        set n0 [dict size $probes]
        set rx {}
        dict set sets $which [plan_points $info $cellname $con $L $kind $prefix $points $at probes rx]
        dict set names $which [lrange [dict keys $probes] $n0 end]
        dict set relaxed $which $rx
    }
    return [dict create kind $kind arc [arc_name $con] timing_type [dict get $con timing_type] \
        entries [dict get $sets entries] unseen [dict get $sets unseen] probes $probes names $names relaxed $relaxed]
}

# The probes of a list of points {q tag s1 s2 value i j ruling}, named
# prefix<k> and added to the caller's probes, value + margin at the loads
# at (library units) and the ruling ones; the relaxed runs by key in the
# caller's relaxed.  -> the points as plan gives them.
proc lithe_verify::probes::plan_points {info cellname con L kind prefix points at probesvar relaxedvar} {
    set margin_bound $lithe_verify::gates::margin_bound
    set margin_floor $lithe_verify::gates::margin_floor
    upvar 1 $probesvar probes $relaxedvar relaxed
    set floor [expr {$margin_floor / [dict get $info units time]}]
    set out {}
    set k 0
    foreach pt $points {
        lassign $pt q tag s1 s2 value i j ruling
        # + margin at the loads given and at the ruling ones, where the
        # value peaks
        set ends [lsort -real -unique [concat $at $ruling]]
        if {$kind eq "mpw"} {
            if {$q ne "rise_constraint"} {
                lithe_error 6407 "verify [dict get $info name]: cell $cellname pin [dict get $con pin]: min_pulse_width $q (a low pulse) has no criterion in doc/latch-criterion.md"
            }
        }
        set p [lithe_verify::gates::constraint_probes $value $margin_bound $floor]
        set e [dict create q $q i $i j $j s1 $s1 s2 $s2 value $value tag $tag ruling $ruling \
            margin [dict get $p margin] lo [dict get $p lo] hi [dict get $p hi] runs {lo {} hi {}}]
        foreach role {lo hi} loads [list $ruling $ends] {
            set e [add_runs $info $kind $L $e $role $loads $prefix k probes relaxed]
        }
        lappend out $e
    }
    return $out
}

# A point's runs of role (lo, hi) at loads (library units) added to its
# runs, each probe named prefix<k> (k the caller's counter) in the
# caller's probes, with the relaxed run each needs (setup: one per data
# value, data transition and load, the enable falling after the output
# has settled so that its transition does not move the delay; pulse
# width: per value, transition and load), taken from the caller's
# relaxed where one with its key exists.  -> the point.
proc lithe_verify::probes::add_runs {info kind L e role loads prefix kvar probesvar relaxedvar} {
    upvar 1 $kvar k $probesvar probes $relaxedvar relaxed
    set q [dict get $e q]
    set s1 [dict get $e s1]
    set s2 [dict get $e s2]
    set vs [expr {$kind eq "mpw" ? {1 0} : ($q eq "rise_constraint" ? 1 : 0)}]
    set names [dict get $e runs $role]
    foreach load $loads {
        foreach V $vs {
            set rname ""
            if {$kind ne "hold"} {
                set rk [expr {$kind eq "setup" ? [list $V $s2 $load] : [list $V $s1 $load]}]
                if {![dict exists $relaxed $rk]} {
                    set rname $prefix$k
                    incr k
                    dict set relaxed $rk $rname
                    dict set probes $rname [probe $info $kind $V $s1 $s2 0 relaxed $L $load ""]
                }
                set rname [dict get $relaxed $rk]
            }
            set name $prefix$k
            incr k
            dict set probes $name [probe $info $kind $V $s1 $s2 [dict get $e $role] $role $L $load $rname]
            lappend names $name
        }
    }
    return [dict set e runs $role $names]
}

# One probe: its stimulus, the load on Q (library units), Q's level it
# must reach (target, for setup and pulse width) or keep (held, for hold,
# and Q's level when the probe's first edge starts), and its relaxed run.
# Every probe starts with the latch holding !V: setup and hold transparent
# with D at !V (a unique operating point), pulse width closed with D at V
# and the stored value set by .ic (key ic 1).
proc lithe_verify::probes::probe {info kind V s1 s2 x role L load rname} {
    set load_f [expr {$load * [dict get $info units cap]}]
    if {$kind eq "mpw"} {
        set stim [mpw_stim $info $V $s1 $x $role $load_f]
    } else {
        set stim [setup_hold_stim $info $kind $V $s1 $s2 $x $role $load_f]
    }
    set vdd [dict get $info vdd]
    return [dict create kind $kind V $V role $role load $load stim $stim relaxed $rname ic [expr {$kind eq "mpw"}] \
        target [expr {[dict get $L qlevel $V] * $vdd}] held [expr {[dict get $L qlevel [expr {!$V}]] * $vdd}]]
}

# The runs' values into spice (simulate's result): per library
# constraints {cellname {ci {plan P values {probe {tq qe qmin qmax}}}}}.
# A missing measure is error 6408; a probe that does not start from the
# state it was built for (Q or a loop node of the latch more than 1% of
# VDD from its level when the first edge starts), 6411; a relaxed run that
# does not bring the output to its level, 6409 (the deck cannot judge the
# criterion).
proc lithe_verify::probes::collect {infos vs outs spice} {
    set level $lithe_verify::gates::level
    set byid {}
    foreach info $infos { dict set byid [dict get $info path] $info }
    set raw {}
    dict for {id where} [dict get $vs cons] {
        lassign $where lp cellname ci
        set vals [lithe::measure::parse [dict get $outs $id]]
        dict for {k v} $vals { dict set raw $lp $cellname $ci $k $v }
    }
    dict for {lp per} [dict get $vs plans] {
        set info [dict get $byid $lp]
        set vdd [dict get $info vdd]
        dict for {cellname cons} $per {
            dict for {ci plan} $cons {
                set values {}
                set reused [expr {[dict exists $plan reused] ? [dict get $plan reused] : {}}]
                dict for {name p} [dict get $plan probes] {
                    # a probe the first rounds ran: their values, its
                    # starting levels checked there
                    if {[dict exists $reused $name]} {
                        dict set values $name [dict get $reused $name]
                        continue
                    }
                    # where the probe starts: Q and the loop nodes at the
                    # levels of the stored !V when its first edge starts
                    set t [dict get $p stim from]
                    lassign [lithe_verify::loops::measures [dict get $plan loops] [expr {![dict get $p V]}] $vdd $name $t] - start
                    set start [linsert $start 0 [list ${name}_q0 [dict get $p held] [dict get $plan latch out]]]
                    foreach l $start {
                        lassign $l m v node
                        if {![dict exists $raw $lp $cellname $ci $m]} {
                            lithe_error 6412 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: measure $m of its starting level failed"
                        }
                        set got [dict get $raw $lp $cellname $ci $m]
                        if {abs($got - $v) > 0.01 * $vdd} {
                            lithe_error 6411 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: [expr {$node eq [dict get $plan latch out] ? "the output" : "the latch's loop node"}] $node at [format %.3f $got] V, not [format %.2f $v] V, when the first edge starts"
                        }
                    }
                    # a run that ended before its settled level (its pass
                    # or fail stop, lithe_verify::probedecks::ends): the
                    # output where it ended stands for the settled level,
                    # its extremes are those up to there, and a hold probe
                    # needs no crossing
                    set need {te tq tf qe qmin qmax}
                    if {![dict exists $raw $lp $cellname $ci ${name}_qe] && [dict exists $raw $lp $cellname $ci ${name}_qz]} {
                        dict set raw $lp $cellname $ci ${name}_qe [dict get $raw $lp $cellname $ci ${name}_qz]
                        if {[dict get $p kind] eq "hold"} { set need {te qe qmin qmax} }
                    }
                    foreach m $need {
                        if {![dict exists $raw $lp $cellname $ci ${name}_$m]} {
                            lithe_error 6408 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] probe $name ([dict get $p stim note]) at [dict get $info temp] C: measure ${name}_$m failed"
                        }
                        dict set values $name $m [dict get $raw $lp $cellname $ci ${name}_$m]
                    }
                    if {[dict get $p role] eq "relaxed"} {
                        set qe [dict get $values $name qe]
                        if {abs($qe - [dict get $p target]) > $level * $vdd} {
                            lithe_error 6409 "verify [dict get $info name]: cell $cellname [dict get $plan timing_type] [dict get $plan arc] at [dict get $info temp] C: the relaxed run ([dict get $p stim note]) leaves the output at [format %.3f $qe] V, not within [expr {$level * 100}]% of VDD of [format %.2f [dict get $p target]] V: the deck cannot judge the criterion"
                        }
                    }
                }
                dict set spice $lp constraints $cellname $ci [dict create plan $plan values $values]
            }
        }
    }
    return $spice
}

# The criterion on one probe's values: {ok share delay relaxed final};
# a pulse width's delay to the output's delay trip point and to its slew
# trip point at the new rail each against the relaxed run's (the share the
# larger).
proc lithe_verify::probes::judge {info plan values name} {
    set level $lithe_verify::gates::level
    set pushout $lithe_verify::gates::pushout
    set p [dict get $plan probes $name]
    set v [dict get $values $name]
    set vdd [dict get $info vdd]
    if {[dict get $p kind] eq "hold"} {
        set g [lithe_verify::gates::latch_keep [dict get $v qmin] [dict get $v qmax] [dict get $p held] $vdd $level]
        return [list [dict get $g ok] [dict get $g share] "" "" [dict get $v qe]]
    }
    set delay [expr {[dict get $v tq] - [dict get $p stim tref]}]
    set r [dict get $p relaxed]
    set rdelay [expr {[dict get $values $r tq] - [dict get $plan probes $r stim tref]}]
    set g [lithe_verify::gates::latch_capture [dict get $v qe] [dict get $p target] $vdd $delay $rdelay $level $pushout]
    if {[dict get $p kind] eq "mpw"} {
        set fdelay [expr {[dict get $v tf] - [dict get $p stim tref]}]
        set rfdelay [expr {[dict get $values $r tf] - [dict get $plan probes $r stim tref]}]
        set gf [lithe_verify::gates::latch_capture [dict get $v qe] [dict get $p target] $vdd $fdelay $rfdelay $level $pushout]
        if {[dict get $gf share] > [dict get $g share]} { set g $gf }
    }
    return [list [dict get $g ok] [dict get $g share] $delay $rdelay [dict get $v qe]]
}

# The verifier's probes of a latch's constraints (doc/latch-criterion.md):
# for each entry and unseen point checked, a run at the value minus the
# margin and runs at the value plus it, with the relaxed runs setup and
# min_pulse_width compare their delay with; the first round's plan (value
# + margin at the delay grid's loads and the ruling ones; the entries'
# second round, around the load closest to failing, is
# lithe_verify::probeloads'), the decks for a batch, their values once run,
# and the criterion's verdict on each run.
package provide lithe_verify::probes 0.1
package require lithe::cmdargs
package require lithe::template
package require lithe::measure
package require lithe::thresholds
package require lithe_verify::gates
package require lithe_verify::latchstim
package require lithe_verify::loops
package require lithe_verify::vdeck

namespace eval lithe_verify::probes {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::latchstim::*
    variable dir [file join [file dirname [file normalize [info script]]] templates]
    # largest time step of a probe (s): steps of 0.5, 1 and 2 ps give the
    # same verdicts on the extracted latch at 25 C; 5 ps the same as 2 ps on
    # all 706 probes of every entry and midpoint at -40 and at 150 C (shares
    # within 0.08 wherever one is below 2), at 2.4 times fewer core-seconds.
    # With a load on the output 50 ps more per pF (13.1 ps at 0.162 pF), its
    # edges and settling tail slower (doc/latch-criterion.md)
    variable tmax 5e-12
    variable tmax_load 50.0
}

proc lithe_verify::probes::fill {name fields} {
    variable dir
    return [lithe::template::fill [file join $dir $name] $fields]
}

# The first round's probes of one constraint arc: per point checked its
# runs at value - margin (lo) at the load that rules it (at an unseen
# point those of the entries around it) and at value + margin (hi) at
# every index_2 of the cell's delay tables up to the output's
# max_capacitance and at the ruling ones, for V by the table (setup, hold)
# or both V (min_pulse_width), plus the relaxed runs at each load; the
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
    foreach {which prefix points} [list entries p $pts unseen u [unseen_points $info $cellname $con]] {
        set n0 [dict size $probes]
        set rx {}
        dict set sets $which [plan_points $info $cellname $con $L $kind $prefix $points [dict get $L grid] probes rx]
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

# The probe's block of a deck, and its transient time points.  Its
# starting level is read when its first edge starts: Q and the latch's
# loop nodes (loops, as lithe_verify::loops::prepare gives them) at the
# levels of the stored !V.
proc lithe_verify::probes::probe_block {info L loops name p} {
    set vdd [dict get $info vdd]
    set thr [dict get $info thr]
    set s [dict get $p stim]
    # the output's first crossing toward the level it must reach
    set dir [expr {[dict get $p target] > [dict get $p held] ? "rise" : "fall"}]
    set end [dict get $s settle]
    set gv [expr {($dir eq "rise" ? 2 : -2) * $vdd}]
    set tstop [expr {$end + 10e-12}]
    variable tmax
    variable tmax_load
    lassign [lithe_verify::loops::measures $loops [expr {![dict get $p V]}] $vdd $name [dict get $s from]] lmeas
    set far [lindex [lithe::thresholds::slew_levels $thr $dir] 1]
    set text [fill check_latch_probe.sp [dict create TAG $name NOTE "[dict get $s note]; load [g [dict get $p load]]" LOOP_MEASURES $lmeas \
        LOAD_F [g [expr {[dict get $p load] * [dict get $info units cap]}]] VF [g [expr {$vdd * $far}]] \
        ENABLE_PWL [join [lmap v [dict get $s en] {g $v}]] DATA_PWL [join [lmap v [dict get $s d] {g $v}]] \
        GUARD_PWL [join [lmap v [list 0 0 [expr {$end + 2e-12}] 0 [expr {$end + 3e-12}] $gv] {g $v}]] \
        TSTEP 1p TSTOP [g [expr {$tstop + 50e-12}]] TMAX [g [expr {$tmax + $tmax_load * [dict get $p load] * [dict get $info units cap]}]] TSHORT [g $tstop] N $name VM [g [expr {$vdd * [dict get $thr out_$dir]}]] DIR $dir \
        OUT [dict get $L out] TSETTLE [g $end] TFROM [g [dict get $s from]]]]
    return [list $text [expr {($tstop + 50e-12) / 1e-12}]]
}

# The decks of one set of probes of a constraint arc (the names given, in
# order), apart by starting state: those that start closed by the value
# the latch stores (the decks' .ic differ), the others together; each set
# in as few decks as the verifier's cap on time points allows
# (lithe_verify::vdeck::max_points).
proc lithe_verify::probes::decks {info cellname con L loops net models options plan names} {
    set vdd [dict get $info vdd]
    set groups {}
    foreach name $names {
        set p [dict get $plan probes $name]
        dict lappend groups [expr {[dict get $p ic] ? ![dict get $p V] : ""}] $name
    }
    set parts {}
    dict for {stored members} $groups {
        set blocks {}
        set n 0
        foreach name $members {
            lassign [probe_block $info $L $loops $name [dict get $plan probes $name]] text pts
            if {[llength $blocks] && $n + $pts > $lithe_verify::gates::max_points} {
                lappend parts [list $stored $blocks]
                set blocks {}
                set n 0
            }
            lappend blocks $text
            set n [expr {$n + $pts}]
        }
        if {[llength $blocks]} { lappend parts [list $stored $blocks] }
    }
    set out {}
    foreach part $parts {
        lassign $part stored blocks
        if {$stored eq ""} {
            set state "Every probe starts transparent ([dict get $L enable] high: the operating point is\n* then unique) with [dict get $L data] at the value the latch is to hold first."
            set ic ""
        } else {
            set state "Every probe starts from the settled state before its pulse, the data held long\n* before it: the latch closed, [dict get $L data] at [expr {!$stored}], storing $stored, the operating\n* point with the stored value chosen by .ic on the latch's loop nodes\n* ([join [dict get $loops nodes] {, }]), without uic: solved with them held at\n* their levels, then released."
            set ic [lithe_verify::loops::ic $loops $stored $vdd]
        }
        set text [fill check_latch_deck.sp [dict create TIMING_TYPE [dict get $con timing_type] START $state IC $ic \
            LIBRARY [dict get $info name] CELL $cellname PIN [dict get $con pin] RELATED_PIN [dict get $con related_pin] \
            STATE [dict get $info cells $cellname latch state] DATA [dict get $L data] ENABLE [dict get $L enable] \
            TEMP [g [dict get $info temp]] NETLIST [dict get $net netlist] MODELS $models OPTIONS $options \
            RAILS [lithe_verify::vdeck::rails $info $cellname] VDD [g [dict get $info vdd]] OUT [dict get $L out] \
            LOAD_F [g [expr {[dict get $L light] * [dict get $info units cap]}]] \
            CONNECTIONS [join [dict get $net ports]] SUBCKT [dict get $net subckt] PROBES [join $blocks \n]]]
        lithe_verify::vdeck::check_length "verify [dict get $info name]: cell $cellname [dict get $con timing_type] [arc_name $con]" $text
        lappend out $text
    }
    return $out
}

# Every constraint deck of the libraries, for the verifier's batch: every
# entry and unseen point of every table.
# V: the verifier's record (cells nets/models/mode, options).  -> dict jobs
# {{id text} ...} cons {id {lp cellname ci}} plans {lp {cellname {ci plan}}}.
proc lithe_verify::probes::jobs {V infos} {
    set jobs {}
    set cons {}
    set plans {}
    foreach info $infos {
        set lp [dict get $info path]
        set tag [file rootname [file tail $lp]]
        dict for {cellname cell} [dict get $info cells] {
            if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
            set mode [dict get $V cells $cellname mode]
            set net [dict get $V cells $cellname nets $mode]
            set models [dict get $V cells $cellname models $mode]
            set ci 0
            foreach con [dict get $cell constraints] {
                set L [latch $info $cellname [dict get $con related_output_pin]]
                set loops [lithe_verify::loops::of $net "verify [dict get $info name]: cell $cellname [dict get $con timing_type] [arc_name $con]"]
                set plan [plan $info $cellname $con $L]
                dict set plans $lp $cellname $ci [dict replace $plan latch $L loops $loops]
                # the entries' decks (d<k>) and the unseen points' (u<k>)
                foreach {which dp} {entries d unseen u} {
                    set k 0
                    foreach text [decks $info $cellname $con $L $loops $net $models [dict get $V options] $plan [dict get $plan names $which]] {
                        set id "verify/$tag/$cellname/[dict get $con timing_type]/[arc_name $con]/$dp$k"
                        lappend jobs [list $id $text]
                        dict set cons $id [list $lp $cellname $ci]
                        incr k
                    }
                }
                incr ci
            }
        }
    }
    return [dict create jobs $jobs cons $cons plans $plans]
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
                dict for {name p} [dict get $plan probes] {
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
                    foreach m {tq tf qe qmin qmax} {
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

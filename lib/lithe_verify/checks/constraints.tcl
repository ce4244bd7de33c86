# The latch's constraints by their criterion (doc/latch-criterion.md), from
# the written library alone: for each setup_falling, hold_falling and
# min_pulse_width entry, a run at the tabled value minus max(5% of it,
# 5 ps) must fail the criterion at the load the library says rules the
# entry, and runs at the value plus that margin must pass at every load of
# the cell's delay tables (every index_2 up to the output's
# max_capacitance, and it) and at the ruling one, where the value peaks,
# in a first round; then, in a second round (the registry's more step,
# lithe_verify::probeloads), at the geometric midpoint between the load
# whose run came closest to failing in the first (the largest share) and
# each of its neighbours in the grid, where the value can peak when the
# ruling load the library states is wrong.  The same runs at points the
# tables never saw, in one round (every midpoint between adjacent
# indices, the value there the table's bilinear interpolation, which is
# what OpenSTA uses; value - margin failing at one of the loads that rule
# the entries around it, value + margin passing at each of those loads:
# where each entry peaks over Q's load is the entries' runs' to
# establish): whether the grid is fine enough, a figure apart from the
# entries'.
# Its planted faults: setup and hold swapped, setup's rise and fall
# swapped, min_pulse_width halved, one setup entry moved by 1.5 times its
# margin toward passing (optimistic), one away from it (pessimistic), and
# one by half the margin toward passing (inside).
package provide lithe_verify::check::constraints 0.1
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::latchstim
package require lithe_verify::probes
package require lithe_verify::probedecks
package require lithe_verify::probeloads
package require lithe_verify::plant
package require lithe_verify::conreport

namespace eval lithe_verify::check::constraints {
    namespace import ::lithe_verify::latchstim::*
}

lithe_verify::registry::register constraints {
    order 100
    title "Latch constraints: setup, hold and min_pulse_width against their criterion"
    jobs lithe_verify::check::constraints::jobs
    more lithe_verify::probeloads::more
    collect lithe_verify::check::constraints::collect
    judge lithe_verify::check::constraints::judge
    keys lithe_verify::check::constraints::keys
    figures lithe_verify::check::constraints::figures
    markdown lithe_verify::conreport::markdown
    faults lithe_verify::check::constraints::faults
    points lithe_verify::check::constraints::points
    reuse lithe_verify::probedecks::counts
}

proc lithe_verify::check::constraints::jobs {V infos} {
    set vs [lithe_verify::probedecks::jobs $V $infos]
    return [dict create jobs [dict get $vs jobs] plan $vs]
}

proc lithe_verify::check::constraints::collect {V infos vs outs} {
    return [lithe_verify::probes::collect $infos $vs $outs {}]
}

proc lithe_verify::check::constraints::judge {V info D} {
    return [dict create constraints [check $info $D]]
}

# {constraint CELL ARC QUANTITY TAG:minus|plus} per point whose run at value
# - margin passes (minus: the value is pessimistic) or whose run at value +
# margin fails (plus: it is optimistic).
proc lithe_verify::check::constraints::keys {r} {
    set keys {}
    if {![dict exists $r constraints]} { return $keys }
    dict for {cellname per} [dict get $r constraints] {
        dict for {ci R} $per {
            foreach rows [list [dict get $R entries] [dict get $R unseen entries]] {
                foreach e $rows {
                    set qn [quantity [dict get $R kind] [dict get $e q]]
                    set vd [lithe_verify::gates::constraint_verdict [dict get $e pass_lo] [dict get $e pass_hi]]
                    if {![dict get $vd lo_ok]} { lappend keys [list constraint $cellname [dict get $R arc] $qn [dict get $e tag]:minus] }
                    if {![dict get $vd hi_ok]} { lappend keys [list constraint $cellname [dict get $R arc] $qn [dict get $e tag]:plus] }
                }
            }
        }
    }
    return $keys
}

# Verdicts: per library and constraint arc one for its entries and one for
# its unseen points.
proc lithe_verify::check::constraints::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                set what "[dict get $r name] $cell [dict get $m timing_type] [dict get $m arc]"
                # every entry and midpoint the tables hold checked, none failing
                lappend f [list "constraints $what" [expr {[dict get $m fails] == 0 && [llength [dict get $m entries]] == [dict get $m in_tables]}]]
                if {[dict exists $m unseen]} {
                    set u [dict get $m unseen]
                    lappend f [list "constraints unseen $what" [expr {[dict get $u fails] == 0 && [llength [dict get $u entries]] == [dict get $u in_tables]}]]
                }
            }
        }
    }
    return $f
}

# The points a fault planted on a constraint arc touches (the entries it
# names, or every entry of the tables it names) and how many of them are
# among the probes planned.  -> {touched simulated}
proc lithe_verify::check::constraints::points {V p info D} {
    lassign [dict get $p target] kind cellname where what tags
    # the entries named, without the side a fault is expected on
    set tags [lmap t $tags { lindex [split $t :] 0 }]
    set touched 0
    set run 0
    set ci 0
    foreach con [dict get $info cells $cellname constraints] {
        if {[arc_name $con] eq $where} {
            set kind [lithe_verify::latchstim::kind $info $cellname $con]
            set planned {}
            if {[dict exists $D constraints $cellname $ci]} {
                foreach e [dict get $D constraints $cellname $ci plan entries] {
                    lappend planned [list [dict get $e q] [dict get $e tag]]
                }
            }
            foreach q {rise_constraint fall_constraint} {
                # the tables the fault names (setup_rise, hold_fall, ...)
                if {![dict exists $con tables $q] || [quantity $kind $q] ni $what} continue
                set i 0
                foreach row [dict get $con tables $q] {
                    set j 0
                    foreach v $row {
                        set tag [point_tag $con $i $j]
                        if {$tags eq "" || $tag in $tags} {
                            incr touched
                            if {[list $q $tag] in $planned} { incr run }
                        }
                        incr j
                    }
                    incr i
                }
            }
        }
        incr ci
    }
    return [list $touched $run]
}

# Every checked entry and unseen point of a library's constraint arcs
# against the criterion at value -/+ margin.  -> dict cellname -> ci -> R;
# R: timing_type arc kind grid (the loads of the delay grid every value is
# checked at) entries {{q tag i s1 s2 value ruling margin lo hi
# pass_lo share_lo pass_hi share_hi ok detail} ...} fails n unseen
# {entries {...} fails n} (the unseen points, tags m<i>_<j>, a figure of
# their own); detail a list of {role V load ok share delay relaxed final},
# one per run.
proc lithe_verify::check::constraints::check {info spice} {
    set results {}
    dict for {cellname cell} [dict get $info cells] {
        set ci 0
        foreach con [dict get $cell constraints] {
            # a planted copy: its target's groups alone
            if {![in_scope $info $cellname $con]} { incr ci; continue }
            # how many entries and midpoints the library's tables hold
            lassign [table_points $con] nentries nunseen
            if {![dict exists $spice constraints $cellname $ci]} {
                # no probe planned: nothing of the arc is covered, a failure
                dict set results $cellname $ci [dict create timing_type [dict get $con timing_type] \
                    arc [arc_name $con] kind "" entries {} fails 0 in_tables $nentries \
                    unseen [dict create entries {} fails 0 in_tables $nunseen]]
                incr ci
                continue
            }
            set c [dict get $spice constraints $cellname $ci]
            set plan [dict get $c plan]
            set values [dict get $c values]
            set R [dict create timing_type [dict get $plan timing_type] arc [dict get $plan arc] kind [dict get $plan kind] \
                grid [dict get $plan latch grid]]
            foreach which {entries unseen} {
                lassign [check_points $info $cellname $plan $values $which] rows nf
                if {$which eq "entries"} {
                    dict set R entries $rows
                    dict set R fails $nf
                    dict set R in_tables $nentries
                } else {
                    dict set R unseen [dict create entries $rows fails $nf in_tables $nunseen]
                }
            }
            dict set results $cellname $ci $R
            incr ci
        }
    }
    return $results
}

# The entries of a constraint arc's tables and the midpoints between them:
# {entries midpoints}.
proc lithe_verify::check::constraints::table_points {con} {
    set ne 0
    set nm 0
    foreach q {rise_constraint fall_constraint} {
        if {![dict exists $con tables $q]} continue
        set rows [dict get $con tables $q]
        set n1 [llength $rows]
        set n2 [llength [lindex $rows 0]]
        incr ne [expr {$n1 * $n2}]
        incr nm [expr {$n1 > 1 ? ($n1 - 1) * ($n2 - 1) : $n2 - 1}]
    }
    return [list $ne $nm]
}

# The points of one set of a plan (entries, unseen) judged: {rows fails}.
proc lithe_verify::check::constraints::check_points {info cellname plan values which} {
    set rows {}
    set nf 0
    foreach e [dict get $plan $which] {
        set row [dict create q [dict get $e q] tag [dict get $e tag] i [dict get $e i] s1 [dict get $e s1] s2 [dict get $e s2] \
            value [dict get $e value] ruling [dict get $e ruling] margin [dict get $e margin] lo [dict get $e lo] hi [dict get $e hi]]
        # the second round's: the load closest to failing in the first and
        # the loads run around it
        foreach k {closest second} {
            if {[dict exists $e $k]} { dict set row $k [dict get $e $k] }
        }
        set detail {}
        foreach role {lo hi} {
            set pass 1
            set share -Inf
            foreach name [dict get $e runs $role] {
                set j [lithe_verify::probes::judge $info $plan $values $name]
                if {![lindex $j 0]} { set pass 0 }
                set share [expr {max($share, [lindex $j 1])}]
                lappend detail [list $role [dict get $plan probes $name V] [dict get $plan probes $name load] {*}$j]
            }
            dict set row pass_$role $pass
            dict set row share_$role $share
        }
        set vd [lithe_verify::gates::constraint_verdict [dict get $row pass_lo] [dict get $row pass_hi]]
        dict set row ok [dict get $vd ok]
        dict set row detail $detail
        if {![dict get $vd ok]} { incr nf }
        lappend rows $row
    }
    return [list $rows $nf]
}

# The faults planted on the latch's constraint arcs of the library info
# describes (lithe_verify::plant's shape): setup and hold swapped, setup's
# rise and fall swapped, min_pulse_width halved (each caught), and one
# setup entry moved by a multiple of the margin the verifier applies to
# it (max(5% of it, 5 ps)): near (1.5) times it earlier, optimistic, which
# the run at value + margin must catch on that entry alone (key :plus);
# near times it later, pessimistic, which the run at value - margin must
# catch as such (key :minus); inside (0.5) times it earlier, which must
# raise nothing (the written passing end lies within a final bracket of
# the criterion's edge).  The unseen point of the cell it is a corner of
# moves by a quarter of that (bilinear weight at the centre).
proc lithe_verify::check::constraints::faults {ctx} {
    set info [dict get $ctx target]
    set text [lithe::work::read_file [dict get $info path]]
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
        set by {}
        foreach con [dict get $cell constraints] { dict set by [dict get $con timing_type] $con }
        if {[dict exists $by setup_falling] && [dict exists $by hold_falling]} {
            set su [dict get $by setup_falling]
            set ho [dict get $by hold_falling]
            set rs [lithe_verify::plant::group_range $text $cellname $su]
            set rh [lithe_verify::plant::group_range $text $cellname $ho]
            # the later group first: the earlier one's range stays valid
            set t $text
            set edits {}
            foreach {r from to} [list $rs setup_falling hold_falling $rh hold_falling setup_falling] {
                lappend edits [list [lindex $r 0] [lindex $r 1] $from $to]
            }
            foreach ed [lsort -integer -index 0 -decreasing $edits] {
                lassign $ed a b from to
                set body [string range $t $a $b]
                regsub "(timing_type\\s*:\\s*\"?)$from" $body "\\1$to" body
                set t [string replace $t $a $b $body]
            }
            lappend out [dict create name setup_hold_swapped \
                what "setup_falling's tables of $cellname [arc_name $su] written under hold_falling and hold_falling's under setup_falling" \
                text $t target [list arc $cellname [arc_name $su] {setup_rise setup_fall hold_rise hold_fall}] expect caught]
        }
        if {[dict exists $by setup_falling]} {
            set su [dict get $by setup_falling]
            set r [lithe_verify::plant::group_range $text $cellname $su]
            set body [string map {"rise_constraint (" "fall_constraint (" "fall_constraint (" "rise_constraint ("} [string range $text {*}$r]]
            lappend out [dict create name setup_rise_fall_swapped \
                what "rise_constraint and fall_constraint of $cellname setup_falling [arc_name $su] swapped" \
                text [string replace $text {*}$r $body] \
                target [list arc $cellname [arc_name $su] {setup_rise setup_fall}] expect caught]
        }
        if {[dict exists $by min_pulse_width]} {
            set mp [dict get $by min_pulse_width]
            lappend out [dict create name mpw_halved \
                what "min_pulse_width (rise_constraint) of $cellname pin [dict get $mp pin] halved" \
                text [lithe_verify::plant::edit_table $text [lithe_verify::plant::group_range $text $cellname $mp] rise_constraint {rows {lmap row $rows {lmap v $row {expr {$v * 0.5}}}}}] \
                target [list arc $cellname [arc_name $mp] mpw_rise] expect caught]
        }
        if {[dict exists $by setup_falling]} {
            set su [dict get $by setup_falling]
            set q [expr {[dict exists $su tables rise_constraint] ? "rise_constraint" : "fall_constraint"}]
            set v [lindex [dict get $su tables $q] 0 0]
            set tag [point_tag $su 0 0]
            set m [dict get [lithe_verify::gates::constraint_probes $v $lithe_verify::gates::margin_bound \
                [expr {$lithe_verify::gates::margin_floor / [dict get $info units time]}]] margin]
            set near $lithe_verify::gates::near
            set inside $lithe_verify::gates::inside
            foreach {name k side expect how} [list \
                setup_optimistic -$near plus caught "optimistic: the run at value + margin fails" \
                setup_pessimistic $near minus caught "pessimistic: the run at value - margin passes" \
                setup_inside -$inside "" clean "inside the margin"] {
                set nv [expr {$v + $k * $m}]
                lappend out [dict create name $name \
                    what "setup_falling $q ([string range $tag 1 end]) of $cellname [arc_name $su]: $v -> [format %.6g $nv] ([format %g $k] times its margin [format %.4g $m], $how)" \
                    text [lithe_verify::plant::edit_table $text [lithe_verify::plant::group_range $text $cellname $su] $q [list rows [list lset rows 0 0 $nv]]] \
                    target [list arc $cellname [arc_name $su] [quantity setup $q] [expr {$side eq "" ? $tag : "$tag:$side"}]] expect $expect]
            }
        }
        # the first latch only: one set of faults is enough to prove the check
        break
    }
    return [lmap p $out { dict replace $p info $info }]
}

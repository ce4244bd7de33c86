# The latch's constraints by their criterion (doc/latch-criterion.md), from
# the written library alone: for each setup_falling, hold_falling and
# min_pulse_width entry, a run at the tabled value minus max(5% of it,
# 5 ps) must fail the criterion and a run at the value plus that margin
# must pass.  The same two runs at points the tables never saw (every
# midpoint between adjacent indices, the value there the table's bilinear
# interpolation, which is what OpenSTA uses): whether the grid is fine
# enough, a figure apart from the entries'.  Its planted faults: setup and
# hold swapped, setup's rise and fall swapped, min_pulse_width halved, and
# one setup entry moved inside the margin.
package provide lithe_verify::check::constraints 0.1
package require lithe::work
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::latchstim
package require lithe_verify::probes
package require lithe_verify::plant
package require lithe_verify::fmt

namespace eval lithe_verify::check::constraints {
    namespace import ::lithe_verify::fmt::*
    namespace import ::lithe_verify::latchstim::*
}

lithe_verify::registry::register constraints {
    order 100
    title "Latch constraints: setup, hold and min_pulse_width against their criterion"
    jobs lithe_verify::check::constraints::jobs
    collect lithe_verify::check::constraints::collect
    judge lithe_verify::check::constraints::judge
    keys lithe_verify::check::constraints::keys
    figures lithe_verify::check::constraints::figures
    markdown lithe_verify::check::constraints::markdown
    faults lithe_verify::check::constraints::faults
    points lithe_verify::check::constraints::points
}

proc lithe_verify::check::constraints::jobs {V infos} {
    set vs [lithe_verify::probes::jobs $V $infos]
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
# R: timing_type arc kind entries {{q tag s1 s2 value margin lo hi pass_lo
# share_lo pass_hi share_hi ok detail} ...} fails n unseen {entries {...}
# fails n} (the unseen points, tags m<i>_<j>, a figure of their own).
proc lithe_verify::check::constraints::check {info spice} {
    set results {}
    dict for {cellname cell} [dict get $info cells] {
        set ci 0
        foreach con [dict get $cell constraints] {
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
            set R [dict create timing_type [dict get $plan timing_type] arc [dict get $plan arc] kind [dict get $plan kind]]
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
        set row [dict create q [dict get $e q] tag [dict get $e tag] s1 [dict get $e s1] s2 [dict get $e s2] \
            value [dict get $e value] margin [dict get $e margin] lo [dict get $e lo] hi [dict get $e hi]]
        set detail {}
        foreach role {lo hi} {
            set pass 1
            set share -Inf
            foreach name [dict get $e runs $role] {
                set j [lithe_verify::probes::judge $info $plan $values $name]
                if {![lindex $j 0]} { set pass 0 }
                set share [expr {max($share, [lindex $j 1])}]
                lappend detail [list $role [dict get $plan probes $name V] {*}$j]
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

# The report's section: per library and constraint arc the entries checked,
# how many fail at value - margin and pass at value + margin, the worst of
# each; the same for the unseen points; every point that misses.
proc lithe_verify::check::constraints::markdown {R libs} {
    set margin_bound $lithe_verify::gates::margin_bound
    set margin_floor $lithe_verify::gates::margin_floor
    set level $lithe_verify::gates::level
    set pushout $lithe_verify::gates::pushout
    set settle $lithe_verify::gates::settle
    set any 0
    foreach r $libs { if {[dict exists $r constraints] && [dict size [dict get $r constraints]]} { set any 1 } }
    if {!$any} { return "" }
    set o "The criterion of doc/latch-criterion.md, on the verifier's own decks (a PWL per probe on the enable and the data pin; setup and hold probes start transparent, pulse-width probes from the settled closed latch holding the old value with the data at the new one, the stored value set by .ic on the latch's loop nodes; the smallest load of the cell's delay tables): setup and min_pulse_width pass when Q is within [expr {$level * 100}]% of VDD of its new level [format %g [expr {$settle * 1e9}]] ns after the last ramp and its delay is at most [format %.2f $pushout] times the verifier's relaxed run's; hold passes when Q never moves more than [expr {$level * 100}]% of VDD from the level it holds. For every entry of every table in every library the run at the value minus max([expr {$margin_bound * 100}]%, [format %g [expr {$margin_floor * 1e12}]] ps) must fail and the run at the value plus that margin must pass. Share: the run's worst figure over its bound (> 1 fails); at - margin the smallest (closest to passing) is the worst, at + margin the largest.\n\n"
    set misses {}
    append o [arc_rows $libs entries "entries checked / in the tables" misses]
    append o "\nUnseen points: every midpoint between adjacent indices of each table (both indices; index_1 alone for min_pulse_width), the value there the table's bilinear interpolation on its indices, as OpenSTA computes it; the same two runs at every one of them in every library. It measures whether the grid is fine enough for the criterion between its entries.\n\n"
    append o [arc_rows $libs unseen "midpoints checked / in the tables" misses]
    if {[llength $misses]} {
        append o "\nPoints that miss (pessimistic: the run at - margin passes; optimistic: the run at + margin fails):\n\n"
        foreach x $misses {
            lassign $x r cell m e which
            set why {}
            if {[dict get $e pass_lo]} { lappend why "pessimistic: passes at [format %.4f [dict get $e lo]] (share [fmt_share [dict get $e share_lo]])" }
            if {![dict get $e pass_hi]} { lappend why "optimistic: fails at [format %.4f [dict get $e hi]] (share [fmt_share [dict get $e share_hi]])" }
            set where [expr {$which eq "unseen" ? "unseen point [dict get $e tag] " : ""}]
            append o "- [format %g [dict get $r temp]] C $cell [dict get $m timing_type] [dict get $e q] at $where[point_text $e]: [expr {$which eq "unseen" ? "interpolated " : ""}]value [format %.4f [dict get $e value]], [join $why {; }]\n"
        }
    }
    return $o
}

# The table of one set (entries, unseen) per library and constraint arc;
# the points that miss are added to the caller's misses.
proc lithe_verify::check::constraints::arc_rows {libs which label missesvar} {
    upvar 1 $missesvar misses
    set o "| temperature | cell | constraint | arc | $label | fail at - margin | pass at + margin | worst at - margin | worst at + margin | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                if {$which eq "entries"} {
                    set s $m
                } elseif {[dict exists $m unseen]} {
                    set s [dict get $m unseen]
                } else {
                    continue
                }
                set n [llength [dict get $s entries]]
                set nlo 0
                set nhi 0
                set wlo {}
                set whi {}
                foreach e [dict get $s entries] {
                    if {![dict get $e pass_lo]} { incr nlo }
                    if {[dict get $e pass_hi]} { incr nhi }
                    if {$wlo eq {} || [dict get $e share_lo] < [dict get $wlo share_lo]} { set wlo $e }
                    if {$whi eq {} || [dict get $e share_hi] > [dict get $whi share_hi]} { set whi $e }
                    if {![dict get $e ok]} { lappend misses [list $r $cell $m $e $which] }
                }
                append o "| [format %g [dict get $r temp]] C | $cell | [dict get $m timing_type] | [dict get $m arc] | $n / [dict get $s in_tables] | $nlo/$n | $nhi/$n | [worst_text $wlo lo] | [worst_text $whi hi] | [expr {[dict get $s fails] || $n != [dict get $s in_tables] ? "**FAIL**" : "pass"}] |\n"
            }
        }
    }
    return $o
}

proc lithe_verify::check::constraints::point_text {e} {
    return "([format %g [dict get $e s1]][expr {[dict get $e s2] ne "" ? ", [format %g [dict get $e s2]]" : ""}])"
}

proc lithe_verify::check::constraints::worst_text {e role} {
    if {$e eq {}} { return "-" }
    return "[fmt_share [dict get $e share_$role]] ([lindex [split [dict get $e q] _] 0] at [point_text $e])"
}

# The faults planted on the latch's constraint arcs of the library info
# describes (lithe_verify::plant's shape): setup
# and hold swapped, setup's rise and fall swapped, min_pulse_width halved
# (caught), and one setup entry moved 1 ps toward failing: less than the
# bisection's resolution, inside the margin (clean where the written passing
# end lies within 6 ps of the criterion's edge); the unseen point of the
# cell it is a corner of moves by a quarter of that (bilinear weight at the
# centre), 0.25 ps, and stays clean too.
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
            set nv [expr {$v - 1e-12 / [dict get $info units time]}]
            lappend out [dict create name setup_inside \
                what "setup_falling $q (0,0) of $cellname [arc_name $su]: $v -> [format %.6g $nv] (1 ps earlier, inside the margin)" \
                text [lithe_verify::plant::edit_table $text [lithe_verify::plant::group_range $text $cellname $su] $q [list rows [list lset rows 0 0 $nv]]] \
                target [list arc $cellname [arc_name $su] [quantity setup $q] [point_tag $su 0 0]] expect clean]
        }
        # the first latch only: one set of faults is enough to prove the check
        break
    }
    return [lmap p $out { dict replace $p info $info }]
}

# The report's section of the latch's constraints check
# (lithe_verify::check::constraints): per library and constraint arc the
# entries and the unseen points checked, the load that rules each entry,
# and every point that misses, from the check's judgement alone.
package provide lithe_verify::conreport 0.1
package require lithe_verify::gates
package require lithe_verify::fmt

namespace eval lithe_verify::conreport {
    namespace import ::lithe_verify::fmt::*
}

# The report's section: per library and constraint arc the entries checked,
# how many fail at value - margin and pass at value + margin, the worst of
# each; the same for the unseen points; every point that misses.
proc lithe_verify::conreport::markdown {R libs} {
    set margin_bound $lithe_verify::gates::margin_bound
    set margin_floor $lithe_verify::gates::margin_floor
    set level $lithe_verify::gates::level
    set pushout $lithe_verify::gates::pushout
    set settle $lithe_verify::gates::settle
    set any 0
    foreach r $libs { if {[dict exists $r constraints] && [dict size [dict get $r constraints]]} { set any 1 } }
    if {!$any} { return "" }
    set settle_load $lithe_verify::gates::settle_load
    set o "The criterion of doc/latch-criterion.md, on the verifier's own decks (a PWL per probe on the enable and the data pin; setup and hold probes start transparent, pulse-width probes from the settled closed latch holding the old value with the data at the new one, the stored value set by .ic on the latch's loop nodes): setup and min_pulse_width pass when Q is within [expr {$level * 100}]% of VDD of its new level [format %g [expr {$settle * 1e9}]] ns after the last ramp (plus [format %g [expr {$settle_load * 1e-15 / 1e-12}]] ps per fF of load) and its delay is at most [format %.2f $pushout] times the verifier's relaxed run's at the same load, a pulse width's both to Q's delay trip point and to its slew trip point at the new rail; hold passes when Q never moves more than [expr {$level * 100}]% of VDD from the level it holds. Liberty's constraint tables have no load index: every value must hold at every load Q may drive. For every entry of every table in every library the run at the value minus max([expr {$margin_bound * 100}]%, [format %g [expr {$margin_floor * 1e12}]] ps) must fail at the load the library says rules the entry (its lithe_ruling_load_rise/_fall), and the runs at the value plus that margin must pass at every load of the cell's delay tables (every index_2 up to Q's max_capacitance, and it) and at the ruling one, where the value peaks, and then, in a second round, at the verifier's own loads between the load closest to failing in the first round (the largest share) and its neighbours among the delay tables' loads (their geometric midpoint, four digits), where the value can peak when the ruling load the library states is wrong. Share: the run's worst figure over its bound (> 1 fails); at - margin the smallest (closest to passing) is the worst, at + margin the largest.\n\n"
    set misses {}
    append o [arc_rows $libs entries "entries checked / in the tables" misses]
    append o "\n[ruling_rows $libs]"
    append o "\n[second_rows $libs]"
    append o "\nUnseen points: every midpoint between adjacent indices of each table (both indices; index_1 alone for min_pulse_width), the value there the table's bilinear interpolation on its indices, as OpenSTA computes it; the same two runs at every one of them in every library, value - margin and value + margin at the loads that rule the entries around it (where each entry's value peaks over Q's load is the entries' runs' to establish). It measures whether the grid is fine enough for the criterion between its entries.\n\n"
    append o [arc_rows $libs unseen "midpoints checked / in the tables" misses]
    if {[llength $misses]} {
        append o "\nPoints that miss (pessimistic: the run at - margin passes; optimistic: the run at + margin fails):\n\n"
        foreach x $misses {
            lassign $x r cell m e which
            set why {}
            if {[dict get $e pass_lo]} { lappend why "pessimistic: passes at [format %.4f [dict get $e lo]] at load [join [run_loads $e lo 1] {, }] (share [fmt_share [dict get $e share_lo]])" }
            if {![dict get $e pass_hi]} { lappend why "optimistic: fails at [format %.4f [dict get $e hi]] at load [join [run_loads $e hi 0] {, }] (share [fmt_share [dict get $e share_hi]])" }
            set where [expr {$which eq "unseen" ? "unseen point [dict get $e tag] " : ""}]
            append o "- [format %g [dict get $r temp]] C $cell [dict get $m timing_type] [dict get $e q] at $where[point_text $e]: [expr {$which eq "unseen" ? "interpolated " : ""}]value [format %.4f [dict get $e value]], [join $why {; }]\n"
        }
    }
    return $o
}

# The table of one set (entries, unseen) per library and constraint arc;
# the points that miss are added to the caller's misses.
proc lithe_verify::conreport::arc_rows {libs which label missesvar} {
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

# The loads (library units) at which a point's runs of role (lo, hi) gave
# verdict ok, each once, lightest first.
proc lithe_verify::conreport::run_loads {e role ok} {
    set out {}
    foreach d [dict get $e detail] {
        lassign $d r V load pass
        if {$r eq $role && $pass == $ok && [format %g $load] ni $out} { lappend out [format %g $load] }
    }
    return [lsort -real $out]
}

# The load that rules each entry, as the library states it and the runs at
# value - margin confirm: per library and constraint table how many
# entries each load rules, and the entries by row (index_1) with a letter
# per entry: a, b, ... the loads of the delay grid (a the lightest), A, B,
# ... a load between that one and the next (where the value peaks between
# them).
proc lithe_verify::conreport::ruling_rows {libs} {
    set letters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
    set grid {}
    set any 0
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                if {[llength [dict get $m entries]]} { set any 1 }
                if {[dict exists $m grid]} { set grid [lsort -real -unique [concat $grid [dict get $m grid]]] }
            }
        }
    }
    if {!$any} { return "" }
    set names {}
    set k 0
    foreach l $grid { lappend names "[lindex $letters $k] [format %g $l]"; incr k }
    set o "The load that rules each entry (the library's lithe_ruling_load_rise/_fall: where value - margin runs), by table: the count of entries per load, and the entries row by row (index_1), one letter per entry: the loads of the delay grid [join $names {, }] (library units); an upper-case letter a load between that one and the next, where the value peaks between them (the range of those loads in brackets).\n\n| temperature | cell | constraint | table | entries per ruling load | entries (rows by index_1) |\n|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                foreach q {rise_constraint fall_constraint} {
                    set rows {}
                    set count {}
                    set span {}
                    foreach e [dict get $m entries] {
                        if {[dict get $e q] ne $q} continue
                        set l [dict get $e ruling]
                        set c [load_letter $grid $l]
                        dict incr count $c
                        dict lappend span $c $l
                        dict append rows [dict get $e i] $c
                    }
                    if {![dict size $rows]} continue
                    set cs {}
                    # by load: a, A, b, B, ...
                    foreach c [lsort -command {apply {{x y} { expr {[string tolower $x] ne [string tolower $y] ? [string compare [string tolower $x] [string tolower $y]] : ([string is lower $x] ? -1 : 1)} }}} [dict keys $count]] {
                        set t "$c [dict get $count $c]"
                        if {[string is upper $c]} {
                            set ls [lsort -real [dict get $span $c]]
                            append t " ([format %g [lindex $ls 0]][expr {[llength [lsort -unique $ls]] > 1 ? "-[format %g [lindex $ls end]]" : ""}])"
                        }
                        lappend cs $t
                    }
                    append o "| [format %g [dict get $r temp]] C | $cell | [dict get $m timing_type] | $q | [join $cs {, }] | [join [dict values $rows] { }] |\n"
                }
            }
        }
    }
    return $o
}

# The second round of the entries' runs at value + margin: per library and
# constraint table how many entries each load was closest to failing in
# the first round (letters as ruling_rows'), and the loads the second
# round ran around them.
proc lithe_verify::conreport::second_rows {libs} {
    set grid {}
    set any 0
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                foreach e [dict get $m entries] { if {[dict exists $e closest]} { set any 1 } }
                if {[dict exists $m grid]} { set grid [lsort -real -unique [concat $grid [dict get $m grid]]] }
            }
        }
    }
    if {!$any} { return "" }
    set o "The second round, by table: the count of entries whose run at value + margin came closest to failing (the largest share) at each load of the first round (letters as above), and the loads the second round ran, between that load and its neighbours among the delay tables' loads (library units).\n\n| temperature | cell | constraint | table | entries per load closest to failing | second round's loads |\n|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict exists $r constraints]} continue
        dict for {cell per} [dict get $r constraints] {
            dict for {ci m} $per {
                foreach q {rise_constraint fall_constraint} {
                    set count {}
                    set loads {}
                    foreach e [dict get $m entries] {
                        if {[dict get $e q] ne $q || ![dict exists $e closest]} continue
                        dict incr count [load_letter $grid [lindex [dict get $e closest] 0]]
                        lappend loads {*}[dict get $e second]
                    }
                    if {![dict size $count]} continue
                    set cs [lmap c [lsort -command {apply {{x y} { expr {[string tolower $x] ne [string tolower $y] ? [string compare [string tolower $x] [string tolower $y]] : ([string is lower $x] ? -1 : 1)} }}} [dict keys $count]] { list $c [dict get $count $c] }]
                    append o "| [format %g [dict get $r temp]] C | $cell | [dict get $m timing_type] | $q | [join [lmap c $cs { join $c " " }] {, }] | [join [lmap l [lsort -real -unique $loads] { format %g $l }] {, }] |\n"
                }
            }
        }
    }
    return $o
}

# The letter of a load among the grid's (lithe_verify::conreport::ruling_rows):
# lower case on a load of the grid, upper case between it and the next; ?
# outside the grid.
proc lithe_verify::conreport::load_letter {grid l} {
    set letters {a b c d e f g h i j k l m n o p q r s t u v w x y z}
    set k 0
    foreach g $grid {
        if {abs($l - $g) <= 1e-6 * $g} { return [lindex $letters $k] }
        if {$k + 1 < [llength $grid] && $l > $g && $l < [lindex $grid $k+1]} { return [string toupper [lindex $letters $k]] }
        incr k
    }
    return "?"
}

proc lithe_verify::conreport::point_text {e} {
    return "([format %g [dict get $e s1]][expr {[dict get $e s2] ne "" ? ", [format %g [dict get $e s2]]" : ""}])"
}

proc lithe_verify::conreport::worst_text {e role} {
    if {$e eq {}} { return "-" }
    return "[fmt_share [dict get $e share_$role]] ([lindex [split [dict get $e q] _] 0] at [point_text $e])"
}

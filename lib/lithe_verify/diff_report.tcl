# diff_run's report: what differs between the two run records first, then
# the decks, the moved tables (each with its worst point, both values and
# the change in % and in ps or fF), the entries on one side only or
# without a value, the tables whose indices changed, and the counts; and
# a TSV of every entry that is not the same in both runs.
package provide lithe_verify::diff_report 0.1
package require lithe::work
package require lithe_verify::diff_entries
package require lithe_verify::gates
package require lithe_verify::diff_run

namespace eval lithe_verify::diff_report {
    # how a kind's values and changes are shown: {scale unit} of the value,
    # {scale unit} of the change
    variable show {time {1e9 ns 1e12 ps} cap {1e12 pF 1e15 fF} area {1 um2 1 um2}}
}

# The worst of a table's moved entries: the largest relative change
# (infinite where A is zero), ties to the largest absolute one.  moved:
# {{cond key a b kind} ...} -> the entry.
proc lithe_verify::diff_report::worst {moved} {
    set best {}
    foreach m $moved {
        if {$best eq {} || [lithe_verify::diff_run::larger $m $best]} { set best $m }
    }
    return $best
}

proc lithe_verify::diff_report::cond_label {cond} {
    return "[format %g [dict get $cond temp]] C"
}

# A table's name in the report: cell, arc (or pin) and quantity.
proc lithe_verify::diff_report::table_label {key when} {
    lassign $key cell pin rp tt wk q
    if {$rp eq "" && $pin eq ""} { return "$cell $q" }
    if {$rp eq ""} { return "$cell $pin $q" }
    return "$cell $rp->$pin $q ($tt[expr {$when ne "" ? ", when $when" : ""}])"
}

# The index values of a point, "slew 0.5 ns, load 0.05 pF" style, from run
# A's table; "" for an attribute.
proc lithe_verify::diff_report::point_label {R cond key} {
    lassign $key cell pin rp tt wk q i j
    if {$rp eq ""} { return "" }
    set tk [lrange $key 0 5]
    if {![dict exists $R tables $cond $tk]} { return "\[$i,$j\]" }
    lassign [dict get $R tables $cond $tk] i1 i2
    return "\[$i,$j\] ([format %g [lindex $i1 $i]], [format %g [lindex $i2 $j]])"
}

proc lithe_verify::diff_report::fmt_value {v kind} {
    variable show
    lassign [dict get $show $kind] s u
    return "[format %.6g [expr {$v * $s}]] $u"
}

proc lithe_verify::diff_report::fmt_change {a b kind} {
    variable show
    lassign [dict get $show $kind] - - s u
    set c [lithe_verify::gates::change $a $b]
    set pct [expr {$c eq "" ? "from zero" : [format %+.4g%% [expr {$c * 100}]]}]
    return "$pct, [format %+.4g [expr {($b - $a) * $s}]] $u"
}

# The report's lines.
proc lithe_verify::diff_report::lines {R} {
    set out {}
    lappend out "diff_run: A [dict get $R a], B [dict get $R b]"
    set rd [dict get $R record]
    lappend out "run records: [llength $rd] difference(s)"
    foreach d $rd {
        lassign $d what va vb
        lappend out "  $what: A [shorten $va] | B [shorten $vb]"
    }
    set D [dict get $R decks]
    set nb [dict get $D b decks]
    set hb [dict get $D b hits]
    lappend out [format "decks: A %d (%d from the cache), B %d (%d from the cache); B's deck keys also A's: %d of %d%s" \
        [dict get $D a decks] [dict get $D a hits] $nb $hb [dict get $D shared] [dict get $D distinct_b] \
        [expr {$nb > 0 && $hb == $nb ? "; every deck of B from the cache" : ""}]]
    foreach o [dict get $R only_libs] {
        lassign $o side file cond
        lappend out "library on side [string toupper $side] only: $file ([cond_label $cond])"
    }
    # moved, grouped by table
    set groups {}
    foreach m [dict get $R moved] {
        lassign $m cond key
        dict lappend groups [list $cond [lrange $key 0 5]] $m
    }
    set totals [table_totals $R]
    lappend out [format "moved beyond max(%g%% of A, %g ps; capacitance %g fF): %d entries in %d table(s)" \
        [expr {[dict get $R tol] * 100}] [expr {[dict get $R floor] * 1e12}] [expr {[dict get $R cap_floor] * 1e15}] \
        [llength [dict get $R moved]] [dict size $groups]]
    dict for {g ms} $groups {
        lassign $g cond tk
        lassign [worst $ms] - key a b kind
        set pl [point_label $R $cond $key]
        lappend out [format "  %s %s: %d of %d moved, %s%s -> %s (%s)" \
            [cond_label $cond] [table_label $tk [when $R $cond $tk]] [llength $ms] [dict get $totals $g] \
            [expr {$pl ne "" ? "worst $pl: " : ""}] [fmt_value $a $kind] [fmt_value $b $kind] [fmt_change $a $b $kind]]
    }
    if {[dict exists $R largest]} {
        lassign [dict get $R largest] cond key a b kind
        set pl [point_label $R $cond $key]
        lappend out [format "largest change of the %d entries compared: %s %s%s: %s -> %s (%s)" \
            [dict get $R compared] [cond_label $cond] [table_label [lrange $key 0 5] [when $R $cond [lrange $key 0 5]]] \
            [expr {$pl ne "" ? " $pl" : ""}] [fmt_value $a $kind] [fmt_value $b $kind] [fmt_change $a $b $kind]]
    } else {
        lappend out "largest change of the [dict get $R compared] entries compared: none, every one the same"
    }
    foreach o [dict get $R one_side] {
        lassign $o side cond key v kind
        lappend out "  on side [string toupper $side] only: [cond_label $cond] [lindex $key 0] [lithe_verify::diff_entries::label $key] = [fmt_value $v $kind]"
    }
    foreach o [dict get $R no_value] {
        lassign $o side cond key
        lappend out "  no value in [string toupper $side]: [cond_label $cond] [lindex $key 0] [lithe_verify::diff_entries::label $key] (its run record declares it)"
    }
    foreach o [dict get $R index] {
        lassign $o cond tk ia ib
        lappend out "  index changed: [cond_label $cond] [table_label $tk [when $R $cond $tk]]: A {$ia} | B {$ib}"
    }
    lappend out [summary $R]
    return $out
}

# The counts line.
proc lithe_verify::diff_report::summary {R} {
    return [format "diff_run: %d entries compared at %d condition(s), %d librar%s on one side only: %d moved, %d on one side only, %d without a value, %d table(s) with a changed index" \
        [dict get $R compared] [llength [dict get $R pairs]] [llength [dict get $R only_libs]] \
        [expr {[llength [dict get $R only_libs]] == 1 ? "y" : "ies"}] [llength [dict get $R moved]] \
        [llength [dict get $R one_side]] [llength [dict get $R no_value]] [llength [dict get $R index]]]
}

# How many entries each table compared: {cond tkey} -> N.
proc lithe_verify::diff_report::table_totals {R} {
    set out {}
    dict for {cond tabs} [dict get $R tables] {
        dict for {tk t} $tabs {
            dict set out [list $cond $tk] [expr {[llength [lindex $t 0]] * [llength [lindex $t 1]]}]
        }
    }
    # attributes: one entry each
    foreach m [dict get $R moved] {
        lassign $m cond key
        set g [list $cond [lrange $key 0 5]]
        if {![dict exists $out $g]} { dict set out $g 1 }
    }
    return $out
}

proc lithe_verify::diff_report::when {R cond tk} {
    if {[dict exists $R tables $cond $tk]} { return [lindex [dict get $R tables $cond $tk] 2] }
    return ""
}

proc lithe_verify::diff_report::shorten {v} {
    if {[string length $v] > 160} { return "[string range $v 0 156]..." }
    return $v
}

# Every entry that is not the same in both runs, as TSV: outcome (moved,
# only_a, only_b, no_value_a, no_value_b), the condition, the entry's key,
# its index values, both values and the change.
proc lithe_verify::diff_report::tsv {R} {
    variable show
    set out "outcome\tcorner\tvdd\ttemp\tcell\tpin\trelated_pin\ttiming_type\twhen\ttable\ti\tj\tindex_1\tindex_2\tvalue_a\tvalue_b\tunit\tchange_pct\tchange\tchange_unit\n"
    set rows {}
    foreach m [dict get $R moved] {
        lassign $m cond key a b kind
        lappend rows [list moved $cond $key $a $b $kind]
    }
    foreach o [dict get $R one_side] {
        lassign $o side cond key v kind
        lappend rows [list only_$side $cond $key [expr {$side eq "a" ? $v : ""}] [expr {$side eq "b" ? $v : ""}] $kind]
    }
    foreach o [dict get $R no_value] {
        lassign $o side cond key
        lappend rows [list no_value_$side $cond $key "" "" [lithe_verify::diff_entries::kind $key]]
    }
    foreach r $rows {
        lassign $r outcome cond key a b kind
        lassign $key cell pin rp tt wk q i j
        lassign [dict get $show $kind] s u cs cu
        set i1 ""
        set i2 ""
        if {$rp ne "" && [dict exists $R tables $cond [lrange $key 0 5]]} {
            lassign [dict get $R tables $cond [lrange $key 0 5]] x1 x2
            set i1 [lindex $x1 $i]
            set i2 [lindex $x2 $j]
        }
        set pct ""
        set ch ""
        if {$a ne "" && $b ne ""} {
            set c [lithe_verify::gates::change $a $b]
            set pct [expr {$c eq "" ? "" : [format %.4f [expr {$c * 100}]]}]
            set ch [format %.6g [expr {($b - $a) * $cs}]]
        }
        append out [join [list $outcome [dict get $cond corner] [dict get $cond vdd] [dict get $cond temp] \
            $cell $pin $rp $tt [when $R $cond [lrange $key 0 5]] $q $i $j $i1 $i2 \
            [expr {$a eq "" ? "" : [format %.6g [expr {$a * $s}]]}] [expr {$b eq "" ? "" : [format %.6g [expr {$b * $s}]]}] \
            $u $pct $ch $cu] \t] \n
    }
    return $out
}

proc lithe_verify::diff_report::write_tsv {R path} {
    file mkdir [file dirname $path]
    lithe::work::write_atomic $path [tsv $R]
    return $path
}

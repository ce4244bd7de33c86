# The verifier's delay runs of an arc at rows of points {tag slew load},
# one deck per row, on the netlist of a netlist mode: the decks for the
# batch and their values once run.  Shared by the checks that simulate
# delays (the table entries, the unseen points, the kit's points).
package provide lithe_verify::delays 0.1
package require lithe::measure
package require lithe_verify::libinfo
package require lithe_verify::vdeck_delay
package require lithe_verify::plant

namespace eval lithe_verify::delays {}

# The decks of one arc: rows of points of a set (its tag's prefix), each
# deck id verify/LIBRARY/CELL/ARC/MODE/SET<row> (an arc from a latch's
# enable: one per stored value, .../SET<row>/stored<0|1>).  exact 1: every
# step at most 1 ps (a table entry is checked to 0.1%); 0: steps that
# follow the output (lithe_verify::vdeck::step_from_table).  -> {jobs
# meta}, meta id -> {libpath cell ai mode plan}.
proc lithe_verify::delays::jobs {V info cellname ai arc mode set rows exact} {
    set tag [file rootname [file tail [dict get $info path]]]
    set net [dict get $V cells $cellname nets $mode]
    set models [dict get $V cells $cellname models $mode]
    set jobs {}
    set meta {}
    set r 0
    foreach row $rows {
        foreach d [lithe_verify::vdeck_delay::delay_deck $info $cellname $arc $net $models [dict get $V options] $row $exact] {
            lassign $d part text plan
            set id "verify/$tag/$cellname/[lithe_verify::libinfo::arc_name $arc]/$mode/$set$r[expr {$part ne "" ? "/$part" : ""}]"
            lappend jobs [list $id $text]
            dict set meta $id [list [dict get $info path] $cellname $ai $mode $plan]
        }
        incr r
    }
    return [list $jobs $meta]
}

# The runs' values: dict libpath -> KEY -> cell -> ai -> tag -> quantity ->
# value (library units), KEY delay for runs on the cell's own netlist
# mode, delay-MODE for another's.
proc lithe_verify::delays::collect {V infos meta outs} {
    set byid {}
    foreach info $infos { dict set byid [dict get $info path] $info }
    set out {}
    dict for {id m} $meta {
        lassign $m lp cellname ai mode plan
        set info [dict get $byid $lp]
        set arc [lindex [dict get $info cells $cellname arcs] $ai]
        set vals [lithe::measure::parse [dict get $outs $id]]
        set key [expr {$mode eq [dict get $V cells $cellname mode] ? "delay" : "delay-$mode"}]
        # a point's quantities may come from several decks (a latch's
        # stored values)
        dict for {t qv} [lithe_verify::vdeck_delay::delay_results $info $cellname $arc $plan $vals] {
            if {[dict exists $out $lp $key $cellname $ai $t]} {
                set qv [dict merge [dict get $out $lp $key $cellname $ai $t] $qv]
            }
            dict set out $lp $key $cellname $ai $t $qv
        }
    }
    return $out
}

# The decks of every arc of the libraries (of a planted copy, its target's
# alone: lithe_verify::plant::in_scope): sets, a command prefix called
# with info cellname ai arc, gives the arc's {set rows ...}; exact as jobs.
# -> dict jobs plan, as a check's jobs step returns them.
proc lithe_verify::delays::every_arc {V infos sets exact} {
    set jobs {}
    set meta {}
    foreach info $infos {
        dict for {cellname cell} [dict get $info cells] {
            set ai 0
            foreach arc [dict get $cell arcs] {
                if {![lithe_verify::plant::in_scope $info arc $cellname $ai]} { incr ai; continue }
                foreach {set rows} [{*}$sets $info $cellname $ai $arc] {
                    lassign [jobs $V $info $cellname $ai $arc [dict get $V cells $cellname mode] $set $rows $exact] j m
                    lappend jobs {*}$j
                    set meta [dict merge $meta $m]
                }
                incr ai
            }
        }
    }
    return [dict create jobs $jobs plan $meta]
}

# Failure keys {check CELL AI QUANTITY TAG} of per-arc results (cell -> ai
# -> a dict whose fails are {quantity tag ...}), and each arc's figure
# {"check LIBRARY CELL AI" pass}.
proc lithe_verify::delays::fail_keys {check per_cell} {
    set keys {}
    dict for {cellname per} $per_cell {
        dict for {ai m} $per {
            foreach f [dict get $m fails] {
                lappend keys [list $check $cellname $ai [lindex $f 0] [lindex $f 1]]
            }
        }
    }
    return $keys
}

# An arc's figure passes when no point fails and every point the tables
# hold (count, the key of the record that says how many were checked) was
# checked.
proc lithe_verify::delays::figures {check R key count} {
    set f {}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r $key] {
            dict for {ai m} $per {
                lappend f [list "$check [dict get $r name] $cell $ai" \
                    [expr {![llength [dict get $m fails]] && [dict get $m $count] == [dict get $m in_tables]}]]
            }
        }
    }
    return $f
}

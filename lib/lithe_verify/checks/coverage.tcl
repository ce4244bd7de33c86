# What each library must hold, from the manifest (the definition: every
# cell and every arc, with the tables written for it and their sizes) and
# the kit (every input pin of each cell, each with capacitance,
# rise_capacitance and fall_capacitance, the specification's pin_cap
# figure): a cell, arc, table, entry or pin capacitance that is not there
# fails, named, at the temperature of the library that lacks it.  The
# other checks judge what a library holds; this one, that nothing they
# were to judge is missing.
package provide lithe_verify::check::coverage 0.1
package require lithe::liberty
package require lithe_verify::registry
package require lithe_verify::libinfo
package require lithe_verify::fmt

namespace eval lithe_verify::check::coverage {
    namespace import ::lithe_verify::fmt::*
    variable pin_attrs {capacitance rise_capacitance fall_capacitance}
}

lithe_verify::registry::register coverage {
    order 15
    title "Coverage: every cell, arc, table, entry and pin capacitance of the definition in every library"
    judge lithe_verify::check::coverage::judge
    figures lithe_verify::check::coverage::figures
    markdown lithe_verify::check::coverage::markdown
}

proc lithe_verify::check::coverage::judge {V info D} {
    return [dict create coverage [check $V $info]]
}

# -> dict cells (manifest cells), arcs, tables, entries, pins (counts of
# what the definition asks for) and missing {{cell text} ...}.
proc lithe_verify::check::coverage::check {V info} {
    variable pin_attrs
    set mcells [dict get $V manifest cells]
    set lcells [dict get $info cells]
    set missing {}
    set n [dict create cells 0 arcs 0 tables 0 entries 0 pins 0]
    dict for {cellname mc} $mcells {
        dict incr n cells
        if {![dict exists $lcells $cellname]} {
            lappend missing [list $cellname "not in the library"]
            continue
        }
        set cell [dict get $lcells $cellname]
        if {![dict exists $mc arcs] || ![llength [dict get $mc arcs]]} {
            lappend missing [list $cellname "the manifest lists no arcs of the cell"]
        } else {
            foreach a [dict get $mc arcs] {
                dict incr n arcs
                lappend missing {*}[arc_missing $cellname $cell $a n]
            }
        }
        set kc [lithe::liberty::read_cell [dict get $V kit header_lib] $cellname]
        foreach p [lithe::liberty::groups $kc pin] {
            if {[lithe::liberty::attr $p direction] ne "input"} continue
            set pin [lindex [dict get $p args] 0]
            foreach a $pin_attrs {
                dict incr n pins
                if {![dict exists $cell caps $pin $a]} {
                    lappend missing [list $cellname "pin $pin: no $a"]
                }
            }
        }
    }
    dict for {cellname cell} $lcells {
        if {![dict exists $mcells $cellname]} {
            lappend missing [list $cellname "in the library but not in the manifest"]
        }
    }
    return [dict merge $n [dict create missing $missing]]
}

# What a library's cell lacks of one arc of the manifest: its timing group,
# or a table, or entries.  nvar: the counts to add the arc's tables and
# entries to.  -> {{cell text} ...}
proc lithe_verify::check::coverage::arc_missing {cellname cell a nvar} {
    upvar 1 $nvar n
    set label [lithe_verify::libinfo::arc_label $a]
    if {[dict get $a when] ne ""} { append label " when [dict get $a when]" }
    set found {}
    foreach g [concat [dict get $cell arcs] [dict get $cell constraints]] {
        if {[dict get $g pin] eq [dict get $a pin] && [dict get $g related_pin] eq [dict get $a related_pin]
            && [dict get $g timing_type] eq [dict get $a timing_type]
            && (![dict exists $g when] || [dict get $g when] eq [dict get $a when])} {
            set found $g
            break
        }
    }
    set tables [dict get $a tables]
    if {![dict size $tables]} {
        return [list [list $cellname "arc $label: the characteriser wrote no tables for it"]]
    }
    dict for {q size} $tables {
        dict incr n tables
        dict incr n entries [expr {[lindex $size 0] * [lindex $size 1]}]
    }
    if {$found eq {}} {
        return [list [list $cellname "arc $label: no timing group"]]
    }
    set out {}
    dict for {q size} $tables {
        lassign $size rows cols
        if {![dict exists $found tables $q]} {
            lappend out [list $cellname "arc $label: no $q table"]
            continue
        }
        set t [dict get $found tables $q]
        set got [llength [concat {*}$t]]
        set shape [list [llength $t] [llength [lindex $t 0]]]
        if {$shape ne $size || $got != $rows * $cols} {
            lappend out [list $cellname "arc $label: $q holds $got entries ([join $shape x]), the manifest's $rows x $cols"]
        }
    }
    return $out
}

# Per library one verdict, and one failing figure per missing item, named.
proc lithe_verify::check::coverage::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        set c [dict get $r coverage]
        lappend f [list "coverage [dict get $r name]" [expr {![llength [dict get $c missing]] && [dict get $c cells] > 0}]]
        foreach m [dict get $c missing] {
            lassign $m cell text
            lappend f [list "coverage [dict get $r name] $cell: $text" 0]
        }
    }
    return $f
}

proc lithe_verify::check::coverage::markdown {R libs} {
    set o "Each library against the definition the manifest records (every cell, every arc with the tables written for it and their sizes) and the kit's input pins (each with capacitance, rise_capacitance and fall_capacitance). What is missing fails, named below; the other checks judge what is there.\n\n"
    append o "| temperature | library | cells | arcs | tables | entries | pin capacitances | missing | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        set c [dict get $r coverage]
        set nm [llength [dict get $c missing]]
        append o "| [tc $r] C | [dict get $r name] | [dict get $c cells] | [dict get $c arcs] | [dict get $c tables] | [dict get $c entries] | [dict get $c pins] | $nm | [ok [expr {!$nm && [dict get $c cells] > 0}]] |\n"
    }
    foreach r $libs {
        foreach m [dict get $r coverage missing] {
            append o "- **FAIL** [tc $r] C [lindex $m 0]: [lindex $m 1]\n"
        }
    }
    return $o
}

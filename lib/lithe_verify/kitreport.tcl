# The kit check's report section: per library at a kit condition, what
# could not be compared, each arc's median per table on the library's
# netlist (a gate) and on the plain one beside it (reported), each pin
# capacitance, and the latch's constraints beside the kit's.
package provide lithe_verify::kitreport 0.1
package require lithe_verify::gates
package require lithe_verify::fmt

namespace eval lithe_verify::kitreport {
    namespace import ::lithe_verify::fmt::*
}

proc lithe_verify::kitreport::markdown {R libs} {
    set any 0
    foreach r $libs { if {[dict size [dict get $r kit]]} { set any 1 } }
    if {!$any} { return "" }
    set o ""
    append o "Median of |LITHE - kit| / kit over every point of each of cell_rise, cell_fall, rise_transition and fall_transition at the kit's own indices (no interpolation: the library's entries where the kit's indices are among its own, else the verifier's runs at the kit's points); the figure is the table whose median takes the largest share of its bound, and every table must be within its own. The kit's conditions are the specification's (tt, 1.80 V, at [join $lithe_verify::gates::kit_temperatures { and }] C): every library at one of them is compared, whatever files the kit holds, and what cannot be compared fails, named below. Bounds: 10% extracted and rc, 25% plain netlist; on the extracted and rc netlists, 20% for cell_rise and rise_transition of a cell whose output pull-up is single pfet fingers (the kit's own tables give that device less drive than its multi-finger cells give it: doc/kit-agreement.md). Each arc's figure on the library's own netlist is a gate (a cell that misses it is left out of the signed-off libraries); beside an extracted or rc library the kit's netlist as shipped (plain) is reported, its bound judging only libraries made on it.\n\n"
    set nm 0
    foreach r $libs {
        if {![dict size [dict get $r kit]]} continue
        foreach m [dict get $r kit missing] {
            append o "- **FAIL** [tc $r] C: $m (kit's Liberty [dict get $r kit ref])\n"
            incr nm
        }
    }
    if {$nm} { append o "\n" }
    append o "| temperature | cell | arc | netlist | output pull-up | compared at | points | median per table (cell_rise, cell_fall, rise_transition, fall_transition) | figure (worst table) | worst point | bound | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                set arc [dict get $r kit labels $cell $ai]
                dict for {mode m} $modes {
                    lassign $m med max n bound where pass per_table worst_q class bounds role
                    set pt [join [lmap q {cell_rise cell_fall rise_transition fall_transition} { pct [dict get $per_table $q] }] ", "]
                    set verdict [expr {$role eq "gate" ? [ok $pass] : "reported ([expr {$pass ? "within" : "outside"}])"}]
                    append o "| [tc $r] C | $cell | $arc | $mode | [expr {$class ? "single fingers" : "parallel fingers"}] | $where | $n | $pt | [pct $med] ($worst_q) | [pct $max] | [pct $bound] | $verdict |\n"
                }
            }
        }
    }
    append o "\nPin capacitance against the kit's (bound 10% extracted and rc, 25% plain netlist), LITHE - kit:\n\n| temperature | cell | pin | capacitance | rise_capacitance | fall_capacitance | verdict |\n|---|---|---|---|---|---|---|\n"
    foreach r $libs {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                set cols {}
                set pass 1
                foreach a {capacitance rise_capacitance fall_capacitance} {
                    if {![dict exists $attrs $a]} { lappend cols "-"; continue }
                    lassign [dict get $attrs $a] p got kv rel
                    if {!$p} { set pass 0 }
                    lappend cols "[format %.6f $got] / [format %.6f $kv] ([spct $rel])"
                }
                append o "| [tc $r] C | $cell | $pin | [join $cols { | }] | [ok $pass] |\n"
            }
        }
    }
    set kit 0
    foreach r $libs { if {[dict exists $r constraint_kit] && [dict size [dict get $r constraint_kit]]} { set kit 1 } }
    if {$kit} {
        append o "\nBeside the kit's tables at the kit's indices (LITHE's entry where the kit's index is one of LITHE's, else LITHE's table interpolated linearly). Reported only, no bound: the kit's criterion is unpublished.\n\n"
        append o "| temperature | cell | constraint | table | transition (related, constrained) | LITHE | kit | LITHE - kit | LITHE's from |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach r $libs {
            if {![dict exists $r constraint_kit]} continue
            dict for {cell rows} [dict get $r constraint_kit] {
                foreach row $rows {
                    lassign $row tt arc q s1 s2 mine kv diff how
                    append o "| [format %g [dict get $r temp]] C | $cell | $tt $arc | $q | [format %g $s1][expr {$s2 ne "" ? ", [format %g $s2]" : ""}] | [format %.4f $mine] | [format %.4f $kv] | [format %+.4f $diff] | $how |\n"
                }
            }
        }
    }
    return $o
}


# Against the kit's own tables and pin capacitances at the kit's own
# conditions (the specification's: tt, 1.80 V, 25 and 100 C; the kit ships
# tt at no other): the median |LITHE - kit| / kit of each of an arc's four
# tables at the kit's own indices (no interpolation: the library's entries
# where the kit's indices are among its own, else the verifier's runs at
# the kit's points), on the library's netlist, and on the plain one beside
# an extracted or rc library (reported); each pin capacitance; and the
# latch's constraint entries beside the kit's (reported, no bound: the
# kit's criterion is unpublished).  What it must cover comes from the
# specification and the library, not from the kit's files: a library at a
# kit condition without the kit's file, a cell the kit lacks, an arc without
# kit tables, a pin capacitance the kit does not give, a point without a
# run, each fails naming it.  The figures are accuracy gates: a cell whose
# model misses one is left out of the libraries verify signs off.
package provide lithe_verify::check::kit 0.1
package require lithe::liberty
package require lithe::pullup
package require lithe_verify::registry
package require lithe_verify::gates
package require lithe_verify::sample
package require lithe_verify::table
package require lithe_verify::kitref
package require lithe_verify::delays
package require lithe_verify::libinfo
package require lithe_verify::latchstim
package require lithe_verify::fmt
package require lithe_verify::kitreport

namespace eval lithe_verify::check::kit {
    namespace import ::lithe_verify::fmt::*
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

lithe_verify::registry::register kit {
    order 60
    title "Against the kit's tables and pin capacitances"
    jobs lithe_verify::check::kit::jobs
    collect lithe_verify::check::kit::collect
    judge lithe_verify::check::kit::judge
    figures lithe_verify::check::kit::figures
    misses lithe_verify::check::kit::misses
    markdown lithe_verify::kitreport::markdown
}

# The decks at the kit's indices: per arc of a library with a kit
# reference, with the library's netlist where the kit's grid is not inside
# the library's, and always with the plain netlist.
proc lithe_verify::check::kit::jobs {V infos} {
    set jobs {}
    set meta {}
    set byid {}
    foreach info $infos { dict set byid [dict get $info path] $info }
    dict for {lp per} [points $V $infos] {
        set info [dict get $byid $lp]
        dict for {cellname arcs} $per {
            dict for {ai l} $arcs {
                set arc [lindex [dict get $info cells $cellname arcs] $ai]
                foreach {mode rows} $l {
                    lassign [lithe_verify::delays::jobs $V $info $cellname $ai $arc $mode k $rows 0] j m
                    lappend jobs {*}$j
                    set meta [dict merge $meta $m]
                }
            }
        }
    }
    return [dict create jobs $jobs plan $meta]
}

proc lithe_verify::check::kit::collect {V infos meta outs} {
    return [lithe_verify::delays::collect $V $infos $meta $outs]
}

proc lithe_verify::check::kit::judge {V info D} {
    return [dict create kit [kit_check $V $info $D] \
        constraint_kit [kit_compare $info [lithe_verify::kitref::reference $V $info]]]
}

# Points at the kit's indices that the verifier must simulate, for every
# library with a kit reference: where the kit's grid is not inside the
# library's, with the library's netlist; always with the plain netlist.
proc lithe_verify::check::kit::points {V infos} {
    set extra {}
    foreach info $infos {
        set ref [lithe_verify::kitref::reference $V $info]
        if {$ref eq ""} continue
        dict for {cellname cell} [dict get $info cells] {
            set kc [lithe::liberty::read_cell $ref $cellname]
            if {$kc eq {}} continue
            set ai 0
            foreach arc [dict get $cell arcs] {
                lassign [lithe_verify::kitref::tables $kc $arc] kgrid kt
                if {$kgrid ne {}} {
                    set rows [lithe_verify::sample::grid_rows k {*}$kgrid]
                    set mode [dict get $V cells $cellname mode]
                    set inside [expr {[llength [lithe_verify::table::positions [lindex $kgrid 0] [dict get $arc index_1]]]
                        && [llength [lithe_verify::table::positions [lindex $kgrid 1] [dict get $arc index_2]]]}]
                    set l {}
                    if {!$inside} { lappend l $mode $rows }
                    if {$mode ne "plain"} { lappend l plain $rows }
                    if {[llength $l]} { dict set extra [dict get $info path] $cellname $ai $l }
                }
                incr ai
            }
        }
    }
    return $extra
}

# The bound of each of the four tables of an arc against the kit's, for
# netlist mode m: the mode's bound, and the class bound on the rise tables
# where the arc's cell is of the class (class 1) and the mode has one.
proc lithe_verify::check::kit::table_bounds {m class} {
    set kit_bound $lithe_verify::gates::kit_bound
    set kit_class_bound $lithe_verify::gates::kit_class_bound
    set kit_class_tables $lithe_verify::gates::kit_class_tables
    variable quantities
    set out {}
    foreach q $quantities {
        dict set out $q [expr {$class && [dict exists $kit_class_bound $m] && $q in $kit_class_tables
            ? [dict get $kit_class_bound $m] : [dict get $kit_bound $m]}]
    }
    return $out
}

# An arc's four tables against the kit's at the kit's points (mine and
# kit: quantity -> rows): the median |mine - kit| / kit of each table, each
# within its bound (bounds: quantity -> bound).  -> dict ok, per_table,
# worst (the table with the largest share of its bound), median and bound
# (the worst table's), max (the largest error of any point), points.
proc lithe_verify::check::kit::arc_verdict {mine kit bounds} {
    variable quantities
    set e {}
    set per_table {}
    foreach q $quantities {
        set eq [lithe_verify::gates::rel_errors [dict get $mine $q] [dict get $kit $q]]
        dict set per_table $q [lithe_verify::gates::median $eq]
        lappend e {*}$eq
    }
    set g [lithe_verify::gates::tables_within $per_table $bounds]
    return [dict replace $g per_table $per_table max [tcl::mathfunc::max {*}$e] points [llength $e]]
}

# Median |LITHE - kit| / kit over every point of the four tables at the
# kit's own indices, per arc and netlist mode; and each pin capacitance.
# {} for a library that is not at a kit condition.  -> dict ref (the kit's
# file, as reports name it) missing (what could not be compared, each a
# text naming it) arcs (cell -> ai -> mode -> {median max points bound where
# ok per_table worst class bounds role}, role gate for the library's own
# netlist, reported for the plain one beside it) caps (cell -> pin ->
# attribute -> {ok got kit rel}) labels (cell -> ai -> the arc as the report
# names it) modes (cell -> its netlist mode).
proc lithe_verify::check::kit::kit_check {V info spice} {
    set kit_cap_bound $lithe_verify::gates::kit_cap_bound
    variable quantities
    if {![lithe_verify::kitref::expected $info]} { return {} }
    set path [lithe_verify::kitref::path $V $info]
    set out [dict create ref [lithe::kit::shown_path $path] missing {} arcs {} caps {} labels {} modes {}]
    if {![file readable $path]} {
        dict lappend out missing "the kit's Liberty [lithe::kit::shown_path $path] is missing"
        return $out
    }
    dict for {cellname cell} [dict get $info cells] {
        set kc [lithe::liberty::read_cell $path $cellname]
        if {$kc eq {}} {
            dict lappend out missing "$cellname: not in the kit's Liberty"
            continue
        }
        set mode [dict get $V cells $cellname mode]
        dict set out modes $cellname $mode
        set ai 0
        foreach arc [dict get $cell arcs] {
            set label [lithe_verify::libinfo::arc_label $arc]
            dict set out labels $cellname $ai $label
            lassign [lithe_verify::kitref::tables $kc $arc] kgrid kt
            if {$kt eq {}} {
                dict lappend out missing "$cellname $label: the kit's Liberty has no delay tables for the arc"
                incr ai
                continue
            }
            set class [lithe::pullup::single_finger \
                [lithe::pullup::of_kit_cell [dict get $V kit] $cellname [dict get $arc pin]]]
            set p1 [lithe_verify::table::positions [lindex $kgrid 0] [dict get $arc index_1]]
            set p2 [lithe_verify::table::positions [lindex $kgrid 1] [dict get $arc index_2]]
            foreach m [lsort -unique [list $mode plain]] {
                set mine {}
                if {$m eq $mode && [llength $p1] && [llength $p2]} {
                    set where library
                    foreach q $quantities {
                        dict set mine $q [lmap i $p1 { lmap j $p2 { lindex [dict get $arc tables $q] $i $j } }]
                    }
                } else {
                    set where "SPICE at the kit's points"
                    set key [expr {$m eq $mode ? "delay" : "delay-$m"}]
                    set norun {}
                    foreach q $quantities {
                        set rows {}
                        for {set i 0} {$i < [llength [lindex $kgrid 0]]} {incr i} {
                            set row {}
                            for {set j 0} {$j < [llength [lindex $kgrid 1]]} {incr j} {
                                if {![dict exists $spice $key $cellname $ai k${i}_$j $q]} {
                                    lappend norun k${i}_$j
                                    continue
                                }
                                lappend row [dict get $spice $key $cellname $ai k${i}_$j $q]
                            }
                            lappend rows $row
                        }
                        dict set mine $q $rows
                    }
                    if {[llength $norun]} {
                        dict lappend out missing "$cellname $label ($m netlist): no run at the kit's point(s) [join [lsort -unique $norun] {, }]"
                        continue
                    }
                }
                set bounds [table_bounds $m $class]
                set g [arc_verdict $mine $kt $bounds]
                dict set out arcs $cellname $ai $m [list [dict get $g median] [dict get $g max] \
                    [dict get $g points] [dict get $g bound] $where [dict get $g ok] \
                    [dict get $g per_table] [dict get $g worst] $class $bounds \
                    [expr {$m eq $mode ? "gate" : "reported"}]]
            }
            incr ai
        }
        dict for {pin attrs} [dict get $cell caps] {
            set kp [lithe::liberty::group $kc pin $pin]
            if {$kp eq {}} {
                dict lappend out missing "$cellname pin $pin: not in the kit's Liberty"
                continue
            }
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $attrs $a]} continue
                set kv [lithe::liberty::attr $kp $a]
                if {![string is double -strict $kv] || $kv == 0} {
                    dict lappend out missing "$cellname pin $pin: the kit's Liberty gives no $a ('$kv')"
                    continue
                }
                set got [dict get $attrs $a]
                set g [lithe_verify::gates::within $got $kv [dict get $kit_cap_bound $mode] 0.0]
                dict set out caps $cellname $pin $a [list [dict get $g ok] $got $kv [expr {($got - $kv) / $kv}]]
            }
        }
    }
    return $out
}

# The library's setup, hold and pulse-width entries beside the kit's at the
# kit's indices (where the kit's index is not one of the library's, the
# library's table interpolated linearly), with LITHE - kit.  Reported only.
# ref: the kit's Liberty at the library's condition, or "".  -> dict
# cellname -> list of {timing_type arc q s1 s2 lithe kit diff how}.
proc lithe_verify::check::kit::kit_compare {info ref} {
    if {$ref eq ""} { return {} }
    set out {}
    set vmap ""
    dict for {cellname cell} [dict get $info cells] {
        if {![dict exists $cell constraints] || ![llength [dict get $cell constraints]]} continue
        set kc [lithe::liberty::read_cell $ref $cellname]
        if {$kc eq {}} continue
        if {$vmap eq ""} {
            set vmap {}
            foreach vm [lithe::liberty::cattrs [lithe::liberty::read_header $ref] voltage_map] {
                dict set vmap [lindex $vm 0] [lindex $vm 1]
            }
        }
        set kcons [dict get [lithe_verify::libinfo::cell_info $kc $vmap $ref] constraints]
        set rows {}
        foreach con [dict get $cell constraints] {
            foreach kcon $kcons {
                if {[dict get $kcon timing_type] ne [dict get $con timing_type] || [lithe_verify::latchstim::arc_name $kcon] ne [lithe_verify::latchstim::arc_name $con]} continue
                foreach q {rise_constraint fall_constraint} {
                    if {![dict exists $con tables $q] || ![dict exists $kcon tables $q]} continue
                    set k1 [dict get $kcon index_1]
                    set k2 [dict get $kcon index_2]
                    set i 0
                    foreach krow [dict get $kcon tables $q] {
                        set j 0
                        foreach kv $krow {
                            lassign [expr {[llength $k2] ? [list [lindex $k1 $i] [lindex $k2 $j]] : [list [lindex $k1 $j] ""]}] s1 s2
                            lassign [lithe_verify::table::value_at $con $q $s1 $s2] mine how
                            lappend rows [list [dict get $con timing_type] [lithe_verify::latchstim::arc_name $con] $q $s1 $s2 $mine $kv [expr {$mine - $kv}] $how]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
        dict set out $cellname $rows
    }
    return $out
}

# Verdicts: every item the check could not cover, and per library at a kit
# condition each arc on the library's own netlist and each pin
# capacitance (the plain netlist beside another is reported, no verdict).
proc lithe_verify::check::kit::figures {R} {
    set f {}
    foreach r [dict get $R libs] {
        set n [dict get $r name]
        if {![dict size [dict get $r kit]]} continue
        foreach m [dict get $r kit missing] {
            lappend f [list "kit $n: $m" 0]
        }
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                dict for {mode m} $modes {
                    if {[lindex $m 10] ne "gate"} continue
                    lappend f [list "kit $mode $n $cell $ai" [lindex $m 5]]
                }
            }
        }
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    lappend f [list "kit $a $n $cell $pin" [lindex $v 0]]
                }
            }
        }
    }
    return $f
}

# The accuracy gates missed: per failing figure {figure cell gate text},
# text the measured error with the arc or pin, the worst table and the
# temperature ("22.98% A->X rise_transition 100 C").
proc lithe_verify::check::kit::misses {R} {
    set kit_class_bound $lithe_verify::gates::kit_class_bound
    set out {}
    foreach r [dict get $R libs] {
        set n [dict get $r name]
        if {![dict size [dict get $r kit]]} continue
        set t [format %g [dict get $r temp]]
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                dict for {mode m} $modes {
                    lassign $m med max pts bound where ok per_table worst class bounds role
                    if {$role ne "gate" || $ok} continue
                    set gate [expr {$mode eq "plain" ? "kit_plain" : "kit_extracted"}]
                    if {$class && [dict exists $kit_class_bound $mode] && $bound == [dict get $kit_class_bound $mode]} {
                        set gate kit_single_finger_rise
                    }
                    lappend out [dict create figure "kit $mode $n $cell $ai" cell $cell gate $gate \
                        text [format "%.2f%% %s %s %s C" [expr {$med * 100}] [string map {" " ""} [dict get $r kit labels $cell $ai]] $worst $t]]
                }
            }
        }
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    lassign $v ok got kv rel
                    if {$ok} continue
                    lappend out [dict create figure "kit $a $n $cell $pin" cell $cell \
                        gate [expr {[dict get $r kit modes $cell] eq "plain" ? "kit_cap_plain" : "kit_cap_extracted"}] text [format "%+.2f%% %s %s %s C" [expr {$rel * 100}] $pin $a $t]]
                }
            }
        }
    }
    return $out
}


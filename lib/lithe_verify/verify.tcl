# Sign-off of written libraries, from the files alone: each Liberty in a
# folder and the manifest written beside them (kit, models, netlist mode,
# simulator options).  The verifier extracts and LVS-checks the netlists
# itself, builds its own decks from what each library says, and checks:
#   LVS; OpenSTA reads clean; lint; Yosys/ABC maps tests/cases/iso_wrapper.v
#   the kit's tables and pin capacitances at 25 and 100 C (medians, per arc)
#   table entries against its own runs at the same indices (every entry of
#     every library)
#   OpenSTA's interpolation against its own runs at points the tables never
#     saw (every midpoint, and seeded random points inside the grid)
#   every pin capacitance against its own constant-current measurement
#   planted faults: each caught by value on its own arc or pin, and nowhere
#     else; faults inside a tolerance raise nothing
# and writes report.md and results.dict.
package provide lithe::verify 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::libinfo
package require lithe::vdeck
package require lithe::sta_query
package require lithe::signoff
package require lithe::runner
package require lithe::measure
package require lithe::kit
package require lithe::extract
package require lithe::cond
package require lithe::hash
package require lithe::gates
package require lithe::plant
package require lithe::vseq
package require lithe::report
package require lithe::spec
package require lithe::provenance
package require lithe::pullup

namespace eval lithe::verify {
    namespace import ::lithe::cmdargs::lithe_error
    # Bounds from the specification (spec/bounds.tcl).  Time floors in
    # seconds.
    variable unseen_bound [lithe::spec::get figure unseen bound]
    variable unseen_floor [lithe::spec::get figure unseen floor]
    # the rc netlist is an extracted one: the same bounds
    variable kit_bound [dict create extracted [lithe::spec::get figure kit_extracted bound] \
        rc [lithe::spec::get figure kit_extracted bound] \
        plain [lithe::spec::get figure kit_plain bound]]
    # the one class of tables with a wider bound: cell_rise and
    # rise_transition of a cell whose output pull-up is single pfet
    # fingers (doc/kit-agreement.md), on the extracted netlist
    variable kit_class_bound [dict create extracted [lithe::spec::get figure kit_single_finger_rise bound] \
        rc [lithe::spec::get figure kit_single_finger_rise bound]]
    variable kit_class_tables {cell_rise rise_transition}
    variable kit_cap_bound [dict create extracted [lithe::spec::get figure kit_cap_extracted bound] \
        rc [lithe::spec::get figure kit_cap_extracted bound] \
        plain [lithe::spec::get figure kit_cap_plain bound]]
    variable cap_bound [lithe::spec::get figure pin_cap bound]
    # Every table entry against the verifier's own run at the same indices
    # (see entry_reason).
    variable entry_bound [lithe::spec::get figure entry bound]
    variable entry_floor [lithe::spec::get figure entry floor]
    variable entry_reason "The entries and the verifier's runs share the netlist, the models and the time step's scale, and differ in stimulus, measurement and deck (the characteriser's step follows the output's swing between 1 and 10 ps, the verifier's is 1 ps). Measured on the main job (six cells, -40 to 150 C) before the bound was set: the worst entry used 5.3% of the allowed error (isobufsrc_1 SLEEP->X cell_rise at -40 C, 0.01 ns, 82 fF: 0.0053%, 0.08 ps on 1.46 ns), and 30% of it with the characteriser's step at twice its size. The bound, 0.1% with a 0.01 ps floor, catches a fault of 0.15% on one entry; a factor of 2, a swapped edge, a flipped sense or a min written for a max is far outside."
    variable cap_reason "LITHE's figure is the charge drawn through the pin while a linear input ramp lasts, over VDD, averaged over the kit's grid of the cell; the verifier's drives the pin with a constant current sized from the library's own figure and times the swing from rail to rail. The two stimuli split the Miller charge differently at single points (up to 7.5%) but their grid averages agree within 1% (measured on clkinvkapwr_4, isobufsrc_1/_8 and inputiso1n_1 at 25 C before the 5% bound was set); a doubled capacitance is far outside."
    variable random_points [lithe::spec::get sample random_points count]
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# --- the manifest ------------------------------------------------------------

proc lithe::verify::read_manifest {dir} {
    set p [file join $dir manifest.dict]
    if {![file readable $p]} {
        lithe_error 6021 "verify: no manifest in $dir ($p): write_liberty writes one beside the libraries"
    }
    set m {}
    foreach line [split [lithe::work::read_file $p] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        if {[catch {lassign $line k v; dict set m $k $v}]} {
            lithe_error 6022 "verify: manifest $p: line '$line' is not a key and a value"
        }
    }
    foreach k {format kit options libraries cells} {
        if {![dict exists $m $k]} { lithe_error 6023 "verify: manifest $p lacks '$k'" }
    }
    if {[dict get $m format] ne "lithe-manifest-1"} {
        lithe_error 6024 "verify: manifest $p is of format '[dict get $m format]', not lithe-manifest-1"
    }
    return $m
}

proc lithe::verify::option_line {options} {
    set out {noinit}
    dict for {k v} $options { lappend out "$k=$v" }
    return [join $out]
}

# --- points ------------------------------------------------------------------

# The points of an arc the verifier simulates, as {set rows}: every entry
# at the tables' indices (g<i>_<j>), every midpoint between adjacent
# indices (m<i>_<j>) and seeded random points inside the grid (r<k>), each
# set a list of rows of {tag slew load}.
proc lithe::verify::point_sets {info cellname ai arc} {
    variable random_points
    set i1 [dict get $arc index_1]
    set i2 [dict get $arc index_2]
    set sets {}
    dict set sets g [grid_rows g $i1 $i2]
    dict set sets m [grid_rows m [lithe::vdeck::midpoints $i1] [lithe::vdeck::midpoints $i2]]
    # uniform in log(slew) x log(load), seeded by library, cell and arc
    set seed [seed "[dict get $info name]/$cellname/$ai/random"]
    set row {}
    for {set k 0} {$k < $random_points} {incr k} {
        set u [lcg seed]
        set v [lcg seed]
        set s [expr {exp(log([lindex $i1 0]) + $u * (log([lindex $i1 end]) - log([lindex $i1 0])))}]
        set c [expr {exp(log([lindex $i2 0]) + $v * (log([lindex $i2 end]) - log([lindex $i2 0])))}]
        lappend row [list r$k [format %.6g $s] [format %.6g $c]]
    }
    dict set sets r [list $row]
    return $sets
}

proc lithe::verify::grid_rows {prefix i1 i2} {
    set rows {}
    set i 0
    foreach s $i1 {
        set row {}
        set j 0
        foreach c $i2 {
            lappend row [list $prefix${i}_$j $s $c]
            incr j
        }
        lappend rows $row
        incr i
    }
    return $rows
}

# A seed from a text: the same points for the same library, cell and arc.
proc lithe::verify::seed {text} {
    return [scan [string range [lithe::hash::text $text] 0 6] %x]
}

# A fixed linear congruential generator in (0, 1): the same points every run.
proc lithe::verify::lcg {var} {
    upvar 1 $var x
    set x [expr {(1103515245 * $x + 12345) % 2147483648}]
    return [expr {($x + 0.5) / 2147483648.0}]
}

# --- simulation --------------------------------------------------------------

# Decks for libraries: per arc the point sets (plus kit points where asked),
# per input pin the capacitance deck; run as one batch.  extra: dict libpath
# -> cell -> ai -> {set mode rows} for points at the kit's indices.
# Returns dict libpath -> {delay {cell {ai {tag {q v}}}} cap {cell {pin {tag
# {attr v}}}}}, with kit-point values under delay-<mode>.
proc lithe::verify::simulate {V infos {extra {}} {label verify}} {
    set jobs {}
    set meta {}
    foreach info $infos {
        set lp [dict get $info path]
        set tag [file rootname [file tail $lp]]
        dict for {cellname cell} [dict get $info cells] {
            set ai 0
            foreach arc [dict get $cell arcs] {
                set sets [list [list [dict get $V cells $cellname mode] [point_sets $info $cellname $ai $arc]]]
                if {[dict exists $extra $lp $cellname $ai]} {
                    foreach {mode rows} [dict get $extra $lp $cellname $ai] {
                        lappend sets [list $mode [dict create k $rows]]
                    }
                }
                foreach ms $sets {
                    lassign $ms mode psets
                    set net [dict get $V cells $cellname nets $mode]
                    set models [dict get $V cells $cellname models $mode]
                    dict for {set rows} $psets {
                        set r 0
                        # table entries (0.1%) at steps of 1 ps, the rest (5%
                        # and 10% bounds) at steps that follow the output
                        set exact [expr {$set eq "g"}]
                        foreach row $rows {
                            lassign [lithe::vdeck::delay_deck $info $cellname $arc $net $models [dict get $V options] $row $exact] text plan
                            set id "verify/$tag/$cellname/[lithe::libinfo::arc_name $arc]/$mode/$set$r"
                            lappend jobs [list $id $text]
                            dict set meta $id [list delay $info $cellname $ai $arc $plan $mode]
                            incr r
                        }
                    }
                }
                incr ai
            }
            # pin capacitance is averaged over the kit's grid of the cell
            set kgrid [kit_grid $V $cellname]
            foreach pin [dict get $cell inputs] {
                if {![dict exists $cell caps $pin rise_capacitance] || ![dict exists $cell caps $pin fall_capacitance]} continue
                if {$kgrid eq {}} continue
                set mode [dict get $V cells $cellname mode]
                set r 0
                foreach row [grid_rows c {*}$kgrid] {
                    lassign [lithe::vdeck::cap_deck $info $cellname $pin [dict get $V cells $cellname nets $mode] \
                        [dict get $V cells $cellname models $mode] [dict get $V options] $row] text plan
                    set id "verify/$tag/$cellname/$pin/capacitance/c$r"
                    lappend jobs [list $id $text]
                    dict set meta $id [list cap $info $cellname $pin {} $plan $mode]
                    incr r
                }
            }
        }
    }
    # the latch's setup, hold and pulse-width probes (lithe::vseq), same
    # batch: every entry and midpoint of each constraint table
    set vs [lithe::vseq::jobs $V $infos]
    lappend jobs {*}[dict get $vs jobs]
    set outs [lithe::runner::run $jobs $label]
    set spice {}
    dict for {id m} $meta {
        lassign $m kind info cellname which arc plan mode
        set vals [lithe::measure::parse [dict get $outs $id]]
        set lp [dict get $info path]
        if {$kind eq "cap"} {
            dict for {t qv} [lithe::vdeck::cap_results $info $cellname $which $plan $vals] {
                dict set spice $lp cap $cellname $which $t $qv
            }
            continue
        }
        set key [expr {$mode eq [dict get $V cells $cellname mode] ? "delay" : "delay-$mode"}]
        dict for {t qv} [lithe::vdeck::delay_results $info $cellname $arc $plan $vals] {
            # kit points of the library's own netlist go with its other runs
            dict set spice $lp $key $cellname $which $t $qv
        }
    }
    return [lithe::vseq::collect $infos $vs $outs $spice]
}

# The kit's own grid of a cell, {index_1 index_2} of the first delay table
# of the kit's description of the cell (the manifest's kit), or {}.
proc lithe::verify::kit_grid {V cellname} {
    set kc [lithe::liberty::read_cell [dict get $V kit header_lib] $cellname]
    if {$kc eq {}} { return {} }
    foreach pin [lithe::liberty::groups $kc pin] {
        foreach t [lithe::liberty::groups $pin timing] {
            set tab [lithe::liberty::group $t cell_rise]
            if {$tab ne {}} {
                return [list [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]] \
                    [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
            }
        }
    }
    return {}
}

# --- checks of one library against its runs --------------------------------

# An arc as the report names it: an arc from a latch's enable with its
# timing_type (its tables are keyed by the value the latch takes).
proc lithe::verify::arc_label {arc} {
    set t [lithe::vdeck::arc_type $arc]
    return "[lithe::libinfo::arc_name $arc][expr {$t eq "combinational" ? "" : " ($t)"}]"
}

# The table entries that were run against the runs at their indices.
proc lithe::verify::entry_check {info spice} {
    variable entry_bound
    variable entry_floor
    variable quantities
    set floor [expr {$entry_floor / [dict get $info units time]}]
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $cell arcs] {
            set worst {}
            set fails {}
            set n 0
            foreach q $quantities {
                set i 0
                foreach row [dict get $arc tables $q] {
                    set j 0
                    foreach got $row {
                        if {![dict exists $spice delay $cellname $ai g${i}_$j]} { incr j; continue }
                        set ref [dict get $spice delay $cellname $ai g${i}_$j $q]
                        set g [lithe::gates::within $got $ref $entry_bound $floor]
                        if {![dict get $g ok]} { lappend fails [list $q g${i}_$j $got $ref] }
                        if {![dict exists $worst $q] || [dict get $g share] > [lindex [dict get $worst $q] 0]} {
                            dict set worst $q [list [dict get $g share] [dict get $g rel] [dict get $g err] \
                                [lindex [dict get $arc index_1] $i] [lindex [dict get $arc index_2] $j] $got $ref]
                        }
                        incr n
                        incr j
                    }
                    incr i
                }
            }
            dict set out $cellname $ai [dict create arc [arc_label $arc] \
                entries $n in_tables [expr {[llength $quantities] * [llength [dict get $arc index_1]] * [llength [dict get $arc index_2]]}] \
                worst $worst fails $fails]
            incr ai
        }
    }
    return $out
}

# Each input pin's capacitance, rise_capacitance and fall_capacitance
# against the constant-current runs averaged over the pin's grid.
proc lithe::verify::cap_check {info spice} {
    variable cap_bound
    set out {}
    dict for {cellname cell} [dict get $info cells] {
        foreach pin [dict get $cell inputs] {
            if {![dict exists $spice cap $cellname $pin]} {
                if {[dict exists $cell caps $pin]} {
                    dict set out $cellname $pin capacitance [list 0 "" "" missing]
                }
                continue
            }
            set sum {rise_capacitance 0.0 fall_capacitance 0.0}
            set n 0
            dict for {t v} [dict get $spice cap $cellname $pin] {
                foreach a {rise_capacitance fall_capacitance} {
                    dict set sum $a [expr {[dict get $sum $a] + [dict get $v $a]}]
                }
                incr n
            }
            set ref [dict create rise_capacitance [expr {[dict get $sum rise_capacitance] / $n}] \
                fall_capacitance [expr {[dict get $sum fall_capacitance] / $n}]]
            dict set ref capacitance [expr {([dict get $ref rise_capacitance] + [dict get $ref fall_capacitance]) / 2.0}]
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $cell caps $pin $a]} {
                    dict set out $cellname $pin $a [list 0 "" [dict get $ref $a] missing]
                    continue
                }
                set got [dict get $cell caps $pin $a]
                set g [lithe::gates::within $got [dict get $ref $a] $cap_bound 0.0]
                dict set out $cellname $pin $a [list [dict get $g ok] $got [dict get $ref $a] [dict get $g rel]]
            }
        }
    }
    return $out
}

# OpenSTA's interpolation of the library at the midpoints and the random
# points against the runs there: one sta run for every arc of the library.
proc lithe::verify::unseen_check {info spice} {
    variable random_points
    variable unseen_bound
    variable unseen_floor
    variable quantities
    set tu [expr {[dict get $info units time] / 1e-9}]
    set floor [expr {$unseen_floor / [dict get $info units time]}]
    set queries {}
    set tags {}
    dict for {cellname cell} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $cell arcs] {
            set pts {}
            set sets [point_sets $info $cellname $ai $arc]
            foreach row [concat [dict get $sets m] [dict get $sets r]] {
                foreach pt $row {
                    lassign $pt t s c
                    if {![dict exists $spice delay $cellname $ai $t]} {
                        lithe_error 6025 "verify [dict get $info name]: cell $cellname arc [arc_label $arc]: no run at point $t ($s, $c)"
                    }
                    lappend pts [list $s $c]
                    lappend tags [list $cellname $ai $t $s $c]
                }
            }
            lappend queries [list $cellname [dict get $arc related_pin] [dict get $arc pin] $pts]
            incr ai
        }
    }
    set sta [concat {*}[lithe::sta_query::lib_values [dict get $info path] $queries]]
    set out {}
    foreach tg $tags v $sta {
        lassign $tg cellname ai t s c
        if {![dict exists $out $cellname $ai]} {
            set arc [lindex [dict get $info cells $cellname arcs] $ai]
            dict set out $cellname $ai [dict create arc [arc_label $arc] \
                sense [dict get $arc timing_sense] points 0 \
                in_tables [expr {([llength [dict get $arc index_1]] - 1) * ([llength [dict get $arc index_2]] - 1) + $random_points}] \
                worst {} fails {}]
        }
        set m [dict get $out $cellname $ai]
        dict incr m points
        foreach q $quantities {
            set ref [dict get $spice delay $cellname $ai $t $q]
            # OpenSTA answers in ns
            set got [expr {[dict get $v $q] / $tu}]
            set g [lithe::gates::within $got $ref $unseen_bound $floor]
            if {![dict get $g ok]} { dict lappend m fails [list $q $t $got $ref] }
            set kind [expr {[string index $t 0] eq "m" ? "midpoint" : "random"}]
            set key [list $q $kind]
            if {![dict exists $m worst $key] || [dict get $g share] > [lindex [dict get $m worst $key] 0]} {
                dict set m worst $key [list [dict get $g share] [dict get $g rel] [dict get $g err] $s $c $got $ref $unseen_bound]
            }
        }
        dict set out $cellname $ai $m
    }
    return $out
}

# The three checks by value, and their failures as keys naming the check,
# cell, arc (or pin), quantity and point.
proc lithe::verify::check_values {info spice} {
    set e [entry_check $info $spice]
    set c [cap_check $info $spice]
    set u [unseen_check $info $spice]
    # the latch's constraints against their criterion (lithe::vseq)
    set s [lithe::vseq::check $info $spice]
    return [dict create entries $e caps $c unseen $u constraints [dict get $s results] \
        keys [concat [fail_keys $e $c $u] [dict get $s keys]]]
}

proc lithe::verify::fail_keys {entries caps unseen} {
    set keys {}
    dict for {cellname per} $entries {
        dict for {ai m} $per {
            foreach f [dict get $m fails] {
                lappend keys [list entry $cellname $ai [lindex $f 0] [lindex $f 1]]
            }
        }
    }
    dict for {cellname per} $caps {
        dict for {pin attrs} $per {
            dict for {a v} $attrs {
                if {![lindex $v 0]} { lappend keys [list cap $cellname $pin $a] }
            }
        }
    }
    dict for {cellname per} $unseen {
        dict for {ai m} $per {
            foreach f [dict get $m fails] {
                lappend keys [list unseen $cellname $ai [lindex $f 0] [lindex $f 1]]
            }
        }
    }
    return $keys
}

# --- against the kit ---------------------------------------------------------

# The kit's tables for an arc: {{index_1 index_2} {quantity rows ...}}, the
# timing group with delay tables found by related pin and timing_type (and
# when, where the kit has one: the kit's latch D -> Q has none, LITHE's
# when "SLEEP_B" names the phase it was measured in).
proc lithe::verify::kit_tables {kc arc} {
    variable quantities
    set pin [lithe::liberty::group $kc pin [dict get $arc pin]]
    if {$pin eq {}} { return {{} {}} }
    foreach t [lithe::liberty::groups $pin timing] {
        if {[lithe::liberty::attr $t related_pin] ne [dict get $arc related_pin]} continue
        if {[lithe::liberty::attr $t timing_type combinational] ne [lithe::vdeck::arc_type $arc]} continue
        if {[lithe::liberty::group $t cell_rise] eq {}} continue
        set kw [lithe::liberty::attr $t when]
        if {$kw ne "" && $kw ne [dict get $arc when]} continue
        set out {}
        set grid {}
        foreach q $quantities {
            set tg [lithe::liberty::group $t $q]
            if {$grid eq {}} {
                set grid [list [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]] \
                               [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]]
            }
            dict set out $q [lithe::liberty::table_values $tg]
        }
        return [list $grid $out]
    }
    return {{} {}}
}

# Positions of the values of sub in full (relative 1e-6), or {} when one is
# missing.
proc lithe::verify::positions {sub full} {
    set out {}
    foreach v $sub {
        set k -1
        set i 0
        foreach f $full {
            if {abs($f - $v) <= 1e-6 * abs($v)} { set k $i; break }
            incr i
        }
        if {$k < 0} { return {} }
        lappend out $k
    }
    return $out
}

# The kit's reference library at a library's condition (the manifest's),
# or "".
proc lithe::verify::kit_reference {V info} {
    return [lithe::kit::reference_liberty [dict get $V kit] [dict get $info cond]]
}

# Points at the kit's indices that the verifier must simulate, for every
# library with a kit reference: where the kit's grid is not inside the
# library's, with the library's netlist; always with the plain netlist.
proc lithe::verify::kit_points {V infos} {
    set extra {}
    foreach info $infos {
        set ref [kit_reference $V $info]
        if {$ref eq ""} continue
        dict for {cellname cell} [dict get $info cells] {
            set kc [lithe::liberty::read_cell $ref $cellname]
            if {$kc eq {}} continue
            set ai 0
            foreach arc [dict get $cell arcs] {
                lassign [kit_tables $kc $arc] kgrid kt
                if {$kgrid ne {}} {
                    set rows [grid_rows k {*}$kgrid]
                    set mode [dict get $V cells $cellname mode]
                    set inside [expr {[llength [positions [lindex $kgrid 0] [dict get $arc index_1]]]
                        && [llength [positions [lindex $kgrid 1] [dict get $arc index_2]]]}]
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
proc lithe::verify::kit_table_bounds {m class} {
    variable kit_bound
    variable kit_class_bound
    variable kit_class_tables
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
proc lithe::verify::kit_arc_verdict {mine kit bounds} {
    variable quantities
    set e {}
    set per_table {}
    foreach q $quantities {
        set eq [lithe::gates::rel_errors [dict get $mine $q] [dict get $kit $q]]
        dict set per_table $q [lithe::gates::median $eq]
        lappend e {*}$eq
    }
    set g [lithe::gates::tables_within $per_table $bounds]
    return [dict replace $g per_table $per_table max [tcl::mathfunc::max {*}$e] points [llength $e]]
}

# Median |LITHE - kit| / kit over every point of the four tables at the
# kit's own indices, per arc and netlist mode; and each pin capacitance.
proc lithe::verify::kit_check {V info spice} {
    variable kit_cap_bound
    variable quantities
    set ref [kit_reference $V $info]
    if {$ref eq ""} { return {} }
    set out {}
    set caps {}
    dict for {cellname cell} [dict get $info cells] {
        set kc [lithe::liberty::read_cell $ref $cellname]
        if {$kc eq {}} continue
        set mode [dict get $V cells $cellname mode]
        set ai 0
        foreach arc [dict get $cell arcs] {
            lassign [kit_tables $kc $arc] kgrid kt
            if {$kt eq {}} { incr ai; continue }
            set class [lithe::pullup::single_finger \
                [lithe::pullup::of_kit_cell [dict get $V kit] $cellname [dict get $arc pin]]]
            set p1 [positions [lindex $kgrid 0] [dict get $arc index_1]]
            set p2 [positions [lindex $kgrid 1] [dict get $arc index_2]]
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
                    foreach q $quantities {
                        set rows {}
                        for {set i 0} {$i < [llength [lindex $kgrid 0]]} {incr i} {
                            set row {}
                            for {set j 0} {$j < [llength [lindex $kgrid 1]]} {incr j} {
                                lappend row [dict get $spice $key $cellname $ai k${i}_$j $q]
                            }
                            lappend rows $row
                        }
                        dict set mine $q $rows
                    }
                }
                set bounds [kit_table_bounds $m $class]
                set g [kit_arc_verdict $mine $kt $bounds]
                dict set out $cellname $ai $m [list [dict get $g median] [dict get $g max] \
                    [dict get $g points] [dict get $g bound] $where [dict get $g ok] \
                    [dict get $g per_table] [dict get $g worst] $class $bounds]
            }
            incr ai
        }
        dict for {pin attrs} [dict get $cell caps] {
            set kp [lithe::liberty::group $kc pin $pin]
            foreach a {capacitance rise_capacitance fall_capacitance} {
                if {![dict exists $attrs $a]} continue
                set kv [lithe::liberty::attr $kp $a]
                if {![string is double -strict $kv]} continue
                set got [dict get $attrs $a]
                set g [lithe::gates::within $got $kv [dict get $kit_cap_bound $mode] 0.0]
                dict set caps $cellname $pin $a [list [dict get $g ok] $got $kv [expr {($got - $kv) / $kv}]]
            }
        }
    }
    return [dict create arcs $out caps $caps]
}

# --- the run -----------------------------------------------------------------

# Run every check on the libraries of the manifest in dir; returns
# {pass 0|1 report PATH results R}.
proc lithe::verify::run {dir} {
    variable entry_reason
    variable cap_reason
    variable entry_bound
    variable entry_floor
    variable cap_bound
    set M [read_manifest $dir]
    set stats0 [lithe::runner::stats]
    set mk [dict get $M kit]
    set kit [lithe::kit::resolve [dict get $mk name] [dict get $mk corner] [dict get $mk vdd] [dict get $mk models]]
    set V [dict create kit $kit options [option_line [dict get $M options]] \
        libraries [dict get $M libraries] cells {}]
    set R [dict create dir $dir libs {} lvs {} netlists {} planted {} \
        models [list [dict get $mk models] [expr {[lithe::hash::file [dict get $mk models]] eq [dict get $mk models_sha256]}]]]
    # 1. the netlists: the verifier's own extraction, LVS-checked; the plain
    # netlist too, for the kit comparison
    dict for {cellname c} [dict get $M cells] {
        set mode [dict get $c netlist_mode]
        foreach m [lsort -unique [list $mode plain]] {
            set net [lithe::extract::netlist $kit $cellname $m]
            dict set V cells $cellname nets $m $net
            dict set V cells $cellname models $m [lithe::kit::model_include $kit [lithe::work::read_file [dict get $net netlist]]]
        }
        dict set V cells $cellname mode $mode
        set net [dict get $V cells $cellname nets $mode]
        dict set R lvs $cellname [list $mode [dict get $net lvs] \
            [expr {$mode eq "plain" || [string match "*match uniquely*" [dict get $net lvs]]}]]
        dict set R netlists $cellname [list [dict get $net sha256] [dict get $c netlist_sha256] \
            [expr {[dict get $net sha256] eq [dict get $c netlist_sha256]}]]
    }
    set infos {}
    dict for {file cond} [dict get $M libraries] {
        set path [file join $dir $file]
        if {![file readable $path]} {
            lithe_error 6020 "verify: the manifest lists $file, which is not in $dir"
        }
        lappend infos [dict replace [lithe::libinfo::read $path] cond $cond]
    }
    # 2. every run of every library in one batch
    set spice [simulate $V $infos [kit_points $V $infos]]
    foreach info $infos {
        set lp [dict get $info path]
        set r [dict create path $lp name [dict get $info name] \
            temp [dict get $info temp] extrapolated [lithe::gates::extrapolated [dict get $info temp]] \
            marked [dict get $info extrapolated]]
        dict set r sta [lithe::signoff::sta_read $lp]
        dict set r lint [lithe::signoff::lint $lp]
        dict set r yosys [lithe::signoff::yosys_map $lp]
        # OpenSTA's setup/hold through the latch against its own tables
        if {[lithe::signoff::has_latch $lp]} { dict set r latch [lithe::signoff::latch_path $lp] }
        dict set r kit [kit_check $V $info [dict get $spice $lp]]
        set cv [check_values $info [dict get $spice $lp]]
        dict set r entries [dict get $cv entries]
        dict set r caps [dict get $cv caps]
        dict set r unseen [dict get $cv unseen]
        dict set r keys [dict get $cv keys]
        dict set r constraints [dict get $cv constraints]
        dict set r constraint_kit [lithe::vseq::kit_compare $info [kit_reference $V $info]]
        dict lappend R libs $r
    }
    # 3. planted faults in copies of one library
    dict set R planted [planted_faults $V $infos [dict get $R libs]]
    set stats1 [lithe::runner::stats]
    dict set R runs [expr {[dict get $stats1 runs] - [dict get $stats0 runs]}]
    dict set R hits [expr {[dict get $stats1 hits] - [dict get $stats0 hits]}]
    dict set R decks [expr {[dict get $stats1 decks] - [dict get $stats0 decks]}]
    dict set R core_s [expr {([dict get $stats1 run_ms] - [dict get $stats0 run_ms]) / 1000.0}]
    dict set R provenance [lithe::provenance::record]
    dict set R bounds [bounds_in_use]
    dict set R entry_bound [list $entry_bound $entry_floor $entry_reason]
    dict set R cap_bound [list $cap_bound $cap_reason]
    set pass [lithe::report::passes $R]
    set report [file join $dir report.md]
    lithe::work::write_atomic $report [lithe::report::markdown $R]
    lithe::work::write_atomic [file join $dir results.dict] "[list figures [lithe::report::figures $R] results $R]\n"
    return [dict create pass $pass report $report results $R]
}

# Every bound this run applied, as the specification names them: dict
# section -> id -> key -> value (tests compare them with spec/bounds.tcl).
proc lithe::verify::bounds_in_use {} {
    set out {}
    foreach u [lithe::spec::uses] {
        lassign $u section id key var
        # the first variable named: the verifier's own
        if {[dict exists $out $section $id $key]} continue
        set v [lithe::spec::in_use $var]
        set opts [lrange $var 1 end]
        if {[dict exists $opts scale] && $v ne ""} { set v [expr {$v / [dict get $opts scale]}] }
        dict set out $section $id $key $v
    }
    return $out
}

# The library the faults are planted in: 25 C where there is one (it has
# a kit reference), else the first.
proc lithe::verify::plant_target {infos} {
    foreach info $infos {
        if {[dict get $info temp] == 25} { return $info }
    }
    return [lindex $infos 0]
}

# Planted faults (lithe::plant): the full set in copies of one library,
# and in each other library one entry just past the entry tolerance (on
# alternating sides and cells), each copy verified as any library is: its
# own decks (those of unchanged arcs come from the cache), OpenSTA on the
# copy.  A fault is caught when failures its library itself does not have
# appear on the planted arc, entry or pin; any new failure elsewhere is a
# false report.  Faults planted inside the tolerance must raise none.  Each
# fault also says whether every point it touches was simulated: a fault is
# only ever caught on points the check runs.
proc lithe::verify::planted_faults {V infos libs} {
    variable entry_bound
    variable entry_floor
    variable cap_bound
    set target [plant_target $infos]
    set base {}
    foreach r $libs { dict set base [dict get $r path] [dict get $r keys] }
    set floor [expr {$entry_floor / [dict get $target units time]}]
    set faults {}
    foreach p [concat [lithe::plant::faults $target $entry_bound $floor $cap_bound] [lithe::vseq::faults $target]] {
        lappend faults [dict replace $p info $target]
    }
    set n 0
    foreach info $infos {
        if {[dict get $info path] eq [dict get $target path]} continue
        set floor [expr {$entry_floor / [dict get $info units time]}]
        set p [lithe::plant::temperature_fault $info $n [expr {$n % 2 ? -1 : 1}] $entry_bound $floor]
        lappend faults [dict replace $p info $info]
        incr n
    }
    set pinfos {}
    foreach p $faults {
        set info [dict get $p info]
        set path [file join [lithe::work::dir run verify planted] "[dict get $p name]_[file tail [dict get $info path]]"]
        lithe::work::write_atomic $path [dict get $p text]
        lappend pinfos [dict replace [lithe::libinfo::read $path] cond [dict get $info cond]]
    }
    set spice [simulate $V $pinfos {} "verify (planted faults)"]
    set out {}
    foreach p $faults pi $pinfos {
        set sp [dict get $spice [dict get $pi path]]
        set keys [dict get [check_values $pi $sp] keys]
        set own [dict get $base [dict get $p info path]]
        set caught 0
        set elsewhere {}
        foreach k $keys {
            if {$k in $own} continue
            if {[lithe::plant::on_target $p $k]} { incr caught } else { lappend elsewhere $k }
        }
        lassign [fault_points $p $pi $sp] npoints nrun
        set expect [dict get $p expect]
        set ok [expr {($expect eq "caught" ? $caught > 0 : $caught == 0) && ![llength $elsewhere] && $npoints > 0 && $nrun == $npoints}]
        lappend out [dict create name [dict get $p name] what [dict get $p what] target [dict get $p target] \
            library [dict get $p info name] temp [dict get $p info temp] path [dict get $pi path] \
            expect $expect caught $caught elsewhere $elsewhere points $npoints simulated $nrun ok $ok]
    }
    set ok [expr {[llength $out] > 0}]
    foreach f $out { if {![dict get $f ok]} { set ok 0 } }
    return [dict create library [dict get $target name] faults $out ok $ok]
}

# The points a planted fault touches and how many of them the check ran:
# {touched run}.  A pin's capacitance runs; a delay arc's entries (the
# target's, or all of them) at their indices; a constraint arc's entries
# (the target's tags, or every entry of the tables it names) among the
# probes planned.
proc lithe::verify::fault_points {p pi spice} {
    lassign [dict get $p target] kind cellname where what tags
    if {$kind eq "pin"} {
        return [list 1 [dict exists $spice cap $cellname $where]]
    }
    if {[string is integer -strict $where]} {
        set arc [lindex [dict get $pi cells $cellname arcs] $where]
        if {$tags eq ""} {
            set tags [lmap pt [concat {*}[grid_rows g [dict get $arc index_1] [dict get $arc index_2]]] { lindex $pt 0 }]
        }
        set run 0
        foreach t $tags { if {[dict exists $spice delay $cellname $where $t]} { incr run } }
        return [list [llength $tags] $run]
    }
    # a constraint arc: its tables' entries against the probes planned
    set touched 0
    set run 0
    set ci 0
    foreach con [dict get $pi cells $cellname constraints] {
        if {[lithe::vseq::arc_name $con] eq $where} {
            set kind [lithe::vseq::kind $pi $cellname $con]
            set planned {}
            if {[dict exists $spice constraints $cellname $ci]} {
                foreach e [dict get $spice constraints $cellname $ci plan entries] {
                    lappend planned [list [dict get $e q] [dict get $e tag]]
                }
            }
            foreach q {rise_constraint fall_constraint} {
                # the tables the fault names (setup_rise, hold_fall, ...)
                if {![dict exists $con tables $q] || [lithe::vseq::quantity $kind $q] ni $what} continue
                set i 0
                foreach row [dict get $con tables $q] {
                    set j 0
                    foreach v $row {
                        set tag [lithe::vseq::point_tag $con $i $j]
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

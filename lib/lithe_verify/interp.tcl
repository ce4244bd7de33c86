# The interpolation audit (report_interpolation): how far the practice of
# predicting a table entry at a temperature by linear interpolation in
# temperature between two corner libraries (the kit's tt corners, 25 and
# 100 C, by default), and linear extrapolation outside them, lies from
# LITHE's direct run at that temperature.  Read from the written files
# alone (the run's manifest and libraries, the kit's Liberty): every entry
# of every delay, transition and constraint table of every arc of every
# library, predicted at the same entry of the corner libraries (every
# library of a run shares its grids: no table interpolation anywhere in
# the comparison).  Beside it, the same prediction from the kit's own
# corner tables, whose load indices differ between the two corners (how
# they are put on one grid is said in the report, with what that step
# alone moves).  A report, not a pass mark: it judges nothing.
package provide lithe_verify::interp 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::cond
package require lithe_verify::table
package require lithe_verify::gates

namespace eval lithe_verify::interp {
    namespace import ::lithe::cmdargs::lithe_error
    # the arc classes and cell kinds the report groups by, in its order
    variable classes {{rise delay} {fall delay} {rise transition} {fall transition} setup hold {pulse width}}
    variable kinds {isolation {always-on buffer/inverter} latch other}
    variable regions {interpolated {extrapolated below} {extrapolated above} {models extrapolated}}
    # two indices are the same point within this share (the kit writes
    # some indices to 7 digits in one table and 9 in another)
    variable same_index 1e-5
}

# --- the arithmetic ---------------------------------------------------------

# The value at t on the line through (t0, v0) and (t1, v1): interpolation
# between them, extrapolation outside.
proc lithe_verify::interp::predict {t t0 v0 t1 v1} {
    return [expr {$v0 + ($t - $t0) * ($v1 - $v0) / double($t1 - $t0)}]
}

# (predicted - direct) / max(|direct|, floor): below zero the prediction is
# less than the direct run (less delay, a smaller setup or hold: a timing
# risk, under-guardbanding), above zero more (over-guardbanding).
proc lithe_verify::interp::rel_error {pred direct floor} {
    return [expr {($pred - $direct) / max(abs($direct), $floor)}]
}

# Where a temperature lies against the corners t0 < t1: at or above the
# temperature the models were fitted to the models are extrapolated,
# whatever the corners; else between the corners, below or above them.
proc lithe_verify::interp::region {t t0 t1} {
    if {[lithe_verify::gates::extrapolated $t]} { return "models extrapolated" }
    if {$t < $t0} { return "extrapolated below" }
    if {$t > $t1} { return "extrapolated above" }
    return interpolated
}

# A table's value at (x, y) as OpenSTA reads it: bilinear on its axes,
# linear from the outer interval beyond them; a table without index_2 is
# linear in x alone.
proc lithe_verify::interp::table_at {i1 i2 rows x y} {
    if {![llength $i2]} {
        lassign [lithe_verify::table::axis_pos $i1 $x] i t
        set r [lindex $rows 0]
        set a [lindex $r $i]
        set b [lindex $r [expr {min($i + 1, [llength $i1] - 1)}]]
        return [expr {$a + $t * ($b - $a)}]
    }
    return [lithe_verify::table::bilinear $i1 $i2 $rows $x $y]
}

# The position of x in an index, or -1 where it is none of its values.
proc lithe_verify::interp::index_of {idx x} {
    variable same_index
    set k 0
    foreach v $idx {
        if {abs($v - $x) <= $same_index * max(abs($x), abs($v))} { return $k }
        incr k
    }
    return -1
}

# Statistics of a list of errors: dict n least greatest median_abs p95_abs
# under (the share below zero).  Empty lists give n 0 and "" elsewhere.
proc lithe_verify::interp::stats {values} {
    set n [llength $values]
    if {!$n} { return [dict create n 0 least "" greatest "" median_abs "" p95_abs "" under ""] }
    set s [lsort -real $values]
    set a [lsort -real [lmap v $values { expr {abs($v)} }]]
    set under 0
    foreach v $values { if {$v < 0} { incr under } }
    return [dict create n $n least [lindex $s 0] greatest [lindex $s end] \
        median_abs [median $a] p95_abs [lindex $a [expr {max(0, int(ceil(0.95 * $n)) - 1)}]] \
        under [expr {double($under) / $n}]]
}

# The median of a sorted list.
proc lithe_verify::interp::median {sorted} {
    set n [llength $sorted]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# Whether error e is worse on its side than the point worst (a dict entry
# -> point) keeps for entry: side under keeps the most negative error,
# over the most positive; an error of the other sign is never kept.
proc lithe_verify::interp::worse {worst side entry e} {
    if {$side eq "under" ? $e >= 0 : $e <= 0} { return 0 }
    if {![dict exists $worst $entry]} { return 1 }
    set old [dict get $worst $entry error]
    return [expr {$side eq "under" ? $e < $old : $e > $old}]
}

# Keep in worst (a dict entry -> point) each entry's point with the
# largest error on its side (worse).
proc lithe_verify::interp::keep_worst {worst_var side entry point} {
    upvar 1 $worst_var worst
    if {[worse $worst $side $entry [dict get $point error]]} { dict set worst $entry $point }
}

# The n points of worst (as keep_worst keeps them) with the largest error
# on the side, the worst first; ties in the entry's name's order.
proc lithe_verify::interp::worst_list {worst side n} {
    set rows {}
    dict for {k p} $worst { lappend rows [list $k [dict get $p error] $p] }
    # lsort is stable: by name first, then by error
    set rows [lsort -dictionary -index 0 $rows]
    set rows [lsort -real [expr {$side eq "under" ? "-increasing" : "-decreasing"}] -index 1 $rows]
    return [lmap x [lrange $rows 0 [expr {$n - 1}]] { lindex $x 2 }]
}

# --- the libraries, read ----------------------------------------------------

# A cell's kind from its own group: a latch, an always-on cell, an
# isolation cell, else other.
proc lithe_verify::interp::kind_of {cellgroup} {
    if {[lithe::liberty::group $cellgroup latch] ne {}} { return latch }
    if {[lithe::liberty::attr $cellgroup always_on] eq "true"} { return "always-on buffer/inverter" }
    if {[lithe::liberty::attr $cellgroup is_isolation_cell] eq "true"} { return isolation }
    return other
}

# An arc class from a table and its timing_type.
proc lithe_verify::interp::class_of {table timing_type} {
    set m {cell_rise {rise delay} cell_fall {fall delay} rise_transition {rise transition} fall_transition {fall transition}}
    if {[dict exists $m $table]} { return [dict get $m $table] }
    switch -glob -- $timing_type {
        setup_* { return setup }
        hold_* { return hold }
        min_pulse_width { return "pulse width" }
    }
    return $timing_type
}

# Every table of a library as the audit compares them: dict key -> record,
# key {cell arc when table}, record dict cell kind class arc table pin
# related_pin timing_type when index_1 index_2 (as written) rows (in
# seconds) floor, in the library's order.
proc lithe_verify::interp::tables_of {info} {
    set floor $lithe_verify::gates::interp_floor
    set constraint_floor $lithe_verify::gates::interp_constraint_floor
    set tu [dict get $info units time]
    set kinds {}
    foreach c [lithe::liberty::groups [dict get $info lib] cell] {
        dict set kinds [lindex [dict get $c args] 0] [kind_of $c]
    }
    set out {}
    dict for {cell ci} [dict get $info cells] {
        foreach {what fl} [list arcs $floor constraints $constraint_floor] {
            foreach a [dict get $ci $what] {
                set when [expr {[dict exists $a when] ? [dict get $a when] : ""}]
                set label [lithe_verify::libinfo::arc_label $a]
                dict for {q rows} [dict get $a tables] {
                    set rec [dict create cell $cell kind [dict get $kinds $cell] \
                        class [class_of $q [dict get $a timing_type]] arc $label table $q \
                        pin [dict get $a pin] related_pin [dict get $a related_pin] \
                        timing_type [dict get $a timing_type] when $when \
                        index_1 [dict get $a index_1] index_2 [dict get $a index_2] \
                        rows [lmap r $rows { lmap v $r { expr {$v * $tu} } }] floor $fl]
                    dict set out [list $cell $label $when $q] $rec
                }
            }
        }
    }
    return $out
}

# The kit's table for an arc's table: {index_1 index_2 rows (s)} from the
# kit's cell group (read_cell), the timing group found by pin, related
# pin, timing_type and when (the arc's own when, else a kit group without
# when, which stands for any), or {} where the kit has none.
proc lithe_verify::interp::kit_table {kc rec tu} {
    if {$kc eq {}} { return {} }
    set pin [lithe::liberty::group $kc pin [dict get $rec pin]]
    if {$pin eq {}} { return {} }
    # the group with the arc's own when first, else one without when
    foreach want [list [dict get $rec when] ""] {
        foreach t [lithe::liberty::groups $pin timing] {
            if {[lithe::liberty::attr $t related_pin] ne [dict get $rec related_pin]} continue
            if {[lithe::liberty::attr $t timing_type combinational] ne [dict get $rec timing_type]} continue
            if {[lithe::liberty::attr $t when] ne $want} continue
            set tg [lithe::liberty::group $t [dict get $rec table]]
            if {$tg eq {}} continue
            set rows [lmap r [lithe::liberty::table_values $tg] { lmap v $r { expr {$v * $tu} } }]
            return [list [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]] \
                [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]] $rows]
        }
    }
    return {}
}

# The kit's prediction at the entries of a LITHE table that lie on the
# kit's first corner's grid: dict {i j} -> {k0 k1 k1_index}: k0 the first
# corner's entry there, k1 the second corner's table at the same slew and
# load (linear along its own indices, which differ from the first's), and
# k1_index the second corner's entry at the same position in its table,
# as if its indices were the first's.  {} where the kit has either table
# missing.
proc lithe_verify::interp::kit_map {rec kt0 kt1} {
    if {$kt0 eq {} || $kt1 eq {}} { return {} }
    lassign $kt0 a1 a2 r0
    lassign $kt1 b1 b2 r1
    set out {}
    set i 0
    foreach x [dict get $rec index_1] {
        set ik [index_of $a1 $x]
        if {$ik >= 0} {
            if {![llength [dict get $rec index_2]]} {
                if {![llength $a2]} {
                    # a table of one axis is one row: its entries are {0 i}
                    dict set out [list 0 $i] [list [lindex $r0 0 $ik] [table_at $b1 $b2 $r1 $x ""] \
                        [expr {$ik < [llength [lindex $r1 0]] ? [lindex $r1 0 $ik] : ""}]]
                }
            } else {
                set j 0
                foreach y [dict get $rec index_2] {
                    set jk [index_of $a2 $y]
                    if {$jk >= 0 && [llength $b2]} {
                        set same [expr {$ik < [llength $r1] && $jk < [llength [lindex $r1 $ik]]}]
                        dict set out [list $i $j] [list [lindex $r0 $ik $jk] [table_at $b1 $b2 $r1 $x $y] \
                            [expr {$same ? [lindex $r1 $ik $jk] : ""}]]
                    }
                    incr j
                }
            }
        }
        incr i
    }
    return $out
}

# The largest share by which the kit's second corner's indices differ
# from its first's, position by position: {index_1 share index_2 share}.
proc lithe_verify::interp::index_shift {kt0 kt1} {
    set out {}
    foreach k {0 1} name {index_1 index_2} {
        set m 0.0
        foreach a [lindex $kt0 $k] b [lindex $kt1 $k] {
            if {$a eq "" || $b eq "" || $a == 0} continue
            set m [expr {max($m, abs($b - $a) / abs($a))}]
        }
        dict set out $name $m
    }
    return $out
}

# The kit's side: its corner libraries at the run's kit, corner and VDD,
# and for every table of the first corner's library the kit's prediction
# map (kit_map).  -> dict paths note maps shifts tables tables_with_kit
# points: note says why there is no kit side ("" where there is one);
# shifts cell -> index_shift of its first table the kit has at both
# corners.
proc lithe_verify::interp::kit_side {M tab0 t0 t1} {
    set mk [dict get $M kit]
    set kit [lithe::kit::resolve [dict get $mk name] [dict get $mk corner] [dict get $mk vdd] [dict get $mk models]]
    set out [dict create paths {} note "" maps {} shifts {} tables [dict size $tab0] tables_with_kit 0 points 0 cells_without {}]
    set paths {}
    set units {}
    foreach t [list $t0 $t1] {
        set cond [dict create corner [dict get $mk corner] vdd [dict get $mk vdd] temp $t]
        set p [lithe::kit::reference_liberty $kit $cond]
        if {$p eq ""} {
            dict set out note "the kit ships no [lithe::cond::name $cond] library ([lithe::kit::shown_path [lithe::kit::reference_path $kit $cond]])"
            return $out
        }
        lappend paths $p
        lappend units [dict get [lithe::liberty::units [lithe::liberty::read_header $p] $p] time]
    }
    dict set out paths [lmap p $paths { lithe::kit::shown_path $p }]
    # each kit file read for every cell before the next file (the reader
    # keeps one file's text at a time)
    set cells [lsort -unique [lmap {k rec} $tab0 { dict get $rec cell }]]
    set kcs {}
    foreach p $paths {
        foreach cell $cells { dict lappend kcs $cell [lithe::liberty::read_cell $p $cell] }
    }
    foreach cell $cells {
        if {[lindex [dict get $kcs $cell] 0] eq {} || [lindex [dict get $kcs $cell] 1] eq {}} {
            dict lappend out cells_without $cell
        }
    }
    dict for {k rec} $tab0 {
        set cell [dict get $rec cell]
        lassign [dict get $kcs $cell] kc0 kc1
        set kt0 [kit_table $kc0 $rec [lindex $units 0]]
        set kt1 [kit_table $kc1 $rec [lindex $units 1]]
        set m [kit_map $rec $kt0 $kt1]
        if {![dict size $m]} continue
        dict set out maps $k $m
        dict incr out tables_with_kit
        dict incr out points [dict size $m]
        if {![dict exists $out shifts $cell] && [llength [lindex $kt0 1]]} {
            dict set out shifts $cell [index_shift $kt0 $kt1]
        }
    }
    return $out
}

# The interpolation audit (report_interpolation) on planted runs: the
# committed sample library (tests/cases/lithe_sky130_fd_sc_hd__tt_150C_1v80.lib,
# every kind of arc and table of the seven cells) rewritten at other
# temperatures with every entry a known function of temperature, so that
# every error the audit reports has a closed form computed here; a library
# that is the exact interpolation of the corners'; entries bumped by the
# specification's planted_bump; the kit's prediction against the kit's
# tables read here by text; the arithmetic on tables whose corners all
# differ; and every input it refuses.  No simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::spec
package require lithe_verify::interp_run

set dir [test_dir interp]
set sample [read_text [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]]
set A [lithe::spec::get audit interpolation]
set floor [dict get $A floor]
set cfloor [dict get $A constraint_floor]
set bump [dict get $A planted_bump]
set tp [dict get $A planted_temp]

# --- planted runs ----------------------------------------------------------

# Each table's entries at T: the sample's value times g(T) = 1 + a (T - 25)
# + b (T - 25)^2, a and b of its table: bent in temperature, so that the
# line through 25 and 100 C misses by a known amount, at most a few per
# cent from -40 to 150 C.
set coef {cell_rise {0.0012 2e-6} cell_fall {0.0020 -3e-6} rise_transition {0.0015 4e-6}
    fall_transition {0.0018 -2e-6} rise_constraint {0.0010 5e-6} fall_constraint {-0.0010 -4e-6}}
proc g {q t} {
    lassign [dict get $::coef $q] a b
    return [expr {1.0 + $a * ($t - 25) + $b * ($t - 25) ** 2}]
}

proc tag {t} {
    # not through expr, which reads 025 as an octal number
    if {$t < 0} { return [format n%02d [expr {-$t}]] }
    return [format %03d $t]
}
proc lib_name {t} { return "lithe_sky130_fd_sc_hd__tt_[tag $t]C_1v80.lib" }

# The sample's text at temperature t, every table value v replaced by
# [fn ctx i j {v}] (rewrite_tables).
proc retemp {t fn} {
    return [rewrite_tables [list $::sample] 150 $t $fn]
}

# The value of an entry at t by the bent law.
proc bent {t ctx i j vals} { return [expr {[lindex $vals 0] * [g [dict get $ctx table] $t]}] }

# A run in dir: one library per temperature (from {t fn} pairs) and the
# manifest write_liberty writes beside them.
proc plant_run {name libs} {
    set d [file join $::dir $name]
    file delete -force $d
    file mkdir $d
    set ls {}
    foreach {t fn} $libs {
        write_script $d [lib_name $t] [retemp $t $fn]
        lappend ls [lib_name $t] [list corner tt vdd 1.8 temp $t]
    }
    set cells {}
    foreach {- c} [regexp -all -inline {\n    cell \("([^"]+)"\)} $::sample] {
        dict set cells $c {netlist_mode extracted netlist_sha256 none}
    }
    write_script $d manifest.dict [lithe::record::text [dict create format $lithe::record::format \
        kit {name sky130A corner tt vdd 1.8 models {} models_sha256 {}} options {} model_files {} \
        simulator ngspice-45 option_line noinit recipe {} libraries $ls cells $cells decks {}]]
    return $d
}

# The entry (cell, arc's related pin, pin, timing_type, table, i, j) the
# bumps go on, and fn's that bump it at one temperature.
proc on_entry {ctx i j entry} {
    lassign $entry cell rel pin tt q ei ej
    return [expr {[dict get $ctx cell] eq $cell && [dict get $ctx related_pin] eq $rel && [dict get $ctx pin] eq $pin
        && [dict get $ctx timing_type] eq $tt && [dict get $ctx table] eq $q && $i == $ei && $j == $ej}]
}
# The exact line through the 25 and 100 C entries at t, with a share
# added to each entry of the bumps ({entry share ...}).
proc on_line {t bumps ctx i j vals} {
    set v0 [expr {double([format %.17g [bent 25 $ctx $i $j $vals]])}]
    set v1 [expr {double([format %.17g [bent 100 $ctx $i $j $vals]])}]
    set x [expr {$v0 + ($t - 25) * ($v1 - $v0) / 75.0}]
    foreach {e share} $bumps {
        if {[on_entry $ctx $i $j $e]} { set x [expr {$x * (1.0 + $share)}] }
    }
    return $x
}

proc audit {d {corners {25 100}}} {
    return [lithe_verify::interp::audit $d $corners [file join $d interpolation]]
}

# The rows of points.tsv: a list of dicts by its header; the points off
# the corners, or (corners 1) the corners' rows, the kit's error alone.
proc points {d {corners 0}} {
    set lines [split [string trim [read_text [file join $d interpolation points.tsv]] \n] \n]
    set head [split [lindex $lines 0] \t]
    set out {}
    foreach l [lrange $lines 1 end] {
        set p {}
        foreach k $head v [split $l \t] { dict set p $k $v }
        if {([dict get $p region] eq "corner") == $corners} { lappend out $p }
    }
    return $out
}

set E1 {sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A Y combinational cell_fall 5 4}
set E2 {sky130_fd_sc_hd__lpflow_inputiso1n_1 SLEEP_B X combinational cell_rise 5 2}

set bentfn {}
foreach t {-40 25 60 100 125 150} { lappend bentfn $t [list bent $t] }
set Dbent [plant_run bent $bentfn]
set Rbent [audit $Dbent]
set Pbent [points $Dbent]

# The plots are drawn and checked on the bent run (interp-report-1); the
# other planted runs' plots, which no test here reads, come from a
# stand-in that writes four PNG signatures where the plot script writes
# its plots (Matplotlib takes some 7 s a run).
set standin [write_script $dir plot_standin.sh [join {
    {#!/bin/sh}
    {# as the plot script is called: SCRIPT POINTS.tsv OUTDIR T0 T1}
    {test -s "$2" || exit 1}
    {for f in hist_class.png hist_kind.png bands.png kit.png; do printf '\211PNG\r\n\032\n' > "$3/$f" || exit 1; done}
} \n]\n]
file attributes $standin -permissions 0755
set lithe::tool::exe(python3) $standin

# --- the arithmetic ------------------------------------------------------------

test interp-arith-1 {the prediction is the line through the two corners: between them, below, above and in the last interval beyond, for unequal corners given in either order} -body {
    set r {}
    foreach {t0 v0 t1 v1} {25 10.0 100 25.0 100 25.0 25 10.0} {
        foreach t {60 -40 125 150} {
            lappend r [format %.6f [lithe_verify::interp::predict $t $t0 $v0 $t1 $v1]]
        }
    }
    set r
} -result {17.000000 -3.000000 30.000000 35.000000 17.000000 -3.000000 30.000000 35.000000}

test interp-arith-2 {the error's denominator: the direct value's size above the floor, the floor below it, on either side of zero, just past and just inside the floor} -body {
    set f 2e-12
    lmap {p d} [list 11e-12 10e-12  9e-12 10e-12  1e-12 [expr {$f * 1.001}]  1e-12 [expr {$f * 0.999}]  -3e-12 [expr {-$f * 0.999}]  -3e-12 [expr {-$f * 1.001}]] {
        format %.6f [lithe_verify::interp::rel_error $p $d $f]
    }
} -result {0.100000 -0.100000 -0.500500 -0.499000 -0.501000 -0.498501}

test interp-arith-3 {regions: between the corners, below, above, and at or above the models' edge whatever the corners} -body {
    lmap {t t0 t1} {60 25 100 -40 25 100 110 25 100 125 25 100 124.9 25 100 130 25 150 20 25 100} {
        lithe_verify::interp::region $t $t0 $t1
    }
} -result {interpolated {extrapolated below} {extrapolated above} {models extrapolated} {extrapolated above} {models extrapolated} {extrapolated below}}

# The kit's second corner put on the first corner's loads: a table whose
# four corners all differ, off the grid in both axes, in the last interval
# and beyond the last index (extrapolated from it), and a table of one axis.
test interp-arith-4 {a table's value between and beyond its indices, both axes, last interval, bilinear on a table whose corners all differ} -body {
    set x {0.1 0.2 0.4}
    set y {1.0 2.0 4.0}
    # v = 1 + 2x + 3y + 5xy: bilinear reproduces it exactly in each cell
    set rows [lmap a $x { lmap b $y { expr {1 + 2*$a + 3*$b + 5*$a*$b} } }]
    set r {}
    foreach {a b} {0.15 1.5  0.3 3.0  0.5 5.0  0.05 0.5  0.4 4.0  0.1 1.0} {
        lappend r [expr {abs([lithe_verify::interp::table_at $x $y $rows $a $b] - (1 + 2*$a + 3*$b + 5*$a*$b)) < 1e-12}]
    }
    lappend r [format %.6f [lithe_verify::interp::table_at $x {} [list {1.0 2.0 6.0}] 0.3 ""]]
    lappend r [format %.6f [lithe_verify::interp::table_at $x {} [list {1.0 2.0 6.0}] 0.5 ""]]
} -result {1 1 1 1 1 1 4.000000 8.000000}

test interp-arith-5 {the statistics of unequal errors, in both orders: least, greatest, median and 95th percentile of the size, the share below zero} -body {
    set v {-0.05 0.02 0.10 -0.01 0.03}
    lmap vals [list $v [lreverse $v]] {
        set s [lithe_verify::interp::stats $vals]
        lmap k {n least greatest median_abs p95_abs under} { format %g [dict get $s $k] }
    }
} -result {{5 -0.05 0.1 0.03 0.1 0.4} {5 -0.05 0.1 0.03 0.1 0.4}}

test interp-arith-6 {the worst lists on unequal errors, in both orders: the most negative first among the under-guardbanding, the most positive first among the over, each entry once at its worst, the other sign left out} -body {
    set pts {a 60 -0.02 a 125 -0.07 b 60 -0.05 c 150 0.09 c 60 0.01 d -40 0.04 e 60 0.0}
    set r {}
    foreach order [list $pts [lreverse $pts]] {
        if {$order ne $pts} { set order [concat {*}[lreverse [lmap {k t e} $pts { list $k $t $e }]]] }
        set w {under {} over {}}
        foreach {k t e} $order {
            foreach side {under over} {
                set x [dict get $w $side]
                lithe_verify::interp::keep_worst x $side $k [dict create entry $k temp $t error $e]
                dict set w $side $x
            }
        }
        lappend r [lmap p [lithe_verify::interp::worst_list [dict get $w under] under 2] { list [dict get $p entry] [dict get $p temp] }] \
                  [lmap p [lithe_verify::interp::worst_list [dict get $w over] over 10] { list [dict get $p entry] [dict get $p temp] }]
    }
    set r
} -result {{{a 125} {b 60}} {{c 150} {d -40}} {{a 125} {b 60}} {{c 150} {d -40}}}

# --- a run bent in temperature: every error against its closed form --------------

# The error of the line through 25 and 100 C at t, for an entry v0 of the
# sample in table q, with its floor.
proc closed {q t v fl} {
    set d [expr {$v * [g $q $t]}]
    set p [expr {$v * ([g $q 25] + ($t - 25) * ([g $q 100] - [g $q 25]) / 75.0)}]
    return [expr {($p - $d) / max(abs($d), $fl)}]
}

# How many entries the sample's tables hold.
proc sample_entries {} {
    set n 0
    foreach v [regexp -all -inline {values\([^;]*\);} $::sample] {
        incr n [llength [regexp -all -inline {[-0-9]\.[0-9]{10}} $v]]
    }
    return $n
}

test interp-bent-1 {every entry of every table of every library but the corners' compared: as many points as the sample has entries, times four temperatures} -body {
    set n [sample_entries]
    list [expr {$n > 5000}] [expr {[dict get $Rbent points] == 4 * $n}] [expr {[llength $Pbent] == 4 * $n}] \
        [lsort -real -unique [lmap p $Pbent { dict get $p temp }]]
} -result {1 1 1 {-40 60 125 150}}

# The sample's entries as {table value ...}, read through retemp.
set entries {}
set arc_entries {}
proc record {ctx i j vals} {
    lappend ::entries [dict get $ctx table] [lindex $vals 0]
    set tt [dict get $ctx timing_type]
    set arc "[dict get $ctx related_pin]->[dict get $ctx pin][expr {$tt eq "combinational" ? "" : " ($tt)"}]"
    dict lappend ::arc_entries [list [dict get $ctx cell] $arc [dict get $ctx table]] [lindex $vals 0]
    return [lindex $vals 0]
}
retemp 25 record
proc fl_of {q} { return [expr {$q in {rise_constraint fall_constraint} ? $::cfloor : $::floor}] }

test interp-bent-2 {every point's error is the closed form of the bent law, on every table, at every temperature: below, between and above the corners, and where the models are extrapolated} -body {
    set bad {}
    foreach p $Pbent {
        set q [dict get $p table]
        set t [dict get $p temp]
        set v [expr {[dict get $p direct_ps] * 1e-12 / [g $q $t]}]
        set want [closed $q $t $v [fl_of $q]]
        if {abs([dict get $p error] - $want) > 1e-5 + 1e-4 * abs($want)} { lappend bad [list $q $t [dict get $p error] $want] }
    }
    list [llength $Pbent] [lrange $bad 0 3]
} -result [list [expr {4 * [sample_entries]}] {}]

test interp-bent-3 {the least and greatest error of each temperature and of each class are those of the closed form over the sample's entries, the least below the greatest} -body {
    set bad {}
    foreach r [dict get $Rbent by_temp] {
        set t [dict get $r temp]
        if {$t in {25 100}} continue
        set lo 1e9; set hi -1e9
        foreach {q v} $entries {
            set e [closed $q $t [expr {$v * 1e-9}] [fl_of $q]]
            set lo [expr {min($lo, $e)}]; set hi [expr {max($hi, $e)}]
        }
        set s [dict get $r lithe]
        if {abs([dict get $s least] - $lo) > 1e-9 || abs([dict get $s greatest] - $hi) > 1e-9 || $lo >= $hi} {
            lappend bad [list $t [dict get $s least] $lo [dict get $s greatest] $hi]
        }
    }
    set bad
} -result {}

test interp-exact {a library at the planted temperature that is the exact line through the corners' shows zero error there, and every other temperature's figures are unchanged} -body {
    set libs {}
    foreach t {-40 25 100 125 150} { lappend libs $t [list bent $t] }
    lappend libs $tp [list on_line $tp {}]
    set d [plant_run exact $libs]
    set R [audit $d]
    set at {}
    set others {}
    foreach row [dict get $R by_temp] other [dict get $Rbent by_temp] {
        set s [dict get $row lithe]
        if {[dict get $row temp] == $tp} {
            lappend at [dict get $s n] [expr {abs([dict get $s least]) < 1e-12 && abs([dict get $s greatest]) < 1e-12}]
        } elseif {[dict get $s n]} {
            lappend others [dict get $row temp] [expr {[dict get $s least] == [dict get $other lithe least] && [dict get $s greatest] == [dict get $other lithe greatest]}]
        }
    }
    list $at $others [regexp "\\| [format %g $tp] \\| interpolated \\| [sample_entries] \\| \[-+\]0.00% .. \[-+\]0.00% \\| 0.00% \\|" [read_text [file join $d interpolation interpolation.md]]]
} -result [list [list [sample_entries] 1] {-40 1 125 1 150 1} 1]

# The worst points' entries: {cell arc table i j temp}.
proc names {pts} {
    lmap p $pts { list [dict get $p cell] [dict get $p arc] [dict get $p table] [dict get $p i] [dict get $p j] [format %g [dict get $p temp]] }
}
proc plant_bumps {name bumps} {
    set libs {}
    foreach t {-40 25 100 125 150} { lappend libs $t [list bent $t] }
    lappend libs $::tp [list on_line $::tp $bumps]
    return [audit [plant_run $name $libs]]
}
set N1 [list sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A->Y cell_fall 5 4 [format %g $tp]]
set N2 [list sky130_fd_sc_hd__lpflow_inputiso1n_1 SLEEP_B->X cell_rise 5 2 [format %g $tp]]

test interp-bump-under {one entry planted_bump above the line at the planted temperature is named first among the under-guardbanding points, overall and between the corners, its error -bump/(1+bump); it is on no over-guardbanding list} -body {
    set R [plant_bumps bump_up [list $E1 $bump]]
    set w [lindex [dict get $R worst under] 0]
    list [lindex [names [dict get $R worst under]] 0] [lindex [names [dict get $R worst under_interp]] 0] \
        [expr {abs([dict get $w error] + $bump / (1 + $bump)) < 1e-9}] \
        [expr {$N1 in [names [dict get $R worst over]]}] [llength [dict get $R worst under]] \
        [expr {[dict get [lindex [dict get $R worst under] 1] error] > -0.05}]
} -result [list $N1 $N1 1 0 10 1]

test interp-bump-over {one entry planted_bump below the line is named first among the over-guardbanding points, overall and between the corners, its error bump/(1-bump)} -body {
    set R [plant_bumps bump_down [list $E1 [expr {-$bump}]]]
    set w [lindex [dict get $R worst over] 0]
    list [lindex [names [dict get $R worst over]] 0] [lindex [names [dict get $R worst over_interp]] 0] \
        [expr {abs([dict get $w error] - $bump / (1 - $bump)) < 1e-9}] [expr {$N1 in [names [dict get $R worst under]]}]
} -result [list $N1 $N1 1 0]

test interp-bump-order {two bumps of unequal size on two entries, in both orders: the larger is named first and the smaller second, on each side} -body {
    set half [expr {$bump * 5 / 8.0}]
    set r {}
    foreach {b1 b2} [list $bump $half $half $bump] {
        set R [plant_bumps order [list $E1 $b1 $E2 $b2]]
        lappend r [lrange [names [dict get $R worst under]] 0 1]
        set R [plant_bumps order [list $E1 [expr {-$b1}] $E2 [expr {-$b2}]]]
        lappend r [lrange [names [dict get $R worst over]] 0 1]
    }
    set r
} -result [list [list $N1 $N2] [list $N1 $N2] [list $N2 $N1] [list $N2 $N1]]

# --- the kit's prediction, against the kit's tables read here by text ------------

# The first table whose text starts with q in a kit cell: {index_1 index_2
# rows} (ns, pF; index_2 {} for a table of one axis).
proc kit_text_table {path cell q} {
    set text [read_text $path]
    set at [string first "cell (\"$cell\")" $text]
    set end [string first "\n    cell (" $text [expr {$at + 10}]]
    set c [string range $text $at $end]
    set at [string first $q $c]
    if {$at < 0} { error "no $q in $cell of $path" }
    set vat [string first "values(" $c $at]
    set g [string range $c $at [string first ");" $c $vat]]
    set i2 ""
    regexp {index_1\("([^"]*)"\)} $g -> i1
    regexp {index_2\("([^"]*)"\)} $g -> i2
    regexp {values\((.*)} $g -> v
    set rows [lmap r [regexp -all -inline {"[^"]*"} $v] { lmap x [split [string trim $r \"] ,] { string trim $x } }]
    return [list [lmap x [split $i1 ,] { string trim $x }] [lmap x [split $i2 ,] { string trim $x }] $rows]
}

test interp-kit-1 {the kit's prediction at clkinvkapwr_4's cell_rise entries on the kit's grid, inside the 100 C loads and past the last one: the 25 C entry, and the 100 C table linear in its own loads at the 25 C load, against the kit's text} -body {
    set kdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
    lassign [kit_text_table [file join $kdir sky130_fd_sc_hd__tt_025C_1v80.lib] $cell "cell_rise ("] a1 a2 r0
    lassign [kit_text_table [file join $kdir sky130_fd_sc_hd__tt_100C_1v80.lib] $cell "cell_rise ("] b1 b2 r1
    set r {}
    foreach p $Pbent {
        if {[dict get $p cell] ne $cell || [dict get $p table] ne "cell_rise" || [dict get $p temp] != $tp || [dict get $p kit_error] eq ""} continue
        set ik [lsearch -exact -real $a1 [dict get $p index_1]]
        set jk [lsearch -exact -real $a2 [dict get $p index_2]]
        if {$ik < 0 || $jk < 0} { lappend r "not on the kit's grid: $p"; continue }
        set c [lindex $a2 $jk]
        # the 100 C loads around c: its interval, or its last past its end
        set m 0
        while {$m < [llength $b2] - 2 && $c > [lindex $b2 [expr {$m + 1}]]} { incr m }
        set y0 [lindex $r1 $ik $m]; set y1 [lindex $r1 $ik [expr {$m + 1}]]
        set k1 [expr {$y0 + ($c - [lindex $b2 $m]) * ($y1 - $y0) / ([lindex $b2 [expr {$m + 1}]] - [lindex $b2 $m])}]
        set k0 [lindex $r0 $ik $jk]
        set pred [expr {($k0 + ($tp - 25) * ($k1 - $k0) / 75.0) * 1e-9}]
        set d [expr {[dict get $p direct_ps] * 1e-12}]
        set want [expr {($pred - $d) / max(abs($d), $floor)}]
        lappend r [expr {abs([dict get $p kit_error] - $want) < 1e-5}]
        if {$c > [lindex $b2 end]} { lappend past $jk }
    }
    list [llength $r] [lsort -unique $r] [expr {[info exists past] && [llength $past] == [llength $a1]}]
} -result {49 1 1}

test interp-kit-3 {the latch's pulse width, a table of one axis: every entry's slew in points.tsv its own index, and the kit's prediction at the kit's three indices, the kit's text's line through its 25 and 100 C entries} -body {
    set kdir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    lassign [kit_text_table [file join $kdir sky130_fd_sc_hd__tt_025C_1v80.lib] $cell {rise_constraint ("constraint_3_0_1")}] a1 - r0
    lassign [kit_text_table [file join $kdir sky130_fd_sc_hd__tt_100C_1v80.lib] $cell {rise_constraint ("constraint_3_0_1")}] b1 - r1
    set slews {}
    set got {}
    foreach p $Pbent {
        if {[dict get $p cell] ne $cell || [dict get $p class] ne "pulse width" || [dict get $p temp] != $tp} continue
        lappend slews [dict get $p index_1]
        if {[dict get $p kit_error] eq ""} continue
        set k [lsearch -exact -real $a1 [dict get $p index_1]]
        set pred [expr {([lindex $r0 0 $k] + ($tp - 25) * ([lindex $r1 0 $k] - [lindex $r0 0 $k]) / 75.0) * 1e-9}]
        set d [expr {[dict get $p direct_ps] * 1e-12}]
        lappend got [dict get $p index_1] [expr {abs([dict get $p kit_error] - ($pred - $d) / max(abs($d), $cfloor)) < 1e-5}]
    }
    list [lsort -real $slews] $got [expr {$a1 eq $b1}]
} -result {{0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {0.0100000000 1 0.5000000000 1 1.5000000000 1} 1}

test interp-kit-2 {the kit's loads differ between its corners by the shares the report names; the grid step's size is the largest difference between the two kit predictions' errors} -body {
    set text [read_text [file join $Dbent interpolation interpolation.md]]
    set K [dict get $Rbent kit]
    set steps [lmap p $Pbent { expr {[dict get $p kit_error_index] eq "" ? [continue] : abs([dict get $p kit_error] - [dict get $p kit_error_index])} }]
    list [format %.2f [expr {[dict get $K shifts sky130_fd_sc_hd__lpflow_clkinvkapwr_4 index_2] * 100}]] \
        [format %.2f [expr {[dict get $K shifts sky130_fd_sc_hd__lpflow_isobufsrc_1 index_2] * 100}]] \
        [regexp {sky130_fd_sc_hd__lpflow_clkinvkapwr_4 10.85%} $text] \
        [regexp "moves the kit's error at a point by at most [format %.2f [expr {[tcl::mathfunc::max {*}$steps] * 100}]]%" $text]
} -result {10.85 4.44 1 1}

# --- the report ------------------------------------------------------------------

test interp-report-1 {the report holds every section, the extrapolated temperatures marked, and four plots, each a PNG} -body {
    set d [file join $Dbent interpolation]
    set text [read_text [file join $d interpolation.md]]
    set r {}
    foreach s {"## How the prediction is made" "## Per temperature" "## Per arc class" "## Per cell kind"
        "## Per arc and table: the temperature slope beside the error" "## The 10 worst under-guardbanding points"
        "## The 10 worst over-guardbanding points" "## At 65 C, beside"} {
        lappend r [expr {[string first $s $text] >= 0}]
    }
    foreach f {hist_class.png hist_kind.png bands.png kit.png} {
        set fh [open [file join $d $f] rb]
        lappend r [expr {[read $fh 8] eq "\x89PNG\r\n\x1a\n"}]
        close $fh
        lappend r [expr {[string first "($f)" $text] >= 0}]
    }
    lappend r [regexp {\| 125 \| models extrapolated \|} $text] [regexp {\| 150 \| models extrapolated \|} $text] \
        [regexp {\| -40 \| extrapolated below \|} $text] [regexp {it has no library at 65 C} $text]
} -result [lrepeat 20 1]

test interp-report-2 {every table's row gives its slope between the corners: under the bent law an entry rises where it and g(100) - g(25) share a sign, falls where they do not} -body {
    set bad {}
    foreach row [dict get $Rbent by_arc] {
        set q [dict get $row table]
        set dg [expr {[g $q 100] - [g $q 25]}]
        set up 0; set down 0; set flat 0
        foreach v [dict get $arc_entries [list [dict get $row cell] [dict get $row arc] $q]] {
            if {$v * $dg > 0} { incr up } elseif {$v * $dg < 0} { incr down } else { incr flat }
        }
        if {[list $up $down $flat] ne [list [dict get $row rising] [dict get $row falling] [dict get $row flat]]} {
            lappend bad [list [dict get $row cell] [dict get $row arc] $q $up $down $flat]
        }
    }
    list [llength [dict get $Rbent by_arc]] $bad [lsort -unique [lmap r [dict get $Rbent by_arc] { expr {[dict get $r falling] > 0} }]]
} -result {53 {} {0 1}}

test interp-paper {at 65 C, from 25 and 125 C as the paper and from the run's corners: the least and greatest error are the closed form's} -body {
    set libs {}
    foreach t {25 65 100 125} { lappend libs $t [list bent $t] }
    set R [audit [plant_run paper $libs]]
    set P [dict get $R paper]
    set r [dict get $P present]
    foreach row [lrange [dict get $P rows] 0 1] {
        lassign $row name pair s
        lassign $pair a b
        set lo 1e9; set hi -1e9
        foreach {q v} $entries {
            set v [expr {$v * 1e-9}]
            set d [expr {$v * [g $q 65]}]
            set p [expr {$v * ([g $q $a] + (65 - $a) * ([g $q $b] - [g $q $a]) / double($b - $a))}]
            set e [expr {($p - $d) / max(abs($d), [fl_of $q])}]
            set lo [expr {min($lo, $e)}]; set hi [expr {max($hi, $e)}]
        }
        lappend r $pair [expr {abs([dict get $s least] - $lo) < 1e-9 && abs([dict get $s greatest] - $hi) < 1e-9 && $lo < $hi}]
    }
    set r
} -result {1 {25 125} 1 {25 100} 1}

# --- what the audit refuses: a numbered error naming the file, table or tool -------

# The error number and message of a script's failure.
proc fails {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    return [list [lindex [dict get $opts -errorcode] 1] $msg]
}
# A copy of the bent run with library lib's text through map (a string map).
proc changed {name lib map} {
    set d [file join $::dir $name]
    file delete -force $d
    file copy $::Dbent $d
    file delete -force [file join $d interpolation]
    set p [file join $d $lib]
    set text [read_text $p]
    set new [string map $map $text]
    if {$new eq $text} { error "$name: the map changes nothing" }
    write_script $d $lib $new
    return $d
}

test interp-refuse-1 {report_interpolation: -dir missing; -kit_corners not two different temperatures} -body {
    list [lindex [fails { report_interpolation }] 0] \
        [lindex [fails { report_interpolation -dir $Dbent -kit_corners 25 }] 0] \
        [lindex [fails { report_interpolation -dir $Dbent -kit_corners {25 25} }] 0] \
        [lindex [fails { report_interpolation -dir $Dbent -kit_corners {25 hot} }] 0] \
        [lindex [fails { report_interpolation -dir $Dbent -kit_corners "\{25 100" }] 0]
} -result {1901 1902 1902 1902 1902}

test interp-refuse-2 {a corner the run has no library at; a folder without a manifest; a library the manifest lists that is not there} -body {
    set d [file join $dir nolib]
    file delete -force $d
    file copy $Dbent $d
    file delete [file join $d [lib_name 150]]
    set e [file join $dir empty]
    file mkdir $e
    list [fails { audit $Dbent {25 90} }] [lindex [fails { audit $e }] 0] [fails { audit $d }]
} -result [list [list 6602 "Error 6602: report_interpolation: the run in $Dbent has no library at 90 C (it has -40, 25, 60, 100, 125, 150 C)"] 6021 \
    [list 6601 "Error 6601: report_interpolation: the manifest of [file join $dir nolib] lists [lib_name 150], which is not there"]]

test interp-refuse-3 {a library that lacks a table the corners have, or has one they lack; a table on another grid; an entry that is no number} -body {
    set d1 [changed lacks [lib_name 125] {{cell_fall ("del_1_13_13")} {cell_fell ("del_1_13_13")}}]
    set d2 [changed extra [lib_name 25] {{cell_fall ("del_1_13_13")} {cell_fell ("del_1_13_13")}}]
    set d3 [changed grid [lib_name 60] {{index_2("0.0005000000, 0.0009231603} {index_2("0.0005000000, 0.0009231604}}]
    set d4 [changed garbled [lib_name -40] {{values("0.} {values("x.}}]
    list [fails { audit $d1 }] [lindex [fails { audit $d2 }] 0] [lindex [fails { audit $d3 }] 0] [lindex [fails { audit $d4 }] 0]
} -result [list [list 6603 "Error 6603: report_interpolation: [lib_name 25] has sky130_fd_sc_hd__lpflow_clkbufkapwr_2 A->X cell_fall, which [lib_name 125] lacks: the audit compares the same tables at every temperature"] 6603 6604 6007]

test interp-refuse-5 {a run of the two corners alone has nothing to compare: a numbered error, before any plot} -body {
    set d [plant_run corners_only [list 25 [list bent 25] 100 [list bent 100]]]
    fails { audit $d }
} -result [list 6607 "Error 6607: report_interpolation: the run in [file join $dir corners_only] has libraries at 25 and 100 C alone: no temperature besides the corners to compare"]

test interp-refuse-4 {the plotter: not on PATH, exiting non-zero, exiting 0 with no plot written: each a numbered error naming it} -body {
    set saved [expr {[info exists lithe::tool::exe(python3)] ? $lithe::tool::exe(python3) : ""}]
    # a run of three libraries: the plotter comes after all the rest
    set d [plant_run plotter [list 25 [list bent 25] 100 [list bent 100] 150 [list bent 150]]]
    set r {}
    foreach exe {no-such-python-here false true} {
        set lithe::tool::exe(python3) $exe
        lappend r [lindex [fails { audit $d }] 0]
    }
    if {$saved eq ""} { unset lithe::tool::exe(python3) } else { set lithe::tool::exe(python3) $saved }
    set r
} -result {6102 6605 6606}

cleanupTests

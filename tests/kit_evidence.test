# Why the kit's tables and LITHE's differ, measured: the specification's
# one class bound (kit_single_finger_rise) rests on these.
#  - Twins: isobufsrc_1, inputiso0p_1 and inputiso1n_1 are nor2b_1, and2b_1
#    and or2b_1 under other pin names, and the kit's tables of the first two
#    pairs are equal entry for entry: copies, not characterisations.
#  - Drive per micron: the heavy-load rise_transition slope times the
#    output pull-up's width.  LITHE's runs of the kit's netlists give one
#    value for one pfet_01v8_hvt finger whatever cell it sits in; the kit's
#    tables give it values 40% apart.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::twins
package require lithe::pullup

set kit [lithe::kit::resolve sky130A tt 1.80]
set kitlibs {}
foreach t {25 100} {
    dict set kitlibs $t [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        [format sky130_fd_sc_hd__tt_%03dC_1v80.lib $t]]
}
set lp sky130_fd_sc_hd__lpflow_
set hd sky130_fd_sc_hd__

# A cell's twins, short names, each with its pin map sorted.
proc twins_of {cell} {
    lmap t [lithe::twins::find $::kit $cell] {
        lassign $t twin map
        list [string map [list $::hd ""] $twin] [lsort -stride 2 $map]
    }
}

# Per pair and temperature: {largest difference over every table, 1 when
# every table has the same indices}.
proc twin_tables {lib cell} {
    lassign [lindex [lithe::twins::find $::kit $cell] 0] twin map
    set worst 0.0
    set same 1
    foreach a [lithe::twins::compare $lib $cell $twin $map] {
        set worst [expr {max($worst, [dict get $a worst])}]
        set same [expr {$same && [dict get $a same_index]}]
    }
    return [list $worst $same]
}

test kit-twins-1 {the twins of the seven cells, found in the kit's netlist by their devices alone} -body {
    lmap c {isobufsrc_1 inputiso0p_1 inputiso1n_1 clkbufkapwr_2 clkinvkapwr_4 isobufsrc_8 inputisolatch_1} {
        list $c [lmap t [twins_of $::lp$c] { lindex $t 0 }]
    }
} -result {{isobufsrc_1 nor2b_1} {inputiso0p_1 and2b_1} {inputiso1n_1 or2b_1} {clkbufkapwr_2 clkbuf_2} {clkinvkapwr_4 clkinv_4} {isobufsrc_8 {}} {inputisolatch_1 {}}}

test kit-twins-2 {the pin maps: isobufsrc_1's A on nor2b_1's B_N and SLEEP on A; inputiso0p_1's SLEEP on and2b_1's A_N; inputiso1n_1's SLEEP_B on or2b_1's B_N} -body {
    lmap c {isobufsrc_1 inputiso0p_1 inputiso1n_1} {
        set m [lindex [twins_of $::lp$c] 0 1]
        lmap p {A SLEEP SLEEP_B X} { expr {[dict exists $m $p] ? "$p=[dict get $m $p]" : [continue]} }
    }
} -result {{A=B_N SLEEP=A X=Y} {A=B SLEEP=A_N X=X} {A=A SLEEP_B=B_N X=X}}

test kit-twins-3 {the kit's tables of isobufsrc_1 and nor2b_1, and of inputiso0p_1 and and2b_1, are equal entry for entry at 25 and 100 C} -body {
    set out {}
    foreach c {isobufsrc_1 inputiso0p_1} {
        foreach t {25 100} { lappend out [twin_tables [dict get $kitlibs $t] $::lp$c] }
    }
    lsort -unique $out
} -result {{0.0 1}}

test kit-twins-4 {inputiso1n_1 and or2b_1: the same indices, tables different but within 2% (1.56% measured at 100 C)} -body {
    lmap t {25 100} {
        lassign [twin_tables [dict get $kitlibs $t] ${::lp}inputiso1n_1] w same
        list $same [expr {$w > 0.0 && $w < 0.02}]
    }
} -result {{1 1} {1 1}}

# A planted copy of the kit's 25 C Liberty: nor2b_1's rise_transition tables
# 2% up.  The twin check must see it on that pair and table alone.
proc plant_twin {src dst cell q factor} {
    set text [read_text $src]
    regexp -indices "cell \\(\"$cell\"\\) \\\{" $text m
    set start [lindex $m 0]
    set end [string first "\n    cell (" $text [lindex $m 1]]
    set block [string range $text $start $end]
    set out ""
    set in 0
    # values("a, b, ...", \ on to the line ending ");", in a table q
    foreach line [split $block \n] {
        if {[regexp "^\\s*$q \\(" $line]} { set in 1 }
        if {$in == 1 && [regexp {^\s*values\(} $line]} { set in 2 }
        if {$in == 2} {
            set done [regexp {\);\s*$} $line]
            set line [regsub -all {"([^"]*)"} $line {"[scale_list {\1} $factor]"}]
            set line [subst -nobackslashes -novariables $line]
            if {$done} { set in 0 }
        }
        append out $line \n
    }
    set f [open $dst w]
    puts -nonewline $f "[string range $text 0 $start-1][string range $out 0 end-1][string range $text $end+1 end]"
    close $f
}
proc scale_list {l factor} {
    join [lmap v [split $l ,] { format %.10f [expr {[string trim $v] * $factor}] }] ", "
}
set dir [test_dir kit_evidence]
set planted [file join $dir planted_tt_025C.lib]
plant_twin [dict get $kitlibs 25] $planted ${hd}nor2b_1 rise_transition 1.02

test kit-twins-5 {a planted kit copy with nor2b_1's rise_transition 2% up: isobufsrc_1's pair is no longer equal, on rise_transition alone, by 2%} -body {
    lassign [lindex [lithe::twins::find $kit ${lp}isobufsrc_1] 0] twin map
    set out {}
    foreach a [lithe::twins::compare $planted ${lp}isobufsrc_1 $twin $map] {
        dict for {q d} [dict get $a tables] {
            if {$d > 0} { lappend out [list [dict get $a arc] $q [format %.4f $d]] }
        }
    }
    list $out [twin_tables $planted ${lp}inputiso0p_1]
} -result {{{A->X rise_transition 0.0196} {SLEEP->X rise_transition 0.0196}} {0.0 1}}

# --- drive per micron --------------------------------------------------------
# LITHE's libraries from tests/cases/drive.tcl (the kit's netlists as
# shipped, the kit's two heaviest loads, 0.01 ns input, 25 C) and the kit's
# own.  {cell related pin side}.
set single {
    inv_1                A Y {}
    nand2_1              A Y {B 1}
    or2_1                A X {B 0}
    lpflow_inputiso0p_1  A X {SLEEP 0}
    lpflow_clkbufkapwr_2 A X {}
    lpflow_clkinvkapwr_4 A Y {}
}
set stacks {
    lpflow_isobufsrc_1   A X {SLEEP 0}
    lpflow_isobufsrc_8   A X {SLEEP 0}
}
lassign [run_lithe $dir [file join $::root tests cases drive.tcl]] rc out
set outdir [file join $dir out drive]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set mylib [file join $outdir lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]

proc drives {lib group} {
    set out {}
    foreach {c rp pin side} $group {
        lappend out [dict get [lithe::pullup::drive_per_micron $::kit $lib $::hd$c $rp $pin $side] drive]
    }
    return $out
}
proc spread {l} { expr {[tcl::mathfunc::max {*}$l] / [tcl::mathfunc::min {*}$l] - 1.0} }

test kit-drive-0 {the drive libraries: every entry within the entry tolerance of the verifier's own run; the only figures missed are against the kit} -body {
    set other [lmap f [dict get $res figures] { expr {[lindex $f 1] || [string match "kit *" [lindex $f 0]] ? [continue] : [lindex $f 0]} }]
    set entries [lmap f [dict get $res figures] { expr {[string match "entries *" [lindex $f 0]] ? [lindex $f 1] : [continue]} }]
    list [file exists $mylib] $other [llength $entries] [lsort -unique $entries]
} -result {1 {} 8 1}

# The kit's netlists as shipped carry no wiring capacitance: where a pin's
# capacitance or an arc's median misses the kit's by more than the
# specification's 25%, the cell is left out of the job's signed-off
# library, and tests/unmet.tsv names it with the values verify measured.
test kit-drive-0.1 {the cells whose plain netlist misses the kit's pin capacitances or medians by more than 25% are left out of the signed-off library, exactly those tests/unmet.tsv lists for the job, with their values} -body {
    set bound [lithe::spec::get figure kit_cap_plain bound]
    set below {}
    foreach r [dict get $R libs] {
        dict for {cell pins} [dict get $r kit caps] {
            dict for {pin attrs} $pins {
                dict for {a v} $attrs {
                    if {abs([lindex $v 3]) > $bound && $cell ni $below} { lappend below $cell }
                }
            }
        }
    }
    list [expr {[llength $below] > 0}] \
        [expr {[lsort $below] eq [lsort [lmap c [dict keys [dict get $R signoff left_out]] { expr {[string match "*kit_cap_plain*" [dict get $R signoff left_out $c]] ? $c : [continue]} }]]}] \
        [signoff_audit $outdir $R drive.tcl]
} -result {1 1 {}}

test kit-drive-1 {one 1 um pfet finger, single or in parallel: LITHE's drive per micron within 1% over the six cells (10.49 ns*um/pF measured), the kit's more than 10% apart (8.0 to 11.1)} -body {
    set mine [drives $mylib $single]
    set theirs [drives [dict get $kitlibs 25] $single]
    list [expr {[spread $mine] < 0.01}] [expr {[spread $theirs] > 0.10}] \
        [expr {abs([lindex $mine 0] - 10.49) < 0.05}]
} -result {1 1 1}

test kit-drive-2 {the kit's single-finger cells are below its clock cells' fingers of the same device: every one of the four under 9.5, both clock cells over 10.5} -body {
    set theirs [drives [dict get $kitlibs 25] $single]
    list [lsort -unique [lmap d [lrange $theirs 0 3] { expr {$d < 9.5} }]] \
        [lsort -unique [lmap d [lrange $theirs 4 5] { expr {$d > 10.5} }]]
} -result {1 1}

test kit-drive-3 {two-high stacks, one finger (isobufsrc_1) and eight (isobufsrc_8): LITHE's within 1% (20.76 measured), the kit's more than 10% apart (17.5 and 27.4)} -body {
    set mine [drives $mylib $stacks]
    set theirs [drives [dict get $kitlibs 25] $stacks]
    list [expr {[spread $mine] < 0.01}] [expr {[spread $theirs] > 0.10}] \
        [expr {abs([lindex $mine 0] - 20.76) < 0.1}]
} -result {1 1 1}

test kit-drive-4 {the class is found from the netlist: single fingers in isobufsrc_1, inputiso0p_1, inputiso1n_1 and inputisolatch_1; parallel fingers in isobufsrc_8, clkbufkapwr_2 and clkinvkapwr_4} -body {
    lmap {c pin} {isobufsrc_1 X inputiso0p_1 X inputiso1n_1 X inputisolatch_1 Q isobufsrc_8 X clkbufkapwr_2 X clkinvkapwr_4 Y} {
        lithe::pullup::single_finger [lithe::pullup::of_kit_cell $kit $lp$c $pin]
    }
} -result {1 1 1 1 0 0 0}


# --- doc/kit-agreement.md: its tables are these measurements -----------------
# The rows of the first table under the heading "## N. ...": lists of cells.
proc doc_rows {n} {
    set out {}
    set in 0
    set seen 0
    foreach l [split [read_text [file join $::root doc kit-agreement.md]] \n] {
        if {[string match "## *" $l]} { set in [string match "## $n. *" $l]; continue }
        if {!$in} continue
        if {[string match "|*" $l]} {
            incr seen
            if {$seen > 2} { lappend out [lmap c [lrange [split $l |] 1 end-1] { string trim $c }] }
        } elseif {$seen} {
            break
        }
    }
    return $out
}
proc pct_or_zero {x} { expr {$x == 0 ? "0" : [format %.2f%% [expr {100.0 * $x}]]} }

test kit-doc-1 {doc/kit-agreement.md section 1: every twin, its pins and the largest difference at 25 and 100 C as measured here} -body {
    set bad {}
    set rows [doc_rows 1]
    foreach row $rows {
        lassign $row c twin pins d25 d100 idx
        lassign [lindex [lithe::twins::find $kit $lp$c] 0] t map
        set want {}
        set same 1
        foreach T {25 100} {
            set w 0.0
            foreach a [lithe::twins::compare [dict get $kitlibs $T] $lp$c $t $map] {
                set w [expr {max($w, [dict get $a worst])}]
                set same [expr {$same && [dict get $a same_index]}]
            }
            lappend want [pct_or_zero $w]
        }
        set mine [lsort [lmap p [split $pins ,] { string trim $p }]]
        set theirs [lsort [lmap {a b} $map { expr {$a ne $b && $a ni {VPB VNB VGND} ? "$a on $b" : [continue]} }]]
        if {"$hd$twin" ne $t || $mine ne $theirs || [list $d25 $d100] ne $want
            || $idx ne [expr {$same ? "the same" : "different"}]} {
            lappend bad [list $row [string map [list $hd ""] $t] $theirs $want $same]
        }
    }
    list [llength $rows] $bad
} -result {5 {}}

test kit-doc-2 {doc/kit-agreement.md section 2: every cell's pull-up, width, height and drive per micron, LITHE's at 25 C and the kit's at 25 and 100 C, as measured here} -body {
    set bad {}
    set rows [doc_rows 2]
    foreach row $rows {
        lassign $row c class width height mine k25 k100
        set g {}
        foreach {cell rp pin side} [concat $single $stacks] {
            if {[string map {lpflow_ ""} $cell] eq $c} { set g [list $cell $rp $pin $side] }
        }
        lassign $g cell rp pin side
        set m [lithe::pullup::drive_per_micron $kit $mylib $hd$cell $rp $pin $side]
        set want [list [expr {[lithe::pullup::single_finger [lithe::pullup::of_kit_cell $kit $hd$cell $pin]] ? "single fingers" : "parallel fingers"}] \
            [format %.0f [dict get $m width]] [dict get $m height] [format %.2f [dict get $m drive]]]
        foreach T {25 100} {
            lappend want [format %.2f [dict get [lithe::pullup::drive_per_micron $kit [dict get $kitlibs $T] $hd$cell $rp $pin $side] drive]]
        }
        if {[list $class $width $height $mine $k25 $k100] ne $want} { lappend bad [list $row $want] }
    }
    list [llength $rows] $bad
} -result {8 {}}

cleanupTests

# The main job: the seven lpflow cells (six combinational, the isolation
# latch) from layout to
# signed-off libraries at five temperatures, run as a user runs it
# (bin/lithe with no argument runs tests/cases/lpflow.tcl), then rerun from
# the cache.  Bounds are the brief's; the figures come from verify's
# results.dict, the structure from the written files.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::libinfo

set dir [test_dir lpflow]
set cells {isobufsrc_1 isobufsrc_8 inputiso0p_1 inputiso1n_1 clkbufkapwr_2 clkinvkapwr_4 inputisolatch_1}
set cells [lmap c $cells { string cat sky130_fd_sc_hd__lpflow_ $c }]
set t0 [clock milliseconds]
lassign [run_lithe $dir {}] rc1 out1
set wall1 [expr {([clock milliseconds] - $t0) / 1000.0}]
set outdir [file join $dir out lpflow]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set libs [lsort [glob -nocomplain -directory $outdir *.lib]]
set first {}
foreach l [concat $libs [glob -nocomplain -directory $outdir manifest.dict]] {
    dict set first [file tail $l] [read_text $l]
}
puts "lpflow: first run [format %.0f $wall1] s"

# The kit's tables disagree with the shipped layout on some arcs (see
# tests/unmet.tsv): those figures, and no other, miss their bound, so verify
# ends with error 1802 after writing every file and the report.
test lpflow-0 {bin/lithe with no argument runs tests/cases/lpflow.tcl to the end; the only figures missed are the kit medians of tests/unmet.tsv} -body {
    set failing [lmap f [dict get $res figures] { expr {[lindex $f 1] ? [continue] : [lindex [lindex $f 0] 0]} }]
    list $rc1 [regexp {Error 1802: verify: some figures miss their bound} $out1] [lsort -unique $failing] \
        [regexp {## 10. Cache} $out1]
} -result {1 1 kit 1}

test lpflow-0.1 {one library per temperature, named as the kit names them, and the manifest} -body {
    lsort [dict keys $first]
} -result {lithe_sky130_fd_sc_hd__tt_025C_1v80.lib lithe_sky130_fd_sc_hd__tt_100C_1v80.lib lithe_sky130_fd_sc_hd__tt_125C_1v80.lib lithe_sky130_fd_sc_hd__tt_150C_1v80.lib lithe_sky130_fd_sc_hd__tt_n40C_1v80.lib manifest.dict}

test lpflow-1 {LVS: every extracted layout matches the kit netlist uniquely, and is the netlist the libraries came from} -body {
    lmap c $cells {
        list [lrange [dict get $R lvs $c] 0 0] [string match *uniquely* [lindex [dict get $R lvs $c] 1]] \
            [lindex [dict get $R lvs $c] 2] [lindex [dict get $R netlists $c] 2]
    }
} -result [lrepeat 7 {extracted 1 1 1}]

test lpflow-1.1 {libraries at or above 125 C say they extrapolate the models; the others do not} -body {
    set bad {}
    foreach r [dict get $R libs] {
        set text [dict get $first [file tail [dict get $r path]]]
        set says [regexp {EXTRAPOLATION} $text]
        if {$says != ([dict get $r temp] >= 125) || [dict get $r marked] != $says} { lappend bad [dict get $r temp] }
    }
    list [llength [dict get $R libs]] $bad
} -result {5 {}}

test lpflow-2 {OpenSTA reads every library: exit 0, no Warning/Error line, sentinel printed; the lint finds nothing} -body {
    lmap r [dict get $R libs] {
        set s [dict get $r sta]
        list [dict get $s exit] [llength [dict get $s messages]] [dict get $s sentinel] [llength [dict get $r lint problems]]
    }
} -result [lrepeat 5 {0 0 1 0}]

test lpflow-3 {Yosys/ABC maps iso_wrapper.v with each library: check -assert, only lpflow cells, the buffer, inverter, both isolation senses and the latch (dfflibmap) used} -body {
    lmap r [dict get $R libs] {
        set y [dict get $r yosys]
        set used [dict keys [dict get $y cells]]
        set foreign [lmap c $used { expr {$c in $cells ? [continue] : $c} }]
        list [dict get $y ok] [dict get $y design] [dict get $y checks check_assert] $foreign \
            [expr {"sky130_fd_sc_hd__lpflow_clkbufkapwr_2" in $used}] \
            [expr {"sky130_fd_sc_hd__lpflow_clkinvkapwr_4" in $used}] \
            [expr {"sky130_fd_sc_hd__lpflow_inputiso1n_1" in $used}] \
            [expr {[llength [lsearch -all -regexp $used {isobufsrc|inputiso0p}]] > 0}] \
            [expr {"sky130_fd_sc_hd__lpflow_inputisolatch_1" in $used}]
    }
} -result [lrepeat 5 {1 iso_wrapper_latch pass {} 1 1 1 1 1}]

# Against the kit at 25 and 100 C: per arc, the median over every point of
# each of the four tables at the kit's own indices, the worst table's the
# figure.  Every arc meets the bound or
# is named, with the median measured here, in its row of tests/unmet.tsv.
proc kit_arcs {R mode} {
    set out {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit arcs] {
            dict for {ai modes} $per {
                lassign [dict get $modes $mode] med max n bound where ok
                set arc [string map {" " ""} [dict get $r entries $cell $ai arc]]
                lappend out [list [expr {round([dict get $r temp])}] $cell $arc $n $bound $ok $med [lindex [dict get $modes $mode] 7]]
            }
        }
    }
    return $out
}
# The arcs of a kit row of tests/unmet.tsv: {temp cell arc median table}
# from its measured column, "22.98% isobufsrc_8 A->X rise_transition 100 C;
# ..." (an arc's label without its spaces).
proc unmet_arcs {prefix} {
    set out {}
    foreach part [split [lindex [unmet_row $prefix] 2] ";"] {
        if {[regexp {([0-9.]+)% (\S+) (\S+) (\S+) (-?\d+) C} $part -> pct cell arc table temp]} {
            lappend out [list $temp sky130_fd_sc_hd__lpflow_$cell $arc [expr {$pct / 100.0}] $table]
        }
    }
    return $out
}
foreach {mode bound prefix} {extracted 0.10 "kit agreement, extracted" plain 0.25 "kit agreement, plain netlist"} {
    test lpflow-4-$mode "$mode: median |LITHE-kit|/kit per table at 25 and 100 C, 196 points per arc, all twelve delay arcs: within [expr {$bound * 100}]% or named with its value in tests/unmet.tsv" -body {
        set a [kit_arcs $R $mode]
        set listed [unmet_arcs $prefix]
        set bad {}
        foreach x $a {
            lassign $x temp cell arc n b ok med table
            set row [lsearch -inline -index 2 [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $listed $temp] $cell] $arc]
            if {$n != 196 || $b != $bound} { lappend bad "$x: points or bound" }
            if {$ok && $row ne {}} { lappend bad "$x: met but listed unmet" }
            if {!$ok && ($row eq {} || abs([lindex $row 3] - $med) > 0.00006 || [lindex $row 4] ne $table)} {
                lappend bad "$x: missed, not listed with [format %.2f%% [expr {$med * 100}]] $table"
            }
        }
        list [llength $a] [expr {[llength $listed] == [llength [lsearch -all -index 5 $a 0]]}] $bad
    } -result {24 1 {}}
}

test lpflow-4.2 {every input pin's capacitance, rise_capacitance and fall_capacitance within 10% of the kit's at 25 and 100 C} -body {
    set n 0
    set bad {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r kit]]} continue
        dict for {cell per} [dict get $r kit caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs {
                    incr n
                    if {![lindex $v 0] || abs([lindex $v 3]) > 0.10} { lappend bad [list $cell $pin $a $v] }
                }
            }
        }
    }
    list $n $bad
} -result {72 {}}

test lpflow-5 {points the tables never saw (every midpoint at 25 C, a seeded quarter of them elsewhere, and 8 seeded random points per arc): OpenSTA within max(5%, 2 ps) of direct runs, every delay and transition of every arc at every temperature} -body {
    set out {}
    foreach r [dict get $R libs] {
        set info [lithe::libinfo::read [file join $dir [dict get $r path]]]
        set full [expr {[dict get $r temp] == 25}]
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                set arc [lindex [dict get $info cells $cell arcs] $ai]
                set n1 [expr {[llength [dict get $arc index_1]] - 1}]
                set all [expr {$n1 * ([llength [dict get $arc index_2]] - 1) + 8}]
                set n [dict get $m points]
                set worst 0
                dict for {k w} [dict get $m worst] { set worst [expr {max($worst, [lindex $w 0])}] }
                lappend out [list $full [expr {$full ? $n == $all : $n >= $n1 + 8 && $n < $all}] [llength [dict get $m fails]] [expr {$worst <= 1.0}]]
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {60 {{0 1 0 1} {1 1 0 1}}}

test lpflow-5.1 {table entries agree with the verifier's own runs at their indices within max(0.1%, 0.01 ps): every entry at 25 C (where the faults are planted), a seeded quarter at the other temperatures} -body {
    set out {}
    foreach r [dict get $R libs] {
        set info [lithe::libinfo::read [file join $dir [dict get $r path]]]
        set kit [expr {[dict get $r temp] == 25}]
        dict for {cell per} [dict get $r entries] {
            dict for {ai m} $per {
                set arc [lindex [dict get $info cells $cell arcs] $ai]
                set all [expr {4 * [llength [dict get $arc index_1]] * [llength [dict get $arc index_2]]}]
                set n [dict get $m entries]
                lappend out [list $kit [expr {$kit ? $n == $all : $n >= 0.15 * $all && $n < $all}] [llength [dict get $m fails]]]
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {60 {{0 1 0} {1 1 0}}}

test lpflow-5.2 {every pin capacitance agrees with the verifier's constant-current measurement within 5%} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r caps] {
            dict for {pin attrs} $per {
                dict for {a v} $attrs { lappend out [lindex $v 0] }
            }
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {180 1}

# The class bound of 10% is gone with its row: the figure is met at 5%.
test lpflow-5.3 {tests/unmet.tsv holds no midpoint row for the extracted cells, and no class bound is left in the verifier} -body {
    list [llength [unmet_row "midpoint interpolation, cell_rise/cell_fall"]] [info exists lithe::verify::class_bound]
} -result {0 0}

test lpflow-6 {planted faults: each caught by value on its own arc or pin alone (the latch's: its rising_edge rise/fall swapped, setup and hold swapped, setup rise/fall swapped, min_pulse_width halved); faults inside the tolerance raise nothing} -body {
    planted_summary $R
} -result {{swap_rise_fall caught 1 1 0} {swap_edge_rise_fall caught 1 1 0} {unit_1000 caught 1 1 0} {sense_flipped caught 1 1 0} {cap_doubled caught 1 1 0} {near_entry caught 1 1 0} {inside_entry clean 1 0 0} {near_cap caught 1 1 0} {inside_cap clean 1 0 0} {setup_hold_swapped caught 1 1 0} {setup_rise_fall_swapped caught 1 1 0} {mpw_halved caught 1 1 0} {setup_inside clean 1 0 0}}

test lpflow-6.1 {the planted faults lie on four different cells} -body {
    llength [lsort -unique [lmap f [lrange [dict get $R planted faults] 0 3] { lindex [dict get $f target] 1 }]]
} -result 4

# Structure from the kit's cell, never its tables.
set kitlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set lib25 [lithe::liberty::read_file [file join $outdir lithe_sky130_fd_sc_hd__tt_025C_1v80.lib]]

test lpflow-7 {cell and pin attributes are the kit cell's: pg_pins, function, power intent, isolation and always-on marks} -body {
    set diffs {}
    foreach c $cells {
        set k [lithe::liberty::read_cell $kitlib $c]
        set w [lithe::liberty::group $lib25 cell $c]
        foreach a {cell_footprint is_isolation_cell always_on} {
            if {[lithe::liberty::attr $k $a] ne [lithe::liberty::attr $w $a]} { lappend diffs "$c $a" }
        }
        if {[lmap g [lithe::liberty::groups $k pg_pin] { dict get $g args }] ne [lmap g [lithe::liberty::groups $w pg_pin] { dict get $g args }]} {
            lappend diffs "$c pg_pins"
        }
        foreach kp [lithe::liberty::groups $k pin] {
            set p [lindex [dict get $kp args] 0]
            set wp [lithe::liberty::group $w pin $p]
            foreach a {direction function power_down_function related_power_pin related_ground_pin clock isolation_cell_enable_pin isolation_cell_data_pin} {
                if {[lithe::liberty::attr $kp $a] ne [lithe::liberty::attr $wp $a]} { lappend diffs "$c $p $a" }
            }
        }
        if {abs([lithe::liberty::attr $k area] - [lithe::liberty::attr $w area]) > 1e-6} { lappend diffs "$c area" }
    }
    set diffs
} -result {}

test lpflow-7.1 {KAPWR is a backup_power pg_pin of the two kapwr cells only, and their pins are related to it} -body {
    lmap c $cells {
        set w [lithe::liberty::group $lib25 cell $c]
        set kap [lithe::liberty::group $w pg_pin KAPWR]
        list [expr {$kap ne {} ? [lithe::liberty::attr $kap pg_type] : "-"}] \
            [lsort -unique [lmap p [lithe::liberty::groups $w pin] { lithe::liberty::attr $p related_power_pin }]]
    }
} -result {{- VPWR} {- VPWR} {- VPWR} {- VPWR} {backup_power KAPWR} {backup_power KAPWR} {- VPWR}}

test lpflow-7.2 {every arc given -when carries when and sdf_cond; each table uses the template named for the grid, declared in the header} -body {
    set out {}
    set tnames [lmap t [lithe::liberty::groups $lib25 lu_table_template] { lindex [dict get $t args] 0 }]
    foreach c $cells {
        set w [lithe::liberty::group $lib25 cell $c]
        foreach p [lithe::liberty::groups $w pin] {
            foreach t [lithe::liberty::groups $p timing] {
                set tab [lithe::liberty::group $t cell_rise]
                if {$tab eq {}} continue
                set n1 [llength [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]]]
                set n2 [llength [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
                set tn [lindex [dict get $tab args] 0]
                lappend out [list [lithe::liberty::attr $t related_pin] [lithe::liberty::attr $t when] \
                    [lithe::liberty::attr $t sdf_cond] [expr {$tn eq "del_1_${n1}_$n2" && $tn in $tnames}]]
            }
        }
    }
    set out
} -result {{A !SLEEP {SLEEP == 1'b0} 1} {SLEEP A {A == 1'b1} 1} {A !SLEEP {SLEEP == 1'b0} 1} {SLEEP A {A == 1'b1} 1} {A !SLEEP {SLEEP == 1'b0} 1} {SLEEP A {A == 1'b1} 1} {A SLEEP_B {SLEEP_B == 1'b1} 1} {SLEEP_B !A {A == 1'b0} 1} {A {} {} 1} {A {} {} 1} {D SLEEP_B {SLEEP_B == 1'b1} 1} {SLEEP_B {} {} 1}}

test lpflow-8 {characterize and verify report progress, one line per batch of decks} -body {
    list [regexp {lithe: characterize: (\d+)/\1 decks done \(0 from cache, 0 failed\)} $out1] \
        [regexp {lithe: verify: (\d+)/\1 decks done \(0 from cache, 0 failed\)} $out1] \
        [expr {[regexp -all {lithe: verify: \d+/\d+ decks done} $out1] >= 2}]
} -result {1 1 1}

# --- The isolation latch: its structure, constraints and timed path.
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1

test lpflow-10 {every library: the latch group, clock on SLEEP_B and the timing groups by Liberty's names, the constraints on the 7x7 grid of tests/cases/lpflow.tcl (template declared), the criterion in the header} -body {
    set out {}
    foreach f [lsort [dict keys $first]] {
        if {![string match *.lib $f]} continue
        set text [dict get $first $f]
        set lib [lithe::liberty::read_file [file join $outdir $f]]
        set w [lithe::liberty::group $lib cell $latch]
        set lg [lithe::liberty::group $w latch]
        set types {}
        foreach p {D Q SLEEP_B} {
            lappend types $p [lmap t [lithe::liberty::groups [lithe::liberty::group $w pin $p] timing] { lithe::liberty::attr $t timing_type }]
        }
        set setup [lithe::liberty::group [lindex [lithe::liberty::groups [lithe::liberty::group $w pin D] timing] 0] rise_constraint]
        set mpw [lithe::liberty::group [lindex [lithe::liberty::groups [lithe::liberty::group $w pin SLEEP_B] timing] 0] rise_constraint]
        lappend out [list [dict get $lg args] [lithe::liberty::attr $lg data_in] [lithe::liberty::attr $lg enable] \
            [lithe::liberty::attr [lithe::liberty::group $w pin SLEEP_B] clock] $types \
            [lithe::liberty::numbers [lithe::liberty::cattr $setup index_1]] [lithe::liberty::numbers [lithe::liberty::cattr $setup index_2]] \
            [lithe::liberty::numbers [lithe::liberty::cattr $mpw index_1]] \
            [lmap t [list $setup $mpw] { expr {[lithe::liberty::group $lib lu_table_template [lindex [dict get $t args] 0]] ne {} ? [lindex [dict get $t args] 0] : "undeclared"} }] \
            [regexp {setup/hold/min_pulse_width: setup: the latch keeps the new data .* at most 10% above the relaxed run's; hold: the output never moves more than 10% of VDD} $text]]
    }
    lsort -unique $out
} -result {{{IQ IQ_N} D SLEEP_B true {D {setup_falling hold_falling} Q {combinational rising_edge} SLEEP_B min_pulse_width} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {0.0100000000 0.1300000000 0.2500000000 0.5000000000 0.7500000000 1.0000000000 1.5000000000} {vio_7_7_1 constraint_7_0_1} 1}}

# Sign-off 4: the verifier's own probes at each entry, value - margin must
# fail the criterion and value + margin pass.
test lpflow-10.1 {setup, hold and min_pulse_width: every entry checked fails at value - max(5%, 5 ps) and passes at value + it; a seeded quarter of each table (at least one) in every library} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            set n [llength [dict get $m entries]]
            set want [expr {[dict get $m kind] eq "mpw" ? 7 : 98}]
            set tables [llength [lsort -unique [lmap e [dict get $m entries] { dict get $e q }]]]
            lappend out [list [dict get $m timing_type] [expr {$n >= $tables && $n < $want}] [dict get $m fails]]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {15 {{hold_falling 1 0} {min_pulse_width 1 0} {setup_falling 1 0}}}

test lpflow-10.1.1 {setup, hold and min_pulse_width at the midpoints of their tables (a seeded quarter of each, at least one): the bilinear value minus max(5%, 5 ps) fails, plus it passes} -body {
    set out {}
    foreach r [dict get $R libs] {
        dict for {ci m} [dict get $r constraints $latch] {
            set u [dict get $m unseen]
            set n [llength [dict get $u entries]]
            set want [expr {[dict get $m kind] eq "mpw" ? 6 : 72}]
            lappend out [list [dict get $m timing_type] [expr {$n >= 1 && $n < $want}] [dict get $u fails]]
        }
    }
    list [llength $out] [lsort -unique $out]
} -result {15 {{hold_falling 1 0} {min_pulse_width 1 0} {setup_falling 1 0}}}

# A rising data edge may neither be taken before the closing edge nor leave
# the old value after it: the window setup + hold of the same edge is
# positive wherever the latch works.
test lpflow-10.2 {setup + hold of the same data edge is positive at every entry and temperature} -body {
    set bad {}
    set n 0
    foreach f [lsort [dict keys $first]] {
        if {![string match *.lib $f]} continue
        set c [dict get [lithe::libinfo::read [file join $outdir $f]] cells $latch]
        set t {}
        foreach con [dict get $c constraints] { dict set t [dict get $con timing_type] [dict get $con tables] }
        foreach q {rise_constraint fall_constraint} {
            foreach rs [dict get $t setup_falling $q] rh [dict get $t hold_falling $q] {
                foreach a $rs b $rh {
                    incr n
                    if {$a + $b <= 0} { lappend bad "$f $q $a $b" }
                }
            }
        }
    }
    list $n $bad
} -result {490 {}}

test lpflow-10.3 {OpenSTA times a path through the latch with every library: setup and hold checks from LITHE's tables, D rising and falling} -body {
    lmap r [dict get $R libs] {
        list [dict get $r latch ok] [lsort [dict keys [dict get $r latch checks]]]
    }
} -result [lrepeat 5 {1 {hold_fall hold_rise setup_fall setup_rise}}]

test lpflow-10.4 {setup, hold and min_pulse_width beside the kit's at 25 and 100 C: every kit entry, with LITHE - kit} -body {
    set out {}
    foreach r [dict get $R libs] {
        if {![dict size [dict get $r constraint_kit]]} continue
        set rows [dict get $r constraint_kit $latch]
        set arith [lsort -unique [lmap x $rows { expr {abs([lindex $x 5] - [lindex $x 6] - [lindex $x 7]) < 1e-9} }]]
        lappend out [list [expr {round([dict get $r temp])}] [llength $rows] $arith]
    }
    set out
} -result {{25 39 1} {100 39 1}}

# Rerun from the cache: zero ngspice runs, identical files.
lassign [run_lithe $dir {}] rc2 out2

test lpflow-9 {a rerun makes zero ngspice runs, all from the cache, and reaches the same verdict} -body {
    lassign [char_counts $out2] decks hits runs
    list $rc2 [expr {$decks > 0 && $hits == $decks}] $runs [regexp {: 0 ngspice run\(s\) \(0 core-s\), \d+ from the cache} $out2] \
        [regexp {Error 1802} $out2]
} -result {1 1 0 1 1}

test lpflow-9.1 {a rerun writes byte-identical Liberty and manifest} -body {
    set diff {}
    dict for {f text} $first {
        if {[read_text [file join $outdir $f]] ne $text} { lappend diff $f }
    }
    list [dict size $first] $diff
} -result {6 {}}

cleanupTests

# Every gate of the spine, just past its limit and just inside it, on each
# side: a value 0.1% over and 0.1% under the bound (the ps floor and the
# counts the same way) must fail or pass as the bound says.  The gates are
# the functions the verifier's verdicts and the characteriser's checks use;
# no simulator runs here.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify

set dir [test_dir gates]

# got for an error of k times the allowed one, above (+1) or below (-1) ref.
proc at_share {ref bound floor k side} {
    set allowed [expr {max($bound * abs($ref), $floor)}]
    return [expr {$ref + $side * $k * $allowed}]
}

# Verdicts {over-above over-below under-above under-below} for a bound
# with a relative part (ref large enough that it rules) ...
proc pct_cases {bound floor ref} {
    set out {}
    foreach k {1.001 0.999} {
        foreach side {1 -1} {
            lappend out [dict get [lithe_verify::gates::within [at_share $ref $bound $floor $k $side] $ref $bound $floor] ok]
        }
    }
    return $out
}
# ... and with the floor ruling: ref small enough that bound*ref < floor.
proc floor_ref {bound floor} { return [expr {0.5 * $floor / $bound}] }

# 1. Points the tables never saw (midpoints, seeded random points):
# max(5%, 2 ps) on OpenSTA against the verifier's run.
set ub $lithe_verify::gates::unseen_bound
set uf $lithe_verify::gates::unseen_floor
test gates-unseen-pct "unseen points: 5%: 0.1% past fails, 0.1% inside passes, above and below" -body {
    pct_cases $ub $uf 1e-9
} -result {0 0 1 1}
test gates-unseen-floor "unseen points: floor 2 ps: 0.1% past fails, 0.1% inside passes, above and below" -body {
    pct_cases $ub $uf [floor_ref $ub $uf]
} -result {0 0 1 1}
test gates-unseen-values {the unseen-point bound is the specification's, and no class bound} -body {
    list [expr {$lithe_verify::gates::unseen_bound == [lithe::spec::get figure unseen bound]}] \
        [expr {$lithe_verify::gates::unseen_floor == [lithe::spec::get figure unseen floor]}] [info exists lithe_verify::gates::class_bound]
} -result {1 1 0}

# 2. Table entries against the verifier's own runs at their indices, and
# pin capacitance against its constant-current measurement.
test gates-entry-pct {entry bound 0.1%: past fails, inside passes, above and below} -body {
    pct_cases $lithe_verify::gates::entry_bound $lithe_verify::gates::entry_floor 0.3e-9
} -result {0 0 1 1}
test gates-entry-floor {entry floor 0.01 ps: past fails, inside passes, above and below} -body {
    pct_cases $lithe_verify::gates::entry_bound $lithe_verify::gates::entry_floor \
        [floor_ref $lithe_verify::gates::entry_bound $lithe_verify::gates::entry_floor]
} -result {0 0 1 1}
test gates-cap-pct {pin capacitance against the verifier's run, 5%: past fails, inside passes, above and below} -body {
    pct_cases $lithe_verify::gates::cap_bound 0.0 0.011
} -result {0 0 1 1}
test gates-cap-values {the capacitance bounds are the specification's: against the verifier, and against the kit with each netlist} -body {
    list [expr {$lithe_verify::gates::cap_bound == [lithe::spec::get figure pin_cap bound]}] \
        [expr {[dict get $lithe_verify::gates::kit_cap_bound extracted] == [lithe::spec::get figure kit_cap_extracted bound]}] \
        [expr {[dict get $lithe_verify::gates::kit_cap_bound plain] == [lithe::spec::get figure kit_cap_plain bound]}]
} -result {1 1 1}
foreach mode {extracted plain} {
    test gates-kit-cap-$mode "pin capacitance against the kit ($mode): 0.1% past fails, 0.1% inside passes, above and below" -body {
        pct_cases [dict get $lithe_verify::gates::kit_cap_bound $mode] 0.0 0.0102
    } -result {0 0 1 1}
}

# 3. Median against the kit: 10% extracted, 25% plain.  LITHE's tables a
# uniform factor off the kit's, above and below.
foreach {mode} {extracted plain} {
    set b [dict get $lithe_verify::gates::kit_bound $mode]
    test gates-kit-$mode "median vs kit ($mode, [expr {$b * 100}]%): 0.1% past fails, 0.1% inside passes, above and below" -body {
        set kit {{0.1 0.2 0.3} {0.4 0.5 0.6}}
        set out {}
        foreach k {1.001 0.999} {
            foreach side {1 -1} {
                set f [expr {1 + $side * $k * $b}]
                set mine [lmap row $kit {lmap v $row {expr {$v * $f}}}]
                lappend out [dict get [lithe_verify::gates::median_within [lithe_verify::gates::rel_errors $mine $kit] $b] ok]
            }
        }
        set out
    } -result {0 0 1 1}
}
test gates-kit-values {the kit bounds are the specification's, the class bound on the extracted netlists (C only and rc) alone} -body {
    list [expr {[dict get $lithe_verify::gates::kit_bound extracted] == [lithe::spec::get figure kit_extracted bound]}] \
        [expr {[dict get $lithe_verify::gates::kit_bound plain] == [lithe::spec::get figure kit_plain bound]}] \
        [expr {[dict get $lithe_verify::gates::kit_class_bound extracted] == [lithe::spec::get figure kit_single_finger_rise bound]}] \
        [dict keys $lithe_verify::gates::kit_class_bound] $lithe_verify::gates::kit_class_tables
} -result {1 1 1 {extracted rc} {cell_rise rise_transition}}

# The class bound, on the kit's own tables of an arc: LITHE's tables the
# kit's with one table a factor off.  inputiso1n_1's output pull-up is one
# pfet finger (the class), clkinvkapwr_4's six in parallel (not).
set kit [lithe::kit::resolve sky130A tt 1.80]
set kitlib25 [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
proc kit_four {cell related pin} {
    set c [lithe::liberty::read_cell $::kitlib25 $cell]
    foreach t [lithe::liberty::groups [lithe::liberty::group $c pin $pin] timing] {
        if {[lithe::liberty::attr $t related_pin] ne $related} continue
        set out {}
        foreach q {cell_rise cell_fall rise_transition fall_transition} {
            dict set out $q [lithe::liberty::table_values [lithe::liberty::group $t $q]]
        }
        return $out
    }
}
# the arc's verdict with table q of LITHE's at f times the kit's
proc class_verdict {cell related pin mode q f} {
    set kt [kit_four $cell $related $pin]
    set mine [dict replace $kt $q [lmap row [dict get $kt $q] { lmap v $row { expr {$v * $f} } }]]
    set class [lithe::pullup::single_finger [lithe::pullup::of_kit_cell $::kit $cell $pin]]
    set g [lithe_verify::check::kit::arc_verdict $mine $kt [lithe_verify::check::kit::table_bounds $mode $class]]
    return [list $class [dict get $g ok]]
}
test gates-kit-class {rise_transition of a single-finger cell: 20.1% off fails, 19.9% passes, above and below} -body {
    lmap f {1.201 0.799 1.199 0.801} { class_verdict sky130_fd_sc_hd__lpflow_inputiso1n_1 A X extracted rise_transition $f }
} -result {{1 0} {1 0} {1 1} {1 1}}
test gates-kit-class-cell-rise {cell_rise of a single-finger cell: 20.1% off fails, 19.9% passes} -body {
    lmap f {1.201 1.199} { class_verdict sky130_fd_sc_hd__lpflow_inputiso1n_1 A X extracted cell_rise $f }
} -result {{1 0} {1 1}}
test gates-kit-class-other-tables {cell_fall and fall_transition of a single-finger cell keep 10%: 10.1% off fails, 9.9% passes} -body {
    concat [lmap f {1.101 1.099} { class_verdict sky130_fd_sc_hd__lpflow_inputiso1n_1 A X extracted cell_fall $f }] \
        [lmap f {1.101 1.099} { class_verdict sky130_fd_sc_hd__lpflow_inputiso1n_1 A X extracted fall_transition $f }]
} -result {{1 0} {1 1} {1 0} {1 1}}
test gates-kit-class-outside {rise_transition of a cell with parallel fingers keeps 10%: 10.1% off fails, 9.9% passes, above and below} -body {
    lmap f {1.101 0.899 1.099 0.901} { class_verdict sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A Y extracted rise_transition $f }
} -result {{0 0} {0 0} {0 1} {0 1}}
test gates-kit-class-plain {the plain netlist has no class bound: a single-finger cell's rise_transition 25.1% off fails, 24.9% passes} -body {
    lmap f {1.251 1.249} { class_verdict sky130_fd_sc_hd__lpflow_inputiso1n_1 A X plain rise_transition $f }
} -result {{1 0} {1 1}}
test gates-kit-class-one-arc {one table of one arc past its bound fails that arc alone; the figure names that table} -body {
    set kt [kit_four sky130_fd_sc_hd__lpflow_inputiso1n_1 A X]
    set mine [dict replace $kt rise_transition [lmap row [dict get $kt rise_transition] { lmap v $row { expr {$v * 1.201} } }]]
    set mine [dict replace $mine cell_fall [lmap row [dict get $kt cell_fall] { lmap v $row { expr {$v * 1.099} } }]]
    set g [lithe_verify::check::kit::arc_verdict $mine $kt [lithe_verify::check::kit::table_bounds extracted 1]]
    list [dict get $g ok] [dict get $g worst] [format %.3f [dict get $g median]] [dict get $g bound]
} -result {0 rise_transition 0.201 0.2}
test gates-median {the median of an even count is the mean of the middle two} -body {
    list [lithe_verify::gates::median {4 1 3 2}] [lithe_verify::gates::median {5 1 3}]
} -result {2.5 3}

# 4. The 125 C extrapolation edge, in the characteriser (what libraries and
# decks say) and in the verifier (what it expects the library to say).
test gates-extrapolation {125 C: 0.1% under is within the models, at and 0.1% over extrapolate} -body {
    lmap t {124.875 125 125.125} {
        list [lithe::cond::extrapolated [lithe::cond::make tt 1.8 $t]] [lithe_verify::gates::extrapolated $t]
    }
} -result {{0 0} {1 1} {1 1}}

# 5. Absolute zero and VDD > 0, at the command level (numbered errors).
proc cmd_error {script} {
    if {[catch {uplevel #0 $script} msg opts]} {
        return [lindex [dict get $opts -errorcode] 1]
    }
    return ok
}
test gates-absolute-zero {-273.15 C: 0.1% colder and exactly at it are refused, 0.1% warmer accepted} -body {
    lmap t {-273.42315 -273.15 -272.87685} { cmd_error [list set_temperature_sweep [list $t]] }
} -result {1504 1504 ok}

test gates-vdd {VDD > 0: zero and just below are refused, just above is accepted} -body {
    lmap v {-0.0018 0 0.0018} { cmd_error [list set_kit sky130A -corner tt -vdd $v] }
} -result {1201 1201 ok}

# 6. Limits by count, before any simulator starts.
set lim {max_slew 1.5 max_load 0.7846170}
test gates-limit-load {load 0.1% over the cell's max_capacitance is refused (4314), 0.1% under accepted} -body {
    lmap k {1.001 0.999} {
        cmd_error [list lithe::limits::check_point cellX A->Y 0 6 0.1 [expr {0.784617 * $k}] $lim]
    }
} -result {4314 ok}
test gates-limit-slew {input transition 0.1% over max_transition is refused (4313), 0.1% under accepted} -body {
    lmap k {1.001 0.999} {
        cmd_error [list lithe::limits::check_point cellX A->Y 6 0 [expr {1.5 * $k}] 0.1 $lim]
    }
} -result {4313 ok}
test gates-limit-grid {a table of 257 entries is refused (4312), 256 accepted} -body {
    list [cmd_error {lithe::limits::check_grid cellX 257 1}] [cmd_error {lithe::limits::check_grid cellX 16 16}]
} -result {4312 ok}
test gates-limit-tran {a deck asking for one time point over the cap is refused (4311), at the cap accepted} -body {
    set cap $lithe::limits::max_tran_points
    list [cmd_error [list lithe::limits::check_tran deckX "tran 1p [expr {$cap + 1}]p\n"]] \
         [cmd_error [list lithe::limits::check_tran deckX "tran 1p 100n\ntran 1p [expr {$cap - 100000}]p\n"]] \
         [lithe::limits::tran_points "tran 2p 7.5n\ntran 1p 0.5u\n"]
} -result {4311 ok 503750}
test gates-limit-verifier {the verifier's own cap on its decks: one point over is refused (6016)} -body {
    set cap $lithe_verify::gates::max_points
    list [cmd_error [list lithe_verify::vdeck::check_length deckX "tran 1p [expr {($cap + 1) * 1e-12}]\n"]] \
         [cmd_error [list lithe_verify::vdeck::check_length deckX "tran 1p [expr {$cap * 1e-12}]\n"]]
} -result {6016 ok}

# The kit's own limits, read from the cell: max_capacitance raised to the
# kit's last load index (written a hair larger), max_transition 1.5 ns.
test gates-kit-limits {clkinvkapwr_4 A->Y limits come from the kit's cell} -body {
    set kc [lithe::liberty::read_cell [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__lpflow_clkinvkapwr_4]
    set h [lithe::liberty::read_header [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set l [lithe::limits::cell_limits $kc $h A Y]
    list [expr {[dict get $l max_slew]}] [expr {[dict get $l max_load]}]
} -result {1.5 0.784617}

# 7. Grid refinement: every given index kept, n geometric points inserted.
test gates-refine {-refine inserts geometric points into every interval and keeps the given indices} -body {
    list [lithe::design::refine {0.01 0.04 0.16} 1] [lithe::design::refine {0.001 0.008} 2] \
        [lithe::design::refine {0.01 0.04} 0] [lithe::design::refine {0 2} 1]
} -result {{0.01 0.02 0.04 0.08 0.16} {0.001 0.002 0.004 0.008} {0.01 0.04} {0 1 2}}

test gates-refine-intervals {-refine's count per interval: a point only into the intervals given, geometric; counts of 0 keep the index; an even spread of one count is the same as a single count} -body {
    list [lithe::design::refine {0.01 0.04 0.16} {0 1}] [lithe::design::refine {0.01 0.04 0.16} {2 0}] \
        [lithe::design::refine {0.01 0.04 0.16} {0 0}] \
        [expr {[lithe::design::refine {0.01 0.04 0.16 0.64} {1 1 1}] eq [lithe::design::refine {0.01 0.04 0.16 0.64} 1]}]
} -result {{0.01 0.04 0.08 0.16} {0.01 0.01587401 0.02519842 0.04 0.16} {0.01 0.04 0.16} 1}

# 8. The latch's setup, hold and pulse-width entries (doc/latch-criterion.md):
# an entry passes when the run at value - max(5%, 5 ps) fails the
# criterion and the run at value + that margin passes.  A model latch whose
# criterion flips at b (runs at b or later pass), b just past and just
# inside the margin on each side of the value; the 5% ruling and the 5 ps
# floor ruling, positive and negative values.  Values in ns.
proc constraint_cases {value} {
    set bound $lithe_verify::gates::margin_bound
    set floor [expr {$lithe_verify::gates::margin_floor / 1e-9}]
    set allowed [expr {max($bound * abs($value), $floor)}]
    set p [lithe_verify::gates::constraint_probes $value $bound $floor]
    set out {}
    foreach k {1.001 0.999} {
        foreach side {1 -1} {
            set b [expr {$value + $side * $k * $allowed}]
            lappend out [dict get [lithe_verify::gates::constraint_verdict \
                [expr {[dict get $p lo] >= $b}] [expr {[dict get $p hi] >= $b}]] ok]
        }
    }
    return $out
}
foreach {name value} {pct 0.3 pct-negative -0.3 floor 0.05 floor-negative -0.02 floor-zero 0.0} {
    test gates-constraint-$name "latch constraint $value ns: the criterion's edge 0.1% past the margin fails, 0.1% inside passes, above and below" -body {
        constraint_cases $value
    } -result {0 0 1 1}
}
test gates-constraint-probes {the probes sit at the value -/+ max(5%, 5 ps): 0.3 ns -> 15 ps, 0.05 ns -> 5 ps} -body {
    lmap v {0.3 0.05} {
        set p [lithe_verify::gates::constraint_probes $v 0.05 0.005]
        format "%.4f %.4f" [dict get $p lo] [dict get $p hi]
    }
} -result {{0.2850 0.3150} {0.0450 0.0550}}
test gates-constraint-values {the margin and the criterion are the specification's: 5% with a 5 ps floor; 10% of VDD, 1.10 times the relaxed delay, settled 1 ns after the last ramp and 20 ps more per fF of load} -body {
    list $lithe_verify::gates::margin_bound $lithe_verify::gates::margin_floor $lithe_verify::gates::level $lithe_verify::gates::pushout $lithe_verify::gates::settle \
        [format %.4g [lithe_verify::gates::settle_time 0.0]] [format %.4g [lithe_verify::gates::settle_time 0.162e-12]]
} -result {0.05 5e-12 0.10 1.10 1e-9 1e-09 4.24e-09}
# 8b. The unseen points of the constraint tables: every arithmetic midpoint
# between adjacent indices, the value there the table's bilinear
# interpolation (at a cell's centre the mean of its four corners, of its
# two ends on one axis), checked by the same margin as the entries.
# Each table states the load that rules each entry: the lightest but for
# one entry of the first row, ruled by the heaviest.
proc unseen_con {tt tables {i2 {0.01 0.5 1.5}}} {
    set ruling {}
    dict for {q rows} $tables {
        set r [lmap row $rows { lmap v $row { expr {0.0005} } }]
        lset r 0 1 0.162
        dict set ruling $q [join [lmap row $r { join $row " " }] " ; "]
    }
    return [dict create timing_type $tt related_pin SLEEP_B pin D index_1 {0.01 0.5 1.5} index_2 $i2 tables $tables ruling $ruling]
}
set uinfo [dict create path test.lib]
# rows whose (0,0) cell interpolates to 0.3 ns (5% rules) and (1,1) cell to
# 0.05 ns (the 5 ps floor rules)
set unseen_rows {{0.2 0.4 0.1} {0.2 0.4 0.1} {0.1 -0.2 -0.1}}
test gates-constraint-unseen-points {unseen points: (n1-1)(n2-1) midpoints per table (n1-1 on index_1 alone), the value the mean of the cell's corners} -body {
    set out {}
    foreach con [list [unseen_con setup_falling [dict create rise_constraint $unseen_rows fall_constraint $unseen_rows]] \
                      [unseen_con min_pulse_width [dict create rise_constraint {{0.2 0.3 0.5}}] {}]] {
        set pts [lithe_verify::latchstim::unseen_points $::uinfo cell $con]
        set rows [dict get $con tables rise_constraint]
        set bad 0
        foreach p $pts {
            lassign $p q tag s1 s2 v i j
            if {$s2 eq ""} {
                set want [expr {([lindex $rows 0 $j] + [lindex $rows 0 $j+1]) / 2.0}]
                set ws [expr {([lindex [dict get $con index_1] $j] + [lindex [dict get $con index_1] $j+1]) / 2.0}]
            } else {
                set want [expr {([lindex $rows $i $j] + [lindex $rows $i $j+1] + [lindex $rows $i+1 $j] + [lindex $rows $i+1 $j+1]) / 4.0}]
                set ws [expr {([lindex [dict get $con index_1] $i] + [lindex [dict get $con index_1] $i+1]) / 2.0}]
            }
            if {abs($v - $want) > 1e-12 || abs($s1 - $ws) > 1e-12} { incr bad }
        }
        lappend out [llength $pts] [lsort -unique [lmap p $pts { lindex $p 0 }]] [lmap p $pts { lindex $p 1 }] $bad
    }
    set out
} -result {8 {fall_constraint rise_constraint} {m0_0 m0_1 m1_0 m1_1 m0_0 m0_1 m1_0 m1_1} 0 2 rise_constraint {m0 m1} 0}
test gates-constraint-unseen-all {unseen points: every midpoint of every table, the same every run} -body {
    set con [unseen_con hold_falling [dict create rise_constraint $unseen_rows fall_constraint $unseen_rows]]
    set a [lithe_verify::latchstim::unseen_points $uinfo cell $con]
    set b [lithe_verify::latchstim::unseen_points $uinfo cell $con]
    list [expr {$a eq $b}] [llength [lsort -unique [lmap p $a { lindex $p 0 }]]] [llength $a]
} -result {1 2 8}
test gates-constraint-unseen-margin {an unseen point's interpolated value 0.3 ns (5%) and 0.05 ns (5 ps floor): the criterion's edge 0.1% past the margin fails, 0.1% inside passes, above and below} -body {
    set con [unseen_con setup_falling [dict create rise_constraint $unseen_rows]]
    set out {}
    foreach p [lithe_verify::latchstim::unseen_points $uinfo cell $con] {
        lassign $p q tag s1 s2 v
        if {$tag in {m0_0 m1_1}} { lappend out $tag [format %.4f $v] [constraint_cases $v] }
    }
    set out
} -result {m0_0 0.3000 {0 0 1 1} m1_1 0.0500 {0 0 1 1}}
test gates-constraint-unseen-ruling {an unseen point runs value - margin at the loads that rule the entries around it, each once: the cells next to the one entry the heaviest load rules take both loads, the others the lightest} -body {
    set out {}
    foreach con [list [unseen_con setup_falling [dict create rise_constraint $unseen_rows]] \
                      [unseen_con min_pulse_width [dict create rise_constraint {{0.2 0.3 0.5}}] {}]] {
        foreach p [lithe_verify::latchstim::unseen_points $uinfo cell $con] { lappend out [lindex $p 1] [lindex $p 7] }
    }
    set out
} -result {m0_0 {0.0005 0.162} m0_1 {0.0005 0.162} m1_0 0.0005 m1_1 0.0005 m0 {0.0005 0.162} m1 {0.0005 0.162}}
test gates-constraint-rulings {the ruling loads as the library states them, row by row; one missing, a row short, a word that is no number, or a zero load is error 6414 naming the file, table and attribute} -body {
    set con [unseen_con setup_falling [dict create rise_constraint $unseen_rows]]
    set out [list [dict get [lithe_verify::latchstim::rulings $uinfo cell $con] rise_constraint]]
    foreach bad [list "" "0.0005 0.0005 0.0005 ; 0.0005 0.0005 0.0005" \
        "0.0005 0.162 0.0005 ; 0.0005 x 0.0005 ; 0.0005 0.0005 0.0005" \
        "0.0005 0.162 0.0005 ; 0.0005 0 0.0005 ; 0.0005 0.0005 0.0005" missing] {
        if {$bad eq "missing"} { dict unset con ruling; set bad "" } else { dict set con ruling rise_constraint $bad }
        lappend out [catch {lithe_verify::latchstim::rulings $uinfo cell $con} m] \
            [string match "Error 6414: test.lib: cell cell setup_falling SLEEP_B->D rise_constraint: lithe_ruling_load_rise '$bad' does not give a load for each of the table's 3x3 entries*" $m]
    }
    set out
} -result {{{0.0005 0.162 0.0005} {0.0005 0.0005 0.0005} {0.0005 0.0005 0.0005}} 1 1 1 1 1 1 1 1 1 1}
# The loads the verifier runs each point at in its first round, on the
# committed 150 C sample library's latch (its delay grid the kit's seven
# loads) with ruling loads stated: the lightest everywhere but one entry
# ruled between two grid loads (0.05481, where the value peaks).
test gates-constraint-loads {an entry's first round runs value + margin at every index_2 of the delay tables and at its ruling load, value - margin at the ruling one; an unseen point value + margin and value - margin at the loads ruling the entries around it alone} -body {
    set lib [file join $::root tests cases lithe_sky130_fd_sc_hd__tt_150C_1v80.lib]
    set info [lithe_verify::libinfo::read $lib]
    set cell sky130_fd_sc_hd__lpflow_inputisolatch_1
    set L [lithe_verify::latchstim::latch $info $cell Q]
    set con [lindex [dict get $info cells $cell constraints] 0]
    dict for {q rows} [dict get $con tables] {
        set r [lmap row $rows { lmap v $row { expr {0.0005} } }]
        lset r 0 0 0.05481
        dict set con ruling $q [join [lmap row $r { join $row " " }] " ; "]
    }
    set plan [lithe_verify::probes::plan $info $cell $con $L]
    set loads {apply {{plan names} { lsort -real -unique [lmap n $names { format %g [dict get $plan probes $n load] }] }}}
    set out [list [dict get $L grid] [dict get $L between]]
    foreach which {entries unseen} {
        foreach pt [lrange [dict get $plan $which] 0 1] {
            lappend out [dict get $pt tag] [{*}$loads $plan [dict get $pt runs hi]] [{*}$loads $plan [dict get $pt runs lo]]
        }
    }
    set out
} -result {{0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058} {0.0008095 0.002122 0.00556 0.01457 0.03819 0.1001} g0_0 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.05481 0.0618331 0.162058} 0.05481 g0_1 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058} 0.0005 m0_0 {0.0005 0.05481} {0.0005 0.05481} m0_1 0.0005 0.0005}

# The second round's loads: between the load closest to failing and its
# neighbours in the grid, the geometric midpoint (four digits: the
# verifier's own loads between the grid's, as latchstim::latch gives them)
# at a grid load, one side at the grid's ends; around a load between two
# grid loads (a ruling one), the midpoints between it and those two; at
# depth 2 three loads a side, a quarter of the interval apart.
test gates-constraint-second-loads {the second round runs the grid's own midpoints next to a grid load closest to failing (one at each end of the grid), the midpoints to both grid neighbours of a load between them; depth 2 three a side} -body {
    set grid {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
    set between {0.0008095 0.002122 0.00556 0.01457 0.03819 0.1001}
    set out {}
    foreach c {0.0005 0.00343455 0.162058} k {{0} {1 2} {5}} {
        lappend out [expr {[lithe_verify::probeloads::second $grid $c] eq [lmap i $k { lindex $between $i }]}]
    }
    lappend out [lithe_verify::probeloads::second $grid 0.05481] [lithe_verify::probeloads::second $grid 0.162058 2]
} -result {1 1 1 {0.03596 0.05822} {0.07867 0.1001 0.1274}}

# The load closest to failing: the largest share over a point's runs at
# value + margin (a pulse width's both stored values), the lighter of two
# equal.
test gates-constraint-closest {the load closest to failing is the one whose run at value + margin has the largest share; of two equal the lighter} -body {
    set probes {}
    set values {}
    foreach {n load qmax} {a 0.0005 0.05 b 0.0013 0.12 c 0.0034 0.12 d 0.009 0.02} {
        dict set probes $n [dict create kind hold V 1 role hi load $load held 0.0 stim {}]
        dict set values $n [dict create qmin 0.0 qmax $qmax qe 0.0]
    }
    set plan [dict create probes $probes]
    lassign [lithe_verify::probeloads::closest [dict create vdd 1.8] $plan $values {a b c d}] load share
    list $load [format %.4f $share] \
        [lindex [lithe_verify::probeloads::closest [dict create vdd 1.8] $plan $values {a d}] 0]
} -result {0.0013 0.6667 0.0005}
test gates-constraint-unseen-figure {the unseen points are a figure of their own: one failing point fails it, the entries' figure stays} -body {
    set m [dict create timing_type setup_falling arc SLEEP_B->D kind setup entries {e} fails 0 in_tables 1 unseen [dict create entries {u} fails 1 in_tables 1]]
    lithe_verify::check::constraints::figures [dict create libs [list [dict create name lib constraints [dict create cell [dict create 0 $m]]]]]
} -result {{{constraints lib cell setup_falling SLEEP_B->D} 1} {{constraints unseen lib cell setup_falling SLEEP_B->D} 0}}
test gates-constraint-coverage {a constraint arc with one entry or one midpoint fewer checked than its tables hold fails that figure alone, none failing} -body {
    set out {}
    foreach {ne nu} {{e} {u} {} {u} {e} {}} {
        set m [dict create timing_type setup_falling arc SLEEP_B->D kind setup entries $ne fails 0 in_tables 1 unseen [dict create entries $nu fails 0 in_tables 1]]
        lappend out [lmap f [lithe_verify::check::constraints::figures [dict create libs [list [dict create name lib constraints [dict create cell [dict create 0 $m]]]]]] { lindex $f 1 }]
    }
    set out
} -result {{1 1} {0 1} {1 0}}
test gates-delay-coverage {an arc's entries or unseen figure with a point fewer checked than the tables hold fails, none failing} -body {
    set out {}
    foreach n {4 3} {
        set m [dict create fails {} entries $n points $n in_tables 4]
        set R [dict create libs [list [dict create name lib entries [dict create cell [dict create 0 $m]] unseen [dict create cell [dict create 0 $m]]]]]
        lappend out [lindex [lithe_verify::delays::figures entries $R entries entries] 0 1] [lindex [lithe_verify::delays::figures unseen $R unseen points] 0 1]
    }
    set out
} -result {1 1 0 0}
test gates-verdict-coverage {a run with no figure does not pass; a failing figure fails it unless it is an accuracy gate of a cell left out} -body {
    # the registry holds one planted check giving the figures, the real ones set aside
    set saved $lithe_verify::registry::checks
    set lithe_verify::registry::checks {}
    try {
        set R [dict create libs {} signoff [dict create excused {{kit extracted lib c 0}}]]
        set out [list [lithe_verify::report::passes $R]]
        foreach figs [list {{{kit extracted lib c 0} 0} {{entries lib c 0} 1}} {{{kit extracted lib c 0} 0} {{entries lib c 0} 0}} {{{kit extracted lib d 0} 0}}] {
            lithe_verify::registry::register planted_figures [list order 999 title planted markdown list figures [list apply [list {R} [list return $figs]]]]
            lappend out [lithe_verify::report::passes $R]
        }
    } finally {
        set lithe_verify::registry::checks $saved
    }
    set out
} -result {0 1 0 0}
test gates-latch-level {the output's level when settled, within 10% of VDD: 0.1% past fails, 0.1% inside passes, above and below} -body {
    set out {}
    foreach k {1.001 0.999} {
        foreach side {1 -1} {
            set final [expr {1.8 + $side * $k * 0.1 * 1.8}]
            lappend out [dict get [lithe_verify::gates::latch_capture $final 1.8 1.8 0.1e-9 0.1e-9 0.10 1.10] ok]
        }
    }
    set out
} -result {0 0 1 1}
test gates-latch-pushout {the delay at most 1.10 times the relaxed one: a pushout 0.1% past fails, 0.1% inside passes} -body {
    lmap k {1.001 0.999} {
        dict get [lithe_verify::gates::latch_capture 0.0 0.0 1.8 [expr {0.2e-9 * (1 + 0.10 * $k)}] 0.2e-9 0.10 1.10] ok
    }
} -result {0 1}
test gates-latch-glitch {hold: the output's excursion from the held level at most 10% of VDD: 0.1% past fails, 0.1% inside passes, up and down} -body {
    set out {}
    foreach k {1.001 0.999} {
        lappend out [dict get [lithe_verify::gates::latch_keep 0.0 [expr {$k * 0.18}] 0.0 1.8 0.10] ok]
        lappend out [dict get [lithe_verify::gates::latch_keep [expr {1.8 - $k * 0.18}] 1.8 1.8 1.8 0.10] ok]
    }
    set out
} -result {0 0 1 1}

# The pulse width's rule: the output must reach its delay trip point and
# its slew trip point at the new rail, each within 1.10 times the relaxed
# run's time to it.  A pulse whose output crosses its delay trip point in
# time and then lingers (a triangle that barely crosses 50%) reaches the
# far trip point late: it fails on that alone; setup judges its delay trip
# point alone.  The relaxed run takes 0.2 ns to 50%, 0.3 ns to 80%.
proc mpw_judge {kind t50 tfar} {
    set plan [dict create probes [dict create \
        r [dict create kind $kind V 1 role relaxed load 0.0005 stim [dict create tref 1e-9] relaxed "" target 1.8 held 0.0] \
        p [dict create kind $kind V 1 role hi load 0.0005 stim [dict create tref 1e-9] relaxed r target 1.8 held 0.0]]]
    set values [dict create r [dict create tq 1.2e-9 tf 1.3e-9 qe 1.8 qmin 0 qmax 1.8] \
        p [dict create tq [expr {1e-9 + $t50}] tf [expr {1e-9 + $tfar}] qe 1.8 qmin 0 qmax 1.8]]
    lindex [lithe_verify::probes::judge [dict create vdd 1.8] $plan $values p] 0
}
test gates-latch-mpw-far {min_pulse_width: the output's time to its slew trip point at the new rail 0.1% past 1.10 times the relaxed run's fails with its delay trip point in time, 0.1% inside passes; 0.1% past at the delay trip point fails too; setup reads the delay trip point alone} -body {
    list [mpw_judge mpw 0.2e-9 [expr {0.3e-9 * 1.10 * 1.001}]] [mpw_judge mpw 0.2e-9 [expr {0.3e-9 * 1.10 * 0.999}]] \
        [mpw_judge mpw [expr {0.2e-9 * 1.10 * 1.001}] 0.3e-9] [mpw_judge setup 0.2e-9 [expr {0.3e-9 * 1.5}]]
} -result {0 1 0 1}

test gates-kit-condition {the kit's conditions are the specification's: tt, 1.80 V, 25 and 100 C; another temperature, corner or VDD is not one} -body {
    lmap c {{tt 1.80 25} {tt 1.8 100} {tt 1.80 30} {tt 1.80 -40} {ss 1.80 25} {tt 1.62 25} {tt 1.80 100.5}} {
        lassign $c corner vdd temp
        lithe_verify::gates::kit_condition [dict create corner $corner vdd $vdd temp $temp]
    }
} -result {1 1 0 0 0 0 0}

cleanupTests

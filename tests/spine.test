# The spine: clkinvkapwr_4 from layout to signed-off libraries at five
# temperatures, run as a user runs it (bin/lithe on tests/cases/spine.tcl),
# then rerun from the cache.  Bounds are the brief's.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir spine]
set spine_script [file join $::root tests cases spine.tcl]
lassign [run_lithe $dir $spine_script] rc1 out1
set outdir [file join $dir out spine]
set res {}
if {[file exists [file join $outdir results.dict]]} {
    set res [read_text [file join $outdir results.dict]]
}
set R [expr {[dict exists $res results] ? [dict get $res results] : {}}]
set libs [lsort [glob -nocomplain -directory $outdir *.lib]]
set first {}
foreach l $libs { dict set first [file tail $l] [read_text $l] }

test spine-0 {bin/lithe runs the spine script to the end} -body {
    list $rc1 [regexp {Verdict: every figure within its bound} $out1]
} -result {0 1}

test spine-0.1 {one library per temperature, named as the kit names them} -body {
    lmap l $libs { file tail $l }
} -result {lithe_sky130_fd_sc_hd__tt_025C_1v80.lib lithe_sky130_fd_sc_hd__tt_100C_1v80.lib lithe_sky130_fd_sc_hd__tt_125C_1v80.lib lithe_sky130_fd_sc_hd__tt_150C_1v80.lib lithe_sky130_fd_sc_hd__tt_n40C_1v80.lib}

test spine-1 {LVS: extracted layout matches the kit netlist uniquely} -body {
    dict get $R lvs sky130_fd_sc_hd__lpflow_clkinvkapwr_4
} -match glob -result {extracted *Circuits match uniquely.* 1}

test spine-1.1 {libraries at or above 125 C say they extrapolate the models; the others do not} -body {
    set bad {}
    foreach r [dict get $R libs] {
        set text [dict get $first [file tail [dict get $r path]]]
        set says [regexp {EXTRAPOLATION} $text]
        if {$says != ([dict get $r temp] >= 125)} { lappend bad [dict get $r temp] }
    }
    set bad
} -result {}

test spine-2 {OpenSTA reads every library: exit 0, no Warning/Error, sentinel printed} -body {
    lmap r [dict get $R libs] {
        set s [dict get $r sta]
        list [dict get $s exit] [llength [dict get $s messages]] [dict get $s sentinel]
    }
} -result [lrepeat 5 {0 0 1}]

test spine-2.1 {the project's lint finds nothing OpenSTA would accept silently} -body {
    lmap r [dict get $R libs] { llength [dict get $r lint problems] }
} -result {0 0 0 0 0}

test spine-3 {Yosys/ABC maps the clock chain with each library, check -assert, only the library's cell} -body {
    lmap r [dict get $R libs] {
        set y [dict get $r yosys]
        list [dict get $y ok] [dict keys [dict get $y cells]]
    }
} -result [lrepeat 5 {1 sky130_fd_sc_hd__lpflow_clkinvkapwr_4}]

# Kit agreement at 25 and 100 C: median over every point of the 4 tables.
foreach {t mode bound} {25 extracted 0.10 100 extracted 0.10 25 plain 0.25 100 plain 0.25} {
    test spine-4-$t-$mode "median |LITHE-kit|/kit at $t C ($mode) <= $bound" -body {
        set r [lsearch -inline -glob -index 0 [lmap r [dict get $R libs] { list [dict get $r temp] $r }] "$t*"]
        set m [dict get [lindex $r 1] kit sky130_fd_sc_hd__lpflow_clkinvkapwr_4 0 $mode]
        lassign $m med max n
        list [expr {$n == 196}] [expr {$med <= $bound}] [format %.4f $med]
    } -match glob -result {1 1 *}
}

test spine-5 {midpoints (>= 9 per arc and temperature): OpenSTA vs direct runs within max(5%, 2 ps), delay class within its 10% bound} -body {
    set out {}
    foreach r [dict get $R libs] {
        set m [dict get $r midpoints sky130_fd_sc_hd__lpflow_clkinvkapwr_4 0]
        lappend out [list [expr {[dict get $m points] >= 9}] [llength [dict get $m fails]]]
    }
    set out
} -result [lrepeat 5 {1 0}]

test spine-5.1 {the class bound is at most 10% and covers only delays} -body {
    set classes {}
    foreach r [dict get $R libs] {
        dict for {key w} [dict get $r midpoints sky130_fd_sc_hd__lpflow_clkinvkapwr_4 0 worst] {
            lassign $key q class
            lassign $w share rel err s c got ref bound
            if {$class ne "all"} { lappend classes [list $q $class $bound] }
            if {$class eq "all" && $bound != 0.05} { return "all-class bound $bound" }
        }
    }
    lsort -unique $classes
} -result {{cell_fall delay_slow_input 0.1} {cell_rise delay_slow_input 0.1}}

# A row of tests/unmet.tsv leaves only when a test measures it met: while
# the 5% figure is missed in the delay class, the row must be there.
# A row of tests/unmet.tsv leaves only when a test measures it met: while
# the 5% figure is missed in the delay class, the row must be there, and
# what it says was measured is what this run measures.
test spine-5.2 {tests/unmet.tsv holds the midpoint row, with the value this run measures, while the delay class misses 5%} -body {
    set worst [midpoint_worst $R delay_slow_input]
    set row [unmet_row "midpoint interpolation, cell_rise/cell_fall"]
    list [expr {$worst > 0.05}] [llength $row] [expr {abs([first_pct [lindex $row 2]] - $worst) < 0.00006}]
} -result {1 4 1}

test spine-5.3 {every table entry agrees with the verifier's own run at its indices within max(0.1%, 0.01 ps): 196 per library} -body {
    lmap r [dict get $R libs] {
        set m [dict get $r entries sky130_fd_sc_hd__lpflow_clkinvkapwr_4 0]
        list [dict get $m entries] [llength [dict get $m fails]]
    }
} -result [lrepeat 5 {196 0}]

test spine-5.4 {pin A's capacitance, rise_capacitance and fall_capacitance agree with the verifier's runs within 0.5%} -body {
    lmap r [dict get $R libs] {
        lmap a {capacitance rise_capacitance fall_capacitance} {
            lindex [dict get $r caps sky130_fd_sc_hd__lpflow_clkinvkapwr_4 A $a] 0
        }
    }
} -result [lrepeat 5 {1 1 1}]

# Planted faults: a swapped edge far past the tolerance, one entry and one
# capacitance at 1.5x the allowed error (caught on that arc alone) and at
# 0.5x (nothing reported).
test spine-6 {planted faults: caught on the faulty arc or pin alone when past the tolerance, silent when inside} -body {
    planted_summary $R
} -result {{swap caught 1 1 0} {near_entry caught 1 1 0} {inside_entry clean 1 0 0} {near_cap caught 1 1 0} {inside_cap clean 1 0 0}}

test spine-6.1 {characterize and verify report progress, one line per batch of decks} -body {
    list [regexp {lithe: characterize: 35/35 decks done \(0 from cache, 0 failed\)} $out1] \
        [regexp {lithe: verify: 65/65 decks done \(0 from cache, 0 failed\)} $out1] \
        [expr {[regexp -all {lithe: verify: \d+/65 decks done} $out1] >= 2}]
} -result {1 1 1}

# 7. Rerun from the cache: zero ngspice runs, identical files.
lassign [run_lithe $dir $spine_script] rc2 out2

test spine-7 {a rerun makes zero ngspice runs, all from the cache} -body {
    list $rc2 [char_counts $out2] [regexp {This verify made 0 ngspice run} $out2] \
        [regexp {lithe: verify: 65/65 decks done \(65 from cache, 0 failed\)} $out2]
} -result {0 {35 35 0} 1 1}

test spine-7.1 {a rerun writes byte-identical Liberty} -body {
    set diff {}
    foreach l [lsort [glob -directory $outdir *.lib]] {
        if {[read_text $l] ne [dict get $first [file tail $l]]} { lappend diff [file tail $l] }
    }
    list [llength [glob -directory $outdir *.lib]] $diff
} -result {5 {}}

cleanupTests

# The cache: keyed by each deck's text and the content of every file it
# includes, so an unchanged rerun replays everything and a change of corner,
# model file or simulator option replays nothing.  A killed run resumes.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set dir [test_dir cache]
set work [file join $dir work]
set cell sky130_fd_sc_hd__lpflow_clkinvkapwr_4
# A 2x2 grid at one temperature: two decks per run.
proc small_script {name kit_line {extra ""}} {
    global dir cell
    write_script $dir $name [subst {$kit_line
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -index_1 {0.05 0.2} -index_2 {0.005 0.05}
set_temperature_sweep {25}
$extra
characterize
write_liberty -dir out/$name
}]
}

# A model library that is the kit's tt section plus one more parameter: a
# new model revision, made at run time outside the repository.
set revised [file join $dir revised.lib.spice]
set f [open $revised w]
puts $f "* test model revision: the kit's tt models and one more parameter"
puts $f ".lib tt"
puts $f ".lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
puts $f ".param lithe_test_revision=2"
puts $f ".endl tt"
close $f

set base [small_script base.tcl {set_kit sky130A -corner tt -vdd 1.80}]
lassign [run_lithe $dir $base $work] rc0 out0
lassign [run_lithe $dir $base $work] rc1 out1

test cache-1 {first run simulates every deck} -body {
    list $rc0 [char_counts $out0]
} -result {0 {2 0 2}}

test cache-2 {an unchanged rerun is all from the cache, zero ngspice runs, same Liberty} -body {
    list $rc1 [char_counts $out1]
} -result {0 {2 2 0}}

test cache-3 {another corner misses} -body {
    lassign [run_lithe $dir [small_script ss.tcl {set_kit sky130A -corner ss -vdd 1.80}] $work] rc out
    list $rc [char_counts $out]
} -result {0 {2 0 2}}

test cache-4 {another model file (a new revision) misses} -body {
    lassign [run_lithe $dir [small_script rev.tcl "set_kit sky130A -corner tt -vdd 1.80 -models $revised"] $work] rc out
    list $rc [char_counts $out]
} -result {0 {2 0 2}}

test cache-5 {another simulator option misses} -body {
    lassign [run_lithe $dir [small_script opt.tcl {set_kit sky130A -corner tt -vdd 1.80} {set_sim_option reltol 1e-4}] $work] rc out
    list $rc [char_counts $out]
} -result {0 {2 0 2}}

test cache-6 {a revision changed only in a comment still misses: the include records every source file's hash} -body {
    set f [open $revised a]
    puts $f "* a comment"
    close $f
    lassign [run_lithe $dir [small_script rev2.tcl "set_kit sky130A -corner tt -vdd 1.80 -models $revised"] $work] rc out
    list $rc [char_counts $out]
} -result {0 {2 0 2}}

# A killed run keeps every finished deck: kill after the cache holds two
# results (by count), rerun, and only the rest is simulated.
test cache-7 {a killed run resumes from the decks it finished} -body {
    set kwork [file join $dir killwork]
    set s [write_script $dir kill.tcl [subst {set_kit sky130A -corner tt -vdd 1.80
define_cell $cell -netlist plain
define_arc $cell -related_pin A -pin Y -timing_sense negative_unate
set_grid $cell -from_kit
set_temperature_sweep {60}
characterize
}]]
    set pid [in_dir $dir {
        exec env LITHE_WORK=$kwork LITHE_JOBS=1 setsid tclsh [file join $::root bin lithe] $s > [file join $dir kill.out] 2>@1 &
    }]
    set done 0
    for {set i 0} {$i < 100000 && $done < 2} {incr i} {
        set done [llength [glob -nocomplain -directory [file join $kwork cache] */*.out]]
        after 50
    }
    # kill the whole process group (tclsh and its ngspice)
    catch {exec kill -TERM -$pid}
    after 200
    set cached [llength [glob -nocomplain -directory [file join $kwork cache] */*.out]]
    lassign [run_lithe $dir $s $kwork] rc out
    lassign [char_counts $out] decks hits runs
    list $rc $decks [expr {$cached >= 2 && $cached < 7}] [expr {$hits == $cached}] [expr {$runs == 7 - $cached}]
} -result {0 7 1 1 1}

cleanupTests

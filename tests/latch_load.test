# The latch's constraints hold at every load on Q (doc/latch-criterion.md,
# "The load on the output"): Liberty's constraint tables have no load
# index, so the verifier runs value + margin at the lightest load and the
# heaviest (Q's max_capacitance) and value - margin at the load the library
# says rules each entry.  A copy of the library whose setup tables hold the
# lightest load's values (tests/cases/latch_load_light.tcl: how LITHE found
# them before) fails at the heaviest load, optimistic, on the entries whose
# threshold there lies beyond the margin, and names them; the library
# written by the rule (tests/cases/latch_load.tcl) passes at both loads.
# Both at 130 C, where the hot latch's setup moves most with the load.
# The entries are judged here; the 2x2 grid is too coarse for its
# midpoints (the bilinear centre of a table that curves like the square
# root of its slews lies above the criterion's edge), which the CI sample
# judges on the main job's 7x7 grid (tests/ci_sample.test).
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe_verify::verify
package require lithe_verify::plant

set dir [test_dir latch_load]
set cases [file join $::root tests cases]
set latch sky130_fd_sc_hd__lpflow_inputisolatch_1
set libname lithe_sky130_fd_sc_hd__tt_130C_1v80.lib
# the loads as the verifier's report writes them
set heavy 0.162058
set light 0.0005
foreach job {latch_load latch_load_light} {
    lassign [run_lithe $dir [file join $cases $job.tcl]] rc($job) jobout($job)
}
set rule_lib [file join $dir out latch_load $libname]
set light_lib [file join $dir out latch_load_light $libname]
set have [expr {[file exists $rule_lib] && [file exists $light_lib]}]

# The copy: the rule's library with the setup_falling group of the
# lightest-load library (its tables and its ruling loads, all the
# lightest), in a folder of its own with the same manifest.
proc light_copy {} {
    global dir rule_lib light_lib latch libname
    set con [dict create pin D related_pin SLEEP_B timing_type setup_falling]
    set rt [read_text $rule_lib]
    set lt [read_text $light_lib]
    set group [string range $lt {*}[lithe_verify::plant::group_range $lt $latch $con]]
    set text [string replace $rt {*}[lithe_verify::plant::group_range $rt $latch $con] $group]
    set out [file join $dir out light_copy]
    file mkdir $out
    write_script $out $libname $text
    file copy -force [file join $dir out latch_load manifest.dict] $out
    return $out
}

# The constraints check alone on the libraries of an out folder: the
# library's record (constraints, keys) and the report's section.
proc check_constraints {outdir} {
    lassign [lithe_verify::verify::setup $outdir] V infos
    set res [lithe_verify::rounds::run $V $infos {constraints} "verify (latch load)"]
    set info [lindex $infos 0]
    set r [dict get $res results [dict get $info path]]
    set lib [dict merge $r [dict create name [dict get $info name] temp [dict get $info temp] path [dict get $info path]]]
    return [list $r [lithe_verify::conreport::markdown [dict create libs [list $lib]] [list $lib]]]
}

# The setup_falling arc's entries of a record.
proc setup_points {r} {
    dict for {ci m} [dict get $r constraints $::latch] {
        if {[dict get $m timing_type] eq "setup_falling"} { return [dict get $m entries] }
    }
    return {}
}

# The failure keys of a record on the setup entries.
proc entry_keys {r} {
    lmap k [dict get $r keys] { expr {[string match g* [lindex $k end]] ? $k : [continue]} }
}

# The loads (as numbers) at which a point's runs of role gave verdict ok.
proc loads_of {e role ok} {
    set out {}
    foreach d [dict get $e detail] {
        lassign $d r V load pass
        if {$r eq $role && $pass == $ok && [format %g $load] ni $out} { lappend out [format %g $load] }
    }
    return [lsort -real $out]
}

if {$have} {
    lassign [check_constraints [file join $dir out latch_load]] rule_r rule_md
    lassign [check_constraints [light_copy]] copy_r copy_md
}

test latch-load-0 {both jobs wrote their library; the rule's setup tables name ruling loads among the three, with the heaviest among them, the lightest-load job's the lightest alone} -body {
    if {!$have} { return "no library: [string range $jobout(latch_load) end-400 end] [string range $jobout(latch_load_light) end-400 end]" }
    set out {}
    foreach lib [list $rule_lib $light_lib] {
        set info [lithe_verify::libinfo::read $lib]
        foreach con [dict get $info cells $latch constraints] {
            set loads {}
            dict for {q rows} [lithe_verify::latchstim::rulings $info $latch $con] {
                foreach row $rows { foreach v $row { lappend loads [format %g $v] } }
            }
            lappend out [lsort -unique $loads]
        }
    }
    list [expr {[lindex $out 0] ne "" && [lsearch -exact [lindex $out 0] [format %g $heavy]] >= 0
        && [llength [lindex $out 0]] >= 2 && [llength [lsearch -all -inline -not -regexp [lindex $out 0] {^(0.0005|0.00900162|0.162058)$}]] == 0}] [lindex $out 1]
} -result {1 0.0005}

test latch-load-1 {the library written by the rule passes at both loads: every setup entry fails at value - margin at its ruling load and passes at value + margin at the lightest, the heaviest and the ruling load} -body {
    if {!$have} { return "no library" }
    set pts [setup_points $rule_r]
    set bad {}
    foreach e $pts {
        set hi_ok [loads_of $e hi 1]
        if {![dict get $e ok] || $light ni $hi_ok || $heavy ni $hi_ok || [llength [loads_of $e hi 0]]} {
            lappend bad [dict get $e q] [dict get $e tag]
        }
    }
    list [llength $pts] $bad [entry_keys $rule_r]
} -result {8 {} {}}

test latch-load-2 {the copy with the lightest load's setup values fails at the heaviest load alone, each failing entry optimistic (value + margin fails; key :plus), and the report names each with its load} -body {
    if {!$have} { return "no library" }
    set pts [setup_points $copy_r]
    set failing {}
    set bad {}
    foreach e $pts {
        if {[dict get $e ok]} continue
        lappend failing "[dict get $e q] [dict get $e tag]"
        # optimistic alone, at the heaviest load alone
        if {[dict get $e pass_lo] || [loads_of $e hi 0] ne [list $heavy]} { lappend bad [dict get $e tag] }
        set s1 [format %g [dict get $e s1]]
        set s2 [format %g [dict get $e s2]]
        if {![regexp "setup_falling [dict get $e q] at \[^\\n\]*\\($s1, $s2\\)\[^\\n\]*optimistic: fails at \[^\\n\]* at load [format %g $heavy] " $copy_md]} {
            lappend bad "not named: [dict get $e tag]"
        }
    }
    set sides [lsort -unique [lmap k [entry_keys $copy_r] { lindex [split [lindex $k end] :] end }]]
    list [expr {[llength $failing] >= 1}] $bad $sides
} -result {1 {} plus}

test latch-load-3 {the copy fails on every entry the heaviest load rules by more than 1.5 times the margin over the lightest load's value, and on no entry the lightest load rules} -body {
    if {!$have} { return "no library" }
    set rule_by {}
    foreach e [setup_points $rule_r] { dict set rule_by [list [dict get $e q] [dict get $e tag]] $e }
    set missed {}
    set wrong {}
    set n 0
    foreach e [setup_points $copy_r] {
        set re [dict get $rule_by [list [dict get $e q] [dict get $e tag]]]
        set m [dict get $e margin]
        if {[lindex [dict get $re ruling] 0] == $heavy && [dict get $re value] - [dict get $e value] > 1.5 * $m} {
            incr n
            if {[dict get $e ok]} { lappend missed [dict get $e q] [dict get $e tag] }
        }
        if {[lindex [dict get $re ruling] 0] == $light && ![dict get $e ok]} { lappend wrong [dict get $e q] [dict get $e tag] }
    }
    list [expr {$n >= 1}] $missed $wrong
} -result {1 {} {}}

cleanupTests

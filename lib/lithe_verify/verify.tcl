# Sign-off of written libraries, from the files alone: each Liberty in a
# folder and the manifest written beside them (kit, models, netlist mode,
# simulator options).  The driver of the registered checks (one file each
# in checks/, found by folder): before any deck the checks' prepare steps
# (the netlists), then every check's decks of every library in one batch
# and each check's judgement of each library (lithe_verify::rounds), then
# the checks over the whole run (the planted faults, the signed-off
# libraries), and report.md, its short form summary.md and results.dict
# (lithe_verify::report, lithe_verify::summary).
package provide lithe_verify::verify 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::work
package require lithe::runner
package require lithe::provenance
package require lithe::spec
package require lithe_verify::manifest
package require lithe_verify::libinfo
package require lithe_verify::registry
package require lithe_verify::rounds
package require lithe_verify::gates
package require lithe_verify::report
package require lithe_verify::summary

namespace eval lithe_verify::verify {
    namespace import ::lithe::cmdargs::lithe_error
}

# Every file of checks/ is a check and registers itself.
foreach f [glob -nocomplain -directory [file join [file dirname [file normalize [info script]]] checks] *.tcl] {
    package require lithe_verify::check::[file rootname [file tail $f]]
}

# The verifier's record of the run and the libraries it holds, before any
# deck: the manifest read, the kit resolved, every check's prepare step
# (the netlists), each library read.  designs: dict synth
# (lithe_verify::check::synth's design, or {}) latch_path
# (lithe_verify::check::latch_path's, or {}).  -> {V infos}
proc lithe_verify::verify::setup {dir {designs {}}} {
    set M [lithe_verify::manifest::read $dir]
    foreach k {synth latch_path} {
        if {![dict exists $designs $k]} { dict set designs $k {} }
    }
    set mk [dict get $M kit]
    set kit [lithe::kit::resolve [dict get $mk name] [dict get $mk corner] [dict get $mk vdd] [dict get $mk models]]
    set V [dict create dir $dir kit $kit options [lithe_verify::manifest::option_line [dict get $M options]] \
        libraries [dict get $M libraries] cells {} manifest $M designs $designs]
    foreach name [lithe_verify::registry::with prepare] {
        set V [lithe_verify::registry::call $name prepare $V]
    }
    set infos {}
    dict for {file cond} [dict get $M libraries] {
        set path [file join $dir $file]
        if {![file readable $path]} {
            lithe_error 6020 "verify: the manifest lists $file, which is not in $dir"
        }
        lappend infos [dict replace [lithe_verify::libinfo::read $path] cond $cond]
    }
    return [list $V $infos]
}

# Run every check on the libraries of the manifest in dir (designs as
# setup's).  -> {pass 0|1 report PATH results R}.
proc lithe_verify::verify::run {dir {designs {}}} {
    set stats0 [lithe::runner::stats]
    lithe::runner::phase_begin verify
    lassign [setup $dir $designs] V infos
    set names [lithe_verify::registry::names]
    set res [lithe_verify::rounds::run $V $infos $names verify]
    set libs {}
    foreach info $infos {
        set lp [dict get $info path]
        lappend libs [dict merge [dict create path $lp name [dict get $info name] \
            temp [dict get $info temp] extrapolated [lithe_verify::gates::extrapolated [dict get $info temp]] \
            marked [dict get $info extrapolated]] [dict get $res results $lp]]
    }
    set R [dict create dir $dir libs $libs]
    # the checks over the whole run see the rounds' data: the planted
    # faults' copies take from it what those rounds already ran
    dict set V first [dict get $res data]
    foreach name [lithe_verify::registry::with run] {
        set R [dict merge $R [lithe_verify::registry::call $name run $V $infos $libs]]
    }
    set stats1 [lithe::runner::stats]
    foreach k {runs hits decks} {
        dict set R $k [expr {[dict get $stats1 $k] - [dict get $stats0 $k]}]
    }
    dict set R core_s [expr {([dict get $stats1 run_ms] - [dict get $stats0 run_ms]) / 1000.0}]
    # the profile: ngspice runs per procedure and check (this process's,
    # characterize's included), each check's time outside ngspice
    dict set R costs [dict create ngspice [lithe::runner::costs] steps [lithe_verify::registry::walls]]
    dict set R provenance [lithe::provenance::record]
    # this process's phases, verify's up to here (the reports are written
    # after it)
    lithe::runner::phase_end
    dict set R phases [lithe::runner::phases]
    dict set R bounds [bounds_in_use]
    set pass [lithe_verify::report::passes $R]
    # a sign-off that fails signs nothing off
    if {!$pass && [dict exists $R signoff dir]} {
        file delete -force [file normalize [dict get $R signoff dir]]
        dict set R signoff withdrawn 1
    }
    set report [file join $dir report.md]
    lithe::work::write_atomic $report [lithe_verify::report::markdown $R]
    lithe::work::write_atomic [file join $dir summary.md] [lithe_verify::summary::markdown $R]
    lithe::work::write_atomic [file join $dir results.dict] "[list figures [lithe_verify::report::figures $R] results $R]\n"
    return [dict create pass $pass report $report results $R]
}

# Every bound this run applied, as the specification names them: dict
# section -> id -> key -> value (tests compare them with spec/bounds.tcl).
proc lithe_verify::verify::bounds_in_use {} {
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

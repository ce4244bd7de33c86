# Benchmark (not a test): characterize throughput and the cache, the cost
# of a whole job, and the figure of the peer method.
#   tclsh bench/characterize.tcl ?-temps LIST?       (default: 25)
#   tclsh bench/characterize.tcl -job SCRIPT ?-temps LIST?
#   tclsh bench/characterize.tcl -from DIR
# Without -job or -from: defines the cells, arcs and grids of
# tests/cases/lpflow.tcl (the main job), characterizes them in a fresh work
# folder, then again from the cache, and prints grid points per core-second
# (a point: both input edges of one delay arc at one input transition and
# load), decks per core-second, the ratio to the pure-analysis bound (the
# same runs without the per-deck cost of starting ngspice and loading the
# models), the latch's constraint entries and bisection probes per
# core-second, and the cache hit ratio; then times one delay row the way
# the peer tools drive ngspice against LITHE's deck of it (peer_row).
# -job runs a job script with bin/lithe, cold, in a fresh work folder
# (-temps replacing its temperature sweep), and prints its profile
# (profile): where the core-seconds go, per characterisation procedure and
# per check of its verify, characterisation's decks, delay grid points
# and constraint entries per core-second (throughput) and the time of each
# phase.  -from prints the same profile from the out folder (verify -dir)
# of a run already made, running nothing.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lithe

proc usage {} {
    puts stderr "usage: tclsh bench/characterize.tcl ?-temps LIST? | -job SCRIPT ?-temps LIST? | -from DIR"
    exit 2
}
array set opt {}
for {set k 0} {$k < $argc} {incr k} {
    set a [lindex $argv $k]
    if {$a in {-job -from -temps}} {
        if {$k + 1 >= $argc} usage
        set opt($a) [lindex $argv [incr k]]
    } elseif {![info exists opt(-temps)]} {
        # the temperatures as the one positional argument, as before -temps
        set opt(-temps) $a
    } else {
        usage
    }
}
if {[info exists opt(-from)] && ([info exists opt(-job)] || [info exists opt(-temps)])} usage

# ---------------------------------------------------------------------------
# The profile of a job, from its verify's results (results.dict's results:
# costs, filled in the job's own process, so characterize's runs are there
# when the job characterized and verified in one script).  One row per
# characterisation procedure and per check: its ngspice runs and
# core-seconds, those of its planted-fault round, its time outside ngspice
# (Tcl, Magic, Netgen, OpenSTA, Yosys: one process, so its wall time is its
# core time), their total and its share of the sum; rows by total within a
# section.  dir: the folder of results.dict; wall: the job's wall seconds
# and cores, or {} when unknown.
proc profile {R figures dir wall} {
    if {![dict exists $R costs]} {
        puts "results.dict holds no costs: written by a verify from before they were recorded"
        return
    }
    set rows {}
    dict for {tag c} [dict get $R costs ngspice] {
        set col ngspice
        if {[regexp {^characterize(?: \(round \d+\))?: (.+)$} $tag -> name]} {
            set sec characterize
        } elseif {[regexp {^verify \(planted faults\): (.+)$} $tag -> name]} {
            set sec verify
            set col planted
        } elseif {[regexp {^verify: (.+)$} $tag -> name]} {
            set sec verify
        } else {
            set sec other
            set name $tag
        }
        bump rows [list $sec $name ${col}_runs] [dict get $c runs]
        bump rows [list $sec $name ${col}_ms] [dict get $c ms]
    }
    dict for {check ms} [dict get $R costs steps] {
        bump rows [list verify $check outside_ms] $ms
    }
    set sum 0
    dict for {sec s} $rows {
        dict for {name r} $s {
            set t 0
            foreach col {ngspice planted outside} {
                if {[dict exists $r ${col}_ms]} { incr t [dict get $r ${col}_ms] }
            }
            dict set rows $sec $name total_ms $t
            incr sum $t
        }
    }
    set fmt "%-34s %6s %9s %8s %9s %10s %9s %6s"
    puts [format "%-34s %16s %18s %10s" "" ngspice "planted faults" outside]
    puts [format $fmt "" runs core-s runs core-s "ngspice s" total-s share]
    set cell {apply {{r col} {
        if {![dict exists $r ${col}_ms]} { return [list - -] }
        list [expr {$col eq "outside" ? "" : [dict get $r ${col}_runs]}] [format %.1f [expr {[dict get $r ${col}_ms] / 1000.0}]]
    }}}
    set totals {}
    foreach sec {characterize verify other} {
        if {![dict exists $rows $sec]} continue
        puts $sec
        set s [dict get $rows $sec]
        foreach name [lsort -command [list apply {{s a b} {
            expr {[dict get $s $b total_ms] - [dict get $s $a total_ms]}
        }} $s] [dict keys $s]] {
            set r [dict get $s $name]
            lassign [{*}$cell $r ngspice] n1 s1
            lassign [{*}$cell $r planted] n2 s2
            lassign [{*}$cell $r outside] - s3
            puts [format $fmt "  $name" $n1 $s1 $n2 $s2 $s3 [format %.1f [expr {[dict get $r total_ms] / 1000.0}]] \
                [format %.1f%% [expr {$sum ? 100.0 * [dict get $r total_ms] / $sum : 0}]]]
            foreach col {ngspice planted outside} {
                if {[dict exists $r ${col}_ms]} { dict incr totals $sec,$col [dict get $r ${col}_ms] }
            }
        }
    }
    set part {apply {{totals key} { format %.1f [expr {([dict exists $totals $key] ? [dict get $totals $key] : 0) / 1000.0}] }}}
    puts [format "sum: %.1f s (ngspice: characterize %s core-s, verify %s, planted faults %s; verify outside ngspice %s s)" \
        [expr {$sum / 1000.0}] [{*}$part $totals characterize,ngspice] [{*}$part $totals verify,ngspice] \
        [{*}$part $totals verify,planted] [{*}$part $totals verify,outside]]
    puts [format "verify's decks: %d, %d from the cache, %d run" [dict get $R decks] [dict get $R hits] [dict get $R runs]]
    throughput $R $rows
    if {[llength $wall]} {
        lassign $wall wall_s cores
        puts [format "wall: %.1f s on %d cores; the sum is %.2f of the cores' %.1f s" \
            $wall_s $cores [expr {$sum / 1000.0 / ($cores * $wall_s)}] [expr {$cores * $wall_s}]]
    } else {
        puts "wall: not recorded in results.dict"
    }
    # verify's own wall time, near enough: write_liberty writes the
    # manifest just before it, verify results.dict last
    set m [file join $dir manifest.dict]
    if {[file exists $m]} {
        puts [format "verify's wall, from manifest.dict's time to results.dict's: %d s" \
            [expr {[file mtime [file join $dir results.dict]] - [file mtime $m]}]]
    }
    # the verdict as verify gives it (lithe_verify::report::passes): every
    # figure passes but those the signed-off libraries excuse
    set excused [expr {[dict exists $R signoff excused] ? [dict get $R signoff excused] : {}}]
    set missed {}
    foreach f $figures {
        if {![lindex $f 1] && [lindex $f 0] ni $excused} { lappend missed [lindex $f 0] }
    }
    if {![llength $figures]} {
        puts "verdict: no figure, no pass"
    } elseif {[llength $missed]} {
        puts "verdict: [llength $missed] figure(s) miss their bound: [join $missed {; }]"
    } elseif {[dict exists $R signoff left_out] && [dict size [dict get $R signoff left_out]]} {
        puts "verdict: every figure within its bound but those of the cells left out of the signed-off libraries: [join [dict keys [dict get $R signoff left_out]] {, }]"
    } else {
        puts "verdict: every figure within its bound"
    }
}

# Characterisation's throughput over the whole job, every temperature:
# decks run per core-second; delay grid points (both edges of one arc at
# one input transition and load, as the verifier counts the entries: four
# tables a point) per core-second of the delay procedures; the latch's
# constraint entries (setup, hold and pulse width) per core-second of its
# searches.  Each phase's time as the job's summary gives it.
proc throughput {R rows} {
    set ms {apply {{rows names} {
        set t 0
        foreach n $names {
            if {[dict exists $rows characterize $n ngspice_ms]} { incr t [dict get $rows characterize $n ngspice_ms] }
        }
        return $t
    }}}
    set runs 0
    dict for {name r} [expr {[dict exists $rows characterize] ? [dict get $rows characterize] : {}}] {
        if {[dict exists $r ngspice_runs]} { incr runs [dict get $r ngspice_runs] }
    }
    set all_ms [{*}$ms $rows [expr {[dict exists $rows characterize] ? [dict keys [dict get $rows characterize]] : {}}]]
    set delay_ms [{*}$ms $rows {comb_delay latch_delay}]
    set con_ms [{*}$ms $rows {latch_constraint min_pulse_width}]
    set points 0
    set entries 0
    foreach r [dict get $R libs] {
        foreach {check key} {entries in_tables} {
            if {![dict exists $r $check]} continue
            dict for {cell per} [dict get $r $check] {
                dict for {ai m} $per { incr points [expr {[dict get $m in_tables] / 4}] }
            }
        }
        if {[dict exists $r constraints]} {
            dict for {cell per} [dict get $r constraints] {
                dict for {ci m} $per { incr entries [dict get $m in_tables] }
            }
        }
    }
    set per {apply {{n ms} { expr {$ms > 0 ? [format %.3f [expr {$n / ($ms / 1000.0)}]] : "-"} }}}
    puts [format "characterize, %d libraries: %d decks run in %.1f core-s, %s decks per core-second" \
        [llength [dict get $R libs]] $runs [expr {$all_ms / 1000.0}] [{*}$per $runs $all_ms]]
    puts [format "  %d delay grid points in %.1f core-s of comb_delay and latch_delay: %s points per core-second" \
        $points [expr {$delay_ms / 1000.0}] [{*}$per $points $delay_ms]]
    puts [format "  %d constraint entries in %.1f core-s of latch_constraint and min_pulse_width: %s entries per core-second" \
        $entries [expr {$con_ms / 1000.0}] [{*}$per $entries $con_ms]]
    if {[dict exists $R phases]} {
        foreach p [dict get $R phases] {
            if {[dict get $p name] eq "characterize" && [dict get $p hits]} {
                puts "  (characterize took [dict get $p hits] decks from the cache: these figures are a cold run's only where it took none)"
            }
        }
        foreach p [dict get $R phases] {
            lassign [dict get $p load] l0 l1 lm
            puts [format "phase %s: %.1f s wall, %d ngspice runs, %.1f core-s, %d cores, load average %s / %s / %s (start / end / highest)" \
                [dict get $p name] [expr {[dict get $p wall_ms] / 1000.0}] [dict get $p runs] \
                [expr {[dict get $p run_ms] / 1000.0}] [dict get $p jobs] $l0 $l1 $lm]
        }
    }
}

# Add n to the number at keys of the nested dict in var (0 if none).
proc bump {var keys n} {
    upvar 1 $var d
    dict set d {*}$keys [expr {([dict exists $d {*}$keys] ? [dict get $d {*}$keys] : 0) + $n}]
}

proc read_results {dir} {
    set p [file join $dir results.dict]
    set f [open $p]
    set d [read $f]
    close $f
    return $d
}

if {[info exists opt(-from)]} {
    set d [read_results $opt(-from)]
    puts "profile of [dict get $d results dir] (the results of [expr {[dict get $d results provenance job] ne "" ? [dict get $d results provenance job] : "a job"}])"
    profile [dict get $d results] [dict get $d figures] $opt(-from) {}
    exit 0
}

# a fresh work folder under TMPDIR (default /tmp): never the tests' cache
set work [file join [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}] lithe-bench-[pid]]
file delete -force $work

if {[info exists opt(-job)]} {
    set job [file normalize $opt(-job)]
    set f [open $job]
    set text [read $f]
    close $f
    # the job writes out/... relative to its working folder: a fresh one
    # under the work folder; it finds its own files from its real path
    set cwd [file join $work job]
    file mkdir $cwd
    set env(LITHE_WORK) $work
    set cmd [list [info nameofexecutable] [file join $root bin lithe] $job]
    if {[info exists opt(-temps)]} {
        # bin/lithe itself, with set_temperature_sweep given the bench's
        # temperatures whatever the job asks for (and leaving a mark that
        # it did)
        set wrap [file join $work sweep.tcl]
        set mark [file join $work sweep.done]
        set f [open $wrap w]
        puts $f [list lappend auto_path [file join $root lib]]
        puts $f "package require lithe"
        puts $f "rename set_temperature_sweep job_temperature_sweep"
        puts $f [list proc set_temperature_sweep args "close \[[list open $mark w]\]\n[list tailcall job_temperature_sweep $opt(-temps)]"]
        puts $f [list set argv [list $job]]
        puts $f [list source [file join $root bin lithe]]
        close $f
        set cmd [list [info nameofexecutable] $wrap]
    }
    cd $cwd
    set t0 [clock milliseconds]
    # its report and log lines to a file, its progress to stderr
    set rc 0
    if {[catch {exec {*}$cmd > [file join $work job.log] 2>@ stderr} msg o]} {
        if {[lindex [dict get $o -errorcode] 0] ne "CHILDSTATUS"} { return -options $o $msg }
        set rc [lindex [dict get $o -errorcode] 2]
    }
    set wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    # verify's folder: the job's verify -dir, else any out/*/results.dict
    set found [glob -nocomplain -directory $cwd out/*/results.dict]
    if {[regexp -line {^\s*verify\s.*?-dir\s+(\S+)} $text -> d] && [file exists [file join $cwd $d results.dict]]} {
        set found [list [file join $cwd $d results.dict]]
    }
    set name [file tail $job]
    puts [format "job %s%s: bin/lithe exit %d, %.1f s wall" $name \
        [expr {[info exists opt(-temps)] ? " at $opt(-temps) C" : ""}] $rc $wall_s]
    if {[info exists opt(-temps)] && ![file exists $mark]} {
        puts "the job set no temperature sweep: -temps did not apply"
    }
    if {![llength $found]} {
        puts "no results.dict: the job ended before its verify wrote one; its output and work folder are kept in $work"
        exit [expr {$rc ? $rc : 1}]
    }
    set out [file dirname [lindex $found 0]]
    set d [read_results $out]
    profile [dict get $d results] [dict get $d figures] $out [list $wall_s [lithe::runner::jobs]]
    cd $root
    if {$rc} {
        puts "the job failed: its output, report and work folder are kept in $work"
    } else {
        file delete -force $work
    }
    exit $rc
}

lithe::work::set_root $work
set temps [expr {[info exists opt(-temps)] ? $opt(-temps) : {25}}]

# the main job's definition, up to its sweep
set f [open [file join $root tests cases lpflow.tcl]]
set script [read $f]
close $f
eval [string range $script 0 [string first "set_temperature_sweep" $script]-1]
set_temperature_sweep $temps

# delay tables and pin capacitance (one pass) apart from the latch's
# constraints (bisection, 13 rounds), each timed on its own
set delay_procs {comb_delay pin_cap latch_delay}
set constraint_procs {latch_constraint min_pulse_width}
proc once {procs} {
    lithe::runner::reset_stats
    set t0 [clock milliseconds]
    lithe::char::run [lithe::design::cell_names] [lithe::design::conditions] $procs bench
    set s [lithe::runner::stats]
    dict set s wall_ms [expr {[clock milliseconds] - $t0}]
    return $s
}
set cold [once $delay_procs]
package require lithe::latchprobe
package require lithe::latchsearch
set probes0 $lithe::latchsearch::planned
set cold_c [once $constraint_procs]
set probes [expr {$lithe::latchsearch::planned - $probes0}]
set warm [once [concat $delay_procs $constraint_procs]]

# per-deck start-up: each cell's first delay deck with its transients
# replaced by one operating point, run once
set empties {}
foreach c [lithe::design::cell_names] {
    set ctx [lithe::char::context $c [lindex [lithe::design::conditions] 0]]
    lassign [lithe::proc::comb_delay::plan $ctx {}] decks
    if {![llength $decks]} continue
    set d [lindex $decks 0]
    lappend empties [list empty/$c "[regsub {\.control.*\.endc} [dict get $d text] ".control\nop\n.endc"]* bench [clock milliseconds]\n"]
}
lithe::runner::reset_stats
lithe::runner::run $empties bench
set startup_ms [expr {[dict get [lithe::runner::stats] run_ms] / double([llength $empties])}]

# a delay grid point: both edges of one delay arc at one transition and
# load; a constraint entry: one value of a setup/hold/pulse-width table
set points 0
set entries 0
set searches 0
foreach c [lithe::design::cell_names] {
    set cell [lithe::design::cell $c]
    set n [llength [lithe::design::arcs_of $cell {combinational rising_edge falling_edge}]]
    incr points [expr {$n * [llength [dict get $cell grid index_1]] * [llength [dict get $cell grid index_2]] * [llength $temps]}]
    set sh [llength [lithe::design::arcs_of $cell {setup_rising setup_falling hold_rising hold_falling}]]
    set mpw [llength [lithe::design::arcs_of $cell min_pulse_width]]
    if {$sh || $mpw} {
        set ctx [lithe::char::context $c [lindex [lithe::design::conditions] 0]]
        lassign [lithe::latchprobe::grid $ctx {setup_rising setup_falling hold_rising hold_falling min_pulse_width}] - - i1 i2
        incr entries [expr {($sh * 2 * [llength $i1] * max(1, [llength $i2]) + $mpw * [llength $i1]) * [llength $temps]}]
        # a pulse-width entry is two searches, one per data value
        incr searches [expr {($sh * 2 * [llength $i1] * max(1, [llength $i2]) + $mpw * 2 * [llength $i1]) * [llength $temps]}]
    }
}
set probes_per_search [expr {double($probes) / $searches}]
set core_s [expr {[dict get $cold run_ms] / 1000.0}]
set decks [dict get $cold runs]
set bound_s [expr {$core_s - $decks * $startup_ms / 1000.0}]
set core_c [expr {[dict get $cold_c run_ms] / 1000.0}]
set decks_c [dict get $cold_c runs]
set bound_c [expr {$core_c - $decks_c * $startup_ms / 1000.0}]
puts [format "cells: %d, arcs: %d, temperatures: %s" [llength [lithe::design::cell_names]] \
    [tcl::mathop::+ {*}[lmap c [lithe::design::cell_names] { llength [dict get [lithe::design::cell $c] arcs] }]] $temps]
puts [format "cores used: %d (LITHE_JOBS or nproc)" [lithe::runner::jobs]]
puts [format "cold, delay tables: %d delay grid points (2 edges each) and the pin capacitance decks, %d decks, %.1f core-s, %.1f s wall" $points $decks $core_s [expr {[dict get $cold wall_ms] / 1000.0}]]
puts [format "points per core-second: %.2f" [expr {$points / $core_s}]]
puts [format "decks per core-second: %.3f" [expr {$decks / $core_s}]]
puts [format "ngspice start-up per deck: %.2f s; ratio to the pure-analysis bound: %.2f" [expr {$startup_ms / 1000.0}] [expr {$bound_s / $core_s}]]
puts [format "cold, latch constraints: %d entries, %d searches by bisection (%d probes, %.1f a search), %d decks in %d rounds, %.1f core-s, %.1f s wall" \
    $entries $searches $probes $probes_per_search $decks_c $lithe::latchsearch::rounds_run $core_c [expr {[dict get $cold_c wall_ms] / 1000.0}]]
puts [format "entries per core-second: %.3f; probes per core-second: %.2f; ratio to the pure-analysis bound: %.2f" \
    [expr {$entries / $core_c}] [expr {$probes / $core_c}] [expr {$bound_c / $core_c}]]
puts [format "warm rerun: %d decks, %d from cache, %d runs, hit ratio %.2f, %.2f s wall" \
    [dict get $warm decks] [dict get $warm hits] [dict get $warm runs] \
    [expr {double([dict get $warm hits]) / [dict get $warm decks]}] [expr {[dict get $warm wall_ms] / 1000.0}]]

# ---------------------------------------------------------------------------
# LITHE's engine without the cache in front: the cache cannot key a deck
# that loads the kit's combined library (it reads the library's section
# lines, `.lib tt`, and its includes relative to it as paths from the
# working folder), and these runs are what is timed.  -> dict id ->
# filtered output; costs: tag -> {runs N ms N}, as lithe::runner::costs.
proc engine_run {jobs tags costs_var} {
    upvar 1 $costs_var costs
    set ::engine_runs {}
    lithe::backend::local::collect [lithe::backend::local::submit $jobs] {apply {{id status output dir ms} {
        dict set ::engine_runs $id [list $status [lithe::runner::filter_output $output] $ms]
    }}}
    set outs {}
    set costs {}
    dict for {id r} $::engine_runs {
        lassign $r status out ms
        if {$status} {
            error "bench deck $id: ngspice exited $status\n[join [lithe::measure::failures $out] \n]"
        }
        dict set outs $id $out
        bump costs [list [dict get $tags $id] runs] 1
        bump costs [list [dict get $tags $id] ms] $ms
    }
    return $outs
}

# The peer method (CharLib's and libretto's way of driving ngspice) on one
# index_1 row of a delay arc: one deck per point and input edge, each
# loading the whole model library as the kit asks (.lib of its combined
# library and the corner), one transient at a fixed 1 ps step to a fixed
# stop (the bound LITHE's stop-when cuts short), .meas for delay and
# transition.  LITHE's deck of the row runs in the same batch (the load on
# the cores alike).  The two agree within 1% on every delay and
# transition, or the peer deck is wrong and its time no figure.  The decks
# run with LITHE's .spiceinit: without the kit's ng_nomodcheck, which
# shortens the load by about a third.

# A peer deck of the arc at ctx's condition: the input's PWL breakpoints
# stim and the load load_f (F) set in the netlist, then analysis (lines).
proc peer_deck {ctx arc note analysis {stim ""} {load_f ""}} {
    set def [dict get $ctx def]
    set net [dict get $def net]
    set cond [dict get $ctx cond]
    set vdd [lithe::cond::vdd $cond]
    set rp [dict get $arc related_pin]
    set lines [list "* peer method: $note" \
        ".lib \"[dict get $ctx kit models]\" [dict get $ctx kit corner]" \
        ".include \"[dict get $net netlist]\"" \
        ".option [dict get $ctx options]" \
        ".temp [lithe::cond::temp $cond]" \
        [lithe::deck::supplies [dict get $ctx supplies]] \
        [lithe::deck::dc_levels [dict get $arc side] $vdd] \
        [expr {$stim ne "" ? "V$rp $rp 0 PWL($stim)" : [lithe::deck::ramp_source $rp 0]}] \
        "XDUT [join [dict get $net ports]] [dict get $net subckt]" \
        "CLOAD [dict get $arc pin] 0 [expr {$load_f ne "" ? $load_f : 0}]"]
    return "[join [concat $lines $analysis] \n]\n.end\n"
}

proc peer_row {cellname i1} {
    set ctx [lithe::char::context $cellname [lindex [lithe::design::conditions] 0]]
    set def [dict get $ctx def]
    set cond [dict get $ctx cond]
    set vdd [lithe::cond::vdd $cond]
    set arc [lindex [lithe::design::arcs_of $def combinational] 0]
    set rp [dict get $arc related_pin]
    set pin [dict get $arc pin]
    set units [lithe::liberty::units [dict get $ctx header] [dict get $ctx kit header_lib]]
    set lim [lithe::limits::cell_limits [dict get $def kit] [dict get $ctx header] $rp $pin]
    set slew [lindex [dict get $def grid index_1] $i1]
    set loads [dict get $def grid index_2]
    lassign [lindex [lithe::proc::comb_delay::row_deck $ctx $arc 0 $i1 $slew $lim $units] 0] row ms
    set jobs [list [list lithe/row$i1 [dict get $row text]]]
    set tags [dict create lithe/row$i1 "bench: LITHE"]
    # the peer's start-up: loading the models and netlist, one operating
    # point; early in the batch, as loaded as the others
    lappend jobs [list peer/startup [peer_deck $ctx $arc "start-up" .op]]
    dict set tags peer/startup "bench: peer start-up"
    # the peer's decks, from the same points and measures as LITHE's
    set peer {}
    set what [dict create cell $cellname arc "$rp->$pin" cond "[lithe::cond::temp $cond] C"]
    set i2 0
    foreach load $loads {
        foreach in_edge {rise fall} {
            set out_edge [lithe::deck::output_edge [dict get $arc timing_sense] $in_edge]
            set tramp [expr {[lithe::thresholds::ramp [dict get $ctx thr] $in_edge $slew] * [dict get $units time] / 1e-9}]
            lassign [lithe::deck::rails $in_edge $vdd] v0 v1
            set pt [lithe::delaytab::point $ctx $units [dict replace $what point "($i1,$i2)"] $i1 $i2 $rp $in_edge \
                $pin $out_edge $lithe::deck::t0_ns $tramp $load [dict get $lim max_load]]
            set id peer/$i2/$in_edge
            lappend jobs [list $id [peer_deck $ctx $arc "$cellname $rp $in_edge -> $pin $out_edge, point ($i1,$i2)" \
                [list ".tran $lithe::deck::tstep [lithe::deck::num [dict get $pt tstop]]n" \
                    ".[lithe::measure::emit [dict get $pt md]]" ".[lithe::measure::emit [dict get $pt mt]]"] \
                [lithe::deck::ramp_pwl $lithe::deck::t0_ns $tramp $v0 $v1] \
                [lithe::deck::num [expr {$load * [dict get $units cap]}]]]]
            dict set tags $id "bench: peer"
            dict set peer $id [list [dict get $pt md] [dict get $pt mt]]
        }
        incr i2
    }
    set outs [engine_run $jobs $tags costs]

    set raw [dict get $outs lithe/row$i1]
    set lv [lithe::measure::parse $raw]
    set lithe_vals {}
    foreach e $ms {
        lassign $e q - - m
        dict set lithe_vals [dict get $m name] [list $q [lithe::measure::value $m $lv $raw]]
    }
    set worst {delay {0 ""} transition {0 ""}}
    dict for {id mm} $peer {
        set praw [dict get $outs $id]
        set pv [lithe::measure::parse $praw]
        foreach m $mm {
            set p [lithe::measure::value $m $pv $praw]
            lassign [dict get $lithe_vals [dict get $m name]] q l
            set diff [expr {abs($p - $l) / abs($l)}]
            set kind [expr {[string match cell_* $q] ? "delay" : "transition"}]
            if {$diff >= [lindex [dict get $worst $kind] 0]} {
                dict set worst $kind [list $diff "$q [dict get $m name]: peer [format %.5g $p], LITHE [format %.5g $l]"]
            }
        }
    }
    set n [llength $loads]
    set lithe_s [expr {[dict get $costs "bench: LITHE" ms] / 1000.0 / $n}]
    set peer_s [expr {[dict get $costs "bench: peer" ms] / 1000.0 / $n}]
    puts [format "peer method (a deck per point and edge, the whole model library, tran 1 ps to a fixed stop), %s %s->%s row %d (slew %s ns, %d loads, both edges) at %s C:" \
        $cellname $rp $pin $i1 [lithe::deck::num $slew] $n [lithe::cond::temp $cond]]
    puts [format "  core-s per point: LITHE %.3f (1 deck), peer %.2f (%d decks, %.2f s each to load the models and netlist); peer/LITHE: %.0f" \
        $lithe_s $peer_s [dict get $costs "bench: peer" runs] [expr {[dict get $costs "bench: peer start-up" ms] / 1000.0}] \
        [expr {$peer_s / $lithe_s}]]
    foreach kind {delay transition} {
        lassign [dict get $worst $kind] diff where
        puts [format "  worst %s difference, peer against LITHE: %.3f%% (%s)" $kind [expr {100 * $diff}] $where]
    }
    foreach kind {delay transition} {
        if {[lindex [dict get $worst $kind] 0] > 0.01} {
            puts stderr "the peer's decks disagree with LITHE's by more than 1% ([lindex [dict get $worst $kind] 1]): the peer deck is wrong, its time is no figure"
            exit 1
        }
    }
}
# the middle row of clkinvkapwr_4's A->Y arc (13 points)
set pc sky130_fd_sc_hd__lpflow_clkinvkapwr_4
peer_row $pc [expr {[llength [dict get [lithe::design::cell $pc] grid index_1]] / 2}]
file delete -force $work

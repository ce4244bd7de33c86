# Runs decks: the cache in front, an engine behind it.  A deck whose result
# is cached is not run; the others go to the engine as one batch, and each
# result is cached the moment it arrives, so a killed run resumes from the
# decks it finished.  Engines are backends behind one interface
# (lithe::backend::NAME):
#   submit JOBS            -> BATCH   JOBS: list of {id text}
#   collect BATCH ON_DONE            calls {*}ON_DONE id status output dir ms
#                                    once per job (status 0: ngspice exited
#                                    0; dir holds deck.sp and ngspice.out;
#                                    ms the run's own time) and returns when
#                                    all have reported
# The local pool (backend_local.tcl) is the default engine.
package provide lithe::runner 0.1
package require lithe::cmdargs
package require lithe::cache
package require lithe::measure
package require lithe::work
package require lithe::limits
package require lithe::backend::local

namespace eval lithe::runner {
    namespace import ::lithe::cmdargs::lithe_error
    variable stats
    array set stats {decks 0 hits 0 runs 0 run_ms 0 wall_ms 0 bad_entries 0}
    variable version ""
    variable jobs 0
    variable engine local
    # tag -> {runs N ms N}: the ngspice runs of each procedure or check
    # (the caller's tags), for the benchmark's profile
    variable costs {}
    # the phases of the job this process ran (characterize, write_liberty,
    # verify), each a dict name wall_ms decks hits runs run_ms jobs load
    # {at start, at end, highest seen}: the report's time per phase
    variable phases {}
    variable phase {}
    # ngspice's core-ms and the transient points of the decks it ran, over
    # the process: the time-left estimate before a batch's first deck ends
    variable rate {ms 0 points 0}
    # the decks of the last run: id -> {key hit}, hit 1 for a deck that
    # came from the cache (the run record's decks of each table)
    variable last {}
}

proc lithe::runner::jobs {} {
    variable jobs
    if {$jobs > 0} { return $jobs }
    global env
    if {[info exists env(LITHE_JOBS)] && [string is integer -strict $env(LITHE_JOBS)] && $env(LITHE_JOBS) > 0} {
        set jobs $env(LITHE_JOBS)
    } elseif {[catch {exec nproc} n] == 0 && [string is integer -strict $n]} {
        set jobs $n
    } else {
        set jobs 1
    }
    return $jobs
}

proc lithe::runner::simulator_version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok ngspice] eq ""} {
            lithe_error 4102 "ngspice is not on PATH"
        }
        # the version is part of every cache key: an ngspice that cannot
        # name itself would key results by whatever it printed
        set rc [catch {exec ngspice -v 2>@1} out]
        if {$rc || ![regexp {ngspice-\S+} $out v]} {
            lithe_error 4105 "ngspice ([auto_execok ngspice]) -v [expr {$rc ? "failed" : "exited 0"}] without naming its version: '[string range [string trim $out] 0 80]'"
        }
        set version $v
    }
    return $version
}

# The decks of the last run: id -> {key hit}.
proc lithe::runner::last {} {
    variable last
    return $last
}

proc lithe::runner::reset_stats {} {
    variable stats
    array set stats {decks 0 hits 0 runs 0 run_ms 0 wall_ms 0 bad_entries 0}
}

proc lithe::runner::stats {} {
    variable stats
    return [array get stats]
}

proc lithe::runner::costs {} {
    variable costs
    return $costs
}

proc lithe::runner::reset_costs {} {
    variable costs {}
}

# Keep what the measures need: meas results, failures and errors.
# ngspice's progress line ("Reference value : ...") ends in a carriage
# return, not a newline, and would glue itself to the next line: it counts
# as a line of its own.
proc lithe::runner::filter_output {text} {
    set keep {}
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp {^\w+\s+=\s+\S} $line] || [regexp -nocase {failed|error|warning: .*(timestep|singular|converge)} $line]} {
            lappend keep [string trimright $line]
        }
    }
    return "[join $keep \n]\n"
}

# decks: list of {id text}; label names the step in progress lines; tags
# (id -> tag, optional) charges each deck's run to its tag in costs.
# Returns a dict id -> filtered ngspice output.  A deck whose run fails is
# not cached; after every other deck has finished (and been cached) error
# 4103 names the failed ones and where their decks are kept.  An output
# lacking a declared measure is returned but not cached: the step that reads
# it names the measure (error 4201).  Progress goes to stderr, one line per
# batch of finished decks.
proc lithe::runner::run {decks {label run} {tags {}}} {
    variable stats
    variable engine
    variable progress
    variable pending
    set salt [simulator_version]
    set t_start [clock milliseconds]
    set results {}
    set queue {}
    array unset pending
    # keys and cache entries in batches: a hash is a process of its own
    set keys [lithe::cache::keys [lmap d $decks { lindex $d 1 }] $salt]
    set measures_of [lmap d $decks { lithe::measure::declared [lindex $d 1] }]
    set found [lithe::cache::get_many [lmap d $decks k $keys m $measures_of { list $k [lindex $d 0] $m }]]
    variable last {}
    foreach d $decks key $keys measures $measures_of f $found {
        lassign $d id text
        incr stats(decks)
        lassign $f hit out problem
        dict set last $id [list $key $hit]
        if {$problem ne ""} {
            incr stats(bad_entries)
            note $problem
        }
        if {$hit} {
            incr stats(hits)
            dict set results $id $out
        } else {
            set pending($id) [list $key $measures [expr {[dict exists $tags $id] ? [dict get $tags $id] : $label}]]
            lappend queue [list $id $text]
        }
    }
    set n [llength $decks]
    # the transient points still to run, each deck's weight in the time
    # left (the pool runs the longest first)
    set left 0
    foreach q $queue {
        set p [lithe::limits::tran_points [lindex $q 1]]
        lappend pending([lindex $q 0]) $p
        incr left $p
    }
    array set progress [list label $label total $n done [expr {$n - [llength $queue]}] \
        hits [expr {$n - [llength $queue]}] failed 0 t0 $t_start shown -1 \
        batch [expr {max([jobs], ($n + 39) / 40)}] failures {} results {} \
        points_left $left points_done 0 ms_done 0]
    show_progress [expr {![llength $queue]}]
    if {[llength $queue]} {
        set batch [lithe::backend::${engine}::submit $queue]
        lithe::backend::${engine}::collect $batch [namespace current]::on_done
        set results [dict merge $results $progress(results)]
        if {[llength $progress(failures)]} {
            lithe_error 4103 "ngspice failed on [llength $progress(failures)] deck(s):\n  [join $progress(failures) "\n  "]"
        }
    }
    incr stats(wall_ms) [expr {[clock milliseconds] - $t_start}]
    return $results
}

# One finished job: cache its output (when it has every declared measure),
# or keep its deck and output under run/failed.
proc lithe::runner::on_done {id status output dir ms} {
    variable stats
    variable progress
    variable pending
    variable costs
    variable rate
    lassign $pending($id) key measures tag points
    unset pending($id)
    incr stats(runs)
    incr stats(run_ms) $ms
    incr progress(points_left) -$points
    incr progress(points_done) $points
    incr progress(ms_done) $ms
    dict incr rate ms $ms
    dict incr rate points $points
    dict update costs $tag c {
        dict incr c runs
        dict incr c ms $ms
    }
    set kept [filter_output $output]
    set why ""
    if {!$status} {
        # An output lacking a declared measure is returned but never
        # cached: the step that reads it names the measure (error 4201).
        set why [lithe::cache::put $key $id $measures $kept]
        dict set progress(results) $id $kept
    }
    if {$status || $why ne ""} {
        set keep [lithe::work::dir run failed [regsub -all {[^A-Za-z0-9_.-]+} $id _]]
        foreach f {deck.sp ngspice.out} {
            if {[file exists [file join $dir $f]]} { file copy -force [file join $dir $f] $keep }
        }
        incr progress(failed)
        if {$status} {
            lappend progress(failures) "$id: exit $status (deck and output in $keep)"
        }
    }
    incr progress(done)
    show_progress
}

# A numbered message about a recovered fault, on stderr.
proc lithe::runner::note {msg} {
    puts stderr "lithe: $msg"
    flush stderr
}

# One progress line when a batch of decks has finished (or all have):
# decks done of the step's total, from the cache, failed, elapsed, the time
# left, and the phase's decks and time so far.  Plain text, one line each,
# whether stderr is a terminal or a file.
proc lithe::runner::show_progress {{force 0}} {
    variable progress
    if {!$force && $progress(done) < $progress(total)
        && $progress(done) - max($progress(shown), 0) < $progress(batch)} return
    if {$progress(shown) == $progress(done)} return
    set progress(shown) $progress(done)
    puts stderr [progress_line]
    flush stderr
}

proc lithe::runner::progress_line {} {
    variable progress
    variable rate
    variable phase
    variable stats
    set now [clock milliseconds]
    set line [format "lithe: %s: %d/%d decks done (%d from cache, %d failed), %.1f s" \
        $progress(label) $progress(done) $progress(total) $progress(hits) $progress(failed) \
        [expr {($now - $progress(t0)) / 1000.0}]]
    set n_left [expr {$progress(total) - $progress(done)}]
    # the core-ms per transient point of this step's runs, else of the
    # process's: its first decks are the longest, so the figure starts high
    if {$progress(points_done) > 0} {
        set left [time_left $progress(ms_done) $progress(points_done) $progress(points_left) $n_left [jobs]]
    } else {
        set left [time_left [dict get $rate ms] [dict get $rate points] $progress(points_left) $n_left [jobs]]
    }
    append line [expr {$left eq "" ? ", time left unknown" : [format ", about %.0f s left" $left]}]
    if {[dict size $phase]} {
        sample_load
        append line [format "; %s so far: %d decks (%d run), %.0f core-s, %.0f s" [dict get $phase name] \
            [expr {$stats(decks) - [dict get $phase decks0]}] [expr {$stats(runs) - [dict get $phase runs0]}] \
            [expr {($stats(run_ms) - [dict get $phase run_ms0]) / 1000.0}] \
            [expr {($now - [dict get $phase t0]) / 1000.0}]]
    }
    return $line
}

# Seconds left for decks of points_left transient points (n_left decks)
# at ms_done core-ms over points_done points, on jobs cores: the
# core-seconds left over the cores the decks can keep busy.  "" where
# nothing has run to measure the rate by.
proc lithe::runner::time_left {ms_done points_done points_left n_left jobs} {
    if {$n_left <= 0} { return 0.0 }
    if {$points_done <= 0} { return "" }
    return [expr {double($ms_done) / $points_done * $points_left / 1000.0 / min($jobs, $n_left)}]
}

# The 1-minute load average of the machine, or "" where /proc does not
# tell it.
proc lithe::runner::loadavg {} {
    if {[catch {open /proc/loadavg r} f]} { return "" }
    set t [read $f]
    close $f
    set v [lindex $t 0]
    return [expr {[string is double -strict $v] ? $v : ""}]
}

# The phase's highest load average seen so far.
proc lithe::runner::sample_load {} {
    variable phase
    set l [loadavg]
    if {$l ne "" && ([dict get $phase load_max] eq "" || $l > [dict get $phase load_max])} {
        dict set phase load_max $l
    }
}

# A phase of the job (a user command) starts: its decks, runs and time
# are counted from here.
proc lithe::runner::phase_begin {name} {
    variable phase
    variable stats
    set l [loadavg]
    set phase [dict create name $name t0 [clock milliseconds] decks0 $stats(decks) hits0 $stats(hits) \
        runs0 $stats(runs) run_ms0 $stats(run_ms) load0 $l load_max $l]
}

# The phase ends (or is read while it runs, ending 0): its record, which
# phases returns once it has ended.
proc lithe::runner::phase_end {{ending 1}} {
    variable phase
    variable phases
    variable stats
    if {![dict size $phase]} { return {} }
    sample_load
    set r [dict create name [dict get $phase name] wall_ms [expr {[clock milliseconds] - [dict get $phase t0]}] \
        decks [expr {$stats(decks) - [dict get $phase decks0]}] hits [expr {$stats(hits) - [dict get $phase hits0]}] \
        runs [expr {$stats(runs) - [dict get $phase runs0]}] run_ms [expr {$stats(run_ms) - [dict get $phase run_ms0]}] \
        jobs [jobs] load [list [dict get $phase load0] [loadavg] [dict get $phase load_max]]]
    if {$ending} {
        lappend phases $r
        set phase {}
    }
    return $r
}

proc lithe::runner::phases {} {
    variable phases
    return $phases
}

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
    foreach d $decks key $keys measures $measures_of f $found {
        lassign $d id text
        incr stats(decks)
        lassign $f hit out problem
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
    array set progress [list label $label total $n done [expr {$n - [llength $queue]}] \
        hits [expr {$n - [llength $queue]}] failed 0 t0 $t_start shown -1 \
        batch [expr {max([jobs], ($n + 39) / 40)}] failures {} results {}]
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
    lassign $pending($id) key measures tag
    unset pending($id)
    incr stats(runs)
    incr stats(run_ms) $ms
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

# One progress line when a batch of decks has finished (or all have).
proc lithe::runner::show_progress {{force 0}} {
    variable progress
    if {!$force && $progress(done) < $progress(total)
        && $progress(done) - max($progress(shown), 0) < $progress(batch)} return
    if {$progress(shown) == $progress(done)} return
    set progress(shown) $progress(done)
    puts stderr [format "lithe: %s: %d/%d decks done (%d from cache, %d failed), %.1f s" \
        $progress(label) $progress(done) $progress(total) $progress(hits) $progress(failed) \
        [expr {([clock milliseconds] - $progress(t0)) / 1000.0}]]
    flush stderr
}

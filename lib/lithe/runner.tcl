# Runs decks through the cache with ngspice in batch mode: at most one
# process per core, each single-threaded and in a run folder of its own
# (its .spiceinit sets num_threads=1; OMP_NUM_THREADS alone leaves 2 threads).
# Job control stays thin: a pipe per process and Tcl's event loop.
package provide lithe::runner 0.1
package require lithe::cmdargs
package require lithe::cache
package require lithe::measure
package require lithe::work

namespace eval lithe::runner {
    namespace import ::lithe::cmdargs::lithe_error
    variable stats
    array set stats {decks 0 hits 0 runs 0 run_ms 0 wall_ms 0 bad_entries 0}
    variable version ""
    variable jobs 0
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

proc lithe::runner::set_jobs {n} {
    variable jobs $n
}

proc lithe::runner::simulator_version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok ngspice] eq ""} {
            lithe_error 4102 "ngspice is not on PATH"
        }
        catch {exec ngspice -v} out
        regexp {ngspice-\S+} $out version
        if {$version eq ""} { set version [string trim $out] }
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

# Keep what the measures need: meas results, failures and errors.
proc lithe::runner::filter_output {text} {
    set keep {}
    foreach line [split $text \n] {
        if {[regexp {^\w+\s+=\s+\S} $line] || [regexp -nocase {failed|error|warning: .*(timestep|singular|converge)} $line]} {
            lappend keep [string trimright $line]
        }
    }
    return "[join $keep \n]\n"
}

# decks: list of {id text}; label names the step in progress lines.
# Returns a dict id -> filtered ngspice output.  A deck whose run fails is
# not cached; after every other deck has finished (and been cached) error
# 4103 names the failed ones and their run folders.  An output lacking a
# declared measure is returned but not cached: the step that reads it names
# the measure (error 4201).  Progress goes to stderr, one line per batch.
proc lithe::runner::run {decks {label run}} {
    variable stats
    variable progress
    set salt [simulator_version]
    set t_start [clock milliseconds]
    set results {}
    set queue {}
    foreach d $decks {
        lassign $d id text
        incr stats(decks)
        set key [lithe::cache::key $text $salt]
        set measures [lithe::measure::declared $text]
        lassign [lithe::cache::get $key $id $measures] hit out problem
        if {$problem ne ""} {
            incr stats(bad_entries)
            note $problem
        }
        if {$hit} {
            incr stats(hits)
            dict set results $id $out
        } else {
            lappend queue [list $id $text $key $measures]
        }
    }
    set n [llength $decks]
    array set progress [list label $label total $n done [expr {$n - [llength $queue]}] \
        hits [expr {$n - [llength $queue]}] failed 0 t0 $t_start shown -1 \
        batch [expr {max([jobs], ($n + 39) / 40)}]]
    show_progress [expr {![llength $queue]}]
    if {[llength $queue]} {
        set failures [execute $queue results]
        if {[llength $failures]} {
            lithe_error 4103 "ngspice failed on [llength $failures] deck(s):\n  [join $failures "\n  "]"
        }
    }
    incr stats(wall_ms) [expr {[clock milliseconds] - $t_start}]
    return $results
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

proc lithe::runner::execute {queue results_var} {
    upvar 1 $results_var results
    variable pool
    set pool(queue) $queue
    set pool(free) {}
    set pool(active) 0
    set pool(failures) {}
    set pool(results) {}
    for {set w 0} {$w < [jobs]} {incr w} {
        set dir [lithe::work::dir run ngspice w$w]
        lithe::work::write_atomic [file join $dir .spiceinit] "set num_threads=1\n"
        lappend pool(free) $dir
    }
    launch_more
    while {$pool(active) > 0} {
        vwait [namespace current]::pool(active)
    }
    set results [dict merge $results $pool(results)]
    return $pool(failures)
}

proc lithe::runner::launch_more {} {
    variable pool
    while {[llength $pool(queue)] && [llength $pool(free)]} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set dir [lindex $pool(free) 0]
        set pool(free) [lrange $pool(free) 1 end]
        lassign $job id text key measures
        lithe::work::write_atomic [file join $dir deck.sp] $text
        set cmd [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp} lithe $dir]
        set ch [open |[concat $cmd [list 2>@1]] r]
        fconfigure $ch -blocking 0 -translation lf
        set pool(out,$ch) ""
        set pool(job,$ch) [list $id $key $measures $dir [clock milliseconds]]
        fileevent $ch readable [list [namespace current]::on_output $ch]
        incr pool(active)
    }
}

proc lithe::runner::on_output {ch} {
    variable pool
    variable stats
    variable progress
    append pool(out,$ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status [catch {close $ch} msg]
    lassign $pool(job,$ch) id key measures dir t0
    set out $pool(out,$ch)
    unset pool(out,$ch) pool(job,$ch)
    incr stats(runs)
    incr stats(run_ms) [expr {[clock milliseconds] - $t0}]
    set kept [filter_output $out]
    lithe::work::write_atomic [file join $dir ngspice.out] $out
    set why ""
    if {!$status} {
        # An output lacking a declared measure is returned but never
        # cached: the step that reads it names the measure (error 4201).
        set why [lithe::cache::put $key $id $measures $kept]
        dict set pool(results) $id $kept
    }
    if {$status || $why ne ""} {
        # keep the deck and its output: the worker folder is reused
        set keep [lithe::work::dir run failed [regsub -all {[^A-Za-z0-9_.-]+} $id _]]
        file copy -force [file join $dir deck.sp] [file join $dir ngspice.out] $keep
        incr progress(failed)
        if {$status} {
            lappend pool(failures) "$id: exit [lindex $::errorCode end] (deck and output in $keep)"
        }
    }
    incr progress(done)
    show_progress
    lappend pool(free) $dir
    launch_more
    incr pool(active) -1
}

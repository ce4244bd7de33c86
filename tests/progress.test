# Progress on long work: one line per finished batch of decks on stderr,
# with the decks done of the step's total, those from the cache, those
# failed, the time elapsed, the time left (the core-seconds per transient
# point of what has run, over the decks still to run and the cores they can
# keep busy) and the phase's decks and time so far; plain text whether
# stderr is a terminal or not.  And the phases of a job (characterize,
# write_liberty, verify) as the run summary reads them.  No simulator runs
# here: the runner's state is set as a batch in progress leaves it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]
package require lithe::runner

# The time left: 8 s of core time over 800 points is 10 ms a point.
test progress-left-1 {400 points left on 4 decks, 8 cores: the 4 s of core time over the 4 decks' cores} -body {
    lithe::runner::time_left 8000 800 400 4 8
} -result 1.0

test progress-left-2 {the same points on 100 decks: over the 8 cores, not the 100 decks} -body {
    lithe::runner::time_left 8000 800 400 100 8
} -result 0.5

test progress-left-3 {twice the core-ms per point, twice the time left; half the points, half} -body {
    list [lithe::runner::time_left 16000 800 400 100 8] [lithe::runner::time_left 8000 800 200 100 8]
} -result {1.0 0.25}

test progress-left-4 {nothing left: 0; nothing run yet: no estimate} -body {
    list [lithe::runner::time_left 8000 800 0 0 8] [lithe::runner::time_left 0 0 400 4 8]
} -result {0.0 {}}

# A batch in progress: 120 of 480 decks done, 20 from the cache, 1 failed,
# 100 run at 2 ms per point, 20000 points left, 8 cores; the phase began
# with 1000 decks asked and 700 run.
proc fake_state {{with_phase 1} {points_done 10000}} {
    array set lithe::runner::progress [list label "characterize (round 3)" total 480 done 120 hits 20 \
        failed 1 t0 [expr {[clock milliseconds] - 12000}] shown -1 batch 8 failures {} results {} \
        points_left 20000 points_done $points_done ms_done 20000]
    set lithe::runner::jobs 8
    array set lithe::runner::stats {decks 1480 hits 40 runs 800 run_ms 900000 wall_ms 0 bad_entries 0}
    set lithe::runner::rate {ms 40000 points 10000}
    if {$with_phase} {
        set lithe::runner::phase [dict create name characterize t0 [expr {[clock milliseconds] - 300000}] \
            decks0 1000 hits0 20 runs0 700 run_ms0 400000 load0 1.0 load_max 1.0]
    } else {
        set lithe::runner::phase {}
    }
}

test progress-line-1 {the line: decks done of the total, from the cache, failed, elapsed, the time left (20000 points at 2 ms over 8 cores: 5 s), the phase so far} -body {
    fake_state
    set l [lithe::runner::progress_line]
    list [regexp {^lithe: characterize \(round 3\): 120/480 decks done \(20 from cache, 1 failed\), (1[0-9]\.\d) s, about 5 s left; characterize so far: 480 decks \(100 run\), 500 core-s, (\d+) s$} $l -> e p] \
        [expr {$e >= 12.0 && $e < 13.0}] [expr {$p >= 300 && $p < 302}]
} -result {1 1 1}

test progress-line-2 {before any deck of the batch has run, the process's rate (4 ms a point) gives the time left: 20000 points over 8 cores, 10 s} -body {
    fake_state 1 0
    set lithe::runner::progress(ms_done) 0
    regexp -inline {about \d+ s left} [lithe::runner::progress_line]
} -result {{about 10 s left}}

test progress-line-3 {nothing run in the process either: the time left is said to be unknown, not 0} -body {
    fake_state 0 0
    set lithe::runner::progress(ms_done) 0
    set lithe::runner::rate {ms 0 points 0}
    set l [lithe::runner::progress_line]
    list [regexp {, time left unknown$} $l] [regexp {left;|so far} $l]
} -result {1 0}

test progress-line-4 {plain text: no control character (carriage return, escape, backspace) in any form of the line} -body {
    set bad {}
    foreach args {{1 10000} {1 0} {0 0}} {
        fake_state {*}$args
        set l [lithe::runner::progress_line]
        if {[regexp {[\x00-\x1f\x7f]} $l]} { lappend bad $l }
    }
    set bad
} -result {}

test progress-phase-1 {a phase counts the decks, runs and core-ms from its start; it ends once, in the list of phases} -body {
    set lithe::runner::phases {}
    array set lithe::runner::stats {decks 100 hits 10 runs 90 run_ms 5000 wall_ms 0 bad_entries 0}
    lithe::runner::phase_begin write_liberty
    array set lithe::runner::stats {decks 130 hits 15 runs 115 run_ms 8500}
    set p [lithe::runner::phase_end]
    list [dict get $p name] [dict get $p decks] [dict get $p hits] [dict get $p runs] [dict get $p run_ms] \
        [dict get $p jobs] [llength [lithe::runner::phases]] [lithe::runner::phase_end] [llength [dict get $p load]]
} -result {write_liberty 30 5 25 3500 8 1 {} 3}

test progress-phase-2 {the load average is the machine's: /proc/loadavg's first figure, a number at or above 0} -body {
    set l [lithe::runner::loadavg]
    list [string is double -strict $l] [expr {$l >= 0}]
} -result {1 1}

cleanupTests

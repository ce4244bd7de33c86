# The local engine: a pool of ngspice processes, at most one per core
# (lithe::runner::jobs), each single-threaded and in a run folder of its own
# (its .spiceinit sets num_threads=1; OMP_NUM_THREADS alone leaves 2
# threads).  The run folders are this process's own (run/ngspice/p<pid>):
# two LITHE jobs sharing a work folder share the cache, never a deck's
# folder, where one would run the other's deck under its own key.  Job
# control stays thin: a pipe per process and Tcl's event loop.
package provide lithe::backend::local 0.1
package require lithe::work
package require lithe::limits

namespace eval lithe::backend::local {
    variable pool
}

# Queue the jobs, longest first (by the transient time they ask for), so
# that the last deck to finish is a short one; they start in collect.
proc lithe::backend::local::submit {jobs} {
    set keyed [lmap j $jobs { list [lithe::limits::tran_points [lindex $j 1]] $j }]
    return [dict create jobs [lmap k [lsort -integer -decreasing -index 0 $keyed] { lindex $k 1 }]]
}

proc lithe::backend::local::collect {batch on_done} {
    variable pool
    array unset pool
    set pool(queue) [dict get $batch jobs]
    set pool(free) {}
    set pool(active) 0
    set pool(on_done) $on_done
    set mine [lithe::work::dir run ngspice p[pid]]
    for {set w 0} {$w < [lithe::runner::jobs]} {incr w} {
        set dir [lithe::work::dir run ngspice p[pid] w$w]
        lithe::work::write_atomic [file join $dir .spiceinit] "set num_threads=1\n"
        lappend pool(free) $dir
    }
    try {
        launch_more
        while {$pool(active) > 0} {
            vwait [namespace current]::pool(active)
        }
    } finally {
        # a failed deck's folder is kept under run/failed (lithe::runner)
        file delete -force $mine
    }
}

proc lithe::backend::local::launch_more {} {
    variable pool
    while {[llength $pool(queue)] && [llength $pool(free)]} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        set dir [lindex $pool(free) 0]
        set pool(free) [lrange $pool(free) 1 end]
        lassign $job id text
        lithe::work::write_atomic [file join $dir deck.sp] $text
        # stderr to a file of its own: in one pipe with stdout, ngspice's
        # unbuffered warnings land inside its buffered meas lines
        set cmd [list sh -c {cd "$1" && OMP_NUM_THREADS=1 exec ngspice -b deck.sp 2> ngspice.err} lithe $dir]
        set ch [open |$cmd r]
        fconfigure $ch -blocking 0 -translation lf
        set pool(out,$ch) ""
        set pool(job,$ch) [list $id $dir [clock milliseconds]]
        fileevent $ch readable [list [namespace current]::on_output $ch]
        incr pool(active)
    }
}

proc lithe::backend::local::on_output {ch} {
    variable pool
    append pool(out,$ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    lassign $pool(job,$ch) id dir t0
    set out $pool(out,$ch)
    unset pool(out,$ch) pool(job,$ch)
    # stdout first, whole lines; then what ngspice said on stderr
    set err [file join $dir ngspice.err]
    if {[file exists $err]} {
        append out "\n" [lithe::work::read_file $err]
        file delete $err
    }
    lithe::work::write_atomic [file join $dir ngspice.out] $out
    {*}$pool(on_done) $id $status $out $dir [expr {[clock milliseconds] - $t0}]
    lappend pool(free) $dir
    launch_more
    incr pool(active) -1
}

# What a report was made from: the code (the Git tree hash of lib/, as
# `git rev-parse HEAD:lib` prints it for an unchanged checkout), the
# specification's sha256 and the job script that ran, with its sha256.  A
# committed report names these, and a test holds them equal to the
# checkout's, so that a report always describes the code beside it.
package provide lithe::provenance 0.1
package require lithe::hash
package require lithe::spec

namespace eval lithe::provenance {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # the script bin/lithe runs, "" when none
    variable job ""
}

proc lithe::provenance::root {} {
    variable root
    return $root
}

# bin/lithe names the script it runs.
proc lithe::provenance::set_job {path} {
    variable job
    set job [file normalize $path]
}

# A path relative to the repository root where it lies inside it.
proc lithe::provenance::rel {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# dict lib_tree spec spec_sha256 job job_sha256 (job "" when no script ran).
proc lithe::provenance::record {} {
    variable root
    variable job
    set r [dict create lib_tree [lithe::hash::git_tree [file join $root lib]] \
        spec [rel [lithe::spec::path]] spec_sha256 [lithe::spec::sha256] job "" job_sha256 ""]
    if {$job ne "" && [file readable $job]} {
        dict set r job [rel $job]
        dict set r job_sha256 [lithe::hash::file $job]
    }
    return $r
}

# The report's line.
proc lithe::provenance::line {r} {
    set s "Made from: lib/ tree `[dict get $r lib_tree]` (as `git rev-parse HEAD:lib` names it), specification `[dict get $r spec]` (sha256 `[dict get $r spec_sha256]`)"
    if {[dict get $r job] ne ""} {
        append s ", job `[dict get $r job]` (sha256 `[dict get $r job_sha256]`)"
    }
    return "$s."
}

# What the checks that run a tool on a library share: a fresh run folder
# per run, and the library's path checked before any tool starts.  Tools
# run through lithe::tool with no time limit: runs are bounded by their
# inputs (the one known hang, abc's with a long TMPDIR, is avoided by
# giving Yosys a short one).
package provide lithe_verify::tools 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe_verify::tools {
    namespace import ::lithe::cmdargs::lithe_error
    variable seq 0
}

# A fresh run folder under run/signoff, named after the library and the check.
proc lithe_verify::tools::run_dir {kind lib} {
    variable seq
    incr seq
    set name [regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $lib]] _]
    set d [lithe::work::dir run signoff [format %s-%s-%d-%d $name $kind [pid] $seq]]
    # OpenSTA hands the -exit script name to include_file unquoted.
    if {[regexp {\s} $d]} {
        lithe_error 6106 "signoff: run folder '$d' has white space; set LITHE_WORK elsewhere"
    }
    return $d
}

# A number of its own for a temporary folder.
proc lithe_verify::tools::next {} {
    variable seq
    return [incr seq]
}

proc lithe_verify::tools::check_lib {lib} {
    if {![file isfile $lib] || ![file readable $lib]} {
        lithe_error 6101 "signoff: cannot read Liberty file $lib"
    }
    return [file normalize $lib]
}

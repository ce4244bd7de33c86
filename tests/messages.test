# One error number per raising site, and doc/messages.md lists every one of
# them with the file that raises it.
source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Raising sites in the code: {number file}.  A site is a lithe_error call,
# or an "Error NNNN" message built by hand (bin/lithe, the cache's note);
# comments do not count.
proc error_sites {} {
    set out {}
    set files [concat [glob -directory [file join $::root lib lithe] *.tcl] \
        [glob -directory [file join $::root lib lithe procedures] *.tcl] \
        [glob -directory [file join $::root lib lithe_verify] *.tcl] \
        [glob -directory [file join $::root lib lithe_verify checks] *.tcl] \
        [list [file join $::root bin lithe]]]
    foreach f $files {
        set rel [string range $f [string length $::root/] end]
        foreach line [split [read_text $f] \n] {
            if {[regexp {^\s*#} $line]} continue
            foreach {- n} [regexp -all -inline {lithe_error (\d{4})\M} $line] { lappend out [list $n $rel] }
            foreach {- n} [regexp -all -inline {"Error (\d{4})[: ]} $line] { lappend out [list $n $rel] }
        }
    }
    return $out
}

proc doc_rows {} {
    set out {}
    foreach line [split [read_text [file join $::root doc messages.md]] \n] {
        if {[regexp {^\| (\d{4}) \| (\S+) \|} $line -> n f]} { lappend out [list $n $f] }
    }
    return $out
}

test messages-1 {every error number is raised at exactly one site} -body {
    set seen {}
    set dup {}
    foreach s [error_sites] {
        lassign $s n f
        if {[dict exists $seen $n]} { lappend dup "$n ([dict get $seen $n], $f)" }
        dict set seen $n $f
    }
    list [expr {[dict size $seen] > 100}] $dup
} -result {1 {}}

test messages-2 {doc/messages.md lists every raised number with its file, and no other} -body {
    set code [lsort -unique [error_sites]]
    set doc [lsort -unique [doc_rows]]
    set missing {}
    foreach s $code { if {$s ni $doc} { lappend missing $s } }
    set extra {}
    foreach s $doc { if {$s ni $code} { lappend extra $s } }
    list [llength $doc] $missing $extra
} -result [list [llength [lsort -unique [error_sites]]] {} {}]

cleanupTests

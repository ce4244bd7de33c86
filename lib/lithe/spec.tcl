# The specification's machine-readable part (spec/bounds.tcl): every bound
# the sign-off applies, the latch criterion, the limits by count, the
# libraries' limits, the test cases' constraints, the CI budget and the
# parts not built yet.  The characteriser and the verifier take their
# bounds from here, never from constants of their own; doc/specification.md
# says why each is what it is.
#
# The file is Tcl of one form, SECTION ID {key value ...}, read in a safe
# interpreter that knows only the sections: it can state values, nothing
# else.
package provide lithe::spec 0.1
package require lithe::cmdargs
package require lithe::hash

namespace eval lithe::spec {
    namespace import ::lithe::cmdargs::lithe_error
    variable sections {figure criterion limit sample sweep library case budget part signoff audit}
    variable path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec bounds.tcl]
    # path -> the parsed specification
    variable memo
    array set memo {}
}

# The specification file this code reads.
proc lithe::spec::path {} {
    variable path
    return $path
}

# The parsed specification: dict section -> id -> attributes.  A file that
# cannot be read is error 0701, one that is not of the form above 0702, an
# entry given twice 0703, an entry left open 0706.
proc lithe::spec::read {{file ""}} {
    variable memo
    variable sections
    if {$file eq ""} { set file [path] }
    set file [file normalize $file]
    if {[info exists memo($file)]} { return $memo($file) }
    if {[catch {
        set f [open $file r]
        set text [::read $f]
        close $f
    } msg]} {
        lithe_error 0701 "specification $file cannot be read: $msg"
    }
    set i [interp create -safe]
    try {
        $i eval { set ::spec {} }
        foreach s $sections {
            $i eval [list proc $s {id attrs} [string map [list @S@ $s] {
                if {[dict exists $::spec @S@ $id]} {
                    error "@S@ $id is given twice" {} {LITHE_SPEC twice}
                }
                if {[catch {dict size $attrs}]} {
                    error "@S@ $id: '$attrs' is not a list of keys and values"
                }
                dict set ::spec @S@ $id $attrs
            }]]
        }
        # one command at a time, so that an error names its line
        set cmd ""
        set n 0
        foreach l [split $text \n] {
            incr n
            if {$cmd eq ""} { set start $n }
            append cmd $l \n
            if {![info complete $cmd]} continue
            if {[catch {$i eval $cmd} msg opts]} {
                if {[dict get $opts -errorcode] eq {LITHE_SPEC twice}} {
                    lithe_error 0703 "specification $file line $start: $msg"
                }
                lithe_error 0702 "specification $file line $start: $msg (each entry is SECTION ID {key value ...}, SECTION one of: $sections)"
            }
            set cmd ""
        }
        if {[string trim $cmd] ne ""} {
            lithe_error 0706 "specification $file line $start: the entry is not complete (a missing brace?)"
        }
        set spec [$i eval { set ::spec }]
    } finally {
        interp delete $i
    }
    set memo($file) $spec
    return $spec
}

# One value of the specification: section id key.  A missing entry is
# error 0704, a missing key 0705, naming what was asked for.
proc lithe::spec::get {section id {key ""}} {
    set spec [read]
    if {![dict exists $spec $section $id]} {
        lithe_error 0704 "specification [path] has no $section $id"
    }
    if {$key eq ""} { return [dict get $spec $section $id] }
    if {![dict exists $spec $section $id $key]} {
        lithe_error 0705 "specification [path] has no $key in $section $id"
    }
    return [dict get $spec $section $id $key]
}

# The sha256 of the specification file, for reports.
proc lithe::spec::sha256 {} {
    return [lithe::hash::file [path]]
}

# Every bound the code uses against the specification: for each built
# entry with a use list, each variable named there (a dict's entry where it
# names a key, scaled where the code keeps the value scaled) against the
# specification's value.  -> list of mismatches, each {section id key
# variable in_use spec}; none when the code uses exactly the
# specification's values.
proc lithe::spec::mismatches {{spec ""}} {
    if {$spec eq ""} { set spec [read] }
    set out {}
    foreach u [uses $spec] {
        lassign $u section id key var want
        set got [in_use $var]
        set ok [expr {$got ne "" && [string is double -strict $got]
            && abs($got - $want) <= 1e-12 * abs($want)}]
        if {!$ok} { lappend out [list $section $id $key $var $got $want] }
    }
    return $out
}

# Every variable of every built entry's use list: {section id key variable
# value}, value the specification's as the code keeps it (scaled).
proc lithe::spec::uses {{spec ""}} {
    if {$spec eq ""} { set spec [read] }
    set out {}
    dict for {section entries} $spec {
        dict for {id attrs} $entries {
            if {![dict exists $attrs use]} continue
            if {[dict exists $attrs state] && [dict get $attrs state] ne "built"} continue
            dict for {key vars} [dict get $attrs use] {
                foreach v $vars {
                    set scale [expr {[dict exists [lrange $v 1 end] scale] ? [dict get [lrange $v 1 end] scale] : 1}]
                    lappend out [list $section $id $key $v [expr {[dict get $attrs $key] * $scale}]]
                }
            }
        }
    }
    return $out
}

# The value of a variable the code uses: VARIABLE, or {VARIABLE key K} for
# the entry K of a dict ({VARIABLE scale S} reads the variable as it
# stands); "" when it does not exist.
proc lithe::spec::in_use {var} {
    set name [lindex $var 0]
    set opts [lrange $var 1 end]
    if {![info exists $name]} { return "" }
    set v [set $name]
    if {![dict exists $opts key]} { return $v }
    if {[catch {dict get $v [dict get $opts key]} x]} { return "" }
    return $x
}

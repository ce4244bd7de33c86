# Command argument declaration and parsing, after OpenSTA's tcl/Sta.tcl
# (define_cmd_args / parse_key_args): each user command declares its
# arguments once; errors carry a number so scripts and tests can match them.
package provide lithe::cmdargs 0.1

namespace eval lithe::cmdargs {
    variable usage
    array set usage {}
    namespace export define_cmd_args parse_key_args check_argc lithe_error \
        check_float check_int check_member
}

# Raise a numbered LITHE error.  The errorCode is {LITHE NNNN} so callers
# can tell our errors from Tcl's own.
proc lithe::cmdargs::lithe_error {id msg} {
    # scan reads 0701 as decimal, where format would take it for octal
    return -code error -errorcode [list LITHE $id] [format "Error %04d: %s" [scan $id %d] $msg]
}

proc lithe::cmdargs::define_cmd_args {cmd arglist} {
    variable usage
    set usage($cmd) $arglist
}

proc lithe::cmdargs::cmd_usage {cmd} {
    variable usage
    if {[info exists usage($cmd)]} {
        return "$cmd $usage($cmd)"
    }
    return $cmd
}

# parse_key_args cmd args_var keys_var {-key ...} flags_var {-flag ...}
# Removes the keys and flags from the list in args_var and leaves the
# positional arguments.  A key missing its value, or an unknown -option,
# is error 1001/1002.
proc lithe::cmdargs::parse_key_args {cmd args_var keys_var keys {flags_var ""} {flags {}}} {
    upvar 1 $args_var args
    upvar 1 $keys_var key_values
    if {$flags_var ne ""} {
        upvar 1 $flags_var flag_present
    }
    array set key_values {}
    array set flag_present {}
    set rest {}
    while {[llength $args]} {
        set arg [lindex $args 0]
        set args [lrange $args 1 end]
        if {$arg in $keys} {
            if {![llength $args]} {
                lithe_error 1001 "$cmd $arg is missing its value.\n  usage: [cmd_usage $cmd]"
            }
            set key_values($arg) [lindex $args 0]
            set args [lrange $args 1 end]
        } elseif {$arg in $flags} {
            set flag_present($arg) 1
        } elseif {[string match -* $arg] && [llength $arg] == 1 && ![string is double -strict $arg]} {
            lithe_error 1002 "$cmd: unknown option $arg.\n  usage: [cmd_usage $cmd]"
        } else {
            lappend rest $arg
        }
    }
    set args $rest
}

proc lithe::cmdargs::check_argc {cmd argv min {max ""}} {
    if {$max eq ""} { set max $min }
    set n [llength $argv]
    if {$n < $min || ($max >= 0 && $n > $max)} {
        lithe_error 1003 "$cmd takes [expr {$min == $max ? $min : "$min..$max"}] positional argument(s), got $n ($argv).\n  usage: [cmd_usage $cmd]"
    }
}

proc lithe::cmdargs::check_float {cmd what value} {
    if {![string is double -strict $value]} {
        lithe_error 1004 "$cmd $what '$value' is not a number."
    }
    return $value
}

proc lithe::cmdargs::check_int {cmd what value} {
    if {![string is integer -strict $value]} {
        lithe_error 1005 "$cmd $what '$value' is not an integer."
    }
    return $value
}

proc lithe::cmdargs::check_member {cmd what value allowed} {
    if {$value ni $allowed} {
        lithe_error 1006 "$cmd $what '$value' is not one of: [join $allowed {, }]."
    }
    return $value
}

# Measurement: ngspice meas output -> named values.  A measure that is
# missing or failed is an error naming cell, arc, edge, point and
# temperature; there are no default values.
package provide lithe::measure 0.1
package require lithe::cmdargs

namespace eval lithe::measure {
    namespace import ::lithe::cmdargs::lithe_error
}

# The measures a deck declares: the name of every `meas` line, lower case
# (ngspice prints them so).  The cache holds a deck's output only when each
# of them is there with a number.
proc lithe::measure::declared {deck} {
    set out {}
    foreach {- name} [regexp -all -inline -nocase -line {^\s*meas\s+\w+\s+(\w+)\s} $deck] {
        lappend out [string tolower $name]
    }
    return $out
}

# Filtered ngspice output -> dict name -> value as printed (may be junk).
proc lithe::measure::parse_all {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name v]} {
            dict set values [string tolower $name] $v
        }
    }
    return $values
}

# Filtered ngspice output -> dict name -> value (seconds, coulombs); only
# values that are numbers.
proc lithe::measure::parse {text} {
    set values {}
    dict for {name v} [parse_all $text] {
        if {[string is double -strict $v]} { dict set values $name $v }
    }
    return $values
}

# Failure lines ngspice printed, for the error message.
proc lithe::measure::failures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {failed|error} $line]} { lappend out [string trim $line] }
    }
    return $out
}

# Value of one measure, or error 4201 with the context that names it.
# context: dict cell arc edge point temp (all strings for the message).
proc lithe::measure::require {values name context raw} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        set why [lsearch -all -inline [failures $raw] *$name*]
        if {![llength $why]} { set why [lrange [failures $raw] 0 2] }
        lithe_error 4201 [format "measure %s failed: cell %s, arc %s, edge %s, point %s, %s C%s" \
            $name [dict get $context cell] [dict get $context arc] [dict get $context edge] \
            [dict get $context point] [dict get $context temp] \
            [expr {[llength $why] ? "\n  ngspice: [join $why "\n  ngspice: "]" : ""}]]
    }
    return [dict get $values $name]
}

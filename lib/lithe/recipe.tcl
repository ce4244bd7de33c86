# The recipe: every constant that shapes a deck or a criterion (a ramp's
# start, a time step, where a transient stops, a bisection's count, the
# latch's criterion, the limits by count).  Each module names its own
# constants where it defines them (declare), as namespace variables; the
# run record reads their values from there (values), so that what a run
# was made with is written down and never retyped.
package provide lithe::recipe 0.1

namespace eval lithe::recipe {
    # fully qualified variable names, in the order declared
    variable declared {}
}

# A module's constants: ns its namespace, vars the variables it defines
# there that shape a deck or a criterion.
proc lithe::recipe::declare {ns vars} {
    variable declared
    foreach v $vars {
        set name [string trimleft $ns :]::$v
        if {$name ni $declared} { lappend declared $name }
    }
}

# name -> value of every declared constant, sorted by name.
proc lithe::recipe::values {} {
    variable declared
    set out {}
    foreach name [lsort $declared] {
        set v [set ::$name]
        # a list written over lines, as one line: the record is a line a key
        if {[string first \n $v] >= 0} { set v [list {*}$v] }
        dict set out $name $v
    }
    return $out
}

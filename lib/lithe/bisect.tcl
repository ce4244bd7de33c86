# Bisection of a constraint between a failing and a passing end, by count:
# every constraint of the latch (setup, hold, pulse width) passes above its
# threshold and fails below it.  One record per search:
#   lo hi   the failing and the passing end
#   iter    iterations done
# The first round runs both ends (the passing end is also the relaxed run
# that gives the pushout's reference); each later round runs the midpoint.
# The passing end is the result: a value that was seen to pass.
package provide lithe::bisect 0.1
package require lithe::cmdargs
package require lithe::spec

namespace eval lithe::bisect {
    namespace import ::lithe::cmdargs::lithe_error
    # 12 halvings of brackets of 1.3 to 6.3 ns: 0.3 to 1.5 ps, under a
    # third of the verifier's 5 ps margin
    variable iterations [lithe::spec::get criterion bisection iterations]
}

proc lithe::bisect::new {lo hi} {
    return [dict create lo $lo hi $hi iter 0]
}

# After the first round: the passing end must pass and the failing end
# fail; what names cell, arc, point and temperature.
proc lithe::bisect::bracket {b hi_pass lo_pass what} {
    if {!$hi_pass} {
        lithe_error 4320 "$what: the relaxed end ([format %.4g [dict get $b hi]] ns) fails the criterion; the bisection does not bracket"
    }
    if {$lo_pass} {
        lithe_error 4321 "$what: the failing end ([format %.4g [dict get $b lo]] ns) passes the criterion; the bisection does not bracket"
    }
    return $b
}

proc lithe::bisect::mid {b} {
    return [expr {([dict get $b lo] + [dict get $b hi]) / 2.0}]
}

proc lithe::bisect::narrow {b pass} {
    dict set b [expr {$pass ? "hi" : "lo"}] [mid $b]
    dict incr b iter
    return $b
}

proc lithe::bisect::done {b} {
    variable iterations
    return [expr {[dict get $b iter] >= $iterations}]
}

proc lithe::bisect::result {b} {
    return [dict get $b hi]
}

# Bisection of a constraint between a failing and a passing end, by count:
# every constraint of the latch (setup, hold, pulse width) passes above its
# threshold and fails below it.  One record per search:
#   lo hi   the failing and the passing end
#   iter    halvings done
#   res     the width it halves down to: the full bracket's over
#           2^iterations, however narrow the bracket it starts from
#           (lithe::latchsearch starts some from their neighbours')
# The passing end is the result: a value that was seen to pass.
package provide lithe::bisect 0.1
package require lithe::cmdargs
package require lithe::spec
package require lithe::recipe

namespace eval lithe::bisect {
    namespace import ::lithe::cmdargs::lithe_error
    # 12 halvings of brackets of 1.3 to 6.3 ns: 0.3 to 1.5 ps, under a
    # third of the verifier's 5 ps margin
    variable iterations [lithe::spec::get criterion bisection iterations]
    # the half-width of a bracket around the neighbours' mean: a quarter
    # of their spread, at least 5 ps (ns).  On the CI sample's setup and
    # hold tables at its five temperatures 3 of 675 entries lie outside
    # it (at most 1.6 times it); the search then falls back to a full end.
    variable near_share 0.25
    variable near_floor 0.005
}
lithe::recipe::declare lithe::bisect {iterations near_share near_floor}

proc lithe::bisect::new {lo hi} {
    variable iterations
    return [dict create lo $lo hi $hi iter 0 full [list $lo $hi] \
        res [expr {($hi - $lo) / pow(2, $iterations)}]]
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
    return [expr {[dict get $b hi] - [dict get $b lo] <= [dict get $b res] * (1.0 + 1e-9)}]
}

# A bracket around an entry's neighbours' results: results pos -> value
# (the table's entries found so far), pos the entry's indices; its
# neighbours are the entries at the indices next to it in every index
# where its own is odd.  -> dict lo hi, inside the full bracket of b.
proc lithe::bisect::predict {results pos b} {
    variable near_share
    variable near_floor
    set cands {{}}
    foreach i $pos {
        set next {}
        foreach c $cands {
            foreach j [expr {$i % 2 ? [list [expr {$i - 1}] [expr {$i + 1}]] : [list $i]}] {
                lappend next [concat $c $j]
            }
        }
        set cands $next
    }
    set vals [lmap c $cands { expr {[dict exists $results $c] ? [dict get $results $c] : [continue]} }]
    lassign [dict get $b full] flo fhi
    if {![llength $vals]} { return [dict create lo $flo hi $fhi] }
    set mean [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
    set w [expr {max($near_floor, $near_share * ([tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]))}]
    set lo [expr {max($flo, $mean - $w)}]
    set hi [expr {min($fhi, $mean + $w)}]
    if {$lo >= $hi} { return [dict create lo $flo hi $fhi] }
    return [dict create lo $lo hi $hi]
}

proc lithe::bisect::result {b} {
    return [dict get $b hi]
}

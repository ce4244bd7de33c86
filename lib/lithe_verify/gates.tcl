# The verifier's gates: each bound on a figure as one small function, so
# that every verdict in the report and every test of a limit goes through
# the same code.  Pure functions of their arguments.
package provide lithe::gates 0.1

namespace eval lithe::gates {}

# A value against its reference with a relative bound and an absolute floor
# (same unit as the values): |got - ref| <= max(bound * |ref|, floor).
# Returns a dict: ok, err (absolute), rel (err / |ref|), limit, share
# (err / limit, > 1 outside).
proc lithe::gates::within {got ref bound floor} {
    set err [expr {abs($got - $ref)}]
    set limit [expr {max($bound * abs($ref), $floor)}]
    set rel [expr {$ref == 0 ? ($err == 0 ? 0.0 : Inf) : $err / abs($ref)}]
    set share [expr {$limit > 0 ? $err / $limit : ($err == 0 ? 0.0 : Inf)}]
    return [dict create ok [expr {$err <= $limit}] err $err rel $rel limit $limit share $share]
}

# |a - b| / |b| for every pair of two equally shaped row lists.
proc lithe::gates::rel_errors {mine ref} {
    set e {}
    foreach rm $mine rr $ref {
        foreach a $rm b $rr {
            lappend e [expr {abs($a - $b) / abs($b)}]
        }
    }
    return $e
}

proc lithe::gates::median {l} {
    if {![llength $l]} { return "" }
    set s [lsort -real $l]
    set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# The median of relative errors against a bound: {ok median}.
proc lithe::gates::median_within {errors bound} {
    set m [median $errors]
    return [dict create ok [expr {$m ne "" && $m <= $bound}] median $m]
}

# Whether a library at temp (C) extrapolates the sky130 models, which were
# fitted up to 125 C exclusive: at or above 125 C it does.
proc lithe::gates::extrapolated {temp} {
    return [expr {$temp >= 125}]
}

# How the report writes figures: percentages, temperatures, verdicts, the
# worst of several figures.
package provide lithe_verify::fmt 0.1

namespace eval lithe_verify::fmt {
    namespace export pct spct tc ok worst_key fmt_share
}

proc lithe_verify::fmt::pct {x} { return [format %.2f%% [expr {$x * 100}]] }
proc lithe_verify::fmt::spct {x} { return [format %+.2f%% [expr {$x * 100}]] }
proc lithe_verify::fmt::tc {r} { return [format %g [dict get $r temp]] }
proc lithe_verify::fmt::ok {b} { return [expr {$b ? "pass" : "**FAIL**"}] }

# The key of a worst-dict ({key {share ...}}) with the largest share.
proc lithe_verify::fmt::worst_key {worst} {
    set best ""
    set bs -1
    dict for {k v} $worst {
        if {[lindex $v 0] > $bs} { set bs [lindex $v 0]; set best $k }
    }
    return $best
}

# A share of a bound, "-" where there is none.
proc lithe_verify::fmt::fmt_share {s} {
    if {$s eq ""} { return "-" }
    if {$s > 99} { return ">99" }
    return [format %.2f $s]
}

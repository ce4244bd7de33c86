# The points the verifier simulates, as rows of {tag slew load}: the
# tables' own indices, the midpoints between them and seeded random points
# inside the grid.  The same library, cell and arc give the same points on
# every run.
package provide lithe_verify::sample 0.1
package require lithe::hash
package require lithe_verify::gates

namespace eval lithe_verify::sample {}

# Arithmetic midpoints between adjacent indices: points the tables never saw.
proc lithe_verify::sample::midpoints {idx} {
    set out {}
    for {set i 0} {$i + 1 < [llength $idx]} {incr i} {
        lappend out [expr {([lindex $idx $i] + [lindex $idx $i+1]) / 2.0}]
    }
    return $out
}

# Rows of {prefix<i>_<j> s c} over index lists i1 and i2.
proc lithe_verify::sample::grid_rows {prefix i1 i2} {
    set rows {}
    set i 0
    foreach s $i1 {
        set row {}
        set j 0
        foreach c $i2 {
            lappend row [list $prefix${i}_$j $s $c]
            incr j
        }
        lappend rows $row
        incr i
    }
    return $rows
}

# The points of an arc at its tables' indices (g<i>_<j>): one row per slew.
proc lithe_verify::sample::entries {arc} {
    return [grid_rows g [dict get $arc index_1] [dict get $arc index_2]]
}

# Every midpoint between adjacent indices (m<i>_<j>): rows as entries.
proc lithe_verify::sample::mids {arc} {
    return [grid_rows m [midpoints [dict get $arc index_1]] [midpoints [dict get $arc index_2]]]
}

# Seeded random points inside the grid (r<k>), uniform in log(slew) x
# log(load), seeded by library, cell and arc: one row.
proc lithe_verify::sample::random {info cellname ai arc} {
    set i1 [dict get $arc index_1]
    set i2 [dict get $arc index_2]
    set seed [seed "[dict get $info name]/$cellname/$ai/random"]
    set row {}
    for {set k 0} {$k < $lithe_verify::gates::random_points} {incr k} {
        set u [lcg seed]
        set v [lcg seed]
        set s [expr {exp(log([lindex $i1 0]) + $u * (log([lindex $i1 end]) - log([lindex $i1 0])))}]
        set c [expr {exp(log([lindex $i2 0]) + $v * (log([lindex $i2 end]) - log([lindex $i2 0])))}]
        lappend row [list r$k [format %.6g $s] [format %.6g $c]]
    }
    return [list $row]
}

# A seed from a text: the same points for the same library, cell and arc.
proc lithe_verify::sample::seed {text} {
    return [scan [string range [lithe::hash::text $text] 0 6] %x]
}

# A fixed linear congruential generator in (0, 1): the same points every run.
proc lithe_verify::sample::lcg {var} {
    upvar 1 $var x
    set x [expr {(1103515245 * $x + 12345) % 2147483648}]
    return [expr {($x + 0.5) / 2147483648.0}]
}

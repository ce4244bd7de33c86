# Tables as OpenSTA reads them: bilinear interpolation on their index
# axes (extrapolating from the outer intervals), a value at any point of a
# constraint table, and where one axis's values sit in another's.
package provide lithe_verify::table 0.1

namespace eval lithe_verify::table {}

# Bilinear interpolation of rows[i][j] over axes xs (i) and ys (j) at (x, y),
# extrapolating linearly from the outer intervals as OpenSTA does; an axis of
# one point is constant along it.
proc lithe_verify::table::bilinear {xs ys rows x y} {
    lassign [axis_pos $xs $x] i tx
    lassign [axis_pos $ys $y] j ty
    set v {}
    foreach ii [list $i [expr {min($i + 1, [llength $xs] - 1)}]] {
        set r [lindex $rows $ii]
        set a [lindex $r $j]
        set b [lindex $r [expr {min($j + 1, [llength $ys] - 1)}]]
        lappend v [expr {$a + $ty * ($b - $a)}]
    }
    lassign $v a b
    return [expr {$a + $tx * ($b - $a)}]
}

# {interval fraction} of x on an increasing axis: the interval holding x,
# or the first or last one outside the axis (fraction < 0 or > 1).
proc lithe_verify::table::axis_pos {xs x} {
    set n [llength $xs]
    if {$n < 2} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs $i+1]} { incr i }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    return [list $i [expr {double($x - $x0) / ($x1 - $x0)}]]
}

# A table's value at (s1, s2): the entry where both are indices, else
# linear interpolation (and extrapolation) between the nearest indices.
# -> {value entry|interpolated}
proc lithe_verify::table::value_at {con q s1 s2} {
    set rows [dict get $con tables $q]
    set i1 [dict get $con index_1]
    if {![llength [dict get $con index_2]]} {
        lassign [bracket $i1 $s1] a b t exact
        set r [lindex $rows 0]
        return [list [expr {[lindex $r $a] + $t * ([lindex $r $b] - [lindex $r $a])}] [expr {$exact ? "entry" : "interpolated"}]]
    }
    lassign [bracket $i1 $s1] a1 b1 t1 e1
    lassign [bracket [dict get $con index_2] $s2] a2 b2 t2 e2
    set lo [expr {[lindex $rows $a1 $a2] + $t2 * ([lindex $rows $a1 $b2] - [lindex $rows $a1 $a2])}]
    set hi [expr {[lindex $rows $b1 $a2] + $t2 * ([lindex $rows $b1 $b2] - [lindex $rows $b1 $a2])}]
    return [list [expr {$lo + $t1 * ($hi - $lo)}] [expr {$e1 && $e2 ? "entry" : "interpolated"}]]
}

# The interval of idx around x: {a b t exact}, x = idx[a] + t (idx[b] - idx[a]).
proc lithe_verify::table::bracket {idx x} {
    set n [llength $idx]
    for {set k 0} {$k < $n} {incr k} {
        if {abs([lindex $idx $k] - $x) <= 1e-6 * abs($x)} { return [list $k $k 0.0 1] }
    }
    if {$n == 1} { return {0 0 0.0 0} }
    set a 0
    for {set k 0} {$k < $n - 1} {incr k} {
        if {[lindex $idx $k] <= $x} { set a $k }
    }
    set b [expr {$a + 1}]
    return [list $a $b [expr {($x - [lindex $idx $a]) / double([lindex $idx $b] - [lindex $idx $a])}] 0]
}

# Positions of the values of sub in full (relative 1e-6), or {} when one is
# missing.
proc lithe_verify::table::positions {sub full} {
    set out {}
    foreach v $sub {
        set k -1
        set i 0
        foreach f $full {
            if {abs($f - $v) <= 1e-6 * abs($v)} { set k $i; break }
            incr i
        }
        if {$k < 0} { return {} }
        lappend out $k
    }
    return $out
}

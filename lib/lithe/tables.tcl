# Tables: measured values arranged on the grid in library units, and the
# store the Liberty writer reads.  Time in ns, capacitance in pF.
package provide lithe::tables 0.1

namespace eval lithe::tables {
    variable store {}
}

proc lithe::tables::reset {} {
    variable store {}
}

# m: quantity -> i1 -> i2 -> value (SI).  Returns a dict with one row list
# per quantity (cell_rise, cell_fall, rise_transition, fall_transition) in
# ns, plus rise_capacitance and fall_capacitance in pF.
proc lithe::tables::from_measures {m grid thr vdd} {
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set t {}
    foreach q {cell_rise cell_fall rise_transition fall_transition} {
        set scale [expr {[string match *transition $q] ? 1e9 / [dict get $thr derate] : 1e9}]
        set rows {}
        for {set i 0} {$i < $n1} {incr i} {
            set row {}
            for {set j 0} {$j < $n2} {incr j} {
                lappend row [expr {[dict get $m $q $i $j] * $scale}]
            }
            lappend rows $row
        }
        dict set t $q $rows
    }
    # Input capacitance: charge drawn from the driver over the edge, |Q|/VDD,
    # averaged over the grid (it includes the Miller charge the load sees).
    foreach e {rise fall} {
        set sum 0.0
        set n 0
        dict for {i row} [dict get $m charge_$e] {
            dict for {j q} $row {
                set sum [expr {$sum + abs($q)}]
                incr n
            }
        }
        dict set t ${e}_capacitance [expr {$sum / $n / $vdd * 1e12}]
    }
    return $t
}

proc lithe::tables::store {cell temp per_arc} {
    variable store
    dict set store $cell $temp $per_arc
}

proc lithe::tables::get {cell temp} {
    variable store
    if {![dict exists $store $cell $temp]} {
        lithe::cmdargs::lithe_error 4401 "no tables for $cell at $temp C: run characterize first"
    }
    return [dict get $store $cell $temp]
}

proc lithe::tables::temps {} {
    variable store
    set out {}
    dict for {cell per_temp} $store {
        lappend out {*}[dict keys $per_temp]
    }
    return [lsort -real -unique $out]
}

proc lithe::tables::have {} {
    variable store
    return [expr {[dict size $store] > 0}]
}

# Limits by count, checked before any simulator starts: how many transient
# time points a deck may ask for, how many entries a table may have, and the
# input transitions and loads a cell's own limits allow.  Nothing here is a
# time limit: a run is bounded by what it is asked to compute.
package provide lithe::limits 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::spec
package require lithe::recipe

namespace eval lithe::limits {
    namespace import ::lithe::cmdargs::lithe_error
    # Per deck, the sum over its transients of tstop/tstep.  The largest
    # delay deck of the mission's cells (kit grid, 1.5 ns input, the largest
    # kit load) asks for about 60 000; a 5000 pF load would ask for 3e8.
    variable max_tran_points [lithe::spec::get limit tran_points max]
    # Entries per table (index_1 x index_2).
    variable max_grid_points [lithe::spec::get limit grid_points max]
}
lithe::recipe::declare lithe::limits {max_tran_points max_grid_points}

# A SPICE number with its scale suffix ("7.02n", "1p", "2meg") -> float.
proc lithe::limits::spice_number {s} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?} $s -> n suf]} {
        lithe_error 4310 "'$s' is not a SPICE number"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suf]]
    return [expr {double($n) * $scale}]
}

# Transient time points a deck asks for: sum of tstop/tstep over its
# `tran tstep tstop` lines.
proc lithe::limits::tran_points {deck} {
    set n 0.0
    foreach {- step stop} [regexp -all -inline -nocase -line {^\s*tran\s+(\S+)\s+(\S+)} $deck] {
        set n [expr {$n + [spice_number $stop] / [spice_number $step]}]
    }
    return [expr {round($n)}]
}

# Error 4311 when a deck asks for more time points than the cap.
proc lithe::limits::check_tran {what deck} {
    variable max_tran_points
    set n [tran_points $deck]
    if {$n > $max_tran_points} {
        lithe_error 4311 "$what: the deck asks for $n transient time points (tstop/tstep summed over its points), more than the cap of $max_tran_points; refused before any simulator starts"
    }
    return $n
}

# Error 4312 when a table would have more entries than the cap.
proc lithe::limits::check_grid {cellname n1 n2} {
    variable max_grid_points
    if {$n1 * $n2 > $max_grid_points} {
        lithe_error 4312 "cell $cellname: a grid of $n1 x $n2 = [expr {$n1 * $n2}] points per table is more than the cap of $max_grid_points"
    }
}

# The largest input transition (ns) and load (pF) a cell's own limits allow
# for an arc: the related pin's max_transition (else the library's
# default_max_transition) and the output pin's max_capacitance, each raised
# to the largest index of the kit's own tables for the arc when that is
# larger (the kit writes max_capacitance to 6 digits, a hair under its last
# load index).  {} where the kit states no limit.
proc lithe::limits::cell_limits {kitcell header related_pin pin} {
    set rp [lithe::liberty::group $kitcell pin $related_pin]
    set op [lithe::liberty::group $kitcell pin $pin]
    set slew [lithe::liberty::attr $rp max_transition [lithe::liberty::attr $header default_max_transition]]
    set load [lithe::liberty::attr $op max_capacitance [lithe::liberty::attr $header default_max_capacitance]]
    foreach t [lithe::liberty::groups $op timing] {
        if {[lithe::liberty::attr $t related_pin] ne $related_pin} continue
        foreach q {cell_rise cell_fall} {
            set tg [lithe::liberty::group $t $q]
            if {$tg eq {}} continue
            set i1 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]]
            set i2 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]
            if {[llength $i1] && $slew ne ""} { set slew [expr {max($slew, [lindex $i1 end])}] }
            if {[llength $i2] && $load ne ""} { set load [expr {max($load, [lindex $i2 end])}] }
        }
    }
    return [dict create max_slew $slew max_load $load]
}

# Error 4313/4314 when a grid point lies beyond the cell's limits.
proc lithe::limits::check_point {cellname arcname i1 i2 slew load lim} {
    set ms [dict get $lim max_slew]
    set ml [dict get $lim max_load]
    if {$ms ne "" && $slew > $ms} {
        lithe_error 4313 "cell $cellname arc $arcname point ($i1,$i2): input transition $slew ns is beyond the cell's max_transition $ms ns; refused before any simulator starts"
    }
    if {$ml ne "" && $load > $ml} {
        lithe_error 4314 "cell $cellname arc $arcname point ($i1,$i2): load $load pF is beyond the cell's max_capacitance $ml pF; refused before any simulator starts"
    }
}

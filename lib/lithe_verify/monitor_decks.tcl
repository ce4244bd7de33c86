# The monitor's transistor-level decks (report_monitor), written by the
# verifier from the design and the written libraries, apart from the
# characteriser's decks: a ring oscillator of one cell, and each timed path
# as the whole module of its Verilog, every instance on its cell's netlist.
# What a library says enters only as the circuit's description: each
# cell's pins, supplies and function (which side inputs let the path
# through, which way each net moves), the trip points and the units.  The
# values are what the circuit did.
package provide lithe_verify::monitor_decks 0.1
package require lithe::cmdargs
package require lithe::func
package require lithe::measure
package require lithe::thresholds
package require lithe_verify::vdeck

namespace eval lithe_verify::monitor_decks {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe_verify::vdeck::fill ::lithe_verify::vdeck::g ::lithe_verify::vdeck::check_length
    # the transient's largest step (s): within 0.02% of a 1 ps run's ring
    # period, measured on the ring at 50 C
    variable tstep 2e-12
    # the path decks: the input rises here and falls half later (s); the
    # run ends half after the fall.  Every net's level at the end of each
    # half is measured: a path still moving there is an error, not a value
    variable t_rise 0.1e-9
    variable half 4e-9
}

# A library cell's record, or an error naming the library.
proc lithe_verify::monitor_decks::cell_of {info cellname what} {
    if {![dict exists $info cells $cellname]} {
        lithe_error 6820 "monitor: $what: cell $cellname is not in [dict get $info path]"
    }
    return [dict get $info cells $cellname]
}

# One voltage source per pg_pin name at its voltage_map level; the same
# name at two levels in one deck is an error.
proc lithe_verify::monitor_decks::rails {info cellnames} {
    set lv {}
    foreach c $cellnames {
        dict for {p v} [dict get $info cells $c supplies] {
            if {[dict exists $lv $p] && [dict get $lv $p] != $v} {
                lithe_error 6821 "monitor: [dict get $info path]: pg_pin $p is at [dict get $lv $p] V in one cell and $v V in $c; one deck cannot hold both"
            }
            dict set lv $p $v
        }
    }
    set out {}
    foreach p [lsort [dict keys $lv]] { lappend out "Vrail_$p $p 0 [g [dict get $lv $p]]" }
    return [join $out \n]
}

# The subckt line of an instance: each port of the netlist's subckt in its
# order, a pg_pin on its rail, a pin on its net (conns: pin -> net, a
# constant 1'b0/1'b1 on tie_lo/tie_hi).
proc lithe_verify::monitor_decks::x_line {name info cellname net conns what} {
    set cell [dict get $info cells $cellname]
    set nodes {}
    foreach p [dict get $net ports] {
        if {[dict exists $cell supplies $p]} {
            lappend nodes $p
        } elseif {[dict exists $conns $p]} {
            set n [dict get $conns $p]
            lappend nodes [string map {1'b1 tie_hi 1'b0 tie_lo} $n]
        } elseif {$p in [dict get $cell inputs]} {
            lithe_error 6822 "monitor: $what: input $p of $name ($cellname) is not connected"
        } else {
            # an output nothing reads
            lappend nodes nc_${name}_$p
        }
    }
    return "X$name [join $nodes] [dict get $net subckt]"
}

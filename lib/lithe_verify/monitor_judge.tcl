# The monitor's verdict and growths (report_monitor): the gate path_delay
# on every path, input edge and temperature, the stage each item points at,
# and the growth of the ring and of each path from the reference
# temperature.  Pure arithmetic on the run's figures.
package provide lithe_verify::monitor_judge 0.1
package require lithe::cmdargs
package require lithe_verify::gates

namespace eval lithe_verify::monitor {
    namespace import ::lithe::cmdargs::lithe_error
}

# The path check: every path, input edge and temperature of the run, OpenSTA's
# delay against the transistor-level run's within path_delay; each item
# also names the stage whose delay differs most (the cell a failing path
# points at).  An item without both values fails: coverage is part of
# the verdict.  Adds items {{path edge temp spice sta err ok worst_stage}
# ...}, pass, growth.
proc lithe_verify::monitor::judge {R} {
    set items {}
    set ts [dict get $R time_unit]
    dict for {p P} [dict get $R S paths] {
        foreach t [dict get $R temps] {
            foreach edge {rise fall} {
                set it [dict create path $p edge $edge temp $t spice "" sta "" err "" ok 0 worst_stage {}]
                if {[dict exists $R spice $p $t $edge] && [dict exists $R sta $p $t $edge]} {
                    set sp [dict get $R spice $p $t $edge delay]
                    set st [expr {[sta_delay [dict get $R sta $p $t $edge]] * $ts}]
                    set w [lithe_verify::gates::within $st $sp [dict get $R bound] [dict get $R floor]]
                    dict set it spice $sp
                    dict set it sta $st
                    dict set it err [expr {($st - $sp) / $sp}]
                    dict set it ok [dict get $w ok]
                    dict set it worst_stage [worst_stage [dict get $R spice $p $t $edge stages] \
                        [dict get $R sta $p $t $edge] [dict get $R S paths $p input] $ts]
                }
                lappend items $it
            }
        }
    }
    dict set R items $items
    set pass [expr {[llength $items] > 0}]
    foreach i $items {
        if {![dict get $i ok]} { set pass 0 }
    }
    dict set R pass $pass
    dict set R growth [growth $R]
    return $R
}

# OpenSTA's delay of the path: the arrival at its end less that at its
# input port (the input delay), library units.
proc lithe_verify::monitor::sta_delay {sta_edge} {
    return [expr {[dict get $sta_edge delay] - [lindex [dict get $sta_edge points] 0 2]}]
}

# Per stage: OpenSTA's delay of the stage (the arrival at its output pin
# less the arrival at its input pin on the reported path) against the
# transistor-level stage delay (the same two nets' 50% crossings).  ->
# {inst cell spice sta err} of the stage whose |err| is largest.
proc lithe_verify::monitor::stage_errors {stages sta_edge input ts} {
    # OpenSTA's arrival at each instance's output pin, in path order
    set arr {}
    foreach pt [dict get $sta_edge points] {
        lassign $pt pin e t slew cap cell
        if {[regexp {^([^/]+)/([^/]+)$} $pin -> inst ipin]} {
            dict set arr $inst $ipin [expr {$t * $ts}]
        }
    }
    set out {}
    set prev [expr {[lindex [dict get $sta_edge points] 0 2] * $ts}]
    foreach s $stages {
        set inst [dict get $s inst]
        set sta_out ""
        if {[dict exists $arr $inst]} {
            # the output pin: the instance's last point on the path
            set sta_out [lindex [dict values [dict get $arr $inst]] end]
        }
        if {$sta_out eq ""} {
            lappend out [dict create inst $inst cell [dict get $s cell] spice [dict get $s delay] sta "" err ""]
            continue
        }
        set sd [expr {$sta_out - $prev}]
        set prev $sta_out
        lappend out [dict create inst $inst cell [dict get $s cell] spice [dict get $s delay] sta $sd \
            err [expr {($sd - [dict get $s delay]) / [dict get $s delay]}]]
    }
    return $out
}

proc lithe_verify::monitor::worst_stage {stages sta_edge input ts} {
    set best {}
    foreach e [stage_errors $stages $sta_edge $input $ts] {
        if {[dict get $e err] eq ""} { return $e }
        if {$best eq {} || abs([dict get $e err]) > abs([dict get $best err])} { set best $e }
    }
    return $best
}

# The growth of a value from the reference temperature: (v(T) - v(ref)) /
# v(ref), for every T of temps from ref to the growth's end.  values: dict
# temp -> value (temperatures in any order).  A missing reference is an
# error naming the series.
proc lithe_verify::monitor::growth_of {values ref to what} {
    set rkey ""
    dict for {t v} $values {
        if {$t == $ref} { set rkey $t }
    }
    if {$rkey eq ""} {
        lithe_error 6875 "monitor: $what has no value at [format %g $ref] C, the growth's reference"
    }
    set r [dict get $values $rkey]
    set out {}
    foreach t [lsort -real [dict keys $values]] {
        if {$t < $ref || $t > $to} continue
        dict set out $t [expr {([dict get $values $t] - $r) / $r}]
    }
    return $out
}

# The growths: ring (period), and per path and edge the transistor-level
# delay's and OpenSTA's (where the run holds a library at the reference),
# and gap: ring's growth - the path's (transistor level) per temperature:
# above zero the ring over-predicts the path's growth (guardband wasted),
# below zero it under-predicts it (guardband lost).
proc lithe_verify::monitor::growth {R} {
    set from [dict get $R from]
    set to [dict get $R to]
    set ring {}
    dict for {t f} [dict get $R ring] { dict set ring $t [dict get $f period] }
    set g [dict create ring [growth_of $ring $from $to "the ring's period"] paths {}]
    dict for {p P} [dict get $R S paths] {
        foreach edge {rise fall} {
            set sp {}
            dict for {t f} [dict get $R spice $p] { dict set sp $t [dict get $f $edge delay] }
            dict set g paths $p $edge spice [growth_of $sp $from $to "path $p ($edge)"]
            # OpenSTA's, where the run holds a library at the reference
            set st {}
            set held 0
            foreach t [dict get $R temps] {
                if {![dict exists $R sta $p $t $edge]} continue
                dict set st $t [sta_delay [dict get $R sta $p $t $edge]]
                if {$t == $from} { set held 1 }
            }
            dict set g paths $p $edge sta [expr {$held ? [growth_of $st $from $to "OpenSTA's path $p ($edge)"] : {}}]
            set gap {}
            dict for {t v} [dict get $g paths $p $edge spice] {
                dict set gap $t [expr {[dict get $g ring $t] - $v}]
            }
            dict set g paths $p $edge gap $gap
            # each stage's growth (transistor level): which cells make it
            set stg {}
            set n [llength [dict get $R spice $p $from $edge stages]]
            for {set k 0} {$k < $n} {incr k} {
                set sv {}
                dict for {t f} [dict get $R spice $p] { dict set sv $t [dict get [lindex [dict get $f $edge stages] $k] delay] }
                set s0 [lindex [dict get $R spice $p $from $edge stages] $k]
                lappend stg [dict create inst [dict get $s0 inst] cell [dict get $s0 cell] \
                    growth [growth_of $sv $from $to "stage [dict get $s0 inst] of path $p ($edge)"]]
            }
            dict set g paths $p $edge stages $stg
        }
    }
    return $g
}

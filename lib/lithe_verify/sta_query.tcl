# Ask OpenSTA what it computes from a Liberty for timing arcs at given
# (input transition, load) points, every arc of a library in one run.  Part of the independent verifier: the
# numbers come from OpenSTA's own table lookup and interpolation, not from
# LITHE's Liberty reader, so the two can be compared.
#
# Findings on sta 3.1.0 that shape the script, measured here:
#  - get_property on edges/pins rounds to 6 digits; the edge's
#    arc_delay and the vertex's slew give full precision in seconds.
#  - define_scene must come before set_input_transition/set_load.
#  - the arc's to_edge (^/v) is the output edge, so cell_rise is the arc
#    ending in ^ whatever the unateness; a latch's rising_edge arc is
#    keyed by the enable's edge (^ -> ^ and ^ -> v) and asked the same way.
#  - a latch's D -> Q arcs leave Q's slew to the enable's arcs: their
#    transition is read from their own delay calculation (report_dcalc's).
#  - the output pin's slew is the worst over all arcs into it, so arcs from
#    the cell's other inputs are disabled.
#  - the kit header names a default wire load; the net capacitance is read
#    back at every point and must equal set_load, so none is added.
package provide lithe_verify::sta_query 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::tool

namespace eval lithe_verify::sta_query {
    namespace import ::lithe::cmdargs::lithe_error
    variable run_count 0
}

# The script run inside sta.  Parameters arrive as `set` lines prepended
# to it; results are LITHE_PT lines, problems LITHE_FAIL lines.  One
# instance per query (cell, related pin, output pin), each with ports of its
# own, so that every arc of a library is asked in one run.
set lithe_verify::sta_query::script_body {
proc lithe_fail {msg} {
    puts "LITHE_FAIL $msg"
    exit 1
}
read_liberty $lib_path
set lib_name [get_name [lindex [get_libs *] 0]]
set decls {}
set insts {}
set ports {}
set q 0
foreach query $queries {
    lassign $query cell_name related_pin out_pin points
    if {[get_lib_cells -quiet $lib_name/$cell_name] eq ""} { lithe_fail "cell $cell_name not in $lib_path" }
    set ins {}
    set outs {}
    foreach p [get_lib_pins $lib_name/$cell_name/*] {
        set n [get_name $p]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {
            lithe_fail "pin name '$n' of $cell_name is not a plain identifier"
        }
        if {[get_property $p direction] eq "input"} { lappend ins $n } else { lappend outs $n }
    }
    if {$related_pin ni $ins} { lithe_fail "$related_pin is not an input of $cell_name" }
    if {$out_pin ni $outs} { lithe_fail "$out_pin is not an output of $cell_name" }
    set conns {}
    foreach n $ins  { lappend ports i${q}_$n; lappend decls "  input i${q}_$n;";  lappend conns ".${n}(i${q}_$n)" }
    foreach n $outs { lappend ports o${q}_$n; lappend decls "  output o${q}_$n;"; lappend conns ".${n}(o${q}_$n)" }
    lappend insts "  $cell_name u$q ([join $conns {, }]);"
    set in_pins($q) $ins
    incr q
}
set f [open $verilog_path w]
puts $f "module top ([join $ports {, }]);"
puts $f [join $decls \n]
puts $f [join $insts \n]
puts $f "endmodule"
close $f

read_verilog $verilog_path
link_design top
define_scene lithe -mode default -liberty $lib_path
set scene [sta::find_scene lithe]
set q 0
foreach query $queries {
    lassign $query cell_name related_pin out_pin points
    # the output pin's slew is the worst over all arcs into it: only this one
    foreach n $in_pins($q) {
        if {$n ne $related_pin} {
            set_disable_timing -from $n -to $out_pin [get_cells u$q]
        }
    }
    incr q
}
set q 0
foreach query $queries {
    lassign $query cell_name related_pin out_pin points
    set in_port [get_ports i${q}_$related_pin]
    set out_port [get_ports o${q}_$out_pin]
    set out_net [get_nets o${q}_$out_pin]
    set edges [get_timing_edges -from u$q/$related_pin -to u$q/$out_pin]
    if {$edges eq ""} { lithe_fail "no timing arc $related_pin -> $out_pin in $cell_name" }
    set vertex [lindex [[get_pins u$q/$out_pin] vertices] 0]
    set i 0
    foreach pt $points {
        lassign $pt s c
        set_input_transition $s $in_port
        set_load $c $out_port
        # Worst over arcs ending in each output edge (several with `when`
        # conditions or non_unate), the same worst case the slew reflects.
        set d(^) {}
        set d(v) {}
        set sl(^) {}
        set sl(v) {}
        foreach e $edges {
            # A latch's D -> Q arcs give their output no slew in OpenSTA's
            # delay calculation (Q's slew comes from the enable's arcs);
            # their own table lookup, as report_dcalc shows it, does.
            set dq [expr {[$e role] eq "Latch D to Q"}]
            foreach a [$e timing_arcs] {
                set to [$a to_edge]
                if {$to ni {^ v}} continue
                lappend d($to) [$e arc_delay $a $scene max]
                if {$dq} {
                    if {![regexp -line {^Slew = (\S+)$} [sta::report_delay_calc_cmd $e $a $scene max 12] -> s]} {
                        lithe_fail "no slew in the delay calculation of $cell_name $related_pin -> $out_pin"
                    }
                    lappend sl($to) [sta::time_ui_sta $s]
                }
            }
        }
        if {![llength $d(^)] || ![llength $d(v)]} {
            lithe_fail "arc $related_pin -> $out_pin lacks a rising or falling output"
        }
        foreach to {^ v} rf {rise fall} {
            if {![llength $sl($to)]} { set sl($to) [list [$vertex slew $rf max]] }
        }
        set cap [sta::Net_capacitance $out_net $scene max]
        puts [format "LITHE_PT %d %d %.12g %.12g %.12g %.12g %.12g" $q $i \
            [expr {$cap * 1e12}] \
            [expr {[tcl::mathfunc::max {*}$d(^)] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}$d(v)] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}$sl(^)] * 1e9}] \
            [expr {[tcl::mathfunc::max {*}$sl(v)] * 1e9}]]
        incr i
    }
    incr q
}
puts "LITHE_DONE $q"
}

# lib_values LIB QUERIES: QUERIES a list of {cell related_pin pin points},
# points a list of {slew_ns load_pf}.  Returns, per query, one dict per
# point: slew load cell_rise cell_fall rise_transition fall_transition (ns).
proc lithe_verify::sta_query::lib_values {lib queries} {
    variable script_body
    variable run_count
    if {![file readable $lib]} {
        lithe_error 6202 "sta_query: Liberty $lib is not readable."
    }
    set total 0
    foreach query $queries {
        set points [lindex $query 3]
        if {![llength $points]} {
            lithe_error 6203 "sta_query: no points given for [lrange $query 0 2]."
        }
        foreach pt $points {
            if {[llength $pt] != 2 || ![string is double -strict [lindex $pt 0]]
                || ![string is double -strict [lindex $pt 1]]} {
                lithe_error 6207 "sta_query: point '$pt' is not {slew_ns load_pf}."
            }
        }
        incr total [llength $points]
    }
    set dir [lithe::work::dir verify sta_query [pid]-[incr run_count]]
    set script [file join $dir query.tcl]
    set log [file join $dir sta.log]
    set head [join [list \
        [list set lib_path [file normalize $lib]] \
        [list set queries $queries] \
        [list set verilog_path [file join $dir top.v]]] \n]
    lithe::work::write_atomic $script "$head\n$script_body"
    set rc [lithe::tool::run sta [list -no_init -no_splash -exit $script] $log]
    set text [lithe::tool::read_log $log]
    if {[regexp -line {^LITHE_FAIL (.*)$} $text -> why]} {
        lithe_error 6205 "sta_query: $why (log $log)"
    }
    # Any message from sta means the numbers may not be what was asked for.
    if {[regexp -line {^(Warning|Error).*$} $text line]} {
        lithe_error 6201 "sta_query: sta reported '$line' (log $log)"
    }
    if {$rc || ![regexp -line {^LITHE_DONE (\d+)$} $text -> n] || $n != [llength $queries]} {
        lithe_error 6208 "sta_query: sta run incomplete (exit $rc, [expr {[info exists n] ? "LITHE_DONE $n for [llength $queries] queries" : "no LITHE_DONE line"}]) (log $log)"
    }
    # A clean run prints its LITHE_PT lines and LITHE_DONE, nothing else.
    set num {-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set pt [string map [list N $num] {^LITHE_PT (\d+) (\d+) (N) (N) (N) (N) (N)$}]
    set results {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp $pt $line -> q idx cap rise fall rtr ftr] && $q < [llength $queries]} {
            lappend results $q $idx $cap $rise $fall $rtr $ftr
        } elseif {![regexp {^LITHE_DONE \d+$} $line]} {
            lithe_error 6211 "sta_query: unparsed line '[string range $line 0 120]' (log $log)"
        }
    }
    set out [lrepeat [llength $queries] {}]
    set seen 0
    foreach {q idx cap rise fall rtr ftr} $results {
        set points [lindex $queries $q 3]
        lassign [lindex $points $idx] s c
        if {$idx != [llength [lindex $out $q]] || $idx >= [llength $points]} {
            lithe_error 6209 "sta_query: result lines out of order: LITHE_PT $q $idx after [llength [lindex $out $q]] of the [llength $points] points of query $q (log $log)"
        }
        # No wire load or pin capacitance may add to the requested load.
        if {abs($cap - $c) > 1e-6 * max(abs($c), 1e-6)} {
            lithe_error 6206 "sta_query: load on [lindex $queries $q 2] is $cap pF, not the $c pF set (wire load?) (log $log)"
        }
        lset out $q [concat [lindex $out $q] [list [dict create slew $s load $c cell_rise $rise cell_fall $fall \
            rise_transition $rtr fall_transition $ftr]]]
        incr seen
    }
    if {$seen != $total} {
        lithe_error 6210 "sta_query: $seen of $total points came back (log $log)"
    }
    return $out
}

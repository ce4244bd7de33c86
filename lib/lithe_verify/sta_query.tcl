# Ask OpenSTA what it computes from a Liberty for one timing arc at given
# (input transition, load) points.  Part of the independent verifier: the
# numbers come from OpenSTA's own table lookup and interpolation, not from
# LITHE's Liberty reader, so the two can be compared.
#
# Findings on sta 3.1.0 that shape the script (see also facts.md):
#  - get_property on edges/pins rounds to 6 digits; the edge's
#    arc_delay and the vertex's slew give full precision in seconds.
#  - define_scene must come before set_input_transition/set_load.
#  - the arc's to_edge (^/v) is the output edge, so cell_rise is the arc
#    ending in ^ whatever the unateness.
#  - the output pin's slew is the worst over all arcs into it, so arcs from
#    the cell's other inputs are disabled.
#  - the kit header names a default wire load; the net capacitance is read
#    back at every point and must equal set_load, so none is added.
package provide lithe::sta_query 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe::sta_query {
    namespace import ::lithe::cmdargs::lithe_error
    # The OpenSTA executable; a namespace variable so tests can point
    # elsewhere without a global.
    variable sta_exe sta
    variable run_count 0
}

# The script run inside sta.  Parameters arrive as `set` lines prepended
# to it; results are LITHE_PT lines, problems LITHE_FAIL lines.
set lithe::sta_query::script_body {
proc lithe_fail {msg} {
    puts "LITHE_FAIL $msg"
    exit 1
}
read_liberty $lib_path
set lib_name [get_name [lindex [get_libs *] 0]]
set lcell [get_lib_cells -quiet $lib_name/$cell_name]
if {$lcell eq ""} { lithe_fail "cell $cell_name not in $lib_path" }

# One port per signal pin of the cell so that cells with more inputs link.
set ins {}
set outs {}
foreach p [get_lib_pins $lib_name/$cell_name/*] {
    set n [get_name $p]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $n]} {
        lithe_fail "pin name '$n' of $cell_name is not a plain identifier"
    }
    if {[get_property $p direction] eq "input"} {
        lappend ins $n
    } else {
        lappend outs $n
    }
}
if {$related_pin ni $ins} { lithe_fail "$related_pin is not an input of $cell_name" }
if {$out_pin ni $outs} { lithe_fail "$out_pin is not an output of $cell_name" }
set ports {}
set decls {}
set conns {}
foreach n $ins  { lappend ports i_$n; lappend decls "  input i_$n;";  lappend conns ".${n}(i_$n)" }
foreach n $outs { lappend ports o_$n; lappend decls "  output o_$n;"; lappend conns ".${n}(o_$n)" }
set f [open $verilog_path w]
puts $f "module top ([join $ports {, }]);"
puts $f [join $decls \n]
puts $f "  $cell_name u1 ([join $conns {, }]);"
puts $f "endmodule"
close $f

read_verilog $verilog_path
link_design top
define_scene lithe -mode default -liberty $lib_path
foreach n $ins {
    if {$n ne $related_pin} {
        set_disable_timing -from $n -to $out_pin [get_cells u1]
    }
}
set in_port [get_ports i_$related_pin]
set out_port [get_ports o_$out_pin]
set out_net [get_nets o_$out_pin]
set scene [sta::find_scene lithe]
set edges [get_timing_edges -from u1/$related_pin -to u1/$out_pin]
if {$edges eq ""} { lithe_fail "no timing arc $related_pin -> $out_pin in $cell_name" }
set vertex [lindex [[get_pins u1/$out_pin] vertices] 0]

set i 0
foreach pt $points {
    lassign $pt s c
    set_input_transition $s $in_port
    set_load $c $out_port
    # Worst over arcs ending in each output edge (several with `when`
    # conditions or non_unate), the same worst case the slew reflects.
    set d(^) {}
    set d(v) {}
    foreach e $edges {
        foreach a [$e timing_arcs] {
            set to [$a to_edge]
            if {$to ni {^ v}} continue
            lappend d($to) [$e arc_delay $a $scene max]
        }
    }
    if {![llength $d(^)] || ![llength $d(v)]} {
        lithe_fail "arc $related_pin -> $out_pin lacks a rising or falling output"
    }
    set cap [sta::Net_capacitance $out_net $scene max]
    puts [format "LITHE_PT %d %.12g %.12g %.12g %.12g %.12g" $i \
        [expr {$cap * 1e12}] \
        [expr {[tcl::mathfunc::max {*}$d(^)] * 1e9}] \
        [expr {[tcl::mathfunc::max {*}$d(v)] * 1e9}] \
        [expr {[$vertex slew rise max] * 1e9}] \
        [expr {[$vertex slew fall max] * 1e9}]]
    incr i
}
puts "LITHE_DONE $i"
}

# arc_values LIB CELL RELATED_PIN PIN POINTS
# POINTS: list of {slew_ns load_pf}.  Returns one dict per point:
# slew load cell_rise cell_fall rise_transition fall_transition (ns).
proc lithe::sta_query::arc_values {lib cell related_pin pin points} {
    variable sta_exe
    variable script_body
    variable run_count
    if {![file readable $lib]} {
        lithe_error 6202 "sta_query: Liberty $lib is not readable."
    }
    if {![llength $points]} {
        lithe_error 6203 "sta_query: no points given."
    }
    foreach pt $points {
        if {[llength $pt] != 2 || ![string is double -strict [lindex $pt 0]]
            || ![string is double -strict [lindex $pt 1]]} {
            lithe_error 6207 "sta_query: point '$pt' is not {slew_ns load_pf}."
        }
    }
    set dir [lithe::work::dir verify sta_query [pid]-[incr run_count]]
    set script [file join $dir query.tcl]
    set log [file join $dir sta.log]
    set head [join [list \
        [list set lib_path [file normalize $lib]] \
        [list set cell_name $cell] \
        [list set related_pin $related_pin] \
        [list set out_pin $pin] \
        [list set points $points] \
        [list set verilog_path [file join $dir top.v]]] \n]
    lithe::work::write_atomic $script "$head\n$script_body"

    set rc [catch {exec $sta_exe -no_init -no_splash -exit $script >& $log} msg]
    if {![file exists $log]} {
        lithe_error 6204 "sta_query: cannot run $sta_exe: $msg"
    }
    set text [lithe::work::read_file $log]
    if {[regexp -line {^LITHE_FAIL (.*)$} $text -> why]} {
        lithe_error 6205 "sta_query: $why (log $log)"
    }
    # Any message from sta means the numbers may not be what was asked for.
    if {[regexp -line {^(Warning|Error).*$} $text line]} {
        lithe_error 6201 "sta_query: sta reported '$line' (log $log)"
    }
    if {$rc || ![regexp -line {^LITHE_DONE (\d+)$} $text -> n] || $n != [llength $points]} {
        lithe_error 6208 "sta_query: sta run incomplete (log $log)"
    }

    set out {}
    set i 0
    foreach {- idx cap rise fall rtr ftr} [regexp -all -inline -line \
            {^LITHE_PT (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
        lassign [lindex $points $i] s c
        if {$idx != $i} {
            lithe_error 6209 "sta_query: result lines out of order (log $log)"
        }
        # No wire load or pin capacitance may add to the requested load.
        if {abs($cap - $c) > 1e-6 * max(abs($c), 1e-6)} {
            lithe_error 6206 "sta_query: load on $pin is $cap pF, not the $c pF set (wire load?) (log $log)"
        }
        lappend out [dict create slew $s load $c cell_rise $rise cell_fall $fall \
            rise_transition $rtr fall_transition $ftr]
        incr i
    }
    return $out
}

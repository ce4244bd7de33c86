# OpenSTA's delay of a timed path (report_monitor): the design's Verilog
# and SDC on one library, the path from its input port to its end for each
# input edge, as report_checks prints it (-unconstrained, max, 6 digits),
# with every point's arrival, slew and the net's capacitance.  The numbers
# are OpenSTA's own table lookup and delay calculation.
#
# Measured on sta 3.1.0 here, and shaping the script:
#  - report_checks -unconstrained -to INSTANCE/PIN reports a path that ends
#    at a latch's enable (an internal pin);
#  - side inputs tied by Verilog constants are constants to OpenSTA, so no
#    side arc enters the slews (set_case_analysis would leave them timed);
#  - write_path_spice reads the last word of every X line of its subckt
#    file as a subckt name, so it refuses the kit's netlists and the
#    extracted ones (their devices are X lines ending in w= and l=; Error
#    1605), and it takes one -power net: the path decks are the verifier's
#    own (lithe_verify::monitor_decks).
package provide lithe_verify::sta_path 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::tool

namespace eval lithe_verify::sta_path {
    namespace import ::lithe::cmdargs::lithe_error
    variable run_count 0
}

set lithe_verify::sta_path::script_body {
read_liberty $lib_path
read_verilog $verilog_path
link_design $top
read_sdc $sdc_path
foreach edge {rise fall} {
    puts "LITHE_EDGE $edge"
    report_checks -unconstrained -path_delay max -${edge}_from [get_ports $input] -to $end \
        -fields {slew cap} -digits 6 -format full
}
puts "LITHE_DONE"
}

# The path in one library: lib, the Verilog, top module, SDC, input port,
# end (port or INSTANCE/PIN).  -> dict rise|fall -> {delay D points {{pin
# edge arrival slew cap} ...}} in the library's time and capacitance units
# (cap "" on an input pin: OpenSTA prints a net's on its driver).
proc lithe_verify::sta_path::time_path {lib verilog top sdc input end} {
    variable script_body
    variable run_count
    foreach f [list $lib $verilog $sdc] {
        if {![file readable $f]} {
            lithe_error 6850 "monitor: OpenSTA's input $f is not readable"
        }
    }
    set dir [lithe::work::dir verify sta_path [pid]-[incr run_count]]
    set script [file join $dir path.tcl]
    set log [file join $dir sta.log]
    set head [join [list \
        [list set lib_path [file normalize $lib]] \
        [list set verilog_path [file normalize $verilog]] \
        [list set sdc_path [file normalize $sdc]] \
        [list set top $top] [list set input $input] [list set end $end]] \n]
    lithe::work::write_atomic $script "$head\n$script_body"
    set rc [lithe::tool::run sta [list -no_init -no_splash -exit $script] $log]
    set text [lithe::tool::read_log $log]
    # any message from sta means the numbers may not be those of the design
    if {[regexp -line {^(Warning|Error).*$} $text line]} {
        lithe_error 6851 "monitor: sta on $top with [file tail $lib] reported '$line' (log $log)"
    }
    if {$rc || ![regexp -line {^LITHE_DONE$} $text]} {
        lithe_error 6852 "monitor: sta on $top with [file tail $lib] did not finish (exit $rc) (log $log)"
    }
    return [parse $text $input $end "$top with [file tail $lib] (log $log)"]
}

# report_checks' text -> per edge {delay points}.  Every line of a path
# is read or known; a line that is neither is an error.
proc lithe_verify::sta_path::parse {text input end what} {
    set num {-?\d+\.\d+}
    set out {}
    set edge ""
    foreach line [split $text \n] {
        if {[regexp {^LITHE_EDGE (rise|fall)$} $line -> edge]} {
            dict set out $edge [dict create delay "" points {}]
            continue
        }
        if {$edge eq "" || [string trim $line] eq ""} continue
        set l [string trim $line]
        if {[regexp {^(Startpoint|Endpoint|Path Group|Path Type):} $l]
            || [regexp {^-+$} $l] || [regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $l]
            || $l eq "(Path is unconstrained)" || $l eq "LITHE_DONE"} continue
        if {[regexp "^($num) +($num) +($num) +($num) +(\\^|v) +(\\S+) \\((\\S+)\\)\$" $l -> cap slew d t e pin cell]
            || [regexp "^($num) +($num) +($num) +(\\^|v) +(\\S+) \\((\\S+)\\)\$" $l -> slew d t e pin cell]} {
            if {![info exists cap]} { set cap "" }
            dict with out $edge { lappend points [list $pin $e $t $slew $cap $cell] }
            unset -nocomplain cap
            continue
        }
        if {[regexp "^($num) +($num) +(\\^|v) input external delay\$" $l]} continue
        if {[regexp "^($num) +data arrival time\$" $l -> t]} {
            dict set out $edge delay $t
            continue
        }
        lithe_error 6853 "monitor: sta $what: unparsed line '[string range $l 0 100]'"
    }
    foreach edge {rise fall} {
        if {![dict exists $out $edge] || [dict get $out $edge delay] eq ""} {
            lithe_error 6854 "monitor: sta $what: no path from $input ($edge) to $end"
        }
        set pts [dict get $out $edge points]
        if {[lindex $pts 0 0] ne $input || [lindex $pts end 0] ne $end} {
            lithe_error 6855 "monitor: sta $what: the $edge path runs from [lindex $pts 0 0] to [lindex $pts end 0], not from $input to $end"
        }
        if {abs([lindex $pts end 2] - [dict get $out $edge delay]) > 2e-6} {
            lithe_error 6856 "monitor: sta $what: the $edge path's last arrival [lindex $pts end 2] is not its data arrival time [dict get $out $edge delay]"
        }
    }
    return $out
}

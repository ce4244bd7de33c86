# Trip points and slew derate of a Liberty library header, as one record
# with the same keys and units for the characteriser (which reads the kit's
# header) and the verifier (which reads the written library): fractions of
# VDD, and the derate as a plain factor.
#   in_rise in_fall     input_threshold_pct_rise/_fall
#   out_rise out_fall   output_threshold_pct_rise/_fall
#   lo_rise hi_rise     slew_lower/upper_threshold_pct_rise
#   lo_fall hi_fall     slew_lower/upper_threshold_pct_fall
#   derate              slew_derate_from_library (1.0 when absent)
package provide lithe::thresholds 0.1
package require lithe::cmdargs
package require lithe::liberty

namespace eval lithe::thresholds {
    variable attrs {
        in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
        out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
        lo_rise slew_lower_threshold_pct_rise hi_rise slew_upper_threshold_pct_rise
        lo_fall slew_lower_threshold_pct_fall hi_fall slew_upper_threshold_pct_fall
    }
}

# header: a parsed library group; where: the file, for the message.
proc lithe::thresholds::from_header {header where} {
    variable attrs
    set thr {}
    dict for {k a} $attrs {
        set v [lithe::liberty::attr $header $a]
        if {![string is double -strict $v]} {
            ::lithe::cmdargs::lithe_error 4301 "Liberty $where has no numeric $a in its header"
        }
        dict set thr $k [expr {$v / 100.0}]
    }
    set d [lithe::liberty::attr $header slew_derate_from_library 1.0]
    if {![string is double -strict $d] || $d <= 0} {
        ::lithe::cmdargs::lithe_error 4308 "Liberty $where: slew_derate_from_library '$d' is not a positive number"
    }
    dict set thr derate $d
    return $thr
}

# The full-swing duration (ns) of a linear ramp whose table index is slew
# (ns).  Liberty: the time between the slew trip points is the table value
# times slew_derate_from_library; the ramp spans the whole swing.
proc lithe::thresholds::ramp {thr edge slew} {
    set span [expr {[dict get $thr hi_$edge] - [dict get $thr lo_$edge]}]
    return [expr {$slew * [dict get $thr derate] / $span}]
}

# The output trip levels of an edge as fractions: {first last} in the order
# the edge crosses them.
proc lithe::thresholds::slew_levels {thr edge} {
    if {$edge eq "rise"} {
        return [list [dict get $thr lo_rise] [dict get $thr hi_rise]]
    }
    return [list [dict get $thr hi_fall] [dict get $thr lo_fall]]
}

proc lithe::thresholds::note {thr} {
    set p {apply {{x} {format %g [expr {$x * 100}]}}}
    return [format "delay in %s/%s%% out %s/%s%%, slew rise %s-%s%% fall %s-%s%%, derate %g" \
        [{*}$p [dict get $thr in_rise]] [{*}$p [dict get $thr in_fall]] \
        [{*}$p [dict get $thr out_rise]] [{*}$p [dict get $thr out_fall]] \
        [{*}$p [dict get $thr lo_rise]] [{*}$p [dict get $thr hi_rise]] \
        [{*}$p [dict get $thr lo_fall]] [{*}$p [dict get $thr hi_fall]] \
        [dict get $thr derate]]
}

# What the verifier needs from a written Liberty, read from the file itself:
# units, temperature, trip points, supplies and each timing arc's tables.
# Nothing here comes from the characteriser's state.
package provide lithe::libinfo 0.1
package require lithe::cmdargs
package require lithe::liberty

namespace eval lithe::libinfo {
    namespace import ::lithe::cmdargs::lithe_error
}

# "1ns" -> 1.0 (ns), "1ps" -> 0.001
proc lithe::libinfo::time_scale {lib} {
    set u [lithe::liberty::attr $lib time_unit]
    if {![regexp {^([0-9.]+)(ps|ns|us)$} $u -> n unit]} {
        lithe_error 6001 "library [lindex [dict get $lib args] 0]: time_unit '$u' not understood"
    }
    return [expr {$n * [dict get {ps 0.001 ns 1.0 us 1000.0} $unit]}]
}

# capacitive_load_unit(1, pf) -> 1.0 (pF)
proc lithe::libinfo::cap_scale {lib} {
    lassign [lithe::liberty::cattr $lib capacitive_load_unit] n unit
    set unit [string tolower $unit]
    if {![string is double -strict $n] || ![dict exists {ff 1 pf 1 nf 1} $unit]} {
        lithe_error 6002 "library [lindex [dict get $lib args] 0]: capacitive_load_unit '$n $unit' not understood"
    }
    return [expr {$n * [dict get {ff 0.001 pf 1.0 nf 1000.0} $unit]}]
}

proc lithe::libinfo::read {path} {
    set lib [lithe::liberty::read_file $path]
    set name [lindex [dict get $lib args] 0]
    set oc [lithe::liberty::group $lib operating_conditions [lithe::liberty::attr $lib default_operating_conditions]]
    if {$oc eq {}} { set oc [lithe::liberty::group $lib operating_conditions] }
    set temp [lithe::liberty::attr $oc temperature [lithe::liberty::attr $lib nom_temperature]]
    set vdd [lithe::liberty::attr $oc voltage [lithe::liberty::attr $lib nom_voltage]]
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        lithe_error 6003 "library $name ($path): no temperature or voltage in operating_conditions"
    }
    set thr {}
    foreach {k a} {in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
                   out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
                   lo_rise slew_lower_threshold_pct_rise hi_rise slew_upper_threshold_pct_rise
                   lo_fall slew_lower_threshold_pct_fall hi_fall slew_upper_threshold_pct_fall} {
        set v [lithe::liberty::attr $lib $a]
        if {![string is double -strict $v]} {
            lithe_error 6004 "library $name ($path): $a missing"
        }
        dict set thr $k [expr {$v / 100.0}]
    }
    dict set thr derate [lithe::liberty::attr $lib slew_derate_from_library 1.0]
    set vmap {}
    foreach vm [lithe::liberty::cattrs $lib voltage_map] {
        dict set vmap [lindex $vm 0] [lindex $vm 1]
    }
    set cells {}
    foreach c [lithe::liberty::groups $lib cell] {
        dict set cells [lindex [dict get $c args] 0] [cell_info $c $vmap $path]
    }
    return [dict create path $path name $name lib $lib temp $temp vdd $vdd \
        tscale [time_scale $lib] cscale [cap_scale $lib] thr $thr cells $cells \
        extrapolated [string match "*EXTRAPOLATION*" [lithe::liberty::attr $lib comment]]]
}

proc lithe::libinfo::cell_info {c vmap path} {
    set cname [lindex [dict get $c args] 0]
    set supplies {}
    foreach pg [lithe::liberty::groups $c pg_pin] {
        set p [lindex [dict get $pg args] 0]
        set vn [lithe::liberty::attr $pg voltage_name]
        if {![dict exists $vmap $vn]} {
            lithe_error 6005 "$path: cell $cname pg_pin $p has no voltage_map for '$vn'"
        }
        dict set supplies $p [dict get $vmap $vn]
    }
    set inputs {}
    set arcs {}
    set caps {}
    foreach pin [lithe::liberty::groups $c pin] {
        set pname [lindex [dict get $pin args] 0]
        if {[lithe::liberty::attr $pin direction] eq "input"} {
            lappend inputs $pname
            foreach a {capacitance rise_capacitance fall_capacitance} {
                set v [lithe::liberty::attr $pin $a]
                if {$v eq ""} continue
                if {![string is double -strict $v]} {
                    lithe_error 6006 "$path: cell $cname pin $pname: $a '$v' is not a number"
                }
                dict set caps $pname $a $v
            }
        }
        foreach t [lithe::liberty::groups $pin timing] {
            set arc [dict create pin $pname related_pin [lithe::liberty::attr $t related_pin] \
                timing_sense [lithe::liberty::attr $t timing_sense] when [lithe::liberty::attr $t when]]
            foreach q {cell_rise cell_fall rise_transition fall_transition} {
                set tg [lithe::liberty::group $t $q]
                if {$tg eq {}} continue
                dict set arc index_1 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]]
                dict set arc index_2 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]
                set rows [lithe::liberty::table_values $tg]
                foreach row $rows {
                    foreach v $row {
                        if {![string is double -strict $v]} {
                            lithe_error 6007 "$path: cell $cname pin $pname: $q value '$v' is not a number"
                        }
                    }
                }
                dict set arc tables $q $rows
            }
            lappend arcs $arc
        }
    }
    return [dict create supplies $supplies inputs $inputs arcs $arcs caps $caps]
}

# What the verifier needs from a written Liberty, read from the file itself:
# units, operating condition, trip points, supplies, each output's function
# and each timing arc's when and tables.  Nothing here comes from the
# characteriser's state.
package provide lithe_verify::libinfo 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::work
package require lithe::memo
package require lithe::thresholds

namespace eval lithe_verify::libinfo {
    namespace import ::lithe::cmdargs::lithe_error
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
    # what was read of the last files (a lithe::memo store)
    variable kept {}
}

# -> dict path name lib temp vdd units {time cap} thr cells extrapolated
# What was read is kept for the last few files (lithe::memo).
proc lithe_verify::libinfo::read {path} {
    variable kept
    if {![file readable $path]} { return [read_anew $path] }
    set text [lithe::work::read_file $path]
    if {[lithe::memo::get kept $path $text info]} { return $info }
    return [lithe::memo::put kept $path $text [read_anew $path]]
}

proc lithe_verify::libinfo::read_anew {path} {
    set lib [lithe::liberty::read_file $path]
    set name [lindex [dict get $lib args] 0]
    set oc [lithe::liberty::group $lib operating_conditions [lithe::liberty::attr $lib default_operating_conditions]]
    if {$oc eq {}} { set oc [lithe::liberty::group $lib operating_conditions] }
    set temp [expr {$oc ne {} ? [lithe::liberty::attr $oc temperature [lithe::liberty::attr $lib nom_temperature]] : [lithe::liberty::attr $lib nom_temperature]}]
    set vdd [expr {$oc ne {} ? [lithe::liberty::attr $oc voltage [lithe::liberty::attr $lib nom_voltage]] : [lithe::liberty::attr $lib nom_voltage]}]
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        lithe_error 6003 "library $name ($path): no temperature or voltage in operating_conditions"
    }
    set vmap {}
    foreach vm [lithe::liberty::cattrs $lib voltage_map] {
        dict set vmap [lindex $vm 0] [lindex $vm 1]
    }
    set cells {}
    foreach c [lithe::liberty::groups $lib cell] {
        dict set cells [lindex [dict get $c args] 0] [cell_info $c $vmap $path]
    }
    return [dict create path $path name $name lib $lib temp $temp vdd $vdd \
        units [lithe::liberty::units $lib $path] \
        thr [lithe::thresholds::from_header $lib $path] cells $cells \
        extrapolated [string match "*EXTRAPOLATION*" [lithe::liberty::attr $lib comment]]]
}

# -> dict supplies {pg_pin volts} inputs {pin ...} functions {output func}
#    arcs {{pin related_pin timing_sense when index_1 index_2 tables} ...}
#    caps {pin {attr value}} max_capacitance {output value}
#    constraints {{pin related_pin timing_type related_output_pin index_1
#    index_2 tables ruling} ...}: ruling q -> the table's
#    lithe_ruling_load_rise/_fall as written ("" where it has none)
proc lithe_verify::libinfo::cell_info {c vmap path} {
    variable quantities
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
    set functions {}
    set arcs {}
    set caps {}
    set maxcap {}
    set constraints {}
    set latch {}
    set lg [lithe::liberty::group $c latch]
    if {$lg ne {}} {
        lassign [dict get $lg args] state state_n
        set latch [dict create state $state state_n $state_n \
            data_in [lithe::liberty::attr $lg data_in] enable [lithe::liberty::attr $lg enable]]
    }
    foreach pin [lithe::liberty::groups $c pin] {
        set pname [lindex [dict get $pin args] 0]
        set dir [lithe::liberty::attr $pin direction]
        if {$dir eq "input"} {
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
        if {$dir eq "output"} {
            dict set functions $pname [lithe::liberty::attr $pin function]
            set mc [lithe::liberty::attr $pin max_capacitance]
            if {$mc ne ""} {
                if {![string is double -strict $mc]} {
                    lithe_error 6009 "$path: cell $cname pin $pname: max_capacitance '$mc' is not a number"
                }
                dict set maxcap $pname $mc
            }
        }
        foreach t [lithe::liberty::groups $pin timing] {
            set ttype [lithe::liberty::attr $t timing_type combinational]
            if {[lithe::liberty::group $t rise_constraint] ne {} || [lithe::liberty::group $t fall_constraint] ne {}} {
                set con [dict create pin $pname related_pin [lithe::liberty::attr $t related_pin] \
                    timing_type $ttype related_output_pin [lithe::liberty::attr $t related_output_pin] \
                    index_1 {} index_2 {} tables {} ruling {}]
                foreach q {rise_constraint fall_constraint} {
                    set tg [lithe::liberty::group $t $q]
                    if {$tg eq {}} continue
                    dict set con index_1 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]]
                    dict set con index_2 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]
                    set rows [lithe::liberty::table_values $tg]
                    foreach row $rows {
                        foreach v $row {
                            if {![string is double -strict $v]} {
                                lithe_error 6008 "$path: cell $cname pin $pname: $ttype $q value '$v' is not a number"
                            }
                        }
                    }
                    dict set con tables $q $rows
                    dict set con ruling $q [lithe::liberty::attr $t lithe_ruling_load_[lindex [split $q _] 0]]
                }
                lappend constraints $con
                continue
            }
            set arc [dict create pin $pname related_pin [lithe::liberty::attr $t related_pin] \
                timing_sense [lithe::liberty::attr $t timing_sense] timing_type $ttype \
                when [lithe::liberty::attr $t when] tables {}]
            foreach q $quantities {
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
    return [dict create supplies $supplies inputs $inputs functions $functions arcs $arcs \
        constraints $constraints latch $latch caps $caps max_capacitance $maxcap]
}

proc lithe_verify::libinfo::arc_name {arc} {
    return "[dict get $arc related_pin]->[dict get $arc pin]"
}

# An arc as the report names it: an arc from a latch's enable with its
# timing_type (its tables are keyed by the value the latch takes).
proc lithe_verify::libinfo::arc_label {arc} {
    set t [expr {[dict exists $arc timing_type] ? [dict get $arc timing_type] : ""}]
    return "[arc_name $arc][expr {$t in {"" combinational} ? "" : " ($t)"}]"
}

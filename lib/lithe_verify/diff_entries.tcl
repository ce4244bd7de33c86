# diff_run's reading of one library: every value it holds, each keyed by
# what identifies it whatever the run that made it, as OpenSTA matches two
# arcs: cell, pin, related pin, timing type, `when` as a Boolean function
# (its truth table over the variables it depends on, so "A&!B" and "!B&A" are one),
# table and index point.  Read from the written file alone.
package provide lithe_verify::diff_entries 0.1
package require lithe::cmdargs
package require lithe::liberty
package require lithe::func

namespace eval lithe_verify::diff_entries {
    namespace import ::lithe::cmdargs::lithe_error
    # what a value is: time (the floor in seconds), cap (farads) or area
    # (no floor); every other attribute is not compared
    variable kinds {
        cell_rise time cell_fall time rise_transition time fall_transition time
        rise_constraint time fall_constraint time
        lithe_ruling_load_rise cap lithe_ruling_load_fall cap
        capacitance cap rise_capacitance cap fall_capacitance cap
        max_capacitance cap max_transition time area area
    }
}

# `when` as a Boolean function: the variables it depends on, sorted, and
# its truth table over them (in lithe::func::assignments' order); "" for
# no when.  "A&!B", "!B&A" and "A&!B | A&!B&C" are one key.
proc lithe_verify::diff_entries::when_key {when} {
    if {[string trim $when] eq ""} { return "" }
    set ast [lithe::func::parse $when]
    set names [lsort -unique [lithe::func::vars $ast]]
    set keep {}
    foreach v $names {
        # v matters where flipping it changes the function
        foreach a [lithe::func::assignments $names] {
            if {[dict get $a $v]} continue
            if {[lithe::func::eval $ast $a] != [lithe::func::eval $ast [dict replace $a $v 1]]} {
                lappend keep $v
                break
            }
        }
    }
    set bits ""
    foreach a [lithe::func::assignments $keep] {
        # the variables it does not depend on at 0
        foreach v $names { if {$v ni $keep} { dict set a $v 0 } }
        append bits [lithe::func::eval $ast $a]
    }
    return [list $keep $bits]
}

# One library: dict
#   units   {time s cap F}
#   temp vdd
#   values  key -> value in SI (seconds, farads; area as written)
#   tables  tkey -> {index_1 index_2 when}: every table's indices
#   arcs    akey -> when as written (for the report)
# key {cell pin related_pin timing_type when_key quantity i j}; tkey the
# same without i j; a pin attribute's key {cell pin {} {} {} attr 0 0}, the
# cell's area {cell {} {} {} {} area 0 0}.  Two values under one key are
# error 6901 (a table) or 6906 (an attribute) naming the library, the cell and the key.
proc lithe_verify::diff_entries::read {path} {
    variable kinds
    set lib [lithe::liberty::read_file $path]
    set units [lithe::liberty::units $lib $path]
    set oc [lithe::liberty::group $lib operating_conditions [lithe::liberty::attr $lib default_operating_conditions]]
    set temp [lithe::liberty::attr $oc temperature [lithe::liberty::attr $lib nom_temperature]]
    set vdd [lithe::liberty::attr $oc voltage [lithe::liberty::attr $lib nom_voltage]]
    set scale [dict create time [dict get $units time] cap [dict get $units cap] area 1.0]
    set values {}
    set tables {}
    set whens {}
    foreach c [lithe::liberty::groups $lib cell] {
        set cell [lindex [dict get $c args] 0]
        if {[lithe::liberty::has_attr $c area]} {
            put values $path [list $cell {} {} {} {} area 0 0] [num $path $cell area [lithe::liberty::attr $c area]]
        }
        foreach p [lithe::liberty::groups $c pin] {
            set pin [lindex [dict get $p args] 0]
            foreach a {capacitance rise_capacitance fall_capacitance max_capacitance max_transition} {
                if {[lithe::liberty::has_attr $p $a]} {
                    put values $path [list $cell $pin {} {} {} $a 0 0] \
                        [expr {[num $path $cell "$pin $a" [lithe::liberty::attr $p $a]] * [dict get $scale [dict get $kinds $a]]}]
                }
            }
            foreach t [lithe::liberty::groups $p timing] {
                set rp [lithe::liberty::attr $t related_pin]
                set tt [lithe::liberty::attr $t timing_type combinational]
                set when [lithe::liberty::attr $t when]
                set wk [when_key $when]
                dict set whens [list $cell $pin $rp $tt $wk] $when
                foreach tg [lithe::liberty::groups $t] {
                    set q [dict get $tg type]
                    if {![dict exists $kinds $q] || ![lithe::liberty::has_attr $tg values]} continue
                    set tkey [list $cell $pin $rp $tt $wk $q]
                    if {[dict exists $tables $tkey]} {
                        lithe_error 6901 "diff_run: library $path: cell $cell holds two $q tables of $rp->$pin ($tt[expr {$when ne "" ? ", when $when" : ""}]): one key, two values"
                    }
                    set i1 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]]
                    set i2 [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]
                    dict set tables $tkey [list $i1 $i2 $when]
                    set i 0
                    foreach row [lithe::liberty::table_values $tg] {
                        set j 0
                        foreach v $row {
                            put values $path [concat $tkey $i $j] \
                                [expr {[num $path $cell "$rp->$pin $q" $v] * [dict get $scale [dict get $kinds $q]]}]
                            incr j
                        }
                        incr i
                    }
                }
            }
        }
    }
    return [dict create units $units temp $temp vdd $vdd values $values tables $tables arcs $whens]
}

proc lithe_verify::diff_entries::put {var path key v} {
    upvar 1 $var values
    if {[dict exists $values $key]} {
        lassign $key cell pin rp tt - q i j
        lithe_error 6906 "diff_run: library $path: cell $cell holds two values of [label $key]: one key, two values"
    }
    dict set values $key $v
}

# A value as written: a number, else error 6902 naming the library, cell
# and what it is.
proc lithe_verify::diff_entries::num {path cell what v} {
    if {![string is double -strict $v]} {
        lithe_error 6902 "diff_run: library $path: cell $cell $what: '[string range $v 0 40]' is not a number"
    }
    return $v
}

# What a key names, for reports: "A->Y cell_rise (combinational) [2,3]".
proc lithe_verify::diff_entries::label {key} {
    lassign $key cell pin rp tt wk q i j
    if {$rp eq "" && $pin eq ""} { return $q }
    if {$rp eq ""} { return "$pin $q" }
    return "$rp->$pin $q ($tt) \[$i,$j\]"
}

# The kind of a key's value: time, cap or area.
proc lithe_verify::diff_entries::kind {key} {
    variable kinds
    return [dict get $kinds [lindex $key 5]]
}

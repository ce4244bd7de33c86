# Writing LITHE's Liberty: one library per temperature.  The header (units,
# trip points, derate, table templates, voltage_map) is taken from the kit's
# Liberty header; the cell's structure (pins, pg_pins, function, power
# intent) from the kit's description of the cell; every number in a table,
# and each pin capacitance, from LITHE's own runs.
package provide lithe::libwrite 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::design
package require lithe::tables

namespace eval lithe::libwrite {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe::liberty::fmt_list ::lithe::liberty::fmt_num \
        ::lithe::liberty::quote ::lithe::liberty::emit_item ::lithe::liberty::emit_group
    # Header items not carried over: LITHE characterises no wire loads,
    # power or driver waveforms yet, and writes its own operating point.
    variable drop_groups {wire_load power_lut_template normalized_driver_waveform operating_conditions lu_table_template}
    variable drop_simple {default_wire_load default_wire_load_mode default_operating_conditions
        nom_temperature nom_voltage nom_process}
    # Structural, non-numeric attributes copied from the kit's cell and pins.
    variable cell_attrs {cell_footprint always_on is_isolation_cell is_level_shifter dont_use dont_touch}
    variable pin_attrs {direction function power_down_function related_power_pin related_ground_pin
        clock isolation_cell_enable_pin isolation_cell_data_pin always_on three_state}
}

proc lithe::libwrite::library_name {temp} {
    return "lithe_[lithe::kit::get stdlib]__[lithe::kit::corner_name [lithe::kit::get corner] $temp [lithe::kit::get vdd]]"
}

proc lithe::libwrite::extrapolation_note {temp} {
    return "EXTRAPOLATION: $temp C is at or above 125 C, beyond the temperatures the sky130 models were fitted for; these tables extrapolate the models."
}

# The library attribute that marks an extrapolation: a comment the verifier
# and the reader of the file both see; "" within the models' range.
proc lithe::libwrite::extrapolation_header {temp} {
    if {![lithe::design::extrapolated $temp]} { return "" }
    return "    comment : [quote [extrapolation_note $temp]];\n"
}

# Write one library per characterised temperature into dir; returns paths.
proc lithe::libwrite::write_all {dir} {
    if {![lithe::tables::have]} {
        lithe_error 5101 "write_liberty: nothing characterised yet (run characterize)"
    }
    if {[catch {file mkdir $dir} msg] || ![file isdirectory $dir]} {
        lithe_error 5103 "write_liberty -dir $dir: cannot make the output folder ($msg); the characterised tables are kept in the cache, a rerun with another -dir replays them"
    }
    # every text first: a fault in one library writes none
    set texts {}
    foreach temp [lithe::tables::temps] {
        dict set texts [file join $dir [library_name $temp].lib] [library_text $temp]
    }
    dict for {path text} $texts {
        if {[catch {lithe::work::write_atomic $path $text} msg]} {
            lithe_error 5104 "write_liberty: cannot write $path ($msg)"
        }
    }
    return [dict keys $texts]
}

proc lithe::libwrite::library_text {temp} {
    variable drop_groups
    variable drop_simple
    set kitlib [lithe::kit::get header_lib]
    set h [lithe::liberty::read_header $kitlib]
    set vdd [lithe::kit::get vdd]
    set opname [lithe::kit::corner_name [lithe::kit::get corner] $temp $vdd]
    set name [library_name $temp]
    set cells [lsort [lithe::design::cell_names]]

    set out "/* $name: written by LITHE from its own ngspice runs\n"
    append out " * kit [lithe::kit::get name], corner [lithe::kit::get corner], $temp C, VDD $vdd V\n"
    append out " * header (units, trip points, derate, templates) from [file tail $kitlib]\n"
    if {[lithe::design::extrapolated $temp]} {
        append out " * [extrapolation_note $temp]\n"
    }
    append out " */\n"
    append out "library ([quote $name]) \{\n"
    append out [extrapolation_header $temp]
    # templates the cells use, keyed by name
    set templates {}
    foreach c $cells {
        dict set templates [template_name $c $h] [template_for $c $h]
    }
    set templates_written 0
    foreach it [dict get $h items] {
        lassign $it kind iname
        switch -- $kind {
            simple {
                if {$iname in $drop_simple} continue
                append out [emit_item $it 4]
            }
            complex {
                if {$iname eq "voltage_map"} {
                    lassign [lindex $it 2] vn v
                    set v [expr {$v > 0 ? $vdd : 0.0}]
                    append out "    voltage_map([quote $vn], [fmt_num $v]);\n"
                } else {
                    append out [emit_item $it 4]
                }
            }
            group {
                set g [lindex $it 1]
                set type [dict get $g type]
                if {$type eq "operating_conditions"} {
                    append out "    default_operating_conditions : [quote $opname];\n"
                    append out "    operating_conditions ([quote $opname]) \{\n"
                    append out "        voltage : [fmt_num $vdd];\n"
                    append out "        process : [fmt_num [lithe::liberty::attr $g process 1.0]];\n"
                    append out "        temperature : [fmt_num $temp];\n"
                    append out "        tree_type : [quote [lithe::liberty::attr $g tree_type balanced_tree]];\n"
                    append out "    \}\n"
                    append out "    nom_process : [fmt_num [lithe::liberty::attr $g process 1.0]];\n"
                    append out "    nom_temperature : [fmt_num $temp];\n"
                    append out "    nom_voltage : [fmt_num $vdd];\n"
                    continue
                }
                if {$type eq "lu_table_template" && !$templates_written} {
                    dict for {tn t} $templates { append out $t }
                    set templates_written 1
                }
                if {$type in $drop_groups} continue
                append out [emit_group $g 4]
            }
        }
    }
    foreach c $cells {
        append out [cell_text $c $temp $h]
    }
    append out "\}\n"
    return $out
}

# The kit template a cell's delay tables use (from the kit's cell), and the
# template LITHE writes: the kit's own when the grid has its size, else one
# named like it for the grid's size with the kit's variables.
proc lithe::libwrite::kit_template {cellname h} {
    set tab [lithe::design::kit_delay_table [dict get [lithe::design::cell $cellname] kit]]
    if {$tab ne {}} {
        set tg [lithe::liberty::group $h lu_table_template [lindex [dict get $tab args] 0]]
        if {$tg ne {}} { return $tg }
    }
    lithe_error 5102 "cell $cellname: the kit gives no delay table template to follow"
}

proc lithe::libwrite::template_name {cellname h} {
    set grid [dict get [lithe::design::cell $cellname] grid]
    set kt [kit_template $cellname $h]
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set kn1 [llength [lithe::liberty::numbers [lithe::liberty::cattr $kt index_1]]]
    set kn2 [llength [lithe::liberty::numbers [lithe::liberty::cattr $kt index_2]]]
    set kname [lindex [dict get $kt args] 0]
    if {$n1 == $kn1 && $n2 == $kn2} { return $kname }
    if {[regexp {^(.*_)\d+_\d+$} $kname -> stem]} { return "$stem${n1}_$n2" }
    return "${kname}_${n1}_$n2"
}

proc lithe::libwrite::template_for {cellname h} {
    set grid [dict get [lithe::design::cell $cellname] grid]
    set kt [kit_template $cellname $h]
    set n1 [llength [dict get $grid index_1]]
    set n2 [llength [dict get $grid index_2]]
    set idx1 {}
    for {set i 1} {$i <= $n1} {incr i} { lappend idx1 $i }
    set idx2 {}
    for {set i 1} {$i <= $n2} {incr i} { lappend idx2 $i }
    set out "    lu_table_template ([quote [template_name $cellname $h]]) \{\n"
    append out "        variable_1 : [quote [lithe::liberty::attr $kt variable_1]];\n"
    append out "        variable_2 : [quote [lithe::liberty::attr $kt variable_2]];\n"
    append out "        index_1([quote [join $idx1 {, }]]);\n"
    append out "        index_2([quote [join $idx2 {, }]]);\n"
    append out "    \}\n"
    return $out
}

proc lithe::libwrite::cell_text {cellname temp h} {
    variable cell_attrs
    variable pin_attrs
    set cell [lithe::design::cell $cellname]
    set kc [dict get $cell kit]
    set grid [dict get $cell grid]
    set arcs [dict get $cell arcs]
    set per_arc [lithe::tables::get $cellname $temp]
    set tname [template_name $cellname $h]

    set out "\n    cell ([quote $cellname]) \{\n"
    append out "        area : [fmt_num [dict get $cell area]];\n"
    foreach a $cell_attrs {
        if {[lithe::liberty::has_attr $kc $a]} {
            append out "        $a : [quote [lithe::liberty::attr $kc $a]];\n"
        }
    }
    foreach pg [lithe::liberty::groups $kc pg_pin] {
        append out [emit_group $pg 8]
    }
    foreach pin [lithe::liberty::groups $kc pin] {
        set pname [lindex [dict get $pin args] 0]
        append out "        pin ([quote $pname]) \{\n"
        foreach a $pin_attrs {
            if {[lithe::liberty::has_attr $pin $a]} {
                append out "            $a : [quote [lithe::liberty::attr $pin $a]];\n"
            }
        }
        set dir [lithe::liberty::attr $pin direction]
        if {$dir eq "input"} {
            # capacitance measured on the arcs this pin drives
            set rc {}
            set fc {}
            set ai 0
            foreach arc $arcs {
                if {[dict get $arc related_pin] eq $pname} {
                    lappend rc [dict get $per_arc $ai rise_capacitance]
                    lappend fc [dict get $per_arc $ai fall_capacitance]
                }
                incr ai
            }
            if {[llength $rc]} {
                set r [tcl::mathfunc::max {*}$rc]
                set f [tcl::mathfunc::max {*}$fc]
                append out "            capacitance : [fmt_num [expr {($r + $f) / 2.0}]];\n"
                append out "            rise_capacitance : [fmt_num $r];\n"
                append out "            fall_capacitance : [fmt_num $f];\n"
            }
            set mt [lithe::liberty::attr $h default_max_transition]
            if {$mt ne ""} {
                append out "            max_transition : [fmt_num $mt];\n"
            }
        }
        set timing ""
        set maxtr {}
        set ai 0
        foreach arc $arcs {
            if {[dict get $arc pin] eq $pname} {
                set t [dict get $per_arc $ai]
                append timing "            timing () \{\n"
                append timing "                related_pin : [quote [dict get $arc related_pin]];\n"
                append timing "                timing_sense : [quote [dict get $arc timing_sense]];\n"
                append timing "                timing_type : [quote [dict get $arc timing_type]];\n"
                if {[dict get $arc when] ne ""} {
                    append timing "                when : [quote [dict get $arc when]];\n"
                }
                foreach q {cell_rise rise_transition cell_fall fall_transition} {
                    append timing [table_text $q $tname $grid [dict get $t $q] 16]
                    if {[string match *transition $q]} {
                        foreach row [dict get $t $q] { lappend maxtr {*}$row }
                    }
                }
                append timing "            \}\n"
            }
            incr ai
        }
        if {$timing ne ""} {
            append out "            max_capacitance : [fmt_num [lindex [dict get $grid index_2] end]];\n"
            append out "            max_transition : [fmt_num [tcl::mathfunc::max {*}$maxtr]];\n"
            append out $timing
        }
        append out "        \}\n"
    }
    append out "    \}\n"
    return $out
}

proc lithe::libwrite::table_text {q tname grid rows indent} {
    set pad [string repeat " " $indent]
    set out "$pad$q ([quote $tname]) \{\n"
    append out "$pad    index_1([quote [fmt_list [dict get $grid index_1]]]);\n"
    append out "$pad    index_2([quote [fmt_list [dict get $grid index_2]]]);\n"
    set lines {}
    foreach row $rows { lappend lines [quote [fmt_list $row]] }
    append out "$pad    values([join $lines ", \\\n$pad        "]);\n"
    append out "$pad\}\n"
    return $out
}

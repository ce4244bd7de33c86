# Writing LITHE's Liberty: one library per operating condition of the
# sweep, built as Liberty groups (data) and written through the one emitter
# (lithe::liberty::emit_group).  The header (units, trip points, derate,
# voltage_map) is the kit's; table templates are declared for the tables
# written; each cell's structure (pins, pg_pins, function, power intent)
# is the kit's cell's; every number in a table, and each pin capacitance,
# comes from LITHE's own runs (the procedures' contributions).  Beside the
# libraries, a manifest tells the verifier what it cannot read from them:
# the kit, its models, the netlists and the simulator options.
package provide lithe::libwrite 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::design
package require lithe::tables
package require lithe::cond
package require lithe::char
package require lithe::runner
package require lithe::hash
package require lithe::record
package require lithe::recipe

namespace eval lithe::libwrite {
    namespace import ::lithe::cmdargs::lithe_error
    namespace import ::lithe::liberty::simple ::lithe::liberty::complex \
        ::lithe::liberty::group_item ::lithe::liberty::fmt_num
    # Header items not carried over: LITHE characterises no wire loads,
    # power or driver waveforms yet, writes its own operating point and
    # declares the templates its tables use.
    variable drop_groups {wire_load power_lut_template normalized_driver_waveform operating_conditions lu_table_template}
    variable drop_simple {default_wire_load default_wire_load_mode default_operating_conditions
        nom_temperature nom_voltage nom_process}
    # Structural attributes copied from the kit's cell and pins.
    variable cell_attrs {cell_footprint always_on is_isolation_cell is_level_shifter dont_use dont_touch}
    variable pin_attrs {direction function power_down_function related_power_pin related_ground_pin
        clock isolation_cell_enable_pin isolation_cell_data_pin always_on three_state}
}

proc lithe::libwrite::library_name {kit cond} {
    return "lithe_[dict get $kit stdlib]__[lithe::cond::name $cond]"
}

proc lithe::libwrite::extrapolation_note {cond} {
    return "EXTRAPOLATION: [lithe::cond::temp $cond] C is at or above 125 C, beyond the temperatures the sky130 models were fitted for; these tables extrapolate the models."
}

# Write the library of every condition of the current sweep into dir, and
# the manifest; returns the paths.  Every text is made first: a fault in one
# library writes none.
proc lithe::libwrite::write_all {dir} {
    set kit [lithe::design::kit]
    set conds [lithe::design::conditions]
    set cells [lsort [lithe::design::cell_names]]
    if {![llength $cells]} {
        lithe_error 5101 "write_liberty: no cell is defined"
    }
    set keys {}
    foreach c $cells {
        dict set keys $c [lithe::design::cell_key $c]
        foreach cond $conds {
            if {![lithe::tables::have [dict get $keys $c] $cond]} {
                lithe_error 5105 "write_liberty: cell $c has no tables for [lithe::cond::key $cond] as now defined (kit, arcs, grid, options or sweep changed since characterize, or characterize not run); run characterize"
            }
        }
    }
    if {[catch {file mkdir $dir} msg] || ![file isdirectory $dir]} {
        lithe_error 5103 "write_liberty -dir $dir: cannot make the output folder ($msg); the characterised tables are kept in the cache, a rerun with another -dir replays them"
    }
    set texts {}
    set libs {}
    foreach cond $conds {
        set file [library_name $kit $cond].lib
        dict set texts [file join $dir $file] [library_text $kit $cond $cells $keys]
        dict set libs $file $cond
    }
    set decks {}
    foreach c $cells {
        foreach cond $conds {
            dict set decks $c [lithe::cond::key $cond] [lithe::tables::decks [dict get $keys $c] $cond]
        }
    }
    dict set texts [file join $dir $lithe::record::name] \
        [manifest $kit $cells $libs [lmap c $cells { arc_tables $c [lithe::tables::get [dict get $keys $c] [lindex $conds 0]] }] $decks]
    dict for {path text} $texts {
        if {[catch {lithe::work::write_atomic $path $text} msg]} {
            lithe_error 5104 "write_liberty: cannot write $path ($msg)"
        }
    }
    return [dict keys $texts]
}

# The run record (lithe::record, which says what each field holds): the
# kit, its model files, the simulator, options and recipe, the libraries
# and their conditions, each cell's netlist, grid and arcs with the tables
# written for each (arcs_of: per cell, in the order of cells; every
# library of the run has the same tables, what the verifier holds each to)
# and the decks behind every cell's tables at every condition (decks:
# cell -> condition key -> procedure -> {{id key hit} ...}).
proc lithe::libwrite::manifest {kit cells libs arcs_of decks} {
    set cm {}
    foreach c $cells arcs $arcs_of {
        set cell [lithe::design::cell $c]
        set net [dict get $cell net]
        dict set cm $c [dict create netlist_mode [dict get $net mode] \
            netlist [dict get $net netlist] netlist_sha256 [dict get $net sha256] \
            grid [dict get $cell grid] arcs $arcs]
    }
    return [lithe::record::text [dict create format $lithe::record::format \
        kit [dict create name [dict get $kit name] corner [dict get $kit corner] vdd [dict get $kit vdd] \
            models [dict get $kit models] models_sha256 [lithe::hash::file [dict get $kit models]] \
            header_lib [lithe::kit::shown_path [dict get $kit header_lib]] \
            header_sha256 [lithe::hash::file [dict get $kit header_lib]]] \
        options [lithe::design::options] \
        model_files [lithe::record::model_files [lithe::kit::model_include $kit ""]] \
        simulator [lithe::runner::simulator_version] \
        option_line [lithe::design::option_line] \
        recipe [lithe::recipe::values] \
        libraries $libs cells $cm decks $decks]]
}

# The arcs of a cell's definition with the tables its procedures wrote for
# each (per: the procedures' contributions at one condition): a list of
# {related_pin pin timing_type when tables {quantity {rows columns} ...}};
# an arc nothing was written for has no tables.
proc lithe::libwrite::arc_tables {cellname per} {
    set timings {}
    dict for {p cb} $per {
        if {![dict exists $cb pins]} continue
        dict for {pname items} [dict get $cb pins] {
            foreach it $items {
                if {[lindex $it 0] eq "group" && [dict get [lindex $it 1] type] eq "timing"} {
                    lappend timings $pname [lindex $it 1]
                }
            }
        }
    }
    set out {}
    foreach a [dict get [lithe::design::cell $cellname] arcs] {
        set tables {}
        foreach {pname t} $timings {
            if {$pname ne [dict get $a pin]
                || [lithe::liberty::attr $t related_pin] ne [dict get $a related_pin]
                || [lithe::liberty::attr $t timing_type combinational] ne [dict get $a timing_type]
                || [lithe::liberty::attr $t when] ne [dict get $a when]} continue
            foreach tg [lithe::liberty::groups $t] {
                if {![lithe::liberty::has_attr $tg values]} continue
                set rows [lithe::liberty::table_values $tg]
                dict set tables [dict get $tg type] [list [llength $rows] [llength [lindex $rows 0]]]
            }
        }
        lappend out [dict create related_pin [dict get $a related_pin] pin [dict get $a pin] \
            timing_type [dict get $a timing_type] when [dict get $a when] tables $tables]
    }
    return $out
}

proc lithe::libwrite::library_text {kit cond cells keys} {
    variable drop_groups
    variable drop_simple
    set h [lithe::kit::header $kit]
    set vdd [lithe::cond::vdd $cond]
    set temp [lithe::cond::temp $cond]
    set opname [lithe::cond::name $cond]
    set name [library_name $kit $cond]
    # every procedure's contribution to every cell, and the templates used
    set contrib {}
    set templates {}
    set notes {}
    set defines {}
    foreach c $cells {
        set per [lithe::tables::get [dict get $keys $c] $cond]
        dict set contrib $c $per
        dict for {p cb} $per {
            if {[dict exists $cb templates]} {
                set templates [dict merge $templates [dict get $cb templates]]
            }
            if {[dict exists $cb notes]} {
                foreach n [dict get $cb notes] { if {$n ni $notes} { lappend notes $n } }
            }
            if {[dict exists $cb defines]} {
                foreach d [dict get $cb defines] { if {$d ni $defines} { lappend defines $d } }
            }
        }
    }
    set items {}
    if {[lithe::cond::extrapolated $cond]} {
        lappend items [simple comment [extrapolation_note $cond]]
    }
    set templates_written 0
    foreach it [dict get $h items] {
        lassign $it kind iname
        switch -- $kind {
            simple {
                if {$iname in $drop_simple} continue
                lappend items $it
            }
            complex {
                if {$iname eq "voltage_map"} {
                    lassign [lindex $it 2] vn v
                    lappend items [complex voltage_map $vn [fmt_num [expr {$v > 0 ? $vdd : 0.0}]]]
                } else {
                    lappend items $it
                }
            }
            group {
                set g [lindex $it 1]
                set type [dict get $g type]
                if {$type eq "operating_conditions"} {
                    set process [fmt_num [lithe::liberty::attr $g process 1.0]]
                    lappend items [simple default_operating_conditions $opname] \
                        [group_item operating_conditions [list $opname] [list \
                            [simple voltage [fmt_num $vdd]] [simple process $process] \
                            [simple temperature [fmt_num $temp]] \
                            [simple tree_type [lithe::liberty::attr $g tree_type balanced_tree]]]] \
                        [simple nom_process $process] [simple nom_temperature [fmt_num $temp]] \
                        [simple nom_voltage [fmt_num $vdd]]
                    continue
                }
                if {$type eq "lu_table_template" && !$templates_written} {
                    # the attributes of LITHE's own the cells carry, declared
                    foreach d $defines { lappend items [complex define {*}$d] }
                    dict for {tn tg} $templates { lappend items [list group $tg] }
                    set templates_written 1
                }
                if {$type in $drop_groups} continue
                lappend items $it
            }
        }
    }
    foreach c $cells {
        lappend items [cell_group $kit $c [dict get $contrib $c]]
    }
    set out "/* $name: written by LITHE from its own ngspice runs\n"
    append out " * kit [dict get $kit name], corner [lithe::cond::corner $cond], $temp C, VDD $vdd V\n"
    append out " * header (units, trip points, derate, voltage_map) from [file tail [dict get $kit header_lib]]\n"
    append out " * pin capacitance: charge drawn through the pin while its input ramp lasts, over VDD, averaged over the kit's grid of the cell\n"
    foreach n $notes { append out " * $n\n" }
    if {[lithe::cond::extrapolated $cond]} {
        append out " * [extrapolation_note $cond]\n"
    }
    append out " */\n"
    append out [lithe::liberty::emit_group [dict create type library args [list $name] items $items] 0]
    return $out
}

# A cell: the kit's structure, then each procedure's contribution in the
# registry's order.
proc lithe::libwrite::cell_group {kit cellname per} {
    variable cell_attrs
    variable pin_attrs
    set cell [lithe::design::cell $cellname]
    set kc [dict get $cell kit]
    set items [list [simple area [fmt_num [dict get $cell area]]]]
    foreach a $cell_attrs {
        if {[lithe::liberty::has_attr $kc $a]} {
            lappend items [simple $a [lithe::liberty::attr $kc $a]]
        }
    }
    foreach pg [lithe::liberty::groups $kc pg_pin] {
        lappend items [list group $pg]
    }
    # the state of a sequential cell: the kit's latch group (structure)
    foreach g [lithe::liberty::groups $kc latch] {
        lappend items [list group $g]
    }
    set procs [lithe::char::procedures]
    # output limits: the largest over the procedures' tables
    set limits {}
    foreach p $procs {
        if {![dict exists $per $p limits]} continue
        dict for {pin lim} [dict get $per $p limits] {
            dict for {a v} $lim {
                if {![dict exists $limits $pin $a] || $v > [dict get $limits $pin $a]} {
                    dict set limits $pin $a $v
                }
            }
        }
    }
    foreach p $procs {
        if {[dict exists $per $p cell]} { lappend items {*}[dict get $per $p cell] }
    }
    foreach pin [lithe::liberty::groups $kc pin] {
        set pname [lindex [dict get $pin args] 0]
        set pitems {}
        foreach a $pin_attrs {
            if {[lithe::liberty::has_attr $pin $a]} {
                lappend pitems [simple $a [lithe::liberty::attr $pin $a]]
            }
        }
        # an input's max_transition is the cell's design limit, not a table
        if {[lithe::liberty::attr $pin direction] eq "input" && [lithe::liberty::has_attr $pin max_transition]} {
            lappend pitems [simple max_transition [fmt_num [lithe::liberty::attr $pin max_transition]]]
        }
        if {[dict exists $limits $pname]} {
            foreach a {max_capacitance max_transition} {
                lappend pitems [simple $a [fmt_num [dict get $limits $pname $a]]]
            }
        }
        foreach p $procs {
            if {[dict exists $per $p pins $pname]} { lappend pitems {*}[dict get $per $p pins $pname] }
        }
        lappend items [group_item pin [list $pname] $pitems]
    }
    return [group_item cell [list $cellname] $items]
}

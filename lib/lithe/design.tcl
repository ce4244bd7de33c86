# The definition: kit, cells, arcs, grids, temperatures and simulator
# options, as the user commands set them.  Everything downstream reads it.
package provide lithe::design 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty

namespace eval lithe::design {
    namespace import ::lithe::cmdargs::lithe_error
    variable cells {}
    variable temps {}
    variable options {}
}

proc lithe::design::reset {} {
    variable cells {}
    variable temps {}
    variable options {}
}

proc lithe::design::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        lithe_error 1101 "cell $name is not defined (define_cell first)"
    }
    return [dict get $cells $name]
}

proc lithe::design::cell_names {} {
    variable cells
    return [dict keys $cells]
}

proc lithe::design::set_cell {name d} {
    variable cells
    dict set cells $name $d
}

proc lithe::design::update_cell {name key value} {
    variable cells
    cell $name
    dict set cells $name $key $value
}

proc lithe::design::temps {} {
    variable temps
    if {![llength $temps]} {
        lithe_error 1102 "no temperatures: call set_temperature_sweep first"
    }
    return $temps
}

proc lithe::design::set_temps {list} {
    variable temps [lsort -real -unique $list]
}

proc lithe::design::options {} {
    variable options
    return $options
}

proc lithe::design::set_option {name value} {
    variable options
    dict set options $name $value
}

# The option line of every deck: noinit keeps the log short; the user's
# options follow, so changing one changes every deck and so its cache key.
proc lithe::design::option_line {} {
    set out {noinit}
    dict for {k v} [options] { lappend out "$k=$v" }
    return [join $out]
}

# Temperatures at or above 125 C lie beyond the range the sky130 models were
# fitted for; decks and libraries there are marked as extrapolations.
proc lithe::design::extrapolated {temp} {
    return [expr {$temp >= 125}]
}

# The kit's Liberty description of a cell (pins, pg_pins, function), read
# from the header library for its structure only: never its numbers.
proc lithe::design::kit_cell {name} {
    set g [lithe::liberty::read_cell [lithe::kit::get header_lib] $name]
    if {$g eq {}} {
        lithe_error 1103 "cell $name is not in the kit's Liberty [lithe::kit::get header_lib]"
    }
    return $g
}

# The first delay table (cell_rise) of the kit's description of a cell: its
# grid and template are what -from_kit follows.  {} when there is none.
proc lithe::design::kit_delay_table {kitcell} {
    foreach pin [lithe::liberty::groups $kitcell pin] {
        foreach t [lithe::liberty::groups $pin timing] {
            set tab [lithe::liberty::group $t cell_rise]
            if {$tab ne {}} { return $tab }
        }
    }
    return {}
}

# Cell area from the kit's LEF (SIZE w BY h), the layout's own figure.
proc lithe::design::lef_area {name} {
    set lef [file join [lithe::kit::stdlib_dir] lef [lithe::kit::get stdlib].lef]
    set text [lithe::work::read_file $lef]
    set at [string first "MACRO $name\n" $text]
    if {$at < 0 || ![regexp -start $at {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} {
        lithe_error 1104 "cell $name has no MACRO SIZE in $lef"
    }
    return [expr {$w * $h}]
}

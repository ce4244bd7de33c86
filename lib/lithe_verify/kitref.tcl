# The kit's own description of a cell as the verifier reads it: the kit's
# Liberty at a library's condition, a cell's grid and an arc's tables.
package provide lithe_verify::kitref 0.1
package require lithe::liberty
package require lithe::kit
package require lithe_verify::vdeck
package require lithe_verify::gates

namespace eval lithe_verify::kitref {
    variable quantities {cell_rise cell_fall rise_transition fall_transition}
}

# Whether the kit's tables are the reference at a library's condition: the
# specification's kit conditions, whatever files the kit holds.
proc lithe_verify::kitref::expected {info} {
    return [lithe_verify::gates::kit_condition [dict get $info cond]]
}

# Where the kit's reference library at a library's condition is (whether
# it is there or not).
proc lithe_verify::kitref::path {V info} {
    return [lithe::kit::reference_path [dict get $V kit] [dict get $info cond]]
}

# The kit's reference library at a library's condition, where the
# specification makes the kit the reference and the kit ships it, or "".
proc lithe_verify::kitref::reference {V info} {
    if {![expected $info]} { return "" }
    return [lithe::kit::reference_liberty [dict get $V kit] [dict get $info cond]]
}

# The kit's own grid of a cell, {index_1 index_2} of the first delay table
# of the kit's description of the cell (the manifest's kit), or {}.
proc lithe_verify::kitref::grid {V cellname} {
    set kc [lithe::liberty::read_cell [dict get $V kit header_lib] $cellname]
    if {$kc eq {}} { return {} }
    foreach pin [lithe::liberty::groups $kc pin] {
        foreach t [lithe::liberty::groups $pin timing] {
            set tab [lithe::liberty::group $t cell_rise]
            if {$tab ne {}} {
                return [list [lithe::liberty::numbers [lithe::liberty::cattr $tab index_1]] \
                    [lithe::liberty::numbers [lithe::liberty::cattr $tab index_2]]]
            }
        }
    }
    return {}
}

# The kit's tables for an arc: {{index_1 index_2} {quantity rows ...}}, the
# timing group with delay tables found by related pin and timing_type (and
# when, where the kit has one: the kit's latch D -> Q has none, LITHE's
# when "SLEEP_B" names the phase it was measured in).
proc lithe_verify::kitref::tables {kc arc} {
    variable quantities
    set pin [lithe::liberty::group $kc pin [dict get $arc pin]]
    if {$pin eq {}} { return {{} {}} }
    foreach t [lithe::liberty::groups $pin timing] {
        if {[lithe::liberty::attr $t related_pin] ne [dict get $arc related_pin]} continue
        if {[lithe::liberty::attr $t timing_type combinational] ne [lithe_verify::vdeck::arc_type $arc]} continue
        if {[lithe::liberty::group $t cell_rise] eq {}} continue
        set kw [lithe::liberty::attr $t when]
        if {$kw ne "" && $kw ne [dict get $arc when]} continue
        set out {}
        set grid {}
        foreach q $quantities {
            set tg [lithe::liberty::group $t $q]
            if {$grid eq {}} {
                set grid [list [lithe::liberty::numbers [lithe::liberty::cattr $tg index_1]] \
                               [lithe::liberty::numbers [lithe::liberty::cattr $tg index_2]]]
            }
            dict set out $q [lithe::liberty::table_values $tg]
        }
        return [list $grid $out]
    }
    return {{} {}}
}

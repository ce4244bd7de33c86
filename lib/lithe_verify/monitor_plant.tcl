# A planted run for the monitor's own checks (tests): a copy of a run with
# one cell's tables scaled in every library.
package provide lithe_verify::monitor_plant 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe_verify::manifest
package require lithe_verify::libinfo
package require lithe_verify::plant

namespace eval lithe_verify::monitor {
    namespace import ::lithe::cmdargs::lithe_error
}

# A planted run for the monitor's own checks: a copy of the run in src
# (its manifest and every library, no signed-off folder) in dst with every
# table of quantities of every arc of cellname scaled by factor, in every
# library.  -> dst.
proc lithe_verify::monitor::plant_scaled {src dst cellname factor {quantities {cell_rise cell_fall}}} {
    set M [lithe_verify::manifest::read $src]
    file mkdir $dst
    file copy -force [file join $src manifest.dict] [file join $dst manifest.dict]
    dict for {file cond} [dict get $M libraries] {
        set info [lithe_verify::libinfo::read [file join $src $file]]
        set text [lithe::work::read_file [file join $src $file]]
        if {![dict exists $info cells $cellname]} {
            lithe_error 6876 "monitor: plant: cell $cellname is not in $file"
        }
        set n [llength [dict get $info cells $cellname arcs]]
        for {set ai 0} {$ai < $n} {incr ai} {
            foreach q $quantities {
                set r [lithe_verify::plant::arc_range $text $info $cellname $ai]
                set text [lithe_verify::plant::edit_table $text $r $q \
                    [list rows "lmap row \$rows {lmap v \$row {expr {\$v * $factor}}}"]]
            }
        }
        lithe::work::write_atomic [file join $dst $file] $text
    }
    return $dst
}

# The output pull-up of a cell, read from its transistor netlist: every
# path of pfets from the output to a supply, each position of a path the
# devices in parallel between the same two nets under the same gate (the
# fingers of one transistor).  What it gives:
#   single_finger  every position of every path one device: the class of
#                  cells whose rise tables the specification bounds apart
#                  (the kit's tables give these devices a drive of their
#                  own; doc/kit-agreement.md)
#   drive          the pull-up's width and height for an output rise with
#                  the side inputs held: what the drive per micron of a
#                  heavy-load rise_transition slope is taken against
package provide lithe::pullup 0.1
package require lithe::cmdargs
package require lithe::devices
package require lithe::liberty

namespace eval lithe::pullup {
    namespace import ::lithe::cmdargs::lithe_error
}

# The pull-up paths of devs from net out to any net of supplies: a list of
# paths, each a list of positions from the output, each a dict gate, from,
# to, fingers (devices times m) and width (um, all fingers).  Error 3111
# when no pfet reaches the output.
proc lithe::pullup::paths {devs out supplies {where ""}} {
    set ps [lmap d $devs { expr {[lithe::devices::is_p $d] ? $d : [continue]} }]
    set paths [walk $ps $out $supplies {}]
    if {![llength $paths]} {
        lithe_error 3111 "$where: no pfet joins output $out to a supply ([join $supplies {, }])"
    }
    return $paths
}

proc lithe::pullup::walk {ps net supplies seen} {
    # the positions leaving net: devices grouped by gate and far net
    set groups {}
    foreach d $ps {
        foreach {a b} {d s s d} {
            if {[dict get $d $a] ne $net} continue
            set far [dict get $d $b]
            if {$far in $seen || $far eq $net} continue
            set k [list [dict get $d g] $far]
            dict lappend groups $k $d
        }
    }
    set out {}
    dict for {k ds} $groups {
        lassign $k g far
        set fingers 0
        set width 0.0
        foreach d $ds {
            set m [dict get $d m]
            set fingers [expr {$fingers + $m}]
            set width [expr {$width + $m * [dict get $d w]}]
        }
        set pos [dict create gate $g from $net to $far fingers [expr {round($fingers)}] width $width]
        if {$far in $supplies} {
            lappend out [list $pos]
        } else {
            foreach rest [walk $ps $far $supplies [concat $seen [list $net]]] {
                lappend out [concat [list $pos] $rest]
            }
        }
    }
    return $out
}

# 1 when every position of every path is one device (no fingers in
# parallel, m = 1).
proc lithe::pullup::single_finger {paths} {
    foreach p $paths {
        foreach pos $p {
            if {[dict get $pos fingers] != 1} { return 0 }
        }
    }
    return 1
}

# The pull-up that drives an output rise with side inputs held (pin ->
# 0|1): the paths no position of which is gated by a side input held at 1
# (a pfet off).  -> dict width (um, the output position's fingers over
# those paths), height (positions per path; error 3112 when they differ)
# and paths.
proc lithe::pullup::drive {paths side {where ""}} {
    set on {}
    foreach p $paths {
        set off 0
        foreach pos $p {
            set g [dict get $pos gate]
            if {[dict exists $side $g] && [dict get $side $g]} { set off 1 }
        }
        if {!$off} { lappend on $p }
    }
    if {![llength $on]} {
        lithe_error 3112 "$where: every pull-up path is off with the side inputs [list $side]"
    }
    set heights [lsort -unique [lmap p $on { llength $p }]]
    if {[llength $heights] != 1} {
        lithe_error 3115 "$where: pull-up paths of different heights ($heights) conduct together"
    }
    set width 0.0
    foreach p $on { set width [expr {$width + [dict get [lindex $p 0] width]}] }
    return [dict create width $width height $heights paths $on]
}

# The slope of a transition table at its heaviest loads, at its first
# (fastest) input transition: (t[n] - t[n-1]) / (C[n] - C[n-1]), in the
# table's time per capacitance unit.  rows, loads: the table's values and
# index_2.
proc lithe::pullup::heavy_slope {rows loads} {
    set r [lindex $rows 0]
    set n [expr {[llength $loads] - 1}]
    return [expr {([lindex $r $n] - [lindex $r $n-1]) / ([lindex $loads $n] - [lindex $loads $n-1])}]
}

# The pull-up paths of output pin of a kit cell, to any of its power pins
# (pg_type primary_power or backup_power in the kit's Liberty).
proc lithe::pullup::of_kit_cell {kit cell pin} {
    set kc [lithe::liberty::read_cell [dict get $kit header_lib] $cell]
    if {$kc eq {}} {
        lithe_error 3113 "cell $cell is not in the kit's Liberty [dict get $kit header_lib]"
    }
    set supplies {}
    foreach pg [lithe::liberty::groups $kc pg_pin] {
        if {[lithe::liberty::attr $pg pg_type] in {primary_power backup_power}} {
            lappend supplies [lindex [dict get $pg args] 0]
        }
    }
    return [paths [lithe::devices::of_kit_cell $kit $cell] $pin $supplies "cell $cell"]
}

# The drive per micron of the pull-up behind an arc's output rise in a
# Liberty file: the heavy-load slope of its rise_transition table times the
# pull-up's width with the side inputs held (pin -> 0|1).  -> dict slope
# (time per capacitance unit), width (um), height, drive (slope x width),
# loads (the two loads of the slope).  Error 3114 when the library has no
# such timing group.
proc lithe::pullup::drive_per_micron {kit lib cell related pin side} {
    set d [drive [of_kit_cell $kit $cell $pin] $side "cell $cell"]
    set c [lithe::liberty::read_cell $lib $cell]
    set g {}
    if {$c ne {}} {
        foreach t [lithe::liberty::groups [lithe::liberty::group $c pin $pin] timing] {
            if {[lithe::liberty::attr $t related_pin] eq $related} {
                set g [lithe::liberty::group $t rise_transition]
                break
            }
        }
    }
    if {$g eq {}} {
        lithe_error 3114 "Liberty $lib: cell $cell has no rise_transition for $related->$pin"
    }
    set loads [lithe::liberty::numbers [lithe::liberty::cattr $g index_2]]
    set s [heavy_slope [lithe::liberty::table_values $g] $loads]
    return [dict create slope $s width [dict get $d width] height [dict get $d height] \
        drive [expr {$s * [dict get $d width]}] loads [lrange $loads end-1 end]]
}

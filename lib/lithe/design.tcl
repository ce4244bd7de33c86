# The definition: kit, cells, arcs, grids, temperatures and simulator
# options, as the user commands set them.  Everything downstream reads it;
# the operating conditions of a run are made here, once per sweep point.
package provide lithe::design 0.1
package require lithe::cmdargs
package require lithe::kit
package require lithe::liberty
package require lithe::cond
package require lithe::func
package require lithe::hash

namespace eval lithe::design {
    namespace import ::lithe::cmdargs::lithe_error
    variable kit {}
    variable cells {}
    variable temps {}
    variable options {}
}

proc lithe::design::reset {} {
    variable kit {}
    variable cells {}
    variable temps {}
    variable options {}
}

proc lithe::design::set_kit {k} {
    variable kit $k
}

proc lithe::design::kit {} {
    variable kit
    if {$kit eq {}} {
        lithe_error 2004 "no kit selected: call set_kit first"
    }
    return $kit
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

# The operating conditions of the sweep: one {corner vdd temp} record per
# temperature, at the kit's corner and VDD.
proc lithe::design::conditions {} {
    set k [kit]
    return [lmap t [temps] { lithe::cond::make [dict get $k corner] [dict get $k vdd] $t }]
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

# What decides the tables of one cell: the kit's models, corner and VDD, the
# options, the netlist (by content), the arcs and the grid.  Results are
# stored under its hash, so tables made for another definition are never
# written for this one.
proc lithe::design::cell_key {name} {
    set k [kit]
    set c [cell $name]
    if {![dict exists $c grid]} {
        lithe_error 4306 "cell $name has no grid: set_grid first"
    }
    return [lithe::hash::text [list \
        [dict get $k name] [dict get $k models] [lithe::hash::file [dict get $k models]] \
        [dict get $k corner] [dict get $k vdd] [options] \
        $name [dict get $c net mode] [dict get $c net sha256] \
        [dict get $c arcs] [dict get $c grid]]]
}

# The kit's Liberty description of a cell (pins, pg_pins, function), read
# from the header library for its structure only: never its numbers.
proc lithe::design::kit_cell {k name} {
    set g [lithe::liberty::read_cell [dict get $k header_lib] $name]
    if {$g eq {}} {
        lithe_error 1103 "cell $name is not in the kit's Liberty [dict get $k header_lib]"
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
proc lithe::design::lef_area {k name} {
    set lef [file join [lithe::kit::stdlib_dir $k] lef [dict get $k stdlib].lef]
    set text [lithe::work::read_file $lef]
    set at [string first "MACRO $name\n" $text]
    if {$at < 0 || ![regexp -start $at {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} {
        lithe_error 1104 "cell $name has no MACRO SIZE in $lef"
    }
    return [expr {$w * $h}]
}

# Pins of a kit cell by direction, in the kit's order.
proc lithe::design::pins {kitcell direction} {
    set out {}
    foreach p [lithe::liberty::groups $kitcell pin] {
        if {[lithe::liberty::attr $p direction] eq $direction} {
            lappend out [lindex [dict get $p args] 0]
        }
    }
    return $out
}

# Refine a sorted index list: n points inserted into every interval, or,
# n a list of counts (one per interval, as set_grid checks it), n_i into
# interval i; geometric (the kit's indices are geometric), arithmetic
# where an end is 0.
proc lithe::design::refine {indices n} {
    if {[llength $n] > 1} {
        set counts $n
    } else {
        if {$n <= 0 || [llength $indices] < 2} { return $indices }
        set counts [lrepeat [expr {[llength $indices] - 1}] $n]
    }
    set out [list [lindex $indices 0]]
    foreach a [lrange $indices 0 end-1] b [lrange $indices 1 end] n $counts {
        for {set k 1} {$k <= $n} {incr k} {
            set f [expr {double($k) / ($n + 1)}]
            if {$a > 0 && $b > 0} {
                lappend out [format %.7g [expr {$a * pow($b / double($a), $f)}]]
            } else {
                lappend out [format %.7g [expr {$a + ($b - $a) * $f}]]
            }
        }
        lappend out $b
    }
    return $out
}

# The kit cell's latch group: dict state state_n data_in enable, or {}.
proc lithe::design::latch {kitcell} {
    set g [lithe::liberty::group $kitcell latch]
    if {$g eq {}} { return {} }
    lassign [dict get $g args] state state_n
    return [dict create state $state state_n $state_n \
        data_in [lithe::liberty::attr $g data_in] enable [lithe::liberty::attr $g enable]]
}

# The function of an output as its inputs see it.  A latch's state
# variables stand for what they hold while the latch is transparent
# (enable & data_in, enable & !data_in): the Boolean difference then finds
# the data path open exactly while the enable is active, and the arcs and
# side states of the combinational code follow unchanged.
proc lithe::design::output_function {kitcell pin} {
    set func [lithe::liberty::attr [lithe::liberty::group $kitcell pin $pin] function]
    set l [latch $kitcell]
    if {$func eq "" || $l eq {}} { return $func }
    set en [dict get $l enable]
    set d [dict get $l data_in]
    return [string map [list \
        @S@ "(($en)&($d))" @N@ "(($en)&!($d))"] \
        [regsub -all "\\m[dict get $l state_n]\\M" \
            [regsub -all "\\m[dict get $l state]\\M" $func @S@] @N@]]
}

# The latch's enable as one pin and its active level: {pin 1} for "G",
# {pin 0} for "!G"; an enable of several pins is an error naming the cell.
proc lithe::design::enable_level {cellname kitcell} {
    set en [dict get [latch $kitcell] enable]
    set ast [lithe::func::parse $en]
    if {[lindex $ast 0] eq "var"} { return [list [lindex $ast 1] 1] }
    if {[lindex $ast 0] eq "not" && [lindex $ast 1 0] eq "var"} { return [list [lindex $ast 1 1] 0] }
    lithe_error 1308 "cell $cellname: the latch's enable \"$en\" is not a single pin; LITHE times latches enabled by one pin"
}

# The latch's pins: dict data_in enable active (1 for an enable active
# high) output (the pin whose function holds the state, "" if none); the
# kit cell must have a latch group.
proc lithe::design::latch_pins {cellname kitcell} {
    set l [latch $kitcell]
    lassign [enable_level $cellname $kitcell] en active
    set output {}
    foreach o [pins $kitcell output] {
        set f [lithe::liberty::attr [lithe::liberty::group $kitcell pin $o] function]
        if {[regexp "\\m[dict get $l state]\\M|\\m[dict get $l state_n]\\M" $f]} { set output $o; break }
    }
    return [dict create data_in [dict get $l data_in] enable $en active $active output $output]
}

# A sequential arc of a latch cell, checked against the kit's latch group:
#   rising_edge/falling_edge  enable -> output, on the edge that opens it
#   setup_*/hold_*            data_in against the edge that closes it
#   min_pulse_width           the enable's active pulse
# Completed with the latch's pins: data_in, enable, active (1 for an
# enable active high), output (the pin whose function holds the state).
proc lithe::design::make_seq_arc {cellname kitcell related_pin pin type} {
    set name "$related_pin->$pin"
    set l [latch $kitcell]
    if {$l eq {}} {
        lithe_error 1309 "define_arc $cellname $name -timing_type $type: the kit's Liberty gives the cell no latch group; $type arcs need one"
    }
    set lp [latch_pins $cellname $kitcell]
    set en [dict get $lp enable]
    set active [dict get $lp active]
    set output [dict get $lp output]
    set open [expr {$active ? "rising" : "falling"}]
    set close [expr {$active ? "falling" : "rising"}]
    set d [dict get $l data_in]
    switch -glob -- $type {
        *_edge {
            set want [list $en $output ${open}_edge]
            set sense non_unate
        }
        setup_* - hold_* {
            set want [list $en $d [lindex [split $type _] 0]_$close]
            set sense ""
        }
        min_pulse_width {
            set want [list $en $en min_pulse_width]
            set sense ""
        }
    }
    if {[list $related_pin $pin $type] ne $want} {
        lithe_error 1310 "define_arc $cellname $name -timing_type $type: the latch (data_in $d, enable [dict get $l enable], output $output) opens on the enable's $open edge and closes on its $close edge; this arc type is -related_pin [lindex $want 0] -pin [lindex $want 1] -timing_type [lindex $want 2]"
    }
    return [dict create related_pin $related_pin pin $pin timing_sense $sense \
        timing_type $type when "" side {} \
        latch [dict create data_in $d enable $en active $active output $output]]
}

# The arcs of a cell definition whose timing_type is among types.
proc lithe::design::arcs_of {def types} {
    set out {}
    foreach a [dict get $def arcs] {
        if {[dict get $a timing_type] in $types} { lappend out $a }
    }
    return $out
}

# An arc of a combinational cell, checked against the cell's function and
# completed: side is the level (0/1) of every other input.  when, when
# given, fixes side inputs; the rest take the first non-masking state of the
# Boolean difference.  A when under which the arc is masked, or a timing
# sense the function contradicts, is an error naming cell and arc.
proc lithe::design::make_arc {cellname kitcell related_pin pin sense when} {
    set name "$related_pin->$pin"
    set inputs [pins $kitcell input]
    set func [output_function $kitcell $pin]
    if {$func eq ""} {
        lithe_error 1304 "define_arc $cellname $name: output $pin has no function in the kit's Liberty"
    }
    set given {}
    if {$when ne ""} {
        set given [lithe::func::when_parse $when]
        dict for {p v} $given {
            if {$p ni $inputs || $p eq $related_pin} {
                lithe_error 1305 "define_arc $cellname $name -when \"$when\": $p is not a side input of the arc (side inputs: [join [lsearch -all -inline -not -exact $inputs $related_pin] {, }])"
            }
        }
    }
    set states [lithe::func::sensitizing $func $related_pin $inputs]
    set side {}
    foreach s $states {
        set ok 1
        dict for {p v} $given {
            if {[dict get $s $p] != $v} { set ok 0; break }
        }
        if {$ok} { set side $s; break }
    }
    if {![llength $states] || ($side eq {} && [llength $inputs] > 1)} {
        lithe_error 1306 "define_arc $cellname $name[expr {$when ne "" ? " -when \"$when\"" : ""}]: the arc is masked: $pin = $func does not depend on $related_pin[expr {$when ne "" ? " when $when" : ""}]"
    }
    set found [lithe::func::sense_under $func $related_pin $side]
    if {$sense eq ""} {
        set sense $found
    } elseif {$sense ne $found} {
        lithe_error 1307 "define_arc $cellname $name -timing_sense $sense: the function $pin = $func is $found in $related_pin[expr {[dict size $side] ? " with [lithe::func::when_string $side]" : ""}]"
    }
    # the written when: the full side state, when the user named one
    set w [expr {$when ne "" ? [lithe::func::when_string $side] : ""}]
    return [dict create related_pin $related_pin pin $pin timing_sense $sense \
        timing_type combinational when $w side $side]
}

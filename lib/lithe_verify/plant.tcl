# Planted faults: copies of a written library with one deliberate change
# each, as text edits confined to one arc's tables or one pin's
# capacitance.  Some lie far past the verifier's tolerances (a swapped
# edge), some just past them and some just inside, so that a check that
# cannot see a small fault, or that reports faults where none were planted,
# shows up.
package provide lithe::plant 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe::plant {
    namespace import ::lithe::cmdargs::lithe_error
}

# The range {start end} of the first group matching re (a regexp ending at
# the group's opening brace) inside text[from..to], end at its closing brace.
proc lithe::plant::block {text re from to} {
    if {![regexp -start $from -indices $re $text m] || [lindex $m 1] > $to} {
        return {}
    }
    set depth 0
    for {set i [lindex $m 1]} {$i <= $to} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [list [lindex $m 0] $i] } }
        }
    }
    return {}
}

proc lithe::plant::name_re {kind name} {
    return "(?:^|\\W)$kind\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
}

# The range of arc number ai of a cell (libinfo's order: by pin, then by
# timing group within the pin).
proc lithe::plant::arc_range {text info cellname ai} {
    set arcs [dict get $info cells $cellname arcs]
    set arc [lindex $arcs $ai]
    set k 0
    for {set i 0} {$i < $ai} {incr i} {
        if {[dict get [lindex $arcs $i] pin] eq [dict get $arc pin]} { incr k }
    }
    set c [block $text [name_re cell $cellname] 0 [string length $text]]
    set p [block $text [name_re pin [dict get $arc pin]] {*}$c]
    set from [lindex $p 0]
    for {set i 0} {$i <= $k} {incr i} {
        set t [block $text {timing\s*\(\s*\)\s*\{} $from [lindex $p 1]]
        if {$t eq {}} { lithe_error 6301 "plant: arc $ai of $cellname not found" }
        set from [expr {[lindex $t 1] + 1}]
    }
    return $t
}

# Replace the values of table q in range r with script applied to its rows
# (a lambda taking the rows, returning rows).
proc lithe::plant::edit_table {text r q lambda} {
    set t [block $text "(?:^|\\W)$q\\s*\\(\[^)\]*\\)\\s*\\\{" {*}$r]
    if {$t eq {}} { lithe_error 6302 "plant: no $q table in the arc" }
    if {![regexp -start [lindex $t 0] -indices {values\s*\(([^)]*)\)} $text m inner] || [lindex $m 1] > [lindex $t 1]} {
        lithe_error 6303 "plant: $q has no values"
    }
    set rows {}
    foreach s [regexp -all -inline {"[^"]*"} [string range $text {*}$inner]] {
        lappend rows [lmap v [split [string trim $s {"}] ,] {string trim $v}]
    }
    set rows [apply $lambda $rows]
    set quoted [lmap row $rows {format {"%s"} [join [lmap v $row {format %.10f $v}] {, }]}]
    return [string replace $text {*}$inner [join $quoted ", \\\n            "]]
}

# Swap the cell_rise and cell_fall tables of one arc: rename both headers.
proc lithe::plant::swap_tables {text r} {
    set body [string range $text {*}$r]
    set body [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $body]
    return [string replace $text {*}$r $body]
}

# Set one attribute of an input pin of a cell to value.
proc lithe::plant::set_pin_attr {text cellname pin attr value} {
    set c [block $text [name_re cell $cellname] 0 [string length $text]]
    set p [block $text [name_re pin $pin] {*}$c]
    if {![regexp -start [lindex $p 0] -indices "\\s$attr\\s*:\\s*(\[^;\]+);" $text m v] || [lindex $m 1] > [lindex $p 1]} {
        lithe_error 6304 "plant: pin $pin of $cellname has no $attr"
    }
    return [string replace $text {*}$v [format %.10f $value]]
}

# The faults planted in a copy of the library info describes, on its first
# cell's first arc and that arc's related pin.  entry_bound/floor and
# cap_bound are the verifier's tolerances: 'near' faults move a value by
# 1.5 times the allowed error, 'inside' faults by half of it.
# Each: name, what, text, target ({entry|midpoint cell ai quantities} or
# {cap cell pin attr}), expect (caught | clean).
proc lithe::plant::faults {info entry_bound floor cap_bound} {
    set text [lithe::work::read_file [dict get $info path]]
    set cellname [lindex [dict keys [dict get $info cells]] 0]
    set arc [lindex [dict get $info cells $cellname arcs] 0]
    set r [arc_range $text $info $cellname 0]
    set out {}
    lappend out [dict create name swap what "cell_rise and cell_fall swapped on $cellname [dict get $arc related_pin]->[dict get $arc pin]" \
        text [swap_tables $text $r] target [list $cellname 0 {cell_rise cell_fall}] expect caught]
    # one entry near the far corner of fall_transition, where values are large
    set rows [dict get $arc tables fall_transition]
    set i [expr {max([llength $rows] - 2, 0)}]
    set j [expr {max([llength [lindex $rows 0]] - 2, 0)}]
    set v [lindex $rows $i $j]
    set allowed [expr {max($entry_bound * abs($v), $floor)}]
    foreach {name k expect} {near_entry 1.5 caught inside_entry 0.5 clean} {
        set nv [expr {$v + $k * $allowed}]
        lappend out [dict create name $name \
            what "fall_transition ($i,$j) of $cellname [dict get $arc related_pin]->[dict get $arc pin]: $v -> [format %.6g $nv] ns ($k x the allowed error)" \
            text [edit_table $text $r fall_transition [list rows [list lset rows $i $j $nv]]] \
            target [list $cellname 0 fall_transition] expect $expect]
    }
    set pin [dict get $arc related_pin]
    set c [dict get $info cells $cellname caps $pin rise_capacitance]
    foreach {name k expect} {near_cap 1.5 caught inside_cap 0.5 clean} {
        set nv [expr {$c * (1 + $k * $cap_bound)}]
        lappend out [dict create name $name \
            what "rise_capacitance of $cellname pin $pin: $c -> [format %.6g $nv] pF ($k x the allowed error)" \
            text [set_pin_attr $text $cellname $pin rise_capacitance $nv] \
            target [list $cellname $pin rise_capacitance] expect $expect]
    }
    return $out
}

# Whether a failure key (see lithe::verify::fail_keys) lies on the fault's
# target: the planted arc and quantity, or the planted pin attribute.
proc lithe::plant::on_target {p key} {
    lassign [dict get $p target] cellname where what
    lassign $key check kcell kwhere kq
    if {$kcell ne $cellname || $kwhere ne $where} { return 0 }
    return [expr {$kq in $what}]
}

# Planted faults: copies of a written library with one deliberate change
# each, as text edits confined to one arc's timing group or one pin.  The
# checks plant their own (each check's faults step, in checks/); this is
# what they share: finding a group in the text, editing a table, a pin's
# attribute or a sense, one entry moved by a multiple of its tolerance, and
# whether a failure lies on a fault's target.  A fault is a dict: name,
# what, text, target ({arc CELL AI QUANTITIES ?TAGS?}, {arc CELL ARC
# QUANTITIES ?TAGS?} for a constraint arc, or {pin CELL PIN ATTRS}), expect
# (caught|clean), info (the library planted in), check (the check that
# planted it) and, for the specification's four faults that go to
# different cells, claims (the cell it takes).
package provide lithe_verify::plant 0.1
package require lithe::cmdargs
package require lithe::work

namespace eval lithe_verify::plant {
    namespace import ::lithe::cmdargs::lithe_error
}

# The range {start end} of the first group matching re (a regexp ending at
# the group's opening brace) inside text[from..to], end at its closing brace.
proc lithe_verify::plant::block {text re from to} {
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

proc lithe_verify::plant::name_re {kind name} {
    return "(?:^|\\W)$kind\\s*\\(\\s*\"?[regsub -all {\W} $name {\\&}]\"?\\s*\\)\\s*\\\{"
}

# The range of arc number ai of a cell (libinfo's order: by pin, then by
# timing group within the pin).
proc lithe_verify::plant::arc_range {text info cellname ai} {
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

# Replace the values of table q in range r with a lambda applied to its
# rows (taking the rows, returning rows).
proc lithe_verify::plant::edit_table {text r q lambda} {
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
proc lithe_verify::plant::swap_tables {text r} {
    set body [string range $text {*}$r]
    set body [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $body]
    return [string replace $text {*}$r $body]
}

# Flip the timing_sense of one arc (positive <-> negative).
proc lithe_verify::plant::flip_sense {text r} {
    set body [string range $text {*}$r]
    if {![regexp {timing_sense\s*:\s*"?(positive_unate|negative_unate)"?} $body -> s]} {
        lithe_error 6305 "plant: the arc has no unate timing_sense"
    }
    set to [expr {$s eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    regsub {(timing_sense\s*:\s*"?)(positive_unate|negative_unate)} $body "\\1$to" body
    return [string replace $text {*}$r $body]
}

# Set one attribute of an input pin of a cell to value.
proc lithe_verify::plant::set_pin_attr {text cellname pin attr value} {
    set c [block $text [name_re cell $cellname] 0 [string length $text]]
    set p [block $text [name_re pin $pin] {*}$c]
    if {![regexp -start [lindex $p 0] -indices "\\s$attr\\s*:\\s*(\[^;\]+);" $text m v] || [lindex $m 1] > [lindex $p 1]} {
        lithe_error 6304 "plant: pin $pin of $cellname has no $attr"
    }
    return [string replace $text {*}$v [format %.10f $value]]
}

# The arc whose cell_rise and cell_fall differ most everywhere: the
# largest smallest relative difference over its entries.  {cell ai}.
# Arcs from an enable's edge have a fault of their own (swap_edge_rise_fall)
# and are chosen here only where there is no other.
proc lithe_verify::plant::most_different {info {edges 0}} {
    set best {}
    set bd -1
    dict for {cellname cell} [dict get $info cells] {
        set ai 0
        foreach arc [dict get $cell arcs] {
            if {[edge_arc $arc] && !$edges} { incr ai; continue }
            set d Inf
            foreach rr [dict get $arc tables cell_rise] rf [dict get $arc tables cell_fall] {
                foreach a $rr b $rf {
                    set d [expr {min($d, abs($a - $b) / max(abs($a), abs($b)))}]
                }
            }
            if {$d > $bd} { set bd $d; set best [list $cellname $ai] }
            incr ai
        }
    }
    if {$best eq {} && !$edges} { return [most_different $info 1] }
    return $best
}

# One table entry moved by k times the entry tolerance (above for k > 0,
# below for k < 0): a fault on that entry alone, its target naming it.  at:
# {ai i j}, by default the entry near the far corner of table q of arc 0.
proc lithe_verify::plant::entry_fault {info text name cellname q k expect entry_bound floor {at {}}} {
    if {$at eq {}} {
        set rows [dict get [lindex [dict get $info cells $cellname arcs] 0] tables $q]
        set at [list 0 [expr {max([llength $rows] - 2, 0)}] [expr {max([llength [lindex $rows 0]] - 2, 0)}]]
    }
    lassign $at ai i j
    set arc [lindex [dict get $info cells $cellname arcs] $ai]
    set v [lindex [dict get $arc tables $q] $i $j]
    set allowed [expr {max($entry_bound * abs($v), $floor)}]
    set nv [expr {$v + $k * $allowed}]
    set rules [expr {$allowed == $floor ? ", the floor ruling" : ""}]
    return [dict create name $name \
        what "$q ($i,$j) of $cellname [arc_label $arc] at [dict get $info temp] C: $v -> [format %.6g $nv] ($k x the allowed error$rules)" \
        text [edit_table $text [arc_range $text $info $cellname $ai] $q [list rows [list lset rows $i $j $nv]]] \
        target [list arc $cellname $ai $q g${i}_$j] expect $expect]
}

proc lithe_verify::plant::arc_label {arc} {
    set type [expr {[edge_arc $arc] ? "[dict get $arc timing_type] " : ""}]
    return "[dict get $arc related_pin]->[dict get $arc pin] ($type[dict get $arc timing_sense])"
}

# Whether an arc is timed from a clock's or enable's edge.
proc lithe_verify::plant::edge_arc {arc} {
    return [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] in {rising_edge falling_edge}}]
}

# The first of cells not in used, else the first.
proc lithe_verify::plant::other {cells used} {
    foreach c $cells { if {$c ni $used} { return $c } }
    return [lindex $cells 0]
}

# Whether a failure key (a check's keys step) lies on the fault's
# target: the planted arc and quantity (and the planted entry, where the
# target names one), or the planted pin attribute.
proc lithe_verify::plant::on_target {p key} {
    lassign [dict get $p target] kind cellname where what tags
    lassign $key check kcell kwhere kq ktag
    if {$kcell ne $cellname || $kwhere ne $where} { return 0 }
    if {($kind eq "pin") != ($check eq "cap")} { return 0 }
    if {$tags ne "" && $check eq "entry" && $ktag ni $tags} { return 0 }
    # a constraint's entry, with the side it fails on (:plus, :minus)
    if {$tags ne "" && $check eq "constraint" && $ktag ni $tags} { return 0 }
    return [expr {$kq in $what}]
}

# Whether an item of a library is one its checks run on.  A fault is a
# text edit confined to its target's timing group or pin, so on a planted
# copy (its info's scope: the planting check and the fault's target, set by
# lithe_verify::check::faults) that check runs on the target alone, every
# other item's results being the library's own; a library has no scope.
# kind arc, where a delay arc's number or a constraint arc's name with
# quantities the failure-key quantities of its group (setup_rise ...), at
# least one of which the target must name; kind pin, where the pin.
proc lithe_verify::plant::in_scope {info kind cellname where {quantities {}}} {
    if {![dict exists $info scope]} { return 1 }
    lassign [dict get $info scope target] tkind tcell twhere twhat
    if {$tkind ne $kind || $tcell ne $cellname || $twhere ne $where} { return 0 }
    if {![llength $quantities]} { return 1 }
    foreach q $quantities {
        if {$q in $twhat} { return 1 }
    }
    return 0
}

# The range of a constraint's timing group in a library's text (after
# lithe::plant's ranges: the cell, its pin, the timing group whose
# timing_type and related_pin are the constraint's).
proc lithe_verify::plant::group_range {text cellname con} {
    set c [lithe_verify::plant::block $text [lithe_verify::plant::name_re cell $cellname] 0 [string length $text]]
    set p [lithe_verify::plant::block $text [lithe_verify::plant::name_re pin [dict get $con pin]] {*}$c]
    set from [lindex $p 0]
    while {[set t [lithe_verify::plant::block $text {timing\s*\(\s*\)\s*\{} $from [lindex $p 1]]] ne {}} {
        set body [string range $text {*}$t]
        if {[regexp "timing_type\\s*:\\s*\"?[dict get $con timing_type]\"?\\s*;" $body]
            && [regexp "related_pin\\s*:\\s*\"?[dict get $con related_pin]\"?\\s*;" $body]} {
            return $t
        }
        set from [expr {[lindex $t 1] + 1}]
    }
    lithe_error 6410 "plant: no [dict get $con timing_type] group on pin [dict get $con pin] of $cellname"
}

# Planted faults: copies of a written library with one deliberate change
# each, as text edits confined to one arc's timing group or one pin.  The
# four the specification names (rise and fall swapped where they differ, a
# delay table off by 1000, a timing sense flipped, a pin capacitance doubled),
# spread over different cells, and faults just past and just inside the
# entry and capacitance tolerances, so that a check that cannot see a small
# fault, or that reports faults where none were planted, shows up.
package provide lithe::plant 0.1
package require lithe::cmdargs
package require lithe::work
package require lithe::spec

namespace eval lithe::plant {
    namespace import ::lithe::cmdargs::lithe_error
    # a fault just past a tolerance moves a value by near times the allowed
    # error, one just inside by inside times it
    variable near [lithe::spec::get sample planted near]
    variable inside [lithe::spec::get sample planted inside]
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

# Replace the values of table q in range r with a lambda applied to its
# rows (taking the rows, returning rows).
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

# Flip the timing_sense of one arc (positive <-> negative).
proc lithe::plant::flip_sense {text r} {
    set body [string range $text {*}$r]
    if {![regexp {timing_sense\s*:\s*"?(positive_unate|negative_unate)"?} $body -> s]} {
        lithe_error 6305 "plant: the arc has no unate timing_sense"
    }
    set to [expr {$s eq "positive_unate" ? "negative_unate" : "positive_unate"}]
    regsub {(timing_sense\s*:\s*"?)(positive_unate|negative_unate)} $body "\\1$to" body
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

# The arc whose cell_rise and cell_fall differ most everywhere: the
# largest smallest relative difference over its entries.  {cell ai}.
# Arcs from an enable's edge have a fault of their own (swap_edge_rise_fall)
# and are chosen here only where there is no other.
proc lithe::plant::most_different {info {edges 0}} {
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

# The faults planted in copies of the library info describes.  entry_bound
# and floor (library time units) and cap_bound are the verifier's
# tolerances: 'near' faults move a value by the specification's near times
# the allowed error, 'inside' faults by its inside times.  Each: name,
# what, text, target ({arc CELL AI QUANTITIES ?TAGS?} or {pin CELL PIN
# ATTRS}), expect (caught|clean).
proc lithe::plant::faults {info entry_bound floor cap_bound} {
    set text [lithe::work::read_file [dict get $info path]]
    set cells [dict keys [dict get $info cells]]
    set out {}
    # 1. rise and fall swapped where they differ most
    lassign [most_different $info] sc sai
    set used [list $sc]
    set arc [lindex [dict get $info cells $sc arcs] $sai]
    lappend out [dict create name swap_rise_fall \
        what "cell_rise and cell_fall swapped on $sc [arc_label $arc]" \
        text [swap_tables $text [arc_range $text $info $sc $sai]] \
        target [list arc $sc $sai {cell_rise cell_fall}] expect caught]
    # 1b. the same on the first arc from a latch's enable (rising_edge,
    # falling_edge), where rise and fall are the value the latch takes, not
    # the input's edge: its own deck must tell them apart
    foreach c $cells {
        set k [lsearch -exact [lmap a [dict get $info cells $c arcs] { edge_arc $a }] 1]
        if {$k < 0} continue
        set arc [lindex [dict get $info cells $c arcs] $k]
        lappend out [dict create name swap_edge_rise_fall \
            what "cell_rise and cell_fall swapped on $c [arc_label $arc]" \
            text [swap_tables $text [arc_range $text $info $c $k]] \
            target [list arc $c $k {cell_rise cell_fall}] expect caught]
        break
    }
    # 2. a delay table off by 1000 (a unit), on another cell
    set uc [other $cells $used]
    lappend used $uc
    set arc [lindex [dict get $info cells $uc arcs] 0]
    lappend out [dict create name unit_1000 \
        what "cell_rise of $uc [arc_label $arc] multiplied by 1000" \
        text [edit_table $text [arc_range $text $info $uc 0] cell_rise {rows {lmap row $rows {lmap v $row {expr {$v * 1000}}}}}] \
        target [list arc $uc 0 cell_rise] expect caught]
    # 3. a positive_unate arc's sense flipped, on a third cell where one has it
    set fc ""
    foreach c [concat [lsearch -all -inline -not -regexp $cells "^([join $used |])\$"] $cells] {
        set k [lsearch -exact [lmap a [dict get $info cells $c arcs] {dict get $a timing_sense}] positive_unate]
        if {$k >= 0} { set fc $c; set fai $k; break }
    }
    if {$fc ne ""} {
        lappend used $fc
        set arc [lindex [dict get $info cells $fc arcs] $fai]
        lappend out [dict create name sense_flipped \
            what "timing_sense of $fc [arc_label $arc] flipped to negative_unate" \
            text [flip_sense $text [arc_range $text $info $fc $fai]] \
            target [list arc $fc $fai {cell_rise cell_fall rise_transition fall_transition}] expect caught]
    }
    # 4. a pin capacitance doubled, on a fourth cell
    set cc [other $cells $used]
    set pin [lindex [dict keys [dict get $info cells $cc caps]] 0]
    set t2 $text
    foreach a {capacitance rise_capacitance fall_capacitance} {
        set t2 [set_pin_attr $t2 $cc $pin $a [expr {2 * [dict get $info cells $cc caps $pin $a]}]]
    }
    lappend out [dict create name cap_doubled \
        what "capacitance, rise_capacitance and fall_capacitance of $cc pin $pin doubled" \
        text $t2 target [list pin $cc $pin {capacitance rise_capacitance fall_capacitance}] expect caught]
    # 5. one entry near the far corner of fall_transition, just past and
    # just inside the entry tolerance
    variable near
    variable inside
    set ec [lindex $cells 0]
    foreach {name k expect} [list near_entry $near caught inside_entry $inside clean] {
        lappend out [entry_fault $info $text $name $ec fall_transition $k $expect $entry_bound $floor]
    }
    # 5b. where an entry is small enough that the floor rules (|v| * bound
    # below the floor: delays near zero), one such entry just past the floor
    set best {}
    foreach c $cells {
        set ai 0
        foreach arc [dict get $info cells $c arcs] {
            foreach q {cell_rise cell_fall} {
                set i 0
                foreach row [dict get $arc tables $q] {
                    set j 0
                    foreach v $row {
                        if {$entry_bound * abs($v) < $floor && ($best eq {} || abs($v) < abs([lindex $best 0]))} {
                            set best [list $v $c $ai $q $i $j]
                        }
                        incr j
                    }
                    incr i
                }
            }
            incr ai
        }
    }
    if {$best ne {}} {
        lassign $best v c ai q i j
        lappend out [entry_fault $info $text near_entry_floor $c $q -$near caught $entry_bound $floor [list $ai $i $j]]
    }
    # 6. one rise_capacitance just past and just inside its tolerance
    set pin [lindex [dict keys [dict get $info cells $ec caps]] 0]
    set c [dict get $info cells $ec caps $pin rise_capacitance]
    foreach {name k expect} [list near_cap $near caught inside_cap $inside clean] {
        set nv [expr {$c * (1 + $k * $cap_bound)}]
        lappend out [dict create name $name \
            what "rise_capacitance of $ec pin $pin: $c -> [format %.6g $nv] ($k x the allowed error)" \
            text [set_pin_attr $text $ec $pin rise_capacitance $nv] \
            target [list pin $ec $pin rise_capacitance] expect $expect]
    }
    return $out
}

# One table entry moved by k times the entry tolerance (above for k > 0,
# below for k < 0): a fault on that entry alone, its target naming it.  at:
# {ai i j}, by default the entry near the far corner of table q of arc 0.
proc lithe::plant::entry_fault {info text name cellname q k expect entry_bound floor {at {}}} {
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

# The faults planted in a library other than the one that holds the full
# set: one entry just past the entry tolerance, on cell number n of the
# library (in its order) and on the side sign gives (+1 above, -1 below),
# so that a fault on one entry at one temperature is seen among all the
# others.
proc lithe::plant::temperature_fault {info n sign entry_bound floor} {
    variable near
    set text [lithe::work::read_file [dict get $info path]]
    set cells [dict keys [dict get $info cells]]
    set c [lindex $cells [expr {$n % [llength $cells]}]]
    set t [string map {- n . p} [format %g [dict get $info temp]]]
    set side [expr {$sign > 0 ? "above" : "below"}]
    return [entry_fault $info $text near_entry_${side}_${t}C $c cell_rise [expr {$sign * $near}] caught $entry_bound $floor]
}

proc lithe::plant::arc_label {arc} {
    set type [expr {[edge_arc $arc] ? "[dict get $arc timing_type] " : ""}]
    return "[dict get $arc related_pin]->[dict get $arc pin] ($type[dict get $arc timing_sense])"
}

# Whether an arc is timed from a clock's or enable's edge.
proc lithe::plant::edge_arc {arc} {
    return [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] in {rising_edge falling_edge}}]
}

# The first of cells not in used, else the first.
proc lithe::plant::other {cells used} {
    foreach c $cells { if {$c ni $used} { return $c } }
    return [lindex $cells 0]
}

# Whether a failure key (lithe::verify::fail_keys) lies on the fault's
# target: the planted arc and quantity (and the planted entry, where the
# target names one), or the planted pin attribute.
proc lithe::plant::on_target {p key} {
    lassign [dict get $p target] kind cellname where what tags
    lassign $key check kcell kwhere kq ktag
    if {$kcell ne $cellname || $kwhere ne $where} { return 0 }
    if {($kind eq "pin") != ($check eq "cap")} { return 0 }
    if {$tags ne "" && $check eq "entry" && $ktag ni $tags} { return 0 }
    return [expr {$kq in $what}]
}

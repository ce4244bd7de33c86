# Measurement objects, after OpenRAM's characterizer measurements: each
# measure emits its own `meas` line and parses and scales its own value from
# ngspice's output.  A measure is a dict:
#   name   the ngspice vector (lower case: ngspice prints it so)
#   kind   trig_targ | integ | find_at | when | extreme
#   ...    the fields of its kind (see the makers below)
#   scale  SI -> library unit (1e9 for ns; 1e12/VDD for charge as pF)
#   abs    1 when the magnitude is what counts (charge drawn by a pin)
#   what   dict cell arc edge point cond: what a failure names
# A measure that is missing or failed is an error naming all of those;
# there are no default values.
package provide lithe::measure 0.1
package require lithe::cmdargs
package require lithe::template

namespace eval lithe::measure {
    namespace import ::lithe::cmdargs::lithe_error
}

# trig and targ: {vector level edge} with edge rise|fall (first crossing),
# e.g. {v(A) 0.9 rise}.
proc lithe::measure::trig_targ {name trig targ scale what} {
    return [dict create name [string tolower $name] kind trig_targ trig $trig targ $targ \
        scale $scale abs 0 what $what]
}

# The integral of vector (e.g. i(VA)) from..to (seconds).
proc lithe::measure::integ {name vector from to scale what} {
    return [dict create name [string tolower $name] kind integ vector $vector from $from to $to \
        scale $scale abs 1 what $what]
}

# The value of vector at time t (seconds): a level the run settles to.
proc lithe::measure::find_at {name vector t scale what} {
    return [dict create name [string tolower $name] kind find_at vector $vector at $t \
        scale $scale abs 0 what $what]
}

# The time vector crosses level going edge (rise|fall) for the n-th time
# after td (seconds): a crossing of a run that has settled.
proc lithe::measure::when {name vector level edge n td scale what} {
    return [dict create name [string tolower $name] kind when vector $vector level $level \
        edge $edge n $n td $td scale $scale abs 0 what $what]
}

# The largest (how max) or smallest (min) value of vector from..to.
proc lithe::measure::extreme {name how vector from to scale what} {
    return [dict create name [string tolower $name] kind extreme how $how vector $vector \
        from $from to $to scale $scale abs 0 what $what]
}

# The measure's line in a .control block.
proc lithe::measure::emit {m} {
    switch -- [dict get $m kind] {
        trig_targ {
            lassign [dict get $m trig] v1 l1 e1
            lassign [dict get $m targ] v2 l2 e2
            return "meas tran [dict get $m name] trig $v1 val=[lithe::template::num $l1] $e1=1 targ $v2 val=[lithe::template::num $l2] $e2=1"
        }
        integ {
            return "meas tran [dict get $m name] integ [dict get $m vector] from=[lithe::template::num [dict get $m from]] to=[lithe::template::num [dict get $m to]]"
        }
        find_at {
            return "meas tran [dict get $m name] find [dict get $m vector] at=[lithe::template::num [dict get $m at]]"
        }
        when {
            return "meas tran [dict get $m name] when [dict get $m vector]=[lithe::template::num [dict get $m level]] [dict get $m edge]=[dict get $m n] td=[lithe::template::num [dict get $m td]]"
        }
        extreme {
            return "meas tran [dict get $m name] [dict get $m how] [dict get $m vector] from=[lithe::template::num [dict get $m from]] to=[lithe::template::num [dict get $m to]]"
        }
    }
}

# The measure's value in library units, from a deck's parsed output
# (parse) and its raw text (for ngspice's failure lines); error 4201.
proc lithe::measure::value {m values raw} {
    set name [dict get $m name]
    if {![dict exists $values $name]} {
        set why [lsearch -all -inline [failures $raw] *$name*]
        if {![llength $why]} { set why [lrange [failures $raw] 0 2] }
        set w [dict get $m what]
        lithe_error 4201 [format "measure %s failed: cell %s, arc %s, edge %s, point %s, %s%s" \
            $name [dict get $w cell] [dict get $w arc] [dict get $w edge] \
            [dict get $w point] [dict get $w cond] \
            [expr {[llength $why] ? "\n  ngspice: [join $why "\n  ngspice: "]" : ""}]]
    }
    set v [dict get $values $name]
    if {[dict get $m abs]} { set v [expr {abs($v)}] }
    return [expr {$v * [dict get $m scale]}]
}

# The value of a measure that may rightly find nothing (an output that
# never reaches its trip point when a constraint is violated): "" then.
# The caller pairs it with a measure that must exist (find_at at the end
# of the run), so a run that failed is never read as a violation.
proc lithe::measure::optional {m values} {
    set name [dict get $m name]
    if {![dict exists $values $name]} { return "" }
    return [expr {[dict get $values $name] * [dict get $m scale]}]
}

# The measures a deck declares: the name of every `meas` line, lower case,
# but those its header lists as optional ("* optional measures: a b ...",
# see optional_note).  The cache holds a deck's output only when each
# declared measure is there with a number.
proc lithe::measure::declared {deck} {
    set opt {}
    foreach {- names} [regexp -all -inline -nocase -line {^\*\s*optional measures[^:]*:(.*)$} $deck] {
        lappend opt {*}[string tolower $names]
    }
    set out {}
    # the lines found without capturing groups (faster on a latch probe's
    # thousand meas lines), each its words: "meas", the analysis, the
    # name; by the group where a space other than ASCII's parts them
    set found [regexp -all -inline -nocase -line {^\s*meas\s+\w+\s+\w+\s} $deck]
    if {![string is ascii $found]} {
        set found [lmap {m name} [regexp -all -inline -nocase -line {^\s*meas\s+\w+\s+(\w+)\s} $deck] { list x x $name }]
    }
    foreach m $found {
        set name [string tolower [lindex $m 2]]
        if {$name ni $opt} { lappend out $name }
    }
    return $out
}

# The header line naming a deck's optional measures.
proc lithe::measure::optional_note {measures} {
    return "* optional measures (an output that never gets there violates the criterion; it is no failed run): [join [lmap m $measures { dict get $m name }]]"
}

# Filtered ngspice output -> dict name -> value as printed (may be junk):
# each line "NAME = VALUE".  The lines are found in one search without
# capturing groups, each split by its first word and its last (a search
# with them costs three times as much on a latch probe's thousand lines,
# and every deck's output is read when the cache hands it out and again
# by the step); line by line where a match runs over a line's end.
proc lithe::measure::parse_all {text} {
    set text [string map {\r \n} $text]
    set found [regexp -all -inline -line {^\w+\s+=\s+\S+} $text]
    if {[string first \n $found] >= 0} {
        set values {}
        foreach line [split $text \n] {
            if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name v]} {
                dict set values [string tolower $name] $v
            }
        }
        return $values
    }
    set values {}
    foreach m $found {
        set e [string wordend $m 0]
        set rest [string trimleft [string range $m $e end]]
        dict set values [string tolower [string range $m 0 $e-1]] [string trimleft [string range $rest 1 end]]
    }
    return $values
}

# Filtered ngspice output -> dict name -> value (SI); only numbers.
proc lithe::measure::parse {text} {
    set values {}
    dict for {name v} [parse_all $text] {
        if {[string is double -strict $v]} { dict set values $name $v }
    }
    return $values
}

# Failure lines ngspice printed, for the error message.
proc lithe::measure::failures {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {failed|error} $line]} { lappend out [string trim $line] }
    }
    return $out
}

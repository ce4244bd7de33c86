# Result cache.  A deck's key hashes its text, with every .include/.lib path
# replaced by the sha256 of that file's content (recursively), and the
# simulator's version: a change of model revision, netlist, option, corner or
# simulator misses; the same deck in another work folder hits.
#
# Entries prove themselves.  Each is a Tcl dict: format, key, deck (the id it
# was made for), measures (every measure the deck declares), sha256 (of the
# output) and output (ngspice's filtered output).  On read, an entry that
# cannot be parsed, belongs to another key, whose output does not hash to its
# sha256, or that lacks a declared measure or holds a non-numeric one is
# moved aside to cache/quarantine (kept, never deleted) and counts as a miss,
# so the deck reruns.  An output lacking a declared measure is never stored.
package provide lithe::cache 0.1
package require lithe::cmdargs
package require lithe::hash
package require lithe::work
package require lithe::measure

namespace eval lithe::cache {
    variable format lithe-cache-2
}

proc lithe::cache::includes {text} {
    set out {}
    foreach {- path} [regexp -all -inline -nocase -line {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $text] {
        lappend out $path
    }
    return $out
}

# The deck text with include paths replaced by content hashes.
proc lithe::cache::canonical {text {seen {}}} {
    set map {}
    foreach path [includes $text] {
        if {![file readable $path]} {
            lithe::cmdargs::lithe_error 4101 "deck includes $path, which cannot be read"
        }
        set sub ""
        if {$path ni $seen && [file size $path] < 4000000} {
            # files included by the include also count
            set inner [includes [lithe::work::read_file $path]]
            if {[llength $inner]} {
                set sub "([lithe::hash::text [canonical [lithe::work::read_file $path] [concat $seen $path]]])"
            }
        }
        lappend map $path "sha256:[lithe::hash::file $path]$sub"
    }
    return [string map $map $text]
}

proc lithe::cache::key {text salt} {
    return [lithe::hash::text "$salt\n[canonical $text]"]
}

proc lithe::cache::path {key} {
    return [file join [lithe::work::dir cache [string range $key 0 1]] $key.out]
}

# Why an output cannot stand for its deck: "" when every declared measure is
# there with a number, else the first missing or non-numeric one.
proc lithe::cache::incomplete {output measures} {
    set values [lithe::measure::parse_all $output]
    foreach m $measures {
        if {![dict exists $values $m]} { return "measure $m is missing" }
        if {![string is double -strict [dict get $values $m]]} {
            return "measure $m is not a number ('[dict get $values $m]')"
        }
    }
    return ""
}

# Why an entry's text is not a valid entry for key and measures, or "".
proc lithe::cache::fault {text key measures} {
    variable format
    if {[catch {dict size $text}] || [catch {dict get $text format} f] || $f ne $format} {
        return "not a LITHE cache entry (unreadable, truncated or of another format)"
    }
    foreach field {key deck measures sha256 output} {
        if {![dict exists $text $field]} { return "field '$field' is missing" }
    }
    if {[dict get $text key] ne $key} {
        return "it belongs to key [dict get $text key]"
    }
    if {[lithe::hash::text [dict get $text output]] ne [dict get $text sha256]} {
        return "its content does not match its recorded sha256"
    }
    if {[lsort [dict get $text measures]] ne [lsort $measures]} {
        return "its measures differ from those the deck declares"
    }
    return [incomplete [dict get $text output] $measures]
}

# Look up a deck's result.  Returns {hit output problem}: hit 1 with the
# output; or hit 0, with problem "" on a plain miss, or a numbered message
# naming the entry and the deck when a bad entry was moved aside.
proc lithe::cache::get {key deck_id measures} {
    set p [path $key]
    if {![file exists $p]} { return [list 0 "" ""] }
    if {[catch {lithe::work::read_file $p} text]} { set text "" }
    set why [fault $text $key $measures]
    if {$why eq ""} {
        return [list 1 [dict get $text output] ""]
    }
    set aside [quarantine $p $key]
    return [list 0 "" [format "Error 4104: cache entry %s (deck %s): %s; moved aside to %s, the deck reruns" \
        $p $deck_id $why $aside]]
}

# Move a bad entry aside under the next free number; never overwrite one.
proc lithe::cache::quarantine {p key} {
    set dir [lithe::work::dir cache quarantine]
    for {set n 1} {[file exists [set aside [file join $dir $key.$n.out]]]} {incr n} {}
    file rename $p $aside
    return $aside
}

# Store an output; returns "" or why it was not stored (a declared measure
# missing or not numeric: such an output never enters the cache).
proc lithe::cache::put {key deck_id measures output} {
    variable format
    set why [incomplete $output $measures]
    if {$why ne ""} { return $why }
    lithe::work::write_atomic [path $key] [dict create format $format key $key deck $deck_id \
        measures $measures sha256 [lithe::hash::text $output] output $output]\n
    return ""
}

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
    # path -> {stamp replacement}: what an include stands for in a key,
    # kept while the file's mtime and size stay the same
    variable memo
    array set memo {}
}

# The files a text includes, as written: `.include PATH` and `.lib PATH
# SECTION`; a `.lib SECTION` line alone opens a section of a model
# library, no file.
proc lithe::cache::includes {text} {
    set out {}
    foreach {- path} [regexp -all -inline -nocase -line {^[ \t]*\.(?:include|inc)[ \t]+"?([^"\s]+)"?} $text] {
        lappend out $path
    }
    foreach {- path} [regexp -all -inline -nocase -line {^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S} $text] {
        lappend out $path
    }
    return $out
}

# The deck text with include paths replaced by content hashes.  A relative
# path inside an included file is its folder's (dir), as ngspice reads it.
proc lithe::cache::canonical {text {seen {}} {dir ""}} {
    set map {}
    foreach path [includes $text] {
        set full [expr {$dir ne "" && [file pathtype $path] eq "relative" ? [file join $dir $path] : $path}]
        if {![file readable $full]} {
            lithe::cmdargs::lithe_error 4101 "deck includes $full, which cannot be read"
        }
        lappend map $path [include_hash $full $seen]
    }
    return [string map $map $text]
}

# What an include path stands for in a key: the sha256 of its content, and
# of what it includes in turn (recursively).  Decks share a few includes
# (the models, a netlist): each is read once while it and every file it
# includes stay unchanged (memo: {path seen} -> {stamps replacement}, the
# mtime and size of the file and of each file under it).
proc lithe::cache::include_hash {path seen} {
    variable memo
    set key [list $path $seen]
    if {[info exists memo($key)]} {
        lassign $memo($key) stamps r
        set same 1
        foreach {p st} $stamps {
            if {[catch {stamp $p} now] || $now ne $st} { set same 0; break }
        }
        if {$same} { return $r }
    }
    set stamps [list $path [stamp $path]]
    set sub ""
    if {$path ni $seen && [file size $path] < 4000000} {
        # files included by the include also count
        set text [lithe::work::read_file $path]
        if {[llength [includes $text]]} {
            set sub "([lithe::hash::text [canonical $text [concat $seen $path] [file dirname $path]]])"
            foreach p [includes $text] {
                set full [expr {[file pathtype $p] eq "relative" ? [file join [file dirname $path] $p] : $p}]
                set k [list $full [concat $seen $path]]
                if {[info exists memo($k)]} { lappend stamps {*}[lindex $memo($k) 0] }
            }
        }
    }
    set r "sha256:[lithe::hash::file $path]$sub"
    set memo($key) [list $stamps $r]
    return $r
}

proc lithe::cache::stamp {path} {
    return [list [file mtime $path] [file size $path]]
}

proc lithe::cache::key {text salt} {
    return [lithe::hash::text [key_text $text $salt]]
}

# What a key hashes.
proc lithe::cache::key_text {text salt} {
    return "$salt\n[canonical $text]"
}

# The keys of many decks at once (lithe::hash::texts): the same as key.
proc lithe::cache::keys {texts salt} {
    return [lithe::hash::texts [lmap t $texts { key_text $t $salt }] [lithe::work::dir run hash-[pid]]]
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
# sha: the sha256 of its output when the caller has it already.
proc lithe::cache::fault {text key measures {sha ""}} {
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
    if {$sha eq ""} { set sha [lithe::hash::text [dict get $text output]] }
    if {$sha ne [dict get $text sha256]} {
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
    return [lindex [get_many [list [list $key $deck_id $measures]]] 0]
}

# get for many decks, each {key deck_id measures}, the entries' hashes
# checked in one batch (lithe::hash::texts): a list of {hit output problem}.
proc lithe::cache::get_many {asks} {
    set texts {}
    set outputs {}
    # whether each entry was there when read: another job sharing the work
    # folder may write it after that, and what was not read is a miss
    set there {}
    foreach a $asks {
        lassign $a key
        set p [path $key]
        set text ""
        set here [file exists $p]
        if {$here && [catch {lithe::work::read_file $p} text]} {
            set text ""
            # moved aside by another job meanwhile: a miss
            set here [file exists $p]
        }
        lappend there $here
        lappend texts $text
        # the output whose recorded sha256 the entry must match
        lappend outputs [expr {![catch {dict get $text output} o] ? $o : ""}]
    }
    set found [lsearch -all -not -exact $texts ""]
    set hashes {}
    if {[llength $found]} {
        foreach i $found h [lithe::hash::texts [lmap i $found { lindex $outputs $i }] [lithe::work::dir run hash-[pid]]] {
            dict set hashes $i $h
        }
    }
    set out {}
    set i 0
    foreach a $asks text $texts here $there {
        lassign $a key deck_id measures
        set p [path $key]
        if {!$here} {
            lappend out [list 0 "" ""]
        } else {
            set why [fault $text $key $measures [expr {[dict exists $hashes $i] ? [dict get $hashes $i] : ""}]]
            if {$why eq ""} {
                lappend out [list 1 [dict get $text output] ""]
            } elseif {[set aside [quarantine $p $key]] eq ""} {
                # another job moved it aside first: a miss
                lappend out [list 0 "" ""]
            } else {
                lappend out [list 0 "" [format "Error 4104: cache entry %s (deck %s): %s; moved aside to %s, the deck reruns" \
                    $p $deck_id $why $aside]]
            }
        }
        incr i
    }
    return $out
}

# Move a bad entry aside under the next free number; never overwrite one.
# -> where it went, or "" when another job sharing the work folder moved
# it first.
proc lithe::cache::quarantine {p key} {
    set dir [lithe::work::dir cache quarantine]
    for {set n 1} 1 {incr n} {
        set aside [file join $dir $key.$n.out]
        if {[file exists $aside]} continue
        if {![catch {file rename $p $aside} msg opts]} { return $aside }
        if {![file exists $p]} { return "" }
        # another job took the number meanwhile: the next one
        if {![file exists $aside]} { return -options $opts $msg }
    }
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

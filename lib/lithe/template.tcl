# Deck templates: SPICE files that read like hand-written decks, with
# {{NAME}} fields.  Shared mechanics of the characteriser and the verifier;
# each keeps its own templates in a folder of its own.
package provide lithe::template 0.1
package require lithe::cmdargs

namespace eval lithe::template {
    namespace import ::lithe::cmdargs::lithe_error
    variable cache
    array set cache {}
}

proc lithe::template::text {path} {
    variable cache
    if {![info exists cache($path)]} {
        if {![file readable $path]} {
            lithe_error 4001 "deck template $path is missing"
        }
        set f [open $path r]
        set cache($path) [read $f]
        close $f
    }
    return $cache($path)
}

# Fill {{NAME}} fields of the template at path; a field left unfilled is an
# error naming the template.
proc lithe::template::fill {path fields} {
    set map {}
    dict for {k v} $fields { lappend map "{{$k}}" $v }
    set out [string map $map [text $path]]
    if {[regexp {\{\{([A-Z0-9_]+)\}\}} $out -> missing]} {
        lithe_error 4002 "deck template $path: field {{$missing}} has no value"
    }
    return $out
}

# Numbers in decks: 7 significant digits, as ngspice's meas keeps.
proc lithe::template::num {v} {
    return [format %.7g $v]
}

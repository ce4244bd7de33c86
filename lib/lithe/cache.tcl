# Result cache.  A deck's key hashes its text, with every .include/.lib path
# replaced by the sha256 of that file's content (recursively), and the
# simulator's version: a change of model revision, netlist, option, corner or
# simulator misses; the same deck in another work folder hits.
package provide lithe::cache 0.1
package require lithe::hash
package require lithe::work

namespace eval lithe::cache {}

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

proc lithe::cache::get {key} {
    set p [path $key]
    if {[file exists $p]} {
        return [list 1 [lithe::work::read_file $p]]
    }
    return [list 0 ""]
}

proc lithe::cache::put {key result} {
    lithe::work::write_atomic [path $key] $result
}

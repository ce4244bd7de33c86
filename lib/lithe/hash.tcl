# Content hashes for cache keys.  sha256sum (coreutils) is used because
# tcllib's pure-Tcl sha256 takes seconds per megabyte of model file;
# tcllib is the fallback where sha256sum is missing.
package provide lithe::hash 0.1

namespace eval lithe::hash {
    variable tool [auto_execok sha256sum]
    variable memo
    array set memo {}
}

proc lithe::hash::text {text} {
    variable tool
    if {$tool ne ""} {
        return [lindex [exec {*}$tool << [encoding convertto utf-8 $text]] 0]
    }
    package require sha256
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# Hash of a file's content, memoised on path+mtime+size within one process.
proc lithe::hash::file {path} {
    variable tool
    variable memo
    set path [::file normalize $path]
    set stamp [list [::file mtime $path] [::file size $path]]
    if {[info exists memo($path)] && [lindex $memo($path) 0] eq $stamp} {
        return [lindex $memo($path) 1]
    }
    if {$tool ne ""} {
        set h [lindex [exec {*}$tool $path] 0]
    } else {
        package require sha256
        set h [sha2::sha256 -hex -filename $path]
    }
    set memo($path) [list $stamp $h]
    return $h
}

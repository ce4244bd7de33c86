# Content hashes for cache keys.  sha256sum (coreutils) is used because
# tcllib's pure-Tcl sha256 takes seconds per megabyte of model file;
# tcllib is the fallback where sha256sum is missing.
package provide lithe::hash 0.1

namespace eval lithe::hash {
    variable tool [auto_execok sha256sum]
    variable memo
    array set memo {}
    variable blob_memo
    array set blob_memo {}
    variable sha1_tool [auto_execok sha1sum]
}

# The sha256 of a text's UTF-8 bytes (whatever the system encoding).
proc lithe::hash::text {text} {
    variable tool
    if {$tool ne ""} {
        set ch [open |[list {*}$tool] r+]
        fconfigure $ch -translation binary
        puts -nonewline $ch [encoding convertto utf-8 $text]
        chan close $ch write
        set out [read $ch]
        close $ch
        return [lindex $out 0]
    }
    package require sha256
    return [sha2::sha256 -hex [encoding convertto utf-8 $text]]
}

# The hashes of many texts, in order: with sha256sum, one process per 400
# texts written to a scratch folder (a process per text costs some 5 ms,
# more than the hashing); the same hashes as lithe::hash::text.  dir: a
# folder of the caller's to write them in (emptied and removed after).
proc lithe::hash::texts {texts dir} {
    variable tool
    if {$tool eq "" || [llength $texts] < 2} {
        return [lmap t $texts { text $t }]
    }
    ::file delete -force $dir
    ::file mkdir $dir
    try {
        set names {}
        set i 0
        foreach t $texts {
            set n [::file join $dir $i]
            set f [open $n wb]
            puts -nonewline $f [encoding convertto utf-8 $t]
            close $f
            lappend names $n
            incr i
        }
        set out {}
        for {set k 0} {$k < [llength $names]} {incr k 400} {
            set chunk [lrange $names $k [expr {$k + 399}]]
            set lines [split [string trim [exec {*}$tool {*}$chunk]] \n]
            if {[llength $lines] != [llength $chunk]} {
                error "sha256sum gave [llength $lines] hashes for [llength $chunk] files"
            }
            foreach l $lines { lappend out [lindex $l 0] }
        }
        return $out
    } finally {
        ::file delete -force $dir
    }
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

# The Git tree hash of a folder as it stands on disk, the one `git
# rev-parse HEAD:PATH` prints when the folder is committed unchanged: a
# report names the code it was made from, checkout or not.  Files are
# blobs (mode 100755 where executable, else 100644), folders trees;
# empty folders are left out, as Git leaves them out.
proc lithe::hash::git_tree {dir} {
    package require sha1
    set entries {}
    foreach p [glob -nocomplain -directory $dir * .*] {
        set name [::file tail $p]
        if {$name in {. ..}} continue
        if {[::file isdirectory $p]} {
            set h [git_tree $p]
            if {$h eq ""} continue
            lappend entries [list "$name/" 40000 $name $h]
        } else {
            set mode [expr {[::file executable $p] ? 100755 : 100644}]
            lappend entries [list $name $mode $name [blob $p]]
        }
    }
    if {![llength $entries]} { return "" }
    set tree ""
    # Git orders entries by name, a folder's name with a '/' after it
    foreach e [lsort -index 0 $entries] {
        lassign $e - mode name h
        append tree "$mode [encoding convertto utf-8 $name]\0[binary format H* $h]"
    }
    return [sha1::sha1 -hex -- "tree [string length $tree]\0$tree"]
}

# A file's Git blob hash.  tcllib's sha1 takes some 1.7 s for lib/, and
# every report names its tree: sha1sum (coreutils) where there is one, and
# memoised on path+mtime+size within one process, except for a file
# changed in the last two seconds, whose mtime would not tell a second
# change of the same size (as Git's own index).
proc lithe::hash::blob {path} {
    variable blob_memo
    variable sha1_tool
    set stamp [list [::file mtime $path] [::file size $path]]
    if {[info exists blob_memo($path)] && [lindex $blob_memo($path) 0] eq $stamp} {
        return [lindex $blob_memo($path) 1]
    }
    set f [open $path rb]
    set data [read $f]
    close $f
    if {$sha1_tool ne ""} {
        set ch [open |[list {*}$sha1_tool] r+]
        fconfigure $ch -translation binary
        puts -nonewline $ch "blob [string length $data]\0$data"
        chan close $ch write
        set h [lindex [read $ch] 0]
        close $ch
    } else {
        package require sha1
        set h [sha1::sha1 -hex -- "blob [string length $data]\0$data"]
    }
    if {[lindex $stamp 0] < [clock seconds] - 2} {
        set blob_memo($path) [list $stamp $h]
    }
    return $h
}

# Where run folders and the result cache live.  Both are outside the
# repository by default; LITHE_WORK or set_work_dir moves them.
package provide lithe::work 0.1

namespace eval lithe::work {
    variable root ""
}

proc lithe::work::root {} {
    variable root
    if {$root eq ""} {
        global env
        if {[info exists env(LITHE_WORK)] && $env(LITHE_WORK) ne ""} {
            set root $env(LITHE_WORK)
        } elseif {[info exists env(XDG_CACHE_HOME)] && $env(XDG_CACHE_HOME) ne ""} {
            set root [file join $env(XDG_CACHE_HOME) lithe]
        } else {
            set root [file join $env(HOME) .cache lithe]
        }
    }
    file mkdir $root
    return [file normalize $root]
}

proc lithe::work::set_root {dir} {
    variable root [file normalize $dir]
    file mkdir $root
}

# A folder under the work root; made on first use.
proc lithe::work::dir {args} {
    set d [file join [root] {*}$args]
    file mkdir $d
    return $d
}

# Write a file atomically (temp name + rename) so that a killed run never
# leaves a half-written result behind.
proc lithe::work::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.[pid].tmp
    set f [open $tmp w]
    fconfigure $f -translation lf -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

proc lithe::work::read_file {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# Shared by the .test files: paths, running bin/lithe, reading results.
package require tcltest 2.5
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root lib]
package require lithe

# A folder of its own under the test work root.
proc test_dir {name} {
    set d [file join $::env(LITHE_WORK) $name]
    file mkdir $d
    return $d
}

# Run bin/lithe on a script in folder dir; returns {exit output}.
# work: the LITHE_WORK of the run (default: the shared one).
proc run_lithe {dir script {work ""}} {
    set cmd [list env]
    if {$work ne ""} { lappend cmd LITHE_WORK=$work }
    lappend cmd tclsh [file join $::root bin lithe] $script
    in_dir $dir {
        set rc [catch {exec -ignorestderr {*}$cmd 2>@1} out opts]
    }
    return [list [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}] $out]
}

proc in_dir {dir body} {
    set cwd [pwd]
    cd $dir
    try {
        uplevel 1 $body
    } finally {
        cd $cwd
    }
}

# Numbers from a line "characterize: N deck(s), H from cache, R ngspice run(s)".
proc char_counts {out} {
    if {![regexp {characterize: (\d+) deck\(s\), (\d+) from cache, (\d+) ngspice run\(s\)} $out -> d h r]} {
        return {}
    }
    return [list $d $h $r]
}

proc read_text {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A script file in dir from text.
proc write_script {dir name text} {
    set p [file join $dir $name]
    set f [open $p w]
    puts -nonewline $f $text
    close $f
    return $p
}

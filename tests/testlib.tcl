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
# script "": no argument (the main job).  work: the LITHE_WORK of the run
# (default: the shared one).
proc run_lithe {dir script {work ""}} {
    set cmd [list env]
    if {$work ne ""} { lappend cmd LITHE_WORK=$work }
    lappend cmd tclsh [file join $::root bin lithe]
    if {$script ne ""} { lappend cmd $script }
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

# The row of tests/unmet.tsv whose figure starts with prefix, as
# {figure bound measured why}, or {}.
proc unmet_row {prefix} {
    foreach line [split [read_text [file join $::root tests unmet.tsv]] \n] {
        if {[string match "$prefix*" $line]} { return [split $line \t] }
    }
    return {}
}

# The first percentage in text, as a fraction ("8.26% (cell_fall ..." -> 0.0826).
proc first_pct {text} {
    if {![regexp {([0-9.]+)%} $text -> p]} { return "" }
    return [expr {$p / 100.0}]
}

# The worst point the tables never saw, over every library and arc of
# verify results R: {share rel}, share the error over the allowed one.
proc unseen_worst {R} {
    set worst {0.0 0.0}
    foreach r [dict get $R libs] {
        dict for {cell per} [dict get $r unseen] {
            dict for {ai m} $per {
                dict for {key w} [dict get $m worst] {
                    if {[lindex $w 0] > [lindex $worst 0]} { set worst [lrange $w 0 1] }
                }
            }
        }
    }
    return $worst
}

# Checks on verify's planted faults: per fault {name expect ok caught>0
# elsewhere-count}.
proc planted_summary {R} {
    lmap f [dict get $R planted faults] {
        list [dict get $f name] [dict get $f expect] [dict get $f ok] \
            [expr {[dict get $f caught] > 0}] [llength [dict get $f elsewhere]]
    }
}
